v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {lr_icg.sch  clock gate, latch open while CLK is low} -300 -420 0 0 0.4 0.4 {}
T {typed out by scripts/control_cells.py} -300 -440 0 0 0.2 0.2 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=CLK}
C {ipin.sym} -300 -270 0 0 {name=p2 lab=GATE}
C {opin.sym} -300 -240 0 0 {name=p3 lab=GCLK}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=VSS}
T {local clock inverter, minimum} -40 -75 0 0 0.2 0.2 {}
C {lr_pfet.sym} 0 0 0 0 {name=MPC w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=CLK_N}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {stacked, off while the clock is stopped low} 320 -75 0 0 0.2 0.2 {}
C {lr_nfet.sym} 360 0 0 0 {name=MNCA w=0.15u l=0.13u as=0.0255p ad=0.051p ps=0.64u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 0 {name=l5 lab=CLK_N}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} 380 30 0 0 {name=l7 lab=CM}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=VSS}
C {lr_nfet.sym} 720 0 0 0 {name=MNCB w=0.15u l=0.13u as=0.051p ad=0.0255p ps=0.98u pd=0.64u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l9 lab=CM}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=CLK}
C {lab_pin.sym} 740 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=VSS}
T {latch input, open while CLK is low} 1040 -75 0 0 0.2 0.2 {}
C {lr_nfet.sym} 1080 0 0 0 {name=MNT1 w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l13 lab=L}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=CLK_N}
C {lab_pin.sym} 1100 30 0 0 {name=l15 lab=GATE}
C {lab_pin.sym} 1100 0 0 0 {name=l16 lab=VSS}
C {lr_pfet.sym} 0 200 0 0 {name=MPT1 w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l17 lab=L}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=CLK}
C {lab_pin.sym} 20 170 0 0 {name=l19 lab=GATE}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=VDD}
T {latch inverters, minimum} 320 125 0 0 0.2 0.2 {}
C {lr_pfet.sym} 360 200 0 0 {name=MPL w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 230 0 0 {name=l21 lab=L_N}
C {lab_pin.sym} 340 200 0 0 {name=l22 lab=L}
C {lab_pin.sym} 380 170 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 380 200 0 0 {name=l24 lab=VDD}
C {lr_nfet.sym} 720 200 0 0 {name=MNL w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 170 0 0 {name=l25 lab=L_N}
C {lab_pin.sym} 700 200 0 0 {name=l26 lab=L}
C {lab_pin.sym} 740 230 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 740 200 0 0 {name=l28 lab=VSS}
C {lr_pfet.sym} 1080 200 0 0 {name=MPF w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 230 0 0 {name=l29 lab=LF}
C {lab_pin.sym} 1060 200 0 0 {name=l30 lab=L_N}
C {lab_pin.sym} 1100 170 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 1100 200 0 0 {name=l32 lab=VDD}
C {lr_nfet.sym} 0 400 0 0 {name=MNF w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l33 lab=LF}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=L_N}
C {lab_pin.sym} 20 430 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=VSS}
T {keeper closes while CLK is high} 320 325 0 0 0.2 0.2 {}
C {lr_nfet.sym} 360 400 0 0 {name=MNT2 w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 370 0 0 {name=l37 lab=L}
C {lab_pin.sym} 340 400 0 0 {name=l38 lab=CLK}
C {lab_pin.sym} 380 430 0 0 {name=l39 lab=LF}
C {lab_pin.sym} 380 400 0 0 {name=l40 lab=VSS}
C {lr_pfet.sym} 720 400 0 0 {name=MPT2 w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 430 0 0 {name=l41 lab=L}
C {lab_pin.sym} 700 400 0 0 {name=l42 lab=CLK_N}
C {lab_pin.sym} 740 370 0 0 {name=l43 lab=LF}
C {lab_pin.sym} 740 400 0 0 {name=l44 lab=VDD}
T {NAND of CLK and the latch, CLK nearest the output} 1040 325 0 0 0.2 0.2 {}
C {lr_pfet.sym} 1080 400 0 0 {name=MPG w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 430 0 0 {name=l45 lab=G_N}
C {lab_pin.sym} 1060 400 0 0 {name=l46 lab=CLK}
C {lab_pin.sym} 1100 370 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 1100 400 0 0 {name=l48 lab=VDD}
C {lr_pfet.sym} 0 600 0 0 {name=MPGL w=0.3u l=0.26u as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l49 lab=G_N}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=L}
C {lab_pin.sym} 20 570 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=VDD}
C {lr_nfet.sym} 360 600 0 0 {name=MNG w=0.5u l=0.13u as=0.085p ad=0.17p ps=1.34u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 570 0 0 {name=l53 lab=G_N}
C {lab_pin.sym} 340 600 0 0 {name=l54 lab=CLK}
C {lab_pin.sym} 380 630 0 0 {name=l55 lab=MG}
C {lab_pin.sym} 380 600 0 0 {name=l56 lab=VSS}
C {lr_nfet.sym} 720 600 0 0 {name=MNGL w=0.5u l=0.13u as=0.17p ad=0.085p ps=1.68u pd=1.34u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 570 0 0 {name=l57 lab=MG}
C {lab_pin.sym} 700 600 0 0 {name=l58 lab=L}
C {lab_pin.sym} 740 630 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 740 600 0 0 {name=l60 lab=VSS}
T {11 flop clock pins and wire, about 25 fF; short L, since it sets when the row address arrives} 1040 525 0 0 0.2 0.2 {}
C {lr_pfet.sym} 1080 600 0 0 {name=MPY w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 630 0 0 {name=l61 lab=GCLK}
C {lab_pin.sym} 1060 600 0 0 {name=l62 lab=G_N}
C {lab_pin.sym} 1100 570 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 1100 600 0 0 {name=l64 lab=VDD}
C {lr_nfet.sym} 0 800 0 0 {name=MNY w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l65 lab=GCLK}
C {lab_pin.sym} -20 800 0 0 {name=l66 lab=G_N}
C {lab_pin.sym} 20 830 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=l68 lab=VSS}
