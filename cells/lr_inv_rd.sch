v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {lr_inv_rd.sch  read flag driver} -300 -420 0 0 0.4 0.4 {}
T {typed out by scripts/control_cells.py} -300 -440 0 0 0.2 0.2 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=A}
C {opin.sym} -300 -270 0 0 {name=p2 lab=Y}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=VDD}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=VSS}
T {the row close gate, 5 latches and wire: high well before the trip} -40 -75 0 0 0.2 0.2 {}
C {lr_pfet.sym} 0 0 0 0 {name=MP w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=Y}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {low before the trip on a write; off in idle} 320 -75 0 0 0.2 0.2 {}
C {lr_nfet.sym} 360 0 0 0 {name=MN w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 0 {name=l5 lab=Y}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=A}
C {lab_pin.sym} 380 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=VSS}
