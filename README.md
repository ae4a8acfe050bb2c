# Isotrim

Isotrim is a trimmed 1.2 V bandgap reference hard macro in SKY130 for an automotive sensor-interface chip. It runs from 3.0 to 3.6 V on g5v0d10v5 devices and drives 4 pF in parallel with 1 Mohm. A single production trim at 27 C selects a tap on the PTAT resistor, so one code corrects the output level and the PTAT slope together. The trimmed output then holds 1.200 V within ±0.5% from -40 to 125 C at every locked corner, and on its own trimmed curve for each of the 30 mismatch samples at tt (worst 0.336%, sign-off run, extracted array). The error model puts 99.95 to 100% of parts inside that window at the five locked corners (model figures, `make records`, doc/records.md), so the window is a measured fraction of parts, not a promise for every part.

The core is an amplifier-forced loop around two W3p40L3p40 PNP units at 1:8. The mirror runs at a ratio of 3, with 7.5 uA in branch 1 and 2.5 uA in branch 2, and degenerated sources so that its ratio follows resistor matching. An n+ diffusion section in R1 gives K a positive temperature coefficient, which cancels the bow of VBE (doc/curvature.md). The error amplifier drives the mirror, a 5-bit NMOS tree picks the tap, an RC low-pass of about 20 Mohm and 13 pF filters it, and a buffer with a gain of 1 + 3/61 carries it to vref. A sequencer keeps the buffer's output off while the start-up acts and bypasses the filter until the core has settled.

```
                      vdda
   +---------+    +---------+    +---------+
   | startup |--->| mirror  |<---|   ea    |<----- va, vb
   +---------+ vg |3 MP1:MP2| vg |two-stage|
   +---------+    +-+-----+-+    +---------+
   |  bias   |  vt1 |     | vt2
   +---------+    +-+-----+----------------+    +---------+ vtap +--------+ vfilt +---------+
    vbn, vbp      | array: R1 ladder, n+,  |--->| trimsel |----->| filter |------>|   buf   |---> vref
                  | R1', R2, Q1, Q2 (8x)   |t0..|  5-bit  |      | 20M 13p|       | 1+3/61  |  4 pF || 1 Mohm
                  +------------------------+ t30+---------+      +--------+       +---------+
                                                  ^ trim4..trim0     ^ bypass          ^ run
                                                                 +-----------------------+
                                                  kick, vt1 ---->|       sequencer       |
                                                                 +-----------------------+
```

## Results

