v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {switch pair} 420 -70 0 0 0.4 0.4 {}
T {units is the cell's unit count, one finger each;
2 um a unit at minimum length lifts the common
node to 0.53 V at ss, 1.08 V, 85 C, full scale,
which leaves the cascode 66 mV over saturation} 420 -30 0 0 0.2 0.2 {}
N -180 -160 -180 -30 {lab=outp}
N 180 -160 180 -30 {lab=outn}
N 0 -160 0 0 {lab=vss}
N -180 0 0 0 {lab=vss}
N 0 0 180 0 {lab=vss}
N -340 0 -220 0 {lab=gp}
N 220 0 340 0 {lab=gn}
N -180 30 -180 100 {lab=com}
N 180 30 180 100 {lab=com}
N -180 100 180 100 {lab=com}
N 0 100 0 180 {lab=com}
C {iopin.sym} -180 -160 0 0 {name=p1 lab=outp}
C {iopin.sym} 180 -160 0 0 {name=p2 lab=outn}
C {ipin.sym} -340 0 0 0 {name=p3 lab=gp}
C {ipin.sym} 340 0 0 1 {name=p4 lab=gn}
C {iopin.sym} 0 180 0 0 {name=p5 lab=com}
C {iopin.sym} 0 -160 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 0 {name=M1 l=0.13u w=\{2u*units\} ng=\{units\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 1 {name=M2 l=0.13u w=\{2u*units\} ng=\{units\} m=1 model=sg13_lv_nmos spiceprefix=X}
