iritxdac datasheet
==================

iritxdac is an 8-bit, 200 MS/s differential current-steering DAC macro in
IHP SG13G2 for the transmit baseband of an OFDM radio. It sinks 2 mA full
scale from two 50 ohm loads tied to the 1.2 V analog supply, so the
differential output swings about +-100 mV into the mixer. The four most
significant bits steer 15 unary cells of 16 units and the four least
significant bits steer binary cells of 8, 4, 2 and 1 units, 255 cascoded
NMOS units of 7.84 uA in all. Each cell's NMOS switch pair is driven by a
latch and a high-crossing-point, reduced-swing driver, so the two switches
of a pair are never off together and the cell's common node does not
collapse when the code changes.

A code is registered on the rising edge of clk and reaches the output
after the following falling edge, when the 19 latches capture the decoded
word. While en is low ctrl is held in reset and the macro draws only
leakage, whether the clock runs or not: at most 2.766 uA from vdda
(ff_hot), and at most 0.013 uA more from vddd with the clock running than
with it stopped (tt), in the CI run of 2026-12-26 on commit 1780661
(Power-down). After en rises, the bias charges quickly and then settles
behind its filter, and ready rises on the 33rd rising clock edge after en.
Until ready rises the array is held at mid-scale (code 128), whatever the
code input.

Block diagram
-------------

::

    code[7:0] clk en           iref              vdda   vdda
        |      |   |             |                 |      |
    +---v------v---v---+   +-----v------+       50R rppd 50R rppd
    | ctrl (logic)     |   | bias       |          |      |
    | input register   |   | vbn, vcn   |     outp o      o outn (0.5 pF each)
    | 4-to-15 decode   |   | ivlow      |          |      |
    | wake sequencer   |-->| fast       |   +------+------+------+
    |                  |   +--+------+--+   |                      |
    +--+----------+----+      |      |      | core: 19 switch pairs|
       | 19 bits  | ready     |      +----->| 255 cascoded units   |
    +--v----------------+     |             | and dummies          |
    | clkbuf: clock      |    |             +------^---------------+
    | gating, vlow clamp |<---+                    | 38 switch gates
    +--+-----------------+                         |
       | clk_l, vlow     +--------------------------+
    +--v---------------------------------+
    | driver x19: latch + reduced-swing  |
    +------------------------------------+

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Function
   * - code[7:0]
     - input
     - vddd
     - straight binary, registered on the rising edge of clk
   * - clk
     - input
     - vddd
     - 200 MHz sample clock
   * - en
     - input
     - vddd
     - enable, asynchronous; low powers the macro down and resets ctrl
   * - iref
     - input
     - vdda
     - 100 uA sunk from the reference source
   * - outp, outn
     - output
     - vdda
     - outp sinks code x Iu and outn sinks (255 - code) x Iu
   * - ready
     - output
     - vddd
     - high once the output follows the code
   * - vdda, vddd
     - supply
     -
     - 1.2 V
   * - vss
     - ground
     -
     - one ground for both domains

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - vdda, vddd
     - 1.08 to 1.32 V, moved together
   * - temperature
     - -40 to 85 C
   * - clk
     - 200 MHz
   * - iref
     - 100 uA from a PMOS mirror of at least 1 Mohm and at most 0.2 pF
   * - loads
     - 50 ohm rppd from each output to vdda, 0.5 pF from each output to vss
   * - en
     - low while the supplies ramp and for two clock cycles after

The corners simulated are tt (1.2 V, 27 C), ss_cold (slow devices,
1.08 V, -40 C, worst-case resistors and capacitors) and ff_hot (fast
devices, 1.32 V, 85 C, best-case resistors and capacitors). The
differential output is v(outn) - v(outp), and 1 LSB is its step for one
code, about 0.784 mV at tt. Every bench takes its LSB and its ideal line
from its own outputs at codes 0 and 255, because the kit's rppd moves by
10 % over the corners and the macro has no gain trim.

Timing
------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - latency, code to output
     - one rising edge into ctrl, then the falling edge that follows, plus
       0.4 to 0.8 ns to the middle of the output step (the model bench's step
       deck, ff_hot to ss_cold, in the run named under Figures)
   * - ready after en
     - the 33rd rising edge of clk after en (two to synchronise en, 30
       counted, one to register ready), 160 to 165 ns at 200 MHz
   * - en against clk
     - any phase; ctrl's registers take clk through a gate that opens in
       the first low phase of clk after en rises, so an en that rises
       0.29 ns or more before a rising edge of clk counts that edge as the
       first, one that rises 0.13 ns or less before it counts the next, and
       in between the first edge reaches the registers up to 0.16 ns late
       (ctrl's standard cells at tt, crossings at half vddd, hand runs of
       tests/cases/ctrl_gate_phase.sp on commit 1780661)
   * - output during wake-up
     - code 128 until ready rises
   * - output after en falls
     - code 128 at once, then no current once the bias has discharged

