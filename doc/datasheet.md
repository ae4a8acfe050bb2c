# Isotrim datasheet

Isotrim is a trimmed 1.2 V bandgap reference hard macro in SKY130 for sensor-interface chips. It runs from 3.0 to 3.6 V on g5v0d10v5 devices and drives an ADC reference buffer of up to 4 pF in parallel with 1 Mohm. You trim it once at 27 C with a 5-bit code, which selects a tap on the PTAT resistor. The one code sets the output level and the PTAT slope together. The trimmed output then holds 1.200 V within ±0.5% from -40 to 125 C at every process and supply corner, and each of the 30 mismatch samples at typical stays inside that window on its own trimmed curve (worst 0.336%, signoff run, extracted array). Over 10,000 parts of the error model at each corner, 99.95 to 100% stay inside it (model figures, `make records`, doc/records.md), so a small fraction of parts can leave it, most of them at the fast end of the resistor corners.

The core is an amplifier-forced loop around a 1:8 pair of W3p40L3p40 PNP units, with 7.5 uA in branch 1 and 2.5 uA in branch 2 from a degenerated PMOS mirror of ratio 3. An n+ diffusion section in the upper resistor gives the PTAT term a temperature coefficient of its own, which cancels the curvature of VBE. A two-stage error amplifier drives the mirror, an NMOS tree picks one of 32 taps on the upper resistor, an RC low-pass of about 20 Mohm and 13 pF filters the tap, and a buffer with a gain of 1 + 3/61 carries it to vref. A switch bypasses the filter from power-up until the core has settled. The macro draws about 30 uA (30.3 uA at tt, signoff run, extracted array).

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdda | supply | 3.0 to 3.6 V | supply |
| vssa | ground | 0 V | ground, substrate and PNP collectors |
| vref | output | 1.200 V after trim | reference output |
| trim4 to trim0 | input | 0 or vdda | trim code, binary; code 16 is the untrimmed setting and each code up raises vref by about 3.2 mV |

The code pins are CMOS inputs in the vdda domain. They must be static while you read vref, and they draw no DC current.

## Operating conditions

| Quantity | Range |
|---|---|
| Supply vdda | 3.0 to 3.6 V |
| Temperature | -40 to 125 C |
| Load on vref | up to 4 pF in parallel with 1 Mohm (or higher resistance) |
| Process | SKY130 ss to ff, with resistors and capacitors low or high |

## Electrical characteristics

Figures are after trim unless marked otherwise. The limit is the specification's. The worst figure is taken over the five locked corners (tt at 3.3 V and 27 C; ss_cold at ss, 3.0 V, -40 C with passives high; ff_hot at ff, 3.6 V, 125 C with passives low; ss_hot at ss, 3.0 V, 125 C with passives low; ff_cold at ff, 3.6 V, -40 C with passives high) and, where a row says so, over its fixed-seed mismatch samples. In the Source column, "signoff run" is `signoff run signoff/isotrim.toml` of this revision, and "extracted array" means the core array simulated as its extracted layout (capacitance only) with every other block as its schematic. The model figures come from the same run's model bench.

