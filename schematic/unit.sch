v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {cascode} 140 -40 0 0 0.4 0.4 {}
T {as wide as the source and short, it keeps
66 mV over its saturation voltage at
ss, 1.08 V, 85 C, full scale} 140 -10 0 0 0.2 0.2 {}
T {source} 140 100 0 0 0.4 0.4 {}
T {7.05 um2 at gm/Id 9.4 gives sigma(I)/I of 1.4 %,
inside the 1.5 % budget; W/L 1.28 leaves 68 mV
over its saturation voltage at ss, 1.08 V, 85 C} 140 130 0 0 0.2 0.2 {}
N 20 -100 20 -30 {lab=out}
N -120 0 -20 0 {lab=vcn}
N 20 30 20 110 {lab=drain}
N -120 140 -20 140 {lab=vbn}
N 20 170 20 240 {lab=vss}
N -120 240 110 240 {lab=vss}
N 20 0 110 0 {lab=vss}
N 110 0 110 240 {lab=vss}
N 20 140 110 140 {lab=vss}
C {iopin.sym} 20 -100 0 0 {name=p1 lab=out}
C {ipin.sym} -120 140 0 0 {name=p2 lab=vbn}
C {ipin.sym} -120 0 0 0 {name=p3 lab=vcn}
C {iopin.sym} -120 240 0 1 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2 l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=M1 l=2.35u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 20 70 0 1 {name=l1 sig_type=std_logic lab=drain}
