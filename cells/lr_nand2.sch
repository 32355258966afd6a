v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {lr_nand2.sch: predecoder and complement gate} -400 -320 0 0 0.4 0.4 {}
C {ipin.sym} -500 -200 0 0 {name=p1 lab=A}
C {ipin.sym} -500 -170 0 0 {name=p2 lab=B}
C {opin.sym} -400 -200 0 0 {name=p3 lab=Y}
C {iopin.sym} -500 -140 0 0 {name=p4 lab=VDD}
C {iopin.sym} -500 -110 0 0 {name=p5 lab=VSS}
C {lr_pfet.sym} 0 -160 0 0 {name=MPA w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u model=sg13_lv_pmos spiceprefix=X}
T {Pull-up: one device alone lifts Y into a predecode driver input} 60 -180 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -160 0 0 {name=l1 lab=A}
C {lab_pin.sym} 20 -190 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -130 0 0 {name=l3 lab=Y}
C {lab_pin.sym} 20 -160 0 0 {name=l4 lab=VDD}
C {lr_pfet.sym} 200 -160 0 0 {name=MPB w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -160 0 0 {name=l5 lab=B}
C {lab_pin.sym} 220 -190 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 220 -130 0 0 {name=l7 lab=Y}
C {lab_pin.sym} 220 -160 0 0 {name=l8 lab=VDD}
C {lr_nfet.sym} 0 0 0 0 {name=MNA w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_nmos spiceprefix=X}
T {Two-high stack: twice the width of a lone 0.3u pull-down} 60 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 0 0 0 {name=l9 lab=A}
C {lab_pin.sym} 20 -30 0 0 {name=l10 lab=Y}
C {lab_pin.sym} 20 30 0 0 {name=l11 lab=MID}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=VSS}
C {lr_nfet.sym} 0 100 0 0 {name=MNB w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l13 lab=B}
C {lab_pin.sym} 20 70 0 0 {name=l14 lab=MID}
C {lab_pin.sym} 20 130 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l16 lab=VSS}
