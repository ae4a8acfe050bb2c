# Crossings

The short benches run at the sixteen corners where the specification's ranges cross:
ss and ff transistors, -40 and 125 C, 3.0 and 3.6 V, and passives (res and cap together) low and high.
The settle bench runs the 10 us ramp without mismatch samples. The core array is simulated as its
extracted layout and every other block as its schematic.

This file is written by tools/crossings.py (`make crossings`). Run of 2026-12-26:

    signoff sim tools/crossings.toml trim stability psrr --corner <the sixteen x_ corners> --samples 0 -j 8 --out build/crossings/short
    signoff sim tools/crossings.toml settle --corner <the sixteen x_ corners> --samples 0 --at ramp=10u -j 8 --out build/crossings/settle

signoff sim exited with 0.

## Figures

Each cell is the worst figure of its row at that crossing. A figure outside its limit is marked MISS,
one outside a stretch row's bound (which gates nothing) is marked over, and one inside its limit
but outside the design aim is marked aim.

| crossing | code | V0 (V) | curvature (mV) | function_corners (%) | function_half_step (%) | function_tt (%) | phase_margin (deg) | psrr_dc (dB) | settle_end_error (%) | settle_peak (V) | settling (us) | startup_off (nA) | supply_current (uA) | tc_box (ppm/C) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| x_ss_m40_3v0_low | 18 | 1.144276 | 0.4404 | 0.195 | 0.195 | 0.195 | 71.98 | 80.47 | 4e-05 | 1.68 over (stretch) | 24.08 | 0 | 28.08 | 6.477 |
| x_ss_m40_3v0_high | 26 | 1.148319 | 0.5285 | 0.3053 aim | 0.3053 | 0.3053 | 86.87 | 82.61 | 2e-05 | 1.717 over (stretch) | 35.23 | 0 | 21.51 | 20.92 |
| x_ss_m40_3v6_low | 18 | 1.144350 | 0.4518 | 0.1941 | 0.1941 | 0.1941 | 72.09 | 80.59 | 0 | 2.266 over (stretch) | 22.4 | 0 | 29.49 | 6.696 |
| x_ss_m40_3v6_high | 26 | 1.148378 | 0.5196 | 0.3065 aim | 0.3065 | 0.3065 | 87.08 | 82.88 | 0 | 2.307 over (stretch) | 33.1 | 0 | 22.65 | 21.12 |
| x_ss_125_3v0_low | 18 | 1.144276 | 0.4404 | 0.195 | 0.195 | 0.195 | 61.8 | 80.3 | 0.00037 | 1.982 over (stretch) | 22.22 | 0.00613 | 41.51 | 6.477 |
| x_ss_125_3v0_high | 26 | 1.148319 | 0.5285 | 0.3053 aim | 0.3053 | 0.3053 | 76.89 | 82.24 | 0.0004 | 2.017 over (stretch) | 33.23 | 0.00618 | 31.51 | 20.92 |
| x_ss_125_3v6_low | 18 | 1.144350 | 0.4518 | 0.1941 | 0.1941 | 0.1941 | 62.14 | 91 | 0.00028 | 2.565 over (stretch) | 21.03 | 0.00639 | 42.74 | 6.696 |
| x_ss_125_3v6_high | 26 | 1.148378 | 0.5196 | 0.3065 aim | 0.3065 | 0.3065 | 76.83 | 93.44 | 0 | 2.6 over (stretch) | 31.04 | 0.00647 | 32.48 | 21.12 |
| x_ff_m40_3v0_low | 4 | 1.139995 | 0.696 | 0.3298 aim | 0.3298 | 0.3298 | 71.15 | 94.56 | 0.00013 | 1.777 over (stretch) | 22.08 | 0 | 28.22 | 19.36 |
| x_ff_m40_3v0_high | 11 | 1.143871 | 0.5214 | 0.2008 | 0.2008 | 0.2008 | 85.33 | 96.12 | 0.00011 | 1.813 over (stretch) | 31.65 | 0 | 21.69 | 5.394 |
| x_ff_m40_3v6_low | 4 | 1.139900 | 0.7113 | 0.3352 aim | 0.3352 | 0.3352 | 71.06 | 102.8 | 5e-05 | 2.367 over (stretch) | 20.75 | 0 | 29.62 | 19.71 |
| x_ff_m40_3v6_high | 11 | 1.143764 | 0.4911 | 0.1946 | 0.1946 | 0.1946 | 85.7 | 105.4 | 2e-05 | 2.401 over (stretch) | 30.13 | 0 | 22.82 | 5.53 |
| x_ff_125_3v0_low | 4 | 1.139995 | 0.696 | 0.3298 aim | 0.3298 | 0.3298 | 61.49 | 64.14 | 0.0003 | 2.077 over (stretch) | 20.89 | 0.02007 | 41.43 | 19.36 |
| x_ff_125_3v0_high | 11 | 1.143871 | 0.5214 | 0.2008 | 0.2008 | 0.2008 | 76.07 | 63.59 | 0.00039 | 2.113 over (stretch) | 31.34 | 0.02027 | 31.52 | 5.394 |
| x_ff_125_3v6_low | 4 | 1.139900 | 0.7113 | 0.3352 aim | 0.3352 | 0.3352 | 61.55 | 86.77 | 0 | 2.665 over (stretch) | 20.06 | 0.02093 | 42.65 | 19.71 |
| x_ff_125_3v6_high | 11 | 1.143764 | 0.4911 | 0.1946 | 0.1946 | 0.1946 | 75.76 | 87.82 | 0 | 2.694 over (stretch) | 30.02 | 0.02123 | 32.48 | 5.53 |

## Misses

Every binding row holds at every crossing.

## Aims

The design aims are a deviation of at most 0.30%, a phase margin of at least 55 deg and
settling within 40 us.
