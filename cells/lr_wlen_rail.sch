v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {lr_wlen_rail.sch: WLEN rail driver} -400 -320 0 0 0.4 0.4 {}
T {Y is the row-select enable and the supply of the group line drivers} -400 -280 0 0 0.25 0.25 {}
C {ipin.sym} -500 -200 0 0 {name=p1 lab=A}
C {opin.sym} -400 -170 0 0 {name=p2 lab=Y}
C {iopin.sym} -500 -140 0 0 {name=p3 lab=VDD}
C {iopin.sym} -500 -110 0 0 {name=p4 lab=VSS}
C {lr_pfet.sym} 0 -100 0 0 {name=MP1 w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X}
T {drives the rail switch gate} 60 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -70 0 0 {name=l1 lab=A_N}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 -130 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=VDD}
C {lr_nfet.sym} 700 -100 0 0 {name=MN1 w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u model=sg13_lv_nmos spiceprefix=X}
T {WLEN rise is the timed edge} 760 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -130 0 0 {name=l5 lab=A_N}
C {lab_pin.sym} 680 -100 0 0 {name=l6 lab=A}
C {lab_pin.sym} 720 -70 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 720 -100 0 0 {name=l8 lab=VSS}
C {lr_pfet.sym} 0 60 0 0 {name=MPS w=4.8u l=0.26u as=1.632p ad=1.632p ps=10.28u pd=10.28u model=sg13_lv_pmos spiceprefix=X}
T {the only wide device that holds off VDD in idle, so long L} 60 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 90 0 0 {name=l9 lab=Y}
C {lab_pin.sym} -20 60 0 0 {name=l10 lab=A_N}
C {lab_pin.sym} 20 30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 20 60 0 0 {name=l12 lab=VDD}
C {lr_nfet.sym} 700 60 0 0 {name=MNC w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_nmos spiceprefix=X}
T {clamps the rail low between accesses} 760 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 30 0 0 {name=l13 lab=Y}
C {lab_pin.sym} 680 60 0 0 {name=l14 lab=A_N}
C {lab_pin.sym} 720 90 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 720 60 0 0 {name=l16 lab=VSS}
