Isotrim design review
=====================

The plan was reviewed before design work, and a second review of the plan and the
verification followed. Each fault below was worked as a concrete case. The table gives
the fix taken in the design and the bench and row that cover it. Figures come from the
schematic.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 24 16

   * - #
     - Fault
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - Zero-TC voltage V0 above 1.200 V, where a buffer gain of at least 1 cannot reach
     - high
     - At 2 uA a branch the PNP card puts V0 near 1.21 V at ss, so a part trimmed to
       1.200 V reads 0.55% low at 125 C.
     - Branches run near 2.5 uA, where high injection in Q1 follows the resistor
       corner less (doc/failures.md). The trim bench prints V0 at every corner and
       sample: 1.2005 V at tt and 1.1915 to 1.2054 V over the crossings, so the buffer
       has a gain of 1 + 1/200 and the aim balances the crossings.
     - bench trim, figure v0_v; rows function_corners and function_half_step
   * - 2
     - The trim aims at the top of the curvature bow
     - high
     - A 27 C trim to 1.200 V puts the whole bow below target, so the 0.5% rows bind
       before tc_box.
     - The procedure aims above 1.200 V. The aim of 1.2029 V balances the trimmed
       deviation of ss parts with low passives against ff parts with high passives.
     - tests/test_trim.py (aim and rounding); rows function_tt, function_corners,
       output_27c
   * - 3
     - Mirror mismatch acts as an offset that the trim cannot remove
     - high
     - At a ratio sigma of 1.1% the worst of 30 samples reaches about 102 ppm/C
       against 90.
     - MP1 and MP2 are W 96 L 20 (1920 um2, gm/ID near 10), for a ratio sigma of
       0.38%. The 16 pF of mirror gates on vg is in the stability bench.
     - bench trim, figure mirror_error_pct; rows tc_mismatch and output_27c over 30
       samples
   * - 4
     - PNP mismatch is not PTAT on this card
     - high
     - Each unit's XTI follows its IS draw, which leaves about 3 mV peak to peak per
       sigma after trim.
     - Budgeted, no circuit change. The worst of 30 samples is judged on the
       transistors with the kit's mismatch.
     - row tc_mismatch over 30 samples
   * - 5
     - The amplifier's output sink follows vg through the bias path
     - medium
     - A sink that rises as vg falls is a negative conductance at vg, which takes the
       phase margin down to between 42 and 51 deg.
     - The sink is a resistor from vg to vssa, not the planned filtered current
       source, because the filter starved the loop at start-up (doc/failures.md). A
       resistor only adds positive conductance at vg. The stability bench breaks each
       loop with the bias path inside it.
     - bench stability, row phase_margin at every corner
   * - 6
     - The trim-step rows would run at the corner temperature
     - high
     - The step scales with dVBE, so a 0.25% step at 27 C reads 0.19% at -40 C and
       0.34% at 125 C.
     - The rows run at 27 C at every corner.
     - bench trimsweep, rows trim_span, trim_step_min and trim_step_max
   * - 7
     - The noise target cannot coexist with the settling row
     - medium
     - The core gives about 130 uVrms, and a low-pass that reaches 60 uVrms settles in
       over 100 us.
     - No noise filter in this cut. The noise bench prints 136 uVrms at tt.
     - bench noise, stretch row noise
   * - 8
     - The CI time budget was not derived from the locked rows
     - medium
     - The rows imply about 260 ngspice runs, which would exceed the planned time on a
       2-core machine.
     - Run counts and measured CPU times of every bench are in the README.
     - README, table of runs

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 24 16

   * - #
     - Fault
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - The settling figure could pass a reference that never starts
     - high
     - A sample that stays off reads flat near 0 V, so a final value taken from the
       end of the same short run gives a settling time near 0. On the 1 ms ramp at ff
       the run also ended before vdda reached 3.6 V.
     - The settle deck runs until 100 us after the ramp ends. The final value is the
       same sample's DC solution at full supply, which must lie between 1.14 and
       1.26 V, and the run fails if the trace never enters the 0.1% band.
     - bench settle, rows settling and settle_end_error (0.1% at most)
   * - 2
     - One trim rounding residue per corner hides a miss
     - high
     - A part half a step away from the simulated one lands 1.5 mV off at 27 C, which
       grows as PTAT to 2.0 mV at 125 C.
     - The trim bench replaces the residue with plus and minus half a step, grown as
       PTAT, and reports the worse of the two curves.
     - bench trim, figure vref_dev_half_step_pct; rows function_half_step,
       function_tt and function_corners
