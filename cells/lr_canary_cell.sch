v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {lr_canary_cell.sch: bitcell with halved pass gate} -400 -320 0 0 0.4 0.4 {}
T {Each pass gate is two array pass gates in series, so the bitline sees the array drain. With the bitline at VDD the read current is 0.67 to 0.68 of an array cell at every corner, 0.50 to 0.56 in the column at SAE} -400 -280 0 0 0.25 0.25 {}
T {Each pull-up is two array pull-ups in series, weakened alike, so the write ratio stays near the array cell} -400 -250 0 0 0.25 0.25 {}
C {iopin.sym} -500 -200 0 0 {name=p1 lab=BL}
C {iopin.sym} -500 -170 0 0 {name=p2 lab=BLB}
C {ipin.sym} -500 -140 0 0 {name=p3 lab=WL}
C {iopin.sym} -500 -110 0 0 {name=p4 lab=VDD}
C {iopin.sym} -500 -80 0 0 {name=p5 lab=VSS}
C {iopin.sym} -500 -50 0 0 {name=p6 lab=VSSA}
C {lr_nfet.sym} -300 -60 0 0 {name=MPGL w=0.20u l=0.13u as=0.034p ad=0.068p ps=0.74u pd=1.08u model=sg13_lv_nmos spiceprefix=X}
T {PG: 2 x 0.20/0.13} -240 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} -280 -90 0 0 {name=l1 lab=BL}
C {lab_pin.sym} -320 -60 0 0 {name=l2 lab=WL}
C {lab_pin.sym} -280 -30 0 0 {name=l3 lab=QL}
C {lab_pin.sym} -280 -60 0 0 {name=l4 lab=VSS}
C {lr_nfet.sym} -300 60 0 0 {name=MPGL2 w=0.20u l=0.13u as=0.034p ad=0.068p ps=0.74u pd=1.08u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 30 0 0 {name=l5 lab=QL}
C {lab_pin.sym} -320 60 0 0 {name=l6 lab=WL}
C {lab_pin.sym} -280 90 0 0 {name=l7 lab=Q}
C {lab_pin.sym} -280 60 0 0 {name=l8 lab=VSS}
C {lr_pfet.sym} -100 -220 0 0 {name=MPUL w=0.15u l=0.50u as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
T {PU: 2 x 0.15/0.50} -40 -240 0 0 0.2 0.2 {}
C {lab_pin.sym} -80 -190 0 0 {name=l9 lab=PL}
C {lab_pin.sym} -120 -220 0 0 {name=l10 lab=QB}
C {lab_pin.sym} -80 -250 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} -80 -220 0 0 {name=l12 lab=VDD}
C {lr_pfet.sym} -100 -100 0 0 {name=MPUL2 w=0.15u l=0.50u as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -70 0 0 {name=l13 lab=Q}
C {lab_pin.sym} -120 -100 0 0 {name=l14 lab=QB}
C {lab_pin.sym} -80 -130 0 0 {name=l15 lab=PL}
C {lab_pin.sym} -80 -100 0 0 {name=l16 lab=VDD}
C {lr_nfet.sym} -100 100 0 0 {name=MPDL w=0.42u l=0.13u as=0.143p ad=0.071p ps=1.52u pd=0.76u model=sg13_lv_nmos spiceprefix=X}
T {PD: 0.42/0.13 lifts the ratio in the column from 0.50 to about 0.53 at ss_cold} -40 80 0 0 0.2 0.2 {}
C {lab_pin.sym} -80 70 0 0 {name=l17 lab=Q}
C {lab_pin.sym} -120 100 0 0 {name=l18 lab=QB}
C {lab_pin.sym} -80 130 0 0 {name=l19 lab=VSSA}
C {lab_pin.sym} -80 100 0 0 {name=l20 lab=VSS}
C {lr_pfet.sym} 200 -220 0 0 {name=MPUR w=0.15u l=0.50u as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
T {PU: as MPUL} 260 -240 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -190 0 0 {name=l21 lab=PR}
C {lab_pin.sym} 180 -220 0 0 {name=l22 lab=Q}
C {lab_pin.sym} 220 -250 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 220 -220 0 0 {name=l24 lab=VDD}
C {lr_pfet.sym} 200 -100 0 0 {name=MPUR2 w=0.15u l=0.50u as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -70 0 0 {name=l25 lab=QB}
C {lab_pin.sym} 180 -100 0 0 {name=l26 lab=Q}
C {lab_pin.sym} 220 -130 0 0 {name=l27 lab=PR}
C {lab_pin.sym} 220 -100 0 0 {name=l28 lab=VDD}
C {lr_nfet.sym} 200 100 0 0 {name=MPDR w=0.42u l=0.13u as=0.143p ad=0.071p ps=1.52u pd=0.76u model=sg13_lv_nmos spiceprefix=X}
T {PD: as MPDL} 260 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 70 0 0 {name=l29 lab=QB}
C {lab_pin.sym} 180 100 0 0 {name=l30 lab=Q}
C {lab_pin.sym} 220 130 0 0 {name=l31 lab=VSSA}
C {lab_pin.sym} 220 100 0 0 {name=l32 lab=VSS}
C {lr_nfet.sym} 400 -60 0 0 {name=MPGR w=0.20u l=0.13u as=0.034p ad=0.068p ps=0.74u pd=1.08u model=sg13_lv_nmos spiceprefix=X}
T {PG: as MPGL} 460 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -90 0 0 {name=l33 lab=BLB}
C {lab_pin.sym} 380 -60 0 0 {name=l34 lab=WL}
C {lab_pin.sym} 420 -30 0 0 {name=l35 lab=QR}
C {lab_pin.sym} 420 -60 0 0 {name=l36 lab=VSS}
C {lr_nfet.sym} 400 60 0 0 {name=MPGR2 w=0.20u l=0.13u as=0.034p ad=0.068p ps=0.74u pd=1.08u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l37 lab=QR}
C {lab_pin.sym} 380 60 0 0 {name=l38 lab=WL}
C {lab_pin.sym} 420 90 0 0 {name=l39 lab=QB}
C {lab_pin.sym} 420 60 0 0 {name=l40 lab=VSS}
