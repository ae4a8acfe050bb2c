# Design failures

Each entry gives what failed, the cause and the fix. Figures come from the schematic.

## Filtered sink bias starved the amplifier at start-up

The output-stage sink of isotrim_ea was first biased from vbn through an RC low-pass, as the architecture plans. During a power-up the filter held the sink off while vg had to fall, and the cold operating point of the closed loop did not converge. The sink is now three res_high_po units (about 680 kohm) from vg to vssa. It works from the first microsecond and only adds positive conductance at vg, so no sink current can follow vg through the bias path, which was the reason for the filter. The architecture now takes this resistor sink as its design. The buffer keeps its filtered sink (vbnslow), where it is outside the core loop.

## Start from the high state latched

With vg pulled low at start-up, the bias leg and the amplifier's pull-up could hold the loop in a high-current state. The bias leg now carries about 270 kohm (it falls into triode near 8 uA) and the amplifier's pull-up runs through a limit device sized for 8 uA. A 16 uA limit, tried later to let outtop follow vdda more closely, put the core into a large-signal limit cycle at ss, -40 C on the 10 us ramp (vg swinging between 1.4 and 2.2 V), so the limit stays at 8 uA.

## Operating points failed over temperature

A dc sweep over temperature restarts every point cold, and at some temperatures both gmin and source stepping fail. ngspice then falls back on a short transient whose end is not a DC solution and reports success. Every operating point of the macro is now its own run, seeded with .nodeset lines from a neighbour 5 C away (isotrim/continuation.py). A log that mentions the fallback transient fails the run. The same trap applies to .op in the decks, so every deck sets `optran 1 1 1 1e-15 1e-15 0`, which makes the fallback fail loudly.

The trim bench at ss, -40 C then failed because the 3.0 V corner supply was seeded with the 3.3 V reading. The supply is now walked from 3.3 V to the corner supply in steps of at most 0.1 V.

The first point of a sweep falls back on a power-up seed where its cold point fails. ngspice's optran transient served at first, but on mismatch samples it ran for minutes and ended in a wrong state (vref near 2.2 V at tt). The seed is now a plain start-up transient with every source ramped from 0 V over 10 us, whose last point seeds Newton.

## Code changes would not converge

Seeding a new code with every node of the old code's solution failed where switches flip. The code-dependent nodes (the selector's gates and tree) are dropped from the seed, and the trim sweep walks from code 16 up to 31 and down to 0, each code seeded by its neighbour. A dc sweep of the code failed for the same reason and was replaced by this command bench.

## Noise analysis found no operating point

The .noise run solves its own operating point and failed cold on the closed loop, and the supply had no AC input for the analysis to refer to. The noise bench now solves the point first, seeds the noise run with it, and gives vvdd `ac 1`. Note that a fully-on nfet_g5v0d10v5 has negative thermal noise in this kit, so the switches of isotrim_trimsel make the integrated figure slightly low.

## Buffer gain and trim aim

The first divider, G = 1 + 1/68, fits a zero-TC voltage near 1.183 V. The trim bench measures V0 = 1.1918 V at tt, so G is now 1 + 1/132, a count of identical units. The trimmed curve bows by 1.4 mV at tt, 1.9 mV at ss and 0.6 mV at ff (trim bench), not the 2 to 5 mV that the architecture expected, and at tt it peaks 0.05 mV above its 27 C value. The aim is therefore 1.2008 V, not the architecture's 1.202 V (isotrim/trim.py).

R1 was 123 units at first, which put the untrimmed reading off centre in the trim range. 127 units centre code 16 on the aim.

## Output stood high through a 1 ms power-up

On the 1 ms ramp vref stood about 2.5 mV (0.2%) above its final value while vdda was still rising, so settling at tt took 91.5 us after vdda passed 3.0 V, against 50 us. An AC run at 100 Hz showed the cause as a lag of 0.76 us times dV/dt. Split by block supply, 0.33 us came from the buffer and 0.43 us from the core. In the buffer the output stands still while stage1 must follow vdda, so the Miller capacitor draws C dV/dt from the first stage. In the core, vg follows vdda at 1.00 but stage1 only at 0.92, because the resistor sink current grows with vg, so the Miller capacitor drives the difference into stage1.

