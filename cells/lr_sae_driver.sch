v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {lr_sae_driver.sch: trip latch to sense enable} -400 -320 0 0 0.4 0.4 {}
T {Drives the five amplifiers and the SAE wire, about 35 fF, and nothing else} -400 -280 0 0 0.25 0.25 {}
C {ipin.sym} -500 -170 0 0 {name=p1 lab=TRIP}
C {opin.sym} -500 -140 0 0 {name=p2 lab=SAE}
C {iopin.sym} -500 -110 0 0 {name=p3 lab=VDD}
C {iopin.sym} -500 -80 0 0 {name=p4 lab=VSS}
T {SAE_N rises only as the latch clears; 2 um lifts the 16 um stack gate in time for a write on the next edge at ss, 105 C} 60 -10 0 0 0.2 0.2 {}
C {lr_pfet.sym} 0 10 0 0 {name=MP1 w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 40 0 0 {name=l1 lab=SAE_N}
C {lab_pin.sym} -20 10 0 0 {name=l2 lab=TRIP}
C {lab_pin.sym} 20 -20 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 10 0 0 {name=l4 lab=VDD}
T {timed edge into the output stack} 760 -10 0 0 0.2 0.2 {}
C {lr_nfet.sym} 700 10 0 0 {name=MN1 w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -20 0 0 {name=l5 lab=SAE_N}
C {lab_pin.sym} 680 10 0 0 {name=l6 lab=TRIP}
C {lab_pin.sym} 720 40 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 720 10 0 0 {name=l8 lab=VSS}
T {two in series: no wide device alone holds VDD off in idle} 60 150 0 0 0.2 0.2 {}
C {lr_pfet.sym} 0 170 0 0 {name=MP2A w=8u l=0.13u as=2.72p ad=1.36p ps=16.7u pd=16.3u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 200 0 0 {name=l9 lab=SAE_M}
C {lab_pin.sym} -20 170 0 0 {name=l10 lab=SAE_N}
C {lab_pin.sym} 20 140 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 20 170 0 0 {name=l12 lab=VDD}
C {lr_pfet.sym} 700 170 0 0 {name=MP2B w=8u l=0.13u as=1.36p ad=2.72p ps=16.3u pd=16.7u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 200 0 0 {name=l13 lab=SAE}
C {lab_pin.sym} 680 170 0 0 {name=l14 lab=SAE_N}
C {lab_pin.sym} 720 140 0 0 {name=l15 lab=SAE_M}
C {lab_pin.sym} 720 170 0 0 {name=l16 lab=VDD}
T {SAE fall, done well before the next edge} 60 310 0 0 0.2 0.2 {}
C {lr_nfet.sym} 0 330 0 0 {name=MN2 w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 300 0 0 {name=l17 lab=SAE}
C {lab_pin.sym} -20 330 0 0 {name=l18 lab=SAE_N}
C {lab_pin.sym} 20 360 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 20 330 0 0 {name=l20 lab=VSS}
