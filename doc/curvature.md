# Curvature correction

The core runs two W3p40L3p40 PNP units at 1:8 with a mirror ratio n = 3, and branch 2 carries I2 = dVBE / R2 near 2.5 uA while branch 1 carries 7.5 uA. The output at the selected tap is VBE1 + K dVBE with K = n R_tap / R2. R2 is all res_high_po. R_tap contains an n+ diffusion section (res_generic_nd), whose resistance rises about three times as fast with temperature as res_high_po, so K has a positive TC. The PTAT voltage then gains a term in T (T - T0), which cancels the bow of VBE1. The figures in this note come from tools/curvature.py (`make curvature`, outside CI), whose results are in doc/curvature_runs.md. They are trim bench runs on the schematic at 3.3 V, unit resistances from the kit's cards and plain ngspice runs.

## Sizes

| Part | Units | Resistance at 27 C, tt |
|---|---|---|
| n+ section, from va up | 2 of res_generic_nd w 0.5 l 71.51 | 33.2 kohm |
| res_high_po below the ladder | 9 of w 1.41 l 6 | 14.9 kohm |
| ladder chain, t0 to vt1, taps at its joins | 31 of res_high_po w 1.41 l 4.59 | 41.4 kohm |
| ladder n+ string, across the chain from t0 to vt1 | 1 of res_generic_nd w 0.5 l 76.68 | 17.8 kohm |
| ladder, chain and string in parallel | | 12.45 kohm |
| R2 | 20 of w 1.41 l 6 | 33.2 kohm |

The ladder's taps lie along the res_high_po chain, and the n+ string carries 70% of the ladder current. The taps therefore stay evenly spaced whatever the string holds, and the ladder's TC is the current-weighted mean of the two sheets' TCs, 1141 ppm/C, the same as R1's below it (card, -40 to 125 C). A code then moves K's TC with K and leaves V0 in place. At code 16 the n+ share of R1 below the tap, with the string counted by its share of the current, is 69.1% at tt, and K rises by 656 ppm/C, of which R2's own TC takes 473 ppm/C back from the current.

Every n+ unit has a head widened to 2.0 um at each end, which holds fifteen licons in three rows of five. R1's section has four such ends and the ladder's string two. No n+ contact that carries current lies between two taps.

## Results

| Process, passives | Code | V0 (V) | Bow at code 16 (mV) | Trimmed residue (mV) | n+ share |
|---|---|---|---|---|---|
| tt, typical | 16 | 1.1437 | -0.14 | 0.51 | 69.1% |
| tt, high | 19 | 1.1452 | -0.02 | 0.59 | 68.5% |
| tt, low | 11 | 1.1417 | -0.32 | 0.54 | 69.9% |
| ss, high | 26 | 1.1469 | -0.00 | 0.59 | 67.2% |
| ss, low | 18 | 1.1433 | -0.31 | 0.48 | 68.7% |
| ff, high | 11 | 1.1433 | -0.06 | 0.60 | 69.9% |
| ff, low | 3 | 1.1399 | -0.36 | 0.64 | 71.2% |

V0 is the zero-TC voltage at vtap and the bow is V0 less the mean of its two ends, both read at code 16. The trimmed residue is the peak-to-peak of the trimmed output once its least-squares straight line is removed, which the curvature row holds to 1 mV at the five locked corners. V0 spans 1.1399 to 1.1469 V, so the buffer's gain stays G = 1 + 3/61 (1.0492), which puts the typical V0 on 1.200 V. The typical step, measured at code 16 and 27 C on the typical part, is 3.182 mV.

## Corners and the trim

The kit's n+ resistor takes its width from the transistor corner as well as its sheet from the resistor corner. At ss with the passives high a w 0.5 unit rises by only 1.2% while res_high_po rises by 12.8%, and the reverse holds at ff with the passives low. K therefore moves by about 7% between the locked corners, and the untrimmed output at code 16 moves from 1.1707 V (ss, high) to 1.2424 V (ff, low). The trim absorbs it with codes 3 to 26. Because the ladder is built like R1, a step is a fixed share of the PTAT part of the output, and its size follows K, from 2.945 mV to 3.490 mV. The production procedure therefore scales the typical step by the reading's PTAT part (isotrim/trim.py).

