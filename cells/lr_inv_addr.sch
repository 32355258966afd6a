v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {lr_inv_addr.sch: address complement} -400 -320 0 0 0.4 0.4 {}
T {Off in the idle state one way or the other, so both devices stay small} -400 -280 0 0 0.25 0.25 {}
C {ipin.sym} -500 -200 0 0 {name=p1 lab=A}
C {opin.sym} -400 -170 0 0 {name=p2 lab=Y}
C {iopin.sym} -500 -140 0 0 {name=p3 lab=VDD}
C {iopin.sym} -500 -110 0 0 {name=p4 lab=VSS}
C {lr_pfet.sym} 0 -100 0 0 {name=MP w=0.4u l=0.26u as=0.136p ad=0.136p ps=1.48u pd=1.48u model=sg13_lv_pmos spiceprefix=X}
T {long L: two row selects and a group gate, settled before WLEN} 60 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -70 0 0 {name=l1 lab=Y}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 -130 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=VDD}
C {lr_nfet.sym} 700 -100 0 0 {name=MN w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -130 0 0 {name=l5 lab=Y}
C {lab_pin.sym} 680 -100 0 0 {name=l6 lab=A}
C {lab_pin.sym} 720 -70 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 720 -100 0 0 {name=l8 lab=VSS}