Every figure below comes from the sign-off run `signoff run signoff/isotrim.toml` of this revision (2026-12-26, `.ci/run` on a clean clone with an empty HOME, 49.5 minutes in all). The core array is simulated as its extracted layout (capacitance only); every other block is its schematic. A row with samples is the worst of its mismatch run.

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| function_tt, deviation after trim, -40 to 125 C | 0.5% | 0.207% | tt |
| function_corners | 0.5% | 0.264% | ff_hot |
| function_half_step, rounding at either half step | 0.5% | 0.264% | ff_hot |
| samples_window, each sample's own trimmed curve, 30 samples (project row) | 0.5% | 0.336% | tt, sample 16 |
| curvature, trimmed residue once its line is removed (project row) | 1.0 mV | 0.645 mV | ff_hot (0.506 mV at tt) |
| output_27c, 30 samples a corner | ±0.5% | -0.236% | ff_hot, sample 5 |
| tc_box | 50 ppm/C | 15.4 ppm/C | ff_hot |
| tc_mismatch, 30 samples | 90 ppm/C | 26.7 ppm/C | tt, sample 16 |
| trim_span at 27 C | at least 7.5% | 7.60% | ss_cold |
| trim_step_min at 27 C | at least 0.2% | 0.245% | ss_cold |
| trim_step_max at 27 C | 0.3% | 0.291% | ff_hot |
| contacts_step_min and contacts_step_max, with the n+ contacts and heads (project rows) | 0.2 to 0.3% | 0.246 to 0.292% | ss_cold, ff_hot |
| contacts_deviation, trimmed with the n+ contacts and heads (project row) | 0.5% | 0.272% | ff_hot (0.191% at tt) |
| contacts_v0_shift, V0 with the n+ contacts and heads less V0 without (project row) | ±0.4 mV | +0.250 mV | ss_cold |
| psrr_dc | at least 50 dB | 80.3 dB | ss_hot |
| settling, 10 us and 1 ms ramps, 20 samples, five corners | 50 us | 40.6 us | ss_cold, 10 us ramp, sample 7 |
| settle_end_error against the DC solution | 0.1% | 0.016% | ff_cold, 1 ms ramp, sample 4 |
| settle_peak, highest vref during power-up (project row) | 1.32 V | 1.262 V | ff_hot, 1 ms ramp |
| bypass_open, the filter's bypass opening after vdda passes 3.0 V, 20 samples (project row) | 200 us | 86.9 us | ff_cold, 10 us ramp, sample 12 |
| bypass_step, vref step as the bypass opens, 20 samples (project row) | 0.1% | 0.0087% | ff_hot, 10 us ramp, sample 4 |
| filter_offset, DC offset across the filter (project row) | ±0.01% | -0.0071% | ff_hot |
| brownout_recovery, after 40 us at 0 V, from vdda's return through 3.0 V (project row) | 50 us | 18.0 us | ss_cold |
| brownout_kick, the start-up acting again (project row) | at least 1.5 V | 1.79 V | ss_hot |
| brownout_bypass, the bypass opening after the return (project row) | 200 us | 73.2 us | ff_cold |
| brownout_end_error (project row) | 0.1% | 0.0018% | ff_cold |
| brownout_peak (project row) | 1.32 V | 1.262 V | ff_hot |
| phase_margin, core loop and buffer | at least 50 deg | 66.9 deg (core loop) | ss_hot |
| supply_current | 60 uA | 30.3 uA | tt |
| startup_off | 10 nA | 0.021 nA | ff_hot |
| offset_sigma, 30 samples | 1.0 mV | 0.31 mV | tt, the amplifier and bias alone (schematic) |
| model_match, the error model against the transistors | 2.0 mV | 0.111 mV | ss_cold |
| model_match_mismatch, 5 samples | 2.0 mV | 0.198 mV | tt, sample 4 |
| noise (stretch), 10 Hz to 100 kHz | 60 uVrms | 44.6 uVrms | tt |
| noise_filtered, the same figure as a binding project row | 50 uVrms | 44.6 uVrms | tt |
| noise_corners (stretch) | 60 uVrms | 50.6 uVrms | ff_hot |
| noise_model_match, the error model's noise against the transistors' .noise (project row) | ±5% | -0.22% | ss_hot |
| dvbe_27c, the array alone (signoff/isotrim_array.toml) | 83.35 to 83.65 mV | 83.43 to 83.57 mV | ff_high (ff, res high) at 27 C |

The trimmed output at the five corners is drawn in doc/vref_corners.png (`make plots`). The untrimmed zero-TC voltage V0 is 1.1437 V at tt, 1.1398 V at ff_hot and 1.1469 V at ss_cold.

Both noise rows of the specification are met, and noise_filtered holds the filtered output at tt as a binding row, because the stretch rows gate nothing. The buffer's output is held off until the core's loop is up, so vref stays within 3% of its final value during a power-up from 0 V at every corner. A supply dip that leaves the bias alive does not hold the buffer, so as the supply returns vref overshoots far above its final value before it settles again (2.09 V after a dip to 1.5 V at ff_cold, scratch run of the brown-out bench, schematic blocks around the extracted array; doc/datasheet.md, Power-up). Every binding row is met and all seven planted faults are caught, so both configurations end SIGNOFF PASS. signoff/pending holds the plan's statement of the error model that the model does not follow, the process spread that the trim cannot reach, and three design aims that are missed: the step of 0.25% within 2% at every corner, settling within 40 us, and CI within 30 minutes.

The sixteen crossings of the specification's ranges are recorded in doc/crossings.md (`make crossings`, outside CI, schematic blocks around the extracted array, no mismatch): every binding row holds at each of them, with a worst deviation of 0.264% (ff with the passives low), a worst phase margin of 66.7 deg in the core loop and a worst filter offset of -0.0097% (ff, 125 C, passives high). Every crossing meets the deviation's 0.30% aim, and settling stays within 39.6 us, inside its 40 us aim. V0 spans 1.1398 to 1.1469 V over the crossings.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdda | supply | 3.0 to 3.6 V | supply |
| vssa | ground | 0 V | ground, substrate and PNP collectors |
| vref | output | 1.200 V after trim | reference, up to 4 pF in parallel with 1 Mohm |
| trim4 to trim0 | input | 0 or vdda | trim code, binary, 16 is nominal; each step up raises vref by about 3.2 mV |

## Use

