v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {lr_inv_wl.sch: wordline driver} -400 -320 0 0 0.4 0.4 {}
C {ipin.sym} -500 -200 0 0 {name=p1 lab=A}
C {opin.sym} -400 -200 0 0 {name=p2 lab=Y}
C {iopin.sym} -500 -150 0 0 {name=p3 lab=VDD}
C {iopin.sym} -500 -120 0 0 {name=p4 lab=VSS}
C {lr_pfet.sym} 0 -60 0 0 {name=MP w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u model=sg13_lv_pmos spiceprefix=X}
T {WL rise: 17 pass gates (about 9 fF) and 3 fF of wire to 50 % in under 0.1 ns at tt} 60 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -60 0 0 {name=l1 lab=A}
C {lab_pin.sym} 20 -90 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=Y}
C {lab_pin.sym} 20 -60 0 0 {name=l4 lab=VDD}
C {lr_nfet.sym} 0 60 0 0 {name=MN w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_nmos spiceprefix=X}
T {WL fall ends the access: half the PMOS width, since NMOS carries about twice the current} 60 40 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 60 0 0 {name=l5 lab=A}
C {lab_pin.sym} 20 30 0 0 {name=l6 lab=Y}
C {lab_pin.sym} 20 90 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 60 0 0 {name=l8 lab=VSS}
