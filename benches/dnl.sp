iritxdac dnl: static sweep of bias and core
.include $ROOT/benches/fixture.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

xref vdda iref refsource
xbias vdda vddd 0 iref vddd 0 vbn vcn ivlow bias
xclkbuf vddd 0 0 vddd ivlow clk_l vlow clkbuf
xloadp vdda outp load
xloadn vdda outn load

* switch gates at the drivers' levels, decoded from the swept code.
* The sweep steps half a code and each gate moves over the middle half of a
* code, so Newton meets half a gate swing a step, never a whole one: with
* whole-code steps and abrupt gates 5 of the first 16 points fell back on
* gmin stepping, about 180 iterations a point on average. At every whole code
* each gate sits fully at its level.
.func blend(x) {min(max(2 * (x - floor(x)) - 0.5, 0), 1)}
.func unary(k, t) {k >= t ? 1 : 0}
.func bit(k, w) {floor(k / w) - 2 * floor(k / (2 * w))}
.func unary_on(x, t) {unary(floor(x), t) + (unary(floor(x) + 1, t) - unary(floor(x), t)) * blend(x)}
.func bit_on(x, w) {bit(floor(x), w) + (bit(floor(x) + 1, w) - bit(floor(x), w)) * blend(x)}
vcode code 0 0
bgp0 gp0 0 v = v(vlow) + (v(vddd) - v(vlow)) * unary_on(v(code), 16)
bgn0 gn0 0 v = v(vddd) - (v(vddd) - v(vlow)) * unary_on(v(code), 16)
bgp1 gp1 0 v = v(vlow) + (v(vddd) - v(vlow)) * unary_on(v(code), 32)
bgn1 gn1 0 v = v(vddd) - (v(vddd) - v(vlow)) * unary_on(v(code), 32)
bgp2 gp2 0 v = v(vlow) + (v(vddd) - v(vlow)) * unary_on(v(code), 48)
bgn2 gn2 0 v = v(vddd) - (v(vddd) - v(vlow)) * unary_on(v(code), 48)
bgp3 gp3 0 v = v(vlow) + (v(vddd) - v(vlow)) * unary_on(v(code), 64)
bgn3 gn3 0 v = v(vddd) - (v(vddd) - v(vlow)) * unary_on(v(code), 64)
bgp4 gp4 0 v = v(vlow) + (v(vddd) - v(vlow)) * unary_on(v(code), 80)
bgn4 gn4 0 v = v(vddd) - (v(vddd) - v(vlow)) * unary_on(v(code), 80)
bgp5 gp5 0 v = v(vlow) + (v(vddd) - v(vlow)) * unary_on(v(code), 96)
bgn5 gn5 0 v = v(vddd) - (v(vddd) - v(vlow)) * unary_on(v(code), 96)
bgp6 gp6 0 v = v(vlow) + (v(vddd) - v(vlow)) * unary_on(v(code), 112)
bgn6 gn6 0 v = v(vddd) - (v(vddd) - v(vlow)) * unary_on(v(code), 112)
bgp7 gp7 0 v = v(vlow) + (v(vddd) - v(vlow)) * unary_on(v(code), 128)
bgn7 gn7 0 v = v(vddd) - (v(vddd) - v(vlow)) * unary_on(v(code), 128)
bgp8 gp8 0 v = v(vlow) + (v(vddd) - v(vlow)) * unary_on(v(code), 144)
bgn8 gn8 0 v = v(vddd) - (v(vddd) - v(vlow)) * unary_on(v(code), 144)
bgp9 gp9 0 v = v(vlow) + (v(vddd) - v(vlow)) * unary_on(v(code), 160)
bgn9 gn9 0 v = v(vddd) - (v(vddd) - v(vlow)) * unary_on(v(code), 160)
bgp10 gp10 0 v = v(vlow) + (v(vddd) - v(vlow)) * unary_on(v(code), 176)
bgn10 gn10 0 v = v(vddd) - (v(vddd) - v(vlow)) * unary_on(v(code), 176)
bgp11 gp11 0 v = v(vlow) + (v(vddd) - v(vlow)) * unary_on(v(code), 192)
bgn11 gn11 0 v = v(vddd) - (v(vddd) - v(vlow)) * unary_on(v(code), 192)
bgp12 gp12 0 v = v(vlow) + (v(vddd) - v(vlow)) * unary_on(v(code), 208)
bgn12 gn12 0 v = v(vddd) - (v(vddd) - v(vlow)) * unary_on(v(code), 208)
bgp13 gp13 0 v = v(vlow) + (v(vddd) - v(vlow)) * unary_on(v(code), 224)
bgn13 gn13 0 v = v(vddd) - (v(vddd) - v(vlow)) * unary_on(v(code), 224)
bgp14 gp14 0 v = v(vlow) + (v(vddd) - v(vlow)) * unary_on(v(code), 240)
bgn14 gn14 0 v = v(vddd) - (v(vddd) - v(vlow)) * unary_on(v(code), 240)
bgp15 gp15 0 v = v(vlow) + (v(vddd) - v(vlow)) * bit_on(v(code), 1)
bgn15 gn15 0 v = v(vddd) - (v(vddd) - v(vlow)) * bit_on(v(code), 1)
bgp16 gp16 0 v = v(vlow) + (v(vddd) - v(vlow)) * bit_on(v(code), 2)
bgn16 gn16 0 v = v(vddd) - (v(vddd) - v(vlow)) * bit_on(v(code), 2)
bgp17 gp17 0 v = v(vlow) + (v(vddd) - v(vlow)) * bit_on(v(code), 4)
bgn17 gn17 0 v = v(vddd) - (v(vddd) - v(vlow)) * bit_on(v(code), 4)
bgp18 gp18 0 v = v(vlow) + (v(vddd) - v(vlow)) * bit_on(v(code), 8)
bgn18 gn18 0 v = v(vddd) - (v(vddd) - v(vlow)) * bit_on(v(code), 8)
xcore outp outn vbn vcn 0 gp0 gn0 gp1 gn1 gp2 gn2 gp3 gn3 gp4 gn4 gp5 gn5 gp6 gn6 gp7 gn7 gp8 gn8 gp9 gn9 gp10 gn10 gp11 gn11 gp12 gn12 gp13 gn13 gp14 gn14 gp15 gn15 gp16 gn16 gp17 gn17 gp18 gn18 core

.control
set num_threads=1
dc vcode 0 255 0.5
* every second point is a whole code
let swept = v(outn) - v(outp)
let vdiff = vector(256)
let index = 0
while index < 256
  let vdiff[index] = swept[2 * index]
  let index = index + 1
end
let lsb = (vdiff[255] - vdiff[0]) / 255
let steps = vdiff[1,255] - vdiff[0,254]
let dnl = steps / lsb - 1
let worst_lsb = vecmax(abs(dnl))
print worst_lsb

* per-code curves for the datasheet, INL against the line through codes 0
* and 255. Each goes into a plot of its own whose scale is the code, because
* wrdata runs past the end of a vector shorter than its plot's scale.
let inl = (vdiff - vdiff[0]) / lsb - vector(256)
set dcplot = $curplot
set wr_singlescale
set wr_vecnames
setplot new
let code = vector(255) + 1
let dnl = {$dcplot}.dnl
setscale code
wrdata dnl_codes.txt dnl
setplot new
let code = vector(256)
let inl = {$dcplot}.inl
setscale code
wrdata inl_codes.txt inl

* analysis CPU time and elapsed wall time of this run, read for the CI time table
rusage
.endc
.end
