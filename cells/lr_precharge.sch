v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {lr_precharge.sch  bitline precharge and equaliser} -300 -400 0 0 0.4 0.4 {}
T {typed out by scripts/periphery_schematics.py} -300 -360 0 0 0.2 0.2 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=BL}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=BLB}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=PCH_N}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=VDD}
T {restores 20 fF from 0 V in under 1 ns at ss_cold} -40 -75 0 0 0.2 0.2 {}
C {lr_pfet.sym} 0 0 0 0 {name=MPBL w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=BL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PCH_N}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {same as MPBL} 160 -75 0 0 0.2 0.2 {}
C {lr_pfet.sym} 200 0 0 0 {name=MPBLB w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l5 lab=BLB}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=PCH_N}
C {lab_pin.sym} 220 -30 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VDD}
T {equaliser, shares charge between the lines; small to keep PCH_N load down} 360 -75 0 0 0.2 0.2 {}
C {lr_pfet.sym} 400 0 0 0 {name=MPEQ w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l9 lab=BL}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=PCH_N}
C {lab_pin.sym} 420 -30 0 0 {name=l11 lab=BLB}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VDD}
