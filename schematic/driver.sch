v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -260 -300 0 1 {name=p1 lab=vddd}
C {iopin.sym} -260 -260 0 1 {name=p2 lab=vss}
C {iopin.sym} -260 -220 0 1 {name=p3 lab=vlow}
C {ipin.sym} -200 -160 0 0 {name=p4 lab=clk_l}
C {ipin.sym} -200 -120 0 0 {name=p5 lab=d}
C {ipin.sym} -200 -80 0 0 {name=p6 lab=setb}
C {ipin.sym} -200 -40 0 0 {name=p7 lab=clrb}
C {opin.sym} -240 0 0 0 {name=p8 lab=gp}
C {opin.sym} -240 40 0 0 {name=p9 lab=gn}
T {pins} -300 -380 0 0 0.4 0.4 {}
P 4 5 -320 -400 -100 -400 -100 100 -320 100 -320 -400 {dash=8}
P 4 5 -80 -400 760 -400 760 620 -80 620 -80 -400 {dash=8}
T {local clock} -60 -380 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -250 0 0 {name=M1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 40 -250 0 -250 {lab=clk_l}
C {lab_pin.sym} 0 -250 0 0 {name=l1 sig_type=std_logic lab=clk_l}
N 80 -250 120 -250 {lab=vddd}
C {lab_pin.sym} 120 -250 0 1 {name=l2 sig_type=std_logic lab=vddd}
N 80 -220 80 -180 {lab=clkb}
C {lab_wire.sym} 80 -200 0 1 {name=l3 sig_type=std_logic lab=clkb}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -150 0 0 {name=M2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 40 -150 0 -150 {lab=clk_l}
C {lab_pin.sym} 0 -150 0 0 {name=l4 sig_type=std_logic lab=clk_l}
N 80 -150 120 -150 {lab=vss}
C {lab_pin.sym} 120 -150 0 1 {name=l5 sig_type=std_logic lab=vss}
N 80 -280 80 -310 {lab=vddd}
C {lab_pin.sym} 80 -310 0 1 {name=l6 sig_type=std_logic lab=vddd}
N 80 -120 80 -90 {lab=vss}
C {lab_pin.sym} 80 -90 0 1 {name=l7 sig_type=std_logic lab=vss}
T {drives 14 um of gates: the
write stacks, the slave's
pull-ups and M3, M4} 130 -270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -250 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 440 -250 400 -250 {lab=clkb}
C {lab_pin.sym} 400 -250 0 0 {name=l8 sig_type=std_logic lab=clkb}
N 480 -250 520 -250 {lab=vddd}
C {lab_pin.sym} 520 -250 0 1 {name=l9 sig_type=std_logic lab=vddd}
N 480 -220 480 -180 {lab=clk_s}
C {lab_wire.sym} 480 -200 0 1 {name=l10 sig_type=std_logic lab=clk_s}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -150 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 440 -150 400 -150 {lab=clkb}
C {lab_pin.sym} 400 -150 0 0 {name=l11 sig_type=std_logic lab=clkb}
N 480 -150 520 -150 {lab=vss}
C {lab_pin.sym} 520 -150 0 1 {name=l12 sig_type=std_logic lab=vss}
N 480 -280 480 -310 {lab=vddd}
C {lab_pin.sym} 480 -310 0 1 {name=l13 sig_type=std_logic lab=vddd}
N 480 -120 480 -90 {lab=vss}
C {lab_pin.sym} 480 -90 0 1 {name=l14 sig_type=std_logic lab=vss}
T {a sharp local edge for the
slave's pull-downs: on clk_l's
0.1 ns edge their Vt mismatch
would be timing mismatch} 530 -270 0 0 0.15 0.15 {}
T {data inverter} -60 60 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 210 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 40 210 0 210 {lab=d}
C {lab_pin.sym} 0 210 0 0 {name=l15 sig_type=std_logic lab=d}
N 80 210 120 210 {lab=vddd}
C {lab_pin.sym} 120 210 0 1 {name=l16 sig_type=std_logic lab=vddd}
N 80 240 80 280 {lab=db}
C {lab_wire.sym} 80 260 0 1 {name=l17 sig_type=std_logic lab=db}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 310 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 40 310 0 310 {lab=d}
C {lab_pin.sym} 0 310 0 0 {name=l18 sig_type=std_logic lab=d}
N 80 310 120 310 {lab=vss}
C {lab_pin.sym} 120 310 0 1 {name=l19 sig_type=std_logic lab=vss}
N 80 180 80 150 {lab=vddd}
C {lab_pin.sym} 80 150 0 1 {name=l20 sig_type=std_logic lab=vddd}
N 80 340 80 370 {lab=vss}
C {lab_pin.sym} 80 370 0 1 {name=l21 sig_type=std_logic lab=vss}
T {minimum: d is steady
2 ns before the edge} 130 190 0 0 0.15 0.15 {}
P 4 5 780 -400 3000 -400 3000 620 780 620 780 -400 {dash=8}
T {master latch, written while clk_l is low} 800 -380 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -250 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 880 -250 840 -250 {lab=mb}
C {lab_pin.sym} 840 -250 0 0 {name=l22 sig_type=std_logic lab=mb}
N 920 -250 960 -250 {lab=vddd}
C {lab_pin.sym} 960 -250 0 1 {name=l23 sig_type=std_logic lab=vddd}
N 920 -220 920 -180 {lab=m}
C {lab_wire.sym} 920 -200 0 1 {name=l24 sig_type=std_logic lab=m}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -150 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 880 -150 840 -150 {lab=mb}
C {lab_pin.sym} 840 -150 0 0 {name=l25 sig_type=std_logic lab=mb}
N 920 -150 960 -150 {lab=vss}
C {lab_pin.sym} 960 -150 0 1 {name=l26 sig_type=std_logic lab=vss}
N 920 -120 920 -80 {lab=m_tail}
C {lab_wire.sym} 920 -100 0 1 {name=l27 sig_type=std_logic lab=m_tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -50 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 880 -50 840 -50 {lab=setb}
C {lab_pin.sym} 840 -50 0 0 {name=l28 sig_type=std_logic lab=setb}
N 920 -50 960 -50 {lab=vss}
C {lab_pin.sym} 960 -50 0 1 {name=l29 sig_type=std_logic lab=vss}
N 920 -280 920 -310 {lab=vddd}
C {lab_pin.sym} 920 -310 0 1 {name=l30 sig_type=std_logic lab=vddd}
N 920 -20 920 10 {lab=vss}
C {lab_pin.sym} 920 10 0 1 {name=l31 sig_type=std_logic lab=vss}
T {weak, so that the write
stack overrides it} 970 -270 0 0 0.15 0.15 {}
T {series pair} 970 -170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -250 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1680 -250 1640 -250 {lab=setb}
C {lab_pin.sym} 1640 -250 0 0 {name=l32 sig_type=std_logic lab=setb}
N 1720 -250 1760 -250 {lab=vddd}
C {lab_pin.sym} 1760 -250 0 1 {name=l33 sig_type=std_logic lab=vddd}
N 1720 -280 1720 -310 {lab=vddd}
C {lab_pin.sym} 1720 -310 0 1 {name=l34 sig_type=std_logic lab=vddd}
N 1720 -220 1720 -190 {lab=m}
C {lab_pin.sym} 1720 -190 0 1 {name=l35 sig_type=std_logic lab=m}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -150 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1280 -150 1240 -150 {lab=db}
C {lab_pin.sym} 1240 -150 0 0 {name=l36 sig_type=std_logic lab=db}
N 1320 -150 1360 -150 {lab=vss}
C {lab_pin.sym} 1360 -150 0 1 {name=l37 sig_type=std_logic lab=vss}
N 1320 -120 1320 -80 {lab=m_write}
C {lab_wire.sym} 1320 -100 0 1 {name=l38 sig_type=std_logic lab=m_write}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -50 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1280 -50 1240 -50 {lab=clkb}
C {lab_pin.sym} 1240 -50 0 0 {name=l39 sig_type=std_logic lab=clkb}
N 1320 -50 1360 -50 {lab=vss}
C {lab_pin.sym} 1360 -50 0 1 {name=l40 sig_type=std_logic lab=vss}
N 1320 -180 1320 -210 {lab=m}
C {lab_pin.sym} 1320 -210 0 1 {name=l41 sig_type=std_logic lab=m}
N 1320 -20 1320 10 {lab=vss}
C {lab_pin.sym} 1320 10 0 1 {name=l42 sig_type=std_logic lab=vss}
T {series pair, twice the
nand's pull-up} 1370 -170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -250 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1980 -250 1940 -250 {lab=m}
C {lab_pin.sym} 1940 -250 0 0 {name=l43 sig_type=std_logic lab=m}
N 2020 -250 2060 -250 {lab=vddd}
C {lab_pin.sym} 2060 -250 0 1 {name=l44 sig_type=std_logic lab=vddd}
N 2020 -220 2020 -180 {lab=mb}
C {lab_wire.sym} 2020 -200 0 1 {name=l45 sig_type=std_logic lab=mb}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -150 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1980 -150 1940 -150 {lab=m}
C {lab_pin.sym} 1940 -150 0 0 {name=l46 sig_type=std_logic lab=m}
N 2020 -150 2060 -150 {lab=vss}
C {lab_pin.sym} 2060 -150 0 1 {name=l47 sig_type=std_logic lab=vss}
N 2020 -120 2020 -80 {lab=mb_tail}
C {lab_wire.sym} 2020 -100 0 1 {name=l48 sig_type=std_logic lab=mb_tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -50 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1980 -50 1940 -50 {lab=clrb}
C {lab_pin.sym} 1940 -50 0 0 {name=l49 sig_type=std_logic lab=clrb}
N 2020 -50 2060 -50 {lab=vss}
C {lab_pin.sym} 2060 -50 0 1 {name=l50 sig_type=std_logic lab=vss}
N 2020 -280 2020 -310 {lab=vddd}
C {lab_pin.sym} 2020 -310 0 1 {name=l51 sig_type=std_logic lab=vddd}
N 2020 -20 2020 10 {lab=vss}
C {lab_pin.sym} 2020 10 0 1 {name=l52 sig_type=std_logic lab=vss}
T {as M7} 2070 -270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -250 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2780 -250 2740 -250 {lab=clrb}
C {lab_pin.sym} 2740 -250 0 0 {name=l53 sig_type=std_logic lab=clrb}
N 2820 -250 2860 -250 {lab=vddd}
C {lab_pin.sym} 2860 -250 0 1 {name=l54 sig_type=std_logic lab=vddd}
N 2820 -280 2820 -310 {lab=vddd}
C {lab_pin.sym} 2820 -310 0 1 {name=l55 sig_type=std_logic lab=vddd}
N 2820 -220 2820 -190 {lab=mb}
C {lab_pin.sym} 2820 -190 0 1 {name=l56 sig_type=std_logic lab=mb}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -150 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2380 -150 2340 -150 {lab=d}
C {lab_pin.sym} 2340 -150 0 0 {name=l57 sig_type=std_logic lab=d}
N 2420 -150 2460 -150 {lab=vss}
C {lab_pin.sym} 2460 -150 0 1 {name=l58 sig_type=std_logic lab=vss}
N 2420 -120 2420 -80 {lab=mb_write}
C {lab_wire.sym} 2420 -100 0 1 {name=l59 sig_type=std_logic lab=mb_write}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -50 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2380 -50 2340 -50 {lab=clkb}
C {lab_pin.sym} 2340 -50 0 0 {name=l60 sig_type=std_logic lab=clkb}
N 2420 -50 2460 -50 {lab=vss}
C {lab_pin.sym} 2460 -50 0 1 {name=l61 sig_type=std_logic lab=vss}
N 2420 -180 2420 -210 {lab=mb}
C {lab_pin.sym} 2420 -210 0 1 {name=l62 sig_type=std_logic lab=mb}
N 2420 -20 2420 10 {lab=vss}
C {lab_pin.sym} 2420 10 0 1 {name=l63 sig_type=std_logic lab=vss}
T {as M11} 2470 -170 0 0 0.15 0.15 {}
T {set and clear act here and, with clk_l held high while en is low, reach q and qb through the slave} 800 300 0 0 0.15 0.15 {}
P 4 5 3020 -400 4900 -400 4900 620 3020 620 3020 -400 {dash=8}
T {slave latch, driven while clk_l is high} 3040 -380 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3140 -250 0 0 {name=M19 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3120 -250 3080 -250 {lab=mb}
C {lab_pin.sym} 3080 -250 0 0 {name=l64 sig_type=std_logic lab=mb}
N 3160 -250 3200 -250 {lab=vddd}
C {lab_pin.sym} 3200 -250 0 1 {name=l65 sig_type=std_logic lab=vddd}
N 3160 -220 3160 -180 {lab=q_up}
C {lab_wire.sym} 3160 -200 0 1 {name=l66 sig_type=std_logic lab=q_up}
C {sg13g2_pr/sg13_lv_pmos.sym} 3140 -150 0 0 {name=M20 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3120 -150 3080 -150 {lab=clkb}
C {lab_pin.sym} 3080 -150 0 0 {name=l67 sig_type=std_logic lab=clkb}
N 3160 -150 3200 -150 {lab=vddd}
C {lab_pin.sym} 3200 -150 0 1 {name=l68 sig_type=std_logic lab=vddd}
N 3160 -120 3160 -80 {lab=q}
C {lab_wire.sym} 3160 -100 0 1 {name=l69 sig_type=std_logic lab=q}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 -50 0 0 {name=M21 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3120 -50 3080 -50 {lab=mb}
C {lab_pin.sym} 3080 -50 0 0 {name=l70 sig_type=std_logic lab=mb}
N 3160 -50 3200 -50 {lab=vss}
C {lab_pin.sym} 3200 -50 0 1 {name=l71 sig_type=std_logic lab=vss}
N 3160 -280 3160 -310 {lab=vddd}
C {lab_pin.sym} 3160 -310 0 1 {name=l72 sig_type=std_logic lab=vddd}
N 3160 -20 3160 10 {lab=tail}
C {lab_pin.sym} 3160 10 0 1 {name=l73 sig_type=std_logic lab=tail}
T {both edges of q and qb driven
without a fight} 3210 -270 0 0 0.15 0.15 {}
T {wide: the falling side
starts the turn-on line's
rise, which sets the crossing} 3210 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3540 50 0 0 {name=M22 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3520 50 3480 50 {lab=clk_s}
C {lab_pin.sym} 3480 50 0 0 {name=l74 sig_type=std_logic lab=clk_s}
N 3560 50 3600 50 {lab=vss}
C {lab_pin.sym} 3600 50 0 1 {name=l75 sig_type=std_logic lab=vss}
N 3560 20 3560 -10 {lab=tail}
C {lab_pin.sym} 3560 -10 0 1 {name=l76 sig_type=std_logic lab=tail}
N 3560 80 3560 110 {lab=vss}
C {lab_pin.sym} 3560 110 0 1 {name=l77 sig_type=std_logic lab=vss}
T {one clock device for both sides,
so its mismatch moves turn-on
and turn-off alike} 3610 30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3940 -250 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3920 -250 3880 -250 {lab=qb}
C {lab_pin.sym} 3880 -250 0 0 {name=l78 sig_type=std_logic lab=qb}
N 3960 -250 4000 -250 {lab=vddd}
C {lab_pin.sym} 4000 -250 0 1 {name=l79 sig_type=std_logic lab=vddd}
N 3960 -220 3960 -180 {lab=q_keep_up}
C {lab_wire.sym} 3960 -200 0 1 {name=l80 sig_type=std_logic lab=q_keep_up}
C {sg13g2_pr/sg13_lv_pmos.sym} 3940 -150 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3920 -150 3880 -150 {lab=clk_s}
C {lab_pin.sym} 3880 -150 0 0 {name=l81 sig_type=std_logic lab=clk_s}
N 3960 -150 4000 -150 {lab=vddd}
C {lab_pin.sym} 4000 -150 0 1 {name=l82 sig_type=std_logic lab=vddd}
N 3960 -120 3960 -80 {lab=q}
C {lab_wire.sym} 3960 -100 0 1 {name=l83 sig_type=std_logic lab=q}
C {sg13g2_pr/sg13_lv_nmos.sym} 3940 -50 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3920 -50 3880 -50 {lab=clkb}
C {lab_pin.sym} 3880 -50 0 0 {name=l84 sig_type=std_logic lab=clkb}
N 3960 -50 4000 -50 {lab=vss}
C {lab_pin.sym} 4000 -50 0 1 {name=l85 sig_type=std_logic lab=vss}
N 3960 -20 3960 20 {lab=q_keep_down}
C {lab_wire.sym} 3960 0 0 1 {name=l86 sig_type=std_logic lab=q_keep_down}
C {sg13g2_pr/sg13_lv_nmos.sym} 3940 50 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3920 50 3880 50 {lab=qb}
C {lab_pin.sym} 3880 50 0 0 {name=l87 sig_type=std_logic lab=qb}
N 3960 50 4000 50 {lab=vss}
C {lab_pin.sym} 4000 50 0 1 {name=l88 sig_type=std_logic lab=vss}
N 3960 -280 3960 -310 {lab=vddd}
C {lab_pin.sym} 3960 -310 0 1 {name=l89 sig_type=std_logic lab=vddd}
N 3960 80 3960 110 {lab=vss}
C {lab_pin.sym} 3960 110 0 1 {name=l90 sig_type=std_logic lab=vss}
T {minimum: holds q while clk_l
is low; its clocks turn it off
as the slave's turn on} 4010 -270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4340 -250 0 0 {name=M27 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4320 -250 4280 -250 {lab=m}
C {lab_pin.sym} 4280 -250 0 0 {name=l91 sig_type=std_logic lab=m}
N 4360 -250 4400 -250 {lab=vddd}
C {lab_pin.sym} 4400 -250 0 1 {name=l92 sig_type=std_logic lab=vddd}
N 4360 -220 4360 -180 {lab=qb_up}
C {lab_wire.sym} 4360 -200 0 1 {name=l93 sig_type=std_logic lab=qb_up}
C {sg13g2_pr/sg13_lv_pmos.sym} 4340 -150 0 0 {name=M28 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4320 -150 4280 -150 {lab=clkb}
C {lab_pin.sym} 4280 -150 0 0 {name=l94 sig_type=std_logic lab=clkb}
N 4360 -150 4400 -150 {lab=vddd}
C {lab_pin.sym} 4400 -150 0 1 {name=l95 sig_type=std_logic lab=vddd}
N 4360 -120 4360 -80 {lab=qb}
C {lab_wire.sym} 4360 -100 0 1 {name=l96 sig_type=std_logic lab=qb}
C {sg13g2_pr/sg13_lv_nmos.sym} 4340 -50 0 0 {name=M29 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4320 -50 4280 -50 {lab=m}
C {lab_pin.sym} 4280 -50 0 0 {name=l97 sig_type=std_logic lab=m}
N 4360 -50 4400 -50 {lab=vss}
C {lab_pin.sym} 4400 -50 0 1 {name=l98 sig_type=std_logic lab=vss}
N 4360 -280 4360 -310 {lab=vddd}
C {lab_pin.sym} 4360 -310 0 1 {name=l99 sig_type=std_logic lab=vddd}
N 4360 -20 4360 10 {lab=tail}
C {lab_pin.sym} 4360 10 0 1 {name=l100 sig_type=std_logic lab=tail}
T {as M19} 4410 -270 0 0 0.15 0.15 {}
T {as M21} 4410 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4640 -250 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4620 -250 4580 -250 {lab=q}
C {lab_pin.sym} 4580 -250 0 0 {name=l101 sig_type=std_logic lab=q}
N 4660 -250 4700 -250 {lab=vddd}
C {lab_pin.sym} 4700 -250 0 1 {name=l102 sig_type=std_logic lab=vddd}
N 4660 -220 4660 -180 {lab=qb_keep_up}
C {lab_wire.sym} 4660 -200 0 1 {name=l103 sig_type=std_logic lab=qb_keep_up}
C {sg13g2_pr/sg13_lv_pmos.sym} 4640 -150 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4620 -150 4580 -150 {lab=clk_s}
C {lab_pin.sym} 4580 -150 0 0 {name=l104 sig_type=std_logic lab=clk_s}
N 4660 -150 4700 -150 {lab=vddd}
C {lab_pin.sym} 4700 -150 0 1 {name=l105 sig_type=std_logic lab=vddd}
N 4660 -120 4660 -80 {lab=qb}
C {lab_wire.sym} 4660 -100 0 1 {name=l106 sig_type=std_logic lab=qb}
C {sg13g2_pr/sg13_lv_nmos.sym} 4640 -50 0 0 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4620 -50 4580 -50 {lab=clkb}
C {lab_pin.sym} 4580 -50 0 0 {name=l107 sig_type=std_logic lab=clkb}
N 4660 -50 4700 -50 {lab=vss}
C {lab_pin.sym} 4700 -50 0 1 {name=l108 sig_type=std_logic lab=vss}
N 4660 -20 4660 20 {lab=qb_keep_down}
C {lab_wire.sym} 4660 0 0 1 {name=l109 sig_type=std_logic lab=qb_keep_down}
C {sg13g2_pr/sg13_lv_nmos.sym} 4640 50 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4620 50 4580 50 {lab=q}
C {lab_pin.sym} 4580 50 0 0 {name=l110 sig_type=std_logic lab=q}
N 4660 50 4700 50 {lab=vss}
C {lab_pin.sym} 4700 50 0 1 {name=l111 sig_type=std_logic lab=vss}
N 4660 -280 4660 -310 {lab=vddd}
C {lab_pin.sym} 4660 -310 0 1 {name=l112 sig_type=std_logic lab=vddd}
N 4660 80 4660 110 {lab=vss}
C {lab_pin.sym} 4660 110 0 1 {name=l113 sig_type=std_logic lab=vss}
T {as M23} 4710 -270 0 0 0.15 0.15 {}
T {q and qb switch together from one clock edge, and the gp and gn paths are alike, so an element turns on and off after the same delay} 3040 300 0 0 0.15 0.15 {}
P 4 5 4920 -400 5700 -400 5700 620 4920 620 4920 -400 {dash=8}
T {gate line buffers} 4940 -380 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5040 -250 0 0 {name=M34 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 5020 -250 4980 -250 {lab=qb}
C {lab_pin.sym} 4980 -250 0 0 {name=l114 sig_type=std_logic lab=qb}
N 5060 -250 5100 -250 {lab=vddd}
C {lab_pin.sym} 5100 -250 0 1 {name=l115 sig_type=std_logic lab=vddd}
N 5060 -220 5060 -180 {lab=gp_mid}
C {lab_wire.sym} 5060 -200 0 1 {name=l116 sig_type=std_logic lab=gp_mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 5040 -150 0 0 {name=M35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5020 -150 4980 -150 {lab=qb}
C {lab_pin.sym} 4980 -150 0 0 {name=l117 sig_type=std_logic lab=qb}
N 5060 -150 5100 -150 {lab=vss}
C {lab_pin.sym} 5100 -150 0 1 {name=l118 sig_type=std_logic lab=vss}
N 5060 -280 5060 -310 {lab=vddd}
C {lab_pin.sym} 5060 -310 0 1 {name=l119 sig_type=std_logic lab=vddd}
N 5060 -120 5060 -90 {lab=vss}
C {lab_pin.sym} 5060 -90 0 1 {name=l120 sig_type=std_logic lab=vss}
T {wide for the early edge,
whose threshold mismatch
is timing mismatch} 5110 -270 0 0 0.15 0.15 {}
T {late edge, narrow} 5110 -170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5440 -250 0 0 {name=M36 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 5420 -250 5380 -250 {lab=gp_mid}
C {lab_pin.sym} 5380 -250 0 0 {name=l121 sig_type=std_logic lab=gp_mid}
N 5460 -250 5500 -250 {lab=vddd}
C {lab_pin.sym} 5500 -250 0 1 {name=l122 sig_type=std_logic lab=vddd}
N 5460 -220 5460 -180 {lab=gp_drive}
C {lab_wire.sym} 5460 -200 0 1 {name=l123 sig_type=std_logic lab=gp_drive}
C {sg13g2_pr/sg13_lv_nmos.sym} 5440 -150 0 0 {name=M37 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5420 -150 5380 -150 {lab=gp_mid}
C {lab_pin.sym} 5380 -150 0 0 {name=l124 sig_type=std_logic lab=gp_mid}
N 5460 -150 5500 -150 {lab=vss}
C {lab_pin.sym} 5500 -150 0 1 {name=l125 sig_type=std_logic lab=vss}
N 5460 -280 5460 -310 {lab=vddd}
C {lab_pin.sym} 5460 -310 0 1 {name=l126 sig_type=std_logic lab=vddd}
N 5460 -120 5460 -90 {lab=vss}
C {lab_pin.sym} 5460 -90 0 1 {name=l127 sig_type=std_logic lab=vss}
T {drives the 7 um of
output stage gates} 5510 -270 0 0 0.15 0.15 {}
T {as wide as the pmos:
it starts the turn-on
line's pull-up} 5510 -170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5040 210 0 0 {name=M38 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 5020 210 4980 210 {lab=q}
C {lab_pin.sym} 4980 210 0 0 {name=l128 sig_type=std_logic lab=q}
N 5060 210 5100 210 {lab=vddd}
C {lab_pin.sym} 5100 210 0 1 {name=l129 sig_type=std_logic lab=vddd}
N 5060 240 5060 280 {lab=gn_mid}
C {lab_wire.sym} 5060 260 0 1 {name=l130 sig_type=std_logic lab=gn_mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 5040 310 0 0 {name=M39 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5020 310 4980 310 {lab=q}
C {lab_pin.sym} 4980 310 0 0 {name=l131 sig_type=std_logic lab=q}
N 5060 310 5100 310 {lab=vss}
C {lab_pin.sym} 5100 310 0 1 {name=l132 sig_type=std_logic lab=vss}
N 5060 180 5060 150 {lab=vddd}
C {lab_pin.sym} 5060 150 0 1 {name=l133 sig_type=std_logic lab=vddd}
N 5060 340 5060 370 {lab=vss}
C {lab_pin.sym} 5060 370 0 1 {name=l134 sig_type=std_logic lab=vss}
T {as M34} 5110 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5440 210 0 0 {name=M40 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 5420 210 5380 210 {lab=gn_mid}
C {lab_pin.sym} 5380 210 0 0 {name=l135 sig_type=std_logic lab=gn_mid}
N 5460 210 5500 210 {lab=vddd}
C {lab_pin.sym} 5500 210 0 1 {name=l136 sig_type=std_logic lab=vddd}
N 5460 240 5460 280 {lab=gn_drive}
C {lab_wire.sym} 5460 260 0 1 {name=l137 sig_type=std_logic lab=gn_drive}
C {sg13g2_pr/sg13_lv_nmos.sym} 5440 310 0 0 {name=M41 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5420 310 5380 310 {lab=gn_mid}
C {lab_pin.sym} 5380 310 0 0 {name=l138 sig_type=std_logic lab=gn_mid}
N 5460 310 5500 310 {lab=vss}
C {lab_pin.sym} 5500 310 0 1 {name=l139 sig_type=std_logic lab=vss}
N 5460 180 5460 150 {lab=vddd}
C {lab_pin.sym} 5460 150 0 1 {name=l140 sig_type=std_logic lab=vddd}
N 5460 340 5460 370 {lab=vss}
C {lab_pin.sym} 5460 370 0 1 {name=l141 sig_type=std_logic lab=vss}
T {as M36} 5510 190 0 0 0.15 0.15 {}
P 4 5 5720 -400 6700 -400 6700 620 5720 620 5720 -400 {dash=8}
T {high-crossing output stages} 5740 -380 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5840 -250 0 0 {name=M42 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 5820 -250 5780 -250 {lab=gp_drive}
C {lab_pin.sym} 5780 -250 0 0 {name=l142 sig_type=std_logic lab=gp_drive}
N 5860 -250 5900 -250 {lab=vddd}
C {lab_pin.sym} 5900 -250 0 1 {name=l143 sig_type=std_logic lab=vddd}
N 5860 -220 5860 -180 {lab=gp}
C {lab_wire.sym} 5860 -200 0 1 {name=l144 sig_type=std_logic lab=gp}
C {sg13g2_pr/sg13_lv_nmos.sym} 5840 -150 0 0 {name=M43 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5820 -150 5780 -150 {lab=gp_drive}
C {lab_pin.sym} 5780 -150 0 0 {name=l145 sig_type=std_logic lab=gp_drive}
N 5860 -150 5900 -150 {lab=vss}
C {lab_pin.sym} 5900 -150 0 1 {name=l146 sig_type=std_logic lab=vss}
N 5860 -280 5860 -310 {lab=vddd}
C {lab_pin.sym} 5860 -310 0 1 {name=l147 sig_type=std_logic lab=vddd}
N 5860 -120 5860 -90 {lab=vlow}
C {lab_pin.sym} 5860 -90 0 1 {name=l148 sig_type=std_logic lab=vlow}
T {fast pull-up to vddd: a
16-gate line rises in
about 0.1 ns} 5910 -270 0 0 0.15 0.15 {}
T {slow pull-down to vlow,
so the lines cross high} 5910 -170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6300 -150 0 0 {name=M44 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 6280 -150 6240 -150 {lab=gn_drive}
C {lab_pin.sym} 6240 -150 0 0 {name=l149 sig_type=std_logic lab=gn_drive}
N 6320 -150 6360 -150 {lab=vddd}
C {lab_pin.sym} 6360 -150 0 1 {name=l150 sig_type=std_logic lab=vddd}
N 6320 -180 6320 -210 {lab=gp}
C {lab_pin.sym} 6320 -210 0 1 {name=l151 sig_type=std_logic lab=gp}
N 6320 -120 6320 -90 {lab=vlow}
C {lab_pin.sym} 6320 -90 0 1 {name=l152 sig_type=std_logic lab=vlow}
T {pmos half of the pull-down,
taking the first part of the
fall from the other path's
early edge; the lines cross
near 1.07 V at tt} 6370 -170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5840 210 0 0 {name=M45 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 5820 210 5780 210 {lab=gn_drive}
C {lab_pin.sym} 5780 210 0 0 {name=l153 sig_type=std_logic lab=gn_drive}
N 5860 210 5900 210 {lab=vddd}
C {lab_pin.sym} 5900 210 0 1 {name=l154 sig_type=std_logic lab=vddd}
N 5860 240 5860 280 {lab=gn}
C {lab_wire.sym} 5860 260 0 1 {name=l155 sig_type=std_logic lab=gn}
C {sg13g2_pr/sg13_lv_nmos.sym} 5840 310 0 0 {name=M46 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5820 310 5780 310 {lab=gn_drive}
C {lab_pin.sym} 5780 310 0 0 {name=l156 sig_type=std_logic lab=gn_drive}
N 5860 310 5900 310 {lab=vss}
C {lab_pin.sym} 5900 310 0 1 {name=l157 sig_type=std_logic lab=vss}
N 5860 180 5860 150 {lab=vddd}
C {lab_pin.sym} 5860 150 0 1 {name=l158 sig_type=std_logic lab=vddd}
N 5860 340 5860 370 {lab=vlow}
C {lab_pin.sym} 5860 370 0 1 {name=l159 sig_type=std_logic lab=vlow}
T {as M42} 5910 190 0 0 0.15 0.15 {}
T {as M43} 5910 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6300 310 0 0 {name=M47 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 6280 310 6240 310 {lab=gp_drive}
C {lab_pin.sym} 6240 310 0 0 {name=l160 sig_type=std_logic lab=gp_drive}
N 6320 310 6360 310 {lab=vddd}
C {lab_pin.sym} 6360 310 0 1 {name=l161 sig_type=std_logic lab=vddd}
N 6320 280 6320 250 {lab=gn}
C {lab_pin.sym} 6320 250 0 1 {name=l162 sig_type=std_logic lab=gn}
N 6320 340 6320 370 {lab=vlow}
C {lab_pin.sym} 6320 370 0 1 {name=l163 sig_type=std_logic lab=vlow}
T {as M44} 6370 290 0 0 0.15 0.15 {}
