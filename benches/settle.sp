iritxdac full-scale settling

* every block as a schematic; signoff drops the copies of the cells that a
* configuration lists
.include $ROOT/build/bias.spice
.include $ROOT/build/clkbuf.spice
.include $ROOT/build/driver.spice
.include $ROOT/netlist/core.spice
.include $ROOT/build/unit.spice
.include $ROOT/build/switch.spice
.include $ROOT/build/wires.spice

.param vddd=1.2
.csparam threshold={vddd/2}
.csparam supply={vddd}

* the default sparse solver takes about nine times as long on this deck
.options klu

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ven en 0 {vddd}
vfast fast 0 0

* reference source, 100 uA through a pmos mirror
iset reference 0 100u
xref1 reference reference vdda vdda sg13_lv_pmos w=10u l=1u ng=2 m=1
xref2 iref reference vdda vdda sg13_lv_pmos w=10u l=1u ng=2 m=1
rref iref vdda 1meg
cref iref vdda 0.2p

* clock and code: code 0, then 255 from 20.5 ns, then 0 from 40.5 ns
vclk clock 0 pulse(0 {vddd} 0.5n 50p 50p 2.45n 5n)
rclk clock clk 50
vcode code 0 pwl(0 0 20.5n 0 20.55n {vddd} 40.5n {vddd} 40.55n 0)
rd0 code d0 50
rd1 code d1 50
rd2 code d2 50
rd3 code d3 50
rd4 code d4 50
rd5 code d5 50
rd6 code d6 50
rd7 code d7 50
rd8 code d8 50
rd9 code d9 50
rd10 code d10 50
rd11 code d11 50
rd12 code d12 50
rd13 code d13 50
rd14 code d14 50
rd15 code d15 50
rd16 code d16 50
rd17 code d17 50
rd18 code d18 50

* circuit
xbias vdda vddd 0 iref en fast vbn vcn ivlow bias
xclkbuf vddd 0 clk en ivlow clk_l vlow clkbuf
xdriver0 vddd 0 vlow clk_l d0 vddd vddd gp0 gn0 driver
xdriver1 vddd 0 vlow clk_l d1 vddd vddd gp1 gn1 driver
xdriver2 vddd 0 vlow clk_l d2 vddd vddd gp2 gn2 driver
xdriver3 vddd 0 vlow clk_l d3 vddd vddd gp3 gn3 driver
xdriver4 vddd 0 vlow clk_l d4 vddd vddd gp4 gn4 driver
xdriver5 vddd 0 vlow clk_l d5 vddd vddd gp5 gn5 driver
xdriver6 vddd 0 vlow clk_l d6 vddd vddd gp6 gn6 driver
xdriver7 vddd 0 vlow clk_l d7 vddd vddd gp7 gn7 driver
xdriver8 vddd 0 vlow clk_l d8 vddd vddd gp8 gn8 driver
xdriver9 vddd 0 vlow clk_l d9 vddd vddd gp9 gn9 driver
xdriver10 vddd 0 vlow clk_l d10 vddd vddd gp10 gn10 driver
xdriver11 vddd 0 vlow clk_l d11 vddd vddd gp11 gn11 driver
xdriver12 vddd 0 vlow clk_l d12 vddd vddd gp12 gn12 driver
xdriver13 vddd 0 vlow clk_l d13 vddd vddd gp13 gn13 driver
xdriver14 vddd 0 vlow clk_l d14 vddd vddd gp14 gn14 driver
xdriver15 vddd 0 vlow clk_l d15 vddd vddd gp15 gn15 driver
xdriver16 vddd 0 vlow clk_l d16 vddd vddd gp16 gn16 driver
xdriver17 vddd 0 vlow clk_l d17 vddd vddd gp17 gn17 driver
xdriver18 vddd 0 vlow clk_l d18 vddd vddd gp18 gn18 driver
xcore outp outn vbn vcn 0
+ gp0 gn0 gp1 gn1 gp2 gn2 gp3 gn3 gp4 gn4 gp5 gn5 gp6 gn6 gp7 gn7 gp8 gn8 gp9 gn9
+ gp10 gn10 gp11 gn11 gp12 gn12 gp13 gn13 gp14 gn14 gp15 gn15 gp16 gn16 gp17 gn17 gp18 gn18 core

