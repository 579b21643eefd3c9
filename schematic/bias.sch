v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {input switch, PMOS half: the pin
sits near 0.8 V, too high for the
NMOS half alone} -560 -770 0 0 0.15 0.15 {}
T {input switch, NMOS half: open
while disabled, so the source's
1 Mohm draws nothing} -560 -470 0 0 0.15 0.15 {}
T {2.5 kohm: iref across it sets
the reference cascodes' gate, which
puts the reference unit, and through
the vcn replica every unit, 50 mV or
more above saturation at the corners
and at ff, 1.08 V, 85 C} -40 -790 0 0 0.15 0.15 {}
T {reference cascode,
13 unit cascodes} -250 -500 0 0 0.15 0.15 {}
T {13 units: 100 uA in; the copies
read 2 % high, so 2.0 mA at tt} -250 -340 0 0 0.15 0.15 {}
T {cascode, as for
the mirror copy} 610 -500 0 0 0.15 0.15 {}
T {4 units, 31.4 uA
for the vlow clamp} 610 -340 0 0 0.15 0.15 {}
T {cascode: holds the copy at
the reference Vds, else the
mirror ratio is 7 % high} 970 -500 0 0 0.15 0.15 {}
T {8 units, 62.7 uA
into the PMOS mirror} 970 -340 0 0 0.15 0.15 {}
T {mirror input: L = 1 um, because
with 0.5 um the 8x copy read
4 % high at ff_hot} 880 -890 0 0 0.15 0.15 {}
T {power-down:
cuts the mirror} 1100 -700 0 0 0.15 0.15 {}
T {8x: 0.5 mA drives the gate line,
so it settles before fast drops} 1360 -890 0 0 0.15 0.15 {}
T {drive cascode, 64 unit
cascodes, on vcnr, which
is up within 20 ns of en} 1520 -490 0 0 0.15 0.15 {}
T {64 units at the unit's
current density, so vbnd
equals the units' gate
voltage} 1070 -270 0 0 0.15 0.15 {}
T {4x: 250 uA charges the cascode
line within 40 ns at ss_cold} 1840 -890 0 0 0.15 0.15 {}
T {vcn replica of vcnr: 32 units
at the unit's density under R4, R2
scaled by 100/250 and 5 % longer,
which lifts the units' Vds by 10 mV
for the source's margin at
ff, 1.08 V, 85 C} 1860 -420 0 0 0.15 0.15 {}
T {62 kohm and C3 filter vcn near
0.6 MHz, because iref ripple
mirrored onto vcnd reached the
output through the cascodes} 2370 -540 0 0 0.15 0.15 {}
T {vcn bypass while fast
is high, PMOS half,
well on vcnd} 1930 -350 0 0 0.15 0.15 {}
T {NMOS half, which carries
the start while vcn is low} 1930 -250 0 0 0.15 0.15 {}
T {C3, 2 pF: with 5 pF, vcn was
still rising when fast fell at
ss_cold, and the units' gate
charge carried it onto vbn} 2620 -420 0 0 0.15 0.15 {}
T {bypass while fast is high: 36 um,
because the clamped gate leaves M16
only 0.05 V over its threshold at
ss_cold} 3050 -860 0 0 0.15 0.15 {}
T {PMOS half, well on vbnd to keep
the supply ripple off vbn; 40 um
matches M16's overlap} 3050 -720 0 0 0.15 0.15 {}
T {13 kohm with about 28 pF on vbn: pole
near 0.45 MHz; the units' 6 nA of gate
leakage at ff_hot drops 0.07 mV} 3050 -630 0 0 0.15 0.15 {}
T {hold capacitor,
4 pF} 3180 -490 0 0 0.15 0.15 {}
T {power-down pulls: the two on the filtered lines
are long, to keep their leakage at 85 C off
vbn and vcn} 2400 50 0 0 0.15 0.15 {}
T {enable inverter
on vdda} 4030 -710 0 0 0.15 0.15 {}
T {restores en at vdda
level for M22, which
leaked with en at vddd
0.24 V below vdda} 4350 -710 0 0 0.15 0.15 {}
T {fast inverter on vddd: on
vdda it put the whole
supply ripple on the
bypass gates beside
vbn and vcn} 4910 -710 0 0 0.15 0.15 {}
T {reference} -580 -960 0 0 0.4 0.4 {}
T {PMOS mirror} 800 -960 0 0 0.4 0.4 {}
T {vbn branch and filter} 1280 -960 0 0 0.4 0.4 {}
T {vcn branch and filter} 1760 -960 0 0 0.4 0.4 {}
T {bypass} 2800 -960 0 0 0.4 0.4 {}
T {bypass} 2120 -60 0 0 0.4 0.4 {}
T {power-down} 2400 0 0 0 0.4 0.4 {}
T {enable and fast logic} 3760 -860 0 0 0.4 0.4 {}
T {source on vbnd, so it has
no drain voltage while
enabled and its 4 nA at
ff_hot stays off R1} 3330 -280 0 0 0.15 0.15 {}
T {bypass gate drive} 5200 -960 0 0 0.4 0.4 {}
T {8 uA from vddd, mirrored
from ivlow, so it stops
while en is low} 5440 -900 0 0 0.15 0.15 {}
T {clamp: a 1 um short NMOS like
M16 over a PMOS diode, 0.12 V
over M16's threshold at tt and
ff_hot; at ss_cold it asks for
more than vddd and sits 20 mV
below it} 5440 -590 0 0 0.15 0.15 {}
T {both bypass gates swing from 0 to the clamp, so M16's and
M17's overlap charges match at every corner and M16's
channel charge stays as small as at ss_cold: with the gates
on fast and fastb, vbn stepped -0.32 mV at ff_hot when fast
fell} 5480 -320 0 0 0.15 0.15 {}
N -350 -660 -380 -660 {lab=iref}
N -380 -660 -380 -520 {lab=iref}
N -380 -520 -350 -520 {lab=iref}
N -290 -660 -260 -660 {lab=vcnr}
N -260 -660 -260 -520 {lab=vcnr}
N -260 -520 -290 -520 {lab=vcnr}
N -320 -660 -320 -820 {lab=vdda}
N -320 -520 -320 -120 {lab=vss}
N -560 -620 -380 -620 {lab=iref}
N -260 -620 1260 -620 {lab=vcnr}
N -140 -620 -140 -700 {lab=vcnr}
N -80 -700 0 -700 {lab=vbnr}
N 0 -700 0 -510 {lab=vbnr}
N -60 -620 -60 -480 {lab=vcnr}
N -60 -480 -40 -480 {lab=vcnr}
N 0 -530 140 -530 {lab=vbnr}
N 140 -530 140 -320 {lab=vbnr}
N 140 -320 40 -320 {lab=vbnr}
N 0 -450 0 -350 {lab=nref}
N 0 -480 80 -480 {lab=vss}
N 0 -290 0 -120 {lab=vss}
N 0 -320 -90 -320 {lab=vss}
N -90 -320 -90 -120 {lab=vss}
N 260 -350 260 -400 {lab=vbnr}
N 260 -290 260 -120 {lab=vss}
N 260 -320 330 -320 {lab=vss}
N 330 -320 330 -120 {lab=vss}
N 140 -400 800 -400 {lab=vbnr}
N 500 -450 500 -350 {lab=n9}
N 500 -290 500 -120 {lab=vss}
N 500 -480 590 -480 {lab=vss}
N 590 -480 590 -120 {lab=vss}
N 500 -320 590 -320 {lab=vss}
N 420 -620 420 -480 {lab=vcnr}
N 420 -480 460 -480 {lab=vcnr}
N 440 -400 440 -320 {lab=vbnr}
N 440 -320 460 -320 {lab=vbnr}
N 500 -510 500 -560 {lab=ivlow}
N 860 -770 860 -820 {lab=vdda}
N 860 -740 950 -740 {lab=vdda}
N 950 -740 950 -820 {lab=vdda}
N 820 -740 800 -740 {lab=pgate}
N 800 -740 800 -670 {lab=pgate}
N 860 -450 860 -350 {lab=n8}
N 860 -290 860 -120 {lab=vss}
N 860 -480 950 -480 {lab=vss}
N 950 -480 950 -120 {lab=vss}
N 860 -320 950 -320 {lab=vss}
N 780 -620 780 -480 {lab=vcnr}
N 780 -480 820 -480 {lab=vcnr}
N 800 -400 800 -320 {lab=vbnr}
N 800 -320 820 -320 {lab=vbnr}
N 860 -710 860 -670 {lab=pgate}
N 860 -670 860 -510 {lab=pgate}
N 1080 -770 1080 -820 {lab=vdda}
N 1080 -740 1170 -740 {lab=vdda}
N 1170 -740 1170 -820 {lab=vdda}
N 1080 -710 1080 -670 {lab=pgate}
N 800 -670 1760 -670 {lab=pgate}
N 1340 -770 1340 -820 {lab=vdda}
N 1340 -740 1430 -740 {lab=vdda}
N 1430 -740 1430 -820 {lab=vdda}
N 1300 -740 1280 -740 {lab=pgate}
N 1280 -740 1280 -670 {lab=pgate}
N 1340 -710 1340 -510 {lab=vbnd}
N 1340 -450 1340 -350 {lab=ndrive}
N 1260 -620 1260 -480 {lab=vcnr}
N 1260 -480 1300 -480 {lab=vcnr}
N 1340 -480 1430 -480 {lab=vss}
N 1340 -290 1340 -120 {lab=vss}
N 1340 -320 1250 -320 {lab=vss}
N 1250 -320 1250 -120 {lab=vss}
N 1340 -560 1500 -560 {lab=vbnd}
N 1500 -560 1500 -320 {lab=vbnd}
N 1500 -320 1380 -320 {lab=vbnd}
N 1600 -350 1600 -560 {lab=vbnd}
N 1600 -290 1600 -120 {lab=vss}
N 1600 -320 1670 -320 {lab=vss}
N 1670 -320 1670 -120 {lab=vss}
N 1820 -770 1820 -820 {lab=vdda}
N 1820 -740 1910 -740 {lab=vdda}
N 1910 -740 1910 -820 {lab=vdda}
N 1780 -740 1760 -740 {lab=pgate}
N 1760 -740 1760 -670 {lab=pgate}
N 1820 -710 1820 -440 {lab=vcnd}
N 1820 -440 1820 -430 {lab=vcnd}
N 1820 -370 1820 -350 {lab=vcnb}
N 1780 -320 1740 -320 {lab=vcnb}
N 1740 -320 1740 -360 {lab=vcnb}
N 1740 -360 1820 -360 {lab=vcnb}
N 1820 -290 1820 -120 {lab=vss}
N 1820 -320 1910 -320 {lab=vss}
N 1910 -320 1910 -120 {lab=vss}
N 1820 -440 2140 -440 {lab=vcnd}
N 2140 -440 2210 -440 {lab=vcnd}
N 2210 -340 2140 -340 {lab=vcnd}
N 2270 -340 2340 -340 {lab=vcn}
N 2210 -200 2140 -200 {lab=vcnd}
N 2140 -200 2140 -440 {lab=vcnd}
N 2270 -200 2340 -200 {lab=vcn}
N 2340 -200 2340 -440 {lab=vcn}
N 2240 -340 2240 -380 {lab=vcnd}
N 2240 -380 2140 -380 {lab=vcnd}
N 2240 -200 2240 -120 {lab=vss}
N 2270 -440 2700 -440 {lab=vcn}
N 2420 -380 2420 -120 {lab=vss}
N 2560 -350 2560 -440 {lab=vcn}
N 2560 -290 2560 -120 {lab=vss}
N 2560 -320 2630 -320 {lab=vss}
N 2630 -320 2630 -120 {lab=vss}
N 1500 -560 2820 -560 {lab=vbnd}
N 2820 -560 2890 -560 {lab=vbnd}
N 2890 -800 2820 -800 {lab=vbnd}
N 2820 -800 2820 -560 {lab=vbnd}
N 2950 -800 3020 -800 {lab=vbn}
N 3020 -800 3020 -560 {lab=vbn}
N 2890 -660 2820 -660 {lab=vbnd}
N 2950 -660 3020 -660 {lab=vbn}
N 2920 -800 2920 -900 {lab=vss}
N 2920 -660 2920 -620 {lab=vbnd}
N 2920 -620 2820 -620 {lab=vbnd}
N 2950 -560 3440 -560 {lab=vbn}
N 3160 -500 3160 -120 {lab=vss}
N 3300 -350 3300 -560 {lab=vbn}
N 3300 -290 3300 -230 {lab=vbnd}
N 3300 -320 3370 -320 {lab=vss}
N 3370 -320 3370 -120 {lab=vss}
N -560 -120 2630 -120 {lab=vss}
N 3160 -120 3370 -120 {lab=vss}
N -560 -820 -320 -820 {lab=vdda}
N 860 -820 1910 -820 {lab=vdda}
N 3920 -710 3920 -760 {lab=vdda}
N 3920 -650 3920 -490 {lab=enb}
N 3920 -430 3920 -360 {lab=vss}
N 3920 -680 4010 -680 {lab=vdda}
N 4010 -680 4010 -760 {lab=vdda}
N 3920 -460 4010 -460 {lab=vss}
N 4010 -460 4010 -360 {lab=vss}
N 3880 -680 3860 -680 {lab=en}
N 3860 -680 3860 -460 {lab=en}
N 3860 -460 3880 -460 {lab=en}
N 4240 -710 4240 -760 {lab=vdda}
N 4240 -650 4240 -490 {lab=en_a}
N 4240 -430 4240 -360 {lab=vss}
N 4240 -680 4330 -680 {lab=vdda}
N 4330 -680 4330 -760 {lab=vdda}
N 4240 -460 4330 -460 {lab=vss}
N 4330 -460 4330 -360 {lab=vss}
N 4200 -680 4180 -680 {lab=enb}
N 4180 -680 4180 -460 {lab=enb}
N 4180 -460 4200 -460 {lab=enb}
N 4800 -710 4800 -760 {lab=vddd}
N 4800 -650 4800 -490 {lab=fastb}
N 4800 -430 4800 -360 {lab=vss}
N 4800 -680 4890 -680 {lab=vddd}
N 4890 -680 4890 -760 {lab=vddd}
N 4800 -460 4890 -460 {lab=vss}
N 4890 -460 4890 -360 {lab=vss}
N 4760 -680 4740 -680 {lab=fast}
N 4740 -680 4740 -460 {lab=fast}
N 4740 -460 4760 -460 {lab=fast}
N 3780 -620 3860 -620 {lab=en}
N 3920 -620 4180 -620 {lab=enb}
N 4240 -620 4420 -620 {lab=en_a}
N 4660 -620 4740 -620 {lab=fast}
N 4800 -620 5000 -620 {lab=fastb}
N 3920 -760 4330 -760 {lab=vdda}
N 4800 -760 5000 -760 {lab=vddd}
N 3920 -360 4890 -360 {lab=vss}
N 5260 -900 5410 -900 {lab=vddd}
N 5320 -860 5320 -900 {lab=vddd}
N 5320 -830 5410 -830 {lab=vddd}
N 5410 -830 5410 -900 {lab=vddd}
N 5280 -830 5260 -830 {lab=ivlow}
N 5320 -800 5320 -760 {lab=clamp}
N 5320 -760 5320 -620 {lab=clamp}
N 5320 -620 5320 -590 {lab=clamp}
N 5280 -560 5260 -560 {lab=clamp}
N 5260 -560 5260 -620 {lab=clamp}
N 5260 -620 5320 -620 {lab=clamp}
N 5320 -530 5320 -520 {lab=clamp_mid}
N 5320 -520 5320 -500 {lab=clamp_mid}
N 5320 -470 5360 -470 {lab=clamp_mid}
N 5360 -470 5360 -520 {lab=clamp_mid}
N 5360 -520 5320 -520 {lab=clamp_mid}
N 5280 -470 5260 -470 {lab=vss}
N 5260 -470 5260 -420 {lab=vss}
N 5320 -440 5320 -420 {lab=vss}
N 5260 -420 5320 -420 {lab=vss}
N 5320 -420 5320 -360 {lab=vss}
N 5320 -560 5410 -560 {lab=vss}
N 5410 -560 5410 -360 {lab=vss}
N 5320 -760 5820 -760 {lab=clamp}
N 5820 -760 5910 -760 {lab=clamp}
N 5910 -760 6320 -760 {lab=clamp}
N 6320 -760 6410 -760 {lab=clamp}
N 5820 -710 5820 -760 {lab=clamp}
N 5820 -680 5910 -680 {lab=clamp}
N 5910 -680 5910 -760 {lab=clamp}
N 5780 -680 5760 -680 {lab=fastb}
N 5760 -680 5760 -620 {lab=fastb}
N 5760 -620 5760 -460 {lab=fastb}
N 5760 -460 5780 -460 {lab=fastb}
N 5680 -620 5760 -620 {lab=fastb}
N 5820 -650 5820 -620 {lab=bypass_n}
N 5820 -620 5820 -490 {lab=bypass_n}
N 5820 -620 5980 -620 {lab=bypass_n}
N 5820 -430 5820 -360 {lab=vss}
N 5820 -460 5910 -460 {lab=vss}
N 5910 -460 5910 -360 {lab=vss}
N 6320 -710 6320 -760 {lab=clamp}
N 6320 -680 6410 -680 {lab=clamp}
N 6410 -680 6410 -760 {lab=clamp}
N 6280 -680 6260 -680 {lab=fast}
N 6260 -680 6260 -620 {lab=fast}
N 6260 -620 6260 -460 {lab=fast}
N 6260 -460 6280 -460 {lab=fast}
N 6180 -620 6260 -620 {lab=fast}
N 6320 -650 6320 -620 {lab=bypass_p}
N 6320 -620 6320 -490 {lab=bypass_p}
N 6320 -620 6480 -620 {lab=bypass_p}
N 6320 -430 6320 -360 {lab=vss}
N 6320 -460 6410 -460 {lab=vss}
N 6410 -460 6410 -360 {lab=vss}
N 5260 -360 5320 -360 {lab=vss}
N 5320 -360 5410 -360 {lab=vss}
N 5410 -360 5820 -360 {lab=vss}
N 5820 -360 5910 -360 {lab=vss}
N 5910 -360 6320 -360 {lab=vss}
N 6320 -360 6410 -360 {lab=vss}
C {iopin.sym} -560 -820 0 1 {name=p1 lab=vdda}
C {iopin.sym} 5000 -760 0 0 {name=p2 lab=vddd}
C {iopin.sym} -560 -120 0 1 {name=p3 lab=vss}
C {iopin.sym} -560 -620 0 1 {name=p4 lab=iref}
C {ipin.sym} 3780 -620 0 0 {name=p5 lab=en}
C {ipin.sym} 4660 -620 0 0 {name=p6 lab=fast}
C {opin.sym} 3440 -560 0 0 {name=p7 lab=vbn}
C {opin.sym} 2700 -440 0 0 {name=p8 lab=vcn}
C {iopin.sym} 500 -560 3 0 {name=p9 lab=ivlow}
C {lab_pin.sym} -320 -620 0 1 {name=l1 sig_type=std_logic lab=enb}
C {lab_pin.sym} -320 -560 0 1 {name=l2 sig_type=std_logic lab=en}
C {lab_wire.sym} -220 -620 0 1 {name=l3 sig_type=std_logic lab=vcnr}
C {lab_wire.sym} 40 -530 0 1 {name=l4 sig_type=std_logic lab=vbnr}
C {lab_wire.sym} 0 -380 0 0 {name=l5 sig_type=std_logic lab=nref}
C {lab_pin.sym} 80 -480 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -320 0 0 {name=l7 sig_type=std_logic lab=enb}
C {lab_wire.sym} 500 -430 0 1 {name=l8 sig_type=std_logic lab=n9}
C {lab_wire.sym} 860 -540 0 1 {name=l9 sig_type=std_logic lab=pgate}
C {lab_wire.sym} 860 -430 0 1 {name=l10 sig_type=std_logic lab=n8}
C {lab_pin.sym} 1040 -740 0 0 {name=l11 sig_type=std_logic lab=en_a}
C {lab_wire.sym} 1340 -400 0 0 {name=l12 sig_type=std_logic lab=ndrive}
C {lab_pin.sym} 1430 -480 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1420 -560 0 1 {name=l14 sig_type=std_logic lab=vbnd}
C {lab_pin.sym} 1560 -320 0 0 {name=l15 sig_type=std_logic lab=enb}
C {lab_wire.sym} 1820 -480 0 1 {name=l16 sig_type=std_logic lab=vcnd}
C {lab_pin.sym} 2240 -300 0 1 {name=l17 sig_type=std_logic lab=fastb}
C {lab_pin.sym} 2240 -240 0 1 {name=l18 sig_type=std_logic lab=fast}
C {lab_pin.sym} 2520 -320 0 0 {name=l19 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2920 -900 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2920 -760 0 1 {name=l21 sig_type=std_logic lab=bypass_n}
C {lab_pin.sym} 2920 -700 0 1 {name=l22 sig_type=std_logic lab=bypass_p}
C {lab_pin.sym} 3260 -320 0 0 {name=l23 sig_type=std_logic lab=enb}
C {lab_wire.sym} 3160 -120 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_wire.sym} 860 -820 0 0 {name=l25 sig_type=std_logic lab=vdda}
C {lab_wire.sym} 4060 -620 0 1 {name=l26 sig_type=std_logic lab=enb}
C {lab_pin.sym} 4420 -620 0 1 {name=l27 sig_type=std_logic lab=en_a}
C {lab_pin.sym} 5000 -620 0 1 {name=l28 sig_type=std_logic lab=fastb}
C {lab_pin.sym} 3920 -760 0 0 {name=l29 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3920 -360 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -680 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 -460 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4220 -680 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4220 -460 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4780 -680 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4780 -460 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 -540 3 1 {name=M5 l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 -640 1 1 {name=M23 l=0.13u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -480 0 0 {name=M6 l=0.5u w=39u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 -320 0 1 {name=M7 l=2.35u w=39u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -320 0 0 {name=M8 l=2.35u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -480 0 0 {name=M24 l=0.5u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -320 0 0 {name=M9 l=2.35u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -480 0 0 {name=M25 l=0.5u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -740 0 0 {name=M10 l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -740 0 0 {name=M11 l=1u w=256u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -740 0 0 {name=M12 l=1u w=128u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -740 0 0 {name=M22 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 -480 0 0 {name=M13 l=0.5u w=192u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 -320 0 1 {name=M14 l=2.35u w=192u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2920 -780 3 0 {name=M16 l=0.13u w=36u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2920 -680 3 1 {name=M17 l=0.13u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -320 0 0 {name=M15 l=2.35u w=96u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -320 3 0 {name=M26 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 -220 3 1 {name=M31 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3280 -320 0 0 {name=M18 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 -320 0 0 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -320 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2540 -320 0 0 {name=M21 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -110 -700 3 0 {name=R2 w=1e-6 l=9.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2920 -560 3 1 {name=R1 w=0.5e-6 l=25e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 3160 -530 0 0 {name=C1 w=52e-6 l=52e-6 model=cap_cmim m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2240 -440 3 0 {name=R3 w=0.5e-6 l=120e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 2420 -410 0 0 {name=C3 w=36.5e-6 l=36.5e-6 model=cap_cmim m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1820 -400 0 0 {name=R4 w=2.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1740 -340 0 0 {name=l99 sig_type=std_logic lab=vcnb}
C {lab_pin.sym} 3300 -230 0 1 {name=l31 sig_type=std_logic lab=vbnd}
C {lab_pin.sym} 5260 -900 0 0 {name=l32 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 5260 -830 0 0 {name=l33 sig_type=std_logic lab=ivlow}
C {lab_pin.sym} 5260 -360 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5680 -620 0 0 {name=l35 sig_type=std_logic lab=fastb}
C {lab_pin.sym} 5980 -620 0 1 {name=l36 sig_type=std_logic lab=bypass_n}
C {lab_pin.sym} 6180 -620 0 0 {name=l37 sig_type=std_logic lab=fast}
C {lab_pin.sym} 6480 -620 0 1 {name=l38 sig_type=std_logic lab=bypass_p}
C {lab_wire.sym} 5320 -700 0 1 {name=l39 sig_type=std_logic lab=clamp}
C {lab_wire.sym} 5320 -510 0 1 {name=l40 sig_type=std_logic lab=clamp_mid}
C {sg13g2_pr/sg13_lv_pmos.sym} 5300 -830 0 0 {name=M32 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5300 -560 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5300 -470 0 0 {name=M34 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5800 -680 0 0 {name=M35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5800 -460 0 0 {name=M36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 6300 -680 0 0 {name=M37 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6300 -460 0 0 {name=M38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
