# Noise spectrum

The output noise of Isotrim at the typical corner (tt, 3.3 V, 27 C), at code 16 with vref loaded by 4 pF in parallel with 1 Mohm, from 0.1 Hz to 1 MHz at 20 points a decade. The core array is simulated as its extracted layout and every other block as its schematic.

The transistors' density comes from a .noise run of the whole macro, seeded with its solved operating point. The model's density comes from isotrim/noise.py: each block's own .noise density at the model's operating point, carried to vref through the linearised core equations. The core loop's gain T is measured on the amplifier and mirror alone, and the sources inside the loop fade as T / (1 + T) above its unity gain. The selector's five switches count as resistors of their operating-point on-resistance with 4kTR thermal noise, because the kit gives a fully-on nfet_g5v0d10v5 negative or low channel noise.

This file is written by tools/noise_spectrum.py. You rewrite it with `make noise-spectrum`, which also writes the densities to build/records/noise_spectrum.csv. Run of 2026-12-26, revision ddb8154:

    signoff sim signoff/isotrim.toml noise --corner tt --samples 0 -j 1 --out build/noise_spectrum/signoff
    .noise of the transistors and the model's block runs, 0.1 Hz to 1 MHz, in build/noise_spectrum/run

The long runs use the header, netlist and .spiceinit (ngbehavior=hsa) of that signoff run.

## Integrated noise

| Band | Transistors (uVrms) | Model (uVrms) | Model with flat gains (uVrms) |
|---|---|---|---|
| 10 Hz to 100 kHz | 89.19 | 89.12 | 95.04 |
| 0.1 Hz to 10 Hz | 36.70 | 36.70 | 36.70 |

The noise bench on the same corner (10 Hz to 100 kHz at 20 points a decade) printed vn_uvrms = 89.1757, model_vn_uvrms = 89.119 and model_flat_vn_uvrms = 95.0408. ngspice integrates the transistors' long run to 194.91 uVrms from 0.1 Hz to 1 MHz.

## Densities

| Frequency | Transistors (nV/rtHz) | Model (nV/rtHz) | Model / transistors |
|---|---|---|---|
| 0.1 Hz | 54021.4 | 54031.8 | 1.000 |
| 1 Hz | 17097.3 | 17100.5 | 1.000 |
| 10 Hz | 5416.9 | 5418.0 | 1.000 |
| 100 Hz | 1731.1 | 1731.5 | 1.000 |
| 1 kHz | 596.3 | 596.6 | 1.000 |
| 10 kHz | 300.1 | 300.5 | 1.001 |
| 100 kHz | 214.5 | 211.8 | 0.988 |
| 1 MHz | 117.0 | 127.7 | 1.091 |

## Agreement

Up to 100 kHz the model's density lies within 1.2% of the transistors', and from there to 1 MHz between 0.72 and 1.09 times it. The model takes the branches as resistive and leaves out the node capacitances of the array, the mirror drains and the amplifiers' inputs, which count only above the core loop's unity gain. With flat gains the model gives 1.07 times the transistors' figure from 10 Hz to 100 kHz, because flat gains carry the sources inside the loop at full gain above its unity gain, where the loop no longer holds va at vb.

The model's largest source from 10 Hz to 100 kHz is the error amplifier, input-referred (49.0 uVrms). The selector's path counts 18.24 kohm of on-resistance (5.7 uVrms).
