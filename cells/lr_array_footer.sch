v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {lr_array_footer.sch: array source footer and idle clamp} -400 -420 0 0 0.4 0.4 {}
T {FOOT_EN high ties VSSA to VSS through MNF. With FOOT_EN low the cells' leakage lifts VSSA} -400 -380 0 0 0.25 0.25 {}
T {until the diode MNC carries it, which holds VSSA near 0.2 V} -400 -350 0 0 0.25 0.25 {}
C {ipin.sym} -500 -300 0 0 {name=p1 lab=FOOT_EN}
C {iopin.sym} -500 -270 0 0 {name=p2 lab=VSSA}
C {iopin.sym} -500 -240 0 0 {name=p3 lab=VDD}
C {iopin.sym} -500 -210 0 0 {name=p4 lab=VSS}
T {input inverter} -40 -75 0 0 0.2 0.2 {}
C {lr_pfet.sym} 0 0 0 0 {name=MPE w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=FEN_N}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=FOOT_EN}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {input inverter} 210 -75 0 0 0.2 0.2 {}
C {lr_nfet.sym} 250 0 0 0 {name=MNE w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -30 0 0 {name=l5 lab=FEN_N}
C {lab_pin.sym} 230 0 0 0 {name=l6 lab=FOOT_EN}
C {lab_pin.sym} 270 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 270 0 0 0 {name=l8 lab=VSS}
T {gate driver, stacked: off in idle} 460 -75 0 0 0.2 0.2 {}
C {lr_pfet.sym} 500 0 0 0 {name=MPG1 w=2u l=0.13u as=0.68p ad=0.34p ps=4.68u pd=4.34u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 30 0 0 {name=l9 lab=FGS}
C {lab_pin.sym} 480 0 0 0 {name=l10 lab=FEN_N}
C {lab_pin.sym} 520 -30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 520 0 0 0 {name=l12 lab=VDD}
T {same as MPG1} 710 -75 0 0 0.2 0.2 {}
C {lr_pfet.sym} 750 0 0 0 {name=MPG2 w=2u l=0.13u as=0.34p ad=0.68p ps=4.34u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 30 0 0 {name=l13 lab=FG}
C {lab_pin.sym} 730 0 0 0 {name=l14 lab=FEN_N}
C {lab_pin.sym} 770 -30 0 0 {name=l15 lab=FGS}
C {lab_pin.sym} 770 0 0 0 {name=l16 lab=VDD}
T {gate driver pull-down} -40 175 0 0 0.2 0.2 {}
C {lr_nfet.sym} 0 250 0 0 {name=MNG w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l17 lab=FG}
C {lab_pin.sym} -20 250 0 0 {name=l18 lab=FEN_N}
C {lab_pin.sym} 20 280 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 20 250 0 0 {name=l20 lab=VSS}
T {footer: VSSA within 50 mV before the wordline} 210 175 0 0 0.2 0.2 {}
C {lr_nfet.sym} 250 250 0 0 {name=MNF w=30u l=0.13u as=10.2p ad=10.2p ps=60.68u pd=60.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 220 0 0 {name=l21 lab=VSSA}
C {lab_pin.sym} 230 250 0 0 {name=l22 lab=FG}
C {lab_pin.sym} 270 280 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 270 250 0 0 {name=l24 lab=VSS}
T {diode clamp: sets the idle level} 460 175 0 0 0.2 0.2 {}
C {lr_nfet.sym} 500 250 0 0 {name=MNC w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 220 0 0 {name=l25 lab=VSSA}
C {lab_pin.sym} 480 250 0 0 {name=l26 lab=VSSA}
C {lab_pin.sym} 520 280 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 520 250 0 0 {name=l28 lab=VSS}
