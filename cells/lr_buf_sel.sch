v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {lr_buf_sel.sch  column select driver, true and complement} -300 -420 0 0 0.4 0.4 {}
T {typed out by scripts/control_cells.py} -300 -440 0 0 0.2 0.2 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=A}
C {opin.sym} -300 -270 0 0 {name=p2 lab=Y}
C {opin.sym} -300 -240 0 0 {name=p3 lab=Y_N}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=VSS}
T {four mux PMOS pairs and wire, about 8 fF} -40 -75 0 0 0.2 0.2 {}
C {lr_pfet.sym} 0 0 0 0 {name=MPN w=0.45u l=0.26u as=0.153p ad=0.153p ps=1.58u pd=1.58u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=Y_N}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {lr_nfet.sym} 360 0 0 0 {name=MNN w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 0 {name=l5 lab=Y_N}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=A}
C {lab_pin.sym} 380 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=VSS}
T {four mux NMOS pairs and wire, about 8 fF} 680 -75 0 0 0.2 0.2 {}
C {lr_pfet.sym} 720 0 0 0 {name=MPT w=0.45u l=0.26u as=0.153p ad=0.153p ps=1.58u pd=1.58u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 30 0 0 {name=l9 lab=Y}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=Y_N}
C {lab_pin.sym} 740 -30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=VDD}
C {lr_nfet.sym} 1080 0 0 0 {name=MNT w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l13 lab=Y}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=Y_N}
C {lab_pin.sym} 1100 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1100 0 0 0 {name=l16 lab=VSS}
