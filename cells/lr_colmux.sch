v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {lr_colmux.sch  4:1 column transmission gates} -300 -400 0 0 0.4 0.4 {}
T {typed out by scripts/periphery_schematics.py} -300 -360 0 0 0.2 0.2 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=BL0}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=BLB0}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=BL1}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=BLB1}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=BL2}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=BLB2}
C {iopin.sym} -300 -120 0 0 {name=p7 lab=BL3}
C {iopin.sym} -300 -90 0 0 {name=p8 lab=BLB3}
C {ipin.sym} -300 -60 0 0 {name=p9 lab=SEL0}
C {ipin.sym} -300 -30 0 0 {name=p10 lab=SEL1}
C {ipin.sym} -300 0 0 0 {name=p11 lab=SEL2}
C {ipin.sym} -300 30 0 0 {name=p12 lab=SEL3}
C {ipin.sym} -300 60 0 0 {name=p13 lab=SEL0_N}
C {ipin.sym} -300 90 0 0 {name=p14 lab=SEL1_N}
C {ipin.sym} -300 120 0 0 {name=p15 lab=SEL2_N}
C {ipin.sym} -300 150 0 0 {name=p16 lab=SEL3_N}
C {iopin.sym} -300 180 0 0 {name=p17 lab=DL}
C {iopin.sym} -300 210 0 0 {name=p18 lab=DLB}
C {iopin.sym} -300 240 0 0 {name=p19 lab=VDD}
C {iopin.sym} -300 270 0 0 {name=p20 lab=VSS}
T {passes the write low; with the driver stack pulls 20 fF low in 0.3 ns at ss_cold} -40 -75 0 0 0.2 0.2 {}
C {lr_nfet.sym} 0 0 0 0 {name=MNBL0 w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=BL0}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=SEL0}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=DL}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {passes the small split near VDD where the NMOS is cut off} 160 -75 0 0 0.2 0.2 {}
C {lr_pfet.sym} 200 0 0 0 {name=MPBL0 w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l5 lab=BL0}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=SEL0_N}
C {lab_pin.sym} 220 -30 0 0 {name=l7 lab=DL}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VDD}
T {passes the write low; with the driver stack pulls 20 fF low in 0.3 ns at ss_cold} 360 -75 0 0 0.2 0.2 {}
C {lr_nfet.sym} 400 0 0 0 {name=MNBLB0 w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=BLB0}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=SEL0}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=DLB}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
T {passes the small split near VDD where the NMOS is cut off} 560 -75 0 0 0.2 0.2 {}
C {lr_pfet.sym} 600 0 0 0 {name=MPBLB0 w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l13 lab=BLB0}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=SEL0_N}
C {lab_pin.sym} 620 -30 0 0 {name=l15 lab=DLB}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VDD}
T {passes the write low; with the driver stack pulls 20 fF low in 0.3 ns at ss_cold} -40 125 0 0 0.2 0.2 {}
C {lr_nfet.sym} 0 200 0 0 {name=MNBL1 w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l17 lab=BL1}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=SEL1}
C {lab_pin.sym} 20 230 0 0 {name=l19 lab=DL}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=VSS}
T {passes the small split near VDD where the NMOS is cut off} 160 125 0 0 0.2 0.2 {}
C {lr_pfet.sym} 200 200 0 0 {name=MPBL1 w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l21 lab=BL1}
C {lab_pin.sym} 180 200 0 0 {name=l22 lab=SEL1_N}
C {lab_pin.sym} 220 170 0 0 {name=l23 lab=DL}
C {lab_pin.sym} 220 200 0 0 {name=l24 lab=VDD}
T {passes the write low; with the driver stack pulls 20 fF low in 0.3 ns at ss_cold} 360 125 0 0 0.2 0.2 {}
C {lr_nfet.sym} 400 200 0 0 {name=MNBLB1 w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l25 lab=BLB1}
C {lab_pin.sym} 380 200 0 0 {name=l26 lab=SEL1}
C {lab_pin.sym} 420 230 0 0 {name=l27 lab=DLB}
C {lab_pin.sym} 420 200 0 0 {name=l28 lab=VSS}
T {passes the small split near VDD where the NMOS is cut off} 560 125 0 0 0.2 0.2 {}
C {lr_pfet.sym} 600 200 0 0 {name=MPBLB1 w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l29 lab=BLB1}
C {lab_pin.sym} 580 200 0 0 {name=l30 lab=SEL1_N}
C {lab_pin.sym} 620 170 0 0 {name=l31 lab=DLB}
C {lab_pin.sym} 620 200 0 0 {name=l32 lab=VDD}
T {passes the write low; with the driver stack pulls 20 fF low in 0.3 ns at ss_cold} -40 325 0 0 0.2 0.2 {}
C {lr_nfet.sym} 0 400 0 0 {name=MNBL2 w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l33 lab=BL2}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=SEL2}
C {lab_pin.sym} 20 430 0 0 {name=l35 lab=DL}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=VSS}
T {passes the small split near VDD where the NMOS is cut off} 160 325 0 0 0.2 0.2 {}
C {lr_pfet.sym} 200 400 0 0 {name=MPBL2 w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 430 0 0 {name=l37 lab=BL2}
C {lab_pin.sym} 180 400 0 0 {name=l38 lab=SEL2_N}
C {lab_pin.sym} 220 370 0 0 {name=l39 lab=DL}
C {lab_pin.sym} 220 400 0 0 {name=l40 lab=VDD}
T {passes the write low; with the driver stack pulls 20 fF low in 0.3 ns at ss_cold} 360 325 0 0 0.2 0.2 {}
C {lr_nfet.sym} 400 400 0 0 {name=MNBLB2 w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l41 lab=BLB2}
C {lab_pin.sym} 380 400 0 0 {name=l42 lab=SEL2}
C {lab_pin.sym} 420 430 0 0 {name=l43 lab=DLB}
C {lab_pin.sym} 420 400 0 0 {name=l44 lab=VSS}
T {passes the small split near VDD where the NMOS is cut off} 560 325 0 0 0.2 0.2 {}
C {lr_pfet.sym} 600 400 0 0 {name=MPBLB2 w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 430 0 0 {name=l45 lab=BLB2}
C {lab_pin.sym} 580 400 0 0 {name=l46 lab=SEL2_N}
C {lab_pin.sym} 620 370 0 0 {name=l47 lab=DLB}
C {lab_pin.sym} 620 400 0 0 {name=l48 lab=VDD}
T {passes the write low; with the driver stack pulls 20 fF low in 0.3 ns at ss_cold} -40 525 0 0 0.2 0.2 {}
C {lr_nfet.sym} 0 600 0 0 {name=MNBL3 w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l49 lab=BL3}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=SEL3}
C {lab_pin.sym} 20 630 0 0 {name=l51 lab=DL}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=VSS}
T {passes the small split near VDD where the NMOS is cut off} 160 525 0 0 0.2 0.2 {}
C {lr_pfet.sym} 200 600 0 0 {name=MPBL3 w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 0 {name=l53 lab=BL3}
C {lab_pin.sym} 180 600 0 0 {name=l54 lab=SEL3_N}
C {lab_pin.sym} 220 570 0 0 {name=l55 lab=DL}
C {lab_pin.sym} 220 600 0 0 {name=l56 lab=VDD}
T {passes the write low; with the driver stack pulls 20 fF low in 0.3 ns at ss_cold} 360 525 0 0 0.2 0.2 {}
C {lr_nfet.sym} 400 600 0 0 {name=MNBLB3 w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l57 lab=BLB3}
C {lab_pin.sym} 380 600 0 0 {name=l58 lab=SEL3}
C {lab_pin.sym} 420 630 0 0 {name=l59 lab=DLB}
C {lab_pin.sym} 420 600 0 0 {name=l60 lab=VSS}
T {passes the small split near VDD where the NMOS is cut off} 560 525 0 0 0.2 0.2 {}
C {lr_pfet.sym} 600 600 0 0 {name=MPBLB3 w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 630 0 0 {name=l61 lab=BLB3}
C {lab_pin.sym} 580 600 0 0 {name=l62 lab=SEL3_N}
C {lab_pin.sym} 620 570 0 0 {name=l63 lab=DLB}
C {lab_pin.sym} 620 600 0 0 {name=l64 lab=VDD}
