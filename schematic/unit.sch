v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -240 -180 0 0 {name=p1 lab=out}
C {ipin.sym} -240 -140 0 0 {name=p2 lab=vbn}
C {ipin.sym} -240 -100 0 0 {name=p3 lab=vcn}
C {iopin.sym} -240 -60 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=M2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l1 lab=out}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=vcn}
C {lab_pin.sym} 20 -60 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 -30 0 1 {name=l4 lab=drain}
T {cascode: wide and short, so it saturates within about 0.1 V and keeps the source's drain still} 60 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M1 l=3.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l5 lab=drain}
C {lab_pin.sym} -20 60 0 0 {name=l6 lab=vbn}
C {lab_pin.sym} 20 60 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 90 0 1 {name=l8 lab=vss}
T {source: 7 um2 at gm/Id near 7 gives sigma(I)/I about 1 %, within the 1.5 % that 0.5 LSB DNL allows at 6 sigma} 60 40 0 0 0.2 0.2 {}