You need the SKY130 kit under PDK_ROOT, Python 3.11 or later and `signoff`, the sign-off tool that this project needs and does not ship. Only SIGNOFF PASS, the last line of `signoff run`, means signed off. Both commands below first run tools/setup.sh, which installs ngspice, NumPy, pytest, gdstk and matplotlib where they are missing, and then draw the core array. Where the system's Python refuses pip (an externally managed Debian Python), set-up makes a virtual environment in build/venv that also sees the system's packages, and installs the missing ones there. The Makefile puts build/venv/bin first on the path, so every make target, and every bench that signoff starts from one, runs on that environment's python3.

| Command | What it does |
|---|---|
| `make typical` | trims the whole circuit at the typical corner through `signoff sim` (about a minute) and prints the code and the trimmed output against temperature |
| `make test` | runs the unit tests, then `signoff run` on every configuration in signoff/ |
| `make bench BENCH=settle CORNER=ss_cold` | runs one bench at one corner while designing, without mismatch samples unless SAMPLES=N is given |
| `make crossings` | runs the trim, stability, psrr and settle benches at the sixteen crossings and writes doc/crossings.md (about 4 minutes) |
| `make noise-spectrum` | runs .noise on the transistors and the error model's noise at typical from 0.1 Hz to 1 MHz and writes doc/noise_spectrum.md (about 45 s) |
| `make layout`, `make picture` | draws the core array into build/gds, and its picture into doc/array_layout.png |
| `make plots` | runs the benches and draws the datasheet's curves into doc/ (about 7 minutes) |
| `make records` | runs the model bench at every corner and over 30 samples and the trim bench over 30 samples, then trims 10,000 model parts at each corner and writes doc/records.md (13 minutes as `python3 tools/records.py --jobs 8`) |
| `make curvature` | runs the trim bench at tt, ss and ff with the passives high and low, the contacts bench at tt with the licons at the kit's low and high resistance, the n+ leakage at 125 C and 40 draws of the kit's process statistics, and writes doc/curvature_runs.md (about 25 minutes) |

The production procedure is `python3 -m isotrim.trim VREF`, which takes the reading at code 16, 27 C and 3.3 V and prints the code n = 16 + round((A - VREF) / s). The step s is the typical step of 3.182 mV (trim bench, tt, extracted array) scaled by the reading's PTAT part, (VREF - 0.769 V) / (1.200 V - 0.769 V), because the ladder is built like R1 below it and its step follows K, which the kit's corners move by about 7% (doc/curvature.md). The aim A is 1.200 V less 0.03 times (VREF - 1.200 V), because a part that reads high sits at a corner with a low V0, whose trimmed curve rises towards 125 C. The procedure stops with an error that names the reading when the reading is not a finite number, lies below 0.769 V or needs a code outside 0 to 31.

## Layout

The core array is the first drawn block. tools/array_layout.py draws it with gdstk into build/gds/isotrim_array.gds, which is built in CI and never committed, and doc/array_layout.png (written by tools/array_picture.py) shows it. The array measures about 128 by 93 um (the drawn GDS of this revision).

| Part | Arrangement |
|---|---|
| Q1, Q2 | the kit's drawn pnp_05v5 W3p40L3p40 cell in a 3 by 3 block, Q1 at the centre; the cells overlap so their collector taps merge, and each emitter leaves on its own metal 2 track; Q2's eight join on metal 3 below the block |
| n+ section of R1 | its own row of 2 res_generic_nd units (w 0.5, l 71.51) from va up, a dummy at each end; every n+ head is widened to 2.0 um and holds fifteen licons |
| R1 below the ladder, R2 | five rows of res_high_po units (w 1.41, l 6) at a 2.2 um pitch: 9 of R1 and 20 of R2 in four columns, placed so that R1 and R2 share a centroid, and a dummy at each end |
| ladder | a row of 31 res_high_po units (w 1.41, l 4.59) from t0 to vt1 above R1 and R1', a dummy at each end, with each join's tap on metal 3; above it one n+ unit (w 0.5, l 76.68) laid along x from t0 to vt1 between two dummy n+ rows |
| R1' | a row of 24 long units (w 1.41, l 31) with a dummy at each end |
| ring | a substrate tap ring on vssa around the whole array |

