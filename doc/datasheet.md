# Isotrim datasheet

Isotrim is a trimmed 1.2 V bandgap reference hard macro in SKY130 for sensor-interface chips. It runs from 3.0 to 3.6 V on g5v0d10v5 devices and drives an ADC reference buffer of up to 4 pF in parallel with 1 Mohm. You trim it once at 27 C with a 5-bit code, which selects a tap on the PTAT resistor. The one code sets the output level and the PTAT slope together, so the typical part at every process and supply corner then holds 1.200 V within ±0.5% from -40 to 125 C.

The core is an amplifier-forced loop around a 1:8 pair of pnp_05v5 units at about 2.4 uA a branch. A two-stage error amplifier drives a PMOS mirror, an NMOS tree picks one of 32 taps on the upper resistor, and a buffer with a gain of 1 + 1/200 carries the tap to vref. The macro draws about 24 uA.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdda | supply | 3.0 to 3.6 V | supply |
| vssa | ground | 0 V | ground, substrate and PNP collectors |
| vref | output | 1.200 V after trim | reference output |
| trim4 to trim0 | input | 0 or vdda | trim code, binary; code 16 is the untrimmed setting and each code up raises vref by about 3.0 mV |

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
| Output deviation from 1.200 V | -40 to 125 C, typical part | ±0.5% | 0.372% | tt | signoff run, extracted array |
| Output deviation from 1.200 V | -40 to 125 C, every corner | ±0.5% | 0.432% | ff_cold | signoff run, extracted array |
| Output deviation, trim rounding at either half step | -40 to 125 C, every corner | ±0.5% | 0.432% | ff_cold | signoff run, extracted array |
| Output at 27 C | 30 samples a corner at tt, ss_cold, ff_hot | ±0.5% | 0.363% | ff_hot, sample 19 | signoff run, extracted array |
| Box temperature coefficient | every corner | 50 ppm/C | 35.5 ppm/C | ff_cold | signoff run, extracted array |
| Box temperature coefficient | 30 samples at tt | 90 ppm/C | 87.3 ppm/C | tt, sample 15 | signoff run, extracted array |
| Trim span, code 0 to 31 | 27 C | at least 7.5% | 7.70% | ff_cold | signoff run, extracted array |
| Trim step | 27 C | 0.2 to 0.3% | 0.248 to 0.251% | ss_cold, ss_hot | signoff run, extracted array |
| PSRR at DC | every corner | at least 50 dB | 70.8 dB | ss_cold | signoff run, extracted array |
| Settling to 0.1% after vdda passes 3.0 V | 10 us and 1 ms ramps, 20 samples, five corners | 50 us | 42.4 us | ff_cold, 10 us ramp, sample 17 | signoff run, extracted array |
| Phase margin | core loop and buffer, every corner | at least 50 deg | 58.6 deg (buffer) | ff_hot | signoff run, extracted array |
| Supply current | tt | 60 uA | 23.9 uA | tt | signoff run, extracted array |
| Start-up injection once the loop is up | every corner | 10 nA | 0.021 nA | ff_hot | signoff run, extracted array |
| Error amplifier offset, sigma | 30 samples at tt | 1.0 mV | 0.51 mV | tt | signoff run, schematic (amplifier and bias alone) |
| Model against transistors, trimmed output | -40 to 125 C, every corner | 2.0 mV | 0.100 mV | ss_hot | signoff run, model against extracted array |
| Model against transistors, trimmed output | 5 samples at tt | 2.0 mV | 0.291 mV | tt, sample 2 | signoff run, model against extracted array |
| Output noise, 10 Hz to 100 kHz | tt (stretch row) | 60 uVrms | 144 uVrms (model 144 uVrms) | tt | signoff run, extracted array (.noise); model |
| Output noise, 10 Hz to 100 kHz | every corner (stretch row) | 60 uVrms | 169 uVrms | ss_hot | signoff run, extracted array (.noise) |
| Output noise, 0.1 to 10 Hz | tt | none | 13.4 uVrms | tt | make noise-spectrum, extracted array (.noise) |
| Highest vref during power-up | 10 us and 1 ms ramps (stretch row) | 1.32 V | 2.62 V | ff_cold, 10 us ramp | signoff run, extracted array |

