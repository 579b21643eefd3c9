Design failures
===============

Each failure met while designing, with its cause and fix. Runs named here are
hand runs of one block or bench at one corner unless stated.

Bias
----

Half the full-scale current at ss_cold
   The iref series switch was a lone NMOS with its source near 0.5 V, so at
   ss_cold it had almost no overdrive and the pin rose to the supply. The
   array gave 0.97 mA. The switch is now a transmission gate, and the pin sits
   above a 1.5 kohm rppd that biases the reference cascode.

Mirror ratio 7 % high
   The copy that feeds the PMOS mirror had no cascode, so its drain sat
   0.3 V above the reference's and channel-length modulation raised every
   unit current by 7 % at tt and 10 % at ff_hot. Cascodes were added on both
   copies (M24, M25), and the PMOS mirror went to L = 1 um after it still read
   4 % high at ff_hot.

No start-up
   With the copies cascoded from vcn, and vcn made by the PMOS mirror that
   the copies feed, the bias had a second stable point at zero current and
   stayed there in the first wake-up run. The reference cascode gate is now
   vcnr, iref across R2 above vbnr, which needs no loop.

Slow wake-up at ss_cold
   An 8 um bypass gate left vbn 3.8 % low 90 ns after en. Near 0.5 V both
   halves of the gate have under 0.1 V of overdrive at ss_cold. The gate was
   widened to 104 um (NMOS) and 128 um (PMOS), with the PMOS well on vbnd,
   which removes its body effect.

vbn filter pole at 1.6 MHz
   The array gates present about 6 pF in moderate inversion, not the 20 pF
   assumed, so 10 kohm and 4 pF gave a pole near 1.6 MHz and the full-scale
   ripple row read 38.6 dB at ss_cold. R1 went to 80 kohm, and later to
   13 kohm, once the array gates had grown to 9 um2 and the ripple reaching
   vcn was filtered (Charge left on vbn when fast drops).

Supply ripple through the bypass gate
   The PMOS half's well on vdda coupled 0.8 % of the ripple onto vbn. Its well
   moved to vbnd. Narrowing it to 32 um to cut its overlap instead left a
   1.7 % step on the output when fast dropped, because the two halves'
   charges no longer cancelled.

Charge left on vbn when fast drops
   Equal 128 um halves left -0.87 mV on vbn at tt (-0.56 % of full scale),
   which the 80 kohm filter takes microseconds to remove. Driving the gates
   with slow edges made it worse (+0.64 mV from the overlap after turn-off),
   and feeding fastb from vbnd left the PMOS half too weak to take up the
   NMOS half's charge. With the NMOS half at 104 um the step read -0.13 mV
   at tt, +0.29 mV at ss_cold and -0.82 mV at ff_hot. The wake-up row was
   met in the CI run of 2026-12-25, but only because about 17 nA of leakage
   at ff_hot, which drops across the filter resistor once the bypass opens,
   happened to cancel the step (Design review, circuit review case 3).

   Half-size dummy switches on vbn, tried at several ratios, moved the step
   by over 1 mV for each quarter of the switch's width and in opposite
   directions at ss and ff, so no fixed ratio served every corner. Slow
   edges on fast (5 and 20 ns) did no better. The fix is at the cause: R1
   fell to 13 kohm, which cuts the leakage drop sixfold, and the bypass to a
   quarter of its size (28 um NMOS, 32 um PMOS), which cuts the charge
   fourfold. The drive branch's cascode M13 moved from vcn to vcnr, which is
   up within 20 ns of en, because while vcn was still charging it starved
   the branch and vbnd overshot to 0.85 V at ss_cold. The current error
   when ready rises now read -0.02 % at tt, +0.01 % at ss_cold and -0.05 %
   at ff_hot (hand runs of a deck of the bias and the schematic core held
   at code 128, no mismatch, fast falling at 156 ns with a 0.1 ns edge). The
   wake bench prints this error as current_error_pct.

Supply ripple through vcn
   vcn followed 10.7 % of the vdda ripple at ss_cold, and the unit source
   sat 14 mV above its saturation voltage there, so the full-scale ripple
   row stood on 0.19 dB. Resizing the unit for headroom alone (below) raised
   the figure only to 44.8 dB: with vcn held by an ideal source the figure
   read 66.5 dB, and with the reference source's supply held clean vcn's
   ripple fell from -20 to -25 dB. The main path was the reference current's
   own ripple, mirrored through the PMOS mirror onto the vcn diode, which
   the vbn filter did not cover. vcn now comes from vcnd through R3
   (20 kohm) with C3 (5 pF) and the cascode gates, a pole near 0.9 MHz,
   bypassed while fast is high. With fastb moved to vddd, the full-scale
   figure at ss_cold read 50.7 dB on the schematic core and 49.3 dB on the
   extracted one (hand runs of signoff sim on the ripple bench at ss_cold,
   no mismatch).

Unit source at the edge of triode
   At ss_cold full scale the 2 um by 3.5 um unit source sat 14 mV above its
   saturation voltage, with an Early voltage near 2 V (Design review,
   circuit review case 1). The source is now 3 um by 3 um (9 um2, gm/Id
   10.6, a current sigma of 1.4 %), the cascode 3 um wide, the switch
   1.25 um a unit, and the reference and its copies scaled to match, with
   R2 lengthened so that the reference unit sits at the array units' Vds.
   At ss_cold full scale the margins over saturation read 80 mV for the
   source, 60 mV for the cascode and 419 mV for the on switch (ripple
   bench, hand run of signoff sim at ss_cold on the extracted core), and
   85, 56 and 420 mV once vcn came from a replica (Cascode out of
   saturation when slow and hot).

