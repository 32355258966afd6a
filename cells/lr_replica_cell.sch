v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {lr_replica_cell.sch: replica bitline load cell} -400 -320 0 0 0.4 0.4 {}
T {The array cell's pass gate alone, drain and source on RBL and gate on VSS, so RBL sees} -400 -280 0 0 0.25 0.25 {}
T {the drain load of an array bitline and nothing in the cell leaks} -400 -250 0 0 0.25 0.25 {}
C {iopin.sym} -500 -140 0 0 {name=p1 lab=BL}
C {iopin.sym} -500 -110 0 0 {name=p2 lab=VSS}
T {as the bitcell pass gate} 60 -40 0 0 0.2 0.2 {}
C {lr_nfet.sym} 0 -20 0 0 {name=MPG w=0.2u l=0.13u as=0.034p ad=0.068p ps=0.74u pd=1.08u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -50 0 0 {name=l1 lab=BL}
C {lab_pin.sym} -20 -20 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 20 10 0 0 {name=l3 lab=BL}
C {lab_pin.sym} 20 -20 0 0 {name=l4 lab=VSS}