Figures
-------

.. include:: figures.rst

All five configurations ended SIGNOFF PASS in that run, which took
62.6 minutes on 8 cores and 344.5 CPU minutes in its benches (Measured
CI time).

The macro's transistor rows simulate the extracted bias, core, drivers and
clock buffer (capacitance only), ctrl through d_cosim (as standard-cell
transistors in the power and idle rows), and the top-level wires estimated
from the floorplan. The last rows of the table are each drawn block's own
rows, from its own configuration, with that block extracted and the other blocks
as schematics; the bias's locked row draws its four mismatch samples at tt,
and a row of the project's own draws them at every corner. The dnl row
sets the switch gates at the drivers' DC levels instead of simulating the
drivers, which stays listed in signoff/pending. The model rows run the
real-number model with parameters from block simulations of the same
circuit at the same corner and mismatch sample. The kit draws mismatch per
instance in netlist order, so each change of a block's netlist, the
extracted bias among them, makes every sample a new draw.

The whole-circuit tone (function_typical) is 128 samples long, because a
transistor-level record of 4096 samples is too long for CI. At that length
the plus and minus 5 bins that the measurement counts as signal take 11 of
the 64 bins. measure/spectrum.py reads 51.35 dB on the ideal quantiser's
128 codes, where an unwindowed coherent reading of the same codes gives
49.71 dB (both in tests/test_spectrum.py). The short-record figure is to
be compared with those 51.35 dB, not with a 4096-sample record's. The
model's 4096-sample tone carries the SNDR row: it read 49.37 to 49.97 dB
over the mismatch samples of the three corners in the run above, where an
ideal 8-bit quantiser reads 49.92 dB on the same 199 cycles.

The model's output noise is an estimate: ngspice has no periodic noise
analysis and its devices are silent in a transient, so the model adds white
noise at the level that .noise gives at mid-scale, integrated to 100 MHz
(155.0 nA rms at tt, against 2.26 uA of quantisation noise), and the bias's
noise, which scales every unit alike, from what .noise adds at full scale
(477.2 nA rms at tt).

The model's static agreement reads 0.0001 LSB because the array adds its
element currents almost exactly. The model takes its 19 element currents
from 20 of the 256 codes of the same sweep, and its output conductance,
which grows with the units on each side, from 50 mV moves of each pin at
codes 0 and 255, so the other 236 codes are predictions.

Power-down
----------

While en is low the bias opens the iref input and pulls vbn and vcn to
vss, the drivers' latches are set to code 128 and the clock buffer holds
their clock, and ctrl's registers are held in reset behind a clock gate
that en holds shut. The gate is a latch that en resets and that opens in
the first low phase of clk after en rises, and an and of clk with it.
While en is low the running clock reaches only that and and the nor that
opens the latch, so neither supply carries more than leakage whether clk
runs or not.

The idle bench simulates the whole circuit with ctrl as standard cells,
the reference off and en low, with the clock running for 102.5 ns and then
stopped low. vdda is its mean from 50 to 100 ns. The clock's share of
vddd is the mean over the 12 periods from 42.5 to 102.5 ns less the mean
from 107.5 to 127.5 ns. In the CI run of 2026-12-26 on commit 1780661:

.. list-table::
   :header-rows: 1

   * - Corner
     - vdda
     - vddd, clock stopped
     - vddd added by the running clock
   * - tt
     - 0.084 uA
     - 0.060 uA
     - 0.013 uA
   * - ss_cold
     - 0.0003 uA
     - 0.003 uA
     - -0.006 uA
   * - ff_hot
     - 2.766 uA
     - 3.076 uA
     - -0.003 uA

The locked row (disabled_current) holds vdda at ff_hot to 5 uA, and a row
of the project's own (disabled_clock_current) holds the clock's share of
vddd to 1 uA at every corner. A reading a few nA below zero means that the
clock adds no current that the bench resolves. The clock's edges drive
displacement currents of about 150 uA peak through vddd, which cancel over
whole periods (hand run at tt with the waveform saved). The stopped-clock
figures include about 0.2 nA through the 10 Tohm shunts that the bench's
operating point needs. Before the gate, with ctrl's registers clocked from
the pin, the running clock added 89.35 uA at tt (hand run of the idle
bench, before its shunts, on the circuit of commit 789695f).

