v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {lr_rm_unit.sch: replica pull-down unit} -400 -320 0 0 0.4 0.4 {}
T {Two bitcell pass gates in series over the bitcell pull-down: half a cell's read path that} -400 -280 0 0 0.25 0.25 {}
T {tracks the cell as the canary's pass gate does, and turns on with the wordline} -400 -250 0 0 0.25 0.25 {}
C {iopin.sym} -500 -140 0 0 {name=p1 lab=RBL}
C {ipin.sym} -500 -110 0 0 {name=p2 lab=RWL}
C {ipin.sym} -500 -80 0 0 {name=p3 lab=EN}
C {iopin.sym} -500 -50 0 0 {name=p4 lab=VSS}
T {PG: drain on RBL as in the array} 60 20 0 0 0.2 0.2 {}
C {lr_nfet.sym} 0 40 0 0 {name=MPG1 w=0.2u l=0.13u as=0.034p ad=0.068p ps=0.74u pd=1.08u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 10 0 0 {name=l1 lab=RBL}
C {lab_pin.sym} -20 40 0 0 {name=l2 lab=RWL}
C {lab_pin.sym} 20 70 0 0 {name=l3 lab=MID1}
C {lab_pin.sym} 20 40 0 0 {name=l4 lab=VSS}
T {PG: as MPG1} 760 20 0 0 0.2 0.2 {}
C {lr_nfet.sym} 700 40 0 0 {name=MPG2 w=0.2u l=0.13u as=0.034p ad=0.034p ps=0.74u pd=0.74u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 10 0 0 {name=l5 lab=MID1}
C {lab_pin.sym} 680 40 0 0 {name=l6 lab=RWL}
C {lab_pin.sym} 720 70 0 0 {name=l7 lab=MID2}
C {lab_pin.sym} 720 40 0 0 {name=l8 lab=VSS}
T {PD: as the bitcell pull-down} 60 180 0 0 0.2 0.2 {}
C {lr_nfet.sym} 0 200 0 0 {name=MPD w=0.32u l=0.13u as=0.109p ad=0.054p ps=1.32u pd=0.66u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l9 lab=MID2}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=EN}
C {lab_pin.sym} 20 230 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=VSS}
