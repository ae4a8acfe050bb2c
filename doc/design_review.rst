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

Review of the first circuit
---------------------------

The first circuit was reviewed with its waveforms and with runs at crossings of the
specification's ranges. The rows keep the review's numbering.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 24 16

   * - #
     - Fault
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 9
     - Core-loop phase margin below 50 deg when hot with low passives
     - high
     - 47.1 deg at ss, 3.0 V, 125 C with passives low, 46.1 deg at ff with the same
       supply, temperature and passives.
     - The amplifier's load mirror is a quarter of its old gate area, which moves the
       first stage's mirror pole up. The core loop holds at least 70.7 deg and the
       buffer loop at least 58.4 deg at every locked corner and crossing. A higher
       output-stage current, the alternative, cost settling time (doc/failures.md).
     - row phase_margin at five corners; stability at the sixteen crossings
       (doc/crossings.md)
   * - 10
     - V0 follows the resistor corner
     - high
     - 0.489% at ss, 3.0 V, passives low, against the 0.45% aim. High injection in Q1
       gives V0 about 15 mV per uA of branch current.
     - Branches near 2.5 uA (R2 of 25 units), the ladder unit lengthened to keep a
       3.0 mV step, G = 1 + 1/200 and an aim of 1.2029 V. Three attempts are recorded
       in doc/failures.md. The worst crossing reads 0.432%. The higher V0 costs margin
       on tc_mismatch (87.3 of 90 ppm/C, after larger buffer load devices).
     - rows function_corners and function_half_step at ss_hot and ff_cold; the trim
       bench at the crossings
   * - 11
     - Slow settling tail after the start-up kick
     - medium
     - 47.4 us at ss_cold, sample 2, 10 us ramp.
     - The amplifier's biases come up late and its load mirror gate woke at vdda.
       The smaller load mirror and a 0.65 pF ramp capacitor cut the worst sample to
       38.8 us, and 42.4 us (ff_cold, sample 17) once the buffer's load grew for
       tc_mismatch. The settle bench prints the power-up peak (2.62 V at worst) under
       the stretch row settle_peak.
     - row settling with 20 samples at five corners; stretch row settle_peak
   * - 12
     - Filtered sink of the amplifier starved the loop at power-up
     - medium
     - The filter held the sink off while vg had to fall.
     - A resistor of about 680 kohm from vg to vssa, the architecture's design.
     - rows phase_margin and settling at every corner
   * - 13
     - The CI budget assumed a 2-core machine
     - low
     - 14 minutes and 111 CPU-minutes on 8 cores against 40 CPU-minutes.
     - The budget is 30 minutes on this 8-core machine. The README gives each bench's
       run count and time per run.
     - CI wall time in the README
   * - 14
     - CI could not see the corners where two rows bind
     - high
     - The worst phase margin and deviation lay at ss, 3.0 V, 125 C, passives low.
     - The locked corners ss_hot and ff_cold, and settling with samples at five
       corners.
     - every row without its own corner list
   * - 15
     - The error model has no PNP or resistor-ratio mismatch
     - high
     - PNP mismatch is the largest term of the budget and is not PTAT on this card.
     - The model carries each PNP unit's IS, XTI, BF and ISE, every resistor unit of
       R1, R2, the ladder and the buffer divider, both offsets and the mirror error. A
       sample's unit draws are read from its own transistor run, and its offsets from
       its own 27 C reading. ngspice draws IS and XTI of a unit independently, although
       the card writes both from one parameter (correlation -0.02 over 200 units).
     - model_match at five corners (0.100 mV worst, ss_hot); model_match_mismatch over
       5 samples at tt (0.291 mV); 30 samples in `make records` (0.423 mV); fault
       tests/faults/buf_divider_top.patch, caught by function_corners
   * - 16
     - The procedure divided by 3.0 mV, not the measured step
     - medium
     - A part 15 codes from the centre was placed 0.75 to 1.2 mV off at 27 C.
     - The procedure divides by the typical step measured at 27 C on the extracted
       array (isotrim/trim.py).
     - tests/test_trim.py, a reading 14.6 steps off; row output_27c over samples
   * - 17
     - LVS would not see a wrong unit in a merged series string
     - medium
     - One wrong unit in R1 or R2 passes LVS, and a 10% slip of a ladder unit gives a
       0.27% step.
     - Unit sizes and counts come from tools/array_plan.py, which both the netlist
       writer and the layout script read. The planted layout fault shorts R1 to R2
       across a skipped unit, which LVS catches.
     - lvs of isotrim_array; fault tests/faults/array_skip_short.patch

