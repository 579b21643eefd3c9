# iritxdac

iritxdac is an 8-bit, 200 MS/s differential current-steering DAC macro in IHP
SG13G2 for the transmit baseband of an OFDM radio. It sinks 2 mA full scale
from two 50 ohm rppd loads tied to the 1.2 V analog supply, with 45 dB SNDR
at 10 MHz as its main figure, a power-down pin and a ready flag that firmware
can rely on after wake-up.

The four most significant bits drive 15 unary cells of 16 units and the four
least significant bits drive binary cells of 8, 4, 2 and 1 units, so the array
holds 255 cascoded NMOS units of 7.84 uA. Each cell steers its current through
an NMOS pair driven by a latch and a high-crossing-point, reduced-swing
driver: the gate that turns on rises fast to vddd, the one that turns off falls
slowly to vlow, so both switches of a pair are never off together.

```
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
```

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| code[7:0] | input | vddd | straight binary, registered on the rising edge of clk |
| clk | input | vddd | 200 MHz sample clock |
| en | input | vddd | enable, asynchronous; low powers the macro down and resets ctrl; low while the supplies ramp and for two cycles after |
| iref | input | vdda | 100 uA sunk from the reference source |
| outp, outn | output | vdda | outp sinks code x Iu, outn sinks (255 - code) x Iu |
| ready | output | vddd | high once the output follows the code |
| vdda, vddd | supply | | 1.2 V (1.08 to 1.32 V) |
| vss | ground | | |

## Results

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Judged on |
|---|---|---|---|---|---|---|---|---|
| full-scale step to within 0.5 LSB, from the latch clock edge; extracted core | at most 2.5 | 1.0272 | ns | ss_cold | 0.73825 | 1.0272 | met | extracted bias, core, drivers and clock buffer |
| largest \|DNL\| of a 256-code static sweep, fixed-seed mismatch, every corner | at most 0.5 | 0.24188 | LSB | ss_cold sample 8 | 0.083521 | 0.24188 | met | extracted bias and core, switch gates at the drivers' levels |
| 20 mV 10 MHz ripple on vdda against the differential output it causes, at mid-scale; extracted core with mismatch | at least 40 | 95.368 | dB | ff_hot sample 3 | 95.368 | 99.434 | met | extracted bias, core, drivers and clock buffer |
| as ripple_midscale, at full scale | at least 40 | 46.817 | dB | ss_cold sample 2 | 46.817 | 48.714 | met | extracted bias, core, drivers and clock buffer |
| from enable to the differential output within 0.5 LSB of mid-scale and ready high, whichever is later | at most 200 | 164.71 | ns | ss_cold | 164.68 | 164.71 | met on the schematic | extracted bias, core, drivers and clock buffer |
| vdda current while disabled, reference input off | at most 5 | 2.7658 | uA | ff_hot | 2.7658 | 2.7658 | met on the schematic | extracted bias, core, drivers and clock buffer, ctrl as standard cells |
| both supplies, full-scale tone near 10 MHz, logic included as transistors | at most 7 | 4.5758 | mW | tt | 4.5758 | 4.5758 | met on the schematic | extracted bias, core, drivers and clock buffer, ctrl as standard cells |
| model, coherent tone near 10 MHz, 4096 samples; parameters from the same corner and mismatch sample | at least 45 | 49.372 | dB | ss_cold sample 4 | 49.372 | 49.965 | met | model, parameters from the extracted bias, core, drivers and clock buffer |
| largest difference between the model's and the transistors' static transfer over 256 codes | at most 0.15 | 0.0001 | LSB | tt sample 1 | 0.0001 | 0.0001 | met | model, parameters from the extracted bias, core, drivers and clock buffer, against the same circuit's transistors |
| whole circuit, logic through d_cosim, coherent tone near 10 MHz, short record | at least 45 | 51.301 | dB | tt | 51.301 | 51.301 | met on the schematic | extracted bias, core, drivers and clock buffer |
| whole circuit from enable: full-scale steps and every segment boundary, each settled sample against the ideal line | at most 0.5 | 0.091293 | LSB | ss_cold | 0.041513 | 0.091293 | met on the schematic | extracted bias, core, drivers and clock buffer |
| self-checking bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met | RTL and model, Icarus and Verilator |
| outputs that are unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met | RTL, Icarus and Verilator |
| worst setup slack of the routed logic, slow and fast corners | at least 0 | 1.2437 | ns | tt | 1.2437 | 1.2437 | met | routed standard cells, slow and fast corners |
| worst hold slack of the routed logic, slow and fast corners | at least 0 | 0.1135 | ns | tt | 0.1135 | 0.1135 | met | routed standard cells, slow and fast corners |
| violations left after detailed routing | at most 0 | 0 |  | tt | 0 | 0 | met | routed standard cells |
| ripple at 100 MHz, worse of mid-scale and full scale; extracted core | at least 30 | 52.559 | dB | ss_cold | 52.559 | 59.653 | met (stretch) | extracted bias, core, drivers and clock buffer |
| model, two tones near 10 MHz | at most -50 | -70.53 | dBc | ss_cold | -70.66 | -70.53 | met (stretch) | model, parameters from the extracted bias, core, drivers and clock buffer |
| vddd current that the running 200 MHz clock adds while en is low: clock running less clock stopped; whole circuit, ctrl as standard cells | at most 1 | 0.013051 | uA | tt | -0.0056567 | 0.013051 | met on the schematic | extracted bias, core, drivers and clock buffer, ctrl as standard cells |
| full-scale step to within 0.5 LSB, from the latch clock edge; extracted core | at most 2.5 | 0.97586 | ns | ss_cold | 0.71791 | 0.97586 | met | extracted core; bias, drivers and clock buffer schematic |
| full-scale step to within 0.5 LSB, from the latch clock edge; extracted driver | at most 2.5 | 1.0071 | ns | ss_cold | 0.67455 | 1.0071 | met | extracted driver; bias, core and clock buffer schematic |
| full-scale step to within 0.5 LSB, from the latch clock edge; extracted clkbuf | at most 2.5 | 0.95749 | ns | ss_cold | 0.65231 | 0.95749 | met | extracted clock buffer; bias, core and drivers schematic |
| 20 mV 10 MHz ripple on vdda against the differential output it causes, at full scale; extracted bias with mismatch | at least 40 | 49.365 | dB | tt sample 3 | 49.365 | 49.407 | met | extracted bias; core, drivers and clock buffer schematic |
| as ripple_fullscale, with four mismatch samples at every corner; extracted bias | at least 40 | 48.136 | dB | ss_cold sample 3 | 48.136 | 49.633 | met | extracted bias; core, drivers and clock buffer schematic |

