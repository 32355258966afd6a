v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {lr_dout_latch.sch  read data output latch} -300 -400 0 0 0.4 0.4 {}
T {typed out by scripts/periphery_schematics.py} -300 -360 0 0 0.2 0.2 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=SO}
C {ipin.sym} -300 -270 0 0 {name=p2 lab=SOB}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=RD}
C {opin.sym} -300 -210 0 0 {name=p4 lab=Q}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=VSS}
T {set stack; overpowers MPKB at sf_cold} -40 -75 0 0 0.2 0.2 {}
C {lr_nfet.sym} 0 0 0 0 {name=MNS1 w=1u l=0.13u as=0.17p ad=0.34p ps=2.34u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=XB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=SO}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=S1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {takes the amplifier on reads only} 160 -75 0 0 0.2 0.2 {}
C {lr_nfet.sym} 200 0 0 0 {name=MNS2 w=1u l=0.13u as=0.34p ad=0.17p ps=2.68u pd=2.34u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=S1}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=RD}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
T {reset stack} 360 -75 0 0 0.2 0.2 {}
C {lr_nfet.sym} 400 0 0 0 {name=MNR1 w=1u l=0.13u as=0.17p ad=0.34p ps=2.34u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=X}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=SOB}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=R1}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
T {reset stack} 560 -75 0 0 0.2 0.2 {}
C {lr_nfet.sym} 600 0 0 0 {name=MNR2 w=1u l=0.13u as=0.34p ad=0.17p ps=2.68u pd=2.34u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=R1}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=RD}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VSS}
T {keeper pull-up; also lifts X after a set, so it sets the speed of Q falling} -40 125 0 0 0.2 0.2 {}
C {lr_pfet.sym} 0 200 0 0 {name=MPK w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l17 lab=X}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=XB}
C {lab_pin.sym} 20 170 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=VDD}
T {keeper} 160 125 0 0 0.2 0.2 {}
C {lr_nfet.sym} 200 200 0 0 {name=MNK w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l21 lab=X}
C {lab_pin.sym} 180 200 0 0 {name=l22 lab=XB}
C {lab_pin.sym} 220 230 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=l24 lab=VSS}
T {same as MPK} 360 125 0 0 0.2 0.2 {}
C {lr_pfet.sym} 400 200 0 0 {name=MPKB w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l25 lab=XB}
C {lab_pin.sym} 380 200 0 0 {name=l26 lab=X}
C {lab_pin.sym} 420 170 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 420 200 0 0 {name=l28 lab=VDD}
T {keeper} 560 125 0 0 0.2 0.2 {}
C {lr_nfet.sym} 600 200 0 0 {name=MNKB w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l29 lab=XB}
C {lab_pin.sym} 580 200 0 0 {name=l30 lab=X}
C {lab_pin.sym} 620 230 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=l32 lab=VSS}
T {drives 10 fF and a kit buffer} -40 325 0 0 0.2 0.2 {}
C {lr_pfet.sym} 0 400 0 0 {name=MPQ w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l33 lab=Q}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=XB}
C {lab_pin.sym} 20 370 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=VDD}
T {drives 10 fF and a kit buffer} 160 325 0 0 0.2 0.2 {}
C {lr_nfet.sym} 200 400 0 0 {name=MNQ w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l37 lab=Q}
C {lab_pin.sym} 180 400 0 0 {name=l38 lab=XB}
C {lab_pin.sym} 220 430 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 220 400 0 0 {name=l40 lab=VSS}
