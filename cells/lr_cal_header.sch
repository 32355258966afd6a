v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {lr_cal_header.sch  FSM rail header, clamp and rail-good sense} -300 -420 0 0 0.4 0.4 {}
T {typed out by scripts/control_cells.py} -300 -440 0 0 0.2 0.2 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=SLEEP}
C {opin.sym} -300 -270 0 0 {name=p2 lab=RAIL_OK}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=VDD_CAL}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=VSS}
T {two 4 um devices in series, a third of the off current of one; the FSM runs about 0.1 V below VDD on average, with peaks of 0.37 V at clock edges at tt} -40 -75 0 0 0.2 0.2 {}
C {lr_pfet.sym} 0 0 0 0 {name=MPH1 w=4u l=0.26u as=1.36p ad=0.68p ps=8.68u pd=8.34u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=HX}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=HG}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {lr_pfet.sym} 360 0 0 0 {name=MPH2 w=4u l=0.26u as=0.68p ad=1.36p ps=8.34u pd=8.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 30 0 0 {name=l5 lab=VDD_CAL}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=HG}
C {lab_pin.sym} 380 -30 0 0 {name=l7 lab=HX}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=VDD}
T {clamp: the rail is below 0.1 V within 4 ns of READY} 680 -75 0 0 0.2 0.2 {}
C {lr_nfet.sym} 720 0 0 0 {name=MNCL w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l9 lab=VDD_CAL}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=CG}
C {lab_pin.sym} 740 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=VSS}
T {HG_N = NOR(SLEEP, CG): the header opens only after the clamp is off} 1040 -75 0 0 0.2 0.2 {}
C {lr_pfet.sym} 1080 0 0 0 {name=MPNA w=0.15u l=0.26u as=0.051p ad=0.0255p ps=0.98u pd=0.64u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 30 0 0 {name=l13 lab=NM}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=SLEEP}
C {lab_pin.sym} 1100 -30 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 1100 0 0 0 {name=l16 lab=VDD}
C {lr_pfet.sym} 0 200 0 0 {name=MPNB w=0.15u l=0.26u as=0.0255p ad=0.051p ps=0.64u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l17 lab=HG_N}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=CG}
C {lab_pin.sym} 20 170 0 0 {name=l19 lab=NM}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=VDD}
C {lr_nfet.sym} 360 200 0 0 {name=MNNA w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 170 0 0 {name=l21 lab=HG_N}
C {lab_pin.sym} 340 200 0 0 {name=l22 lab=SLEEP}
C {lab_pin.sym} 380 230 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 380 200 0 0 {name=l24 lab=VSS}
C {lr_nfet.sym} 720 200 0 0 {name=MNNB w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 170 0 0 {name=l25 lab=HG_N}
C {lab_pin.sym} 700 200 0 0 {name=l26 lab=CG}
C {lab_pin.sym} 740 230 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 740 200 0 0 {name=l28 lab=VSS}
T {header gate, 8 um of gate} 1040 125 0 0 0.2 0.2 {}
C {lr_pfet.sym} 1080 200 0 0 {name=MPHG w=0.3u l=0.26u as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 230 0 0 {name=l29 lab=HG}
C {lab_pin.sym} 1060 200 0 0 {name=l30 lab=HG_N}
C {lab_pin.sym} 1100 170 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 1100 200 0 0 {name=l32 lab=VDD}
C {lr_nfet.sym} 0 400 0 0 {name=MNHG w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l33 lab=HG}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=HG_N}
C {lab_pin.sym} 20 430 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=VSS}
T {CG_N = NAND(SLEEP, HG): the clamp closes only after the header is off} 320 325 0 0 0.2 0.2 {}
C {lr_pfet.sym} 360 400 0 0 {name=MPDA w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 430 0 0 {name=l37 lab=CG_N}
C {lab_pin.sym} 340 400 0 0 {name=l38 lab=SLEEP}
C {lab_pin.sym} 380 370 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 380 400 0 0 {name=l40 lab=VDD}
C {lr_pfet.sym} 720 400 0 0 {name=MPDB w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 430 0 0 {name=l41 lab=CG_N}
C {lab_pin.sym} 700 400 0 0 {name=l42 lab=HG}
C {lab_pin.sym} 740 370 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 740 400 0 0 {name=l44 lab=VDD}
C {lr_nfet.sym} 1080 400 0 0 {name=MNDA w=0.15u l=0.13u as=0.0255p ad=0.051p ps=0.64u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 370 0 0 {name=l45 lab=CG_N}
C {lab_pin.sym} 1060 400 0 0 {name=l46 lab=SLEEP}
C {lab_pin.sym} 1100 430 0 0 {name=l47 lab=DM}
C {lab_pin.sym} 1100 400 0 0 {name=l48 lab=VSS}
C {lr_nfet.sym} 0 600 0 0 {name=MNDB w=0.15u l=0.13u as=0.051p ad=0.0255p ps=0.98u pd=0.64u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l49 lab=DM}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=HG}
C {lab_pin.sym} 20 630 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=VSS}
T {clamp gate} 320 525 0 0 0.2 0.2 {}
C {lr_pfet.sym} 360 600 0 0 {name=MPCG w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 630 0 0 {name=l53 lab=CG}
C {lab_pin.sym} 340 600 0 0 {name=l54 lab=CG_N}
C {lab_pin.sym} 380 570 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 380 600 0 0 {name=l56 lab=VDD}
C {lr_nfet.sym} 720 600 0 0 {name=MNCG w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 570 0 0 {name=l57 lab=CG}
C {lab_pin.sym} 700 600 0 0 {name=l58 lab=CG_N}
C {lab_pin.sym} 740 630 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 740 600 0 0 {name=l60 lab=VSS}
T {rail sense: strong PMOS against a weak stack puts the trip near 0.75 VDD} 1040 525 0 0 0.2 0.2 {}
C {lr_pfet.sym} 1080 600 0 0 {name=MPS w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 630 0 0 {name=l61 lab=LOW}
C {lab_pin.sym} 1060 600 0 0 {name=l62 lab=VDD_CAL}
C {lab_pin.sym} 1100 570 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 1100 600 0 0 {name=l64 lab=VDD}
C {lr_nfet.sym} 0 800 0 0 {name=MNSA w=0.15u l=0.13u as=0.0255p ad=0.051p ps=0.64u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l65 lab=LOW}
C {lab_pin.sym} -20 800 0 0 {name=l66 lab=VDD_CAL}
C {lab_pin.sym} 20 830 0 0 {name=l67 lab=SM}
C {lab_pin.sym} 20 800 0 0 {name=l68 lab=VSS}
C {lr_nfet.sym} 360 800 0 0 {name=MNSB w=0.15u l=0.13u as=0.051p ad=0.0255p ps=0.98u pd=0.64u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 770 0 0 {name=l69 lab=SM}
C {lab_pin.sym} 340 800 0 0 {name=l70 lab=VDD_CAL}
C {lab_pin.sym} 380 830 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 380 800 0 0 {name=l72 lab=VSS}
T {RAIL_OK = NOR(LOW, HG)} 680 725 0 0 0.2 0.2 {}
C {lr_pfet.sym} 720 800 0 0 {name=MPOA w=0.15u l=0.26u as=0.051p ad=0.0255p ps=0.98u pd=0.64u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 830 0 0 {name=l73 lab=OM}
C {lab_pin.sym} 700 800 0 0 {name=l74 lab=LOW}
C {lab_pin.sym} 740 770 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 740 800 0 0 {name=l76 lab=VDD}
C {lr_pfet.sym} 1080 800 0 0 {name=MPOB w=0.15u l=0.26u as=0.0255p ad=0.051p ps=0.64u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 830 0 0 {name=l77 lab=RAIL_OK}
C {lab_pin.sym} 1060 800 0 0 {name=l78 lab=HG}
C {lab_pin.sym} 1100 770 0 0 {name=l79 lab=OM}
C {lab_pin.sym} 1100 800 0 0 {name=l80 lab=VDD}
C {lr_nfet.sym} 0 1000 0 0 {name=MNOA w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l81 lab=RAIL_OK}
C {lab_pin.sym} -20 1000 0 0 {name=l82 lab=LOW}
C {lab_pin.sym} 20 1030 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 20 1000 0 0 {name=l84 lab=VSS}
C {lr_nfet.sym} 360 1000 0 0 {name=MNOB w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 970 0 0 {name=l85 lab=RAIL_OK}
C {lab_pin.sym} 340 1000 0 0 {name=l86 lab=HG}
C {lab_pin.sym} 380 1030 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 380 1000 0 0 {name=l88 lab=VSS}