| Parameter | Conditions | Limit | Worst figure | Where | Source |
|---|---|---|---|---|---|
| Output deviation from 1.200 V | -40 to 125 C, typical part | ±0.5% | 0.207% | tt | signoff run, extracted array |
| Output deviation from 1.200 V | -40 to 125 C, every corner | ±0.5% | 0.264% | ff_hot | signoff run, extracted array |
| Output deviation, trim rounding at either half step | -40 to 125 C, every corner | ±0.5% | 0.264% | ff_hot | signoff run, extracted array |
| Output deviation of each part as trimmed | -40 to 125 C, 30 samples at tt | ±0.5% | 0.336% | tt, sample 16 | signoff run, extracted array |
| Residue of the trimmed curve once its line is removed | -40 to 125 C, every corner | 1.0 mV (project) | 0.645 mV | ff_hot | signoff run, extracted array |
| Output at 27 C | 30 samples a corner at tt, ss_cold, ff_hot | ±0.5% | -0.236% | ff_hot, sample 5 | signoff run, extracted array |
| Box temperature coefficient | every corner | 50 ppm/C | 15.4 ppm/C | ff_hot | signoff run, extracted array |
| Box temperature coefficient | 30 samples at tt | 90 ppm/C | 26.7 ppm/C | tt, sample 16 | signoff run, extracted array |
| Trim span, code 0 to 31 | 27 C | at least 7.5% | 7.60% | ss_cold | signoff run, extracted array |
| Trim step | 27 C | 0.2 to 0.3% | 0.245 to 0.291% | ss_cold, ff_hot | signoff run, extracted array |
| Trim step with the n+ contacts and heads | 27 C | 0.2 to 0.3% (project) | 0.246 to 0.292% | ss_cold, ff_hot | signoff run, contacts bench, extracted array with the n+ contacts and heads added |
| Output deviation with the n+ contacts and heads, at either half step | -40 to 125 C, every corner | ±0.5% (project) | 0.272% | ff_hot | signoff run, contacts bench |
| Shift of V0 by the n+ contacts and heads | every corner | ±0.4 mV (project) | +0.250 mV | ss_cold | signoff run, contacts bench |
| PSRR at DC | every corner | at least 50 dB | 80.3 dB | ss_hot | signoff run, extracted array |
| Settling to 0.1% after vdda passes 3.0 V | 10 us and 1 ms ramps, 20 samples, five corners | 50 us | 40.6 us | ss_cold, 10 us ramp, sample 7 | signoff run, extracted array |
| Highest vref during power-up | 10 us and 1 ms ramps, five corners | 1.32 V (project) | 1.262 V | ff_hot, 1 ms ramp | signoff run, extracted array |
| Opening of the filter's bypass after vdda passes 3.0 V | 10 us ramp, 20 samples, five corners | 200 us (project) | 86.9 us | ff_cold, sample 12 | signoff run, extracted array |
| Step of vref as the bypass opens | 10 us and 1 ms ramps, 20 samples, five corners | 0.1% (project) | 0.0087% | ff_hot, 10 us ramp, sample 4 | signoff run, extracted array |
| DC offset across the filter, relative to the tap | five corners | ±0.01% (project) | -0.0071% | ff_hot | signoff run, extracted array |
| Recovery to 0.1% after a 40 us drop of vdda to 0 V | five corners | 50 us (project) | 18.0 us | ss_cold | signoff run, extracted array |
| Phase margin | core loop and buffer, every corner | at least 50 deg | 66.9 deg (core loop) | ss_hot | signoff run, extracted array |
| Supply current | tt | 60 uA | 30.3 uA | tt | signoff run, extracted array |
| Start-up injection once the loop is up | every corner | 10 nA | 0.021 nA | ff_hot | signoff run, extracted array |
| Error amplifier offset, sigma | 30 samples at tt | 1.0 mV | 0.31 mV | tt | signoff run, schematic (amplifier and bias alone) |
| Model against transistors, trimmed output | -40 to 125 C, every corner | 2.0 mV | 0.111 mV | ss_cold | signoff run, model against extracted array |
| Model against transistors, trimmed output | 5 samples at tt | 2.0 mV | 0.198 mV | tt, sample 4 | signoff run, model against extracted array |
| Output noise, 10 Hz to 100 kHz | tt | 60 uVrms (stretch), 50 uVrms (project) | 44.6 uVrms (model 44.5 uVrms) | tt | signoff run, extracted array (.noise); model |
| Output noise, 10 Hz to 100 kHz | every corner (stretch row) | 60 uVrms | 50.6 uVrms | ff_hot | signoff run, extracted array (.noise) |
| Model noise against the transistors' .noise | five corners | ±5% (project) | -0.22% | ss_hot | signoff run, extracted array; model |
| Output noise, 0.1 to 10 Hz | tt | none | 36.7 uVrms | tt | make noise-spectrum, extracted array (.noise) |

Both noise rows of the specification are met. At tt the PNPs give 35 uVrms of the total, the filter's own kT/C 19 uVrms and the buffer 20 uVrms (make noise-spectrum, extracted array, doc/noise_spectrum.md).

