iritxdac power: whole circuit with ctrl as standard cells, full-scale 10 MHz tone
.include $ROOT/benches/fixture.spice
.include $ROOT/netlist/iritxdac.spice
.include $ROOT/build/wires.spice
.include $ROOT/build/ctrl_cells.spice
.include $ROOT/build/stimulus/power.spice
.param enable={vddd}

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
* the reference has a supply of its own, so its power is not counted
vref vref 0 {vdd}
xref vref iref refsource
xloadp vdda outp load
xloadn vdda outn load

xdac code7 code6 code5 code4 code3 code2 code1 code0 clk en iref outp outn ready vdda vddd 0 iritxdac

* KLU takes 17 % off this run with the same figure (hand run at tt)
.options klu

.save i(vdda) i(vddd) v(vdda) v(vddd) v(ready)

.control
set num_threads=1
tran 50p 385n 0 250p
let drawn = -i(vdda) * v(vdda) - i(vddd) * v(vddd)
* two tone cycles of 100 ns from the first code after ready
meas tran average avg drawn from=180n to=380n
let total_mw = average * 1e3
print total_mw
* analysis CPU time and elapsed wall time of this run, read for the CI time table
rusage
.endc
.end
