v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {lr_row_close.sch: read close gate} -400 -320 0 0 0.4 0.4 {}
T {OPEN falls when TRIP rises on a read and closes every row select; a write keeps it high} -400 -280 0 0 0.25 0.25 {}
C {ipin.sym} -500 -170 0 0 {name=p1 lab=TRIP}
C {ipin.sym} -500 -140 0 0 {name=p2 lab=RD}
C {opin.sym} -500 -110 0 0 {name=p3 lab=OPEN}
C {iopin.sym} -500 -80 0 0 {name=p4 lab=VDD}
C {iopin.sym} -500 -50 0 0 {name=p5 lab=VSS}
T {reopens only after precharge} 60 20 0 0 0.2 0.2 {}
C {lr_pfet.sym} 0 40 0 0 {name=MPT w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l1 lab=OPEN}
C {lab_pin.sym} -20 40 0 0 {name=l2 lab=TRIP}
C {lab_pin.sym} 20 10 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 40 0 0 {name=l4 lab=VDD}
T {static during an access} 760 20 0 0 0.2 0.2 {}
C {lr_pfet.sym} 700 40 0 0 {name=MPR w=0.3u l=0.26u as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 0 {name=l5 lab=OPEN}
C {lab_pin.sym} 680 40 0 0 {name=l6 lab=RD}
C {lab_pin.sym} 720 10 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 720 40 0 0 {name=l8 lab=VDD}
T {five selects and 4.5 fF of wire} 60 180 0 0 0.2 0.2 {}
C {lr_nfet.sym} 0 200 0 0 {name=MNT w=3u l=0.13u as=0.51p ad=1.02p ps=6.34u pd=6.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l9 lab=OPEN}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=TRIP}
C {lab_pin.sym} 20 230 0 0 {name=l11 lab=M}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=VSS}
C {lr_nfet.sym} 700 200 0 0 {name=MNR w=8u l=0.13u as=2.72p ad=1.36p ps=16.7u pd=16.3u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 170 0 0 {name=l13 lab=M}
C {lab_pin.sym} 680 200 0 0 {name=l14 lab=RD}
C {lab_pin.sym} 720 230 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 720 200 0 0 {name=l16 lab=VSS}
