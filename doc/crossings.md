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

| crossing | code | V0 (V) | curvature (mV) | filter_offset (%) | function_corners (%) | function_half_step (%) | function_tt (%) | phase_margin (deg) | psrr_dc (dB) | settle_end_error (%) | settle_peak (V) | settling (us) | startup_off (nA) | supply_current (uA) | tc_box (ppm/C) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| x_ss_m40_3v0_low | 18 | 1.144277 | 0.4301 | -0.001595 | 0.194 | 0.194 | 0.194 | 74.78 | 80.46 | 0.00106 | 1.196 | 26.67 | 0 | 28.59 | 6.745 |
| x_ss_m40_3v0_high | 26 | 1.148320 | 0.6013 | -0.002131 | 0.3116 aim | 0.3116 | 0.3116 | 86.89 | 82.6 | 0.00093 | 1.18 | 39.15 | 0 | 21.9 | 21.28 |
| x_ss_m40_3v6_low | 18 | 1.144351 | 0.4411 | -0.001595 | 0.1931 | 0.1931 | 0.1931 | 76.79 | 80.58 | 0.00158 | 1.196 | 24.46 | 0 | 30.07 | 6.964 |
| x_ss_m40_3v6_high | 26 | 1.148379 | 0.5923 | -0.002131 | 0.3128 aim | 0.3128 | 0.3128 | 88.62 | 82.88 | 0.00174 | 1.18 | 36.3 | 0 | 23.08 | 21.47 |
| x_ss_125_3v0_low | 18 | 1.144277 | 0.4301 | -0.006909 | 0.194 | 0.194 | 0.194 | 66.93 | 80.26 | 0.00063 | 1.192 | 26.29 | 0.00613 | 42.12 | 6.745 |
| x_ss_125_3v0_high | 26 | 1.148320 | 0.6013 | -0.009434 | 0.3116 aim | 0.3116 | 0.3116 | 80.15 | 82.21 | 0.00313 | 1.157 | 39.32 | 0.00618 | 31.97 | 21.28 |
| x_ss_125_3v6_low | 18 | 1.144351 | 0.4411 | -0.006908 | 0.1931 | 0.1931 | 0.1931 | 68.59 | 90.97 | 0.00011 | 1.192 | 24.12 | 0.00639 | 43.42 | 6.964 |
| x_ss_125_3v6_high | 26 | 1.148379 | 0.5923 | -0.009433 | 0.3128 aim | 0.3128 | 0.3128 | 82.28 | 93.4 | 0.00241 | 1.157 | 35.74 | 0.00647 | 32.99 | 21.47 |
| x_ff_m40_3v0_low | 4 | 1.139996 | 0.6841 | -0.001707 | 0.3249 aim | 0.3249 | 0.3249 | 73.82 | 94.54 | 0.00116 | 1.239 | 24.7 | 0 | 28.76 | 19.09 |
| x_ff_m40_3v0_high | 11 | 1.143872 | 0.5734 | -0.00228 | 0.2076 | 0.2076 | 0.2076 | 85.26 | 96.1 | 0.001 | 1.254 | 36.76 | 0 | 22.09 | 5.776 |
| x_ff_m40_3v6_low | 4 | 1.139900 | 0.6994 | -0.001707 | 0.3301 aim | 0.3301 | 0.3301 | 75.35 | 102.7 | 0.00176 | 1.231 | 23.01 | 0 | 30.22 | 19.43 |
| x_ff_m40_3v6_high | 11 | 1.143765 | 0.5431 | -0.00228 | 0.2013 | 0.2013 | 0.2013 | 85.78 | 105.4 | 0.00196 | 1.246 | 33.7 | 0 | 23.27 | 5.485 |
| x_ff_125_3v0_low | 4 | 1.139996 | 0.6841 | -0.007083 | 0.3249 aim | 0.3249 | 0.3249 | 66.76 | 64.13 | 0.00074 | 1.262 | 25 | 0.02007 | 42.12 | 19.09 |
| x_ff_125_3v0_high | 11 | 1.143872 | 0.5734 | -0.009691 | 0.2076 | 0.2076 | 0.2076 | 80.15 | 63.58 | 0.00332 | 1.222 | 36.99 | 0.02027 | 32.03 | 5.776 |
| x_ff_125_3v6_low | 4 | 1.139900 | 0.6994 | -0.007082 | 0.3301 aim | 0.3301 | 0.3301 | 68.04 | 86.76 | 0.00018 | 1.262 | 23.33 | 0.02093 | 43.38 | 19.43 |
| x_ff_125_3v6_high | 11 | 1.143765 | 0.5431 | -0.009691 | 0.2013 | 0.2013 | 0.2013 | 81.32 | 87.88 | 0.0026 | 1.222 | 34.41 | 0.02123 | 33.03 | 5.485 |

## Misses

Every binding row holds at every crossing.

## Aims

The design aims are a deviation of at most 0.30%, a phase margin of at least 55 deg and
settling within 40 us.
