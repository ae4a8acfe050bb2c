# Noise spectrum

The output noise of Isotrim at the typical corner (tt, 3.3 V, 27 C), at code 16 with vref loaded by 4 pF in parallel with 1 Mohm, from 0.1 Hz to 1 MHz at 20 points a decade. The core array is simulated as its extracted layout and every other block as its schematic.

The transistors' density comes from a .noise run of the whole macro, seeded with its solved operating point. The model's density comes from isotrim/noise.py: each block's own .noise density at the model's operating point, carried to vref through the linearised core equations. The core loop's gain T is measured on the amplifier and mirror alone, and the sources inside the loop fade as T / (1 + T) above its unity gain. The selector's five switches count as resistors of their operating-point on-resistance with 4kTR thermal noise, because the kit gives a fully-on nfet_g5v0d10v5 negative or low channel noise.

This file is written by tools/noise_spectrum.py. You rewrite it with `make noise-spectrum`, which also writes the densities to build/records/noise_spectrum.csv. Run of 2026-12-25, revision 1539db2:

    signoff sim signoff/isotrim.toml noise --corner tt --samples 0 -j 1 --out build/noise_spectrum/signoff
    .noise of the transistors and the model's block runs, 0.1 Hz to 1 MHz, in build/noise_spectrum/run

The long runs use the header, netlist and .spiceinit (ngbehavior=hsa) of that signoff run.

## Integrated noise

| Band | Transistors (uVrms) | Model (uVrms) | Model with flat gains (uVrms) |
|---|---|---|---|
| 10 Hz to 100 kHz | 143.89 | 143.91 | 166.41 |
| 0.1 Hz to 10 Hz | 13.41 | 13.41 | 13.41 |

The noise bench on the same corner (10 Hz to 100 kHz at 20 points a decade) printed vn_uvrms = 143.879, model_vn_uvrms = 143.915 and model_flat_vn_uvrms = 166.406. ngspice integrates the transistors' long run to 278.82 uVrms from 0.1 Hz to 1 MHz.

## Densities

| Frequency | Transistors (nV/rtHz) | Model (nV/rtHz) | Model / transistors |
|---|---|---|---|
| 0.1 Hz | 17733.8 | 17732.0 | 1.000 |
| 1 Hz | 6198.2 | 6197.5 | 1.000 |
| 10 Hz | 2224.0 | 2223.9 | 1.000 |
| 100 Hz | 914.8 | 915.0 | 1.000 |
| 1 kHz | 571.7 | 572.1 | 1.001 |
| 10 kHz | 509.5 | 510.3 | 1.002 |
| 100 kHz | 380.5 | 376.3 | 0.989 |
| 1 MHz | 131.5 | 133.3 | 1.013 |

## Agreement

Up to 100 kHz the model's density lies within 1.1% of the transistors', and from there to 1 MHz between 0.89 and 1.01 times it. The model takes the branches as resistive and leaves out the node capacitances of the array, the mirror drains and the amplifiers' inputs, which count only above the core loop's unity gain. With flat gains the model gives 1.16 times the transistors' figure from 10 Hz to 100 kHz, because flat gains carry the sources inside the loop at full gain above its unity gain, where the loop no longer holds va at vb.

The model's largest source from 10 Hz to 100 kHz is the error amplifier, input-referred (116.9 uVrms). The selector's path counts 19.11 kohm of on-resistance (5.6 uVrms).
