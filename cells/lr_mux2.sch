v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {lr_mux2.sch  low-leakage two-input multiplexer} -300 -420 0 0 0.4 0.4 {}
T {typed out by scripts/control_cells.py} -300 -440 0 0 0.2 0.2 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=A0}
C {ipin.sym} -300 -270 0 0 {name=p2 lab=A1}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=S}
C {opin.sym} -300 -210 0 0 {name=p4 lab=X}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=VSS}
T {select inverter, minimum} -40 -75 0 0 0.2 0.2 {}
C {lr_pfet.sym} 0 0 0 0 {name=MPS w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=S_N}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=S}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {stacked, off in the idle state} 320 -75 0 0 0.2 0.2 {}
C {lr_nfet.sym} 360 0 0 0 {name=MNSA w=0.15u l=0.13u as=0.0255p ad=0.051p ps=0.64u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 0 {name=l5 lab=S_N}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=S}
C {lab_pin.sym} 380 30 0 0 {name=l7 lab=SM}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=VSS}
C {lr_nfet.sym} 720 0 0 0 {name=MNSB w=0.15u l=0.13u as=0.051p ad=0.0255p ps=0.98u pd=0.64u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l9 lab=SM}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=S}
C {lab_pin.sym} 740 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=VSS}
T {NAND of A0 and S_N, minimum} 1040 -75 0 0 0.2 0.2 {}
C {lr_pfet.sym} 1080 0 0 0 {name=MP0A w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 30 0 0 {name=l13 lab=N0}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=A0}
C {lab_pin.sym} 1100 -30 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 1100 0 0 0 {name=l16 lab=VDD}
C {lr_pfet.sym} 0 200 0 0 {name=MP0S w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l17 lab=N0}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=S_N}
C {lab_pin.sym} 20 170 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=VDD}
T {stack} 320 125 0 0 0.2 0.2 {}
C {lr_nfet.sym} 360 200 0 0 {name=MN0A w=0.15u l=0.13u as=0.0255p ad=0.051p ps=0.64u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 170 0 0 {name=l21 lab=N0}
C {lab_pin.sym} 340 200 0 0 {name=l22 lab=A0}
C {lab_pin.sym} 380 230 0 0 {name=l23 lab=M0}
C {lab_pin.sym} 380 200 0 0 {name=l24 lab=VSS}
C {lr_nfet.sym} 720 200 0 0 {name=MN0S w=0.15u l=0.13u as=0.051p ad=0.0255p ps=0.98u pd=0.64u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 170 0 0 {name=l25 lab=M0}
C {lab_pin.sym} 700 200 0 0 {name=l26 lab=S_N}
C {lab_pin.sym} 740 230 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 740 200 0 0 {name=l28 lab=VSS}
T {NAND of A1 and S, minimum} 1040 125 0 0 0.2 0.2 {}
C {lr_pfet.sym} 1080 200 0 0 {name=MP1A w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 230 0 0 {name=l29 lab=N1}
C {lab_pin.sym} 1060 200 0 0 {name=l30 lab=A1}
C {lab_pin.sym} 1100 170 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 1100 200 0 0 {name=l32 lab=VDD}
C {lr_pfet.sym} 0 400 0 0 {name=MP1S w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l33 lab=N1}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=S}
C {lab_pin.sym} 20 370 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=VDD}
T {stack} 320 325 0 0 0.2 0.2 {}
C {lr_nfet.sym} 360 400 0 0 {name=MN1A w=0.15u l=0.13u as=0.0255p ad=0.051p ps=0.64u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 370 0 0 {name=l37 lab=N1}
C {lab_pin.sym} 340 400 0 0 {name=l38 lab=A1}
C {lab_pin.sym} 380 430 0 0 {name=l39 lab=M1}
C {lab_pin.sym} 380 400 0 0 {name=l40 lab=VSS}
C {lr_nfet.sym} 720 400 0 0 {name=MN1S w=0.15u l=0.13u as=0.051p ad=0.0255p ps=0.98u pd=0.64u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 370 0 0 {name=l41 lab=M1}
C {lab_pin.sym} 700 400 0 0 {name=l42 lab=S}
C {lab_pin.sym} 740 430 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 740 400 0 0 {name=l44 lab=VSS}
T {output NAND, minimum: it drives one gate} 1040 325 0 0 0.2 0.2 {}
C {lr_pfet.sym} 1080 400 0 0 {name=MPX0 w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 430 0 0 {name=l45 lab=X}
C {lab_pin.sym} 1060 400 0 0 {name=l46 lab=N0}
C {lab_pin.sym} 1100 370 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 1100 400 0 0 {name=l48 lab=VDD}
C {lr_pfet.sym} 0 600 0 0 {name=MPX1 w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l49 lab=X}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=N1}
C {lab_pin.sym} 20 570 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=VDD}
T {stack of two at twice minimum width} 320 525 0 0 0.2 0.2 {}
C {lr_nfet.sym} 360 600 0 0 {name=MNX0 w=0.3u l=0.13u as=0.051p ad=0.102p ps=0.94u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 570 0 0 {name=l53 lab=X}
C {lab_pin.sym} 340 600 0 0 {name=l54 lab=N0}
C {lab_pin.sym} 380 630 0 0 {name=l55 lab=MX}
C {lab_pin.sym} 380 600 0 0 {name=l56 lab=VSS}
C {lr_nfet.sym} 720 600 0 0 {name=MNX1 w=0.3u l=0.13u as=0.102p ad=0.051p ps=1.28u pd=0.94u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 570 0 0 {name=l57 lab=MX}
C {lab_pin.sym} 700 600 0 0 {name=l58 lab=N1}
C {lab_pin.sym} 740 630 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 740 600 0 0 {name=l60 lab=VSS}