Review of the curvature-corrected core
--------------------------------------

The plan for the curvature-corrected core was reviewed before its circuit was built.
The rows keep the review's numbering. Figures come from the trim bench on the schematic
unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 24 16

   * - #
     - Fault
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 18
     - A third PNP's emitter resistances would absorb the correction
     - high
     - The plan's equations give a correction gain of 1.1 against the 3.9 needed,
       V0 = 1.190 V and 4.8 mV of bow, so a part trimmed with G = 1.07 reads 2.0% low
       at 125 C.
     - No third PNP. An n+ section of R1 (7 units of res_generic_nd) gives K its
       positive TC, and each ladder step carries n+ in the same share, so a code moves
       K without moving V0 (doc/curvature.md). The trimmed curve's residue once its
       line is removed is 0.41 to 0.71 mV at the locked corners, against 3.44 to
       3.65 mV with the section planted as res_high_po (sign-off run).
     - bench trim, figures v0_v, bow_mv and curvature_mv; rows curvature,
       function_corners and tc_box; fault tests/faults/array_poly_section.patch;
       ``make curvature``; ``make crossings``
   * - 19
     - The mismatch budget was too small for the yield it claimed
     - high
     - A mirror ratio error that follows gm/ID leaves 0.85 mV at 125 C per 0.4% of
       sigma, and the amplifier's offset measured 0.59 mV in the loop, so about 3% of
       parts would leave the window at the worst corner.
     - Mirror ratio 3 with 100 kohm of source degeneration in each unit, so the ratio
       follows resistor matching and the trim removes it. The amplifier's load mirror
       and fold sinks are degenerated too, for an offset sigma of 0.31 mV on the
       offset bench. Divider and BF terms are in the model.
     - row offset_sigma; row samples_window; ``make records``
   * - 20
     - Neither proposed source of the third PNP's current was constant
     - medium
     - A VBE over a resistor swings the current ratio by -0.16 and +0.31 over the
       range, which reverses the bow by about 10 mV.
     - The third PNP is gone with row 18, so the correction adds no current, device
       or loop.
     - none needed
   * - 21
     - The documents claimed the window for every part
     - medium
     - 3 of 30 samples at tt left the window on their own trimmed curves, and the long
       record put 5.9 to 19.5% of parts outside.
     - The samples row holds every one of 30 samples at tt inside the window on its
       own trimmed curve (worst 0.301%), and README and datasheet state the measured
       fraction of parts inside the window from the records, not a promise for every
       part.
     - row samples_window; doc/records.md

Output filter and power-up
--------------------------

These cases were found while the output filter, its bypass and the buffer's output hold
were built. Figures come from ``signoff sim`` runs with the extracted array unless a row
names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 24 16

   * - #
     - Fault
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 29
     - A powered load saw the supply during a power-up
     - high
     - vref followed the supply to 2.2 V at tt and 2.66 V at ff_hot on a 10 us ramp,
       because the buffer's first stage had no bias yet and its output device pulled
       vref up.
     - A hold device keeps the buffer's output device off until the sequencer's run
       output rises, 3 to 4 us after the start-up kick ends. vref now peaks at 1.262 V
       (ff_hot).
     - bench settle, figure peak_v; row settle_peak (binding); bench brownout, row
       brownout_peak
   * - 30
     - The filter's bypass never opening would pass unnoticed
     - high
     - With the bypass delay held in reset the output noise returns to about 89 uVrms,
       and no binding row judged noise, because the specification's noise rows are
       stretch rows.
     - A binding project row holds the filtered noise at tt to 50 uVrms (44.6 uVrms),
       and the settle bench times the opening at every corner and sample.
     - row noise_filtered; row bypass_open; fault
       tests/faults/sequencer_bypass_reset.patch
   * - 31
     - The settle bench's DC solution fell back on the unstarted core
     - medium
     - With the filter and sequencer in the macro, the operating point at full supply
       failed gmin and source stepping for sample 10 at ff_hot and sample 1 at ss_hot
       (20 samples each), and the bench stopped on a DC solution of 0.02 V.
     - Nodesets of a started core, with both amplifiers' stage1 nodes and the
       sequencer's states, in the settle and brown-out benches. Every sample then
       converges.
     - rows settling, settle_end_error (every sample measured)
   * - 32
     - A shallow supply dip did not restart the core
     - medium
     - A dip to 0.5 V for 40 us (0.2 V at 125 C) left the bias alive, so the start-up
       kick did not fire and the supply monitor's output stayed low. The bypass delay
       kept 0.54 V and the bypass opened again 21 us after the return at ss_hot, while
       vref had settled in 14 us (scratch runs). The buffer was not held either: after
       a dip to 1.5 V vref peaked at 2.09 V at ff_cold (scratch run).
     - Open. The brown-out bench drops the supply to 0 V, where the kick fires at every
       corner. The datasheet says such a dip leaves the buffer unheld and vref unusable
       until it settles again.
     - bench brownout, rows brownout_kick and brownout_recovery
   * - 33
     - The filter's leakage offset missed its bound where the passives are high
     - medium
     - With about 24 Mohm the filter_offset row read -0.0123% and -0.0126% at ss and ff,
       125 C, passives high (``make crossings``), while the locked hot corners, which
       have the passives low, read -0.0092%.
     - The resistor is about 20 Mohm and the capacitor about 13 pF, so the corner stays
       near 600 Hz. The worst crossing reads -0.0097%.
     - row filter_offset; ``make crossings``
   * - 34
     - The settle bench judged the transient against a loose DC solution
     - low
     - At ngspice's default reltol the DC solution stopped up to 0.6 mV from its value
       once the nodesets put it close, and settle_end_error read 0.050% at ff_hot where
       the transient had ended within 0.008%. A reltol of 1e-5 then failed the operating
       point at -40 C.
     - The settle and brown-out benches set reltol to 1e-4 for their DC solution alone,
       and solve again at 1e-5 and 1e-3 where the point lands on the unstarted core.
     - rows settle_end_error and brownout_end_error

