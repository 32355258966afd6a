v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {lr_wl_header.sch: wordline group supply switch} -400 -320 0 0 0.4 0.4 {}
T {Switches a group line onto the supply of its four wordline drivers. SAE opens it on a read, so the read reset pulls against nothing} -400 -280 0 0 0.25 0.25 {}
T {The n-well sits on the group line, which is at 0 V between accesses} -400 -260 0 0 0.25 0.25 {}
C {ipin.sym} -500 -200 0 0 {name=p1 lab=SAE}
C {ipin.sym} -500 -170 0 0 {name=p2 lab=RD}
C {iopin.sym} -500 -140 0 0 {name=p3 lab=VP}
C {iopin.sym} -500 -110 0 0 {name=p4 lab=VG}
C {lr_pfet.sym} 0 -100 0 0 {name=MPS w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_lv_pmos spiceprefix=X}
T {carries one wordline charge in series with the driver} 60 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -70 0 0 {name=l1 lab=VG}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=SAE}
C {lab_pin.sym} 20 -130 0 0 {name=l3 lab=VP}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=VP}
C {lr_pfet.sym} 700 -100 0 0 {name=MPR w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_pmos spiceprefix=X}
T {holds a write wordline after SAE, no load to drive} 760 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -70 0 0 {name=l5 lab=VG}
C {lab_pin.sym} 680 -100 0 0 {name=l6 lab=RD}
C {lab_pin.sym} 720 -130 0 0 {name=l7 lab=VP}
C {lab_pin.sym} 720 -100 0 0 {name=l8 lab=VP}
