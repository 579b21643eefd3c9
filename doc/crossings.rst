Corner crossings
================

The specification's corners move process, supply and temperature together,
and its ranges also allow the combinations in between. Each such crossing
was simulated once, outside CI, with the shortest bench of every block it
bears on, the leaf cells from their schematics and the core extracted from
its layout, without mismatch.

Run: hand runs of 2026-12-25 on commit da671e3. When the runs started, the
tree differed from HEAD in ``benches/dnl.sp``, ``benches/wake.sp`` (the bias
errors at the instant ready rises, ``vbn_error_mv`` and
``current_error_pct``), ``signoff/core.toml`` and ``signoff/iritxdac.toml``,
and held the untracked ``tests/faults/``. By the time the ripple, settle and
idle runs started, ``.ci/run``, ``Makefile``, ``doc/design_review.rst``,
``doc/failures.rst`` and ``signoff/pending`` differed as well, and no
simulation reads those. The idle run at vdda 1.08 V and vddd 1.32 V started
on a70821e with a clean tree. No schematic, layout or ripple, settle or idle
bench changed between da671e3 and a70821e, and every signoff run below
copied the same bias, clkbuf, driver and extracted core netlists. The bias
has changed since (41efa9d, vcn from a replica of the reference's cascode
gate), so these figures describe the bias before that change. The wake
bench's bias errors have also changed since (0ab6818, averaged over a clock
period), so the wake rows give them at the instant ready rises.

Two crossings set the resistor and capacitor corners against the transistor
corner, which ``--at`` cannot express. For these the run folder of a signoff
command was copied, the ``cornerRES.lib`` and ``cornerCAP.lib`` lines of its
``run.sp`` were edited, and ``ngspice -b run.sp`` was run in the copy with
the run's own ``.spiceinit``. The hbt corner was left as it was.