V0 moves against K as well, because the n+ share of R1, and so the TC of K, is highest where K is highest. A part that reads high at code 16 therefore has a low V0, and its trimmed curve rises towards 125 C, where the rounding residue also grows most. The aim of the procedure is 1.200 V for a typical reading and falls by 0.03 times the reading's excess, which balances the two ends of the trimmed curve at ss_cold and ff_hot. The worst deviation at either half step is then 0.217% at ss_cold and 0.271% at ff_hot, against 0.273 and 0.391% with a fixed aim (trim bench curves, ss_cold and ff_hot on the schematic).

## Leakage

The n+ junctions to the substrate leak 4.86 nA from R1's section and 2.61 nA from the ladder's string at 125 C and tt, together 0.100% of branch 1 (doc/curvature_runs.md). At the plan's branch currents of 2.5 and 0.83 uA the section was three times longer and its leakage bent the curve by 2 to 2.5 mV at the hot end (doc/failures.md), which set the present currents. The bodies stay at 0.5 um, because at a fixed resistance the junction area grows as the square of the width. The curvature row at ss_hot and ff_hot holds the residue with both leakages in.

## Contacts

The kit's n+ card holds no contacts, and the capacitance-only extraction adds none. The kit gives 182 ohm a licon on n+ (sw_rcn, 70 ohm with the passives low and 296 ohm high), with a tc1 of 2.25e-4 and a tc2 of -1.04e-6. A head's fifteen licons stand in three rows, and the rows behind the first reach the body through the head's own sheet, so the head is worth 9.35 licons at 182 ohm (tools/array_plan.py, head_resistance). The contacts bench (benches/contacts.py) writes its own copy of the array netlist with sw_rcn / 9.35 at each end of every n+ unit, 19.4 ohm at tt and 27 C. The contacts are then 0.23% of R1's section and 0.22% of the ladder's string. The bench counts 9.35 licons at every corner, which overstates a head by about 12% where the licons are 296 ohm.

The card and the extraction also leave out the heads themselves. The step from the 0.5 um body into the 2.0 um head adds 0.327 squares of spreading (tools/head_spreading.py, a finite-volume solution of the step), about 38 ohm a head at tt, which the bench adds as more of the kit's n+ at the body's width. Each head's 2.0 um2 of junction to the substrate, with its 5.5 um of edge, goes in as the kit's pw2nd diode, as the card's own junctions do for the body.

| Licon resistance | Code | V0 shift (mV) | Step (mV) | Trimmed residue (mV) |
|---|---|---|---|---|
| low, 70 ohm | 15 | +0.040 | 3.190 | 0.52 |
| nominal, 182 ohm | 15 | +0.150 | 3.193 | 0.53 |
| high, 296 ohm | 15 | +0.262 | 3.196 | 0.53 |

The rows use tt with the sheets typical and the licon resistance set alone (`make curvature`, schematic; the nominal row is the contacts bench at tt on the extracted array). The V0 shift is the part's V0 with the contacts and heads less its V0 without them. The contacts only scale the whole ladder, so the step and the residue hardly move, and the heads' spreading, which has the n+ sheet's own TC, takes back a little of the contacts' shift. The contacts bench's rows hold the shift within ±0.4 mV, the step within 0.2 to 0.3% and the deviation within 0.5% at the five locked corners.

## Process statistics

signoff's samples draw mismatch only. The kit writes its sheets' process statistics as GAUSS(0, sigma, 1), which draws nothing in ngspice because the nominal is zero. tools/curvature.py therefore draws the n+ sheet, the res_high_po sheet and its heads with those sigmas taken as relative (2.5%, 3.5% and 2.5%), and every other process parameter as the kit writes it. Over 40 draws at tt the untrimmed output at code 16 has a sigma of 1.58% and spans -4.32 to +2.63%. The n+ sheet alone contributes 0.71% sigma, 26% of the trim range at 3 sigma. The procedure reaches readings from -3.59% to +4.82%, one of the 40 draws lies outside that reach, and a normal spread with the draws' mean and sigma puts 1.40% of parts outside it. This is more than the plan's budget of 3.0% at 3 sigma, because the res_high_po sheet moves K through R2 and the n+ section moves it the other way. It stands in signoff/pending.

## Limits of the simulation

The kit gives n+ diffusion no mismatch term, so the n+ share of the ratio error is not simulated. The extraction of the drawn array takes each n+ unit's length from its resistor marker, which ends 0.06 um from the first row of licons, so the licons, the heads' spreading and the heads' junctions are counted only by the contacts bench, and the bench's spreading is a two-dimensional estimate of the step alone. The measured step and BASE_V must therefore be taken from the first silicon's typical trimmed curve.
