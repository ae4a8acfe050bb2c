# Isotrim

Isotrim is a trimmed 1.2 V bandgap reference hard macro in SKY130 for an automotive sensor-interface chip. It runs from 3.0 to 3.6 V on g5v0d10v5 devices and drives 4 pF in parallel with 1 Mohm. A single production trim at 27 C selects a tap on the PTAT resistor, so one code corrects the output level and the PTAT slope together, and the output then holds within ±0.5% of 1.200 V from -40 to 125 C.

The core is an amplifier-forced loop around two pnp_05v5 branches at 1:8, each near 2.5 uA. The error amplifier drives a PMOS mirror, a 5-bit NMOS tree picks the tap, and a buffer with a gain of 1 + 1/200 carries the tap to vref.

```
                      vdda
   +---------+    +---------+    +---------+
   | startup |--->| mirror  |<---|   ea    |<----- va, vb
   +---------+ vg |MP1  MP2 | vg |two-stage|
   +---------+    +-+-----+-+    +---------+
   |  bias   |  vt1 |     | vt2
   +---------+    +-+-----+----------------+    +---------+  vtap  +---------+
    vbn, vbp      | array: R1 ladder, R1', |--->| trimsel |------->|   buf   |---> vref
                  | R2, Q1 (1x), Q2 (8x)   |t0..|  5-bit  |        | 1+1/200 |  4 pF || 1 Mohm
                  +------------------------+ t30+---------+        +---------+
                                                  ^ trim4..trim0
```

## Results

Every figure below comes from the schematic (no layout is extracted yet), from the sign-off run `signoff run signoff/isotrim.toml` of this revision. A row with samples is the worst of its mismatch run.

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| function_tt, deviation after trim, -40 to 125 C | 0.5% | 0.219% | tt |
| function_corners | 0.5% | 0.409% | ff, 3.6 V, 125 C |
| function_half_step, rounding at either half step | 0.5% | 0.409% | ff, 3.6 V, 125 C |
| output_27c, 30 samples a corner | ±0.5% | 0.190% | tt, sample 26 |
| tc_box | 50 ppm/C | 27.1 ppm/C | ff, 3.6 V, 125 C |
| tc_mismatch, 30 samples | 90 ppm/C | 44.8 ppm/C | tt, sample 16 |
| trim_span at 27 C | at least 7.5% | 7.56% | ss, 3.0 V |
| trim_step_min at 27 C | at least 0.2% | 0.243% | ss, 3.0 V |
| trim_step_max at 27 C | 0.3% | 0.247% | ff, 3.6 V |
| psrr_dc | at least 50 dB | 71.0 dB | ss, 3.0 V, -40 C |
| settling, 10 us and 1 ms ramps, 20 samples | 50 us | 47.4 us | ss, 10 us ramp, sample 2 |
| settle_end_error against the DC solution | 0.1% | 0.0074% | ss, 1 ms ramp, sample 6 |
| phase_margin, core loop and buffer | at least 50 deg | 51.1 deg (core) | ff, 3.6 V, 125 C |
| supply_current | 60 uA | 25.7 uA | tt |
| startup_off | 10 nA | 0.021 nA | ff, 3.6 V, 125 C |
| offset_sigma, 30 samples | 1.0 mV | 0.44 mV | tt |
| model_match | 2.0 mV | not built | |
| noise (stretch), 10 Hz to 100 kHz | 60 uVrms | 136 uVrms | tt |
| noise_corners (stretch) | 60 uVrms | 154 uVrms | ff, 3.6 V, 125 C (124 uVrms at ss) |

The untrimmed zero-TC voltage V0 is 1.1918 V at tt, 1.1951 V at ss and 1.1844 V at ff, and over the mismatch samples it spans 1.1745 to 1.2096 V. The mirror ratio error spans -0.74 to +0.43% over the same samples. The trimmed output at typical is drawn in doc/typical_curve.png (written by `python3 tools/typical.py --plot doc/typical_curve.png`).