The gate also drives the 28 registers' clock from vddd, where the clk pin
drove it before, and active power at tt read 4.576 mW against 4.531 mW in
the CI run on commit 9ea0779.

Driver
------

Each cell's driver is a master-slave latch that captures on the falling
edge of clk, followed by two alike paths to the cell's switch gates. The
master is two cross-coupled NAND gates written while clk_l is low. The
slave is two tri-state inverters that drive q and qb from the master on
the capture edge, over one clock device shared by both, with clocked
keepers that hold them while clk_l is low. en low sets or clears the
master to the code-128 pattern, and since the clock buffer holds clk_l
high while en is low, the slave passes that state on at once. qb drives gp
and q drives gn, each through two inverters and an output stage that pulls
its line up to vddd in about 0.1 ns and lets it fall slowly to vlow, so the
two lines cross high and the pair is never off together.

An element's turn-off is the mirror image of its turn-on. In each
direction the line that rises follows the slave's falling output and the
line that falls follows its rising one, through devices of the same size
and wiring of the same length (the drawn driver's two halves are mirror
images). An element therefore turns off after the same delay as it turns
on, which matters because a difference between the two is code-dependent
timing, that is distortion. The model bench's step deck turns each element
on and off in steps of the same elements and reads, for each, when its
gate lines cross after the capture edge in each direction. The devices of
the rising line's path are wide, because their threshold mismatch sets
most of what is left.

The difference in the run named under Figures, from the model bench's
step deck with the four analog blocks extracted:

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst unary cell, samples 1 to 4
     - Unit-weighted mean, samples 1 to 4
     - Without mismatch, worst unary cell and mean
   * - tt
     - -4.02 ps (u2, sample 3)
     - -0.30 to 0.40 ps
     - 0.39 ps, 0.13 ps
   * - ss_cold
     - -5.48 ps (u9, sample 4)
     - -0.47 to 0.54 ps
     - 0.56 ps, 0.20 ps
   * - ff_hot
     - -4.23 ps (u2, sample 3)
     - -0.24 to 0.30 ps
     - 0.30 ps, 0.13 ps

The architecture's budget is 9 ps at every corner and sample. What is left
comes from mismatch between the two halves.

The crossing point is the gate voltage at which gp and gn of cell 0 meet,
as a fraction of the swing from vlow to vddd, on the settle bench's step
from code 0 to 255 (gp rises) and back (gn rises). Cell 0 sits at the
row's far end from the clock buffer. The edges run from 10 % to 90 % of the
same swing. The falling gate follows vlow, which the step itself bumps, so
its edge is long at ss_cold while the switch it drives has turned off well
before, at the crossing.

.. list-table::
   :header-rows: 1

   * - Corner
     - Crossing up, down (schematic)
     - Crossing up, down (extracted)
     - Rising gate edge (schematic, extracted)
     - Falling gate edge (schematic, extracted)
   * - tt
     - 0.76, 0.76
     - 0.74, 0.73
     - 58 ps, 64 ps
     - 0.68 ns, 0.69 ns
   * - ss_cold
     - 0.77, 0.76
     - 0.74, 0.74
     - 76 ps, 83 ps
     - 1.22 ns, 1.26 ns
   * - ff_hot
     - 0.76, 0.76
     - 0.73, 0.72
     - 45 ps, 49 ps
     - 0.39 ns, 0.39 ns

The schematic figures are from signoff/core.toml's settle bench (extracted
core, other blocks as schematics), the extracted ones from
signoff/iritxdac.toml's (every analog block extracted), both in the run
named under Figures. The edges are those of the step up. At ss_cold the
lines cross at 0.95 V (vlow at 0.59 V plus 0.74 of the 0.49 V swing),
0.53 V above the 0.42 V that the architecture budgets for a cell's common
node. In the settle bench's full-scale step at tt the differential output
first moves the wrong way, by about 75 mV in either direction, as the gate
edges couple through the switches' overlap capacitance (about 50 mV up and
60 mV down with the old driver, in the curve of the CI run on commit
0b6a53f), and it settles within 0.96 ns (Curves).

