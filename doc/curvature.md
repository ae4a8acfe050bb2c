# Curvature correction

The core runs two W3p40L3p40 PNP units at 1:8 with a mirror ratio n = 3, and branch 2 carries I2 = dVBE / R2 near 2.5 uA while branch 1 carries 7.5 uA. The output at the selected tap is VBE1 + K dVBE with K = n R_tap / R2. R2 is all res_high_po. R_tap contains an n+ diffusion section (res_generic_nd), whose resistance rises about three times as fast with temperature as res_high_po, so K has a positive TC. The PTAT voltage then gains a term in T (T - T0), which cancels the bow of VBE1. The figures in this note come from tools/curvature.py (`make curvature`, outside CI), whose results are in doc/curvature_runs.md. They are trim bench runs on the schematic at 3.3 V, unit resistances from the kit's cards and plain ngspice runs.

## Sizes

| Part | Units | Resistance at 27 C, tt |
|---|---|---|
| n+ section, from va up | 7 of res_generic_nd w 0.5 l 20.43 | 33.2 kohm |
| res_high_po below the ladder | 9 of w 1.41 l 6 | 14.9 kohm |
| ladder step, 31 of them | res_generic_nd w 0.5 l 1.16 under res_high_po w 5.73 l 1.05 | 401 ohm |
| R2 | 20 of w 1.41 l 6 | 33.2 kohm |

At code 16 the n+ share of R1 below the tap is 68.8% at tt, and K rises by 649 ppm/C, of which R2's own TC takes 473 ppm/C back from the current. Each ladder step carries n+ in nearly the same share as R1 below it. A step of res_high_po alone changed the TC of K with every code and moved V0 by about 0.74 mV per code (doc/failures.md).

## Results

| Process, passives | Code | V0 (V) | Bow at code 16 (mV) | Trimmed residue (mV) | n+ share |
|---|---|---|---|---|---|
| tt, typical | 16 | 1.1445 | -0.15 | 0.41 | 68.7% |
| tt, high | 19 | 1.1462 | -0.02 | 0.47 | 68.0% |
| tt, low | 11 | 1.1422 | -0.33 | 0.54 | 69.8% |
| ss, high | 26 | 1.1483 | 0.03 | 0.52 | 66.4% |
| ss, low | 18 | 1.1443 | -0.29 | 0.44 | 68.2% |
| ff, high | 11 | 1.1438 | -0.08 | 0.50 | 69.8% |
| ff, low | 4 | 1.1399 | -0.40 | 0.71 | 71.5% |

V0 is the zero-TC voltage at vtap and the bow is V0 less the mean of its two ends, both read at code 16. The trimmed residue is the peak-to-peak of the trimmed output once its least-squares straight line is removed, which the curvature row holds to 1 mV at the five locked corners. V0 spans 1.1399 to 1.1483 V, so the buffer's gain is G = 1 + 3/61 (1.0492), which puts the middle of that span on 1.200 V. The typical step, measured at code 16 and 27 C on the typical part, is 3.181 mV.

## Corners and the trim

The kit's n+ resistor takes its width from the transistor corner as well as its sheet from the resistor corner. At ss with the passives high a w 0.5 unit rises by only 1.2% while res_high_po rises by 12.8%, and the reverse holds at ff with the passives low. K therefore moves by about 7% between the locked corners, and the untrimmed output at code 16 moves from 1.1710 V (ss, high) to 1.2425 V (ff, low). The trim absorbs it with codes 4 to 26. Because a ladder step is built like R1, a step is a fixed share of the PTAT part of the output, and its size follows K, from 2.964 mV to 3.492 mV. The production procedure therefore scales the typical step by the reading's PTAT part (isotrim/trim.py), and the trimmed parts land within 0.10% at 27 C at every locked corner.

V0 moves against K as well, because the n+ share of R1, and so the TC of K, is highest where K is highest. A part that reads high at code 16 therefore has a low V0, and its trimmed curve rises towards 125 C, where the rounding residue also grows most (the step grows as the n+ does). The aim of the procedure is 1.200 V for a typical reading and falls by 0.014 times the reading's excess, which balances the two ends of the trimmed curve at ss_cold and ff_hot. The worst deviation at either half step is then 0.305% at ss_cold and 0.335% at ff_hot, against 0.350 and 0.401% with a fixed aim (trim bench, schematic).

## Leakage

The n+ section's junctions to the substrate leak 4.94 nA at 125 C and tt with 7.5 uA through it, 0.066% of branch 1. At the plan's branch currents of 2.5 and 0.83 uA the section was three times longer and its leakage bent the curve by 2 to 2.5 mV at the hot end (doc/failures.md), which set the present currents.

## Process statistics

signoff's samples draw mismatch only. The kit writes its sheets' process statistics as GAUSS(0, sigma, 1), which draws nothing in ngspice because the nominal is zero. tools/curvature.py therefore draws the n+ sheet, the res_high_po sheet and its heads with those sigmas taken as relative (2.5%, 3.5% and 2.5%), and every other process parameter as the kit writes it. Over 40 draws at tt the untrimmed output at code 16 has a sigma of 1.56% and spans -2.44 to +3.38%. The n+ sheet alone contributes 0.71% sigma, 26% of the trim range at 3 sigma. The procedure reaches readings from -3.64% to +4.90%, and a normal spread with the draws' mean and sigma puts 1.4% of parts outside that reach. This is more than the plan's budget of 3.0% at 3 sigma, because the res_high_po sheet moves K through R2 and the n+ section moves it the other way. It stands in signoff/pending.

## Limits of the simulation

The kit gives n+ diffusion no mismatch term, so the section's share of the ratio error is not simulated. The extraction of the drawn array takes each n+ unit's length from its resistor marker, which ends 0.06 um from the contacts, and the contacts' own resistance is not modelled. On silicon this adds to each unit, most of all to the ladder's 1.1 um units, so the measured step and BASE_V must be taken from the first silicon's typical trimmed curve.