.. list-table::
   :header-rows: 1
   :widths: 13 7 30 27 23

   * - Crossing
     - Bench
     - Command
     - Figures
     - Result
   * - ss, 1.08 V, -40 C (ss_cold)
     - ripple
     - ``signoff sim signoff/iritxdac.toml ripple settle --corner ss_cold --samples 0 -j 1 --out build/crossings/ss_cold``
     - Margins of 79.7 mV (unit), 60.1 mV (cascode) and 419 mV (switch).
       Rejection of 101.4 dB at mid-scale, 49.3 dB at full scale and
       58.3 dB at 100 MHz.
     - met
   * - ss, 1.08 V, -40 C (ss_cold)
     - settle
     - as for ripple
     - 1.05 ns, with a vlow bump of 27.4 mV and a recovery of 3.51 ns
     - met, with the vlow recovery 1.51 ns over its 2 ns budget (listed)
   * - ff, 1.08 V, 85 C
     - ripple
     - ``signoff sim signoff/iritxdac.toml ripple settle idle --corner ff_hot --at vdd=1.08 --at vddd=1.08 --samples 0 -j 1 --out build/crossings/ff_hot_low``
     - Margins of 164 mV (unit), 5.3 mV (cascode) and 227 mV (switch). The
       bench stopped before its rejection figures.
     - failed, with the cascode margin 44.7 mV short of 50 mV
   * - ff, 1.08 V, 85 C
     - settle
     - as for ripple
     - 0.93 ns, with a vlow bump of 52.5 mV and a recovery of 2.79 ns
     - met, with the vlow bump 22.5 mV over its 30 mV budget and the
       recovery 0.79 ns over 2 ns (listed)
   * - ff, 1.08 V, 85 C
     - idle
     - as for ripple
     - 2.43 uA
     - met (at most 5 uA), and 1.43 uA over the 1 uA budget
   * - ss, 1.08 V, 85 C
     - ripple
     - ``signoff sim signoff/iritxdac.toml ripple settle --corner ss_cold --at temp=85 --samples 0 -j 1 --out build/crossings/ss_hot``
     - Margins of 135 mV (unit), -67.9 mV (cascode) and 326 mV (switch).
       The bench stopped before its rejection figures.
     - failed, with the cascode 67.9 mV below saturation, 117.9 mV short
       of 50 mV
   * - ss, 1.08 V, 85 C
     - settle
     - as for ripple
     - 1.20 ns, with a vlow bump of 31.5 mV and a recovery of 4.25 ns
     - met, with the vlow bump 1.5 mV over 30 mV and the recovery 2.25 ns
       over 2 ns (listed)
   * - ss, 1.08 V, 85 C
     - wake
     - ``signoff sim signoff/iritxdac.toml wake --corner ss_cold --at temp=85 --samples 0 -j 1 --out build/crossings/wake_ss_hot``
     - 164.7 ns, with a vbn error of 0.033 mV and a current error of
       0.029 % at ready
     - met
   * - ss transistors, res and cap bcs, 1.08 V, -40 C
     - ripple
     - ``run.sp`` of the ss_cold command above with ``res_bcs`` and
       ``cap_bcs`` in place of ``res_wcs`` and ``cap_wcs``
       (``build/crossings/ss_res_cap_bcs/ripple``)
     - Margins of 78.6 mV (unit), 59.7 mV (cascode) and 436 mV (switch).
       Rejection of 100.2 dB at mid-scale, 49.1 dB at full scale and
       58.8 dB at 100 MHz.
     - met
   * - ss transistors, res and cap bcs, 1.08 V, -40 C
     - settle
     - as for ripple (``build/crossings/ss_res_cap_bcs/settle``)
     - 1.02 ns, with a vlow bump of 31.1 mV and a recovery of 3.08 ns
     - met, with the vlow bump 1.1 mV over 30 mV and the recovery 1.08 ns
       over 2 ns (listed)
   * - ff transistors, res and cap wcs, 1.32 V, 85 C
     - ripple
     - ``run.sp`` of ``signoff sim signoff/iritxdac.toml ripple settle --corner ff_hot --samples 0 -j 1 --out build/crossings/ff_hot_base``
       with ``res_wcs`` and ``cap_wcs`` in place of ``res_bcs`` and
       ``cap_bcs`` (``build/crossings/ff_res_cap_wcs/ripple``)
     - Margins of 184 mV (unit), 207 mV (cascode) and 227 mV (switch).
       Rejection of 101.1 dB at mid-scale, 51.7 dB at full scale and
       56.0 dB at 100 MHz.
     - met
   * - ff transistors, res and cap wcs, 1.32 V, 85 C
     - settle
     - as for ripple (``build/crossings/ff_res_cap_wcs/settle``)
     - 0.69 ns, with a vlow bump of 67.7 mV and a recovery of 2.78 ns
     - met, with the vlow bump 37.7 mV over 30 mV and the recovery 0.78 ns
       over 2 ns (listed)
   * - ff, vdda 1.32 V, vddd 1.08 V, 85 C
     - idle
     - ``signoff sim signoff/iritxdac.toml idle --corner ff_hot --at vdd=1.32 --at vddd=1.08 --samples 0 -j 1 --out build/crossings/idle_a132_d108``
     - None. ngspice had not finished after signoff's 30 minutes.
     - not measured (time-out)
   * - ff, vdda 1.08 V, vddd 1.32 V, 85 C
     - idle
     - ``signoff sim signoff/iritxdac.toml idle --corner ff_hot --at vdd=1.08 --at vddd=1.32 --samples 0 -j 1 --out build/crossings/idle_a108_d132``
     - None from signoff, which stopped ngspice after 30 minutes. Its
       ``run.sp``, run in ngspice without a time-out, read 2.49 uA after
       55 minutes.
     - not measured by signoff (time-out); the hand run is within 5 uA and
       1.49 uA over the 1 uA budget
   * - tt, vdda 1.32 V, vddd 1.08 V, 27 C
     - wake
     - ``signoff sim signoff/iritxdac.toml wake --corner tt --at vdd=1.32 --at vddd=1.08 --samples 0 -j 1 --out build/crossings/wake_tt_a132_d108``
     - 164.7 ns, with a vbn error of 0.017 mV and a current error of
       0.023 % at ready
     - met
   * - tt, vdda 1.08 V, vddd 1.32 V, 27 C
     - wake
     - ``signoff sim signoff/iritxdac.toml wake --corner tt --at vdd=1.08 --at vddd=1.32 --samples 0 -j 1 --out build/crossings/wake_tt_a108_d132``
     - 164.7 ns, with a vbn error of -0.101 mV and a current error of
       -0.075 % at ready
     - met