The symmetric driver moved the macro's figures as below. Before is the
driver of commit db8ef43, whose circuits are those of the CI run on commit
0b6a53f: settling, crossing, vlow and active power are from that CI run;
the model's SNDR and SNR from a hand run of that commit's model bench at
every corner and sample (``signoff sim signoff/iritxdac.toml model``),
which reads the same 48.99 dB at ss_cold sample 4 as its CI run; the delay
difference and glitch from hand runs of this commit's step deck around that
commit's extracted cells. After is the CI run on commit 9ea0779, whose
figures the run named under Figures repeats but for active power, which
ctrl's clock gate took to 4.576 mW (Power-down). The
driver power is the drivers' own vddd current, on a supply of their own, in
a hand deck of the clock buffer, bias, core and 19 drivers with a
full-scale 10 MHz tone at 200 MS/s on the drivers' inputs, averaged over
200 ns at tt, around the extracted cells of each commit. The model's
SNR after also carries the bias's noise at large codes, which the model
before left out.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Before
     - After
   * - turn-off minus turn-on, worst unary cell over samples 1 to 4, at
       tt, ss_cold, ff_hot
     - 51.9, 94.3, 32.6 ps
     - -4.02, -5.48, -4.23 ps
   * - the same, unit-weighted mean
     - 37.0 to 38.6, 59.2 to 63.5, 23.5 to 24.5 ps
     - -0.30 to 0.40, -0.47 to 0.54, -0.24 to 0.30 ps
   * - crossing point up, down, extracted, tt
     - 0.83, 0.82
     - 0.74, 0.73
   * - full-scale settling, worst corner (ss_cold)
     - 1.224 ns
     - 1.027 ns
   * - glitch at tt, u1 to u14 turning on and off
     - -14.6 fC, 26.4 fC
     - -15.9 fC, 14.4 fC
   * - vlow bump, tt, ss_cold, ff_hot
     - 57.7, 34.3, 98.8 mV
     - 65.2, 40.4, 104.4 mV
   * - vlow back within 10 % of the bump
     - 3.16, 3.91, 2.49 ns
     - 2.87, 3.33, 2.38 ns
   * - driver power, 19 drivers, tt
     - 0.121 mW
     - 0.436 mW
   * - active power, power bench, tt
     - 4.231 mW
     - 4.531 mW
   * - model SNDR, SNR, worst sample at tt
     - 49.40, 50.02 dB (sample 4)
     - 49.55, 49.87 dB (sample 4)
   * - the same at ss_cold
     - 48.99, 49.97 dB (sample 4)
     - 49.37, 49.78 dB (sample 4)
   * - the same at ff_hot
     - 49.56, 50.04 dB (sample 4)
     - 49.69, 49.94 dB (sample 4)

The new driver clocks both latches and two local clock inverters every
cycle, so it draws 3.6 times the old driver's power, within the
architecture's 0.8 mW for the drivers. Its crossing lies lower in the
swing, with the PMOS half of each pull-down twice as wide as before, where
both lines still move quickly, so the halves' mismatch costs little time.

The vlow bump stays over the architecture's 30 mV budget, and its recovery
over 2 ns, at every corner (signoff/pending, vlow_bump). Settling meets
its row at every corner with a margin of more than 1.2 ns.

Bias
----

The bias is drawn in 163.88 um x 74.2 um above the core (layout/bias.tcl).
Its vbn and vcn hold capacitors sit side by side along the bottom edge,
and its vbn, vcn and vss pins lie on Metal4 at that edge, over the core's
top-edge pins, so the macro joins them with straight vertical wires. The
reference mirror M7, M8 and M9 is interdigitated in one row about M7's
centre finger, so the three centroids coincide, with dummy fingers at the
row's ends; the PMOS mirror M10 to M12 shares one row, every device the
same way up. No TopMetal1 lies over either capacitor except its own
top-plate connection, so the macro can strap vss over the bias on
TopMetal2.

Drawing the bias moved its figures as below. Before is the schematic bias;
after is the extracted one.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic bias
     - Extracted bias
   * - ripple at mid-scale and full scale, tt without mismatch, bias's own
       configuration
     - 97.71, 49.89 dB
     - 97.24, 49.39 dB
   * - ripple at full scale, worst of four samples at every corner, macro
     - 47.15 dB (ss_cold sample 4)
     - 46.82 dB (ss_cold sample 2)
   * - ripple at full scale, worst of four samples at every corner, bias's
       own configuration
     - not run
     - 48.14 dB (ss_cold sample 3)
   * - ripple at mid-scale, worst of four samples at every corner, macro
     - 94.45 dB (tt sample 2)
     - 95.37 dB (ff_hot sample 3)
   * - wake-up, worst corner
     - 164.72 ns (ss_cold)
     - 164.71 ns (ss_cold)
   * - output noise at tt, mid-scale and full scale
     - 155 nA, not computed
     - 155.0 nA, 477.2 nA

