v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {lr_inv_wl.sch: group line driver} -400 -320 0 0 0.4 0.4 {}
T {The pull-up takes the WLEN rail VS and its n-well VDD, so an idle line has nothing across it} -400 -280 0 0 0.25 0.25 {}
C {ipin.sym} -500 -170 0 0 {name=p1 lab=A}
C {opin.sym} -500 -140 0 0 {name=p2 lab=Y}
C {iopin.sym} -500 -110 0 0 {name=p3 lab=VS}
C {iopin.sym} -500 -80 0 0 {name=p4 lab=VDD}
C {iopin.sym} -500 -50 0 0 {name=p5 lab=VSS}
T {one wordline charge through the driver} 60 20 0 0 0.2 0.2 {}
C {lr_pfet.sym} 0 40 0 0 {name=MP w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l1 lab=Y}
C {lab_pin.sym} -20 40 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 10 0 0 {name=l3 lab=VS}
C {lab_pin.sym} 20 40 0 0 {name=l4 lab=VDD}
T {holds the idle lines low; no timed edge} 760 20 0 0 0.2 0.2 {}
C {lr_nfet.sym} 700 40 0 0 {name=MN w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 10 0 0 {name=l5 lab=Y}
C {lab_pin.sym} 680 40 0 0 {name=l6 lab=A}
C {lab_pin.sym} 720 70 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 720 40 0 0 {name=l8 lab=VSS}