Figures of `signoff run` in the CI run of 2026-12-26 on commit 1780661
(`.ci/run` on a clean clone, 62.6 minutes on 8 cores), from that run's
spec/table.md, the drawn leaves' own rows last. All five configurations
ended SIGNOFF PASS and the planted faults were caught. Rows whose decks
hold ctrl's standard cells read "met on the schematic", because ctrl is
not drawn yet. signoff/pending lists what is open, and doc/datasheet.rst
gives each figure's conditions and history.

## Layout

Four leaves are drawn from the kit's transistors by short Magic scripts
(layout/core.tcl, layout/driver.tcl, layout/clkbuf.tcl, layout/bias.tcl) and checked in CI:
DRC clean in the kit's deck, LVS matched, LU.a, LU.b and the wide-metal
spacing measured by layout/rules.py, extracted with capacitance only, and
simulated in place of the schematic in every bench that holds them. ctrl
is not drawn. The top level stays SPICE (netlist/iritxdac.spice),
with its wires estimated from the floorplan below.

| Leaf | Size | Contents |
|---|---|---|
| core | 163.94 um x 97.84 um | 16 x 16 units in a ring of dummies, each unary cell spread four to a quadrant about the centre and the binary cells in the centre, switch pairs in a row along the bottom, outp and outn routed alike to the left edge |
| driver | 8.6 um x 31.17 um | four bands between vss and vddd rails: the write stacks with the clock and data inverters between them, the master nands and the keepers, the slave's tri-state inverters with the gate line buffers, and the output stages; each half the mirror image of the other about the cell's centre line, wiring included, so that q and qb, gp_mid and gn_mid, gp_drive and gn_drive, and gp and gn carry the same wiring; the slave's shared clock NMOS M22 as two fingers about the centre line, with tail between them; gp and gn pins on the top edge, d, setb and clrb on the bottom edge |
| clkbuf | 63.2 um x 59.6 um | the 58 um x 58 um cap_cmim on vlow over the clock gate, clock driver, ivlow mirror and vlow clamp, the clamp in an NWell of its own on vlow, clk_l and vlow pins on the left edge |
| bias | 163.88 um x 74.2 um | the vcn and vbn cap_cmim side by side along the bottom edge, their top plates dropped to the vcn and vbn pins between them, R1 and R4 in that gap and R3 as four 30 um bars beside the vcn capacitor; the drive branch M13 and M14 and the vcn replica M15 under the vbn capacitor; the PMOS mirror M10 to M12 in one row, and above it the reference row with M7, M8 and M9 interdigitated about M7's centre finger, dummies at the row ends and the cascodes beside them; the enable and bypass logic and the vbn switches right of the vbn capacitor; vbn, vcn and vss on metal4 at the bottom edge over the core's pins, iref on the top edge, en, fast, ivlow and vddd on the right edge, vdda on the left |

