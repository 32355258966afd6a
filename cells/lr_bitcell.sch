v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {lr_bitcell.sch: 6T storage cell of the array} -400 -320 0 0 0.4 0.4 {}
T {PD/PG = (0.32/0.13)/(0.20/0.13) = 1.6 (W/L) for read stability} -400 -280 0 0 0.25 0.25 {}
T {PU 0.15/0.50 is far weaker than PG, so a low bitline writes the cell} -400 -250 0 0 0.25 0.25 {}
T {Pull-down sources on VSSA, which the footer clamps up in idle. Bodies stay on VSS} -400 -220 0 0 0.25 0.25 {}
C {iopin.sym} -500 -200 0 0 {name=p1 lab=BL}
C {iopin.sym} -500 -170 0 0 {name=p2 lab=BLB}
C {ipin.sym} -500 -140 0 0 {name=p3 lab=WL}
C {iopin.sym} -500 -110 0 0 {name=p4 lab=VDD}
C {iopin.sym} -500 -80 0 0 {name=p5 lab=VSS}
C {iopin.sym} -500 -50 0 0 {name=p6 lab=VSSA}
C {lr_nfet.sym} -300 0 0 0 {name=MPGL w=0.20u l=0.13u as=0.034p ad=0.068p ps=0.74u pd=1.08u model=sg13_lv_nmos spiceprefix=X}
T {PG: W = 0.20u is the least-leaking NMOS width at L = 0.13u} -360 60 0 0 0.2 0.2 {}
C {lab_pin.sym} -280 -30 0 0 {name=l1 lab=BL}
C {lab_pin.sym} -320 0 0 0 {name=l2 lab=WL}
C {lab_pin.sym} -280 30 0 0 {name=l3 lab=Q}
C {lab_pin.sym} -280 0 0 0 {name=l4 lab=VSS}
C {lr_pfet.sym} -100 -100 0 0 {name=MPUL w=0.15u l=0.50u as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
T {PU: minimum W, L = 0.50u for low leakage and an easy write} -160 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} -80 -130 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} -120 -100 0 0 {name=l6 lab=QB}
C {lab_pin.sym} -80 -70 0 0 {name=l7 lab=Q}
C {lab_pin.sym} -80 -100 0 0 {name=l8 lab=VDD}
C {lr_nfet.sym} -100 100 0 0 {name=MPDL w=0.32u l=0.13u as=0.109p ad=0.054p ps=1.32u pd=0.66u model=sg13_lv_nmos spiceprefix=X}
T {PD: W/L 1.6 x PG, keeps the read bump low} -160 160 0 0 0.2 0.2 {}
C {lab_pin.sym} -80 70 0 0 {name=l9 lab=Q}
C {lab_pin.sym} -120 100 0 0 {name=l10 lab=QB}
C {lab_pin.sym} -80 130 0 0 {name=l11 lab=VSSA}
C {lab_pin.sym} -80 100 0 0 {name=l12 lab=VSS}
C {lr_pfet.sym} 200 -100 0 0 {name=MPUR w=0.15u l=0.50u as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
T {PU: as MPUL} 240 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -130 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 180 -100 0 0 {name=l14 lab=Q}
C {lab_pin.sym} 220 -70 0 0 {name=l15 lab=QB}
C {lab_pin.sym} 220 -100 0 0 {name=l16 lab=VDD}
C {lr_nfet.sym} 200 100 0 0 {name=MPDR w=0.32u l=0.13u as=0.109p ad=0.054p ps=1.32u pd=0.66u model=sg13_lv_nmos spiceprefix=X}
T {PD: as MPDL} 240 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 70 0 0 {name=l17 lab=QB}
C {lab_pin.sym} 180 100 0 0 {name=l18 lab=Q}
C {lab_pin.sym} 220 130 0 0 {name=l19 lab=VSSA}
C {lab_pin.sym} 220 100 0 0 {name=l20 lab=VSS}
C {lr_nfet.sym} 400 0 0 0 {name=MPGR w=0.20u l=0.13u as=0.034p ad=0.068p ps=0.74u pd=1.08u model=sg13_lv_nmos spiceprefix=X}
T {PG: as MPGL} 340 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l21 lab=BLB}
C {lab_pin.sym} 380 0 0 0 {name=l22 lab=WL}
C {lab_pin.sym} 420 30 0 0 {name=l23 lab=QB}
C {lab_pin.sym} 420 0 0 0 {name=l24 lab=VSS}
