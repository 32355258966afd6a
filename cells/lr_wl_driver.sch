v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {lr_wl_driver.sch: wordline driver with read reset} -400 -320 0 0 0.4 0.4 {}
T {The pull-up and its n-well take the group supply VP, so an idle driver has nothing across it} -400 -280 0 0 0.25 0.25 {}
C {ipin.sym} -500 -200 0 0 {name=p1 lab=A}
C {ipin.sym} -500 -170 0 0 {name=p2 lab=SAE}
C {ipin.sym} -500 -140 0 0 {name=p3 lab=RD}
C {opin.sym} -400 -110 0 0 {name=p4 lab=WL}
C {iopin.sym} -500 -80 0 0 {name=p5 lab=VP}
C {iopin.sym} -500 -50 0 0 {name=p6 lab=VSS}
C {lr_pfet.sym} 0 -100 0 0 {name=MPA w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
T {WL rise in series with the group header: 36 pass gates and 3 fF of wire} 60 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -70 0 0 {name=l1 lab=WL}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 -130 0 0 {name=l3 lab=VP}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=VP}
C {lr_nfet.sym} 700 -100 0 0 {name=MNA w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u model=sg13_lv_nmos spiceprefix=X}
T {WL fall at the end of a write; holds WL low in idle} 760 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -130 0 0 {name=l5 lab=WL}
C {lab_pin.sym} 680 -100 0 0 {name=l6 lab=A}
C {lab_pin.sym} 720 -70 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 720 -100 0 0 {name=l8 lab=VSS}
C {lr_nfet.sym} 0 60 0 0 {name=MNS w=0.8u l=0.13u as=0.136p ad=0.272p ps=1.94u pd=2.28u model=sg13_lv_nmos spiceprefix=X}
T {read reset: small SAE gate, since 16 of them load SAE} 60 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 30 0 0 {name=l9 lab=WL}
C {lab_pin.sym} -20 60 0 0 {name=l10 lab=SAE}
C {lab_pin.sym} 20 90 0 0 {name=l11 lab=NS}
C {lab_pin.sym} 20 60 0 0 {name=l12 lab=VSS}
C {lr_nfet.sym} 700 60 0 0 {name=MNR w=1.6u l=0.13u as=0.544p ad=0.272p ps=3.88u pd=3.54u model=sg13_lv_nmos spiceprefix=X}
T {static during the access, so wide at no cost to SAE} 760 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 30 0 0 {name=l13 lab=NS}
C {lab_pin.sym} 680 60 0 0 {name=l14 lab=RD}
C {lab_pin.sym} 720 90 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 720 60 0 0 {name=l16 lab=VSS}
