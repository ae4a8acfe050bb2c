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
| x_ss_m40_3v0_low | 18 | 1.143255 | 0.476 | -0.001595 | 0.2415 | 0.2415 | 0.2415 | 74.73 | 80.48 | 0.00108 | 1.196 | 26.83 | 0 | 28.59 | 7.01 |
| x_ss_m40_3v0_high | 26 | 1.146877 | 0.5958 | -0.002131 | 0.2172 | 0.2172 | 0.2172 | 86.84 | 82.63 | 0.00095 | 1.179 | 39.44 | 0 | 21.9 | 12.27 |
| x_ss_m40_3v6_low | 18 | 1.143328 | 0.4871 | -0.001596 | 0.2407 | 0.2407 | 0.2407 | 76.74 | 80.6 | 0.00162 | 1.196 | 24.61 | 0 | 30.07 | 6.822 |
| x_ss_m40_3v6_high | 26 | 1.146936 | 0.5872 | -0.002131 | 0.219 | 0.219 | 0.219 | 88.56 | 82.9 | 0.00165 | 1.179 | 36.55 | 0 | 23.08 | 12.46 |
| x_ss_125_3v0_low | 18 | 1.143255 | 0.476 | -0.006907 | 0.2415 | 0.2415 | 0.2415 | 66.87 | 80.26 | 0.00092 | 1.192 | 26.54 | 0.00613 | 42.12 | 7.01 |
| x_ss_125_3v0_high | 26 | 1.146877 | 0.5958 | -0.009433 | 0.2172 | 0.2172 | 0.2172 | 80.09 | 82.2 | 0.00522 | 1.157 | 39.57 | 0.00618 | 31.97 | 12.27 |
| x_ss_125_3v6_low | 18 | 1.143328 | 0.4871 | -0.006908 | 0.2407 | 0.2407 | 0.2407 | 68.59 | 90.96 | 0.00031 | 1.192 | 24.33 | 0.00639 | 43.42 | 6.822 |
| x_ss_125_3v6_high | 26 | 1.146936 | 0.5872 | -0.009432 | 0.219 | 0.219 | 0.219 | 82.28 | 93.39 | 0.00432 | 1.157 | 36.09 | 0.00647 | 32.99 | 12.46 |
| x_ff_m40_3v0_low | 3 | 1.139944 | 0.6305 | -0.001707 | 0.2637 | 0.2637 | 0.2637 | 73.75 | 94.55 | 0.00117 | 1.241 | 24.88 | 0 | 28.76 | 15.16 |
| x_ff_m40_3v0_high | 11 | 1.143417 | 0.626 | -0.00228 | 0.2272 | 0.2272 | 0.2272 | 85.18 | 96.1 | 0.00106 | 1.25 | 36.55 | 0 | 22.09 | 5.971 |
| x_ff_m40_3v6_low | 3 | 1.139848 | 0.6449 | -0.001707 | 0.2638 | 0.2638 | 0.2638 | 75.28 | 102.8 | 0.0018 | 1.231 | 23.15 | 0 | 30.22 | 15.43 |
| x_ff_m40_3v6_high | 11 | 1.143310 | 0.5958 | -0.00228 | 0.2209 | 0.2209 | 0.2209 | 85.71 | 105.4 | 0.0018 | 1.24 | 34.02 | 0 | 23.27 | 6.115 |
| x_ff_125_3v0_low | 3 | 1.139944 | 0.6305 | -0.007083 | 0.2637 | 0.2637 | 0.2637 | 66.69 | 64.13 | 0.00075 | 1.262 | 25.22 | 0.02007 | 42.11 | 15.16 |
| x_ff_125_3v0_high | 11 | 1.143417 | 0.626 | -0.009689 | 0.2272 | 0.2272 | 0.2272 | 80.08 | 63.52 | 0.0027 | 1.222 | 37.38 | 0.02027 | 32.03 | 5.971 |
| x_ff_125_3v6_low | 3 | 1.139848 | 0.6449 | -0.007082 | 0.2638 | 0.2638 | 0.2638 | 68.04 | 86.75 | 1e-05 | 1.262 | 23.5 | 0.02093 | 43.38 | 15.43 |
| x_ff_125_3v6_high | 11 | 1.143310 | 0.5958 | -0.009688 | 0.2209 | 0.2209 | 0.2209 | 81.32 | 87.79 | 0.00259 | 1.222 | 34.76 | 0.02123 | 33.03 | 6.115 |

## Misses

Every binding row holds at every crossing.

## Aims

The design aims are a deviation of at most 0.30%, a phase margin of at least 55 deg and
settling within 40 us.