| Extracted wiring (capacitance only) | Value |
|---|---|
| core: outp, outn | 122.4 fF, 121.6 fF |
| core: vbn and vcn to outp and outn, to the cells' common nodes | 0 fF, 30 fF and 64 fF in all |
| driver: gp, gn | 2.35 fF, 2.35 fF |
| driver: gp_drive, gn_drive | 7.08 fF, 7.08 fF |
| driver: gp_mid, gn_mid | 3.31 fF, 3.31 fF |
| driver: q, qb | 6.78 fF, 6.79 fF |
| driver: tail | 2.89 fF |
| driver: clk_l, vlow | 3.51 fF, 5.31 fF |
| clkbuf: clk_l, vlow (less the cap_cmim) | 4.34 fF, 47.1 fF, most of it the clamp's NWell |

The driver figures are sums over the capacitors of `signoff extract` on
commit 41f0c7f, the clock buffer's on commit 1ba585d, the core's on commit f9c1145, where
the drawn core last changed (a later commit only derives the switch row's
offsets from the switch width, with the same shapes on every layer by
KLayout XOR).

The 19 drivers sit in one row under the core's switch row, unflipped and
abutting on an 8.6 um pitch, each below its own cell's switch pair. clk_l
(Metal2, 0.3 um) and vlow (Metal2, 0.7 um) run through every driver as
rails, so the row joins them by abutment, and the clock buffer feeds both
from the row's right end, away from outp and outn, which leave the core on
the left. Each gate line leaves the driver's top edge on Metal5, crosses a
4 um channel and jogs along it on Metal4 to its pin on the core's bottom
edge. The row is centred on the core while the narrow binary pairs sit in
the middle of the switch row, so the longest jogs are those of the unary
cells beside them (12.4 um for gp7).

| Quantity | Value |
|---|---|
| driver row | 19 drivers on an 8.6 um pitch, 163.4 um long, x = -1.26 to 162.14 um in the core's coordinates |
| channel between the core and the row | 4.0 um |
| clock buffer | right of the row from x = 163.14 um, bottom edges aligned |
| clk_l | 163.4 um along the row inside the drivers, 3.1 um from the clock buffer |
| vlow | 163.4 um along the row inside the drivers, 16.8 um from the clock buffer |
| gate lines | 4.3 to 16.4 um, of which the jogs are 0.3 to 12.4 um |
| bias | above the core, its origin at x = 0, y = 81.33 um in the core's coordinates, 4.0 um of channel between them |
| vbn, vcn, vss | 4.0 um each, straight down from the bias's bottom-edge pins to the core's top-edge pins |
| ivlow, en, fast | 239.4, 158.4 and 144.1 um, down the right side of the bias and the core to the clock buffer (ivlow, en) and to the driver row's bottom (fast) |

layout/floorplan.py types out these wires (build/wires.spice) from the
floorplan and the pins of the four GDS files, as capacitance to the
substrate from the kit's Magic extraction rules, and every deck that holds
the drivers instantiates it. The wires inside the drawn leaves come from
their extraction. Where a configuration simulates the drivers as
schematics (signoff/core.toml, signoff/clkbuf.toml, signoff/bias.toml),
the wires also carry clk_l's and vlow's wiring inside the row, 19 times
what one drawn driver extracts (3.51 fF and 5.31 fF on commit 41f0c7f).
The bias's own wires (vbn, vcn, ivlow, en and fast) are a second
subcircuit of the same file. The lengths in the table above are from
`layout/floorplan.py --table` on the GDS of the CI run of 2026-12-26 on commit 9ea0779.

The planted layout fault (tests/faults/layout_centre_cell.patch) types one
unit of the centre block to the wrong binary cell, and the core's LVS
catches it. The drawn driver, clock buffer and bias bring no planted fault
of their own, because their DRC and LVS are the same checks of the same
tool, which that fault already shows to catch a slip. The planted driver
and bias faults, which move the model's SNDR and the full-scale ripple
row, patch the schematic and the layout alike, so the macro's LVS matches
and the extraction carries the slip.

doc/core_layout.png, doc/driver_layout.png, doc/clkbuf_layout.png and
doc/bias_layout.png are layout/plot.py's plots of the GDS files of the CI
run on commit 9ea0779, each captioned with that run by doc/curves.py
(`make doc/core_layout.png RUN="CI run of <date> on commit <hash>"`).