The two stretch rows are not met. The noise comes mostly from the core at its low branch current, and the specification leaves it as a stretch aim. The power-up peak is described below.

Over mismatch, the ±0.5% window holds at 27 C for every sample, but not over the whole temperature range for every part. A one-point trim scales only the PTAT term, so the parts of the mismatch that are not PTAT (each PNP unit's own XTI, and offsets that change with temperature) stay after trim. The long record of 10,000 parts from the error model (doc/records.md, `make records`) puts 94.1% of typical parts inside ±0.5% from -40 to 125 C, and 80.5 to 88.8% at the other corners, with every part trimmable (codes 4 to 26). The 30 transistor samples at tt of the signoff run (extracted array) agree: their deviation over temperature spans 0.16 to 0.89%.

## Trim procedure

1. Power the part at 3.3 V and 27 C with code 16 on trim4 to trim0.
2. Read vref once it has settled (50 us after the supply passes 3.0 V is enough).
3. Run `python3 -m isotrim.trim VREF`, with VREF in volts. It returns n = 16 + round((1.2029 V - VREF) / 3.00 mV).
4. Store n and apply it to trim4 to trim0 in every later power-up.

The aim of 1.2029 V sits above 1.200 V because the trimmed curve bows down at both ends, and it balances slow parts with low passives against fast parts with high passives. The step of 3.00 mV is the typical step measured at 27 C. The procedure stops with an error that names the reading when the reading is not a finite number or needs a code outside 0 to 31. Over the 10,000 model parts of `make records` the codes lie between 4 and 26, so the range of 0 to 31 leaves margin at every corner.

## Power-up

vref follows the supply during the first microseconds while the start-up circuit pulls the mirror gate low, then overshoots and settles (doc/power_up.png). The output reaches 0.1% of its final value within 42.4 us of vdda passing 3.0 V at every corner and sample, for supply ramps of 10 us and 1 ms. During a fast ramp vref rises as high as 2.62 V (ff_cold, 10 us ramp) before the buffer's sink is up, and as high as 2.2 V at tt (settle bench at tt in `make plots`, extracted array). A load that must not see more than the reference during power-up needs its own clamp, or must wait 50 us after the supply is up.

## Layout

Only the core array is drawn. It measures about 97 by 136 um (13151 um2 in the signoff run of signoff/isotrim_array.toml, drawn layout; doc/array_layout.png). The nine PNP units stand in a 3 by 3 block with Q1 at the centre, R1 and R2 share their rows so their centroids coincide, the ladder has its own row, and a substrate tap ring on vssa surrounds the array. The taps t0 to t30 and vt1 leave on metal 3 through the top edge, which faces the trim selector, and every port is labelled on metal in the top cell. The amplifiers, mirror, bias, start-up and selector are schematics with estimated wire loads, so the macro's full outline and its pin placement are not drawn yet.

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

isotrim/model.py computes the trimmed output from the core's equations, with its parameters taken from block simulations at the same corner: the array's PNP units alone with forced emitter currents, the resistor units over temperature, and the mirror, amplifiers and selector at the core's operating point. For a mismatch sample it reads each PNP unit's IS, XTI, BF and ISE and each resistor unit's value from the sample's own run, and the offsets at the 27 C reading. The model bench (benches/model.py) evaluates it at the code that the production procedure gives for the transistors' reading and prints the largest difference over -40 to 125 C with every parameter it used. Its noise part (isotrim/noise.py) carries each block's own .noise density to vref through the same equations, with the core loop's measured gain, and integrates to within 0.2% of the transistors' .noise at the five corners (noise bench, extracted array). The selector's switches count as resistors of their operating-point on-resistance with 4kTR thermal noise, because the kit gives a fully-on nfet_g5v0d10v5 low or negative channel noise. The model meets the transistors within 0.10 mV at the five corners (signoff run) and within 0.42 mV over 30 samples at tt (`make records`), and its own code agrees with the transistors' code in every one of those runs.

Note that the kit's PNP card writes each unit's XTI from the same mismatch parameter as its IS, but ngspice draws that parameter afresh at each use, so IS and XTI mismatch are independent in simulation (correlation -0.02 over 200 units in `make records`). The model and the long records follow the simulator.