Over mismatch the one-point trim scales only the PTAT term, so the parts of the mismatch that are not PTAT (each PNP unit's own XTI, and offsets that change with temperature) stay after trim. The long record of 10,000 parts from the error model (doc/records.md, `make records`, extracted array) puts 99.99% of typical parts inside ±0.5% from -40 to 125 C, 99.98% at ss_cold, 99.95% at ff_hot, 99.99% at ss_hot and 100% at ff_cold, with every part trimmable. At ff_hot the resistor corners leave K at the top of its spread, where the step is largest and V0 lowest, so the nominal part already uses 0.26% of the window at either half step. The record draws mismatch only, and the kit's process statistics are not in it.

## Trim procedure

1. Power the part at 3.3 V and 27 C with code 16 on trim4 to trim0.
2. Read vref once it has settled. On a supply ramp of 10 us or of 1 ms, 50 us after the supply passes 3.0 V is enough. Other ramps can take longer (Power-up).
3. Run `python3 -m isotrim.trim VREF`, with VREF in volts. It returns n = 16 + round((A - VREF) / s), with the aim A = 1.200 V - 0.03 (VREF - 1.200 V) and the step s = 3.182 mV (VREF - 0.769 V) / (1.200 V - 0.769 V).
4. Store n and apply it to trim4 to trim0 in every later power-up.

The step of 3.182 mV is the typical step measured at code 16 and 27 C (trim bench, tt, extracted array), and 0.769 V is the part of vref that does not scale with the code (G times VBE1 at 27 C on the typical part). The ladder's taps lie along a res_high_po chain with one long n+ unit across it, which carries 70% of the ladder current and gives the ladder the same TC as the resistor below it, so a step is a fixed share of the PTAT part of vref, and the procedure scales the typical step by the reading's PTAT part. The kit's corners move that part by about 7%, and the step with it, from 2.95 mV (ss_cold) to 3.49 mV (ff_hot, trim bench, schematic). The aim moves against the reading because the corners that raise the reading (ff with the passives low) also lower V0, so their trimmed curves rise towards 125 C, where the rounding residue grows most, and the corners that lower it do the opposite. The procedure stops with an error that names the reading when the reading is not a finite number, lies below 0.769 V or needs a code outside 0 to 31. It reaches readings from -3.59% to +4.82% of 1.200 V (computed from its constants). Note that the step and 0.769 V must be measured again on the first silicon.

## Curvature correction

The trimmed curve keeps a residue of 0.48 to 0.64 mV from end to end once its straight line is removed, at every locked corner (curvature row, signoff run, extracted array). The kit's n+ resistor card holds no contacts and no heads, so the contacts bench adds the kit's licon resistance, the spreading into the widened head and the head's junction at each end of every n+ unit. No contact that carries current lies between two taps, and the contacts make up about 0.2% of each n+ path, so with them the step, the trimmed deviation and V0 move by little (rows in the table above, and doc/curvature.md for the licons at their low and high resistance). doc/curvature.md gives the design, and doc/curvature_runs.md the runs at tt, ss and ff with the passives high and low. Over the kit's process statistics (`make curvature` outside CI, schematic, with the resistor sheets drawn at the kit's stated sigmas) the untrimmed output at code 16 has a sigma of 1.58% over 40 draws, and about 1.4% of parts would need a code outside 0 to 31 (doc/curvature_runs.md). Such parts cannot be trimmed into the window and are rejected at test.

## Power-up

During a power-up the start-up circuit pulls the mirror gate low until the core's loop is up, and the buffer's output device is held off while that happens. The core settles with the filter bypassed, and the bypass then opens. The output reaches 0.1% of its final value within 40.6 us of vdda passing 3.0 V at every corner and sample, for supply ramps of 10 us and 1 ms, and never rises more than 3% above its final value (1.262 V at ff_hot, signoff run, extracted array). Ramps between 10 us and 1 ms are not covered by these figures. On a ramp that still rises when the bypass opens, a ramp of a few hundred microseconds at the fast corners, the filter keeps the error that the rising supply puts on the tap and lets it decay with its own time constant, so such a power-up takes longer than 50 us to settle: 166.8 us at ff_cold on a 300 us ramp (settle bench with its ramp set to 300 us, code 16, scratch run outside CI, schematic blocks around the extracted array). doc/power_up.png shows a power-up at tt with the bypass gate.

| Event | Time | Set by | Source |
|---|---|---|---|
| buffer output released (run rises) | 3 to 4 us after the start-up kick ends | hold delay, 40 nA into 0.2 pF | scratch runs at the five corners, schematic blocks with the extracted array |
| filter bypass opens (bypass falls) | 43.9 to 86.9 us after vdda passes 3.0 V on a 10 us ramp, 20 samples at each corner | bypass delay, 20 nA into 1.6 pF, started once the kick has ended and the supply monitor has cleared | signoff run, extracted array |

On a 1 ms ramp it opens up to 98 us before vdda reaches 3.0 V, once the supply has passed the monitor's trip of 2.54 to 2.80 V. As the switch opens, its charge moves vref by at most 0.0087%, and the filter's output then carries the leakage of the switch's junction through 20 Mohm, at most 0.0071% of vref at ff_hot (both signoff run, extracted array) and 0.0097% at ff, 125 C with the passives high (`make crossings`). Note that the filter's time constant is about 0.26 ms, so that offset builds up over the first millisecond after the opening.

A dip to 0 V restarts the sequence. The supply monitor compares vdda / 2.2 with the core's vt1 and, while the supply stands below its trip, holds the bypass delay in reset, and the start-up kick resets both delays whenever the core has to be restarted. In the brown-out bench vdda falls to 0 V in 2 us, stays there for 40 us and returns in 10 us. The kick fires again, the bypass is closed during the return, and vref is back within 0.1% 14.6 to 18.0 us after vdda passes 3.0 V at the five corners, with the bypass opening again 38.6 to 73.2 us after that (signoff run, extracted array). A slower fall lengthens the recovery. A shallower dip that leaves the bias alive fires no kick, so the hold delay is not restarted and the buffer's output device is not held as the supply returns. The brown-out bench was run at ff_cold with its fall set to 10 us and its dip set to 0, 1.0, 1.5 and 2.0 V (code 16, scratch runs outside CI, schematic blocks around the extracted array). After the 10 us fall to 0 V vref is back within 0.1% 26.3 us after vdda passes 3.0 V, against 15.5 us after the bench's 2 us fall (signoff run). On the dips to 1.0, 1.5 and 2.0 V the kick node stays below 13 mV, and vref peaks at 2.08, 2.09 and 1.37 V, stands above 1.32 V for up to 15 us, and is back within 0.1% 26.5, 25.0 and 12.2 us after vdda passes 3.0 V. On those dips the supply monitor still closed the bypass, which opened again after the return, but a dip to 0.5 V can leave the monitor idle as well (design review, finding 32). After any dip, vref must not be used until it has settled again.

## Layout

Only the core array is drawn. It measures about 128 by 93 um (the drawn GDS of this revision, doc/array_layout.png). The nine PNP units stand in a 3 by 3 block with Q1 at the centre. R1's n+ section is two long units in a row of its own, R1 and R2 share their rows so their centroids coincide, and the ladder's res_high_po chain has a row of its own, with the ladder's long n+ unit laid above it between two dummy rows. Every n+ head is widened to hold fifteen licons. A substrate tap ring on vssa surrounds the array. The taps t0 to t30 and vt1 leave on metal 3 through the top edge, which faces the trim selector, and every port is labelled on metal in the top cell. The amplifiers, mirror, bias, start-up, sequencer, filter and selector are schematics with estimated wire loads, so the macro's full outline and its pin placement are not drawn yet.

![Core array layout](array_layout.png)

## Curves

Each curve below is drawn by tools/plots.py (`make plots`) from fresh runs of the benches, with the core array as its extracted layout and the other blocks as schematics, except the model's curves.

![Trimmed vref against temperature at the five corners](vref_corners.png)

![Trim transfer over the 32 codes at 27 C](trim_transfer.png)

![PSRR against frequency at tt](psrr.png)

![Output noise density at tt](noise_density.png)

The noise spectrum from 0.1 Hz to 1 MHz, transistors against the model, is recorded in doc/noise_spectrum.md.

![Power-up at tt, 10 us ramp](power_up.png)

![Model against transistors at the five corners](model_match.png)

## Error model

isotrim/model.py computes the trimmed output from the core's equations, I2 = (VBE1 - VBE2 - Vos_ea) / R2, I1 = n (1 + e_m) I2, vtap = VBE1 + I1 Rtap and vref = G (vtap + Vos_buf), with Rtap made of R1 below t0 and the tap's share of the ladder, whose current divides between the res_high_po chain and the n+ unit across it. Its parameters come from block simulations at the same corner: the array's PNP units alone with forced emitter currents, the resistor units over temperature with the n+ units' junction leakage, and the mirror, amplifiers and selector at the core's operating point. For a mismatch sample it reads each PNP unit's IS, XTI, BF and ISE and each resistor unit's value from the sample's own run, and the offsets and the mirror's error at the 27 C reading. The model bench (benches/model.py) evaluates it at the code that the production procedure gives for the transistors' reading and prints the largest difference over -40 to 125 C with every parameter it used. Its noise part (isotrim/noise.py) carries each block's own .noise density to vref through the same equations and through the output filter's own .ac transfer, and adds the filter resistor's .noise. The kit gives the n+ resistor no mismatch term, so its share of the ratio error is not simulated, and the model leaves out the n+ contacts, as the kit's card does. The model leaves out the leakage of the filter's bypass switch, which puts the transistors' vref up to 0.11 mV below the model at 125 C (model bench) and makes up most of their difference there.

Note that the kit's PNP card writes each unit's XTI from the same mismatch parameter as its IS, but ngspice draws that parameter afresh at each use, so IS and XTI mismatch are independent in simulation. The model and the long records follow the simulator.