Cascode out of saturation when slow and hot
   At ss, 1.08 V and 85 C (a corner crossing) the cascode read 68 mV below
   its saturation voltage at full scale, and at ff, 1.08 V and 85 C it read
   5 mV above, while the source had 135 and 164 mV. vcn came from a diode
   at 36 times the cascodes' current density, whose gate voltage falls
   less with temperature than theirs, so the units' drains rose with
   temperature by more than their saturation voltage did. vcn now comes
   from a replica of the reference's cascode gate: 32 units at the unit's
   density under R4, which is R2 scaled by 100/250, so the units sit at the
   reference unit's Vds. With R2 at 9.5 um the margins of source and
   cascode read 85 and 56 mV at ss_cold, 80 and 186 mV at tt, 71 and 326 mV
   at ff_hot and 55 and 121 mV at ff, 1.08 V, 85 C, but 58 and 19 mV at
   ss, 1.08 V, 85 C (hand runs of signoff sim on the ripple bench, no
   mismatch). There the source and cascode share only 77 mV between them,
   because the switch's gate drive and the two saturation voltages leave no
   more, so no vcn serves.

   The source is now 3 um by 2.35 um (7.05 um2, W/L 1.28, no less area
   than the first unit's 7 um2), which lowers its saturation voltage by
   about 20 mV, and the switch is 2 um a unit, which lifts the common node
   by about 35 mV. R4 is 5 % longer than R2 scaled, which lifts the units'
   Vds by 9.4 to 10.6 mV (operating points of the ripple deck on the
   schematic core at tt, ss_cold and ff, 1.08 V, 85 C), because at ff,
   1.08 V, 85 C the source read 51 mV with R4 at 9.5 um. With the resize the margins of source,
   cascode and switch read 95.7, 94.1 and 400 mV at ss_cold, 75.8, 379 and
   220 mV at ff_hot, 68.4, 66.1 and 301 mV at ss, 1.08 V, 85 C and 60.3,
   172 and 203 mV at ff, 1.08 V, 85 C (Corner crossings). The wider
   switches add capacitance on the common nodes, so the full-scale ripple
   fell from 47.7 to 46.2 dB at ss_cold, and the vlow bump rose from 78 to
   95 mV at ff_hot.

Cascode margin of the one-unit cell
   In the CI run on commit d87aa29, mismatch sample 4 at ss_cold read the
   cascode of cell 15, the one-unit cell, 27.5 mV over its saturation
   voltage at full scale, against 55.7 mV without mismatch and 57 to 60 mV
   in the other three samples, so the ripple bench's saturation check
   failed that run and with it both ripple rows. Part of that spread was
   the bench's own: each saturation probe is a kit device biased at the
   core's node voltages, and it took a mismatch draw of its own, so its
   reading carried the threshold of a device that is not in the circuit.
   The probes now take no draw (mm_ok=0), and with the resize of Cascode
   out of saturation when slow and hot the four ss_cold samples read 88.1
   to 98.7 mV for the cascode and 92.2 to 98.2 mV for the source (signoff
   sim of the ripple bench at ss_cold, 4 samples, commit f9c1145). The
   check fails its run again under 50 mV.

Array leakage while disabled
   The disabled vdda current at ff_hot reads 2.76 uA on commit f9c1145
   against the 1 uA budget (2.52 uA before the unit went to 3 x 2.35 um). An
   operating point of the idle bench at ff_hot, which agrees with its
   transient to 0.2 %, puts 2.55 uA of it in the array. Every unit stack
   carries 10.0 nA from the on switch of its cell through the cascode and
   source. vbn sits at 12 uV and vcn at 0.14 mV, so the power-down pulls
   work, but the unit source's threshold is only 0.14 V at ff, 85 C, and
   with its gate at vss and 47 mV across it the source still conducts 10 nA.
   The bias draws the other 0.21 uA: 84 nA through M22 into the mirror input
   (M24 and M8 leak 82 nA with their gates at vss), 59 nA from the reference
   source's 1 Mohm through the open input switch (M5 and M23), 36 and 18 nA
   through the off mirror outputs M11 and M12, and 12 nA in the enable
   inverters. With the supplies apart the array draws nearly as much, 2.53
   uA at vdda 1.08 V and vddd 1.32 V. So no change to the bias reaches the
   budget.

   Turning both switches of every cell off while disabled would put a third
   off device in each stack. With the core alone at ff_hot, vbn and vcn at
   vss and the outputs at 1.32 V, the array drew 2.55 uA at mid-scale,
   1.59 uA with both switch gates at vlow's disabled level of 58 mV and
   1.05 uA with both at vss. Even the last does not reach the budget with
   the bias added, and it would give up the mid-scale hold while disabled,
   so it was not taken. Longer units would undo the headroom the unit was
   resized for. The miss is listed (idle_budget).

vbn high before fast drops at ss_cold
   On f9c1145 the wake bench at ss_cold read a current error of 0.081 %
   when ready rose, with vbn 0.105 mV above the settled copy's 10 ns before
   fast fell (0.154 % and 0.16 mV in the CI run before the resize). Node by
   node, the reference pin, vcnr, pgate and vlow matched the settled copy
   within 4 uV by 140 ns, but vcn was still 0.9 mV low and rising with a
   time constant of 14 ns: while fast is high vcn charges from the replica
   (R4 and M15, 1.4 kohm) through the bypass (0.47 kohm) into C3 and the
   cascode gates, 7.6 pF. The units' drains rose with vcn, and the gate
   charge the units gave up held vbn above vbnd, which the bypass and the
   drive diode (0.64 kohm and 19 pF) drained no faster than vcn moved. The
   clock and ctrl took no part: the same blocks with en and fast from
   sources and no clock read 0.080 %. The settled copy is a fair copy, so
   the fix is in the bias. C3 is 2 pF and R3 120 um (62 kohm), which puts
   vcn's pole near 0.6 MHz at ss_cold instead of 0.95 MHz, and the time
   constant while fast is high falls to 8 ns. vbn is then within 8 uV of
   the settled copy before fast falls. R3 at 63.5 um, which only kept the
   pole, read 45.6 dB on the full-scale ripple row at ss_cold against
   46.2 dB before; C3 at 1.5 pF with R3 at 90 um and the vcn bypass halved
   read 46.0 dB; and the vcn bypass doubled (M26 at 32 um) made vcn step
   2.6 mV when fast fell, a current error of 0.20 % (hand runs of a deck of
   the wake bench's blocks without ctrl and the clock, fast falling at
   155.5 ns, and of signoff sim's ripple deck, ss_cold).

Bypass charge at tt and ff_hot
   With its gate on fast, M16 had 0.07 V over its threshold at ss_cold but
   0.31 V at tt and 0.56 V at ff_hot, and the channel charge it left on vbn
   stepped vbn by -0.01, -0.14 and -0.32 mV when fast fell. At ff_hot the
   leakage across R1 (Leakage of the vbn power-down pull) took back 0.13 mV
   of that, and the wake bench read current errors of -0.074 % at tt and
   -0.121 % at ff_hot on f9c1145. Halving the bypass cut the step at ff_hot
   to 40 % but left vbn 0.36 mV low at ss_cold when fast fell. The bypass
   gates now swing from 0 to a clamp, a 1 um short NMOS like M16 above a
   PMOS diode, fed 8 uA from vddd by a mirror of ivlow: 0.12 to 0.14 V over
   M16's threshold at tt and ff_hot, and 1.06 V at ss_cold, where the clamp
   asks for more than vddd. M17's gate swings by the same clamp, so the two
   overlap charges keep the balance they had at ss_cold, and M16 and M17
   grew to 36 and 40 um for the smaller drive at ss_cold. The step is now
   -0.01 mV at ss_cold and -0.05 mV at tt and ff_hot. Clamping M16 alone,
   with M17 still on fastb, stepped vbn by +0.31 mV at ff_hot (an ideal
   source in a hand run), and a clamp of a short NMOS above a unit NMOS
   diode sat at 1.00 V at ss_cold, where it left vbn 1.75 mV low when fast
   fell.

Leakage of the vbn power-down pull
   At ff_hot M18, with its source on vss and vbn at 0.36 V, leaked 4.4 nA,
   and the units' gates 6.3 nA more. Across R1 that put the settled vbn
   0.125 mV below vbnd, a drop that the bypass hides until fast falls.
   M18's source is now on vbnd, which M19 pulls to vss while en is low, so
   it has no drain voltage while enabled, and the drop is 0.074 mV, the
   units' own gate leakage. M21 still leaks about 5 nA off vcn at ff_hot,
   0.32 mV across the longer R3; with the vcn bypass's own step of 0.45 to
   0.6 mV, vcn sits 0.7 mV above the settled copy at ready at ff_hot, which
   moves the array current by about 0.02 %. With the three changes the wake
   bench reads current errors of 0.038 %, 0.016 % and 0.053 % at ss_cold,
   tt and ff_hot, with vbn 0.019, 0.000 and 0.045 mV off the settled copy,
   and the wake figure is unchanged at 164.7 ns (signoff sim, no mismatch).

Driver and clock buffer
-----------------------

Gate charge over budget
   The first driver sized its switch gates for speed and loaded vlow with
   0.72 pC a cycle, against the 0.15 pC that the vlow clamp can return
   within a period. The switches and the driver's pull-down were cut back
   until settling and the vlow bump were traded.

Wider clamp slowed settling
   Widening the vlow clamp to hold vlow steadier made full-scale settling
   slower in the settle bench, so the clamp was returned to its smaller
   size.

Wider pull-down slowed settling
   A wider pull-down in the driver also made settling slower in the settle
   bench. The pull-down stays narrow, which keeps the crossing point high.

vlow bump over budget
   A full-scale step moves vlow by 68 mV at tt, 40 mV at ss_cold and 118 mV
   at ff_hot, and it recovers in 3.5, 4.2 and 2.6 ns, over the budget of
   the architecture. Settling still meets its row at the schematic level
   (0.98, 1.13 and 0.88 ns), so the bump is listed and not fixed yet.
   Figures from the settle bench in the CI run of 2026-12-25 on commit
   befe894. With the switches at 1.25 um a unit and the core extracted,
   the CI run on commit d87aa29 read 46, 27 and 78 mV, recovered in 2.9,
   3.5 and 2.4 ns, with settling at 0.99, 1.05 and 0.68 ns.
   With the switches at 2 um a unit the CI run on commit 15c74cc read 56,
   33 and 95 mV, recovered in 3.1, 3.8 and 2.5 ns, with settling at 1.16,
   1.17 and 0.81 ns, still less than half the 2.5 ns of the row.
   With the drivers and clock buffer drawn and extracted, the CI run on
   commit 0b6a53f read 57.7, 34.3 and 98.8 mV, recovered in 3.16, 3.91 and
   2.49 ns, with settling at 1.18, 1.22 and 0.84 ns. The drawing added
   2 mV at tt, so the bump comes from the switch gates' charge rather than
   from the drawn wiring. With the symmetric driver and every analog block
   extracted, the CI run on commit cd7faec read 65.2, 40.4 and 104.4 mV,
   recovered in 2.87, 3.33 and 2.38 ns, with settling at 0.96, 1.03 and
   0.74 ns.

Unequal drive lines in the drawn driver
   In the first drawing of the driver, gn_drive carried 0.7 fF more
   wiring than gp_drive, because its track across the cell ran 0.25 um
   under vlow and the vddd strap ran beside its riser, so the two output
   stages would have switched apart by the wiring. Both were moved away.
   The extraction on commit 1ba585d gives 3.61 fF and 3.64 fF.

MIM clipped by its generator
   Magic's cap_cmim generator clips each side to 30 um unless its wmax and
   lmax are raised, so the first 58 um hold capacitor came out small.
   layout/clkbuf.tcl raises both to 60 um. The kit's deck allows up to
   5625 um2 a device.

Implant past the driver's edge
   The driver's full-width p+ tie strips make Magic write pSD 0.03 um
   past both side edges, so the GDS is 8.66 um wide on an 8.6 um pitch.
   The implant merges with the neighbour's, and three abutted copies are
   DRC clean. layout/floorplan.py takes a leaf's outline without its
   implants.

Planted driver fault against the drawn driver
   Once the macro simulated the drawn driver, the planted fault that
   narrows the qb buffer's PMOS M27 in the schematic alone failed the
   driver's LVS in the macro's extraction (port vddd lacks one PMOS
   source or drain), which is no catch. The 0.15 um device's contacts
   sit away from the stripes drawn for 2 um. The fault now narrows M27 in
   the schematic and the layout alike, with two Metal1 stubs to its
   contacts, and LVS matches.

Slow settle runs
   The default sparse solver took about 900 s for the settle bench. With
   KLU it takes about 100 s and gives the same figures.

Idle run over the time-out
   The idle runs at ff, 85 C with vdda 1.32 V and vddd 1.08 V, and with
   the supplies the other way round, ran past signoff's 30 minutes on the
   bias before 41efa9d (Corner crossings). The circuit was not at fault.
   Rerun on a70821e, the operating point at vdda 1.32 V alone took
   5 minutes and landed within 20 mV of the current circuit's at every
   node. In the current circuit's run at that pair, once ctrl's outputs
   settle in the first nanosecond, only the clock pin and the gated node
   behind it in the clock buffer (86 mV) move, and vdda averages 2.69 uA.
   A profile of the old run's first 0.1 ns counted the same 182 Newton
   iterations and 64 accepted steps as the current circuit's, none
   rejected. The difference was in the matrix: the default sparse solver
   had ordered it into 304,120 fill-ins against 3,585, so each factor took
   about 700 times as long, and factoring took 524 of the 554 s. That
   ordering follows the values in the matrix at its first factor. On the
   same commit it gave 22,376 fill-ins with both supplies at 1.08 V, the
   pair that took 3 minutes, and 163,206 with both at 1.32 V. KLU orders
   the matrix from its pattern, kept 1,495 fill-ins and took 9 s for the
   same 0.1 ns. On the current circuit the default solver happens to order
   well and the idle runs end in about 3 minutes either way, but the idle
   bench now runs on KLU so that the next change to the netlist cannot
   bring the time-out back. Both solvers read 2.6913 uA at vdda 1.32 V and
   vddd 1.08 V. These were hand runs of the run.sp of signoff sim with
   ``rusage all``, on a70821e and on f9c1145.

Measurement
-----------

DC offset counted as signal
   The window spreads a DC offset over bins 0 to 3, which at 7 cycles in 128
   samples overlap the tone's bins. The mean is removed before the window.

Known-noise test scatter
   A single 4096-sample record with Gaussian noise scatters by 0.16 dB rms,
   so a 0.2 dB limit failed about one seed in five. The test averages 16
   fixed seeds.

SNR biased high
   Removing the harmonic bins without refilling them read SNR 0.19 dB above
   SNDR on white noise. The removed bins are refilled at the mean noise level.

Tone samples written past their end
   The tone bench wrote its 128 samples with wrdata from the transient's
   plot, and ngspice wrote them against the plot's 19692-point time scale,
   reading memory past the vector's end for the rest. The measurement
   refused the record (19692 samples where 128 were expected), so nothing
   false was signed. The samples now go into a plot of their own whose scale
   is the sample index. Run: tone deck by hand at tt with reltol 1e-3, which
   read 51.3 dB from its first 128 rows.

Tone run over the time-out
   The whole-circuit tone run did not finish within signoff's 30 minutes at
   tt, with the default sparse solver and with KLU alike. A profile of its
   first 200 ns spent 390 of 453 s loading the matrix (7055 equations, about
   14 ms an iteration) at 35 accepted steps a nanosecond, so KLU, which only
   speeds the factoring, cannot help. The whole run by hand at tt, on the
   core before each cell's units shared one common node, took
   2597 s of analysis at the project's reltol of 1e-4 and 1295 s at 1e-3;
   the 128 samples of the two differ by at most 7.3 uV (0.01 LSB) and both
   read 51.35 dB SNDR. The tone bench runs at reltol 1e-3, and its time-out
   is raised as a guard. The other benches keep 1e-4, since no such
   comparison was run for them.

Drivers in the static sweep
   With the 19 drivers in the dnl bench, held by their set and clear inputs
   and blended across each other over the middle half of each code, a run at
   tt took 3.7 minutes on the schematic core and 6.7 minutes on the
   extracted core, at about 15 Newton iterations a point. Three attempts to
   cut the iterations failed. Half-code steps took 10 minutes, with 32 of
   511 points in dynamic gmin stepping. Asserting the new input before
   releasing the old one, at half-code steps, met gmin stepping 59 times in
   the first 17 minutes and was stopped. Walking the codes
   in an order where one element changes a step (the unary count every 16
   steps, the binary bits in a Gray code between) met gmin stepping 21 times
   in its first 7 minutes and was stopped. The quarter-code sweep with
   blended inputs stays. KLU took the extracted run from 402 s to 226 s of
   analysis with the same 14,983 iterations, where the default solver's
   time an iteration had nearly doubled with the extraction. Raising itl2 to
   200 on top of KLU took 18,469 iterations and 383 s, so it was dropped
   (hand runs of the run.sp of signoff sim at tt, no mismatch).

   With mismatch it was far worse. In a whole CI run on commit 0ab6818,
   of the eight samples at tt two took about 7 minutes, two between 14 and
   19 minutes, and three were still running after 19 minutes; five of them
   had met gmin stepping 48 to 80 times within their first 9 minutes,
   against 12 times in a whole run without mismatch. A fourth attempt, which asserted the new
   input before releasing the old one in steps of a third of the swing, so
   that every point is a chain of gates driven from a forced node, still
   met gmin stepping 45 times in the first 5 minutes of one sample. The CI
   run was stopped. 24 such runs would take several CPU hours, far beyond
   CI's budget, so the dnl bench sets the switch gates at the drivers' DC
   levels again, as before, and the drivers in that bench stay on the
   pending list.

Whole-circuit runs at reltol 1e-3
   The wake and function benches ran 23.6 and 28.6 minutes of analysis at
   tt on the redesigned circuit with the extracted core, which with the
   drivers now in the dnl bench put CI over its CPU budget. At reltol 1e-3,
   as the tone bench already ran, they took 14.0 and 16.0 minutes. The wake
   figure read 164.692 ns against 164.687 ns, with each of its three times
   within 19 ps, and the function figure 0.011399 LSB against 0.011409 LSB
   (hand runs of the run.sp of signoff sim at tt, the same deck at both
   tolerances). KLU then took them to 12.0 and 11.8 minutes with the same
   figures to every printed digit, where the profile of the first tone run
   had shown no gain from it on the schematic core. Both benches run at
   1e-3 with KLU.

Static sweep stuck in gmin stepping
   The dnl bench stepped its .dc sweep a whole code at a time with gates
   that jump between vlow and vddd, and many points fell back on dynamic
   gmin stepping (5 of the first 16 in a short hand run): about 180 Newton
   iterations a point on average. Runs were stopped after more than ten
   minutes, so the 24 runs of the row would have taken an estimated four
   hours of CPU.
   The sweep now steps a quarter code and each gate moves over the middle
   half of a code, so that at every whole code the gates sit at their levels
   and Newton meets only half a swing at a time. A run at tt with no
   mismatch fell from over ten minutes to 38 s; with the row's 8 mismatch
   samples at tt the worst DNL read 0.077 to 0.138 LSB (hand run of
   signoff sim at tt).

Hold bench without a reset
   The hold bench read a code error of 2246 at ss_cold (0.022 at tt): the
   array carried almost no current, so its code estimate divided by nearly
   nothing. ctrl runs through d_cosim as a cycle model, whose asynchronous
   reset acts on a falling edge of en or on a clock edge while en is low.
   With en low from the start and the clock stopped it saw neither, so fast
   stayed at the model's initial 0 and vbn charged only through the slow
   filter, to 0.075 V at 100 ns. The silicon's flops are held by the level
   of en, with fast high. The bench now gives en one falling edge at 1 ns
   before raising it at 11 ns with the clock stopped, so the model is reset
   as the silicon would be; the latches still start at full scale.

Hold figure rounded by meas
   The hold bench took its code error from meas min and max, which keep
   only the seven digits they print, so at ss_cold it read exactly 0 where
   the last point of the run was at code 127.99997 (hand run of the deck at
   ss_cold). The figure is now the largest deviation over the vectors from
   100 ns on.

Operating point stuck at ff_hot
   The function bench at ff_hot ran for over 50 minutes without ending. Its
   operating point alone was still in dynamic gmin stepping after several
   minutes: the behavioural source that decoded the code pins for the check
   compared each pin with vddd / 2, and gmin and source stepping move both,
   so its output jumped between steps. Without that source the operating
   point converged by source stepping in 52 s (hand runs of the operating
   point at ff_hot). The code at the pins is now worked out after the run
   from the saved pins. A first CI run was stopped for this fix.

Goals on figures that signoff does not keep
   The full-scale, polarity and hold checks were first written as goals on
   the benches' printed figures. In the second whole CI run (the first was
   stopped for the fix above), signoff
   answered that the run measured no such figure: it keeps only each row's
   figure, and it does not run a bench that no row uses, so the hold bench
   had not run at all. The function bench now fails its run when the full
   scale or polarity is wrong, and the hold bench fails its run when
   mid-scale is not held; make test runs the hold bench at every corner
   before signoff run.

Logic
-----

Icarus warning on constant selects
   Slicing code inside always_comb made Icarus warn that constant selects in
   always_* processes are not fully supported. The slices are continuous
   assignments.

Unmapped set flip-flops
   The library has no flip-flop with an asynchronous set, so the flops that
   reset to 1 were left unmapped. Reading the Liberty with read_liberty -lib
   first lets Yosys build them as reset flops and inverters.

Slow cell-level run
   tran 10p capped the time step at 10 ps and the standard-cell netlist took
   12.7 minutes; a 50 ps step with a 500 ps maximum gives the same edge
   times to 1 ps in 3.75 minutes.

Flow under a parallel make
   Once make test ran its jobs side by side (make -j5), the flow bench's
   make inherited the job server through MAKEFLAGS and ran the flow's own
   steps in parallel, and one floorplan step missed 2_1_floorplan.sdc,
   which another was still writing (CI run on commit 673d746). flow/ctrl.sh
   now calls the flow's make without the caller's MAKEFLAGS; under make -j5
   the old script failed the same way and the new one passes.

Clock running while disabled
   ctrl's 28 registers took clk straight from the pin. en held them in
   reset, but with the clock running their clock inverters still switched
   every cycle, and vddd carried 89.35 uA more than with the clock stopped
   (idle bench at tt, with ctrl as standard cells, before its shunts, on the
   circuit of commit 789695f). The idle bench had judged vdda alone. ctrl's
   registers now take a clock gated by en (rtl/clock_gate.sv): a latch that
   en resets and that opens in clk's low phase, and an and of clk with the
   latch. The same hand run now reads 0.014 uA, and the CI run on commit
   1780661 0.013 uA. A plain and of clk and en, tried in the logic
   bench, gives the registers an edge as soon as en rises while clk is high,
   so ready rose one edge early; the bench's ten phases of en catch it.

Clock gate as synthesised
   Yosys folded the behavioural latch's reset into its data and opened it
   with a nand of clk and en, so an en that rose while clk was high raced
   the latch's closing. The gate is written with kit cells under SYNTHESIS
   (nor2b, dlhrq and and2), and simulators read the behavioural form.

Clock tree ahead of the gate
   The stock flow's clock tree started at the clk pin and put a buf_4 root,
   two buf_4 branches, three buf_4 delay cells and a buf_1 dummy load in
   front of the gate, all of which would have switched while en was low.
   The tree now starts at the gate's output (CTS_ARGS with -clk_nets
   clk_gated), and clk reaches the nor and the and alone. The flow bench read 1.2437 ns of setup and 0.1135 ns of
   hold slack after the change, against 1.2083 and 0.1147 ns with the tree
   from clk.