Contacts and trim reach
-----------------------

The landed curvature-corrected core was reviewed with a run of its schematic array that
added the kit's n+ contact resistance at each end of every n+ unit. The rows keep the
review's numbering. Findings 23 and 26 to 28, on the process statistics and the window,
are not built yet and stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 24 16

   * - #
     - Fault
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 22
     - The n+ units' contacts are in neither the card nor the extraction
     - high
     - With about 87 ohm at each end of every n+ unit the schematic read 1.2321 V at
       code 16 and tt, a step of 0.379% (0.424% at ff_hot), V0 7 mV higher, and a
       typical part trimmed 1.75% off. Each ladder step was an n+ unit of 1.16 um, so its
       contacts were about 40% of its n+.
     - The ladder's taps lie along 31 res_high_po units, with one long n+ unit in
       parallel from t0 to vt1, so no contact that carries current lies between two
       taps. R1's section is two long units, and every n+ head is widened to fifteen
       licons. With the contacts and the heads the step is 0.246 to 0.292% over the
       corners and the typical part trims to 0.191% (contacts bench, sign-off run,
       extracted array).
     - bench contacts, rows contacts_step_min, contacts_step_max, contacts_deviation;
       the contacts table of ``make curvature``
   * - 24
     - The contacts' corner spread moves V0, not only K
     - high
     - The contacts' TC is about a sixth of the n+ sheet's, so their share of R1 lowers
       the TC of K. At 2% of the section the shift of V0 would be +1.2 mV at ss_cold and
       -1.5 mV at ff_hot.
     - The contacts are 0.23% of R1's section and 0.22% of the ladder's string, so V0
       moves by +0.040 mV with the licons at 70 ohm and +0.262 mV at 296 ohm (tt,
       ``make curvature``), and by +0.04 to +0.25 mV at the five corners with their own
       licons (sign-off run). The ladder's n+ string planted as 31 short units in series
       moves V0 by +1.36 to +2.64 mV.
     - row contacts_v0_shift; tests/faults/array_shunt_short_units.patch
   * - 25
     - Wider n+ units raise the leakage at 125 C
     - high
     - At a fixed resistance the junction area grows as the square of the width, so a
       1 um body would triple the leakage and bend the curve by 0.7 to 2 mV at ss_hot and
       ff_hot.
     - The bodies stay at 0.5 um and only the heads widen. The section and the string
       leak 4.86 and 2.61 nA at 125 C and tt, 0.100% of branch 1, and the trimmed
       residue is 0.48 mV at ss_hot and 0.64 mV at ff_hot (trim bench, extracted array).
     - row curvature at ss_hot and ff_hot; the contacts bench, which adds each widened
       head's junction; the leakage line of ``make curvature``
