# Long records from the error model

These records trim many parts of the Python error model (isotrim/model.py) at each locked corner, with the model's tables taken from the model bench at that corner, and set the model's share of parts outside the window beside that of the transistor samples. They take too long for CI. You rerun them with `make records`, which rewrites this file. This record was written on 2026-12-26 from revision 09fcc1a by `python3 tools/records.py --no-run`, with the core array as its extracted layout and every other block as its schematic. Every figure is the model's except where a section names the transistors.

| Run | Command |
|---|---|
| model bench, corners | `signoff sim signoff/isotrim.toml model --corner ss_cold,ff_hot,ss_hot,ff_cold --samples 0` |
| model bench, samples | `signoff sim signoff/isotrim.toml model --corner tt --samples 30` |
| trim bench, samples | `signoff sim signoff/isotrim.toml trim --corner tt --samples 30` |

## Trimmed yield of 10,000 parts

The model's tables of tt come from the nominal run of the model bench samples, those of the other corners from the model bench corners. Each part draws every term of the spreads below (seed 2027 and the corner's place in the list), is read at code 16, 27 C and 3.3 V, is trimmed by the production procedure (isotrim/trim.py) and is swept from -40 to 125 C at the corner's supply in 5 C steps. Each part is judged on its own trimmed curve, not on the half-step curves. A part fails when its code falls outside 0 to 31 or its deviation from 1.200 V exceeds 0.5%. The design aims at 99.9% or more at every corner.

| Corner | Yield | Failures | Codes | Deviation median, 99%, 99.9%, worst | Box TC median, 99%, worst | Parts over 50 ppm/C |
|---|---|---|---|---|---|---|
| tt | 99.99% | 1 (0 out of range) | 13 to 19 | 0.127, 0.344, 0.420, 0.523% | 6.6, 23.3, 36.9 ppm/C | 0 |
| ss_cold | 99.98% | 2 (0 out of range) | 23 to 29 | 0.158, 0.344, 0.424, 0.522% | 8.9, 28.3, 42.6 ppm/C | 0 |
| ff_hot | 99.95% | 5 (0 out of range) | 1 to 6 | 0.196, 0.382, 0.474, 0.538% | 12.5, 32.9, 45.9 ppm/C | 0 |
| ss_hot | 99.99% | 1 (0 out of range) | 15 to 21 | 0.127, 0.371, 0.432, 0.603% | 6.6, 23.4, 41.8 ppm/C | 0 |
| ff_cold | 100.00% | 0 (0 out of range) | 8 to 14 | 0.136, 0.351, 0.422, 0.469% | 6.9, 23.5, 35.4 ppm/C | 0 |

The lowest yield is 99.95% at ff_hot.

## Each term alone

The same parts are drawn again with one term at a time and every other term at nominal, and trimmed and judged in the same way. The table gives the 99th percentile of the deviation over -40 to 125 C in %. The first row is the nominal part, which carries the rounding of its own code and its bow. A term that moves the reading across a half step changes the code, so at a corner whose nominal reading lies near a half step even a small term shows the next code's deviation.

| Term | tt | ss_cold | ff_hot | ss_hot | ff_cold |
|---|---|---|---|---|---|
| none (nominal part) | 0.109 | 0.086 | 0.253 | 0.079 | 0.085 |
| PNP IS | 0.200 | 0.187 | 0.269 | 0.181 | 0.185 |
| PNP XTI | 0.238 | 0.234 | 0.420 | 0.216 | 0.235 |
| PNP BF (with ISE, which the card draws with BF) | 0.149 | 0.120 | 0.271 | 0.111 | 0.139 |
| ea offset | 0.269 | 0.260 | 0.292 | 0.290 | 0.273 |
| mirror ratio error (threshold and degeneration) | 0.217 | 0.211 | 0.276 | 0.254 | 0.215 |
| buf offset | 0.248 | 0.274 | 0.269 | 0.299 | 0.254 |
| buf divider | 0.161 | 0.139 | 0.270 | 0.132 | 0.137 |
| resistor ratios of R1, R2 and the ladder | 0.208 | 0.207 | 0.273 | 0.247 | 0.210 |

At tt the term that leaves the largest deviation alone is the ea offset (0.269%).

## Model against the transistor samples

The trim bench ran 30 fixed-seed mismatch samples at tt on the transistors, and each sample's own trimmed curve from -40 to 125 C (vref_dev_actual_pct) is judged against the same 0.5% window. 0 of the 30 samples lie outside it (0.0%, the worst sample 16 at 0.336%). The exact binomial interval (Clopper-Pearson, 95%) of that fraction runs from 0.0 to 11.6%. The model puts 0.01% of its 10,000 parts at tt outside the window, which lies inside that interval.

The model bench ran 30 fixed-seed mismatch samples at tt, each sample's draws read from its own transistor run. The largest difference between the model's and the transistors' trimmed output is 0.252 mV (median 0.086 mV), against 2 mV.

## Spreads

The PNP and resistor spreads come from 200 copies of each unit in one run at tt with the kit's mismatch on (seed 7). The offsets and the mirror's threshold term come from the in-situ draws of the 30 model bench samples, less the nominal blocks. The mirror's degeneration term is drawn from the resistor units of its legs and weighed by the mirror's own degeneration, as in the model bench.

| Term | Sigma |
|---|---|
| pnp is | 0.213% |
| pnp xti | 0.222% |
| pnp bf | 2.126% |
| pnp ise | 2.411% |
| core body | 0.728% |
| core head | 4.827% |
| ladder body | 0.788% |
| ladder head | 4.782% |
| divider body | 0.761% |
| divider head | 11.152% |
| degeneration body | 0.232% |
| degeneration head | 7.985% |
| diffusion body | 0.000% |
| shunt body | 0.000% |
| ea offset | 0.263 mV |
| mirror threshold mismatch, MP1's mean less MP2 | 0.393 mV |
| buffer offset | 0.966 mV |

The kit gives the n+ diffusion resistor no mismatch term, so its units read the same in every copy (the diffusion and shunt rows above) and its share of the ratio error is not simulated, here or in the transistor samples.

The correlation between a unit's IS and XTI draws is +0.122 over the 200 copies. The card writes both from one mismatch parameter, but ngspice draws that parameter afresh at each use, so the two are independent in simulation (within ±0.21, three sigma of independent draws) and are drawn independently here.

As a check of the drawn spreads, the untrimmed reading at code 16 has a sigma of 2.34 mV over the model's parts at tt, against 2.60 mV over the 30 model bench samples, whose codes run from 15 to 17.