* Every driver's master holds while clk_l is high, as it is at the operating
* point, and its two nands alone settle there at their symmetric point, which
* the slave passes to both gate lines. The master starts at code 0 instead,
* because the drivers resolving at the first clock edge kick vcn by 0.3 V.
.ic v(xdriver0.m)=0
.ic v(xdriver1.m)=0
.ic v(xdriver2.m)=0
.ic v(xdriver3.m)=0
.ic v(xdriver4.m)=0
.ic v(xdriver5.m)=0
.ic v(xdriver6.m)=0
.ic v(xdriver7.m)=0
.ic v(xdriver8.m)=0
.ic v(xdriver9.m)=0
.ic v(xdriver10.m)=0
.ic v(xdriver11.m)=0
.ic v(xdriver12.m)=0
.ic v(xdriver13.m)=0
.ic v(xdriver14.m)=0
.ic v(xdriver15.m)=0
.ic v(xdriver16.m)=0
.ic v(xdriver17.m)=0
.ic v(xdriver18.m)=0

* top-level wires, estimated from the floorplan
xbias_wires 0 vbn vcn ivlow en fast bias_wires
xwires 0 clk_l vlow gp0 gn0 gp1 gn1 gp2 gn2 gp3 gn3 gp4 gn4 gp5 gn5 gp6 gn6 gp7 gn7 gp8 gn8 gp9 gn9 gp10 gn10 gp11 gn11 gp12 gn12 gp13 gn13 gp14 gn14 gp15 gn15 gp16 gn16 gp17 gn17 gp18 gn18 wires rails={driver_rails}

* loads
xloadp vdda outp 0 rppd w=20e-6 l=3.58e-6 b=0 m=1
xloadn vdda outn 0 rppd w=20e-6 l=3.58e-6 b=0 m=1
cmixp outp 0 0.5p
cmixn outn 0 0.5p

.save v(outp) v(outn) v(clk_l) v(vlow) v(gp0) v(gn0)

.control
tran 5p 64n 0 20p

* capture edges
meas tran capture1 when v(clk_l)=$&threshold rise=1 td=22n
meas tran capture2 when v(clk_l)=$&threshold rise=1 td=42n
let before1 = capture1 - 5n
let before2 = capture2 - 5n
let final_start = capture2 + 15n
let final_end = capture2 + 20n

* settled levels
let vdiff = v(outn) - v(outp)
meas tran full avg vdiff from=$&before2 to=$&capture2
meas tran zero avg vdiff from=$&final_start to=$&final_end
let lsb = (full - zero) / 255
let inside1 = (time ge capture1) and (time lt capture2)
let inside2 = (time ge capture2) and (time le final_end)

* last time outside half an lsb; the error reads -1 outside its window
let error1 = inside1 * (abs(vdiff - full) / lsb - 0.5) - (1 - inside1)
let error2 = inside2 * (abs(vdiff - zero) / lsb - 0.5) - (1 - inside2)
meas tran settled1 when error1=0 fall=last
meas tran settled2 when error2=0 fall=last
let rise_ns = (settled1 - capture1) * 1e9
let fall_ns = (settled2 - capture2) * 1e9
let time_ns = (rise_ns gt fall_ns) * rise_ns + (rise_ns le fall_ns) * fall_ns