1. Cascode compensation in the buffer (capacitor from the output to the fold node) removed the buffer's share, but its inner loop through the fold node rang at full swing. With 3.6 pF from stage1 to vdda the ringing stopped, and the buffer's phase margin fell to 16 deg at ff, 125 C.
2. Cascode compensation in the amplifier (capacitor from vg to the pmos cascode source) removed the core's share to 0.03 us, but the loop gain flattened at 12 dB from 100 kHz to 1 MHz with its phase past -180 deg.
3. The amplifier keeps its Miller capacitor. Its output device is four times wider, so its VSG moves less with the sink current, and 0.5 pF from stage1 to vssa draws the remaining ramp current back out. The core's share is now below 0.01 us. The buffer runs 4.5 uA in its output stage with 3.6 pF of Miller capacitance, which raises its gain-bandwidth to about 0.9 MHz and cuts its share to 0.23 us. The 1 ms ramp now settles as vdda passes 3.0 V at every corner.

## ss parts oscillated after power-up

With the output stage of the third attempt above, 7 of 30 ss samples did not come up in the trim bench's power-up seed at 27 C and 3.3 V. vg swung between 1.8 and 2.3 V near 600 kHz for the whole 200 us. Each undershoot of the core current let the start-up kick fire again, and the kick's pull on vg drove the next overshoot. The kick was released near 10% of the bias current. The kill device is now five times wider, so the kick releases near 2%, and all 7 samples settle. Settling of the 10 us ramp at ss, -40 C grew from 42 to 44 us.

## Slow settling tail after the start-up kick

On the 10 us ramp, settling at ss, -40 C took up to 47.4 us of 50 us over 20 samples (settle bench, ss_cold, sample 2). vref rose to about 2 V while the kick acted, fell to about 1.02 V and stayed there for some 10 us before it crept in. The buffer was not the cause, because vref followed vtap times G within its offset from 22 us on. The core itself sat at half its current. The amplifier's pmos bias (pbias) rides up with vdda during the ramp, so every current in isotrim_ea is off until the ramp ends. Its load mirror gate then wakes at vdda, and the fold sink (0.36 uA) had to pull 960 um2 of gate down by 1.3 V. In those 6 us the output side's sink discharged stage1 from 1.70 to 1.53 V with nothing to oppose it. The output device turned fully on, its pull-up limit held vg at the limit current times the sink resistor (1.74 V against 1.70 V final), and the first stage, at half bias with only 0.1 uA of differential current, took 20 us to walk stage1 back through the 7.7 pF of Miller and ramp capacitance.

The load mirror is now two W 6 L 10 devices per side at the same density, a quarter of the gate area, and the offset sigma rises from 0.44 to 0.51 mV. On the 1 ms ramp at ff, -40 C, vref already stood 1.1 to 1.2 mV above its final value while vdda rose, against a band of 1.2 mV, and the smaller mirror pushed one sample over, so that it settled only when the ramp ended (167 us). The ramp balance capacitor from stage1 to vssa is now 0.65 pF instead of 0.5 pF, which leaves 0.7 to 0.8 mV. A 0.8 pF capacitor left 0.4 mV but slowed stage1's recovery, and the worst sample at ss, -40 C rose from 36 to 42 us. Settling on the 10 us ramp is now at most 38.8 us over the 20 samples at every corner (ss_cold the worst), and the 1 ms ramp settles as vdda passes 3.0 V. The smaller gate also raises the mirror pole, and the core loop's phase margin (stability bench) rises from 47.1 to 64.2 deg at ss_hot and from 51.1 to 67.5 deg at ff_hot. A stronger kick, a weaker kick, a wider or narrower pull-up limit, and a short pull-up limit that loads pbias less each moved sample 2 by -1.4 to +12 us or left it unsettled. A pbias feed four times stronger gave 37.6 us but costs 1.5 uA.

## Core-loop phase margin when hot with low passives

The core loop read 47.1 deg at ss, 3.0 V, 125 C with passives low and 46.1 deg at ff with the same supply, temperature and passives (stability bench, schematic). The output stage's gm falls with temperature while the low cap corner raises the unity-gain frequency. Raising the output-stage current was tried first. A sink of 4.2 uA (three units of l 167) with the old pull-up limit gained 9 deg hot but fell to 36 deg at ss, -40 C, 3.6 V, passives high, where the limit device neared saturation. With a shorter limit device (W 56 L 4, about 9 uA) every corner and crossing held at least 59 deg, but the worst ff, -40 C sample on the 10 us ramp grew from 44.2 to 45.8 us and supply current rose by 1.4 uA. The load mirror change of the settling repair above moves the first stage's mirror pole up instead, and the whole loop keeps its 3 uA output stage. The core loop then held at least 63.4 deg at the five corners and the sixteen crossings, so the output stage was left as it was. With the later changes it holds at least 70.7 deg (doc/crossings.md).

