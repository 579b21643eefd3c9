Design review
=============

The plan was reviewed before design work by reviewers who had no part in it
and who worked concrete failing cases through it by hand. A second reading of
the plan added three cases on the benches. Each finding below is kept with the
change it caused and the test or run that covers it.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR1
     - serious
     - ctrl's outputs moved 0.35 ns after the rising edge that also clocked
       the latches, so at the 127 to 128 crossing some latches took word
       n + 1 and others word n, and the latency moved between corners.
     - The latches capture on the falling edge (clkbuf inverts), leaving
       about half a period of setup and hold.
     - function bench at every corner: every sample is compared with the
       code read at the pins 1.5 cycles earlier, and ready must rise 160 to
       170 ns after en.
   * - DR2
     - serious
     - 20 mV at 10 MHz across the reference source's 0.2 pF moves iref by
       0.25 %, which reaches the output at full scale at 38 dB.
     - vbn is filtered by a series rppd and the hold capacitor, bypassed while
       fast is high.
     - ripple bench with the specified reference source tied to the rippled
       vdda, every corner with mismatch.
   * - DR3
     - serious
     - At code 128 the output is one unit current, so an unsettled bias
       passes the wake figure while the first full-scale code after ready is
       far off.
     - The wake figure is the latest of the differential output, the common
       mode and ready; the function bench steps to full scale in the first
       cycle after ready.
     - wake bench at every corner; function bench.
   * - DR4
     - serious
     - With en raised before the clock runs, the latches kept a stale code.
     - en low sets and clears the latches to the code-128 pattern through
       asynchronous inputs.
     - hold bench (en raised with the clock stopped and the latches at full
       scale; en falls once at 1 ns first, so that the cycle model of ctrl
       is reset as the silicon's level-held flops are); logic reset test.
   * - DR5
     - moderate
     - With en high while the supplies ramp, ctrl powers up in a random state.
     - en must be low while the supplies ramp and for two cycles after.
     - logic reset test in Icarus (unknown start) and Verilator (random
       start, three seeds).
   * - DR6
     - moderate
     - A fixed 0.784 mV LSB fails a correct circuit by 11 LSB at the rppd
       corners.
     - Every bench takes its LSB and line from its own codes 0 and 255.
     - function, dnl and wake benches.
   * - DR7
     - moderate
     - The tone bench records 128 samples while the measurement asked for
       4096.
     - measure/spectrum.py takes the record length and cycle count and fails
       any other length.
     - tests/test_spectrum.py; tone bench, where the check also refused a
       record that ngspice wrote past its end (Design failures, Tone samples
       written past their end).
   * - DR8
     - moderate
     - Pulling iref to vss in power-down draws 1.32 uA through the source's
       1 Mohm.
     - A series switch opens the iref input while en is low, and every mirror
       output is cut.
     - idle bench at ff_hot with the source's 1 Mohm in place.
   * - DR9
     - moderate
     - 19 gate discharges land on vlow in a full-scale step.
     - vlow clamp with about 5 pF, budgeted at 0.5 mW.
     - settle bench prints the vlow bump; power bench.
   * - DR10
     - moderate
     - The CPU table left out faults and layout checks.
     - Short benches for faults; measured times replace estimates.
     - Measured CI time, generated from the CI run's logs: 192.5 CPU
       minutes in the benches and 47.0 minutes of wall time on 8 cores in
       the CI run of 2026-12-25 on commit d87aa29, with the core drawn and
       both configurations run.

Bench review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 40 20

   * - Case
     - Failing case
     - Resolution
     - Test or run
   * - 1
     - Every figure is scaled to the run's own codes 0 and 255, so a mirror
       ratio of 10 or swapped outputs would pass.
     - The function bench prints the full-scale current and the share that
       outp sinks at code 255, and fails its run, and so the
       function_corners row, unless they are 2 mA within 5 % and above 0.99.
     - function bench, every corner.
   * - 2
     - The wake bench took its settled value from the end of its own run,
       about 100 ns after fast drops, while the vbn filter's time constant
       is hundreds of ns.
     - The wake bench simulates a second copy of the blocks held at code 128
       with en high and fast low from the start, and compares against it.
     - wake bench, every corner.
   * - 3
     - An ideal reference current drives the open pin far above vdda before
       wake-up, and its charge speeds the start.
     - The bench reference is a kit PMOS mirror from vdda with the 1 Mohm and
       0.2 pF, on from the start, with en low.
     - wake, function, tone and idle benches.

Circuit review
--------------

The first landed circuit was read again, netlists and decks, with the runs
named in each case. Each case is fixed at its cause.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - Case
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - 1
     - serious
     - At ss_cold full scale the unit source sat 14 mV above its saturation
       voltage, with an Early voltage near 2 V, and the cascode 59 mV, so
       vcn's share of the supply ripple reached the output and the
       full-scale ripple row held by 0.19 dB.
     - The unit source is 3 um by 2.35 um (7.05 um2, W/L 1.28, sigma
       1.4 %), its cascode 3 um wide, the switch 2 um a unit, the
       reference and its copies rescaled, vcn made by a replica of the
       reference cascode gate, and R4 5 % longer than R2 scaled, which lifts
       the units' Vds by 10 mV.
     - ripple bench, every corner and sample: prints the source, cascode and
       on-switch margins over saturation at full scale and fails its run
       under 50 mV. Corner crossings: ripple at each crossing.
   * - 2
     - serious
     - vcn followed 10.7 % of the vdda ripple, mostly the reference
       current's ripple mirrored onto the vcn diode, and fastb, made on
       vdda, put the whole ripple on the 128 um bypass gate beside vbn.
     - vcn is filtered (R3 and C3, bypassed while fast is high), fastb is
       made on vddd, and the core keeps vbn and vcn away from outp and outn
       (0 fF between them in the extraction).
     - ripple bench on the extracted core, every corner with mismatch.
   * - 3
     - moderate
     - vbn at ready rested on leakage across the 80 kohm filter resistor
       cancelling the bypass's charge at ff_hot, and a design note said the
       wake-up row was pending when it was not.
     - R1 is 13 kohm and the bypass a quarter of its size, so both errors
       shrink at the cause, and the drive cascode sits on vcnr. The note is
       corrected. Later the bypass gates swing to a clamp that follows
       M16's threshold, M18 pulls vbn to vbnd instead of vss, and vcn
       settles faster (Design failures, vbn high before fast drops at
       ss_cold, and the two cases after it).
     - wake bench, every corner: prints vbn_error_mv and current_error_pct
       when ready rises.
   * - 4
     - serious
     - The dnl and ripple benches drove the 38 switch gates with behavioural
       sources, so no driver was in the circuit that those rows judge.
     - The ripple bench holds the 19 driver cells at the code through their
       set and clear inputs, fed through 50 ohm. The dnl bench does the
       same only outside CI: with mismatch its runs took over 20 minutes
       each, so in CI it still sets the gates at the drivers' DC levels, and
       the case stays open on the pending list.
     - ripple bench; dnl bench (listed).
   * - 5
     - moderate
     - en and fast, at vddd level, drive PMOS gates on vdda (M22, M1, M3), so
       with the supplies apart a PMOS that should be off is partly on.
     - en is restored to vdda level by a second inverter on vdda for M22,
       and fastb is made on vddd, whose PMOS gates it drives.
     - Corner crossings: idle and wake at both supply pairs.
   * - 6
     - moderate
     - The leaf schematics were device pins on labels with no wire drawn.
     - bias, unit, driver and clkbuf are redrawn with wires, grouped and
       named by function; their netlists were compared device by device with
       the ones before the redraw (bias after its redesign).
     - make netlists.

Model and macro review
----------------------

The landed macro was read again with the model's record, its planted faults
and the CI run on commit 11bdad8 in hand. Cases M6 and M7 were met while
mending M1 and M2.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - Case
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - M1
     - serious
     - The harness averaged each sample from one falling edge to the next,
       while the output moves 0.5 ns after it, so every sample mixed two
       codes. Ideal elements with a 0.1 ns time constant read 51.15 dB at a
       0.6 ns delay and 53.08 dB at 2.5 ns against the quantiser's 49.92 dB,
       and a common delay moved the model's SNDR.
     - Each sample is the mean over the period that holds its code, from
       the falling edge plus the model's output delay.
     - tests/test_model.py: every sample holds its code at delays of 0, 0.6
       and 2.5 ns, a 0.1 ns time constant costs under 0.2 dB, known glitch
       areas, a shifted delay leaves the record; the sndr row in CI.
   * - M2
     - serious
     - The model moved every element after its rising delay, and the
       full-scale fall gave only a glitch. A driver whose elements fall
       0.37 ns late read 49.99 dB at tt, as a sound one does.
     - Rising and falling delay and time constant for each element.
     - test with known rising and falling delays; the planted fault
       driver_buffer_default on the sndr row.
   * - M3
     - moderate
     - No planted circuit fault moved a figure of the model.
     - The qb buffer's PMOS left at the symbol's default width, which the
       sndr row catches at ss_cold and tt.
     - [[fault]] driver_buffer_default in CI.
   * - M4
     - moderate
     - CI took 55 minutes against its 30-minute aim, and the pending list
       no longer said so.
     - pytest across the cores, the hold bench and both configurations side
       by side, static sweeps in half codes.
     - Measured CI time; ci_under_30_minutes stays listed while it is over.
   * - M5
     - minor
     - The switch pair, one of the four analog blocks, was two device lines
       typed out by the core's script, not a leaf schematic.
     - schematic/switch.sch, its width from the cell's unit count, placed
       once a cell.
     - LVS of the drawn core in signoff/core.toml.
   * - M6
     - moderate
     - With the window at the output's delay, the noise, drawn at the
       falling edge, would have been averaged over two draws, and a wait
       that the delay lengthened moved the noise sequence by one draw.
     - Noise drawn at the output's delay; the codes run without a break.
     - a shifted delay leaves the record, noise included.
   * - M7
     - moderate
     - The static transfer's fourth period ended after quicker elements had
       started on the next code: 0.0099 LSB of disagreement at tt, 0.57 LSB
       with binary elements 0.2 ns quick.
     - The third of four periods is read.
     - test with quicker binary elements.

Drawn driver and clock buffer review
------------------------------------

The drawn driver and clock buffer, their floorplan and the benches around
them were read again with the leaves' extractions and a settle run at tt
on each configuration in hand.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - Case
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - L1
     - serious
     - The planted driver fault narrowed M27 in the schematic alone. With
       the drawn driver in the macro, LVS in the macro's extraction failed
       on it, which is a crash and no catch, so no planted fault moved a
       figure of the model.
     - The fault narrows M27 in the schematic and the layout alike, and
       LVS matches.
     - [[fault]] driver_buffer_default in CI; extraction of the patched
       driver by hand.
   * - L2
     - moderate
     - Configurations that simulate the drivers as schematics would have
       lost clk_l's and vlow's wiring along the row (88 fF and 57 fF), so
       the clock buffer's own settling row would have been judged on a
       lighter load than the macro's.
     - The top-level wires carry that wiring, taken from the drawn
       driver's extraction, wherever the drivers are schematics
       (netlist/drivers_schematic.spice).
     - settle bench of signoff/clkbuf.toml and signoff/core.toml.
   * - L3
     - minor
     - The gate lines differ in length by the jog to each pair (4.3 to
       16.4 um), which could skew the cells' edges.
     - None needed. They add 0.26 to 0.97 fF to a unary switch gate of
       about 60 fF, under 2 %.
     - build/wires.spice; the model's per-element delays in the step deck.
   * - L4
     - minor
     - The driver's GDS is 8.66 um wide on its 8.6 um pitch, because its
       tie strips write pSD 0.03 um past each side.
     - The implant merges with the neighbour's; the floorplan takes the
       outline without implants.
     - three abutted copies DRC clean (hand run); tests/test_floorplan.py.

Macro and mode plan review
--------------------------

The plan for the drawn bias, the macro's assembly and data-weighted
averaging was reviewed by a reader with no part in it, by hand
calculation and one Yosys run of ctrl with a sketch of the rotator.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR11
     - serious
     - With dem high, about 15 (1 - \|s\|) unary cells switch every
       period. With the drawn driver's turn-off 37 ps (tt) and 57 ps
       (ss_cold) behind its turn-on, each adds 8 delta / T LSB, and the
       worst ss_cold sample's model SNDR falls to about 44.6 dB.
     - The driver's turn-off minus turn-on delay is held within 9 ps at
       every corner and mismatch sample; rows of the project's own for
       the model's SNDR with dem high; dem tied low until they are met.
     - The delay budget: the model bench prints each element's difference,
       the worst unary cell and the unit-weighted mean at every corner and
       sample. The mode and its rows are not built yet, so the rest of
       DR11 is not covered.
   * - DR12
     - serious
     - A 163.4 um x 25 um ctrl strip cannot come out of the stock flow:
       its core margin and ring take more than the strip, and six rows
       would be 87 % full before buffers.
     - A strip under the driver row and clock buffer, about 227 um wide,
       with a die area and power grid of the project's own.
     - Not covered yet: the macro is not assembled (signoff/pending,
       macro).
   * - DR13
     - serious
     - The plan's CPU table read about 220 CPU minutes and 30 minutes of
       wall time against 210 to 282 and 40 to 52 measured, before the bias
       and macro configurations.
     - Measured times replace the estimates; the whole-circuit tone with
       dem high is a make target; ci_under_30_minutes stays listed.
     - doc/ci_time.rst from each clean-clone run; the shortening itself is
       not done yet.
   * - DR14
     - minor
     - vdda and vss straps on TopMetal1 over the bias would short to the
       cap_cmim top plates (vbn, vcn), and vdda over the core couples into
       vbn.
     - vss on TopMetal2 over the core and the bias, vdda kept inside the
       bias, no TopMetal1 over either capacitor.
     - The drawn bias keeps TopMetal1 to its capacitors' top-plate tabs
       (layout/bias.tcl). The macro's straps and LVS are not covered yet.

Symmetric driver review
-----------------------

The redesigned driver (commit cd6889f) was read by a reviewer with no part
in it, with short ngspice runs of the drivers, the clock buffer and the
bias around ideal cell currents, and the benches that hold the driver.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR15
     - serious
     - Without mismatch the difference stayed under 0.13 ps at every
       corner, but with it the worst element at ss_cold read 10.85 ps
       (seed 2), with a spread of 3.4 ps over 38 draws, so the 9 ps budget
       would likely be missed over four samples.
     - The slave's two nmos clock devices became one shared by both
       sides, and the devices of the early edge were widened (slave
       pull-downs, first buffer's pmos, second buffer's nmos). The worst
       unary cell at ss_cold went from 7.0 to 5.4 ps over four samples
       (Design failures, Symmetric driver).
     - The model bench's delay difference at every corner and sample: the
       worst unary cell read 4.02, 5.48 and 4.23 ps at tt, ss_cold and
       ff_hot in the CI run on commit 9ea0779.
   * - DR16
     - moderate
     - The hold bench set only q, but the state lives in the master, so
       at tt the operating point left m and mb at 0.55 V and both gates at
       vlow: the latches never started at full scale, and the bench would
       pass on a latch that held nothing.
     - The bench sets m, mb, q and qb of every driver and fails when the
       output does not read full scale before en falls.
     - hold bench at every corner in make test; in the CI run on commit
       9ea0779 the output started within 1.2e-4 codes of full scale.
   * - DR17
     - minor
     - The configurations still named the old driver's GDS while its
       schematic had changed, so LVS would fail and the figures would be
       the old driver's.
     - The driver is redrawn for the new schematic.
     - signoff/driver.toml (DRC, LVS, settling on the extracted driver),
       SIGNOFF PASS in the CI run on commit 9ea0779.
   * - DR18
     - minor
     - The step deck turned u1 to u14 off 2 ns after it turned them on,
       before vlow had recovered from their bump (9 mV high at tt), which
       read -0.94 ps at ss_cold against about 0 at a 5 ns spacing.
     - Two idle periods stand before and after the steps of u1 to u14.
     - model bench's step deck.

Disabled current review
-----------------------

A whole-circuit run with ctrl as standard cells and en low found the case
below.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR19
     - moderate
     - With en low and clk running, ctrl's 28 registers drew 89 uA from
       vddd at tt.
     - Registers take clk gated by en, through a latch opening in clk's
       low phase.
     - idle bench, disabled_clock_current at every corner.
