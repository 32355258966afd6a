v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {lr_delay_write.sch  write-end delay cell, two starved stages} -300 -420 0 0 0.4 0.4 {}
T {typed out by scripts/control_cells.py} -300 -440 0 0 0.2 0.2 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=A}
C {opin.sym} -300 -270 0 0 {name=p2 lab=Y}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=VDD}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=VSS}
T {long L, off in the idle state} -40 -75 0 0 0.2 0.2 {}
C {lr_pfet.sym} 0 0 0 0 {name=MP1 w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=N1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {stacked minimum pull-downs set the delay of the rising edge and cut the idle leakage} 320 -75 0 0 0.2 0.2 {}
C {lr_nfet.sym} 360 0 0 0 {name=MN1A w=0.15u l=0.13u as=0.0255p ad=0.051p ps=0.64u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 0 {name=l5 lab=N1}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=A}
C {lab_pin.sym} 380 30 0 0 {name=l7 lab=M1}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=VSS}
C {lr_nfet.sym} 720 0 0 0 {name=MN1B w=0.15u l=0.13u as=0.051p ad=0.0255p ps=0.98u pd=0.64u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l9 lab=M1}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=A}
C {lab_pin.sym} 740 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=VSS}
T {off in idle; long L, since only the next delay cell waits on it} 1040 -75 0 0 0.2 0.2 {}
C {lr_pfet.sym} 1080 0 0 0 {name=MP2 w=0.45u l=0.26u as=0.153p ad=0.153p ps=1.58u pd=1.58u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 30 0 0 {name=l13 lab=Y}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=N1}
C {lab_pin.sym} 1100 -30 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 1100 0 0 0 {name=l16 lab=VDD}
T {only the falling edge of A takes this path} -40 125 0 0 0.2 0.2 {}
C {lr_nfet.sym} 0 200 0 0 {name=MN2 w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l17 lab=Y}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=N1}
C {lab_pin.sym} 20 230 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=VSS}
