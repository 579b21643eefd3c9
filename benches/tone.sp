iritxdac tone: whole circuit, 7 cycles in 128 samples at 200 MS/s
.include $ROOT/benches/fixture.spice
.include $ROOT/netlist/iritxdac.spice
.include $ROOT/build/wires.spice
.include $ROOT/netlist/ctrl_cosim.spice
.include $ROOT/build/stimulus/tone.spice
.param enable={vddd}

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
xref vdda iref refsource
xloadp vdda outp load
xloadn vdda outn load

xdac code7 code6 code5 code4 code3 code2 code1 code0 clk en iref outp outn ready vdda vddd 0 iritxdac

.save v(outp) v(outn) v(ready)

* reltol 1e-3 halves this run's time; at tt its 128 samples lay within 7.3 uV
* (0.01 LSB) of a run at the project's 1e-4 and gave the same SNDR
* (Design failures, Tone run over the time-out)
.options reltol=1e-3

.control
set num_threads=1
tran 50p 830n 0 250p

* one sample a period, at its end, from the first code after ready
let vdiff = v(outn) - v(outp)
let count = 128
let samples = vector(count)
let index = 0
while index < count
  let sampled_at = 182.4e-9 + index * 5e-9
  * a failed measure keeps its old value, so it starts from one no sample can take
  let value = 1e3
  meas tran value find vdiff at=$&sampled_at
  if value = 1e3
    echo "tone: no sample at $&sampled_at s"
    quit 1
  end
  let samples[index] = value
  let index = index + 1
end
* wrdata writes a vector against its plot's scale, and past the end of a
* vector shorter than that scale; so the samples go into a plot of their own
* whose scale is the sample index
set tranplot = $curplot
setplot new
let sample = vector({$tranplot}.count)
let samples = {$tranplot}.samples
setscale sample
wrdata tone_samples.txt samples
* analysis CPU time and elapsed wall time of this run, read for the CI time table
rusage
.endc
.end
