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
word. While en is low the macro draws only leakage and ctrl is held in
reset. After en rises, the bias charges quickly and then settles behind its
filter, and ready rises on the 33rd rising clock edge after en. Until ready
rises the array is held at mid-scale (code 128), whatever the code input.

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
       0.4 to 0.9 ns to the middle of the output step (the model bench's step
       deck, ff_hot to ss_cold, in the run named under Figures)
   * - ready after en
     - the 33rd rising edge of clk after en (two to synchronise en, 30
       counted, one to register ready), 160 to 165 ns at 200 MHz
   * - output during wake-up
     - code 128 until ready rises
   * - output after en falls
     - code 128 at once, then no current once the bias has discharged

Figures
-------

.. include:: figures.rst

All four configurations ended SIGNOFF PASS in that run, which took 49.8
minutes on 8 cores and 272.1 CPU minutes in its benches. The clean-clone
CI run on commit dadbebf wrote the same table and took 39.9 minutes and
210.3 CPU minutes (Measured CI time): each ngspice bench's CPU time fell
by 17 to 30 % with the same circuits and the same GDS files (KLayout XOR),
so the difference is the machine's, not the design's.

The macro's transistor rows simulate the extracted core, drivers and clock
buffer (capacitance only) with the bias as a schematic, ctrl through
d_cosim (as standard-cell transistors in the power row), and the top-level
wires estimated from the floorplan. The last three rows of the table are
each drawn block's own settling row, from its own configuration, with that
block extracted and the other blocks as schematics. The dnl row sets the
switch gates at the drivers' DC levels instead of simulating the drivers,
which stays listed in signoff/pending. The model rows run the real-number
model with parameters from block simulations of the same circuit at the
same corner and mismatch sample.

The whole-circuit tone (function_typical) is 128 samples long, because a
transistor-level record of 4096 samples is too long for CI. At that length
the plus and minus 5 bins that the measurement counts as signal take 11 of
the 64 bins. measure/spectrum.py reads 51.35 dB on the ideal quantiser's
128 codes, where an unwindowed coherent reading of the same codes gives
49.71 dB (both in tests/test_spectrum.py), and it read 51.30 dB on the
circuit's samples at tt in the run above. The short-record figure is to be
compared with those 51.35 dB, not with a 4096-sample record's. The model's
4096-sample tone carries the SNDR row: it read 48.99 to 49.88 dB over the
mismatch samples of the three corners in the run above, where an ideal
8-bit quantiser reads 49.92 dB on the same 199 cycles.

The model's output noise is an estimate: ngspice has no periodic noise
analysis and its devices are silent in a transient, so the model adds white
noise at the level that .noise gives at mid-scale, integrated to 100 MHz
(155 nA rms at tt, against 2.26 uA of quantisation noise).

The model's static agreement reads 0.0001 LSB because the array adds its
element currents almost exactly. The model takes its 19 element currents
from 20 of the 256 codes of the same sweep, and its output conductance,
which grows with the units on each side, from 50 mV moves of each pin at
codes 0 and 255, so the other 236 codes are predictions.

Driver
------

Each cell's driver pulls the switch gate that turns on up to vddd in
about 0.1 ns and lets the other fall slowly to vlow, so the two gates cross
high and the cell's pair is never off together. The crossing point is the
gate voltage at which gp and gn of cell 0 meet, as a fraction of the swing
from vlow to vddd, on the step from code 0 to 255 (gp rises) and back (gn
rises). Cell 0 sits at the row's far end from the clock buffer. The edges
run from 10 % to 90 % of the same swing. The falling gate follows vlow,
which the step itself bumps, so its edge is long at ss_cold while the
switch it drives has turned off well before, at the crossing.

.. list-table::
   :header-rows: 1

   * - Corner
     - Crossing up, down (schematic)
     - Crossing up, down (extracted)
     - Rising gate edge (schematic, extracted)
     - Falling gate edge (schematic, extracted)
   * - tt
     - 0.84, 0.82
     - 0.83, 0.82
     - 81 ps, 88 ps
     - 0.82 ns, 0.86 ns
   * - ss_cold
     - 0.85, 0.83
     - 0.84, 0.83
     - 102 ps, 109 ps
     - 2.16 ns, 2.26 ns
   * - ff_hot
     - 0.80, 0.78
     - 0.80, 0.78
     - 67 ps, 73 ps
     - 0.38 ns, 0.41 ns