Reset from an edge of en in simulation
   Icarus and Verilator take an asynchronous reset from the fall of en, and
   the benches had reset ctrl with clock edges while en was low, which no
   longer reach the registers. The logic benches and the model's harness
   now start with en high and drop it before the first clock edge, and
   ctrl's d_cosim netlist holds the model's en high for its first 0.1 ns.
   Without it, in the smoke deck, the model came out of power-up with fast
   low and therm at zero.

Operating point of ctrl's cells at ss_cold
   The idle bench's operating point with ctrl as standard cells failed at
   ss_cold with a singular matrix in devices that are off at -40 C, and
   gmin and source stepping failed too. Ramping the supplies from zero
   instead left the windows inside the start-up: vdda read 1.04 uA at tt
   against 0.08 uA. 10 Tohm from every node to ground (rshunt) lets the
   operating point converge and adds 0.2 nA to vddd at ff_hot.

Model
-----

Wake-up transient started enabled
   en and fast were given dc values for the static sweeps and a pwl for the
   wake-up transient, and ngspice took the dc values for the transient's
   operating point too, so the bias started awake. The pwl sources now carry
   no dc value, and a series dc source on each, zeroed with alter before the
   transient, holds them at their sweep levels.

Figures lost between analyses
   Vectors made with let belong to the plot that is current, so the
   conductance and ripple figures, printed after later analyses, were not
   found. Each group is printed right after its analysis.

