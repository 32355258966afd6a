v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {lr_trip_latch.sch: replica bitline trip latch} -400 -320 0 0 0.4 0.4 {}
T {TRIP = NAND(RBL, HOLD_N) and HOLD_N = NAND(TRIP, PCH_N). RBL low sets TRIP, PCH_N high holds it,} -400 -280 0 0 0.25 0.25 {}
T {and with PCH_N low TRIP clears only once precharge has lifted RBL past the switching point} -400 -250 0 0 0.25 0.25 {}
C {ipin.sym} -500 -140 0 0 {name=p1 lab=RBL}
C {ipin.sym} -500 -110 0 0 {name=p2 lab=PCH_N}
C {opin.sym} -500 -80 0 0 {name=p3 lab=TRIP}
C {iopin.sym} -500 -50 0 0 {name=p4 lab=VDD}
C {iopin.sym} -500 -20 0 0 {name=p5 lab=VSS}
T {set: strong against the NMOS stack, switching point high} 60 50 0 0 0.2 0.2 {}
C {lr_pfet.sym} 0 70 0 0 {name=MPS w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 100 0 0 {name=l1 lab=TRIP}
C {lab_pin.sym} -20 70 0 0 {name=l2 lab=RBL}
C {lab_pin.sym} 20 40 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 70 0 0 {name=l4 lab=VDD}
T {holds TRIP; nothing pulls against it} 760 50 0 0 0.2 0.2 {}
C {lr_pfet.sym} 700 70 0 0 {name=MPH w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 100 0 0 {name=l5 lab=TRIP}
C {lab_pin.sym} 680 70 0 0 {name=l6 lab=HOLD_N}
C {lab_pin.sym} 720 40 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 720 70 0 0 {name=l8 lab=VDD}
T {stack weak on purpose} 60 210 0 0 0.2 0.2 {}
C {lr_nfet.sym} 0 230 0 0 {name=MNS w=0.5u l=0.13u as=0.085p ad=0.17p ps=1.34u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 200 0 0 {name=l9 lab=TRIP}
C {lab_pin.sym} -20 230 0 0 {name=l10 lab=RBL}
C {lab_pin.sym} 20 260 0 0 {name=l11 lab=MS}
C {lab_pin.sym} 20 230 0 0 {name=l12 lab=VSS}
C {lr_nfet.sym} 700 230 0 0 {name=MNH w=0.5u l=0.13u as=0.17p ad=0.085p ps=1.68u pd=1.34u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 200 0 0 {name=l13 lab=MS}
C {lab_pin.sym} 680 230 0 0 {name=l14 lab=HOLD_N}
C {lab_pin.sym} 720 260 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 720 230 0 0 {name=l16 lab=VSS}
T {holds HOLD_N during an access} 60 370 0 0 0.2 0.2 {}
C {lr_pfet.sym} 0 390 0 0 {name=MPT w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 420 0 0 {name=l17 lab=HOLD_N}
C {lab_pin.sym} -20 390 0 0 {name=l18 lab=TRIP}
C {lab_pin.sym} 20 360 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 20 390 0 0 {name=l20 lab=VDD}
T {clears the hold as precharge starts} 760 370 0 0 0.2 0.2 {}
C {lr_pfet.sym} 700 390 0 0 {name=MPP w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 420 0 0 {name=l21 lab=HOLD_N}
C {lab_pin.sym} 680 390 0 0 {name=l22 lab=PCH_N}
C {lab_pin.sym} 720 360 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 720 390 0 0 {name=l24 lab=VDD}
T {closes the loop once TRIP rises} 60 530 0 0 0.2 0.2 {}
C {lr_nfet.sym} 0 550 0 0 {name=MNT w=0.3u l=0.13u as=0.051p ad=0.102p ps=0.94u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 520 0 0 {name=l25 lab=HOLD_N}
C {lab_pin.sym} -20 550 0 0 {name=l26 lab=TRIP}
C {lab_pin.sym} 20 580 0 0 {name=l27 lab=MR}
C {lab_pin.sym} 20 550 0 0 {name=l28 lab=VSS}
C {lr_nfet.sym} 700 550 0 0 {name=MNP w=0.3u l=0.13u as=0.102p ad=0.051p ps=1.28u pd=0.94u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 520 0 0 {name=l29 lab=MR}
C {lab_pin.sym} 680 550 0 0 {name=l30 lab=PCH_N}
C {lab_pin.sym} 720 580 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 720 550 0 0 {name=l32 lab=VSS}
