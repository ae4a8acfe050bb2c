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
| x_ss_m40_3v0_low | 15 | 1.191805 | 0.4247 | 0.4247 | 0.4247 | 77.33 | 71.37 | 1e-05 | 1.97 over (stretch) | 24.19 | 0 | 22.43 | 19.41 |
| x_ss_m40_3v0_high | 16 | 1.203527 | 0.3762 | 0.3762 | 0.3762 | 91.73 | 70.74 | 7e-05 | 1.958 over (stretch) | 36.5 | 0 | 17.26 | 31.1 |
| x_ss_m40_3v6_low | 15 | 1.192079 | 0.4225 | 0.4225 | 0.4225 | 77.46 | 69.77 | 0 | 2.33 over (stretch) | 26.09 | 0 | 23.85 | 18.56 |
| x_ss_m40_3v6_high | 16 | 1.203876 | 0.3785 | 0.3785 | 0.3785 | 84.32 | 69.27 | 3e-05 | 2.408 over (stretch) | 40.19 aim | 0 | 18.4 | 31.58 |
| x_ss_125_3v0_low | 15 | 1.191805 | 0.4247 | 0.4247 | 0.4247 | 68.83 | 81.46 | 0.00501 | 2.095 over (stretch) | 25.16 | 0.00621 | 34.17 | 19.41 |
| x_ss_125_3v0_high | 16 | 1.203527 | 0.3762 | 0.3762 | 0.3762 | 82.77 | 88.04 | 0.01089 | 2.292 over (stretch) | 36.11 | 0.00627 | 25.79 | 31.1 |
| x_ss_125_3v6_low | 15 | 1.192079 | 0.4225 | 0.4225 | 0.4225 | 69.12 | 92.58 | 0.0086 | 2.356 over (stretch) | 25.03 | 0.00646 | 35.4 | 18.56 |
| x_ss_125_3v6_high | 16 | 1.203876 | 0.3785 | 0.3785 | 0.3785 | 84.67 | 97.18 | 0.01118 | 2.565 over (stretch) | 36.16 | 0.00655 | 26.75 | 31.58 |
| x_ff_m40_3v0_low | 15 | 1.193887 | 0.3702 | 0.3702 | 0.3702 | 77.22 | 96.2 | 0.00793 | 1.888 over (stretch) | 22.12 | 0 | 22.55 | 14.44 |
| x_ff_m40_3v0_high | 17 | 1.205381 | 0.432 | 0.432 | 0.432 | 90 | 96.7 | 0.01028 | 2.041 over (stretch) | 32.72 | 0 | 17.41 | 35.5 |
| x_ff_m40_3v6_low | 15 | 1.193840 | 0.3699 | 0.3699 | 0.3699 | 77.18 | 102.2 | 0 | 2.328 over (stretch) | 23.28 | 0 | 23.95 | 14.44 |
| x_ff_m40_3v6_high | 17 | 1.205376 | 0.432 | 0.432 | 0.432 | 85.88 | 104.3 | 0.00274 | 2.557 over (stretch) | 42.7 aim | 0 | 18.56 | 35.48 |
| x_ff_125_3v0_low | 15 | 1.193887 | 0.3702 | 0.3702 | 0.3702 | 68.73 | 79.11 | 0.00865 | 2.015 over (stretch) | 24.77 | 0.02035 | 33.91 | 14.44 |
| x_ff_125_3v0_high | 17 | 1.205381 | 0.432 | 0.432 | 0.432 | 81.78 | 89.01 | 0.01125 | 2.265 over (stretch) | 35.58 | 0.02055 | 25.65 | 35.5 |
| x_ff_125_3v6_low | 15 | 1.193840 | 0.3699 | 0.3699 | 0.3699 | 68.7 | 87.24 | 0.00868 | 2.389 over (stretch) | 24.44 | 0.02117 | 35.11 | 14.44 |
| x_ff_125_3v6_high | 17 | 1.205376 | 0.432 | 0.432 | 0.432 | 84 | 95.67 | 0.01129 | 2.586 over (stretch) | 35.35 | 0.0215 | 26.6 | 35.48 |

## Misses

Every binding row holds at every crossing.

## Aims

The design aims are a deviation of at most 0.45%, a phase margin of at least 55 deg and
settling within 40 us.
