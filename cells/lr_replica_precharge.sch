v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {lr_replica_precharge.sch: replica bitline precharge} -400 -320 0 0 0.4 0.4 {}
T {Restores RBL from below the trip point while PCH_N is low} -400 -280 0 0 0.25 0.25 {}
C {iopin.sym} -500 -170 0 0 {name=p1 lab=RBL}
C {ipin.sym} -500 -140 0 0 {name=p2 lab=PCH_N}
C {iopin.sym} -500 -110 0 0 {name=p3 lab=VDD}
T {about 90 fF from near 0 V past the trip point in about 0.25 ns at ss, 105 C, so the latch and SAE clear well before the next edge} 60 -40 0 0 0.2 0.2 {}
C {lr_pfet.sym} 0 -20 0 0 {name=MP w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 10 0 0 {name=l1 lab=RBL}
C {lab_pin.sym} -20 -20 0 0 {name=l2 lab=PCH_N}
C {lab_pin.sym} 20 -50 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -20 0 0 {name=l4 lab=VDD}
