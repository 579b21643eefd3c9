iritxdac hold: enable raised with the clock stopped and the latches at full scale
.include $ROOT/benches/fixture.spice
.include $ROOT/netlist/iritxdac.spice
.include $ROOT/build/wires.spice
.include $ROOT/netlist/ctrl_cosim.spice
.include $ROOT/build/stimulus/hold.spice
.param enable={vddd}

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
xref vdda iref refsource
xloadp vdda outp load
xloadn vdda outn load

xdac code7 code6 code5 code4 code3 code2 code1 code0 clk en iref outp outn ready vdda vddd 0 iritxdac

* every latch, master and slave, starts at full scale, as after a power-up
* or a stale word
.ic v(xdac.xdrv0.m)={vddd} v(xdac.xdrv0.mb)=0 v(xdac.xdrv0.q)={vddd} v(xdac.xdrv0.qb)=0 v(xdac.xdrv1.m)={vddd} v(xdac.xdrv1.mb)=0 v(xdac.xdrv1.q)={vddd} v(xdac.xdrv1.qb)=0 v(xdac.xdrv2.m)={vddd} v(xdac.xdrv2.mb)=0 v(xdac.xdrv2.q)={vddd} v(xdac.xdrv2.qb)=0 v(xdac.xdrv3.m)={vddd} v(xdac.xdrv3.mb)=0 v(xdac.xdrv3.q)={vddd} v(xdac.xdrv3.qb)=0 v(xdac.xdrv4.m)={vddd} v(xdac.xdrv4.mb)=0 v(xdac.xdrv4.q)={vddd} v(xdac.xdrv4.qb)=0 v(xdac.xdrv5.m)={vddd} v(xdac.xdrv5.mb)=0 v(xdac.xdrv5.q)={vddd} v(xdac.xdrv5.qb)=0 v(xdac.xdrv6.m)={vddd} v(xdac.xdrv6.mb)=0 v(xdac.xdrv6.q)={vddd} v(xdac.xdrv6.qb)=0 v(xdac.xdrv7.m)={vddd} v(xdac.xdrv7.mb)=0 v(xdac.xdrv7.q)={vddd} v(xdac.xdrv7.qb)=0 v(xdac.xdrv8.m)={vddd} v(xdac.xdrv8.mb)=0 v(xdac.xdrv8.q)={vddd} v(xdac.xdrv8.qb)=0 v(xdac.xdrv9.m)={vddd} v(xdac.xdrv9.mb)=0 v(xdac.xdrv9.q)={vddd} v(xdac.xdrv9.qb)=0 v(xdac.xdrv10.m)={vddd} v(xdac.xdrv10.mb)=0 v(xdac.xdrv10.q)={vddd} v(xdac.xdrv10.qb)=0 v(xdac.xdrv11.m)={vddd} v(xdac.xdrv11.mb)=0 v(xdac.xdrv11.q)={vddd} v(xdac.xdrv11.qb)=0 v(xdac.xdrv12.m)={vddd} v(xdac.xdrv12.mb)=0 v(xdac.xdrv12.q)={vddd} v(xdac.xdrv12.qb)=0 v(xdac.xdrv13.m)={vddd} v(xdac.xdrv13.mb)=0 v(xdac.xdrv13.q)={vddd} v(xdac.xdrv13.qb)=0 v(xdac.xdrv14.m)={vddd} v(xdac.xdrv14.mb)=0 v(xdac.xdrv14.q)={vddd} v(xdac.xdrv14.qb)=0 v(xdac.xdrv15.m)={vddd} v(xdac.xdrv15.mb)=0 v(xdac.xdrv15.q)={vddd} v(xdac.xdrv15.qb)=0 v(xdac.xdrv16.m)={vddd} v(xdac.xdrv16.mb)=0 v(xdac.xdrv16.q)={vddd} v(xdac.xdrv16.qb)=0 v(xdac.xdrv17.m)={vddd} v(xdac.xdrv17.mb)=0 v(xdac.xdrv17.q)={vddd} v(xdac.xdrv17.qb)=0 v(xdac.xdrv18.m)={vddd} v(xdac.xdrv18.mb)=0 v(xdac.xdrv18.q)={vddd} v(xdac.xdrv18.qb)=0

.save v(vdda) v(outp) v(outn) v(ready)

.control
set num_threads=1
tran 50p 250n 0 250p

* code estimate from the common mode: the sum drop is 255 units and the
* differential step of one code is two units
let sum_drop = 2 * v(vdda) - v(outp) - v(outn)
let code = 127.5 + 255 * (v(outn) - v(outp)) / (2 * sum_drop)
* from the vectors, since meas keeps only the seven digits it prints
let code_error = vecmax(abs(code - 128) * (time ge 100e-9))
* the latches must hold full scale until en falls at 1 ns, or the bench
* shows nothing
let start_error = vecmax(abs(code - 255) * (time ge 0.5e-9) * (time le 0.95e-9))
if start_error > 5
  echo "hold: the latches did not start at full scale, $&start_error codes off"
  quit 1
end
meas tran ready_high max v(ready) from=0 to=250n
if ready_high > 0.6
  echo "hold: ready rose with the clock stopped"
  quit 1
end
* mid-scale held: within half a code of 128. No row of the specification
* uses this bench, so signoff run leaves it out; make test runs it at every
* corner, and a miss fails the run
if code_error > 0.5
  echo "hold: the output moved $&code_error codes from 128 with the clock stopped"
  quit 1
end
print start_error code_error
* analysis CPU time and elapsed wall time of this run, read for the CI time table
rusage
.endc
.end