Before is the CI run on commit 0b6a53f for the macro's rows, and hand runs
of ``signoff sim signoff/bias.toml ripple --corner tt --samples 0`` with
and without ``--schematic`` on commit 7c63f94 for the bias's own
configuration. After is the run named under Figures. On the extraction, a
hand run of the ripple deck at tt and full scale (commit 7c63f94) with a
20 mV, 10 MHz sine on vdda moved vbn by 0.125 mV and vcn by 0.88 mV peak
to peak, and the differential output by 0.136 mV (49.4 dB). In the wake
runs of the run named under Figures, vbn was 0.17, 0.17 and 0.08 mV under
the settled reference's, and the array current 0.15, 0.19 and 0.06 % low,
when ready rose at tt, ss_cold and ff_hot.

The rppd filter resistors make noise that reaches the output only in
proportion to the code's distance from mid-scale, because it scales every
unit alike: at mid-scale the two outputs' shares cancel. A hand run of the
model bench's .noise with R1 and R3 made noiseless read 154.98 nA at
mid-scale either way, and 389.1 nA against 477.2 nA at full scale (tt,
extracted bias). The model therefore takes the bias's noise from the
difference between the full-scale and mid-scale .noise, and applies it as
a gain noise of every unit.

Curves
------

Each curve was made by doc/curves.py from the results of the CI run named
under Figures, and names that run. The layouts are layout/plot.py's plots
of the GDS files of that run, captioned by doc/curves.py with it
(make doc/NAME_layout.png RUN=...).

.. figure:: dnl_inl.png

   DNL and INL over the 256 codes, the dnl bench's worst mismatch sample at
   tt (sample 8 of 8).

.. figure:: settle_step.png

   Full-scale step, code 0 to 255 and back, at tt with every analog block
   extracted (signoff/iritxdac.toml's settle bench).

.. figure:: wake.png

   Wake-up from en, with ready, whole circuit at tt.

.. figure:: spectrum.png

   Output spectrum of the model's 4096-sample tone of 199 cycles at tt
   without mismatch.

.. figure:: core_layout.png

   The drawn core: 16 x 16 units in a ring of dummies, switch pairs along
   the bottom edge.

.. figure:: driver_layout.png

   The drawn driver, 8.6 um x 31.17 um: the clock and data inverters and
   the master's write stacks at the bottom, then the master, the slave and
   the buffers, and the output stages at the top, each half the mirror
   image of the other.

.. figure:: clkbuf_layout.png

   The drawn clock buffer under its 58 um x 58 um hold capacitor on vlow.

.. figure:: bias_layout.png

   The drawn bias: the vbn and vcn hold capacitors along the bottom edge,
   the reference and PMOS mirror rows along the top.

Model
-----

model/iritxdac_model.sv is the macro as one real-number SystemVerilog
module with the macro's pins. code, clk and en are logic; iref (A), vdda,
vddd and vss (V) are reals; outp and outn are the pin voltages across the
50 ohm loads; ready is logic. It contains ctrl itself, the 19 latches on the
falling edge, and for each side the sum

   I = s(t) x (1 + g) x (iref / 100 uA) x sum of the element currents
   steered to that side, each moving with its rising or falling delay and
   time constant after its clock edge, plus its glitch area, plus the
   ripple gain times the change of vdda, plus the noise,

resolved against the load through the side's output conductance, which
grows with the units on that side. s(t) is the bias's wake-up envelope
after en, and g the bias's noise, a draw a period common to both sides. Its parameters are read at time zero from model_parameters.txt,
which the model bench writes at each corner and mismatch sample, and it runs
in Verilator (make model builds the bench's harness) or in Icarus.

The output delay of the model is the units' mean element delay over both
directions, on its 10 ps output grid (0.49 ns at tt in the run named under
Figures). A sample of the output is the mean over the period that holds
its code, from a falling edge plus that delay to the next, so settling,
glitches and the skew between elements count against the sample, and a
delay common to every element only shifts the record. The noise is drawn once a period at the same
moment.
