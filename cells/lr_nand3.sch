v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {lr_nand3.sch: row select gate} -400 -320 0 0 0.4 0.4 {}
C {ipin.sym} -500 -200 0 0 {name=p1 lab=A}
C {ipin.sym} -500 -170 0 0 {name=p2 lab=B}
C {ipin.sym} -500 -140 0 0 {name=p3 lab=C}
C {opin.sym} -400 -200 0 0 {name=p4 lab=Y}
C {iopin.sym} -500 -110 0 0 {name=p5 lab=VDD}
C {iopin.sym} -500 -80 0 0 {name=p6 lab=VSS}
C {lr_pfet.sym} 0 -160 0 0 {name=MPA w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u model=sg13_lv_pmos spiceprefix=X}
T {Pull-up closes the wordline: one device lifts the driver input} 60 -180 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -160 0 0 {name=l1 lab=A}
C {lab_pin.sym} 20 -190 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -130 0 0 {name=l3 lab=Y}
C {lab_pin.sym} 20 -160 0 0 {name=l4 lab=VDD}
C {lr_pfet.sym} 200 -160 0 0 {name=MPB w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -160 0 0 {name=l5 lab=B}
C {lab_pin.sym} 220 -190 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 220 -130 0 0 {name=l7 lab=Y}
C {lab_pin.sym} 220 -160 0 0 {name=l8 lab=VDD}
C {lr_pfet.sym} 400 -160 0 0 {name=MPC w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -160 0 0 {name=l9 lab=C}
C {lab_pin.sym} 420 -190 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 420 -130 0 0 {name=l11 lab=Y}
C {lab_pin.sym} 420 -160 0 0 {name=l12 lab=VDD}
C {lr_nfet.sym} 0 0 0 0 {name=MNA w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u model=sg13_lv_nmos spiceprefix=X}
T {Three-high stack opens the wordline: three times a lone 0.3u pull-down} 60 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 0 0 0 {name=l13 lab=A}
C {lab_pin.sym} 20 -30 0 0 {name=l14 lab=Y}
C {lab_pin.sym} 20 30 0 0 {name=l15 lab=MID1}
C {lab_pin.sym} 20 0 0 0 {name=l16 lab=VSS}
C {lr_nfet.sym} 0 100 0 0 {name=MNB w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l17 lab=B}
C {lab_pin.sym} 20 70 0 0 {name=l18 lab=MID1}
C {lab_pin.sym} 20 130 0 0 {name=l19 lab=MID2}
C {lab_pin.sym} 20 100 0 0 {name=l20 lab=VSS}
C {lr_nfet.sym} 0 200 0 0 {name=MNC w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l21 lab=C}
C {lab_pin.sym} 20 170 0 0 {name=l22 lab=MID2}
C {lab_pin.sym} 20 230 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l24 lab=VSS}
