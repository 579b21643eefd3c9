v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -400 0 0 {name=p1 lab=vddd}
C {iopin.sym} -500 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -500 -320 0 0 {name=p3 lab=clk}
C {ipin.sym} -500 -280 0 0 {name=p4 lab=en}
C {iopin.sym} -500 -240 0 0 {name=p5 lab=ivlow}
C {opin.sym} -500 -200 0 0 {name=p6 lab=clk_l}
C {iopin.sym} -500 -160 0 0 {name=p7 lab=vlow}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vddd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=gated}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vddd}
T {nand of clk and en, 2u: en low holds clk_l high, so the latches hold} 40 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l5 lab=vddd}
C {lab_pin.sym} 620 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 660 30 0 1 {name=l7 lab=gated}
C {lab_pin.sym} 660 0 0 1 {name=l8 lab=vddd}
T {as M1} 680 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l9 lab=gated}
C {lab_pin.sym} 1260 0 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 1300 30 0 1 {name=l11 lab=stack}
C {lab_pin.sym} 1300 0 0 1 {name=l12 lab=vss}
T {series pair, twice a 1u inverter nmos} 1320 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 0 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 1 {name=l13 lab=stack}
C {lab_pin.sym} 1900 0 0 0 {name=l14 lab=en}
C {lab_pin.sym} 1940 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1940 0 0 1 {name=l16 lab=vss}
T {series pair, twice a 1u inverter nmos} 1960 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=vddd}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=gated}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=clk_mid}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=vddd}
T {taper of 2 from the nand} 40 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 200 0 0 {name=M6 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 170 0 1 {name=l21 lab=clk_mid}
C {lab_pin.sym} 620 200 0 0 {name=l22 lab=gated}
C {lab_pin.sym} 660 230 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 660 200 0 1 {name=l24 lab=vss}
T {half the pmos width} 680 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 200 0 0 {name=M7 l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 170 0 1 {name=l25 lab=vddd}
C {lab_pin.sym} 1260 200 0 0 {name=l26 lab=clk_mid}
C {lab_pin.sym} 1300 230 0 1 {name=l27 lab=clk_l}
C {lab_pin.sym} 1300 200 0 1 {name=l28 lab=vddd}
T {19 latch clock inputs and about 80 fF of wire, edge near 150 ps} 1320 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 200 0 0 {name=M8 l=0.13u w=6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 170 0 1 {name=l29 lab=clk_l}
C {lab_pin.sym} 1900 200 0 0 {name=l30 lab=clk_mid}
C {lab_pin.sym} 1940 230 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1940 200 0 1 {name=l32 lab=vss}
T {half the pmos width} 1960 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M9 l=0.5u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l33 lab=vddd}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=ivlow}
C {lab_pin.sym} 20 430 0 1 {name=l35 lab=ivlow}
C {lab_pin.sym} 20 400 0 1 {name=l36 lab=vddd}
T {mirror input for the 31 uA of ivlow, 0.5u long for matching} 40 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 400 0 0 {name=M10 l=0.5u w=26u ng=26 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 370 0 1 {name=l37 lab=vddd}
C {lab_pin.sym} 620 400 0 0 {name=l38 lab=ivlow}
C {lab_pin.sym} 660 430 0 1 {name=l39 lab=vlow}
C {lab_pin.sym} 660 400 0 1 {name=l40 lab=vddd}
T {13 times ivlow: 0.4 mA in the clamp, 0.49 mW at tt} 680 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 400 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 370 0 1 {name=l41 lab=vddd}
C {lab_pin.sym} 1260 400 0 0 {name=l42 lab=en}
C {lab_pin.sym} 1300 430 0 1 {name=l43 lab=ivlow}
C {lab_pin.sym} 1300 400 0 1 {name=l44 lab=vddd}
T {power-down: pulls the mirror gate to vddd while en is low, minimum size} 1320 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 400 0 0 {name=M12 l=0.13u w=100u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 370 0 1 {name=l45 lab=vlow}
C {lab_pin.sym} 1900 400 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1940 430 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1940 400 0 1 {name=l48 lab=vlow}
T {gate-grounded clamp, wide for weak inversion: vlow 0.50 V at tt, 0.40 to 0.60 V over corners} 1960 380 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=C1 w=58e-6 l=58e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l49 lab=vlow}
C {lab_pin.sym} 0 630 0 1 {name=l50 lab=vss}
T {5 pF on vlow: a full-scale step lands about 0.7 pC of gate charge here} 40 580 0 0 0.15 0.15 {}