The ff_hot command from which the ff hand runs were copied is not a
crossing. It read margins of 183, 209 and 245 mV, rejection of 100.9, 51.2
and 58.4 dB, and settling of 0.68 ns with a vlow bump of 77.6 mV.

Ripple at low supply and 85 C
-----------------------------

At 1.08 V and 85 C the cascode runs short of saturation at full scale at
both transistor corners, and the ripple bench ends the run before its
rejection figures, as it is written to. The rejection was then read from
scratch copies of the two ``run.sp`` files with the bench's ``quit 1`` line
removed. These figures are for information only, because the bench's own
check failed. At ff they read 100.9 dB at mid-scale, 50.3 dB at full scale
and 58.1 dB at 100 MHz, and at ss 100.4, 47.7 and 52.3 dB.

Idle with the supplies apart
----------------------------

Both idle runs with the supplies apart ran past signoff's 30 minutes, while
the same bench with both supplies at 1.08 V took 3 minutes. A scratch copy
of the run at vdda 1.32 V and vddd 1.08 V took about 9 minutes for its
operating point and the first 0.6 ns alone. The copy run without a time-out
at this pair was stopped at 37.6 ns of its 100 ns, after 67 minutes, to free
its core for CI, so the disabled current at vdda 1.32 V and vddd 1.08 V was
not measured. Design review case 5 (en and fast at vddd level on PMOS gates on
vdda) is therefore covered by the two wake runs and by the hand run at vdda
1.08 V only.

The time was spent in the sparse solver's ordering of the matrix, not in
the circuit (Design failures, Idle run over the time-out). On commit
f9c1145 both runs ended in about 3 minutes, and they read the same figures
with the idle bench on KLU, which it now uses:

.. list-table::
   :header-rows: 1
   :widths: 25 45 15 15

   * - Crossing
     - Command
     - Figure
     - Result
   * - ff, vdda 1.32 V, vddd 1.08 V, 85 C
     - ``signoff sim signoff/iritxdac.toml idle --corner ff_hot --at vdd=1.32 --at vddd=1.08 --samples 0 -j 1``
     - 2.69 uA
     - met (at most 5 uA), and 1.69 uA over the 1 uA budget
   * - ff, vdda 1.08 V, vddd 1.32 V, 85 C
     - ``signoff sim signoff/iritxdac.toml idle --corner ff_hot --at vdd=1.08 --at vddd=1.32 --samples 0 -j 1``
     - 2.73 uA
     - met, and 1.73 uA over the budget

At ff_hot itself the same commit reads 2.76 uA. The disabled current hardly
depends on the supply pair, because almost all of it is the array's
leakage, set by the unit sources at a gate voltage of 0 (signoff/pending,
idle_budget).

After the vcn change
--------------------

The cascode failures above moved vcn to a replica of the reference's cascode
gate (Design failures, Cascode out of saturation when slow and hot). The
ripple crossings at 1.08 V and 85 C, the corners and the whole-circuit wake
at ss_cold were run again on commit 41efa9d, the wake's bias error read
again from its run.sp averaged as the wake bench of 0ab6818 does (hand runs
of 2026-12-25, no mismatch). The other crossings were not run again.