The schematic figures are from signoff/core.toml's settle bench (extracted
core, drivers and clock buffer as schematics), the extracted ones from
signoff/iritxdac.toml's (core, drivers and clock buffer extracted), both in
the CI run named under Figures. The edges are those of the step up.

Drawing the driver and the clock buffer moved the macro's figures at tt as
below. Before is commit f77a86d, the last with both leaves simulated as
schematics, run with ``signoff sim signoff/iritxdac.toml BENCH --corner tt``
(the model without mismatch). After is the CI run named under Figures, at
tt without mismatch. The glitch is the charge of the differential output
current beyond its fitted delay and single-pole step, from the model
bench's step deck, on the step from code 31 to 255 (unary cells 1 to 14
on) and from 255 to 0.

.. list-table::
   :header-rows: 1

   * - Quantity at tt
     - Before drawing
     - After drawing
   * - full-scale settling, settle bench
     - 1.158 ns
     - 1.179 ns
   * - glitch, code 31 to 255 and 255 to 0
     - -24.9 fC, 39.8 fC
     - -14.6 fC, 31.6 fC
   * - vlow bump in a full-scale step
     - 55.7 mV
     - 57.7 mV
   * - vlow back within 10 % of the bump
     - 3.11 ns
     - 3.16 ns
   * - active power, power bench
     - 4.189 mW
     - 4.231 mW

The vlow bump stays over the architecture's 30 mV budget, and its recovery
over 2 ns, at every corner (signoff/pending, vlow_bump). Settling meets
its row at every corner with a margin of more than 1.2 ns.

Curves
------

Each curve was made by doc/curves.py from the results of the CI run named
under Figures, and names that run. The layouts are layout/plot.py's plots
of the GDS files of the CI run on commit dadbebf, captioned by
doc/curves.py with that run (make doc/NAME_layout.png RUN=...); the
core's GDS has not changed since commit f9c1145, and all three hold the
same shapes and labels as those of the run on 0b6a53f (KLayout XOR).

.. figure:: dnl_inl.png

   DNL and INL over the 256 codes, the dnl bench's worst mismatch sample at
   tt (sample 2 of 8).

.. figure:: settle_step.png

   Full-scale step, code 0 to 255 and back, at tt with the core, drivers
   and clock buffer extracted (signoff/iritxdac.toml's settle bench).

.. figure:: wake.png

   Wake-up from en, with ready, whole circuit at tt.

.. figure:: spectrum.png

   Output spectrum of the model's 4096-sample tone of 199 cycles at tt
   without mismatch.

.. figure:: core_layout.png

   The drawn core: 16 x 16 units in a ring of dummies, switch pairs along
   the bottom edge.

.. figure:: driver_layout.png

   The drawn driver, 8.6 um x 21.18 um: latch rows at the bottom, the
   mirrored gp and gn output stages at the top.

.. figure:: clkbuf_layout.png

   The drawn clock buffer under its 58 um x 58 um hold capacitor on vlow.

Model
-----

model/iritxdac_model.sv is the macro as one real-number SystemVerilog
module with the macro's pins. code, clk and en are logic; iref (A), vdda,
vddd and vss (V) are reals; outp and outn are the pin voltages across the
50 ohm loads; ready is logic. It contains ctrl itself, the 19 latches on the
falling edge, and for each side the sum

   I = s(t) x (iref / 100 uA) x sum of the element currents steered to
   that side, each moving with its rising or falling delay and time
   constant after its clock edge, plus its glitch area, plus the ripple
   gain times the change of vdda, plus the noise,

resolved against the load through the side's output conductance, which
grows with the units on that side. s(t) is the bias's wake-up envelope
after en. Its parameters are read at time zero from model_parameters.txt,
which the model bench writes at each corner and mismatch sample, and it runs
in Verilator (make model builds the bench's harness) or in Icarus.

The output delay of the model is the units' mean element delay over both
directions, on its 10 ps output grid (0.55 ns at tt in the run named under
Figures). A sample of the output is the mean over the period that holds
its code, from a falling edge plus that delay to the next, so settling,
glitches and the skew between elements count against the sample, and a
delay common to every element only shifts the record. The noise is drawn once a period at the same
moment.
