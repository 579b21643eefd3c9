* reference source: 100 uA from a kit PMOS mirror, so the pin never rises above vdda
.subckt refsource vdda pin current=100u
iset diode 0 {current}
xdiode diode diode vdda vdda sg13_lv_pmos w=80u l=4u ng=16
xout pin diode vdda vdda sg13_lv_pmos w=80u l=4u ng=16
rsource pin vdda 1meg
csource pin vdda 0.2p
.ends refsource

* output load: 50 ohm rppd to vdda and the mixer input
.subckt load vdda out
xr out vdda 0 rppd w=20e-6 l=3.58e-6 b=0
cmixer out 0 0.5p
.ends load