Every port is labelled on metal in the top cell, and the taps t0 to t30 and vt1 leave on metal 3 through the top edge, which faces the trim selector. tools/array_plan.py holds the unit sizes, counts and order, and both tools/array_netlist.py and tools/array_layout.py read it, so the schematic lists every drawn dummy. signoff/isotrim_array.toml judges the array alone: DRC (KLayout and Magic), LVS (Magic and Netgen), capacitance extraction, and the array bench (dVBE at the current that balances the two branches with branch 1 at three times branch 2, row dvbe_27c). signoff/isotrim.toml gives the array its layout, so every bench of the macro simulates the extracted array. The kit's n+ card and the capacitance-only extraction hold neither the contacts nor the widened heads, so the contacts bench adds the licons' resistance, the heads' spreading and the heads' junctions (see Benches), and the step and BASE_V must be measured again on the first silicon.

## Blocks

| Block | File | Contents |
|---|---|---|
| isotrim_array | netlist/isotrim_array.spice | Q1 and Q2 (1:8) in a 3 by 3 array, R1 with its n+ section and trim ladder, R1' and R2 of res_high_po units and every drawn dummy (written by tools/array_netlist.py from tools/array_plan.py); drawn by tools/array_layout.py |
| isotrim_mirror | netlist/isotrim_mirror.spice | MP1 of three W 64 L 20 units against MP2 of one, each with 100 kohm of res_high_po source degeneration, and a bias leg of 1.25 times a unit's current |
| isotrim_ea | netlist/isotrim_ea.spice | folded-cascode first stage with a 4608 um2 PMOS pair on a 2 uA tail, a load mirror with 500 kohm and fold sinks with 300 kohm of source degeneration, PMOS output stage, resistor sink, Miller compensation |
| isotrim_buf | netlist/isotrim_buf.spice | the same topology with a filtered sink, the 1 + 3/61 divider and a hold device that keeps the output device off until run rises |
| isotrim_bias | netlist/isotrim_bias.spice | vbn and vbp from the mirror's bias leg |
| isotrim_startup | netlist/isotrim_startup.spice | DC-acting injector on vg that turns itself off, with its drive brought out as kick |
| isotrim_sequencer | netlist/isotrim_sequencer.spice | supply monitor (vdda / 2.2 against vt1), hold delay that raises run 3 to 4 us after the kick ends, bypass delay that opens the filter's bypass 45 to 80 us after the kick ends and the monitor clears |
| isotrim_filter | netlist/isotrim_filter.spice | 20 res_high_po units of w 0.35 l 1000 (about 20 Mohm) from vtap to vfilt, seven 30 um MIM squares (about 13 pF), and an NMOS bypass switch of W 0.42 L 0.5 |
| isotrim_trimsel | netlist/isotrim_trimsel.spice | five inverters and a binary NMOS tree (written by tools/trimsel_netlist.py) |

The top level netlist/isotrim.spice joins them with estimated wire loads. The array's schematic has no estimated wiring, because every bench simulates its extracted layout. Sizes come from the gm/ID tables in doc/gmid, which tools/gmid_tables.py makes at the typical corner.

## Benches

Each bench loads vref with 4 pF in parallel with 1 Mohm and feeds the code pins through 1 kohm. The operating points of the command benches are solved one temperature at a time, each seeded by its neighbour (isotrim/continuation.py), because a cold operating point of the closed loop can fail.

| Bench | Kind | Runs in CI | Time per run |
|---|---|---|---|
| trim | command: reading, production trim, -40 to 125 C at the corner supply | 95 (5 corners and 90 samples) | 65 s |
| trimsweep | command: all 32 codes at 27 C | 5 | 35 s |
| settle | deck: vdda ramped from 0 V, run until 250 us after the ramp ends, past the bypass opening | 210 (2 ramps, 5 corners, 20 samples, and the plain runs) | 7 s |
| brownout | deck: vdda up in 10 us, down to 0 V for 40 us and back, run until 250 us after the return | 5 | 6 s |
| psrr | deck: AC on vdda | 5 | 4 s |
| stability | deck: each loop broken in turn with its bias path inside | 5 | 11 s |
| offset | deck: the amplifier alone at the core's common mode | 30 | 0.4 s |
| noise | command: .noise from a solved point, then the error model's noise from the blocks' own .noise runs and the filter's own .ac and .noise | 5 | 15 s |
| model | command: the transistors trimmed as in trim, block runs, the error model at the transistors' code | 10 (5 corners and 5 samples) | 123 s |
| contacts | command: the array netlist copied with the kit's n+ contact resistance, each head's spreading and each head's junction at each end of every n+ unit, the part trimmed with and without them, and all 32 codes at 27 C with them | 5 | 197 s |
| array | deck: the extracted array alone, branch 1 fed three times branch 2's current | 3 | about 1 s |

