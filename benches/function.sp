iritxdac function: whole circuit from enable, full-scale steps and segment boundaries
.include $ROOT/benches/fixture.spice
.include $ROOT/netlist/iritxdac.spice
.include $ROOT/build/wires.spice
.include $ROOT/netlist/ctrl_cosim.spice
.include $ROOT/build/stimulus/function.spice
.param enable={vddd}

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
xref vdda iref refsource
vsensep loadp outp 0
vsensen loadn outn 0
xloadp vdda loadp load
xloadn vdda loadn load

xdac code7 code6 code5 code4 code3 code2 code1 code0 clk en iref outp outn ready vdda vddd 0 iritxdac

* reltol 1e-3 and KLU take 59 % off this run; at tt the figure moved by
* 1e-5 LSB against a run at the project's 1e-4 (Design failures,
* Whole-circuit runs at reltol 1e-3)
.options reltol=1e-3 klu

.save v(outp) v(outn) v(ready) i(vsensep) i(vsensen) v(vddd) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

.control
set num_threads=1
tran 50p 440n 0 250p

* ready 160 to 170 ns after en; a measure that fails leaves the preset
let ready_at = 0
meas tran ready_at when v(ready) = 0.6 rise=1
let ready_ns = (ready_at - 11.05e-9) * 1e9
if ready_ns < 160 or ready_ns > 170
  echo "function: ready rose $&ready_ns ns after en, outside 160 to 170 ns"
  quit 1
end

* the code at the pins, for the check. It is worked out here from the saved
* pins, not by a behavioural source in the circuit, whose comparisons of the
* pins with vddd / 2 kept the operating point at ff_hot in gmin stepping for
* over half an hour (Design failures, Operating point stuck at ff_hot)
let applied = (v(code7) gt v(vddd) / 2) * 128 + (v(code6) gt v(vddd) / 2) * 64 + (v(code5) gt v(vddd) / 2) * 32 + (v(code4) gt v(vddd) / 2) * 16 + (v(code3) gt v(vddd) / 2) * 8 + (v(code2) gt v(vddd) / 2) * 4 + (v(code1) gt v(vddd) / 2) * 2 + (v(code0) gt v(vddd) / 2)

* each sample, at the end of its period, with the code set up 1.5 cycles earlier
let vdiff = v(outn) - v(outp)
let isum = i(vsensep) + i(vsensen)
let ioutp = i(vsensep)
let count = 44
let codes = vector(count)
let values = vector(count)
let sunk = vector(count)
let outp_sunk = vector(count)
let index = 0
while index < count
  let applied_at = 175e-9 + index * 5e-9
  let sampled_at = applied_at + 7.4e-9
  meas tran code find applied at=$&applied_at
  meas tran value find vdiff at=$&sampled_at
  meas tran total find isum at=$&sampled_at
  meas tran outp_part find ioutp at=$&sampled_at
  let codes[index] = code
  let values[index] = value
  let sunk[index] = total
  let outp_sunk[index] = outp_part
  let index = index + 1
end

* line through the run's own codes 0 and 255
let zero = 0
let top = 0
let zeros = 0
let tops = 0
let index = 0
while index < count
  if codes[index] < 0.5
    let zero = zero + values[index]
    let zeros = zeros + 1
  end
  if codes[index] > 254.5
    let top = top + values[index]
    let tops = tops + 1
    let fullscale_ma = sunk[index] * 1000
    let outp_share = outp_sunk[index] / sunk[index]
  end
  let index = index + 1
end
let zero = zero / zeros
let lsb = (top / tops - zero) / 255
let errors = abs((values - zero) / lsb - codes)
let max_error_lsb = vecmax(errors)
* full scale and polarity, which the figures scaled to the run's own codes
* 0 and 255 cannot see: 2 mA within 5 %, sunk by outp at code 255. signoff
* judges only the row's figure, so a miss here fails the run and the row.
if fullscale_ma < 1.9 or fullscale_ma > 2.1
  echo "function: full scale $&fullscale_ma mA, outside 1.9 to 2.1 mA"
  quit 1
end
if outp_share < 0.99
  echo "function: outp sinks only $&outp_share of full scale at code 255"
  quit 1
end
print max_error_lsb fullscale_ma outp_share
* analysis CPU time and elapsed wall time of this run, read for the CI time table
rusage
.endc
.end
