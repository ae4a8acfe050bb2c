# Noise spectrum

The output noise of Isotrim at the typical corner (tt, 3.3 V, 27 C), at code 16 with vref loaded by 4 pF in parallel with 1 Mohm and the output filter in, from 0.1 Hz to 1 MHz at 20 points a decade. The blocks are simulated as the bench ran them: isotrim_array as extracted layout and isotrim_bias, isotrim_buf, isotrim_ea, isotrim_filter, isotrim_mirror, isotrim_sequencer, isotrim_startup and isotrim_trimsel as schematics.

The transistors' density comes from a .noise run of the whole macro, seeded with its solved operating point, once the filter's bypass gate has fallen. The model's density comes from isotrim/noise.py: each block's own .noise density at the model's operating point, carried to vref through the linearised core equations. The core loop's gain T is measured on the amplifier and mirror alone, and the sources inside the loop fade as T / (1 + T) above its unity gain. The array's resistors run as the network they form, R1 from Q1's emitter at ground and the ladder with its n+ unit across it, fed at vt1 by a current source as the mirror feeds it and read at the tap. The selector's five switches count as resistors of their operating-point on-resistance with 4kTR thermal noise, because the kit gives a fully-on nfet_g5v0d10v5 negative or low channel noise.

The output filter is simulated alone on the tap's level, with its bypass open and the buffer's gate as its load. Its .ac transfer carries every source of the core from vtap to vfilt, its own .noise density at vfilt is the resistor's part, and a DC probe of plus and minus 1 nA at vfilt gives its resistance. The buffer's own noise is taken with an ideal source on its gate.

This file is written by tools/noise_spectrum.py. You rewrite it with `make noise-spectrum`, which also writes the densities, with each of the model's parts, to build/records/noise_spectrum.csv. Run of 2026-12-26, revision f66fc2b:

    signoff sim signoff/isotrim.toml noise --corner tt --samples 0 -j 1 --out build/noise_spectrum/signoff
    .noise of the transistors and the model's block runs, 0.1 Hz to 1 MHz, in build/noise_spectrum/run

The long runs use the header, netlist and .spiceinit (ngbehavior=hsa) of that signoff run.

## Integrated noise

| Band | Transistors (uVrms) | Model (uVrms) | Model with flat gains (uVrms) |
|---|---|---|---|
| 10 Hz to 100 kHz | 44.57 | 44.51 | 44.51 |
| 0.1 Hz to 10 Hz | 36.74 | 36.75 | 36.75 |

The noise bench on the same corner (10 Hz to 100 kHz at 20 points a decade) printed vn_uvrms = 44.5694, model_vn_uvrms = 44.5064, model_flat_vn_uvrms = 44.51 and model_error_pct = -0.141. ngspice integrates the transistors' long run to 82.85 uVrms from 0.1 Hz to 1 MHz.

## Sources

The table splits the noise from 10 Hz to 100 kHz by part of the macro. The transistors' column comes from a .noise run of the macro with a per-device summary at the noise bench's points, and the model's from its own sources.

| Part | Transistors (uVrms) | Model (uVrms) | Model sources |
|---|---|---|---|
| Array PNPs (Q1, Q2 group) | 34.62 | 34.65 | Q1 VBE, Q2 group VBE |
| Array resistors and junctions | 4.12 | 4.13 | R2 string, R1 and the ladder at the tap |
| Mirror | 2.90 | 2.92 | MP1 drain current, MP2 drain current |
| Error amplifier | 5.80 | 5.81 | error amplifier, input-referred |
| Trim selector | 0.41 | 0.56 | selector switches as 4kT Ron |
| Output filter | 18.61 | 18.66 | filter resistor |
| Buffer and bias | 19.56 | 19.29 | buffer and divider |
| Start-up, sequencer, load and pins | 0.06 | not modelled | |

The bias block reaches vref mainly through the buffer, so its devices are counted with the buffer's. The model drives the buffer's gate from an ideal source, whereas in the macro the filter's capacitor holds it, so the model's buffer part reads slightly low above a few kilohertz. The kit gives one device of the trim selector negative noise power, which ngspice prints as nan, and the transistors' column leaves it out.

## Output filter

The values come from the model's run of the filter's schematic alone, in build/noise_spectrum/run.

| Value | Figure |
|---|---|
| Resistance, DC probe | 19.918 Mohm |
| Corner, .ac run | 615.5 Hz |
| Capacitance, from the two | 12.982 pF |
| Resistor noise against 4kTR at 0.1 Hz | 1.000 |
| Part at vref, 10 Hz to 100 kHz | 18.66 uVrms |

## Densities

| Frequency | Transistors (nV/rtHz) | Model (nV/rtHz) | Model / transistors |
|---|---|---|---|
| 0.1 Hz | 54025.5 | 54035.9 | 1.000 |
| 1 Hz | 17108.1 | 17111.4 | 1.000 |
| 10 Hz | 5449.7 | 5450.8 | 1.000 |
| 100 Hz | 1809.2 | 1809.8 | 1.000 |
| 1 kHz | 447.1 | 448.7 | 1.004 |
| 10 kHz | 74.7 | 74.1 | 0.992 |
| 100 kHz | 61.2 | 60.3 | 0.986 |
| 1 MHz | 67.4 | 66.5 | 0.987 |

## Agreement

Up to 100 kHz the model's density lies within 1.4% of the transistors', and from there to 1 MHz between 0.97 and 0.99 times it. The model takes the branches as resistive and leaves out the node capacitances of the array, the mirror drains and the amplifiers' inputs, which count only above the core loop's unity gain. That gain falls through 1 at 149 kHz in the model's loop run. Flat gains carry the sources inside the loop at full gain at every frequency, and with them the model gives 1.00 times the transistors' figure from 10 Hz to 100 kHz.

The model's largest source from 10 Hz to 100 kHz is the Q1 VBE (25.3 uVrms). The selector's path counts 18.24 kohm of on-resistance (0.6 uVrms).