The noise rows are stretch goals and gate nothing. The open items, model_match among them, are listed in signoff/pending, so the run ends SIGNOFF OPEN, not SIGNOFF PASS.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdda | supply | 3.0 to 3.6 V | supply |
| vssa | ground | 0 V | ground, substrate and PNP collectors |
| vref | output | 1.200 V after trim | reference, up to 4 pF in parallel with 1 Mohm |
| trim4 to trim0 | input | 0 or vdda | trim code, binary, 16 is nominal; each step up raises vref by about 3.0 mV |

## Use

You need the SKY130 kit under PDK_ROOT, Python 3.11 and `signoff`, the sign-off tool that this project needs and does not ship. Only SIGNOFF PASS, the last line of `signoff run`, means signed off. Both commands below first run tools/setup.sh, which installs ngspice, NumPy and pytest where they are missing.

| Command | What it does |
|---|---|
| `make typical` | trims the whole circuit at the typical corner and prints the code and the trimmed output against temperature |
| `make test` | runs the unit tests, then `signoff run` on every configuration in signoff/ |
| `make bench BENCH=settle CORNER=ss_cold` | runs one bench at one corner while designing |

The production procedure is `python3 -m isotrim.trim VREF`, which takes the reading at code 16, 27 C and 3.3 V and prints the code. It aims at 1.2029 V, which balances the trimmed deviation of slow parts with low passives against fast parts with high passives (doc/failures.md), and stops with an error that names the reading when the reading is not a finite number or needs a code outside 0 to 31.

## Blocks

| Block | File | Contents |
|---|---|---|
| isotrim_array | netlist/isotrim_array.spice | Q1 and Q2 (1:8) in a 3 by 3 array, R1 with its trim ladder, R1' and R2 of res_high_po units (written by tools/array_netlist.py) |
| isotrim_mirror | netlist/isotrim_mirror.spice | MP1 and MP2 at W 64 L 20 for a ratio sigma near 0.42%, and a bias leg of 1.25 times their width |
| isotrim_ea | netlist/isotrim_ea.spice | folded-cascode first stage with a 2304 um2 PMOS pair, PMOS output stage, resistor sink, Miller compensation |
| isotrim_buf | netlist/isotrim_buf.spice | the same topology with a filtered sink and the 1 + 1/200 divider |
| isotrim_bias | netlist/isotrim_bias.spice | vbn and vbp from the mirror's bias leg |
| isotrim_startup | netlist/isotrim_startup.spice | DC-acting injector on vg that turns itself off |
| isotrim_trimsel | netlist/isotrim_trimsel.spice | five inverters and a binary NMOS tree (written by tools/trimsel_netlist.py) |

The top level netlist/isotrim.spice joins them with estimated wire loads. Sizes come from the gm/ID tables in doc/gmid, which tools/gmid_tables.py makes at the typical corner.

## Benches

Each bench loads vref with 4 pF in parallel with 1 Mohm and feeds the code pins through 1 kohm. The operating points of the command benches are solved one temperature at a time, each seeded by its neighbour (isotrim/continuation.py), because a cold operating point of the closed loop can fail.

| Bench | Kind | Runs | Time per run |
|---|---|---|---|
| trim | command: reading, production trim, -40 to 125 C at the corner supply | 93 (3 corners and 90 samples) | 55 s |
| trimsweep | command: all 32 codes at 27 C | 3 | 24 s |
| settle | deck: vdda ramped from 0 V, run until 100 us after the ramp ends | 123 (2 ramps, 3 corners, 20 samples, and the plain runs) | 3.5 s |
| psrr | deck: AC on vdda | 3 | 2.4 s |
| stability | deck: each loop broken in turn with its bias path inside | 3 | 5.7 s |
| offset | deck: the amplifier alone at the core's common mode | 30 | 0.3 s |
| noise | command: .noise from a solved point | 3 | 6.7 s |

The whole `signoff run signoff/isotrim.toml` took 12 minutes on 8 cores and 88 CPU-minutes (user and system). The times per run are wall times inside that run, with eight runs in parallel. This exceeds the plan's 40 CPU-minutes and stands in signoff/pending.

## Documents

doc/design_review.rst holds the review of the plan and the run that covers each fault. doc/failures.md records each design failure with its cause and fix.
