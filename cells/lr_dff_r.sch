v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {lr_dff_r.sch  flip-flop with asynchronous reset, low leakage} -300 -420 0 0 0.4 0.4 {}
T {typed out by scripts/control_cells.py} -300 -440 0 0 0.2 0.2 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=CLK}
C {ipin.sym} -300 -270 0 0 {name=p2 lab=D}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=RESET_B}
C {opin.sym} -300 -210 0 0 {name=p4 lab=Q}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=VSS}
T {one local clock inverter, minimum PMOS, so the clock pin stays near 2 fF} -40 -75 0 0 0.2 0.2 {}
C {lr_pfet.sym} 0 0 0 0 {name=MPC w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=CLK_N}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {stacked, off while the clock is stopped low; CLK_N must fall fast to free S} 320 -75 0 0 0.2 0.2 {}
C {lr_nfet.sym} 360 0 0 0 {name=MNCA w=0.3u l=0.13u as=0.051p ad=0.102p ps=0.94u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 0 {name=l5 lab=CLK_N}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} 380 30 0 0 {name=l7 lab=CM}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=VSS}
C {lr_nfet.sym} 720 0 0 0 {name=MNCB w=0.3u l=0.13u as=0.102p ad=0.051p ps=1.28u pd=0.94u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l9 lab=CM}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=CLK}
C {lab_pin.sym} 740 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=VSS}
T {master input, open while CLK is low} 1040 -75 0 0 0.2 0.2 {}
C {lr_nfet.sym} 1080 0 0 0 {name=MNT1 w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l13 lab=M}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=CLK_N}
C {lab_pin.sym} 1100 30 0 0 {name=l15 lab=D}
C {lab_pin.sym} 1100 0 0 0 {name=l16 lab=VSS}
C {lr_pfet.sym} 0 200 0 0 {name=MPT1 w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l17 lab=M}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=CLK}
C {lab_pin.sym} 20 170 0 0 {name=l19 lab=D}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=VDD}
T {master NAND: RESET_B low forces M_N high} 320 125 0 0 0.2 0.2 {}
C {lr_pfet.sym} 360 200 0 0 {name=MPM w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 230 0 0 {name=l21 lab=M_N}
C {lab_pin.sym} 340 200 0 0 {name=l22 lab=M}
C {lab_pin.sym} 380 170 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 380 200 0 0 {name=l24 lab=VDD}
C {lr_pfet.sym} 720 200 0 0 {name=MPMR w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 230 0 0 {name=l25 lab=M_N}
C {lab_pin.sym} 700 200 0 0 {name=l26 lab=RESET_B}
C {lab_pin.sym} 740 170 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 740 200 0 0 {name=l28 lab=VDD}
C {lr_nfet.sym} 1080 200 0 0 {name=MNM w=0.15u l=0.13u as=0.0255p ad=0.051p ps=0.64u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 170 0 0 {name=l29 lab=M_N}
C {lab_pin.sym} 1060 200 0 0 {name=l30 lab=M}
C {lab_pin.sym} 1100 230 0 0 {name=l31 lab=MM}
C {lab_pin.sym} 1100 200 0 0 {name=l32 lab=VSS}
C {lr_nfet.sym} 0 400 0 0 {name=MNMR w=0.15u l=0.13u as=0.051p ad=0.0255p ps=0.98u pd=0.64u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l33 lab=MM}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=RESET_B}
C {lab_pin.sym} 20 430 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=VSS}
T {master keeper, minimum} 320 325 0 0 0.2 0.2 {}
C {lr_pfet.sym} 360 400 0 0 {name=MPF w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 430 0 0 {name=l37 lab=MF}
C {lab_pin.sym} 340 400 0 0 {name=l38 lab=M_N}
C {lab_pin.sym} 380 370 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 380 400 0 0 {name=l40 lab=VDD}
C {lr_nfet.sym} 720 400 0 0 {name=MNF w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 370 0 0 {name=l41 lab=MF}
C {lab_pin.sym} 700 400 0 0 {name=l42 lab=M_N}
C {lab_pin.sym} 740 430 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 740 400 0 0 {name=l44 lab=VSS}
T {keeper closes while CLK is high} 1040 325 0 0 0.2 0.2 {}
C {lr_nfet.sym} 1080 400 0 0 {name=MNT2 w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 370 0 0 {name=l45 lab=M}
C {lab_pin.sym} 1060 400 0 0 {name=l46 lab=CLK}
C {lab_pin.sym} 1100 430 0 0 {name=l47 lab=MF}
C {lab_pin.sym} 1100 400 0 0 {name=l48 lab=VSS}
C {lr_pfet.sym} 0 600 0 0 {name=MPT2 w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l49 lab=M}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=CLK_N}
C {lab_pin.sym} 20 570 0 0 {name=l51 lab=MF}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=VDD}
T {clocked slave input: two off devices in series while CLK is low, where a pass gate leaks} 320 525 0 0 0.2 0.2 {}
C {lr_pfet.sym} 360 600 0 0 {name=MPSA w=0.45u l=0.13u as=0.153p ad=0.0765p ps=1.58u pd=1.24u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 630 0 0 {name=l53 lab=SP}
C {lab_pin.sym} 340 600 0 0 {name=l54 lab=M}
C {lab_pin.sym} 380 570 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 380 600 0 0 {name=l56 lab=VDD}
T {long L: it holds VDD off S in idle whenever Q is 1} 680 525 0 0 0.2 0.2 {}
C {lr_pfet.sym} 720 600 0 0 {name=MPSB w=0.45u l=0.26u as=0.0765p ad=0.153p ps=1.24u pd=1.58u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 630 0 0 {name=l57 lab=S}
C {lab_pin.sym} 700 600 0 0 {name=l58 lab=CLK_N}
C {lab_pin.sym} 740 570 0 0 {name=l59 lab=SP}
C {lab_pin.sym} 740 600 0 0 {name=l60 lab=VDD}
T {twice minimum: the falling S sets clock to Q} 1040 525 0 0 0.2 0.2 {}
C {lr_nfet.sym} 1080 600 0 0 {name=MNSB w=0.3u l=0.13u as=0.051p ad=0.102p ps=0.94u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 570 0 0 {name=l61 lab=S}
C {lab_pin.sym} 1060 600 0 0 {name=l62 lab=CLK}
C {lab_pin.sym} 1100 630 0 0 {name=l63 lab=SN}
C {lab_pin.sym} 1100 600 0 0 {name=l64 lab=VSS}
C {lr_nfet.sym} 0 800 0 0 {name=MNSA w=0.3u l=0.13u as=0.102p ad=0.051p ps=1.28u pd=0.94u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l65 lab=SN}
C {lab_pin.sym} -20 800 0 0 {name=l66 lab=M}
C {lab_pin.sym} 20 830 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=l68 lab=VSS}
T {output, about 5 fF of gates and wire; small, so S moves fast} 320 725 0 0 0.2 0.2 {}
C {lr_pfet.sym} 360 800 0 0 {name=MPQ w=0.45u l=0.26u as=0.153p ad=0.153p ps=1.58u pd=1.58u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 830 0 0 {name=l69 lab=Q}
C {lab_pin.sym} 340 800 0 0 {name=l70 lab=S}
C {lab_pin.sym} 380 770 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 380 800 0 0 {name=l72 lab=VDD}
C {lr_nfet.sym} 720 800 0 0 {name=MNQ w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 770 0 0 {name=l73 lab=Q}
C {lab_pin.sym} 700 800 0 0 {name=l74 lab=S}
C {lab_pin.sym} 740 830 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 740 800 0 0 {name=l76 lab=VSS}
T {slave NAND: RESET_B low holds S high} 1040 725 0 0 0.2 0.2 {}
C {lr_pfet.sym} 1080 800 0 0 {name=MPS w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 830 0 0 {name=l77 lab=S_F}
C {lab_pin.sym} 1060 800 0 0 {name=l78 lab=Q}
C {lab_pin.sym} 1100 770 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 1100 800 0 0 {name=l80 lab=VDD}
C {lr_pfet.sym} 0 1000 0 0 {name=MPSR w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=l81 lab=S_F}
C {lab_pin.sym} -20 1000 0 0 {name=l82 lab=RESET_B}
C {lab_pin.sym} 20 970 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 20 1000 0 0 {name=l84 lab=VDD}
C {lr_nfet.sym} 360 1000 0 0 {name=MNS w=0.15u l=0.13u as=0.0255p ad=0.051p ps=0.64u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 970 0 0 {name=l85 lab=S_F}
C {lab_pin.sym} 340 1000 0 0 {name=l86 lab=Q}
C {lab_pin.sym} 380 1030 0 0 {name=l87 lab=SM}
C {lab_pin.sym} 380 1000 0 0 {name=l88 lab=VSS}
C {lr_nfet.sym} 720 1000 0 0 {name=MNSR w=0.15u l=0.13u as=0.051p ad=0.0255p ps=0.98u pd=0.64u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 970 0 0 {name=l89 lab=SM}
C {lab_pin.sym} 700 1000 0 0 {name=l90 lab=RESET_B}
C {lab_pin.sym} 740 1030 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 740 1000 0 0 {name=l92 lab=VSS}
T {slave keeper closes while CLK is high} 1040 925 0 0 0.2 0.2 {}
C {lr_nfet.sym} 1080 1000 0 0 {name=MNT4 w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 970 0 0 {name=l93 lab=S}
C {lab_pin.sym} 1060 1000 0 0 {name=l94 lab=CLK_N}
C {lab_pin.sym} 1100 1030 0 0 {name=l95 lab=S_F}
C {lab_pin.sym} 1100 1000 0 0 {name=l96 lab=VSS}
C {lr_pfet.sym} 0 1200 0 0 {name=MPT4 w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l97 lab=S}
C {lab_pin.sym} -20 1200 0 0 {name=l98 lab=CLK}
C {lab_pin.sym} 20 1170 0 0 {name=l99 lab=S_F}
C {lab_pin.sym} 20 1200 0 0 {name=l100 lab=VDD}
