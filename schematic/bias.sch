v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=iref}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=en}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=fast}
C {opin.sym} -400 -200 0 0 {name=p6 lab=vbn}
C {opin.sym} -400 -160 0 0 {name=p7 lab=vcn}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=ivlow}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M10 l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l1 lab=pgate}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=pgate}
C {lab_pin.sym} 20 -330 0 1 {name=l3 lab=vdda}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdda}
T {mirror input: L = 1 um, because with 0.5 um the 8x copy read 4 % high at ff_hot, where its Vsd is 0.3 V above the diode} 40 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=M11 l=1u w=256u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -270 0 1 {name=l5 lab=vbnd}
C {lab_pin.sym} 380 -300 0 0 {name=l6 lab=pgate}
C {lab_pin.sym} 420 -330 0 1 {name=l7 lab=vdda}
C {lab_pin.sym} 420 -300 0 1 {name=l8 lab=vdda}
T {8x: 0.5 mA drives the gate line, so it settles before fast drops} 440 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=M12 l=1u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -270 0 1 {name=l9 lab=vcn}
C {lab_pin.sym} 780 -300 0 0 {name=l10 lab=pgate}
C {lab_pin.sym} 820 -330 0 1 {name=l11 lab=vdda}
C {lab_pin.sym} 820 -300 0 1 {name=l12 lab=vdda}
T {2x: 125 uA charges the cascode line in about 40 ns} 840 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=M22 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -270 0 1 {name=l13 lab=pgate}
C {lab_pin.sym} 1180 -300 0 0 {name=l14 lab=en}
C {lab_pin.sym} 1220 -330 0 1 {name=l15 lab=vdda}
C {lab_pin.sym} 1220 -300 0 1 {name=l16 lab=vdda}
T {power-down: cuts the mirror} 1240 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -270 0 1 {name=l17 lab=enb}
C {lab_pin.sym} 1580 -300 0 0 {name=l18 lab=en}
C {lab_pin.sym} 1620 -330 0 1 {name=l19 lab=vdda}
C {lab_pin.sym} 1620 -300 0 1 {name=l20 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -100 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 1 {name=l21 lab=enb}
C {lab_pin.sym} 1580 -100 0 0 {name=l22 lab=en}
C {lab_pin.sym} 1620 -70 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1620 -100 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -300 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -270 0 1 {name=l25 lab=fastb}
C {lab_pin.sym} 1980 -300 0 0 {name=l26 lab=fast}
C {lab_pin.sym} 2020 -330 0 1 {name=l27 lab=vdda}
C {lab_pin.sym} 2020 -300 0 1 {name=l28 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -100 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -130 0 1 {name=l29 lab=fastb}
C {lab_pin.sym} 1980 -100 0 0 {name=l30 lab=fast}
C {lab_pin.sym} 2020 -70 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 2020 -100 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -100 0 0 {name=M5 l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -130 0 1 {name=l33 lab=iref}
C {lab_pin.sym} -420 -100 0 0 {name=l34 lab=en}
C {lab_pin.sym} -380 -70 0 1 {name=l35 lab=vcnr}
C {lab_pin.sym} -380 -100 0 1 {name=l36 lab=vss}
T {input switch, NMOS half: open while disabled, so the source's 1 Mohm draws nothing} -360 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 100 0 0 {name=M6 l=0.5u w=26u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 70 0 1 {name=l37 lab=vbnr}
C {lab_pin.sym} -420 100 0 0 {name=l38 lab=vcnr}
C {lab_pin.sym} -380 130 0 1 {name=l39 lab=nref}
C {lab_pin.sym} -380 100 0 1 {name=l40 lab=vss}
T {reference cascode, 13 unit cascodes, its gate 0.2 V above vbnr} -360 80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 300 0 0 {name=M7 l=3.5u w=25.51u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 270 0 1 {name=l41 lab=nref}
C {lab_pin.sym} -420 300 0 0 {name=l42 lab=vbnr}
C {lab_pin.sym} -380 330 0 1 {name=l43 lab=vss}
C {lab_pin.sym} -380 300 0 1 {name=l44 lab=vss}
T {12.755 units: 100 uA in, 7.84 uA a unit} -360 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M8 l=3.5u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l45 lab=n8}
C {lab_pin.sym} -20 300 0 0 {name=l46 lab=vbnr}
C {lab_pin.sym} 20 330 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l48 lab=vss}
T {8 units, 62.7 uA into the PMOS mirror} 40 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=M9 l=3.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l49 lab=n9}
C {lab_pin.sym} 180 300 0 0 {name=l50 lab=vbnr}
C {lab_pin.sym} 220 330 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 220 300 0 1 {name=l52 lab=vss}
T {4 units, 31.4 uA for the vlow clamp} 240 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=M13 l=0.5u w=128u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l53 lab=vbnd}
C {lab_pin.sym} 380 100 0 0 {name=l54 lab=vcn}
C {lab_pin.sym} 420 130 0 1 {name=l55 lab=ndrive}
C {lab_pin.sym} 420 100 0 1 {name=l56 lab=vss}
T {drive cascode, 64 unit cascodes} 440 80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M14 l=3.5u w=128u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l57 lab=ndrive}
C {lab_pin.sym} 380 300 0 0 {name=l58 lab=vbnd}
C {lab_pin.sym} 420 330 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 420 300 0 1 {name=l60 lab=vss}
T {64 units at the unit's current density, so vbnd equals the units' gate voltage} 440 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M15 l=3u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l61 lab=vcn}
C {lab_pin.sym} 780 300 0 0 {name=l62 lab=vcn}
C {lab_pin.sym} 820 330 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 820 300 0 1 {name=l64 lab=vss}
T {cascode bias: W/L near a sixteenth of the cascodes' leaves about 0.25 V across each source} 840 280 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R1 w=0.5e-6 l=154e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l65 lab=vbnd}
C {lab_pin.sym} 1200 30 0 1 {name=l66 lab=vbn}
T {80 kohm: the array gates present only about 6 pF in moderate inversion, so 10 kohm left the pole at 1.6 MHz; this puts it near 0.2 MHz} 1240 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 200 0 0 {name=C1 w=52e-6 l=52e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 1600 170 0 1 {name=l75 lab=vbn}
C {lab_pin.sym} 1600 230 0 1 {name=l76 lab=vss}
T {hold capacitor, 4 pF} 1640 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 550 0 0 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 520 0 1 {name=l77 lab=vbn}
C {lab_pin.sym} -20 550 0 0 {name=l78 lab=enb}
C {lab_pin.sym} 20 580 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 20 550 0 1 {name=l80 lab=vss}
T {power-down pulls} 40 530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 550 0 0 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 520 0 1 {name=l81 lab=vbnd}
C {lab_pin.sym} 380 550 0 0 {name=l82 lab=enb}
C {lab_pin.sym} 420 580 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 420 550 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 550 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 520 0 1 {name=l85 lab=vbnr}
C {lab_pin.sym} 780 550 0 0 {name=l86 lab=enb}
C {lab_pin.sym} 820 580 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 820 550 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 550 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 520 0 1 {name=l89 lab=vcn}
C {lab_pin.sym} 1180 550 0 0 {name=l90 lab=enb}
C {lab_pin.sym} 1220 580 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1220 550 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -100 0 0 {name=M23 l=0.13u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -130 0 1 {name=l200 lab=vcnr}
C {lab_pin.sym} -220 -100 0 0 {name=l201 lab=enb}
C {lab_pin.sym} -180 -70 0 1 {name=l202 lab=iref}
C {lab_pin.sym} -180 -100 0 1 {name=l203 lab=vdda}
T {input switch, PMOS half: the pin sits near 0.8 V, too high for the NMOS half alone} -160 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M24 l=0.5u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l204 lab=pgate}
C {lab_pin.sym} -20 100 0 0 {name=l205 lab=vcnr}
C {lab_pin.sym} 20 130 0 1 {name=l206 lab=n8}
C {lab_pin.sym} 20 100 0 1 {name=l207 lab=vss}
T {cascode: holds the copy at the reference Vds, else the mirror ratio is 7 % high} 40 80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M25 l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l208 lab=ivlow}
C {lab_pin.sym} 180 100 0 0 {name=l209 lab=vcnr}
C {lab_pin.sym} 220 130 0 1 {name=l210 lab=n9}
C {lab_pin.sym} 220 100 0 1 {name=l211 lab=vss}
T {cascode, as for the mirror copy} 240 80 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} -200 100 0 0 {name=R2 w=1e-6 l=5.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 70 0 1 {name=l230 lab=vcnr}
C {lab_pin.sym} -200 130 0 1 {name=l231 lab=vbnr}
T {1.5 kohm: iref across it sets the reference cascodes' gate with no loop through the mirror, which had no start-up} -160 80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M16 l=0.13u w=104u ng=26 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l400 lab=vbnd}
C {lab_pin.sym} 1180 200 0 0 {name=l401 lab=fast}
C {lab_pin.sym} 1220 230 0 1 {name=l402 lab=vbn}
C {lab_pin.sym} 1220 200 0 1 {name=l403 lab=vss}
T {bypass while fast is high; the PMOS half carries most of it at ss_cold, where this one has under 0.1 V of overdrive} 1240 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=M17 l=0.13u w=128u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l404 lab=vbnd}
C {lab_pin.sym} 1380 200 0 0 {name=l405 lab=fastb}
C {lab_pin.sym} 1420 230 0 1 {name=l406 lab=vbn}
C {lab_pin.sym} 1420 200 0 1 {name=l407 lab=vbnd}
T {wider than M16, which has more channel charge; the sizes leave under 0.3 mV on vbn when fast drops at every corner. Its well sits on vbnd, because a well on vdda coupled 0.8 % of the supply ripple onto vbn} 1440 180 0 0 0.15 0.15 {}
