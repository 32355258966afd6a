v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {lr_trim_latch.sch  trim register bit, clocked-inverter latch with clear} -300 -420 0 0 0.4 0.4 {}
T {typed out by scripts/control_cells.py} -300 -440 0 0 0.2 0.2 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=D}
C {ipin.sym} -300 -270 0 0 {name=p2 lab=EN}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=EN_N}
C {ipin.sym} -300 -210 0 0 {name=p4 lab=CLR_N}
C {opin.sym} -300 -180 0 0 {name=p5 lab=Q}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 -120 0 0 {name=p7 lab=VSS}
T {clocked input: D sees only gates, so no current flows into the switched-off rail} -40 -75 0 0 0.2 0.2 {}
C {lr_pfet.sym} 0 0 0 0 {name=MPD w=0.15u l=0.26u as=0.051p ad=0.0255p ps=0.98u pd=0.64u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=XP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=D}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {lr_pfet.sym} 360 0 0 0 {name=MPE w=0.15u l=0.26u as=0.0255p ad=0.051p ps=0.64u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 30 0 0 {name=l5 lab=Q_N}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=EN_N}
C {lab_pin.sym} 380 -30 0 0 {name=l7 lab=XP}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=VDD}
T {two off devices in series while holding} 680 -75 0 0 0.2 0.2 {}
C {lr_nfet.sym} 720 0 0 0 {name=MNE w=0.15u l=0.13u as=0.0255p ad=0.051p ps=0.64u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l9 lab=Q_N}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=EN}
C {lab_pin.sym} 740 30 0 0 {name=l11 lab=XN}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=VSS}
C {lr_nfet.sym} 1080 0 0 0 {name=MND w=0.15u l=0.13u as=0.051p ad=0.0255p ps=0.98u pd=0.64u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l13 lab=XN}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=D}
C {lab_pin.sym} 1100 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1100 0 0 0 {name=l16 lab=VSS}
T {clocked NAND keeper: CLR_N low forces Q_N high} -40 125 0 0 0.2 0.2 {}
C {lr_pfet.sym} 0 200 0 0 {name=MPFQ w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l17 lab=FP}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=Q}
C {lab_pin.sym} 20 170 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=VDD}
C {lr_pfet.sym} 360 200 0 0 {name=MPFC w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 230 0 0 {name=l21 lab=FP}
C {lab_pin.sym} 340 200 0 0 {name=l22 lab=CLR_N}
C {lab_pin.sym} 380 170 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 380 200 0 0 {name=l24 lab=VDD}
T {keeper on while EN is low} 680 125 0 0 0.2 0.2 {}
C {lr_pfet.sym} 720 200 0 0 {name=MPFE w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 230 0 0 {name=l25 lab=Q_N}
C {lab_pin.sym} 700 200 0 0 {name=l26 lab=EN}
C {lab_pin.sym} 740 170 0 0 {name=l27 lab=FP}
C {lab_pin.sym} 740 200 0 0 {name=l28 lab=VDD}
C {lr_nfet.sym} 1080 200 0 0 {name=MNFE w=0.15u l=0.13u as=0.051p ad=0.0255p ps=0.98u pd=0.64u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 170 0 0 {name=l29 lab=Q_N}
C {lab_pin.sym} 1060 200 0 0 {name=l30 lab=EN_N}
C {lab_pin.sym} 1100 230 0 0 {name=l31 lab=FN}
C {lab_pin.sym} 1100 200 0 0 {name=l32 lab=VSS}
C {lr_nfet.sym} 0 400 0 0 {name=MNFQ w=0.15u l=0.13u as=0.0255p ad=0.0255p ps=0.64u pd=0.64u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l33 lab=FN}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=Q}
C {lab_pin.sym} 20 430 0 0 {name=l35 lab=FC}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=VSS}
C {lr_nfet.sym} 360 400 0 0 {name=MNFC w=0.15u l=0.13u as=0.051p ad=0.0255p ps=0.98u pd=0.64u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 370 0 0 {name=l37 lab=FC}
C {lab_pin.sym} 340 400 0 0 {name=l38 lab=CLR_N}
C {lab_pin.sym} 380 430 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 380 400 0 0 {name=l40 lab=VSS}
T {output: one kit gate, an RM enable and wire} 680 325 0 0 0.2 0.2 {}
C {lr_pfet.sym} 720 400 0 0 {name=MPQ w=0.3u l=0.26u as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 430 0 0 {name=l41 lab=Q}
C {lab_pin.sym} 700 400 0 0 {name=l42 lab=Q_N}
C {lab_pin.sym} 740 370 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 740 400 0 0 {name=l44 lab=VDD}
C {lr_nfet.sym} 1080 400 0 0 {name=MNQ w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 370 0 0 {name=l45 lab=Q}
C {lab_pin.sym} 1060 400 0 0 {name=l46 lab=Q_N}
C {lab_pin.sym} 1100 430 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1100 400 0 0 {name=l48 lab=VSS}