The times per run are median wall times inside the run (from its files' times), with eight runs in parallel. The whole CI (`.ci/run` on a fresh clone: set-up, unit tests, layout, both configurations and their planted faults) took 49.5 minutes on this 8-core machine, against the aim of 30 minutes, and 222 CPU-minutes (user and system time). The planted fault of the ladder's n+ string alone took 25.6 minutes of it, because its faulted array runs the contacts bench at five corners beside the other faults (signoff/pending).

## Error model

isotrim/model.py computes the trimmed output from the core's equations: I2 = (VBE1 - VBE2 - Vos_ea) / R2 with I1 = n (1 + e_m) I2, vtap = VBE1 + I1 Rtap, where Rtap holds R1 below t0 and, above it, the tap's share of the ladder, whose current divides between the res_high_po chain and the n+ string across it, and vref = G (vtap + Vos_buf), with the selector's and the n+ junctions' leakage. The model leaves out the n+ contacts, as the kit's card and the transistor benches do. isotrim/blocks.py makes its tables at the corner: the PNP units alone with forced emitter currents and their sensitivity to each mismatch term, the resistor units over temperature with the n+ units' junction leakage, and the mirror, amplifiers and selector at the model's own operating point. The model bench trims the transistors as the trim bench does, reads the part's own unit draws from that run, evaluates the model at the transistors' code, and prints max_error_mv with every parameter it used. At a mismatch sample the amplifier and buffer offsets and the mirror's error come from the sample's own 27 C reading, and the mirror's error is split into its degeneration and threshold parts, each weighed over temperature by the block's own run.

The long records use the model: `make records` trims 10,000 parts at each locked corner, judges each part on its own trimmed curve and writes doc/records.md. In that record (model figures, extracted array) the yield inside ±0.5% from -40 to 125 C is 99.99% at tt, 99.98% at ss_cold, 99.95% at ff_hot, 99.99% at ss_hot and 100% at ff_cold, against the design aim of 99.9%. The 30 transistor samples at tt in the same record all stay inside the window (worst 0.336%), and the model's 0.01% outside at tt lies inside their binomial interval of 0 to 11.6%. The record draws mismatch only, so the kit's process statistics, which move the reading itself, are not in it (doc/curvature.md).

## Planted faults

| Fault | Patch | Caught by |
|---|---|---|
| the amplifier's Miller capacitors bypass the nulling resistor | tests/faults/ea_miller_bypass.patch | phase_margin (34.2 deg at ss_hot) |
| one unit of the buffer divider's top leg is drawn at half length, so G is about 1 + 2.5/61; the model bench reads the same units | tests/faults/buf_divider_top.patch | function_corners (0.569% at ss_hot) |
| a layout join that skips one unit is drawn as an adjacent bar, shorting R1 to R2 | tests/faults/array_skip_short.patch | lvs of isotrim_array |
| the gates of the selector's code 16 and 17 switch pair take trim0 and its complement swapped | tests/faults/trimsel_decode.patch | trim_step_min (-0.25 to -0.29% at every corner) |
| R1's n+ section is netlisted and drawn as res_high_po units of the same resistance at 27 C, so K loses its TC | tests/faults/array_poly_section.patch | curvature (3.23 to 3.52 mV at every corner) |
| the ladder's n+ unit is split into 31 short units in series, so it carries 62 contact ends | tests/faults/array_shunt_short_units.patch | contacts_v0_shift (+1.36 to +2.64 mV at every corner) |
| the sequencer's bypass delay is reset by run instead of the supply monitor, so the filter stays bypassed | tests/faults/sequencer_bypass_reset.patch | noise_filtered (82.8 uVrms at tt) |

The figures are those of the patched copies in the sign-off run. Each patch begins with a line that says it is a deliberate test bug. signoff applies it to a copy of the project; the product has no switch for it.

## Documents

doc/datasheet.md is the macro's datasheet for integration. doc/records.md holds the long records of the error model, and doc/noise_spectrum.md compares the output noise of the transistors with that of the error model (isotrim/noise.py), which the noise bench also prints as model_vn_uvrms. doc/curvature.md explains the curvature correction and the n+ contacts, and doc/curvature_runs.md holds its runs at tt, ss and ff with the passives high and low, the contacts at their low and high resistance, the n+ leakage and the process statistics. doc/design_review.rst holds the reviews of the plan, of the first circuit, of the curvature-corrected core and of its contacts, and the run that covers each fault. doc/failures.md records each design failure with its cause and fix. doc/crossings.md holds the crossings run.
