iritxdac idle: whole circuit disabled with ctrl as standard cells, reference off, clock running then stopped
.include $ROOT/benches/fixture.spice
.include $ROOT/netlist/iritxdac.spice
.include $ROOT/build/wires.spice
.include $ROOT/build/ctrl_cells.spice
.include $ROOT/build/stimulus/idle.spice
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

* With ctrl's cells the operating point at ss_cold meets a singular matrix
* in devices that are off at -40 C. 10 Tohm from every node to ground lets it
* converge, and adds 0.2 nA to vddd and 0.02 nA to vdda at ff_hot (hand runs
* of the operating point with and without it).
.options rshunt=1e13

.save i(vdda) i(vddd) v(clk)

.control
set num_threads=1
tran 50p 127.5n
let analog = -i(vdda)
let digital = -i(vddd)
meas tran average avg analog from=50n to=100n
let vdda_ua = average * 1e6

* vddd over 12 clock periods, then with the clock stopped low after 102.55 ns
meas tran running avg digital from=42.5n to=102.5n
meas tran stopped avg digital from=107.5n to=127.5n
meas tran clock_last when v(clk)=0.5 fall=last
if clock_last < 102e-9 or clock_last > 103e-9
  echo "idle: the clock's last falling edge is at $&clock_last s, not at 102.5 ns"
  quit 1
end
let vddd_clock_ua = (running - stopped) * 1e6
let vddd_stopped_ua = stopped * 1e6
print vdda_ua vddd_clock_ua vddd_stopped_ua
* analysis CPU time and elapsed wall time of this run, read for the CI time table
rusage
.endc
.end