Model too slow in Icarus
   The first model updated its outputs every 10 ps in Icarus and took
   671 s for the harness's 47 us at tt. The harness is now built once by
   Verilator (make model) and takes 6 s, with the same SNDR to 0.02 dB.

Event-driven averaging differed between simulators
   The harness first integrated the outputs on every change, and the
   model waited on events between transitions. Verilator read a static
   transfer 127 LSB off where Icarus read it right. The model now updates
   on a fixed 10 ps grid set half a step off the clock edges, and the
   harness samples between its updates, so no two processes meet in one
   time step.

Glitch a billion times too small
   The step deck's glitch areas are in A ns, the model's time unit, and
   were scaled by 1e-9 once more on the way to the parameter file. The
   scaling was removed before any figure was recorded.

Full-scale check too tight with mismatch
   The model bench first held the full scale to 1.9 to 2.1 mA, the function
   bench's range at the nominal corners. In the CI run on commit 62dec3f the
   ss_cold mismatch samples read 1.872 to 1.916 mA against 1.927 mA without
   mismatch, and two of them failed. The bias mirror's mismatch moves the
   full scale by up to 3 % in those samples and the corners by 4 %, so the
   model bench holds it to 2 mA within 10 %. That run was stopped there.

Operating points of the static deck
   Each analysis of the static deck solves its operating point from zero
   through dynamic gmin stepping, about 3 s each, and one of them took 200 s
   in the ff_hot sample 1 run of the CI run on commit 62dec3f. Ordering the
   analyses from code 0 up, so that each would start near the last one's
   solution, changed nothing, because ngspice does not start from the last
   solution. The code-0 conductance sweep now runs first, so that the
   full-scale check ends a run with a broken bias after one operating
   point (15 s in all with R2 a tenth of its length), and the step deck
   runs at reltol 1e-3, as the whole-circuit decks do.

