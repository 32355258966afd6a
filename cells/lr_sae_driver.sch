v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {lr_sae_driver.sch: replica bitline to sense enable} -400 -320 0 0 0.4 0.4 {}
C {ipin.sym} -500 -200 0 0 {name=p1 lab=RBL}
C {opin.sym} -400 -170 0 0 {name=p2 lab=SAE}
C {iopin.sym} -500 -140 0 0 {name=p3 lab=VDD}
C {iopin.sym} -500 -110 0 0 {name=p4 lab=VSS}
C {lr_pfet.sym} 0 -100 0 0 {name=MP1 w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u model=sg13_lv_pmos spiceprefix=X}
T {Trip gate: strong pull-up puts the switching point near 0.7 V at tt, so TRIP_N rises early in the RBL fall} 60 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -70 0 0 {name=l1 lab=TRIP_N}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=RBL}
C {lab_pin.sym} 20 -130 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=VDD}
C {lr_nfet.sym} 0 0 0 0 {name=MN1 w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=TRIP_N}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=RBL}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=VSS}
C {lr_pfet.sym} 200 -100 0 0 {name=MP2 w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u model=sg13_lv_pmos spiceprefix=X}
T {Skewed for the SAE_N fall, fanout about 5 into the output stage} 260 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -70 0 0 {name=l9 lab=SAE_N}
C {lab_pin.sym} 180 -100 0 0 {name=l10 lab=TRIP_N}
C {lab_pin.sym} 220 -130 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 220 -100 0 0 {name=l12 lab=VDD}
C {lr_nfet.sym} 200 0 0 0 {name=MN2 w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l13 lab=SAE_N}
C {lab_pin.sym} 180 0 0 0 {name=l14 lab=TRIP_N}
C {lab_pin.sym} 220 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l16 lab=VSS}
C {lr_pfet.sym} 400 -100 0 0 {name=MP3 w=16.0u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u model=sg13_lv_pmos spiceprefix=X}
T {SAE rise: five amplifiers, 16 wordline resets and 10 fF of wire, about 75 fF} 460 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -70 0 0 {name=l17 lab=SAE}
C {lab_pin.sym} 380 -100 0 0 {name=l18 lab=SAE_N}
C {lab_pin.sym} 420 -130 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 420 -100 0 0 {name=l20 lab=VDD}
C {lr_nfet.sym} 400 0 0 0 {name=MN3 w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l21 lab=SAE}
C {lab_pin.sym} 380 0 0 0 {name=l22 lab=SAE_N}
C {lab_pin.sym} 420 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l24 lab=VSS}