## V0 followed the resistor corner

The trimmed output came within 0.489% of target at ss, 3.0 V with low passives, against the design aim of 0.45% at every crossing of the specification's ranges. The zero-TC voltage V0 moved with the resistor corner. At tt and 3.3 V the trim bench read V0 = 1.1843 V with passives low and 1.1975 V with passives high, while Q1's emitter current at 27 C fell from 3.56 to 2.66 uA, so V0 moved 14.6 mV per uA. After the 27 C trim a V0 error d leaves G d (1 - T / 300 K) at T, which at 125 C adds to the half-step residue and the bow.

The cause is high injection in Q1. A deck of one unit and eight units at forced PTAT currents (3.56 and 2.66 uA at 27 C, the kit's card at tt with each resistor corner) splits the shift of 11.7 mV as follows.

| Term removed from the card | V0 shift between the two currents |
|---|---|
| none | 11.7 mV |
| IKF (high injection) | 0.1 mV |
| RE (emitter resistance) | 12.0 mV |
| RB and RBM (base resistance) | 11.9 mV |
| VAR (Early effect) | 11.3 mV |
| BF and ISE (base current) | 11.6 mV |
| forced current shaped by the poly body's TC | 10.8 mV |

The knee term NF Vt I / IKF enters VBE1 and, through the 1:8 pair, dVBE at 7/8 of that size, and dVBE is scaled by K (about 7). Its total of about 17 mV at 27 C grows faster than T, because the current is PTAT and IKF falls by 36% from 27 to 125 C. Removing the trimmed line leaves a V0 shift near 17 mV per uA of branch current, and with IKF removed V0 sits at 1.243 V at both currents. The saturation current also follows the resistor corner through the p+ diffusion sheet resistance, but at a fixed current it moves V0 by only 0.8 mV.

The spread is therefore proportional to the branch current, and a lower current raises V0 towards the 1.243 V that the card gives without high injection. At about 3.1 uA (tt) the crossings put V0 between 1.1819 and 1.1974 V. Centring G and the aim alone on those runs, recomputed from the trim bench's untrimmed curves, left 0.467% at best.

R2 is now 25 units, so the branches run near 2.5 uA at tt. R1 below the ladder is 165 units, the ladder unit is w 1.41 l 4.18 (1.29 units), so the typical step stays 3.0 mV, and R1' is 26 long units. The buffer's divider is 1 + 1/200 and the aim is 1.2029 V. The crossings now put V0 between 1.1915 and 1.2054 V with a bow of 1.6 to 3.1 mV. Note that V0 lies above 1.200 V / G at the high-passive corners. The aim and G sit on the bench's optimum, where the deviation at ss with low passives (rising towards 125 C) equals the deviation at ff with high passives (falling towards 125 C).

The mirror changes with the branch current. A larger R2 raises the core loop's gain, and a bias leg that simply follows the branch current slows the amplifiers by 20%, so the mirror devices are W 64 L 20 (gm/ID near 9) and the bias leg is ten fingers against their eight, which keeps the amplifier biases near 3.1 uA.

| Attempt | Change | ss_hot | ff_cold | Worst crossing | Core phase margin, ss_hot and ff_hot |
|---|---|---|---|---|---|
| first circuit | R2 20 units, R1 127, G = 1 + 1/132, aim 1.2008 V | 0.489% | 0.444% | 0.489% (ss, 3.0 V, low) | 47.1 and 51.1 deg |
| 1 | R2 25, R1 165, ladder unit l 4.18, R1' 26, G = 1 + 1/200, aim 1.2029 V, mirror W 96 L 20 with a bias leg of W 120 | 0.434% | 0.430% | 0.434% (ss, 3.0 V, low) | 42.5 and 46.4 deg |
| 2 | as 1, bias leg back to W 96, so the amplifier biases fall with the branches | 0.437% | 0.430% | 0.437% (ss, 3.0 V, low) | 50.9 and 54.7 deg |
| 3 | as 1, mirror W 64 L 20 with a bias leg of W 80 | 0.432% | 0.432% | 0.432% (ss, 3.0 V, low) | 54.9 and 58.8 deg |

Attempt 1 met every function row, but the higher loop gain cost the core loop 4.7 deg of phase margin. Attempt 2 recovered it, but the slower amplifiers settled the 10 us ramp in 52.2 us at ss_cold and 53.0 us at ff_cold, and the 1 ms ramp in 167 us at ff_cold. Attempt 3 settles the 10 us ramp in 45.7 us at ss_cold and 41.1 us at ff_cold, and the 1 ms ramp as the supply passes 3.0 V at every locked corner. Figures are from the schematic, with the trim bench at the eight combinations of process, supply and passives (the bench sweeps -40 to 125 C itself, so the sixteen crossings read as eight), and the stability and settle benches without mismatch at the locked corners.

## Mismatch sample over the box TC limit

The whole sign-off run with the repaired core read 95.4 ppm/C against 90 ppm/C for tt sample 15 (tc_mismatch, extracted array). The sample's core V0 was 1.2235 V, 23 mV above the typical part, and its buffer added about 3.8 mV of offset, so the trim left the full error G d (1 - T / 300 K) at both ends of the range. Runs of the first 16 samples with copies of the circuit split it. Doubling W and L of the amplifier's input pair and load mirror moved the sample's V0 by 4.6 mV and gave 80.8 ppm/C; the input pair alone moved it 1.9 mV (88.3 ppm/C). Doubling W and L of the buffer's input pair and load mirror gave 86.9 ppm/C. The smaller load mirror of the settling repair had raised the amplifier's offset, and the buffer's 64 um2 load devices carried the largest share of its own.

Two ways out were tried on the same 16 samples. A longer amplifier load mirror (two W 6 L 20 per side) with a buffer load of W 16 L 16 gave 81.8 ppm/C, but it moved the amplifier's own offset at ss, so V0 fell 2.4 mV at ss_hot and function_corners read 0.511% there (whole sign-off run). Two W 6 L 15 gave 85.6 ppm/C and 0.470% at ss_hot. A buffer input pair of W 192 L 8 gave 86.9 ppm/C, but its gate capacitance on the divider node cut the buffer's phase margin to 40.6 deg at ss_hot. The amplifier therefore keeps its W 6 L 10 load, and the buffer takes a W 16 L 16 load mirror (256 um2 each, 89.6 ppm/C alone) and fold sinks of two W 12 L 20 in series (480 um2 each side). Sample 15 then reads 87.3 ppm/C and ss_hot 0.426%, and the buffer loop holds at least 58.6 deg at the locked corners.

## First drawn array failed DRC

The first GDS of tools/array_layout.py matched its schematic but failed the kit's DRC. Separate implant regions around each resistor unit broke the 0.84 um RPM spacing (rpm.2), so RPM is now one rectangle over each row block. Kit PNP cells placed at their 3.98 um size left collector taps 0.26 um apart (difftap.3), so the cells now overlap at a 3.72 um pitch and their collector taps merge. Via pads of 0.32 um gave metal 2 too little enclosure of via2 on two adjacent edges (via2.5), and the pads are now 0.4 um. A wire helper that drew a leftward segment with its ends swapped made metal 4 narrower than 0.3 um and opened the va and vb wires, which LVS reported; the helper now orders each segment's corners.

## Model missed mismatch samples by a slope

The first model bench held each mismatch sample's mirror error, read at the 27 C reading, constant over temperature. At tt it met the transistors within 0.01 mV, but three fixed-seed samples read 0.91, 1.61 and 2.15 mV, the last above the 2 mV limit. The error was a straight slope through 27 C that grew with the sample's mirror error. The transistors showed why: a sample whose MP1 and MP2 differ by -0.97% at 27 C differ by -1.21% at -40 C and -0.76% at 125 C, close to 1/T, because a threshold mismatch gives a ratio error of gm/ID times the mismatch and the mirror runs near weak inversion. The loop block run now prints the mirror's gm/ID at each temperature, and the model scales the sample's own draw by gm/ID against its 27 C value. The same samples then read 0.17 to 0.29 mV (model bench at tt, extracted array). The amplifier and buffer offsets still move by about 5% over temperature and are held constant.

## Trimmed parts outside ±0.5% over temperature

The long record of 10,000 model parts (doc/records.md) keeps every part inside ±0.5% at 27 C, but only 94.1% of typical parts and 80.5 to 88.8% at the other corners inside ±0.5% from -40 to 125 C. The 30 transistor samples at tt show the same spread, with deviations of 0.16 to 0.89% over temperature. The nominal part already uses 0.30% of the window for its curvature bow and rounding, so the mismatch terms that the PTAT trim cannot remove have about 2.4 mV left. Taken one at a time in the model at tt, the 99th percentile of the deviation is 0.479% for the error amplifier's offset, 0.395% for the PNP units' XTI and 0.384% for the mirror, and every other term stays below 0.38%. Together they put 5.9% of typical parts outside the window. No locked row covers this, because the deviation rows run without mismatch and output_27c holds the samples at 27 C only, so the design was not changed. A smaller amplifier offset, a smaller curvature bow (the specification's later curvature correction) or a second trim temperature would each widen the margin.

## Model noise high above 20 kHz

The first noise model carried every block's .noise density to vref through the flat gains of the linearised core equations. It read 166.4 uVrms at tt against the transistors' 143.9 uVrms (noise bench), and 159.4 against 123.8 uVrms at ff_cold. The sources inside the core loop fade once the loop gain falls towards 1, which flat gains ignore. The model now measures the loop gain on the amplifier and mirror alone and scales those sources by T / (1 + T). The loop block first left out the amplifier's bias leg, which hangs on the amplifier's own output through the mirror and cuts its gain by about a third; with that path in the deck the model integrates within 0.2% of the transistors at the five corners.

## Diffusion leakage at the planned branch currents

The curvature-corrected core was first tried at the branch currents of the plan, 2.5 uA in branch 1 and 0.83 uA in branch 2, with W3p40L3p40 units and an n+ section in R1. Plain ngspice runs of the core with an ideal amplifier left 2.2 to 2.8 mV of bow at tt, ss and ff with the passives high and low, and more n+ did not cut it (2.1 to 2.8 mV with the section at 55% of R1 against 47%). The section is about 100 kohm of n+ at that current, and its junctions to the substrate leak about 15 nA at 125 C, which is 1.8% of branch 2 and bends the curve down at the hot end. R2 is now 20 units, so branch 2 runs near 2.5 uA and branch 1 near 7.5 uA, and every resistor of R1 is a third as long. The same runs then left 0.30 to 0.46 mV of bow. Four times the current left 0.20 to 0.37 mV for another 3.3 uA of supply current.

## Ladder of res_high_po moved V0 with the code

The first whole circuit with the new core kept the ladder of res_high_po units of the old core (w 2.85 l 2.1). Each code then changed the share of n+ in R1, and so the TC of K, and V0 moved by about 0.74 mV at vtap for each code. At ss_cold the part trimmed to code 28 and its curve fell 6.4 mV from -40 to 125 C (tc_box 39 ppm/C, vref_dev_half_step_pct 0.535%, trim bench, schematic). A ladder of 35% n+ by resistance still read 0.752% there. Each ladder step is now an n+ unit in series with a wide res_high_po unit (255 and 129 ohm at first, 269 and 132 ohm once the span needed a larger step), whose TC is close to that of R1 below the ladder, and ss_cold reads 0.28%.

## Fixed step with an n+ ladder

With the n+ ladder steps the step follows the n+ sheet against R2 of res_high_po, and the kit moves the two sheets apart at the corners (next entry). The step measured 3.353 mV at ff_hot and 2.851 mV at ss_cold against 3.057 mV at tt, so a fast part needing 13 codes landed a whole code off (error_27c_pct -0.474% at ff_hot, trim bench, schematic). A step is a fixed share of the PTAT part of vref, so the production procedure now scales the typical step by the reading's PTAT part, the reading less BASE_V (G times VBE1 at 27 C, 0.769 V). The same corner then lands within 0.11% at 27 C.

## n+ and res_high_po corners are not tied

The plan took the kit's resistor corners to move n+ by 10% and res_high_po by 14.5% together. In the kit's cards the n+ resistor's width also follows the transistor corner (dw = -sw_activecd), so at ss with the passives high a w 0.5 unit rises by only 1.2% while res_high_po rises by 12.8%, and at ff with the passives low it falls by 1.4% against 13.8%. K therefore moves by about 7% between the locked corners, and vref at code 16 reads 1.1703 V at ss_cold and 1.2421 V at ff_hot (trim bench, schematic), codes 27 and 3. The trim range still covers the locked corners, with three to four codes left for mismatch. A wider n+ unit would follow res_high_po more closely, but its junction area grows with the square of the width at equal resistance, and so does its leakage at 125 C.

## Trim span short at ss_cold

With the 385 ohm ladder step the span from code 0 to 31 read 7.32% at ss_cold against the 7.5% limit (trimsweep, schematic), because the step follows K and K is lowest there. The step is now 401 ohm (n+ l 1.16, res_high_po l 1.05) and the n+ section below the ladder 0.17 um shorter a unit, so code 16 stays at the aim. ss_cold reads 7.64% and the largest step, at ff_hot, 0.291% against 0.3%. The longer ladder rows then put the ladder's n+ units more than 15 um from the ring's taps (Magic's LU.2), and a tap strip on li now runs between the ladder's two rows.

## Degenerated amplifier settled slowly and its cascodes ran out of headroom

The first degenerated isotrim_ea (offset bench 0.29 mV, 0.51 mV before) fed the pmos cascode gates from a resistor replica on vbn, grew the input pair to 6912 um2 and kept the 1.33 uA tail. It settled the 10 us ramp in 92 us at ss, -40 C (50 us before). After a start-up vbn stood low, the replica's current fell with it, casp rose and the cascodes starved the load for about 50 us, and the tail then needed about 30 us to charge the pair's gate capacitance through 1 V. At 125 C the fold nodes, set by a PTAT resistor drop, also put the input pair and the stage1 cascode in triode. Fix: the cascode gates hang 800 kohm below the mirror gate (self-biased, so they follow the fold current), the pair is 4608 um2 on a 2 uA tail, the fold-node and load drops were cut, and xmpout went to W 32 for more headroom. Tying the pair's body to vdda also fixed the tail, but its gate capacitance coupled a 1 ms supply ramp into vb and put vref 1.7 mV low, outside the 0.1% band. Schematic figures now: offset 0.31 mV, settling 37.2 us at worst (ss, -40 C, 20 samples), every device saturated with at least 0.11 V at the five corners from -40 to 125 C (xmplim, in triode by design, aside).

## Settle bench took a fast part for an unstarted core

The settle bench checks that its DC solution is a started core before it judges the transient, and it took 1.14 to 1.26 V as the window. The bench runs at code 16 at the corner's own temperature, where the untrimmed output of the new core reaches 1.255 to 1.267 V over the samples at ff_hot (125 C), so those samples stopped the bench. An unstarted core reads near 0 V, so the window is now 1.10 to 1.32 V.

## Buffer phase margin with the larger divider

G = 1 + 3/61 first used 64 units of 45 kohm, which put about 130 kohm on the buffer's feedback node. Its pole with the input pair's gates cut the buffer's phase margin to 52.1 deg at ff_hot and 52.4 deg at the crossing ff, 3.6 V, 125 C, passives low (stability bench, schematic), above the limit but below the 55 deg aim. Units of 21 kohm (w 0.35 l 22) give 61.2 deg at ff_hot for 0.9 uA from vref.

## Divider fault left a corner untrimmable

The planted buffer-divider fault first drew the top leg as four units where G needs three, which raises vref by 1.6% before the trim. At ff_hot the reading then needed code -1, so the trim bench stopped with an error there, and signoff counted function_corners as not run rather than failed, so the fault was not caught (first clean-clone run). The fault now draws one top unit at half its length (0.8%), every corner still trims, and function_corners reads 0.636% at ff_hot.

## Power-up peak from the buffer's own first stage

vref rose to 2.2 V at tt (2.66 V at ff_hot) during a power-up, and the peak came from the buffer rather than the core. During a power-up the buffer's first stage has no bias yet, so its output node falls with the supply's coupling and the large PMOS output device pulls vref towards vdda. The buffer now has a hold device (xmhold) that keeps stage1 at vdda, and so the output device off, until the sequencer's run output rises 3 to 4 us after the kick ends. vref now peaks 3% or less above its final value at every locked corner (1.262 V at ff_hot on a 10 us ramp, scratch runs, schematic blocks with the extracted array).

## Open bypass during the kick pulled vt1

A first sequence left the filter's bypass open during the first phase of the power-up and closed it later. Closing it hung the discharged filter capacitor on the ladder's tap while the loop was coming up, and it pulled vt1 down. The bypass is now closed from power-up and at every reset, and only opens 45 to 80 us after the kick ends and the supply monitor clears.

## 20 pF on the tap slowed settling

With a 20 pF filter capacitor the core settled about 0.35 us slower for every picofarad that hung on the tap through the closed bypass (ss, -40 C, scratch runs). The capacitor was cut to six 30 um MIM squares, about 11 pF, and the resistor raised to about 24 Mohm to keep the corner near 600 Hz. The worst settling rose from 36.4 to 40.0 us (ss_cold, 20 samples, signoff sim, extracted array). The capacitor later went to seven squares (see Filter offset at the crossings with the passives high).

## Filter offset from gmin after the operating point

The settle bench's DC solution first ran before the transient. That operating point needs gmin stepping, and ngspice leaves 1e-12 S on every node for the analyses after it, so 24 Mohm of filter resistor and 1e-12 S on each of its nodes pulled the filter's output 0.3 mV low in the transient that followed. The bench now runs the transient first and the operating point after it. The DC solution itself still has gmin of 1e-12 S across the switch's junction, which adds about 1.1 pA to its 3.4 pA of leakage at 125 C (ss, passives high, a scratch run with gmin at 1e-15), and the filter_offset row counts it.

## Hold delay reset by the supply monitor broke the operating point

The hold delay was first reset by the supply monitor as well as by the kick. The operating point then failed at four of the five corners, because source stepping carries the supply through the monitor's trip with the buffer held. The hold delay is reset by the kick only. The bypass delay, which holds no block, is reset by both.

## Bypass switch leakage

A bypass switch of W 1 leaked 12 pA from its junction on the capacitor side at 125 C, 0.29 mV across 24 Mohm and 0.025% of vref, against the 0.01% the filter may add. At W 0.42 with the smallest drain area it leaks 3.4 pA. A switch in an isolated p-well was tried to remove that junction, but its well then floated during the start-up and the operating point and the transient found different states, so it was dropped.

## Settle bench's DC solution at the default tolerance

Once nodesets of a started core put the settle bench's operating point close to its solution, Newton stopped after a few iterations at ngspice's default reltol of 1e-3, up to 0.6 mV from the solution at 1.26 V. settle_end_error then read 0.050% at ff_hot (1 ms ramp, sample 14, first clean-clone run), where the transient had in fact ended within 0.008% of the solution. The settle and brown-out benches now tighten reltol for the DC solution alone, and the same sample reads 0.0078%. At 1e-5 with vntol 1e-8, as the trim bench runs, the operating point failed at -40 C at six crossings (`make crossings`), and at 1e-4 it failed for sample 8 at ff_cold (second clean-clone run), where 1e-5 converged. Which tolerance converges varies from point to point, so the benches start at 1e-4 and solve again at 1e-5 and then at 1e-3 where the point lands on the unstarted core. Where 1e-4 and 1e-5 both converged they gave the same solution within 1 uV (ff_hot, sample 14).

## Filter offset at the crossings with the passives high

With 26 resistor units (about 24 Mohm) the filter_offset row read -0.0123% at ss, 125 C with the passives high and -0.0126% at ff there (`make crossings`), outside its ±0.01%, while the locked hot corners have the passives low and read -0.0092%. The resistor is 30 Mohm at that crossing, and 3.4 pA of switch leakage with 1.1 pA of gmin crosses it. The resistor is now 20 units (about 20 Mohm) and the capacitor seven squares (about 13 pF), which keeps the corner near 600 Hz and cuts kT/C to about 18 uVrms. The worst crossing reads -0.0097% and ff_hot -0.0071%, and the worst settling rose by 0.3 us to 40.3 us at ss_cold (20 samples, signoff sim, extracted array).

## Brown-out bench dip that did not restart the core

The first brown-out bench dropped the supply to 0.5 V for 40 us. The bias stayed alive, the core came back on its own stored charge and the start-up kick never fired (kick node 0.30 V at tt, 0.06 V at ff_hot and ss_hot, scratch runs), so the bench did not test a restart. The dip now goes to 0 V, where the kick fires at every corner, and the row brownout_kick holds the kick node above 1.5 V. Shallow dips stay open in the design review.

## Power-up claims wider than the benches

The README and the datasheet said that any supply dip restarts the sequence and that 50 us after the supply passes 3.0 V is enough to settle, while the brown-out bench drops the supply to 0 V only, with a 2 us fall, and the settle bench runs only the 10 us and 1 ms ramps. A dip that leaves the bias alive fires no kick, so the hold delay is not restarted and the buffer's output device is not held: after a dip to 1.5 V vref peaked at 2.09 V at ff_cold. A 300 us ramp settled in 166.8 us at ff_cold, because the bypass opens while the supply still rises and the filter keeps the tap's error (scratch runs of the brown-out and settle benches, code 16, schematic blocks around the extracted array). The documents now limit each claim to the dips and ramps that the benches run and state these two cases. The unheld buffer stays open as design review finding 32.

## Noise bench stopped on a closed bypass

The noise bench first exited with an error when the filter's bypass gate stood high at the operating point. A sequencer fault that never opens the bypass then left the noise rows unmeasured instead of failed, so the planted fault would not have been caught. The bench now reports the closed bypass and measures the noise, and noise_filtered catches the fault at 83.2 uVrms.

## Settle bench lost the filter's nodes

Once the DC solution moved after the transient, the settle bench's save list, which held only the transient's vectors, left vtap and vfilt out of the operating point, and every run stopped on "no such vector". The save list now names both nodes.

## Set-up on a Python that refuses pip

On a fresh Debian machine tools/setup.sh stopped at its pip install, because Debian marks its system Python as externally managed (PEP 668) and pip refuses to install into it. That Python carried NumPy but not pytest, gdstk or matplotlib. Where the packages are missing and pip is refused or absent, set-up now makes a virtual environment in build/venv with the system's site packages visible, installs python3-venv first where venv cannot bootstrap pip, and installs the packages there. The Makefile puts build/venv/bin first on the path, so the make targets and the benches that signoff starts as `python3 benches/...` run on the environment's interpreter.

## Ladder contacts as large as a step

The kit's n+ card holds no contacts, and neither does the capacitance-only extraction, so the ladder of 31 steps, each an n+ unit of 1.16 um under a wide res_high_po unit, signed off on a card that left out about 87 ohm of licons at each end of every n+ unit. With them added to the schematic the step grew to 0.379% at tt (0.424% at ff_hot), V0 rose by 7 mV, and the typical part trimmed 1.75% off. The contacts were about 40% of each step's n+ and carried the contacts' low TC into every code. The ladder's taps now lie along a chain of 31 res_high_po units, with one long n+ unit in parallel across the whole ladder, so no contact that carries current lies between two taps. R1's n+ section is two long units in place of seven, and every n+ head is widened to hold fifteen licons. The contacts bench (benches/contacts.py) adds them back, and the V0 shift reads +0.18 mV at tt (schematic).

## Array off the drawing grid

The first long section units were 71.505 um, which put their centres and heads 2.5 nm off the 5 nm grid. KLayout's DRC then reported off-grid vertices on every layer of the section and, from the rounding, licon spacings and metal 1 enclosures a hair under their rules. The units are 71.51 um, and the array is clean.

## Aim slope on the parallel ladder

With the aim's slope of 0.014 carried over from the stepped ladder, the ff_hot part trimmed to code 4 (schematic) and its curve rose from -0.03% at -40 C to +0.26% at 125 C, 0.326% at either half step, while ss_cold stayed flat at 0.228%. The new ladder's TC equals R1's, where the stepped ladder's sat 7% below it, so V0 follows the code differently at the ends of the trim range. Re-judging the five corners' trimmed curves with other slopes (ss_cold and ff_hot from schematic runs, the other corners from the extracted array) puts the best balance at 0.03, with a worst half step of 0.271% at ff_hot. isotrim/trim.py now uses it, and the ff_hot part then trims to code 3 and reads 0.264% at either half step (trim bench, extracted array).

## Settle bench's DC solution at ss_hot, sample 282

A run of 483 mismatch samples at ss_hot (10 us ramp, schematic) lost sample 282. Its DC solution at reltol 1e-4 failed gmin and source stepping and fell back on the unstarted core, and the retry at 1e-5 failed outright, so ngspice voided the run before the retry at 1e-3. Only 84 of the 483 points had converged from the nodesets themselves, and the rest needed stepping. With the old nodesets sample 6 at ss_cold fails in the same way on the present array. Newton did not converge because the folded-cascode nodes inside the amplifier and the buffer and the ladder taps started far from their solution, and because va and vb were set to their 125 C value of 0.56 V, which is 0.28 V off at -40 C. benches/started_core.spice now sets those inner nodes and the taps and leaves va and vb free. Every one of the 483 samples at ss_hot then converges directly from the nodesets, sample 282 at 1.19485 V. At the five corners with 20 samples and both ramps every point converges at the first tolerance (directly at tt, ss_hot and half of the ff_hot points, by gmin or source stepping elsewhere), and the settling times at ss_cold are unchanged within 0.1 ns.

## Contacts bench without the heads

The first contacts bench added only the licons' resistance at each end of every n+ unit. The widened heads are left out of the card as well, with their spreading from the 0.5 um body into the 2.0 um head and their own junctions, and the bench did not count them. It now adds 0.327 squares of n+ a head (tools/head_spreading.py) and each head's junction as the kit's pw2nd diode. At tt the V0 shift moves from +0.179 to +0.150 mV and the reading at code 16 rises by 2.1 mV, so the part trims one code lower. The step at ff_hot rises from 0.291 to 0.292% (contacts bench, extracted array).