Record that averaged across two codes
   The harness took each sample as the mean output from one falling clock
   edge to the next, while the output moves 0.5 ns after that edge. Every
   sample then held a tenth of the code before it, a two-tap low-pass that
   removed part of the quantisation noise: ideal elements with a 0.1 ns
   time constant read 51.15 dB at a 0.6 ns delay and 53.08 dB at 2.5 ns
   against the quantiser's 49.92 dB, and the model bench read 50.70 dB at
   tt sample 1 (a run at tt on commit d00c6a7). Each sample is now the mean
   over the period that holds its code, from the falling edge plus the
   output's delay (the units' mean element delay), so a common delay only
   shifts the record. The same run at tt reads 49.69 to 49.91 dB on commit
   f513040.

Noise drawn against the window
   The noise was drawn on the falling edge, so with the window moved by the
   output's delay each sample would have averaged two draws, 0.9 and 0.1 of
   the period at a 0.5 ns delay, which keeps 0.82 of the noise power. It is
   now drawn at the edge plus the output's delay. The harness
   also waited for the static transfer's last window before the tones,
   a wait that the output's delay lengthened by a period at 3 ns, which
   moved the whole noise sequence by one draw. The codes now run on without
   a break and the files are written at the end.

Static transfer read across the next code
   With the window at the output's delay, the fourth period of each static
   code ended after the binary elements, 0.03 ns quicker than the units,
   had started on the next code, and the static agreement went from 0.0001
   to 0.0099 LSB at tt. The third of four periods is read instead.

