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

RESULTS_TABLE

## Building and testing

The project needs ngspice 45 with d_cosim, xschem, Verilator, Icarus Verilog,
Yosys, Python 3 with numpy and pytest, the IHP SG13G2 kit under `PDK_ROOT`, and
`signoff`, the project's sign-off tool. `make` netlists the xschem leaf cells,
types out the core, builds ctrl for ngspice and synthesises it onto the kit's
standard cells. `make test` runs the pytest tests, then the hold bench at
every corner (no row of the specification uses it, so signoff run leaves it
out, and its deck fails the run when mid-scale is not held), and then
`signoff run signoff/iritxdac.toml`, which simulates every bench at the
typical, slow-cold and fast-hot corners and holds each figure to the
specification. Its last line is the verdict, and only SIGNOFF PASS is signed
off. Rows that are not met yet, and parts not built yet, are listed in
signoff/pending with their reasons. CI runs `.ci/run`.

| Folder | Contents |
|---|---|
| schematic/ | xschem leaf cells: bias, unit, switch, driver, clkbuf |
| netlist/ | the core (typed out by core.py), the top level, ctrl for d_cosim, and the script that maps ctrl onto standard cells |
| rtl/ | ctrl in SystemVerilog |
| benches/ | ngspice decks and their shared fixture and stimulus |
| measure/ | SNDR and SNR measurement |
| tests/ | pytest tests, logic tests and test inputs |
| doc/ | design review, design failures, CI times |
