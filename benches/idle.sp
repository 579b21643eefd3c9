iritxdac idle: whole circuit disabled, reference off
.include $ROOT/benches/fixture.spice
.include $ROOT/netlist/iritxdac.spice
.include $ROOT/build/wires.spice
.include $ROOT/netlist/ctrl_cosim.spice
.include $ROOT/build/stimulus/wake.spice
.param enable=0

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
xref vdda iref refsource current=0
xloadp vdda outp load
xloadn vdda outn load

xdac code7 code6 code5 code4 code3 code2 code1 code0 clk en iref outp outn ready vdda vddd 0 iritxdac

* The default sparse solver can order this matrix into 300,000 fill-ins,
* which made each factor 700 times slower with the supplies apart; KLU keeps
* about 1,500 (Design failures, Idle run over the time-out)
.options klu

.save i(vdda)

.control
set num_threads=1
tran 50p 100n
let supply = -i(vdda)
meas tran average avg supply from=50n to=100n
let vdda_ua = average * 1e6
print vdda_ua
* analysis CPU time and elapsed wall time of this run, read for the CI time table
rusage
.endc
.end