Falling delay dropped by the model
   The step deck's full-scale fall gave each element its falling glitch and
   nothing else, and the model moved every element after its rising delay
   and time constant, measured against the fall's own fitted delay. A
   driver whose elements fall 0.37 ns later than they rise (M27 at
   0.15 um) read 49.99 dB at tt, as a sound one does. Each element now has
   a rising and a falling delay and time constant, the falling ones from
   the full-scale fall, and the same circuit reads 43.45 dB at tt.

Glitch entries shared one array
   The ideal parameter set gave glitch_rise and glitch_fall the same numpy
   array, so a test that set one set both. The known-glitch test found it.
   Each entry has its own array.

Planted fault for the model
   Slips in the bias, clock buffer or drivers first left the model's rows
   met. Each was run by hand through the model bench (and where named,
   another bench) at one corner without mismatch, on the first record:

   - R2 typed 0.95 um instead of 9.5 um: the reference unit M7 leaves
     saturation (Vds 110 mV against 215 mV) and the full scale reads
     2.78, 2.64 and 2.88 mA at tt, ss_cold and ff_hot. The model bench
     ends the run on its full-scale check, and signoff counts a run that
     ends so as an error, not as a row going from pass to fail (CI run on
     commit b9dc5c7). The ripple rows read 44.5 and 43.0 dB at tt and
     ss_cold, and the ff_hot runs end on their own saturation check.
   - R4 typed 100 um and 20 um instead of 10 um: vcn rises, the array's
     output conductance grows twelvefold at 100 um, and the static
     agreement reads 0.0016 and 0.0002 LSB, SNDR 50.91 and 50.93 dB.
   - Pull-up and pull-down widths swapped in both output stages of the
     driver: full-step glitch 217 fC instead of 30 fC, SNDR 50.75 dB.
   - gp pull-up M33 at 0.4 um instead of 4 um: SNDR 48.04 dB at tt,
     settling 1.96 ns at ss_cold. At 1 um with the pull-down M34 at 4 um:
     SNDR 50.02 dB.
   - M33 at the minimum width, 0.15 um: SNDR 45.73 dB at tt and 45.12 dB
     at ss_cold, settling 2.17 ns at ss_cold.

   Those readings carried the two-code record above. On the repaired record
   (commit 17e28d3), at the three corners:

   - M33 left at the symbol's default, 0.15 um: 45.16 dB at worst over the
     12 mismatch samples (ff_hot sample 4), not caught.
   - The always-on pass gate's PMOS M30 at the default: 49.97 to 50.00 dB.
   - The gate of M35, the PMOS half of the gp pull-down, on gp_drive
     instead of gn_drive: 49.01 dB at tt, with the fall 0.24 ns later than
     the rise, which that model still dropped; not run again.
   - The vlow capacitor C1 typed 5.8 um square instead of 58 um: 49.98 to
     50.00 dB, because the clamp alone holds vlow.

   With the falling delay in the model (commit f513040), at the three
   corners: M33 at the default reads 43.28 dB at ss_cold and 49.50 dB at
   tt, the qb buffer's NMOS M28 at the default 44.72, 47.65 and 48.66 dB,
   and its PMOS M27 at the default 39.68, 43.45 and 45.34 dB at ss_cold,
   tt and ff_hot. M27 is planted (driver_buffer_default): with mismatch it
   reads 39.32 to 39.85 dB at ss_cold and 43.06 to 43.81 dB at tt, while
   the settle bench at ss_cold reads 1.71 ns against 2.5 ns with it, since
   the fall is late, not slow.

