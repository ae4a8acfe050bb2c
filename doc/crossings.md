# Crossings

The short benches run at the sixteen corners where the specification's ranges cross:
ss and ff transistors, -40 and 125 C, 3.0 and 3.6 V, and passives (res and cap together) low and high.
The settle bench runs the 10 us ramp without mismatch samples. The core array is simulated as its
extracted layout and every other block as its schematic.

This file is written by tools/crossings.py (`make crossings`). Run of 2026-12-25:

    signoff sim tools/crossings.toml trim stability psrr --corner <the sixteen x_ corners> --samples 0 -j 8 --out build/crossings/short
    signoff sim tools/crossings.toml settle --corner <the sixteen x_ corners> --samples 0 --at ramp=10u -j 8 --out build/crossings/settle

signoff sim exited with 0.

## Figures

Each cell is the worst figure of its row at that crossing. A figure outside its limit is marked MISS,
one outside a stretch row's bound (which gates nothing) is marked over, and one inside its limit
but outside the design aim is marked aim.

| crossing | code | V0 (V) | function_corners (%) | function_half_step (%) | function_tt (%) | phase_margin (deg) | psrr_dc (dB) | settle_end_error (%) | settle_peak (V) | settling (us) | startup_off (nA) | supply_current (uA) | tc_box (ppm/C) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| x_ss_m40_3v0_low | 15 | 1.191805 | 0.4258 | 0.4258 | 0.4258 | 66.9 | 71.38 | 1e-05 | 1.892 over (stretch) | 24.29 | 0 | 22.16 | 19.54 |
| x_ss_m40_3v0_high | 16 | 1.203527 | 0.3759 | 0.3759 | 0.3759 | 82.99 | 70.75 | 3e-05 | 1.975 over (stretch) | 36.64 | 0 | 17.04 | 31.02 |
| x_ss_m40_3v6_low | 15 | 1.192079 | 0.4237 | 0.4237 | 0.4237 | 67.1 | 69.79 | 0 | 2.419 over (stretch) | 26.19 | 0 | 23.58 | 18.69 |
| x_ss_m40_3v6_high | 16 | 1.203876 | 0.3783 | 0.3783 | 0.3783 | 83.17 | 69.28 | 6e-05 | 2.44 over (stretch) | 40.18 aim | 0 | 18.18 | 31.5 |
| x_ss_125_3v0_low | 15 | 1.191805 | 0.4258 | 0.4258 | 0.4258 | 58.66 | 81.42 | 0.00857 | 2.014 over (stretch) | 25.36 | 0.00621 | 33.88 | 19.54 |
| x_ss_125_3v0_high | 16 | 1.203527 | 0.3759 | 0.3759 | 0.3759 | 74.96 | 87.99 | 0.01101 | 2.102 over (stretch) | 36.15 | 0.00627 | 25.54 | 31.02 |
| x_ss_125_3v6_low | 15 | 1.192079 | 0.4237 | 0.4237 | 0.4237 | 59.12 | 92.61 | 0.0086 | 2.555 over (stretch) | 25.3 | 0.00646 | 35.11 | 18.69 |
| x_ss_125_3v6_high | 16 | 1.203876 | 0.3783 | 0.3783 | 0.3783 | 75.36 | 97.34 | 0.01118 | 2.668 over (stretch) | 36.25 | 0.00655 | 26.51 | 31.5 |
| x_ff_m40_3v0_low | 15 | 1.193887 | 0.3702 | 0.3702 | 0.3702 | 66.49 | 96.18 | 0.00793 | 1.802 over (stretch) | 22.32 | 0 | 22.28 | 14.44 |
| x_ff_m40_3v0_high | 17 | 1.205381 | 0.4321 | 0.4321 | 0.4321 | 82.49 | 96.69 | 0.01028 | 1.896 over (stretch) | 32.96 | 0 | 17.19 | 35.5 |
| x_ff_m40_3v6_low | 15 | 1.193840 | 0.3699 | 0.3699 | 0.3699 | 66.59 | 102.2 | 0 | 2.364 over (stretch) | 23.52 | 0 | 23.67 | 14.44 |
| x_ff_m40_3v6_high | 17 | 1.205376 | 0.432 | 0.432 | 0.432 | 82.62 | 104.3 | 0.00025 | 2.623 over (stretch) | 34.33 | 0 | 18.31 | 35.48 |
| x_ff_125_3v0_low | 15 | 1.193887 | 0.3702 | 0.3702 | 0.3702 | 58.37 | 79.09 | 0.00865 | 2.102 over (stretch) | 24.99 | 0.02035 | 33.61 | 14.44 |
| x_ff_125_3v0_high | 17 | 1.205381 | 0.4321 | 0.4321 | 0.4321 | 74.4 | 88.97 | 0.01124 | 2.13 over (stretch) | 35.74 | 0.02055 | 25.4 | 35.5 |
| x_ff_125_3v6_low | 15 | 1.193840 | 0.3699 | 0.3699 | 0.3699 | 58.58 | 87.32 | 0.00867 | 2.577 over (stretch) | 24.88 | 0.02117 | 34.81 | 14.44 |
| x_ff_125_3v6_high | 17 | 1.205376 | 0.432 | 0.432 | 0.432 | 74.66 | 96.03 | 0.01129 | 2.712 over (stretch) | 35.58 | 0.0215 | 26.35 | 35.48 |

## Misses

Every binding row holds at every crossing.

## Aims

The design aims are a deviation of at most 0.45%, a phase margin of at least 55 deg and
settling within 40 us.
