v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {lr_sense_amp_canary.sch  skewed latch sense amplifier} -300 -400 0 0 0.4 0.4 {}
T {typed out by scripts/periphery_schematics.py} -300 -360 0 0 0.2 0.2 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=DL}
C {ipin.sym} -300 -270 0 0 {name=p2 lab=DLB}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=SAE}
C {opin.sym} -300 -210 0 0 {name=p4 lab=SO}
C {opin.sym} -300 -180 0 0 {name=p5 lab=SOB}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 -120 0 0 {name=p7 lab=VSS}
T {isolation, open in reset so SN follows DL; off at SAE} -40 -75 0 0 0.2 0.2 {}
C {lr_pfet.sym} 0 0 0 0 {name=MPIL w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=SN}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=SAE}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=DL}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {same as MPIL} 160 -75 0 0 0.2 0.2 {}
C {lr_pfet.sym} 200 0 0 0 {name=MPILB w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l5 lab=SNB}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=SAE}
C {lab_pin.sym} 220 -30 0 0 {name=l7 lab=DLB}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VDD}
T {latch pair; area for 3 sigma offset under 20 mV} 360 -75 0 0 0.2 0.2 {}
C {lr_nfet.sym} 400 0 0 0 {name=MNL w=2.4u l=0.78u as=0.816p ad=0.816p ps=5.48u pd=5.48u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=SN}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=SNB}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=TAIL}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
T {same as MNL} 560 -75 0 0 0.2 0.2 {}
C {lr_nfet.sym} 600 0 0 0 {name=MNLB w=2.4u l=0.78u as=0.816p ad=0.816p ps=5.48u pd=5.48u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=SNB}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=SN}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=TAIL}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VSS}
T {latch load; long L for matching} -40 125 0 0 0.2 0.2 {}
C {lr_pfet.sym} 0 200 0 0 {name=MPL w=0.6u l=0.26u as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l17 lab=SN}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=SNB}
C {lab_pin.sym} 20 170 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=VDD}
T {same as MPL} 160 125 0 0 0.2 0.2 {}
C {lr_pfet.sym} 200 200 0 0 {name=MPLB w=0.6u l=0.26u as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l21 lab=SNB}
C {lab_pin.sym} 180 200 0 0 {name=l22 lab=SN}
C {lab_pin.sym} 220 170 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 220 200 0 0 {name=l24 lab=VDD}
T {tail; sets resolution time near 100 ps at tt} 360 125 0 0 0.2 0.2 {}
C {lr_nfet.sym} 400 200 0 0 {name=MNT w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l25 lab=TAIL}
C {lab_pin.sym} 380 200 0 0 {name=l26 lab=SAE}
C {lab_pin.sym} 420 230 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 420 200 0 0 {name=l28 lab=VSS}
T {local SAE inverter} 560 125 0 0 0.2 0.2 {}
C {lr_pfet.sym} 600 200 0 0 {name=MPSI w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l29 lab=SAE_N}
C {lab_pin.sym} 580 200 0 0 {name=l30 lab=SAE}
C {lab_pin.sym} 620 170 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 620 200 0 0 {name=l32 lab=VDD}
T {local SAE inverter} -40 325 0 0 0.2 0.2 {}
C {lr_nfet.sym} 0 400 0 0 {name=MNSI w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l33 lab=SAE_N}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=SAE}
C {lab_pin.sym} 20 430 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=VSS}
T {output NOR gated by SAE_N, so SO stays low in reset} 160 325 0 0 0.2 0.2 {}
C {lr_pfet.sym} 200 400 0 0 {name=MPO1 w=0.8u l=0.13u as=0.272p ad=0.136p ps=2.28u pd=1.94u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 430 0 0 {name=l37 lab=SO1}
C {lab_pin.sym} 180 400 0 0 {name=l38 lab=SAE_N}
C {lab_pin.sym} 220 370 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 220 400 0 0 {name=l40 lab=VDD}
T {pull-up weak against the NMOS, so the common-mode dip of the latch does not glitch SO} 360 325 0 0 0.2 0.2 {}
C {lr_pfet.sym} 400 400 0 0 {name=MPO2 w=0.8u l=0.13u as=0.136p ad=0.272p ps=1.94u pd=2.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 430 0 0 {name=l41 lab=SO}
C {lab_pin.sym} 380 400 0 0 {name=l42 lab=SNB}
C {lab_pin.sym} 420 370 0 0 {name=l43 lab=SO1}
C {lab_pin.sym} 420 400 0 0 {name=l44 lab=VDD}
T {output NOR} 560 325 0 0 0.2 0.2 {}
C {lr_nfet.sym} 600 400 0 0 {name=MNO1 w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l45 lab=SO}
C {lab_pin.sym} 580 400 0 0 {name=l46 lab=SNB}
C {lab_pin.sym} 620 430 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 620 400 0 0 {name=l48 lab=VSS}
T {holds SO low in reset} -40 525 0 0 0.2 0.2 {}
C {lr_nfet.sym} 0 600 0 0 {name=MNO2 w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l49 lab=SO}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=SAE_N}
C {lab_pin.sym} 20 630 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=VSS}
T {same as MPO1} 160 525 0 0 0.2 0.2 {}
C {lr_pfet.sym} 200 600 0 0 {name=MPOB1 w=0.8u l=0.13u as=0.272p ad=0.136p ps=2.28u pd=1.94u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 0 {name=l53 lab=SOB1}
C {lab_pin.sym} 180 600 0 0 {name=l54 lab=SAE_N}
C {lab_pin.sym} 220 570 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 220 600 0 0 {name=l56 lab=VDD}
T {same as MPO2} 360 525 0 0 0.2 0.2 {}
C {lr_pfet.sym} 400 600 0 0 {name=MPOB2 w=0.8u l=0.13u as=0.136p ad=0.272p ps=1.94u pd=2.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 0 {name=l57 lab=SOB}
C {lab_pin.sym} 380 600 0 0 {name=l58 lab=SN}
C {lab_pin.sym} 420 570 0 0 {name=l59 lab=SOB1}
C {lab_pin.sym} 420 600 0 0 {name=l60 lab=VDD}
T {same as MNO1} 560 525 0 0 0.2 0.2 {}
C {lr_nfet.sym} 600 600 0 0 {name=MNOB1 w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l61 lab=SOB}
C {lab_pin.sym} 580 600 0 0 {name=l62 lab=SN}
C {lab_pin.sym} 620 630 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 620 600 0 0 {name=l64 lab=VSS}
T {same as MNO2} -40 725 0 0 0.2 0.2 {}
C {lr_nfet.sym} 0 800 0 0 {name=MNOB2 w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l65 lab=SOB}
C {lab_pin.sym} -20 800 0 0 {name=l66 lab=SAE_N}
C {lab_pin.sym} 20 830 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=l68 lab=VSS}
T {skew leg; width sets s = 106 mV at tt, rule 84 mV} 160 725 0 0 0.2 0.2 {}
C {lr_nfet.sym} 200 800 0 0 {name=MNKE w=0.2u l=0.78u as=0.034p ad=0.068p ps=0.74u pd=1.08u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l69 lab=SNB}
C {lab_pin.sym} 180 800 0 0 {name=l70 lab=SAE}
C {lab_pin.sym} 220 830 0 0 {name=l71 lab=SKEW}
C {lab_pin.sym} 220 800 0 0 {name=l72 lab=VSS}
T {skew leg switch, off once SOB rises, so a read of 0 draws no static current} 360 725 0 0 0.2 0.2 {}
C {lr_nfet.sym} 400 800 0 0 {name=MNKS w=1u l=0.13u as=0.34p ad=0.17p ps=2.68u pd=2.34u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l73 lab=SKEW}
C {lab_pin.sym} 380 800 0 0 {name=l74 lab=SOB_N}
C {lab_pin.sym} 420 830 0 0 {name=l75 lab=TAIL}
C {lab_pin.sym} 420 800 0 0 {name=l76 lab=VSS}
T {SOB inverter for the leg switch} 560 725 0 0 0.2 0.2 {}
C {lr_pfet.sym} 600 800 0 0 {name=MPSO w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 830 0 0 {name=l77 lab=SOB_N}
C {lab_pin.sym} 580 800 0 0 {name=l78 lab=SOB}
C {lab_pin.sym} 620 770 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 620 800 0 0 {name=l80 lab=VDD}
T {SOB inverter for the leg switch} -40 925 0 0 0.2 0.2 {}
C {lr_nfet.sym} 0 1000 0 0 {name=MNSO w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l81 lab=SOB_N}
C {lab_pin.sym} -20 1000 0 0 {name=l82 lab=SOB}
C {lab_pin.sym} 20 1030 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 20 1000 0 0 {name=l84 lab=VSS}
