iritxdac wake: whole circuit from enable, against the same circuit settled
.include $ROOT/benches/fixture.spice
.include $ROOT/netlist/iritxdac.spice
.include $ROOT/build/wires.spice
.include $ROOT/netlist/ctrl_cosim.spice
.include $ROOT/build/stimulus/wake.spice
.param enable={vddd}

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
xref vdda iref refsource
xloadp vdda outp load
xloadn vdda outn load

xdac code7 code6 code5 code4 code3 code2 code1 code0 clk en iref outp outn ready vdda vddd 0 iritxdac

* the settled reference: the same blocks held at code 128 by the latches'
* set and clear, with en high and fast low from the start; the drivers take
* clk_l from their own stopped clock buffer, which holds it high as the
* macro's does while en is low, because set and clear reach the slave only
* through a master that is not being written
xsref vdda siref refsource
xsloadp vdda soutp load
xsloadn vdda soutn load
xsbias vdda vddd 0 siref vddd 0 svbn svcn sivlow bias
xsclkbuf vddd 0 0 vddd sivlow sclk_l svlow clkbuf
xscore soutp soutn svbn svcn 0 sgp0 sgn0 sgp1 sgn1 sgp2 sgn2 sgp3 sgn3 sgp4 sgn4 sgp5 sgn5 sgp6 sgn6 sgp7 sgn7 sgp8 sgn8 sgp9 sgn9 sgp10 sgn10 sgp11 sgn11 sgp12 sgn12 sgp13 sgn13 sgp14 sgn14 sgp15 sgn15 sgp16 sgn16 sgp17 sgn17 sgp18 sgn18 core
xsdrv0 vddd 0 svlow sclk_l 0 0 vddd sgp0 sgn0 driver
xsdrv1 vddd 0 svlow sclk_l 0 0 vddd sgp1 sgn1 driver
xsdrv2 vddd 0 svlow sclk_l 0 0 vddd sgp2 sgn2 driver
xsdrv3 vddd 0 svlow sclk_l 0 0 vddd sgp3 sgn3 driver
xsdrv4 vddd 0 svlow sclk_l 0 0 vddd sgp4 sgn4 driver
xsdrv5 vddd 0 svlow sclk_l 0 0 vddd sgp5 sgn5 driver
xsdrv6 vddd 0 svlow sclk_l 0 0 vddd sgp6 sgn6 driver
xsdrv7 vddd 0 svlow sclk_l 0 0 vddd sgp7 sgn7 driver
xsdrv8 vddd 0 svlow sclk_l 0 vddd 0 sgp8 sgn8 driver
xsdrv9 vddd 0 svlow sclk_l 0 vddd 0 sgp9 sgn9 driver
xsdrv10 vddd 0 svlow sclk_l 0 vddd 0 sgp10 sgn10 driver
xsdrv11 vddd 0 svlow sclk_l 0 vddd 0 sgp11 sgn11 driver
xsdrv12 vddd 0 svlow sclk_l 0 vddd 0 sgp12 sgn12 driver
xsdrv13 vddd 0 svlow sclk_l 0 vddd 0 sgp13 sgn13 driver
xsdrv14 vddd 0 svlow sclk_l 0 vddd 0 sgp14 sgn14 driver
xsdrv15 vddd 0 svlow sclk_l 0 vddd 0 sgp15 sgn15 driver
xsdrv16 vddd 0 svlow sclk_l 0 vddd 0 sgp16 sgn16 driver
xsdrv17 vddd 0 svlow sclk_l 0 vddd 0 sgp17 sgn17 driver
xsdrv18 vddd 0 svlow sclk_l 0 vddd 0 sgp18 sgn18 driver
xsbias_wires 0 svbn svcn sivlow vddd 0 bias_wires
xswires 0 sclk_l svlow sgp0 sgn0 sgp1 sgn1 sgp2 sgn2 sgp3 sgn3 sgp4 sgn4 sgp5 sgn5 sgp6 sgn6 sgp7 sgn7 sgp8 sgn8 sgp9 sgn9 sgp10 sgn10 sgp11 sgn11 sgp12 sgn12 sgp13 sgn13 sgp14 sgn14 sgp15 sgn15 sgp16 sgn16 sgp17 sgn17 sgp18 sgn18 wires rails={driver_rails}

* reltol 1e-3 and KLU take half off this run; at tt the wake figure moved
* by 5 ps and each of its three times by at most 19 ps against a run at the
* project's 1e-4 (Design failures, Whole-circuit runs at reltol 1e-3)
.options reltol=1e-3 klu

.save v(vdda) v(outp) v(outn) v(ready) v(soutp) v(soutn) v(xdac.vbn) v(svbn) v(en)

.control
set num_threads=1
tran 50p 260n 0 250p

* latest of the differential output, the common mode and ready; a figure
* that never leaves its band keeps 0
let lsb = 2 * (2 * v(vdda) - v(soutp) - v(soutn)) / 255
let diff_error = abs(v(outn) - v(outp) - v(soutn) + v(soutp)) - lsb / 2
let sum_error = abs(v(outp) + v(outn) - v(soutp) - v(soutn)) - lsb / 2
let diff_at = 0
let sum_at = 0
let ready_at = 1
meas tran diff_at when diff_error = 0 cross=last
meas tran sum_at when sum_error = 0 cross=last
meas tran ready_at when v(ready) = 0.6 rise=1
let latest = max(max(diff_at, sum_at), ready_at)
meas tran final_diff_error find diff_error at=259n
meas tran final_sum_error find sum_error at=259n
if final_diff_error > 0 or final_sum_error > 0
  echo "wake: still outside 0.5 LSB at the end of the run, so the figure is the run's length, a lower bound"
  let latest = 260e-9
end
let time_ns = (latest - 11.05e-9) * 1e9
print time_ns

* bias error when ready rises: vbn, and the array current from the common
* mode, each averaged over the clock period that ready starts, because the
* clock edge that raises ready also couples into both
let vbn_error = v(xdac.vbn) - v(svbn)
let current_error = (v(soutp) + v(soutn) - v(outp) - v(outn)) / (2 * v(vdda) - v(soutp) - v(soutn))
let period_end = ready_at + 5e-9
meas tran vbn_at_ready avg vbn_error from=$&ready_at to=$&period_end
meas tran current_at_ready avg current_error from=$&ready_at to=$&period_end
let vbn_error_mv = vbn_at_ready * 1e3
let current_error_pct = current_at_ready * 100
print vbn_error_mv current_error_pct

* waveforms for the datasheet
set wr_singlescale
set wr_vecnames
wrdata wake_waves.txt v(en) v(outp) v(outn) v(soutp) v(soutn) v(ready) lsb

* analysis CPU time and elapsed wall time of this run, read for the CI time table
rusage
.endc
.end