* vlow bump, and its recovery to a tenth of the bump counted from the capture edge
meas tran vlow_before1 avg v(vlow) from=$&before1 to=$&capture1
meas tran vlow_before2 avg v(vlow) from=$&before2 to=$&capture2
meas tran vlow_end avg v(vlow) from=$&final_start to=$&final_end
meas tran vlow_peak1 max v(vlow) from=$&capture1 to=$&capture2
meas tran vlow_peak2 max v(vlow) from=$&capture2 to=$&final_end
let bump1 = vlow_peak1 - vlow_before1
let bump2 = vlow_peak2 - vlow_before2
let recover1 = inside1 * (abs(v(vlow) - vlow_before2) / bump1 - 0.1) - (1 - inside1)
let recover2 = inside2 * (abs(v(vlow) - vlow_end) / bump2 - 0.1) - (1 - inside2)
meas tran recovered1 when recover1=0 fall=last
meas tran recovered2 when recover2=0 fall=last
let bump = (bump1 gt bump2) * bump1 + (bump1 le bump2) * bump2
let vlow_bump_mv = bump * 1e3
let recovery1 = recovered1 - capture1
let recovery2 = recovered2 - capture2
let vlow_recovery_ns = ((recovery1 gt recovery2) * recovery1 + (recovery1 le recovery2) * recovery2) * 1e9
let vlow_mv = vlow_end * 1e3
let lsb_mv = lsb * 1e3

* gate edges of cell 0, at the row's far end from the clock buffer: gp0
* rises and gn0 falls on the step up, and the other way on the step down;
* the crossing is the gate voltage where they meet, as a fraction of the
* swing above vlow, and edges run from 10 % to 90 % of that swing
let gap = v(gp0) - v(gn0)
meas tran crossed1 when gap=0 rise=1 td=$&capture1
meas tran crossed2 when gap=0 fall=1 td=$&capture2
meas tran gate_cross1 find v(gp0) at=$&crossed1
meas tran gate_cross2 find v(gp0) at=$&crossed2
let swing1 = $&supply - vlow_before1
let swing2 = $&supply - vlow_before2
let crossing_up = (gate_cross1 - vlow_before1) / swing1
let crossing_down = (gate_cross2 - vlow_before2) / swing2
let crossing_delay_up_ps = (crossed1 - capture1) * 1e12
let crossing_delay_down_ps = (crossed2 - capture2) * 1e12
let low1 = vlow_before1 + 0.1 * swing1
let high1 = vlow_before1 + 0.9 * swing1
let low2 = vlow_before2 + 0.1 * swing2
let high2 = vlow_before2 + 0.9 * swing2
meas tran up_rise_start when v(gp0)=$&low1 rise=1 td=$&capture1
meas tran up_rise_end when v(gp0)=$&high1 rise=1 td=$&capture1
meas tran up_fall_start when v(gn0)=$&high1 fall=1 td=$&capture1
meas tran up_fall_end when v(gn0)=$&low1 fall=1 td=$&capture1
meas tran down_rise_start when v(gn0)=$&low2 rise=1 td=$&capture2
meas tran down_rise_end when v(gn0)=$&high2 rise=1 td=$&capture2
meas tran down_fall_start when v(gp0)=$&high2 fall=1 td=$&capture2
meas tran down_fall_end when v(gp0)=$&low2 fall=1 td=$&capture2
let gate_rise_up_ps = (up_rise_end - up_rise_start) * 1e12
let gate_fall_up_ps = (up_fall_end - up_fall_start) * 1e12
let gate_rise_down_ps = (down_rise_end - down_rise_start) * 1e12
let gate_fall_down_ps = (down_fall_end - down_fall_start) * 1e12

print lsb_mv rise_ns fall_ns time_ns
print vlow_mv vlow_bump_mv vlow_recovery_ns
print crossing_up crossing_down crossing_delay_up_ps crossing_delay_down_ps
print gate_rise_up_ps gate_fall_up_ps gate_rise_down_ps gate_fall_down_ps

* waveforms for the datasheet
set wr_singlescale
set wr_vecnames
wrdata settle_waves.txt vdiff v(clk_l)

* settled levels and capture edges, in a plot of their own because wrdata
* runs past the end of a vector shorter than its plot's scale
set tranplot = $curplot
setplot new
let index = 0
let full = {$tranplot}.full
let zero = {$tranplot}.zero
let lsb = {$tranplot}.lsb
let capture1 = {$tranplot}.capture1
let capture2 = {$tranplot}.capture2
setscale index
wrdata settle_levels.txt full zero lsb capture1 capture2

* analysis CPU time and elapsed wall time of this run, read for the CI time table
rusage
.endc

.end