.. list-table::
   :header-rows: 1
   :widths: 20 10 40 30

   * - Crossing or corner
     - Bench
     - Figures
     - Result
   * - ss, 1.08 V, -40 C (ss_cold)
     - ripple
     - margins of 85.4, 55.7 and 420 mV (unit, cascode, switch); 99.6 dB at
       mid-scale, 47.7 dB at full scale, 58.1 dB at 100 MHz
     - met
   * - tt
     - ripple
     - margins of 80.2, 186 and 330 mV; 100.3, 50.1 and 67.1 dB
     - met
   * - ff, 1.32 V, 85 C (ff_hot)
     - ripple
     - margins of 71.2, 326 and 247 mV; 100.5, 50.8 and 58.7 dB
     - met
   * - ff, 1.08 V, 85 C
     - ripple
     - margins of 55.0, 121 and 229 mV; 100.7, 50.0 and 59.8 dB
     - met
   * - ss, 1.08 V, 85 C
     - ripple
     - margins of 57.7, 19.0 and 328 mV; the run stops before its
       rejection figures
     - failed: the cascode is 31 mV short of 50 mV (listed)
   * - ss, 1.08 V, -40 C (ss_cold)
     - wake
     - 164.7 ns, with a vbn error of 0.146 mV and a current error of
       0.154 % averaged over the clock period that ready starts
     - met; over the 0.1 % aimed at (listed)

The commands were ``signoff sim signoff/iritxdac.toml ripple --corner C
--samples 0 -j 1`` with ``--at temp=85`` on ss_cold and ``--at vdd=1.08 --at
vddd=1.08`` on ff_hot for the two crossings, and ``wake --corner ss_cold``.


After the unit resize
---------------------

Commit f9c1145 made the unit source 3 um by 2.35 um and the switches 2 um a
unit, and lengthened R4 by 5 % (Design failures, Cascode out of saturation
when slow and hot). Every ripple and settle crossing was run again on that
commit with a clean tree, the core extracted from its layout, without
mismatch (hand runs of 2026-12-25). Results are in ``build/crossings2``.

.. list-table::
   :header-rows: 1
   :widths: 22 36 42

   * - Crossing or corner
     - Ripple: margins of source, cascode and switch (mV); rejection at
       mid-scale, full scale and 100 MHz (dB)
     - Settle: time; vlow bump and its recovery
   * - ss, 1.08 V, -40 C (ss_cold)
     - 95.7, 94.1, 400; 97.0, 46.2, 52.5
     - 1.18 ns; 33.2 mV, 3.82 ns
   * - ff, 1.32 V, 85 C (ff_hot)
     - 75.8, 379, 220; 98.4, 48.9, 60.3
     - 0.81 ns; 95.2 mV, 2.47 ns
   * - ss, 1.08 V, 85 C
     - 68.4, 66.1, 301; 96.9, 45.7, 65.6
     - 1.27 ns; 38.3 mV, 4.69 ns
   * - ff, 1.08 V, 85 C
     - 60.3, 172, 203; 98.1, 48.3, 62.1
     - 1.11 ns; 63.3 mV, 2.99 ns
   * - ss transistors, res and cap bcs, 1.08 V, -40 C
     - 56.1, 134, 417; 96.6, 46.5, 53.3
     - 1.14 ns; 37.1 mV, 3.36 ns
   * - ff transistors, res and cap wcs, 1.32 V, 85 C
     - 121, 331, 202; 98.9, 49.2, 57.6
     - 0.81 ns; 84.2 mV, 2.89 ns

Every margin is over 50 mV and every settling time and ripple figure meets
its row. The vlow bump and recovery stay over their budgets of 30 mV and
2 ns (listed). The commands were ``signoff sim signoff/iritxdac.toml ripple
settle --corner C --samples 0 -j 1 --out build/crossings2/NAME`` with
``--at temp=85`` on ss_cold for ss, 1.08 V, 85 C and ``--at vdd=1.08 --at
vddd=1.08`` on ff_hot for ff, 1.08 V, 85 C. The two crossings of passives
against transistors are the ``run.sp`` of the ss_cold and ff_hot runs with
the resistor and capacitor corners swapped, run by hand with ngspice in
``build/crossings2/ss_bcs`` and ``build/crossings2/ff_wcs``. The wake and
idle crossings above were not run again after the resize.
