v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {lr_buf_sel.sch  column select driver, break-before-make} -300 -420 0 0 0.4 0.4 {}
T {typed out by scripts/control_cells.py} -300 -440 0 0 0.2 0.2 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=A}
C {ipin.sym} -300 -270 0 0 {name=p2 lab=B}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=OTHER0}
C {ipin.sym} -300 -210 0 0 {name=p4 lab=OTHER1}
C {ipin.sym} -300 -180 0 0 {name=p5 lab=OTHER2}
C {opin.sym} -300 -150 0 0 {name=p6 lab=Y}
C {opin.sym} -300 -120 0 0 {name=p7 lab=Y_N}
C {iopin.sym} -300 -90 0 0 {name=p8 lab=VDD}
C {iopin.sym} -300 -60 0 0 {name=p9 lab=VSS}
T {FREE = NOR of the other selects: minimum, since every select drives three of them} -40 -75 0 0 0.2 0.2 {}
C {lr_pfet.sym} 0 0 0 0 {name=MPO0 w=0.15u l=0.26u as=0.051p ad=0.0255p ps=0.98u pd=0.64u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=FM0}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=OTHER0}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {lr_pfet.sym} 360 0 0 0 {name=MPO1 w=0.15u l=0.26u as=0.0255p ad=0.0255p ps=0.64u pd=0.64u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 30 0 0 {name=l5 lab=FM1}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=OTHER1}
C {lab_pin.sym} 380 -30 0 0 {name=l7 lab=FM0}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=VDD}
C {lr_pfet.sym} 720 0 0 0 {name=MPO2 w=0.15u l=0.26u as=0.0255p ad=0.051p ps=0.64u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 30 0 0 {name=l9 lab=FREE}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=OTHER2}
C {lab_pin.sym} 740 -30 0 0 {name=l11 lab=FM1}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=VDD}
T {minimum: the fall of FREE is not timed} 1040 -75 0 0 0.2 0.2 {}
C {lr_nfet.sym} 1080 0 0 0 {name=MNO0 w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l13 lab=FREE}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=OTHER0}
C {lab_pin.sym} 1100 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1100 0 0 0 {name=l16 lab=VSS}
C {lr_nfet.sym} 0 200 0 0 {name=MNO1 w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l17 lab=FREE}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=OTHER1}
C {lab_pin.sym} 20 230 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=VSS}
C {lr_nfet.sym} 360 200 0 0 {name=MNO2 w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 170 0 0 {name=l21 lab=FREE}
C {lab_pin.sym} 340 200 0 0 {name=l22 lab=OTHER2}
C {lab_pin.sym} 380 230 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 380 200 0 0 {name=l24 lab=VSS}
T {break: four mux PMOS pairs and the output stage; L = 0.18 leaks less than 0.13 and still breaks ahead of WDEN} 680 125 0 0 0.2 0.2 {}
C {lr_pfet.sym} 720 200 0 0 {name=MPA w=0.6u l=0.18u as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 230 0 0 {name=l25 lab=Y_N}
C {lab_pin.sym} 700 200 0 0 {name=l26 lab=A}
C {lab_pin.sym} 740 170 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 740 200 0 0 {name=l28 lab=VDD}
T {same as MPA} 1040 125 0 0 0.2 0.2 {}
C {lr_pfet.sym} 1080 200 0 0 {name=MPB w=0.6u l=0.18u as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 230 0 0 {name=l29 lab=Y_N}
C {lab_pin.sym} 1060 200 0 0 {name=l30 lab=B}
C {lab_pin.sym} 1100 170 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 1100 200 0 0 {name=l32 lab=VDD}
T {FREE falls only while another select is on: minimum} -40 325 0 0 0.2 0.2 {}
C {lr_pfet.sym} 0 400 0 0 {name=MPF w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l33 lab=Y_N}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=FREE}
C {lab_pin.sym} 20 370 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=VDD}
T {make: stack of three, off in three columns in idle} 320 325 0 0 0.2 0.2 {}
C {lr_nfet.sym} 360 400 0 0 {name=MNA w=0.4u l=0.13u as=0.068p ad=0.136p ps=1.14u pd=1.48u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 370 0 0 {name=l37 lab=Y_N}
C {lab_pin.sym} 340 400 0 0 {name=l38 lab=A}
C {lab_pin.sym} 380 430 0 0 {name=l39 lab=NA}
C {lab_pin.sym} 380 400 0 0 {name=l40 lab=VSS}
C {lr_nfet.sym} 720 400 0 0 {name=MNB w=0.4u l=0.13u as=0.068p ad=0.068p ps=1.14u pd=1.14u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 370 0 0 {name=l41 lab=NA}
C {lab_pin.sym} 700 400 0 0 {name=l42 lab=B}
C {lab_pin.sym} 740 430 0 0 {name=l43 lab=NB}
C {lab_pin.sym} 740 400 0 0 {name=l44 lab=VSS}
T {narrower than MNA and MNB, since FREE settles before the address} 1040 325 0 0 0.2 0.2 {}
C {lr_nfet.sym} 1080 400 0 0 {name=MNF w=0.3u l=0.13u as=0.102p ad=0.051p ps=1.28u pd=0.94u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 370 0 0 {name=l45 lab=NB}
C {lab_pin.sym} 1060 400 0 0 {name=l46 lab=FREE}
C {lab_pin.sym} 1100 430 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1100 400 0 0 {name=l48 lab=VSS}
T {make: four mux NMOS pairs, three NOR inputs and wire; off in three columns in idle} -40 525 0 0 0.2 0.2 {}
C {lr_pfet.sym} 0 600 0 0 {name=MPT w=0.45u l=0.26u as=0.153p ad=0.153p ps=1.58u pd=1.58u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l49 lab=Y}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=Y_N}
C {lab_pin.sym} 20 570 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=VDD}
T {break: pulls Y below 10 % ahead of WDEN} 320 525 0 0 0.2 0.2 {}
C {lr_nfet.sym} 360 600 0 0 {name=MNT w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 570 0 0 {name=l53 lab=Y}
C {lab_pin.sym} 340 600 0 0 {name=l54 lab=Y_N}
C {lab_pin.sym} 380 630 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 380 600 0 0 {name=l56 lab=VSS}
