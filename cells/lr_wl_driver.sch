v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {lr_wl_driver.sch: wordline driver} -400 -320 0 0 0.4 0.4 {}
T {The pull-up takes the group line VP and its n-well VDD} -400 -280 0 0 0.25 0.25 {}
C {ipin.sym} -500 -170 0 0 {name=p1 lab=A}
C {opin.sym} -500 -140 0 0 {name=p2 lab=WL}
C {iopin.sym} -500 -110 0 0 {name=p3 lab=VP}
C {iopin.sym} -500 -80 0 0 {name=p4 lab=VDD}
C {iopin.sym} -500 -50 0 0 {name=p5 lab=VSS}
T {36 pass gates and 3 fF of wire} 60 20 0 0 0.2 0.2 {}
C {lr_pfet.sym} 0 40 0 0 {name=MPA w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l1 lab=WL}
C {lab_pin.sym} -20 40 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 10 0 0 {name=l3 lab=VP}
C {lab_pin.sym} 20 40 0 0 {name=l4 lab=VDD}
T {WL fall at the read close and at the end of a write} 760 20 0 0 0.2 0.2 {}
C {lr_nfet.sym} 700 40 0 0 {name=MNA w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 10 0 0 {name=l5 lab=WL}
C {lab_pin.sym} 680 40 0 0 {name=l6 lab=A}
C {lab_pin.sym} 720 70 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 720 40 0 0 {name=l8 lab=VSS}
