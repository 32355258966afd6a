v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {lr_buf_pch.sch  precharge driver, OR of three inputs} -300 -420 0 0 0.4 0.4 {}
T {typed out by scripts/control_cells.py} -300 -440 0 0 0.2 0.2 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=A}
C {ipin.sym} -300 -270 0 0 {name=p2 lab=B}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=C}
C {opin.sym} -300 -210 0 0 {name=p4 lab=Y}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=VSS}
T {stack, off in the idle state; slow rise only ends the cycle} -40 -75 0 0 0.2 0.2 {}
C {lr_pfet.sym} 0 0 0 0 {name=MPA w=0.6u l=0.26u as=0.204p ad=0.102p ps=1.88u pd=1.54u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=MA}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {lr_pfet.sym} 360 0 0 0 {name=MPB w=0.6u l=0.26u as=0.102p ad=0.102p ps=1.54u pd=1.54u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 30 0 0 {name=l5 lab=MB}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=B}
C {lab_pin.sym} 380 -30 0 0 {name=l7 lab=MA}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=VDD}
C {lr_pfet.sym} 720 0 0 0 {name=MPC w=0.6u l=0.26u as=0.102p ad=0.204p ps=1.54u pd=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 30 0 0 {name=l9 lab=Y_N}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=C}
C {lab_pin.sym} 740 -30 0 0 {name=l11 lab=MB}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=VDD}
T {ACT starts PCH_N, so this edge is timed: wide} 1040 -75 0 0 0.2 0.2 {}
C {lr_nfet.sym} 1080 0 0 0 {name=MNA w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l13 lab=Y_N}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=A}
C {lab_pin.sym} 1100 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1100 0 0 0 {name=l16 lab=VSS}
T {WLEN only holds PCH_N up} -40 125 0 0 0.2 0.2 {}
C {lr_nfet.sym} 0 200 0 0 {name=MNB w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l17 lab=Y_N}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=B}
C {lab_pin.sym} 20 230 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=VSS}
T {RWL only holds PCH_N up} 320 125 0 0 0.2 0.2 {}
C {lr_nfet.sym} 360 200 0 0 {name=MNC w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 170 0 0 {name=l21 lab=Y_N}
C {lab_pin.sym} 340 200 0 0 {name=l22 lab=C}
C {lab_pin.sym} 380 230 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 380 200 0 0 {name=l24 lab=VSS}
T {75 fF, up before the wordline rises at ss_cold; off in idle, so long L} 680 125 0 0 0.2 0.2 {}
C {lr_pfet.sym} 720 200 0 0 {name=MPY w=3.6u l=0.26u as=1.224p ad=1.224p ps=7.88u pd=7.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 230 0 0 {name=l25 lab=Y}
C {lab_pin.sym} 700 200 0 0 {name=l26 lab=Y_N}
C {lab_pin.sym} 740 170 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 740 200 0 0 {name=l28 lab=VDD}
T {restores precharge; the fall is not timed} 1040 125 0 0 0.2 0.2 {}
C {lr_nfet.sym} 1080 200 0 0 {name=MNY w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 170 0 0 {name=l29 lab=Y}
C {lab_pin.sym} 1060 200 0 0 {name=l30 lab=Y_N}
C {lab_pin.sym} 1100 230 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1100 200 0 0 {name=l32 lab=VSS}
