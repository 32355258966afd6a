v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {lr_nand3.sch: row select} -400 -320 0 0 0.4 0.4 {}
T {A takes the WLEN rail, which arrives last, so it sits next to Y} -400 -280 0 0 0.25 0.25 {}
C {ipin.sym} -500 -200 0 0 {name=p1 lab=A}
C {ipin.sym} -500 -170 0 0 {name=p2 lab=B}
C {ipin.sym} -500 -140 0 0 {name=p3 lab=C}
C {opin.sym} -400 -110 0 0 {name=p4 lab=Y}
C {iopin.sym} -500 -80 0 0 {name=p5 lab=VDD}
C {iopin.sym} -500 -50 0 0 {name=p6 lab=VSS}
C {lr_pfet.sym} 0 -100 0 0 {name=MPA w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u model=sg13_lv_pmos spiceprefix=X}
T {rise only ends the access} 60 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -70 0 0 {name=l1 lab=Y}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 -130 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=VDD}
C {lr_pfet.sym} 700 -100 0 0 {name=MPB w=0.3u l=0.26u as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_pmos spiceprefix=X}
T {address inputs, long L} 760 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -70 0 0 {name=l5 lab=Y}
C {lab_pin.sym} 680 -100 0 0 {name=l6 lab=B}
C {lab_pin.sym} 720 -130 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 720 -100 0 0 {name=l8 lab=VDD}
C {lr_pfet.sym} 0 60 0 0 {name=MPC w=0.3u l=0.26u as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=l9 lab=Y}
C {lab_pin.sym} -20 60 0 0 {name=l10 lab=C}
C {lab_pin.sym} 20 30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 20 60 0 0 {name=l12 lab=VDD}
C {lr_nfet.sym} 700 60 0 0 {name=MNA w=2u l=0.13u as=0.34p ad=0.68p ps=4.34u pd=4.68u model=sg13_lv_nmos spiceprefix=X}
T {three-high stack pulls four driver gates and 4.5 fF of wire} 760 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 30 0 0 {name=l13 lab=Y}
C {lab_pin.sym} 680 60 0 0 {name=l14 lab=A}
C {lab_pin.sym} 720 90 0 0 {name=l15 lab=M1}
C {lab_pin.sym} 720 60 0 0 {name=l16 lab=VSS}
C {lr_nfet.sym} 0 220 0 0 {name=MNB w=2u l=0.13u as=0.34p ad=0.34p ps=4.34u pd=4.34u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l17 lab=M1}
C {lab_pin.sym} -20 220 0 0 {name=l18 lab=B}
C {lab_pin.sym} 20 250 0 0 {name=l19 lab=M2}
C {lab_pin.sym} 20 220 0 0 {name=l20 lab=VSS}
C {lr_nfet.sym} 700 220 0 0 {name=MNC w=2u l=0.13u as=0.68p ad=0.34p ps=4.68u pd=4.34u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 190 0 0 {name=l21 lab=M2}
C {lab_pin.sym} 680 220 0 0 {name=l22 lab=C}
C {lab_pin.sym} 720 250 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 720 220 0 0 {name=l24 lab=VSS}
