v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {lr_rm_unit.sch: replica pull-down unit} -400 -320 0 0 0.4 0.4 {}
T {Stack of the bitcell PG over its PD, so the unit current tracks the cell read current and turns on with the wordline as a cell does} -400 -280 0 0 0.25 0.25 {}
T {Unit current with RBL at VDD: 55 uA at tt, 30 uA at ss_cold, 78 uA at ff_hot; about 41 uA averaged over the fall to the trip point at tt} -400 -250 0 0 0.25 0.25 {}
C {iopin.sym} -500 -200 0 0 {name=p1 lab=RBL}
C {ipin.sym} -500 -170 0 0 {name=p2 lab=RWL}
C {ipin.sym} -500 -140 0 0 {name=p3 lab=EN}
C {iopin.sym} -500 -110 0 0 {name=p4 lab=VSS}
C {lr_nfet.sym} 0 -60 0 0 {name=MPG w=0.20u l=0.13u as=0.034p ad=0.068p ps=0.74u pd=1.08u model=sg13_lv_nmos spiceprefix=X}
T {PG: as the bitcell pass gate} 60 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -90 0 0 {name=l1 lab=RBL}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=RWL}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=MID}
C {lab_pin.sym} 20 -60 0 0 {name=l4 lab=VSS}
C {lr_nfet.sym} 0 60 0 0 {name=MPD w=0.32u l=0.13u as=0.109p ad=0.054p ps=1.32u pd=0.66u model=sg13_lv_nmos spiceprefix=X}
T {PD: as the bitcell pull-down} 60 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 30 0 0 {name=l5 lab=MID}
C {lab_pin.sym} -20 60 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 20 90 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 60 0 0 {name=l8 lab=VSS}
