# Long records from the error model

These records use the Python error model (isotrim/model.py), with its block tables taken from the model bench at each locked corner. They are too long for CI and are rerun with `make records`, which rewrites this file. Every figure below comes from that run and from the model, not from the transistors, except where a row says so.

## Model against the transistors over mismatch

The model bench ran 30 fixed-seed mismatch samples at tt, each sample's draws read from its own transistor run. The largest difference between the model's and the transistors' trimmed output is 0.423 mV (median 0.185 mV), against 2 mV.

## Spreads

The PNP and resistor spreads come from 200 copies of each unit in one run at tt with the kit's mismatch on (seed 7). The offsets come from the in-situ draws of the 30 samples above, less the nominal blocks.

| Term | Sigma |
|---|---|
| pnp is | 1.667% |
| pnp xti | 1.744% |
| pnp bf | 5.569% |
| pnp ise | 5.306% |
| core body | 0.988% |
| core head | 4.977% |
| ladder body | 0.857% |
| ladder head | 5.319% |
| divider body | 0.772% |
| divider head | 9.879% |
| ea offset | 0.591 mV |
| mirror error at 27 C | 0.481% |
| buffer offset | 1.138 mV |

The correlation between a unit's IS and XTI draws is -0.018. The card writes both from one mismatch parameter, but ngspice draws that parameter afresh at each use, so the two are independent in simulation and are drawn independently here.

## Trimmed yield of 10,000 parts

Each part draws every term above (seed 2027), is read at code 16, 27 C and 3.3 V, is trimmed by the production procedure (isotrim/trim.py) and is swept from -40 to 125 C at the corner's supply. A part fails when its code falls outside 0 to 31 or its deviation exceeds 0.5%. The mirror draw is scaled with the mirror's gm/ID over temperature, as in the model bench, and the selector's leakage is taken at code 16 for every code.

| Corner | Yield | Failures | Codes | Deviation median, 99%, 99.9%, worst | Box TC median, 99%, worst | Parts over 50 ppm/C |
|---|---|---|---|---|---|---|
| tt | 94.10% | 590 (0 out of range) | 6 to 26 | 0.300, 0.690, 0.890, 1.031% | 23.0, 64.7, 95.1 ppm/C | 511 |
| ss_cold | 87.33% | 1267 (0 out of range) | 6 to 25 | 0.325, 0.798, 0.989, 1.346% | 28.5, 72.9, 113.9 ppm/C | 1106 |
| ff_hot | 88.78% | 1122 (0 out of range) | 4 to 24 | 0.301, 0.753, 0.981, 1.146% | 19.1, 63.8, 103.1 ppm/C | 436 |
| ss_hot | 83.63% | 1637 (0 out of range) | 5 to 25 | 0.311, 0.853, 1.026, 1.187% | 19.8, 68.2, 103.3 ppm/C | 621 |
| ff_cold | 80.54% | 1946 (0 out of range) | 4 to 26 | 0.348, 0.895, 1.065, 1.305% | 33.1, 79.3, 108.2 ppm/C | 1774 |

As a check of the drawn spreads, the untrimmed reading at code 16 has a sigma of 7.60 mV over the model's parts at tt, against 8.93 mV over the 30 transistor samples, whose codes run from 8 to 21.
