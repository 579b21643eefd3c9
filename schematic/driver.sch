v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -400 0 0 {name=p1 lab=vddd}
C {iopin.sym} -500 -360 0 0 {name=p2 lab=vss}
C {iopin.sym} -500 -320 0 0 {name=p3 lab=vlow}
C {ipin.sym} -500 -280 0 0 {name=p4 lab=clk_l}
C {ipin.sym} -500 -240 0 0 {name=p5 lab=d}
C {ipin.sym} -500 -200 0 0 {name=p6 lab=setb}
C {ipin.sym} -500 -160 0 0 {name=p7 lab=clrb}
C {opin.sym} -500 -120 0 0 {name=p8 lab=gp}
C {opin.sym} -500 -80 0 0 {name=p9 lab=gn}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vddd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk_l}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=clkb}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vddd}
T {local clock inverter, minimum pmos} 40 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l5 lab=clkb}
C {lab_pin.sym} 620 0 0 0 {name=l6 lab=clk_l}
C {lab_pin.sym} 660 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 660 0 0 1 {name=l8 lab=vss}
T {half the pmos width} 680 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l9 lab=master}
C {lab_pin.sym} 1260 0 0 0 {name=l10 lab=clkb}
C {lab_pin.sym} 1300 30 0 1 {name=l11 lab=d}
C {lab_pin.sym} 1300 0 0 1 {name=l12 lab=vss}
T {input pass gate, minimum: d is steady 2.5 ns before the edge} 1320 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 0 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 1 {name=l13 lab=d}
C {lab_pin.sym} 1900 0 0 0 {name=l14 lab=clk_l}
C {lab_pin.sym} 1940 30 0 1 {name=l15 lab=master}
C {lab_pin.sym} 1940 0 0 1 {name=l16 lab=vddd}
T {input pass gate, passes a full high level} 1960 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=vddd}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=master}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=master_b}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=vddd}
T {nand with clrb: 1u drives the slave pass gate and the keeper nand} 40 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 200 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 170 0 1 {name=l21 lab=vddd}
C {lab_pin.sym} 620 200 0 0 {name=l22 lab=clrb}
C {lab_pin.sym} 660 230 0 1 {name=l23 lab=master_b}
C {lab_pin.sym} 660 200 0 1 {name=l24 lab=vddd}
T {as M5} 680 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 200 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 170 0 1 {name=l25 lab=master_b}
C {lab_pin.sym} 1260 200 0 0 {name=l26 lab=master}
C {lab_pin.sym} 1300 230 0 1 {name=l27 lab=master_tail}
C {lab_pin.sym} 1300 200 0 1 {name=l28 lab=vss}
T {series pair, twice a 0.5u inverter nmos} 1320 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 200 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 170 0 1 {name=l29 lab=master_tail}
C {lab_pin.sym} 1900 200 0 0 {name=l30 lab=clrb}
C {lab_pin.sym} 1940 230 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1940 200 0 1 {name=l32 lab=vss}
T {series pair, twice a 0.5u inverter nmos} 1960 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l33 lab=vddd}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=master_b}
C {lab_pin.sym} 20 430 0 1 {name=l35 lab=master_keep}
C {lab_pin.sym} 20 400 0 1 {name=l36 lab=vddd}
T {keeper nand with setb, minimum: it only holds the master} 40 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 400 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 370 0 1 {name=l37 lab=vddd}
C {lab_pin.sym} 620 400 0 0 {name=l38 lab=setb}
C {lab_pin.sym} 660 430 0 1 {name=l39 lab=master_keep}
C {lab_pin.sym} 660 400 0 1 {name=l40 lab=vddd}
T {keeper nand with setb, minimum: it only holds the master} 680 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 400 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 370 0 1 {name=l41 lab=master_keep}
C {lab_pin.sym} 1260 400 0 0 {name=l42 lab=master_b}
C {lab_pin.sym} 1300 430 0 1 {name=l43 lab=keep_tail}
C {lab_pin.sym} 1300 400 0 1 {name=l44 lab=vss}
T {keeper series pair, as the nand} 1320 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 400 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 370 0 1 {name=l45 lab=keep_tail}
C {lab_pin.sym} 1900 400 0 0 {name=l46 lab=setb}
C {lab_pin.sym} 1940 430 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1940 400 0 1 {name=l48 lab=vss}
T {keeper series pair, as the nand} 1960 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=master}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=clk_l}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=master_keep}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=vss}
T {keeper pass gate, minimum} 40 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 600 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 570 0 1 {name=l53 lab=master_keep}
C {lab_pin.sym} 620 600 0 0 {name=l54 lab=clkb}
C {lab_pin.sym} 660 630 0 1 {name=l55 lab=master}
C {lab_pin.sym} 660 600 0 1 {name=l56 lab=vddd}
T {keeper pass gate, minimum} 680 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 600 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 570 0 1 {name=l57 lab=slave}
C {lab_pin.sym} 1260 600 0 0 {name=l58 lab=clk_l}
C {lab_pin.sym} 1300 630 0 1 {name=l59 lab=master_b}
C {lab_pin.sym} 1300 600 0 1 {name=l60 lab=vss}
T {slave pass gate, minimum} 1320 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 600 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 570 0 1 {name=l61 lab=master_b}
C {lab_pin.sym} 1900 600 0 0 {name=l62 lab=clkb}
C {lab_pin.sym} 1940 630 0 1 {name=l63 lab=slave}
C {lab_pin.sym} 1940 600 0 1 {name=l64 lab=vddd}
T {slave pass gate, minimum} 1960 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l65 lab=vddd}
C {lab_pin.sym} -20 800 0 0 {name=l66 lab=slave}
C {lab_pin.sym} 20 830 0 1 {name=l67 lab=q}
C {lab_pin.sym} 20 800 0 1 {name=l68 lab=vddd}
T {nand with setb: 1u drives the phase splitter and the keeper nand} 40 780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 800 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 770 0 1 {name=l69 lab=vddd}
C {lab_pin.sym} 620 800 0 0 {name=l70 lab=setb}
C {lab_pin.sym} 660 830 0 1 {name=l71 lab=q}
C {lab_pin.sym} 660 800 0 1 {name=l72 lab=vddd}
T {as M17} 680 780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 800 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 770 0 1 {name=l73 lab=q}
C {lab_pin.sym} 1260 800 0 0 {name=l74 lab=slave}
C {lab_pin.sym} 1300 830 0 1 {name=l75 lab=q_tail}
C {lab_pin.sym} 1300 800 0 1 {name=l76 lab=vss}
T {series pair, twice a 0.5u inverter nmos} 1320 780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 800 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 770 0 1 {name=l77 lab=q_tail}
C {lab_pin.sym} 1900 800 0 0 {name=l78 lab=setb}
C {lab_pin.sym} 1940 830 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1940 800 0 1 {name=l80 lab=vss}
T {series pair, twice a 0.5u inverter nmos} 1960 780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l81 lab=vddd}
C {lab_pin.sym} -20 1000 0 0 {name=l82 lab=q}
C {lab_pin.sym} 20 1030 0 1 {name=l83 lab=slave_keep}
C {lab_pin.sym} 20 1000 0 1 {name=l84 lab=vddd}
T {keeper nand with clrb, minimum: it only holds the slave} 40 980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1000 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 970 0 1 {name=l85 lab=vddd}
C {lab_pin.sym} 620 1000 0 0 {name=l86 lab=clrb}
C {lab_pin.sym} 660 1030 0 1 {name=l87 lab=slave_keep}
C {lab_pin.sym} 660 1000 0 1 {name=l88 lab=vddd}
T {keeper nand with clrb, minimum: it only holds the slave} 680 980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1000 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 970 0 1 {name=l89 lab=slave_keep}
C {lab_pin.sym} 1260 1000 0 0 {name=l90 lab=q}
C {lab_pin.sym} 1300 1030 0 1 {name=l91 lab=slave_tail}
C {lab_pin.sym} 1300 1000 0 1 {name=l92 lab=vss}
T {keeper series pair, as the nand} 1320 980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1000 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 970 0 1 {name=l93 lab=slave_tail}
C {lab_pin.sym} 1900 1000 0 0 {name=l94 lab=clrb}
C {lab_pin.sym} 1940 1030 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1940 1000 0 1 {name=l96 lab=vss}
T {keeper series pair, as the nand} 1960 980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l97 lab=slave}
C {lab_pin.sym} -20 1200 0 0 {name=l98 lab=clkb}
C {lab_pin.sym} 20 1230 0 1 {name=l99 lab=slave_keep}
C {lab_pin.sym} 20 1200 0 1 {name=l100 lab=vss}
T {slave keeper pass gate, minimum} 40 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1200 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1170 0 1 {name=l101 lab=slave_keep}
C {lab_pin.sym} 620 1200 0 0 {name=l102 lab=clk_l}
C {lab_pin.sym} 660 1230 0 1 {name=l103 lab=slave}
C {lab_pin.sym} 660 1200 0 1 {name=l104 lab=vddd}
T {slave keeper pass gate, minimum} 680 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1200 0 0 {name=M27 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1170 0 1 {name=l105 lab=vddd}
C {lab_pin.sym} 1260 1200 0 0 {name=l106 lab=q}
C {lab_pin.sym} 1300 1230 0 1 {name=l107 lab=qb}
C {lab_pin.sym} 1300 1200 0 1 {name=l108 lab=vddd}
T {buffer, so the latch sees one small gate} 1320 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1200 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1170 0 1 {name=l109 lab=qb}
C {lab_pin.sym} 1900 1200 0 0 {name=l110 lab=q}
C {lab_pin.sym} 1940 1230 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1940 1200 0 1 {name=l112 lab=vss}
T {half the pmos width} 1960 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l113 lab=gp_drive}
C {lab_pin.sym} -20 1400 0 0 {name=l114 lab=vddd}
C {lab_pin.sym} 20 1430 0 1 {name=l115 lab=qb}
C {lab_pin.sym} 20 1400 0 1 {name=l116 lab=vss}
T {always-on pass gate: gp_drive lags qb by about one inverter, as gn_drive does} 40 1380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1400 0 0 {name=M30 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1370 0 1 {name=l117 lab=qb}
C {lab_pin.sym} 620 1400 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 660 1430 0 1 {name=l119 lab=gp_drive}
C {lab_pin.sym} 660 1400 0 1 {name=l120 lab=vddd}
T {always-on pass gate, pmos twice the nmos} 680 1380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1400 0 0 {name=M31 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1370 0 1 {name=l121 lab=vddd}
C {lab_pin.sym} 1260 1400 0 0 {name=l122 lab=qb}
C {lab_pin.sym} 1300 1430 0 1 {name=l123 lab=gn_drive}
C {lab_pin.sym} 1300 1400 0 1 {name=l124 lab=vddd}
T {gn phase inverter, same drive as the pass gate} 1320 1380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1400 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1370 0 1 {name=l125 lab=gn_drive}
C {lab_pin.sym} 1900 1400 0 0 {name=l126 lab=qb}
C {lab_pin.sym} 1940 1430 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1940 1400 0 1 {name=l128 lab=vss}
T {half the pmos width} 1960 1380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=M33 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l129 lab=vddd}
C {lab_pin.sym} -20 1600 0 0 {name=l130 lab=gp_drive}
C {lab_pin.sym} 20 1630 0 1 {name=l131 lab=gp}
C {lab_pin.sym} 20 1600 0 1 {name=l132 lab=vddd}
T {fast pull-up to vddd: a 16-gate line with 37 fF wire rises in about 100 ps} 40 1580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1600 0 0 {name=M34 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1570 0 1 {name=l133 lab=gp}
C {lab_pin.sym} 620 1600 0 0 {name=l134 lab=gp_drive}
C {lab_pin.sym} 660 1630 0 1 {name=l135 lab=vlow}
C {lab_pin.sym} 660 1600 0 1 {name=l136 lab=vss}
T {slow pull-down to vlow: the lines cross near 1.05 V at tt, so both switches conduct through the change} 680 1580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1600 0 0 {name=M35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1570 0 1 {name=l137 lab=vlow}
C {lab_pin.sym} 1260 1600 0 0 {name=l138 lab=gn_drive}
C {lab_pin.sym} 1300 1630 0 1 {name=l139 lab=gp}
C {lab_pin.sym} 1300 1600 0 1 {name=l140 lab=vddd}
T {pmos half of the pull-down: takes the first part of the fall, where vddd - vlow leaves the nmos weak at ss_cold} 1320 1580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 1600 0 0 {name=M36 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 1570 0 1 {name=l141 lab=vddd}
C {lab_pin.sym} 1900 1600 0 0 {name=l142 lab=gn_drive}
C {lab_pin.sym} 1940 1630 0 1 {name=l143 lab=gn}
C {lab_pin.sym} 1940 1600 0 1 {name=l144 lab=vddd}
T {as the gp pull-up} 1960 1580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=M37 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l145 lab=gn}
C {lab_pin.sym} -20 1800 0 0 {name=l146 lab=gn_drive}
C {lab_pin.sym} 20 1830 0 1 {name=l147 lab=vlow}
C {lab_pin.sym} 20 1800 0 1 {name=l148 lab=vss}
T {as the gp pull-down} 40 1780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1800 0 0 {name=M38 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1770 0 1 {name=l149 lab=vlow}
C {lab_pin.sym} 620 1800 0 0 {name=l150 lab=gp_drive}
C {lab_pin.sym} 660 1830 0 1 {name=l151 lab=gn}
C {lab_pin.sym} 660 1800 0 1 {name=l152 lab=vddd}
T {as the gp pull-down} 680 1780 0 0 0.15 0.15 {}
