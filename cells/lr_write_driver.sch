v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {lr_write_driver.sch  data-line write driver and precharge} -300 -400 0 0 0.4 0.4 {}
T {typed out by scripts/periphery_schematics.py} -300 -360 0 0 0.2 0.2 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=DL}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=DLB}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=D}
C {ipin.sym} -300 -210 0 0 {name=p4 lab=WDEN}
C {ipin.sym} -300 -180 0 0 {name=p5 lab=PCH_N}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 -120 0 0 {name=p7 lab=VSS}
T {data inverter} -40 -75 0 0 0.2 0.2 {}
C {lr_pfet.sym} 0 0 0 0 {name=MPDN w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=D_N}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=D}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {data inverter} 160 -75 0 0 0.2 0.2 {}
C {lr_nfet.sym} 200 0 0 0 {name=MNDN w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=D_N}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=D}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
T {keeper of the high data line; weak against the 1.2 um stack} 360 -75 0 0 0.2 0.2 {}
C {lr_pfet.sym} 400 0 0 0 {name=MPXL w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l9 lab=DL}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=DLB}
C {lab_pin.sym} 420 -30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VDD}
T {same as MPXL} 560 -75 0 0 0.2 0.2 {}
C {lr_pfet.sym} 600 0 0 0 {name=MPXLB w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l13 lab=DLB}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=DL}
C {lab_pin.sym} 620 -30 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VDD}
T {enable, series with data; sized with the mux leg for 20 fF} -40 125 0 0 0.2 0.2 {}
C {lr_nfet.sym} 0 200 0 0 {name=MNEL w=1.2u l=0.13u as=0.204p ad=0.408p ps=2.74u pd=3.08u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l17 lab=DL}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=WDEN}
C {lab_pin.sym} 20 230 0 0 {name=l19 lab=STACK}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=VSS}
T {D = 0 pulls DL} 160 125 0 0 0.2 0.2 {}
C {lr_nfet.sym} 200 200 0 0 {name=MNDL w=1.2u l=0.13u as=0.408p ad=0.204p ps=3.08u pd=2.74u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l21 lab=STACK}
C {lab_pin.sym} 180 200 0 0 {name=l22 lab=D_N}
C {lab_pin.sym} 220 230 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=l24 lab=VSS}
T {same as MNEL} 360 125 0 0 0.2 0.2 {}
C {lr_nfet.sym} 400 200 0 0 {name=MNELB w=1.2u l=0.13u as=0.204p ad=0.408p ps=2.74u pd=3.08u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l25 lab=DLB}
C {lab_pin.sym} 380 200 0 0 {name=l26 lab=WDEN}
C {lab_pin.sym} 420 230 0 0 {name=l27 lab=STACKB}
C {lab_pin.sym} 420 200 0 0 {name=l28 lab=VSS}
T {D = 1 pulls DLB} 560 125 0 0 0.2 0.2 {}
C {lr_nfet.sym} 600 200 0 0 {name=MNDLB w=1.2u l=0.13u as=0.408p ad=0.204p ps=3.08u pd=2.74u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l29 lab=STACKB}
C {lab_pin.sym} 580 200 0 0 {name=l30 lab=D}
C {lab_pin.sym} 620 230 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=l32 lab=VSS}
T {restores the data line after a write so no low level reaches the next read} -40 325 0 0 0.2 0.2 {}
C {lr_pfet.sym} 0 400 0 0 {name=MPPL w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l33 lab=DL}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=PCH_N}
C {lab_pin.sym} 20 370 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=VDD}
T {same as MPPL} 160 325 0 0 0.2 0.2 {}
C {lr_pfet.sym} 200 400 0 0 {name=MPPLB w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 430 0 0 {name=l37 lab=DLB}
C {lab_pin.sym} 180 400 0 0 {name=l38 lab=PCH_N}
C {lab_pin.sym} 220 370 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 220 400 0 0 {name=l40 lab=VDD}
T {data-line equaliser} 360 325 0 0 0.2 0.2 {}
C {lr_pfet.sym} 400 400 0 0 {name=MPEQ w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 430 0 0 {name=l41 lab=DL}
C {lab_pin.sym} 380 400 0 0 {name=l42 lab=PCH_N}
C {lab_pin.sym} 420 370 0 0 {name=l43 lab=DLB}
C {lab_pin.sym} 420 400 0 0 {name=l44 lab=VDD}