Bias layout
-----------

Bare via on a resistor head
   R1's vbnd end took a lone via2 on the metal2 of the rppd head, which
   failed the Metal2 area and the Via2 endcap rules. Each resistor end now
   gets a full via stack with its landing pads.

Two vias at R4's vcnb end
   R4's vcnb line came in 0.26 um above the drain strap of M15's first row,
   and each had its own via2, 0.13 um apart against 0.22 um. The line now
   joins the strap on metal2 and shares its via.

Metal1 short of its via
   M21's drain, the vddd tie's vias and M18's source left a via1 at or
   past the end of its metal1. The stripes are lengthened past the via and
   the vias moved inside the tie strips.

vbnd split in two
   The first LVS found vbnd in two pieces: the metal2 line that carries it
   from the last M14 row to the bypass switches ran over the row's gate
   bar with no via to it. A gate tap at the row's end joins them.

clamp_mid tie missed
   The via stack from M33's source landed beside the M34 well's tie instead
   of on it, so the well and M34's source floated. The stack now sits on the
   tie.

Reference dummies counted as devices
   With the generator's gates joined, the dummy fingers at the ends of the
   reference row had their gates on vbnr, so LVS saw one more NMOS than the
   schematic. The halves now have a gate contact a finger, the active
   fingers are joined by their own metal1 bar, and each dummy's gate goes
   to vss with its diffusion, which LVS drops.

vss only through the substrate
   The top tie and the reference row's sources reached the rest of vss
   only through the substrate. A metal3 line between the capacitors now
   runs from the row's vss strap down to the bottom rail beside the vss pin.

