v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -240 -180 0 0 {name=p1 lab=outp}
C {iopin.sym} -240 -140 0 0 {name=p2 lab=outn}
C {ipin.sym} -240 -100 0 0 {name=p3 lab=gp}
C {ipin.sym} -240 -60 0 0 {name=p4 lab=gn}
C {iopin.sym} -240 -20 0 0 {name=p5 lab=com}
C {iopin.sym} -240 20 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=outp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=gp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=com}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=outn}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=gn}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=com}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
T {1 um a unit at minimum length: the common node stays above 0.42 V at ss_cold with the gate at 1.08 V} -60 60 0 0 0.2 0.2 {}
