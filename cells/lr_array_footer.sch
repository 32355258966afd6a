v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {lr_array_footer.sch  array source footer and idle clamp} -400 -460 0 0 0.4 0.4 {}
T {FOOT_EN high ties VSSA to VSS through the footer fingers. With FOOT_EN low the cells' leakage lifts VSSA} -400 -420 0 0 0.25 0.25 {}
T {until the two diodes and the off footer carry it. The short diode conducts little cold, the long one little hot} -400 -395 0 0 0.25 0.25 {}
C {ipin.sym} -500 -300 0 0 {name=p1 lab=FOOT_EN}
C {iopin.sym} -500 -270 0 0 {name=p2 lab=VSSA}
C {iopin.sym} -500 -240 0 0 {name=p3 lab=VDD}
C {iopin.sym} -500 -210 0 0 {name=p4 lab=VSS}
T {input inverter, on in idle; a light load on the footer flop} -40 -75 0 0 0.2 0.2 {}
C {lr_pfet.sym} 0 0 0 0 {name=MPE w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=FEN_N}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=FOOT_EN}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {stack, off in idle; pulls the driver gates down at turn-on} 210 -75 0 0 0.2 0.2 {}
C {lr_nfet.sym} 250 0 0 0 {name=MNE1 w=1u l=0.13u as=0.17p ad=0.34p ps=2.34u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -30 0 0 {name=l5 lab=FEN_N}
C {lab_pin.sym} 230 0 0 0 {name=l6 lab=FOOT_EN}
C {lab_pin.sym} 270 30 0 0 {name=l7 lab=NE}
C {lab_pin.sym} 270 0 0 0 {name=l8 lab=VSS}
C {lr_nfet.sym} 500 0 0 0 {name=MNE2 w=1u l=0.13u as=0.34p ad=0.17p ps=2.68u pd=2.34u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l9 lab=NE}
C {lab_pin.sym} 480 0 0 0 {name=l10 lab=FOOT_EN}
C {lab_pin.sym} 520 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 520 0 0 0 {name=l12 lab=VSS}
T {stack, off in idle; footer gate up before the wordline at ss_cold} 710 -75 0 0 0.2 0.2 {}
C {lr_pfet.sym} 750 0 0 0 {name=MPG1 w=3u l=0.13u as=1.02p ad=0.51p ps=6.68u pd=6.34u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 30 0 0 {name=l13 lab=FGS}
C {lab_pin.sym} 730 0 0 0 {name=l14 lab=FEN_N}
C {lab_pin.sym} 770 -30 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 770 0 0 0 {name=l16 lab=VDD}
C {lr_pfet.sym} 1000 0 0 0 {name=MPG2 w=3u l=0.13u as=0.51p ad=1.02p ps=6.34u pd=6.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l17 lab=FG}
C {lab_pin.sym} 980 0 0 0 {name=l18 lab=FEN_N}
C {lab_pin.sym} 1020 -30 0 0 {name=l19 lab=FGS}
C {lab_pin.sym} 1020 0 0 0 {name=l20 lab=VDD}
T {footer gate pull-down, on in idle} -40 175 0 0 0.2 0.2 {}
C {lr_nfet.sym} 0 250 0 0 {name=MNG w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l21 lab=FG}
C {lab_pin.sym} -20 250 0 0 {name=l22 lab=FEN_N}
C {lab_pin.sym} 20 280 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 20 250 0 0 {name=l24 lab=VSS}
T {footer, 20 fingers of 2 um for the read rise at ff_hot; narrow fingers leak less per um} 210 175 0 0 0.2 0.2 {}
C {lr_nfet.sym} 250 250 0 0 {name=MNF0 w=2u l=0.13u as=0.68p ad=0.34p ps=4.68u pd=4.34u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 220 0 0 {name=l25 lab=VSSA}
C {lab_pin.sym} 230 250 0 0 {name=l26 lab=FG}
C {lab_pin.sym} 270 280 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 270 250 0 0 {name=l28 lab=VSS}
C {lr_nfet.sym} 500 250 0 0 {name=MNF1 w=2u l=0.13u as=0.34p ad=0.34p ps=4.34u pd=4.34u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 220 0 0 {name=l29 lab=VSSA}
C {lab_pin.sym} 480 250 0 0 {name=l30 lab=FG}
C {lab_pin.sym} 520 280 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 520 250 0 0 {name=l32 lab=VSS}
C {lr_nfet.sym} 750 250 0 0 {name=MNF2 w=2u l=0.13u as=0.34p ad=0.34p ps=4.34u pd=4.34u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 220 0 0 {name=l33 lab=VSSA}
C {lab_pin.sym} 730 250 0 0 {name=l34 lab=FG}
C {lab_pin.sym} 770 280 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 770 250 0 0 {name=l36 lab=VSS}
C {lr_nfet.sym} 1000 250 0 0 {name=MNF3 w=2u l=0.13u as=0.34p ad=0.34p ps=4.34u pd=4.34u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 220 0 0 {name=l37 lab=VSSA}
C {lab_pin.sym} 980 250 0 0 {name=l38 lab=FG}
C {lab_pin.sym} 1020 280 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1020 250 0 0 {name=l40 lab=VSS}
C {lr_nfet.sym} 0 500 0 0 {name=MNF4 w=2u l=0.13u as=0.34p ad=0.34p ps=4.34u pd=4.34u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l41 lab=VSSA}
C {lab_pin.sym} -20 500 0 0 {name=l42 lab=FG}
C {lab_pin.sym} 20 530 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 20 500 0 0 {name=l44 lab=VSS}
C {lr_nfet.sym} 250 500 0 0 {name=MNF5 w=2u l=0.13u as=0.34p ad=0.34p ps=4.34u pd=4.34u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 470 0 0 {name=l45 lab=VSSA}
C {lab_pin.sym} 230 500 0 0 {name=l46 lab=FG}
C {lab_pin.sym} 270 530 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 270 500 0 0 {name=l48 lab=VSS}
C {lr_nfet.sym} 500 500 0 0 {name=MNF6 w=2u l=0.13u as=0.34p ad=0.34p ps=4.34u pd=4.34u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 470 0 0 {name=l49 lab=VSSA}
C {lab_pin.sym} 480 500 0 0 {name=l50 lab=FG}
C {lab_pin.sym} 520 530 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 520 500 0 0 {name=l52 lab=VSS}
C {lr_nfet.sym} 750 500 0 0 {name=MNF7 w=2u l=0.13u as=0.34p ad=0.34p ps=4.34u pd=4.34u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 470 0 0 {name=l53 lab=VSSA}
C {lab_pin.sym} 730 500 0 0 {name=l54 lab=FG}
C {lab_pin.sym} 770 530 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 770 500 0 0 {name=l56 lab=VSS}
C {lr_nfet.sym} 1000 500 0 0 {name=MNF8 w=2u l=0.13u as=0.34p ad=0.34p ps=4.34u pd=4.34u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 470 0 0 {name=l57 lab=VSSA}
C {lab_pin.sym} 980 500 0 0 {name=l58 lab=FG}
C {lab_pin.sym} 1020 530 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1020 500 0 0 {name=l60 lab=VSS}
C {lr_nfet.sym} 0 750 0 0 {name=MNF9 w=2u l=0.13u as=0.34p ad=0.34p ps=4.34u pd=4.34u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 0 {name=l61 lab=VSSA}
C {lab_pin.sym} -20 750 0 0 {name=l62 lab=FG}
C {lab_pin.sym} 20 780 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 20 750 0 0 {name=l64 lab=VSS}
C {lr_nfet.sym} 250 750 0 0 {name=MNF10 w=2u l=0.13u as=0.34p ad=0.34p ps=4.34u pd=4.34u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 720 0 0 {name=l65 lab=VSSA}
C {lab_pin.sym} 230 750 0 0 {name=l66 lab=FG}
C {lab_pin.sym} 270 780 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 270 750 0 0 {name=l68 lab=VSS}
C {lr_nfet.sym} 500 750 0 0 {name=MNF11 w=2u l=0.13u as=0.34p ad=0.34p ps=4.34u pd=4.34u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 720 0 0 {name=l69 lab=VSSA}
C {lab_pin.sym} 480 750 0 0 {name=l70 lab=FG}
C {lab_pin.sym} 520 780 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 520 750 0 0 {name=l72 lab=VSS}
C {lr_nfet.sym} 750 750 0 0 {name=MNF12 w=2u l=0.13u as=0.34p ad=0.34p ps=4.34u pd=4.34u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 720 0 0 {name=l73 lab=VSSA}
C {lab_pin.sym} 730 750 0 0 {name=l74 lab=FG}
C {lab_pin.sym} 770 780 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 770 750 0 0 {name=l76 lab=VSS}
C {lr_nfet.sym} 1000 750 0 0 {name=MNF13 w=2u l=0.13u as=0.34p ad=0.34p ps=4.34u pd=4.34u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 720 0 0 {name=l77 lab=VSSA}
C {lab_pin.sym} 980 750 0 0 {name=l78 lab=FG}
C {lab_pin.sym} 1020 780 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1020 750 0 0 {name=l80 lab=VSS}
C {lr_nfet.sym} 0 1000 0 0 {name=MNF14 w=2u l=0.13u as=0.34p ad=0.34p ps=4.34u pd=4.34u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l81 lab=VSSA}
C {lab_pin.sym} -20 1000 0 0 {name=l82 lab=FG}
C {lab_pin.sym} 20 1030 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 20 1000 0 0 {name=l84 lab=VSS}
C {lr_nfet.sym} 250 1000 0 0 {name=MNF15 w=2u l=0.13u as=0.34p ad=0.34p ps=4.34u pd=4.34u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 970 0 0 {name=l85 lab=VSSA}
C {lab_pin.sym} 230 1000 0 0 {name=l86 lab=FG}
C {lab_pin.sym} 270 1030 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 270 1000 0 0 {name=l88 lab=VSS}
C {lr_nfet.sym} 500 1000 0 0 {name=MNF16 w=2u l=0.13u as=0.34p ad=0.34p ps=4.34u pd=4.34u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 970 0 0 {name=l89 lab=VSSA}
C {lab_pin.sym} 480 1000 0 0 {name=l90 lab=FG}
C {lab_pin.sym} 520 1030 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 520 1000 0 0 {name=l92 lab=VSS}
C {lr_nfet.sym} 750 1000 0 0 {name=MNF17 w=2u l=0.13u as=0.34p ad=0.34p ps=4.34u pd=4.34u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 970 0 0 {name=l93 lab=VSSA}
C {lab_pin.sym} 730 1000 0 0 {name=l94 lab=FG}
C {lab_pin.sym} 770 1030 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 770 1000 0 0 {name=l96 lab=VSS}
C {lr_nfet.sym} 1000 1000 0 0 {name=MNF18 w=2u l=0.13u as=0.34p ad=0.34p ps=4.34u pd=4.34u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 970 0 0 {name=l97 lab=VSSA}
C {lab_pin.sym} 980 1000 0 0 {name=l98 lab=FG}
C {lab_pin.sym} 1020 1030 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 1020 1000 0 0 {name=l100 lab=VSS}
C {lr_nfet.sym} 0 1250 0 0 {name=MNF19 w=2u l=0.13u as=0.68p ad=0.34p ps=4.68u pd=4.34u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1220 0 0 {name=l101 lab=VSSA}
C {lab_pin.sym} -20 1250 0 0 {name=l102 lab=FG}
C {lab_pin.sym} 20 1280 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 20 1250 0 0 {name=l104 lab=VSS}
T {short diode: sets the idle level at the hot corners} 210 1175 0 0 0.2 0.2 {}
C {lr_nfet.sym} 250 1250 0 0 {name=MNC w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 1220 0 0 {name=l105 lab=VSSA}
C {lab_pin.sym} 230 1250 0 0 {name=l106 lab=VSSA}
C {lab_pin.sym} 270 1280 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 270 1250 0 0 {name=l108 lab=VSS}
T {long diode, 4 x 0.15/10 in series: stronger than the short one cold, so the cold level stays low} 460 1175 0 0 0.2 0.2 {}
C {lr_nfet.sym} 500 1250 0 0 {name=MNL1 w=0.15u l=10u as=0.0255p ad=0.051p ps=0.64u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1220 0 0 {name=l109 lab=VSSA}
C {lab_pin.sym} 480 1250 0 0 {name=l110 lab=VSSA}
C {lab_pin.sym} 520 1280 0 0 {name=l111 lab=NL1}
C {lab_pin.sym} 520 1250 0 0 {name=l112 lab=VSS}
C {lr_nfet.sym} 750 1250 0 0 {name=MNL2 w=0.15u l=10u as=0.0255p ad=0.0255p ps=0.64u pd=0.64u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 1220 0 0 {name=l113 lab=NL1}
C {lab_pin.sym} 730 1250 0 0 {name=l114 lab=VSSA}
C {lab_pin.sym} 770 1280 0 0 {name=l115 lab=NL2}
C {lab_pin.sym} 770 1250 0 0 {name=l116 lab=VSS}
C {lr_nfet.sym} 1000 1250 0 0 {name=MNL3 w=0.15u l=10u as=0.0255p ad=0.0255p ps=0.64u pd=0.64u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1220 0 0 {name=l117 lab=NL2}
C {lab_pin.sym} 980 1250 0 0 {name=l118 lab=VSSA}
C {lab_pin.sym} 1020 1280 0 0 {name=l119 lab=NL3}
C {lab_pin.sym} 1020 1250 0 0 {name=l120 lab=VSS}
C {lr_nfet.sym} 0 1500 0 0 {name=MNL4 w=0.15u l=10u as=0.051p ad=0.0255p ps=0.98u pd=0.64u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l121 lab=NL3}
C {lab_pin.sym} -20 1500 0 0 {name=l122 lab=VSSA}
C {lab_pin.sym} 20 1530 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 20 1500 0 0 {name=l124 lab=VSS}