Planted bias fault against the drawn bias
   The planted bias fault shortened R1 in the schematic alone. With the
   bias drawn, the macro simulates its extraction, whose R1 stays 25 um
   (signoff's LVS does not compare resistor bodies), so the slip would have
   moved no figure. The fault now draws R1 2.5 um long from the same end,
   with a Metal3 line from its other head to where the 25 um resistor
   ended, and the macro's configuration builds the bias's GDS and wires for
   it. LVS matches with R1 extracted at 2.5 um, and a hand run of the
   ripple bench with it read 32.98 to 35.18 dB at full scale at tt and
   ss_cold (signoff sim on commit 914cd2f with the patch), under the 40 dB
   row.

Ripple bench without its blocks
   The first run of signoff/bias.toml stopped at "unknown subckt" for the
   clock buffer, because the ripple deck takes its blocks from the
   configuration. The bias configuration now includes the other blocks'
   schematics.

Symmetric driver
----------------

The runs below are hand runs of the model bench's step deck, with each
element turned off in the step that turned it on, by a trial driver as a
schematic among the extracted core and clock buffer and the schematic bias
of commit db8ef43, at the kit's mismatch seeds 1 to 4. The figure is the
gate lines' crossing time after the capture edge, turning off minus
turning on.

Turn-off 38 ps behind turn-on
   The drawn driver of commit db8ef43 read 37 to 47 ps at tt without
   mismatch, 47 to 52 ps for the worst unary cell at tt, 82 to 94 ps at
   ss_cold and 31 ps at ff_hot (sample 1), with a unit-weighted mean of 37
   to 39, 59 to 63 and 24 ps. The latch had one output, q, a nand whose
   rising and falling edges differ, and its inverter fed gp through an
   always-on pass gate and gn through an inverter, which are alike in one
   direction only. The output delay of the model bench had also compared
   an element's rise alone with its fall among all 19, which hid 42 ps of
   step-size dependence in the difference.

A soft master node
   A slave of two cross-coupled nands written by clocked nmos stacks from
   the old master read -14 ps at tt: the master node held through its
   keeper pass gate dips by 0.1 V as that gate opens on the clock edge,
   which weakens one side's write. Taking that side from the keeper nand's
   output left -6 ps. The master is now two cross-coupled nands written by
   stacks from d and its inverse, and the slave read -0.2 ps.

A ratioed slave write
   With the nand slave, the worst unary cell read -19 and -20 ps at tt
   (samples 1 and 2). The write stack fights the nand's 0.5 um pull-up,
   and 10 mV on that pmos's threshold moved the difference by 3.5 ps. The
   slave is now two tri-state inverters from the master with clocked
   keepers, so no edge is fought, and the most sensitive device moved it
   by 1.2 ps for 10 mV.

The slave's clock edge
   With the tri-state slave, the worst unary cell read 5 to 9 ps at tt.
   Its nmos clock devices sat on clk_l, whose edge takes 0.1 ns from 20 %
   to 80 %, so their threshold mismatch became timing mismatch, and
   widening them slowed clk_l to 0.16 ns. They now take a sharp local
   edge, clk_s, two inverters after clk_l, which leaves clk_l with the old
   driver's load. The worst unary cell read 4 to 5 ps at tt, 5 to 7 ps at
   ss_cold and 2.7 ps at ff_hot (sample 1). Doubling the gate line buffers
   did not improve it (7.6 ps at ss_cold, sample 4).

Spread at ss_cold
   With the sharp clk_s, a review run found 10.85 ps on one element at
   ss_cold with a spread of 3.4 ps. Moving each device's threshold by
   10 mV at ss_cold showed the early edge's devices to dominate: the
   slave's nmos clock devices (1.4 ps), the first buffer's pmos (1.9 ps),
   the second buffer's nmos (1.5 ps), the slave's nmos data devices
   (0.6 ps) and the output pmos (0.8 ps), against under 0.2 ps for the
   late edge's. The two clock devices became one under both sides, whose
   mismatch moves both edges alike, and the other three went to 4 um. The
   worst unary cell at ss_cold went from 7.0 to 5.4 ps over samples 1 to
   4, with a spread of 2.2 ps.

Wake reference off code 128
   In the clean-clone CI run on commit cd7faec the wake row read the run's
   length, 248.95 ns, at tt and ff_hot: the waking macro ended 0.10 V and
   0.011 V of differential output away from its settled reference. The
   reference's drivers had clk_l tied to vss, so their masters were written
   from d against set and clear while their slaves held whatever the
   operating point left; the old driver's set and clear had acted on its
   slave directly. In the macro the clock buffer holds clk_l high while en
   is low, so the reference's drivers now take clk_l from the reference's
   own stopped clock buffer, as the ripple bench's drivers do.

Redrawn driver
--------------

The driver is drawn in four bands on eight columns, each half the mirror
image of the other, first for the 48-device schematic and then for the
47-device one. The checks below are signoff's drc and lvs and `signoff
extract` on the commits named, and the kit's three decks by hand on three
abutted copies.

Coordinates off Magic's grid
   The first drawing placed the eight columns on a 1.075 um pitch from
   0.5375 um, so that stripes and risers fell on 2.5 nm steps. Magic
   snapped them to its 5 nm grid: three Metal3 risers came out narrower
   than 0.2 um (M3.a), and LVS found 42 nets against 32, with gates of d
   and clrb among those left open. The pitch is now 1.02 um from 0.73 um,
   which puts every coordinate on the grid and keeps the outer pmos' NWell
   inside the cell. Both checks passed on commit f9d757a.

Unlike neighbours of the crossing nets
   On commit f9d757a the paired nets extracted unequal wiring: gp_drive
   5.85 fF against gn_drive 5.66 fF, gp 2.28 fF against gn 2.18 fF, and q
   5.81 fF against qb 5.84 fF. gp_drive's crossing track ran 0.37 um above
   the gp output line while gn_drive's ran 0.65 um under vlow, the vss
   strap ran the full height beside gp_drive's riser while the vddd strap
   stopped below gn_drive's, and the channel between the master and the
   keepers gave q a clkb neighbour and qb an mb neighbour. The output line
   now lies 1.56 um below the crossing, a second vlow rail lies 0.31 um
   under the lower track as the vlow rail lies above the upper one, both
   straps run the full height, and the channel's tracks are in a mirrored
   order (clk_s, m, qb, q, mb, clkb). On commit d279db4 the pairs read
   6.258 and 6.262 fF, 2.348 and 2.346 fF, 5.873 and 5.881 fF.

pSD joints between abutted drivers
   Three abutted copies were clean in the kit's main deck, but its maximal
   deck found pSD.b at four joints: the outer pmos of the two latch bands
   sit 0.145 um from the edges, so their pSD stopped 0.29 um from the
   neighbour's. The previous drawing had the same two joints in that
   deck. Magic has no pSD layer to paint, so a MASKHINTS_PSD property on
   the cell carries the pSD of those rows to both edges, where it merges
   with the neighbour's, and the three decks are clean on commit d279db4.

Metastable start in the settle bench
   The first run of signoff/driver.toml read 13.6 to 20.0 ns of settling
   against 2.5 ns. Hand runs of its tt deck on commit a848576 read 14.7 ns
   with the driver as a schematic too, and 1.08 ns with the driver of
   commit db8ef43. At the operating point clk_l is high, so every master
   holds with its write stacks off, and its two nands settled at their
   symmetric point (m and mb at 0.55 V), which the transparent slave
   passed to both gate lines. The 19 drivers resolving at the first clock
   edge kicked vcn from 0.66 V to 0.97 V and vbn by 32 mV, and both then
   drifted through their filters for the whole run. A node set on the
   master did not hold, since the symmetric point is a solution. The settle
   deck now starts every master at code 0 with an initial condition, and
   signoff/driver.toml passed on commit e1b7dda with 0.92, 1.03 and
   0.68 ns at tt, ss_cold and ff_hot.

Gate bar of the shared clock NMOS
   The first drawing for the 47-device schematic joined the two fingers of
   M22 with a Metal1 bar as tall as the gate stubs (0.34 um) and took clk_s
   down onto it over one finger. DRC found the bar 0.15 um from the gate
   stub of the M27 and M19 PMOS above it (M1.b), and the via 0.03 um from
   the bar's end (V1.c1). The bar is now 0.26 um tall, as in the output
   stages, with its via in the middle and a Metal2 jog to the clk_s riser.
   DRC and LVS passed on commit 41f0c7f, and three abutted copies are
   clean in the kit's three decks. signoff/driver.toml passed on that
   commit with 0.91, 1.01 and 0.67 ns of settling at tt, ss_cold and
   ff_hot.

Floorplan test on the old driver wiring
   tests/test_floorplan.py holds the clk_l rail of the row as a literal, 19
   times the clk_l wiring of one driver. It failed once DRIVER_WIRING took
   the extraction of commit 41f0c7f (3.51 fF for clk_l and 5.31 fF for vlow
   instead of 4.63 fF and 3.00 fF, which dated from commit d7d1bd4), and now
   reads 66.69 fF.