## Building and testing

The project needs ngspice 45 with d_cosim, xschem, Magic, Netgen, KLayout with
its Python module, Verilator, Icarus Verilog, Yosys, Python 3 with numpy,
pytest and pytest-xdist, matplotlib for the datasheet's curves (doc/curves.py, not run in CI), OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, the IHP SG13G2
kit under `PDK_ROOT`, and `signoff`, the project's sign-off tool. `make`
netlists the xschem leaf cells, types out the core's schematic, draws the
core, the driver, the clock buffer and the bias with Magic, types out the top-level
wires from the floorplan (layout/floorplan.py), builds ctrl for ngspice and
synthesises it onto the kit's standard cells. `make test` runs eight jobs
side by side, each printing its output when it ends: the pytest tests
across the cores, the project's own check of three layout rules on each
drawn leaf (layout/rules.py: the well and substrate tie distances LU.a and
LU.b, and the wide-metal spacing), the hold bench at every corner (no row
of the specification uses it, so signoff run leaves it out, and its deck
fails the run when the latches do not start at full scale or mid-scale
is not held), `signoff run` on signoff/core.toml, signoff/driver.toml,
signoff/clkbuf.toml and signoff/bias.toml, each of which checks its drawn
leaf's DRC and LVS, extracts it and simulates that leaf's own row with it
extracted (settling for the first three, full-scale ripple with mismatch
at every corner for the bias), and `signoff run signoff/iritxdac.toml`,
which simulates every bench at the typical, slow-cold and fast-hot
corners, with the extracted bias, core, drivers and clock buffer wherever
they are simulated, and holds each figure to the specification. The last line of each is the verdict, and only SIGNOFF PASS
is signed off. Rows that are not met yet, and parts not built yet, are
listed in signoff/pending with their
reasons. CI runs `.ci/run`.

ctrl goes through the stock OpenROAD flow as the bench flow (flow/ctrl.sh,
also `make flow`), from synthesis to detailed routing, and is timed at the
slow and fast corners with a 5 % derate. Its registers take clk through a
gate that en holds shut (rtl/clock_gate.sv, kit cells under SYNTHESIS), so
that while en is low the running clock reaches only the gate's nor and and.
The flow builds its clock tree from the gate's output for the same reason.

The real-number model (model/iritxdac_model.sv) is the macro in one
SystemVerilog module, with ctrl inside. The bench model (model/bench.py)
simulates the extracted bias, clock buffer, drivers and core at each corner
and mismatch sample: a static deck (the 256-code sweep, output conductance,
vdda ripple gain, .noise at mid-scale and full scale, and the bias's
wake-up) and a step deck through the drivers (rising and falling delay and
time constant, and glitch, of each element, and when each element's gate
lines cross as it turns on and off). It writes the
model's parameters, runs the model in its Verilator harness (`make model`),
and prints the model's SNDR on a 4096-sample tone of 199 cycles, each
sample the mean output over the period that holds its code, its
two-tone IMD3, and its largest static difference from the same run's
transistor sweep. The element currents come from 20 of the 256 codes, so
the other codes test the model. It also prints each element's turn-off
minus turn-on delay, the worst unary cell's and the unit-weighted mean.
The model's noise is an estimate from .noise, because ngspice has no
periodic noise analysis: white noise at the mid-scale level on each side,
and the bias's share, which scales every unit alike, from what full scale
adds.
doc/datasheet.rst describes the macro for its users.

| Folder | Contents |
|---|---|
| schematic/ | xschem leaf cells: bias, unit, switch, driver, clkbuf |
| netlist/ | the core's schematic (typed out by core.py), the top level, ctrl for d_cosim, the script that maps ctrl onto standard cells, and the drivers' row setting for each configuration |
| layout/ | the Magic scripts of the core, driver and clock buffer with their shared painting procedures, the floorplan's wire estimate, the plots and the layout rule check |
| rtl/ | ctrl and its clock gate in SystemVerilog, and the vector wrapper for d_cosim |
| model/ | the real-number model, its harness, and the model bench with its decks |
| flow/ | ctrl's configuration, constraints and script for the stock OpenROAD flow |
| benches/ | ngspice decks and their shared fixture and stimulus |
| measure/ | SNDR, SNR and two-tone IMD3 measurement |
| tests/ | pytest tests, logic tests, planted faults and test inputs |
| doc/ | datasheet with its table and curves and the scripts that make them, design review, design failures, corner crossings, CI times |
