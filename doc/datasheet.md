# Isotrim datasheet

Isotrim is a trimmed 1.2 V bandgap reference hard macro in SKY130 for sensor-interface chips. It runs from 3.0 to 3.6 V on g5v0d10v5 devices and drives an ADC reference buffer of up to 4 pF in parallel with 1 Mohm. You trim it once at 27 C with a 5-bit code, which selects a tap on the PTAT resistor. The one code sets the output level and the PTAT slope together. @@FRACTION@@

The core is an amplifier-forced loop around a 1:8 pair of W3p40L3p40 PNP units, with 7.5 uA in branch 1 and 2.5 uA in branch 2 from a degenerated PMOS mirror of ratio 3. An n+ diffusion section in the upper resistor gives the PTAT term a temperature coefficient of its own, which cancels the curvature of VBE. A two-stage error amplifier drives the mirror, an NMOS tree picks one of 32 taps on the upper resistor, and a buffer with a gain of 1 + 3/61 carries the tap to vref. The macro draws about @@IDD@@ uA.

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

@@TABLE@@

## Trim procedure

1. Power the part at 3.3 V and 27 C with code 16 on trim4 to trim0.
2. Read vref once it has settled (50 us after the supply passes 3.0 V is enough).
3. Run `python3 -m isotrim.trim VREF`, with VREF in volts. It returns n = 16 + round((A - VREF) / s), with the aim A = 1.200 V - 0.014 (VREF - 1.200 V) and the step s = 3.181 mV (VREF - 0.769 V) / (1.200 V - 0.769 V).
4. Store n and apply it to trim4 to trim0 in every later power-up.

The step of 3.181 mV is the typical step measured at code 16 and 27 C, and 0.769 V is the part of vref that does not scale with the code (G times VBE1 at 27 C on the typical part). Each ladder step contains n+ diffusion in the same share as the resistor below it, so a step is a fixed share of the PTAT part of vref, and the procedure scales the typical step by the reading's PTAT part. The kit's corners move that part by about 7%, and the step with it, from 2.97 mV (ss_cold) to 3.49 mV (ff_hot). The aim moves against the reading because the corners that raise the reading (ff with the passives low) also lower V0, so their trimmed curves rise towards 125 C, where the rounding residue grows most, and the corners that lower it do the opposite. The procedure stops with an error that names the reading when the reading is not a finite number, lies below 0.769 V or needs a code outside 0 to 31. It reaches readings from -3.64% to +4.90% of 1.200 V. Note that the extraction leaves out the n+ units' contact resistance, so the step and 0.769 V must be measured again on the first silicon.

## Curvature correction

The trimmed curve keeps a residue of 0.4 to 0.7 mV from end to end once its straight line is removed, at every locked corner (trim bench, curvature row). doc/curvature.md gives the design, and doc/curvature_runs.md the runs at tt, ss and ff with the passives high and low. Over the kit's process statistics (run outside CI with the resistor sheets drawn at the kit's stated sigmas) the untrimmed output at code 16 has a sigma of @@PROCESS@@, and about @@REACH@@ of parts would need a code outside 0 to 31.

## Power-up

vref follows the supply during the first microseconds while the start-up circuit pulls the mirror gate low, then overshoots and settles (doc/power_up.png). @@POWERUP@@ A load that must not see more than the reference during power-up needs its own clamp, or must wait 50 us after the supply is up.

## Layout

Only the core array is drawn. It measures about 219 by 85 um (doc/array_layout.png). The nine PNP units stand in a 3 by 3 block with Q1 at the centre. The n+ section has its own row, R1 and R2 share their rows so their centroids coincide, and the ladder's n+ and res_high_po units have a row each. A substrate tap ring on vssa surrounds the array. The taps t0 to t30 and vt1 leave on metal 3 through the top edge, which faces the trim selector, and every port is labelled on metal in the top cell. The amplifiers, mirror, bias, start-up and selector are schematics with estimated wire loads, so the macro's full outline and its pin placement are not drawn yet.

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

isotrim/model.py computes the trimmed output from the core's equations, I2 = (VBE1 - VBE2 - Vos_ea) / R2, I1 = n (1 + e_m) I2, vtap = VBE1 + I1 Rtap and vref = G (vtap + Vos_buf), with Rtap made of its res_high_po and n+ parts. Its parameters come from block simulations at the same corner: the array's PNP units alone with forced emitter currents, the resistor units over temperature with the n+ units' junction leakage, and the mirror, amplifiers and selector at the core's operating point. For a mismatch sample it reads each PNP unit's IS, XTI, BF and ISE and each resistor unit's value from the sample's own run, and the offsets and the mirror's error at the 27 C reading. The model bench (benches/model.py) evaluates it at the code that the production procedure gives for the transistors' reading and prints the largest difference over -40 to 125 C with every parameter it used. Its noise part (isotrim/noise.py) carries each block's own .noise density to vref through the same equations. The kit gives the n+ resistor no mismatch term, so its share of the ratio error is not simulated.

Note that the kit's PNP card writes each unit's XTI from the same mismatch parameter as its IS, but ngspice draws that parameter afresh at each use, so IS and XTI mismatch are independent in simulation. The model and the long records follow the simulator.
