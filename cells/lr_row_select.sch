v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {lr_row_select.sch: row select} -400 -320 0 0 0.4 0.4 {}
T {A takes WLEN, so the select closes ahead of the WLEN rail at the end of an access, and D takes} -400 -280 0 0 0.25 0.25 {}
T {the read close OPEN} -400 -250 0 0 0.25 0.25 {}
C {ipin.sym} -500 -140 0 0 {name=p1 lab=A}
C {ipin.sym} -500 -110 0 0 {name=p2 lab=B}
C {ipin.sym} -500 -80 0 0 {name=p3 lab=C}
C {ipin.sym} -500 -50 0 0 {name=p4 lab=D}
C {opin.sym} -500 -20 0 0 {name=p5 lab=Y}
C {iopin.sym} -500 10 0 0 {name=p6 lab=VDD}
C {iopin.sym} -500 40 0 0 {name=p7 lab=VSS}
T {rise ends a write} 60 110 0 0 0.2 0.2 {}
C {lr_pfet.sym} 0 130 0 0 {name=MPA w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 160 0 0 {name=l1 lab=Y}
C {lab_pin.sym} -20 130 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 100 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 130 0 0 {name=l4 lab=VDD}
T {address inputs, long L} 760 110 0 0 0.2 0.2 {}
C {lr_pfet.sym} 700 130 0 0 {name=MPB w=0.3u l=0.26u as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 160 0 0 {name=l5 lab=Y}
C {lab_pin.sym} 680 130 0 0 {name=l6 lab=B}
C {lab_pin.sym} 720 100 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 720 130 0 0 {name=l8 lab=VDD}
C {lr_pfet.sym} 0 290 0 0 {name=MPC w=0.3u l=0.26u as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 320 0 0 {name=l9 lab=Y}
C {lab_pin.sym} -20 290 0 0 {name=l10 lab=C}
C {lab_pin.sym} 20 260 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 20 290 0 0 {name=l12 lab=VDD}
T {read close: four driver gates and 4.5 fF} 760 270 0 0 0.2 0.2 {}
C {lr_pfet.sym} 700 290 0 0 {name=MPD w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 320 0 0 {name=l13 lab=Y}
C {lab_pin.sym} 680 290 0 0 {name=l14 lab=D}
C {lab_pin.sym} 720 260 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 720 290 0 0 {name=l16 lab=VDD}
T {four-high stack, settled before the rail rises} 60 430 0 0 0.2 0.2 {}
C {lr_nfet.sym} 0 450 0 0 {name=MNA w=1.5u l=0.13u as=0.255p ad=0.51p ps=3.34u pd=3.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 420 0 0 {name=l17 lab=Y}
C {lab_pin.sym} -20 450 0 0 {name=l18 lab=A}
C {lab_pin.sym} 20 480 0 0 {name=l19 lab=M1}
C {lab_pin.sym} 20 450 0 0 {name=l20 lab=VSS}
C {lr_nfet.sym} 700 450 0 0 {name=MND w=1.5u l=0.13u as=0.255p ad=0.255p ps=3.34u pd=3.34u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 420 0 0 {name=l21 lab=M1}
C {lab_pin.sym} 680 450 0 0 {name=l22 lab=D}
C {lab_pin.sym} 720 480 0 0 {name=l23 lab=M2}
C {lab_pin.sym} 720 450 0 0 {name=l24 lab=VSS}
C {lr_nfet.sym} 0 610 0 0 {name=MNB w=1.5u l=0.13u as=0.255p ad=0.255p ps=3.34u pd=3.34u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 580 0 0 {name=l25 lab=M2}
C {lab_pin.sym} -20 610 0 0 {name=l26 lab=B}
C {lab_pin.sym} 20 640 0 0 {name=l27 lab=M3}
C {lab_pin.sym} 20 610 0 0 {name=l28 lab=VSS}
C {lr_nfet.sym} 700 610 0 0 {name=MNC w=1.5u l=0.13u as=0.51p ad=0.255p ps=3.68u pd=3.34u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 580 0 0 {name=l29 lab=M3}
C {lab_pin.sym} 680 610 0 0 {name=l30 lab=C}
C {lab_pin.sym} 720 640 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 720 610 0 0 {name=l32 lab=VSS}
