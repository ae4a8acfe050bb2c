# Long records from the error model

These records trim many parts of the Python error model (isotrim/model.py) at each locked corner, with the model's tables taken from the model bench at that corner, and set the model's share of parts outside the window beside that of the transistor samples. They take too long for CI. You rerun them with `make records`, which rewrites this file. This record was written on 2026-12-26 from revision 03dbede by `python3 tools/records.py --parts 1000 --samples 3 --jobs 2 --schematic --no-run --out /tmp/run/model/records`, with every block as its schematic. Every figure is the model's except where a section names the transistors.

| Run | Command |
|---|---|
| model bench, corners | `signoff sim signoff/isotrim.toml model --corner ss_cold,ff_hot,ss_hot,ff_cold --samples 0 --schematic` |
| model bench, samples | `signoff sim signoff/isotrim.toml model --corner tt --samples 3 --schematic` |
| trim bench, samples | `signoff sim signoff/isotrim.toml trim --corner tt --samples 3 --schematic` |

## Trimmed yield of 1,000 parts

The model's tables of tt come from the nominal run of the model bench samples, those of the other corners from the model bench corners. Each part draws every term of the spreads below (seed 2027 and the corner's place in the list), is read at code 16, 27 C and 3.3 V, is trimmed by the production procedure (isotrim/trim.py) and is swept from -40 to 125 C at the corner's supply in 5 C steps. Each part is judged on its own trimmed curve, not on the half-step curves. A part fails when its code falls outside 0 to 31 or its deviation from 1.200 V exceeds 0.5%. The design aims at 99.9% or more at every corner.

| Corner | Yield | Failures | Codes | Deviation median, 99%, 99.9%, worst | Box TC median, 99%, worst | Parts over 50 ppm/C |
|---|---|---|---|---|---|---|
| tt | 100.00% | 0 (0 out of range) | 14 to 18 | 0.119, 0.289, 0.350, 0.360% | 5.7, 19.1, 23.7 ppm/C | 0 |
| ss_cold | 99.90% | 1 (0 out of range) | 24 to 29 | 0.161, 0.416, 0.452, 0.527% | 12.3, 30.9, 38.8 ppm/C | 0 |
| ff_hot | 96.90% | 31 (0 out of range) | 1 to 6 | 0.237, 0.534, 0.567, 0.609% | 18.6, 36.8, 40.8 ppm/C | 0 |
| ss_hot | 100.00% | 0 (0 out of range) | 16 to 20 | 0.121, 0.327, 0.361, 0.365% | 6.6, 20.5, 25.4 ppm/C | 0 |
| ff_cold | 100.00% | 0 (0 out of range) | 9 to 13 | 0.124, 0.343, 0.392, 0.399% | 6.3, 22.2, 25.4 ppm/C | 0 |

The lowest yield is 96.90% at ff_hot.

## Each term alone

The same parts are drawn again with one term at a time and every other term at nominal, and trimmed and judged in the same way. The table gives the 99th percentile of the deviation over -40 to 125 C in %. The first row is the nominal part, which carries the rounding of its own code and its bow. A term that moves the reading across a half step changes the code, so at a corner whose nominal reading lies near a half step even a small term shows the next code's deviation.

| Term | tt | ss_cold | ff_hot | ss_hot | ff_cold |
|---|---|---|---|---|---|
| none (nominal part) | 0.053 | 0.293 | 0.157 | 0.046 | 0.071 |
| PNP IS | 0.161 | 0.299 | 0.433 | 0.133 | 0.243 |
| PNP XTI | 0.182 | 0.441 | 0.229 | 0.165 | 0.186 |
| PNP BF (with ISE, which the card draws with BF) | 0.094 | 0.297 | 0.446 | 0.083 | 0.257 |
| ea offset | 0.233 | 0.296 | 0.441 | 0.256 | 0.262 |
| mirror ratio error (threshold and degeneration) | 0.195 | 0.299 | 0.440 | 0.237 | 0.256 |
| buf offset | 0.208 | 0.296 | 0.441 | 0.267 | 0.265 |
| buf divider | 0.092 | 0.297 | 0.442 | 0.084 | 0.114 |
| resistor ratios of R1, R2 and the ladder | 0.192 | 0.300 | 0.432 | 0.233 | 0.249 |

At tt the term that leaves the largest deviation alone is the ea offset (0.233%).

## Model against the transistor samples

The trim bench ran 3 fixed-seed mismatch samples at tt on the transistors, and each sample's own trimmed curve from -40 to 125 C (vref_dev_actual_pct) is judged against the same 0.5% window. 0 of the 3 samples lie outside it (0.0%, the worst sample 1 at 0.158%). The exact binomial interval (Clopper-Pearson, 95%) of that fraction runs from 0.0 to 70.8%. The model puts 0.00% of its 1,000 parts at tt outside the window, which lies inside that interval.

The model bench ran 3 fixed-seed mismatch samples at tt, each sample's draws read from its own transistor run. The largest difference between the model's and the transistors' trimmed output is 0.170 mV (median 0.163 mV), against 2 mV.

## Spreads

The PNP and resistor spreads come from 200 copies of each unit in one run at tt with the kit's mismatch on (seed 7). The offsets and the mirror's threshold term come from the in-situ draws of the 3 model bench samples, less the nominal blocks. The mirror's degeneration term is drawn from the resistor units of its legs and weighed by the mirror's own degeneration, as in the model bench.

| Term | Sigma |
|---|---|
| pnp is | 0.213% |
| pnp xti | 0.222% |
| pnp bf | 2.126% |
| pnp ise | 2.411% |
| core body | 0.728% |
| core head | 4.827% |
| ladder body | 0.837% |
| ladder head | 2.372% |
| divider body | 0.505% |
| divider head | 11.152% |
| degeneration body | 0.232% |
| degeneration head | 7.985% |
| diffusion body | 0.000% |
| step body | 0.000% |
| ea offset | 0.212 mV |
| mirror threshold mismatch, MP1's mean less MP2 | 0.403 mV |
| buffer offset | 0.653 mV |

The kit gives the n+ diffusion resistor no mismatch term, so its units read the same in every copy (the diffusion and step rows above) and its share of the ratio error is not simulated, here or in the transistor samples.

The correlation between a unit's IS and XTI draws is +0.122 over the 200 copies. The card writes both from one mismatch parameter, but ngspice draws that parameter afresh at each use, so the two are independent in simulation (within ±0.21, three sigma of independent draws) and are drawn independently here.

As a check of the drawn spreads, the untrimmed reading at code 16 has a sigma of 2.06 mV over the model's parts at tt, against 0.98 mV over the 3 model bench samples, whose codes run from 16 to 16.
