iritxdac ripple: analog supply rejection at mid-scale and full scale
.include $ROOT/benches/fixture.spice
.param code=128

* 20 mV of ripple; .ac is linear, so unit magnitude gives the ratio
vdda vdda 0 dc {vdd} ac 1
vddd vddd 0 {vddd}

xref vdda iref refsource
xbias vdda 0 iref vddd 0 vbn vcn ivlow bias
xclkbuf vddd 0 0 vddd ivlow clk_l vlow clkbuf
xloadp vdda outp load
xloadn vdda outn load

* switch gates at the drivers' levels for the code
bgp0 gp0 0 v = {code} >= 16 ? v(vddd) : v(vlow)
bgn0 gn0 0 v = {code} >= 16 ? v(vlow) : v(vddd)
bgp1 gp1 0 v = {code} >= 32 ? v(vddd) : v(vlow)
bgn1 gn1 0 v = {code} >= 32 ? v(vlow) : v(vddd)
bgp2 gp2 0 v = {code} >= 48 ? v(vddd) : v(vlow)
bgn2 gn2 0 v = {code} >= 48 ? v(vlow) : v(vddd)
bgp3 gp3 0 v = {code} >= 64 ? v(vddd) : v(vlow)
bgn3 gn3 0 v = {code} >= 64 ? v(vlow) : v(vddd)
bgp4 gp4 0 v = {code} >= 80 ? v(vddd) : v(vlow)
bgn4 gn4 0 v = {code} >= 80 ? v(vlow) : v(vddd)
bgp5 gp5 0 v = {code} >= 96 ? v(vddd) : v(vlow)
bgn5 gn5 0 v = {code} >= 96 ? v(vlow) : v(vddd)
bgp6 gp6 0 v = {code} >= 112 ? v(vddd) : v(vlow)
bgn6 gn6 0 v = {code} >= 112 ? v(vlow) : v(vddd)
bgp7 gp7 0 v = {code} >= 128 ? v(vddd) : v(vlow)
bgn7 gn7 0 v = {code} >= 128 ? v(vlow) : v(vddd)
bgp8 gp8 0 v = {code} >= 144 ? v(vddd) : v(vlow)
bgn8 gn8 0 v = {code} >= 144 ? v(vlow) : v(vddd)
bgp9 gp9 0 v = {code} >= 160 ? v(vddd) : v(vlow)
bgn9 gn9 0 v = {code} >= 160 ? v(vlow) : v(vddd)
bgp10 gp10 0 v = {code} >= 176 ? v(vddd) : v(vlow)
bgn10 gn10 0 v = {code} >= 176 ? v(vlow) : v(vddd)
bgp11 gp11 0 v = {code} >= 192 ? v(vddd) : v(vlow)
bgn11 gn11 0 v = {code} >= 192 ? v(vlow) : v(vddd)
bgp12 gp12 0 v = {code} >= 208 ? v(vddd) : v(vlow)
bgn12 gn12 0 v = {code} >= 208 ? v(vlow) : v(vddd)
bgp13 gp13 0 v = {code} >= 224 ? v(vddd) : v(vlow)
bgn13 gn13 0 v = {code} >= 224 ? v(vlow) : v(vddd)
bgp14 gp14 0 v = {code} >= 240 ? v(vddd) : v(vlow)
bgn14 gn14 0 v = {code} >= 240 ? v(vlow) : v(vddd)
bgp15 gp15 0 v = floor({code} / 1) - 2 * floor({code} / 2) > 0.5 ? v(vddd) : v(vlow)
bgn15 gn15 0 v = floor({code} / 1) - 2 * floor({code} / 2) > 0.5 ? v(vlow) : v(vddd)
bgp16 gp16 0 v = floor({code} / 2) - 2 * floor({code} / 4) > 0.5 ? v(vddd) : v(vlow)
bgn16 gn16 0 v = floor({code} / 2) - 2 * floor({code} / 4) > 0.5 ? v(vlow) : v(vddd)
bgp17 gp17 0 v = floor({code} / 4) - 2 * floor({code} / 8) > 0.5 ? v(vddd) : v(vlow)
bgn17 gn17 0 v = floor({code} / 4) - 2 * floor({code} / 8) > 0.5 ? v(vlow) : v(vddd)
bgp18 gp18 0 v = floor({code} / 8) - 2 * floor({code} / 16) > 0.5 ? v(vddd) : v(vlow)
bgn18 gn18 0 v = floor({code} / 8) - 2 * floor({code} / 16) > 0.5 ? v(vlow) : v(vddd)
xcore outp outn vbn vcn 0 gp0 gn0 gp1 gn1 gp2 gn2 gp3 gn3 gp4 gn4 gp5 gn5 gp6 gn6 gp7 gn7 gp8 gn8 gp9 gn9 gp10 gn10 gp11 gn11 gp12 gn12 gp13 gn13 gp14 gn14 gp15 gn15 gp16 gn16 gp17 gn17 gp18 gn18 core

.control
set num_threads=1
ac lin 1 10meg 10meg
let rejection = -db(v(outn) - v(outp))
set midscale = "$&rejection"
ac lin 1 100meg 100meg
let rejection = -db(v(outn) - v(outp))
set midscale_100mhz = "$&rejection"
alterparam code=255
reset
ac lin 1 10meg 10meg
let rejection = -db(v(outn) - v(outp))
set fullscale = "$&rejection"
ac lin 1 100meg 100meg
let rejection = -db(v(outn) - v(outp))
let worst = min(rejection, $midscale_100mhz)
echo "midscale_db = $midscale"
echo "fullscale_db = $fullscale"
echo "worst_100mhz_db = $&worst"
* analysis CPU time and elapsed wall time of this run, read for the CI time table
rusage
.endc
.end
