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
| x_ss_m40_3v0_low | 18 | 1.144276 | 0.4411 | 0.1863 | 0.1863 | 0.1863 | 62.88 | 80.47 | 0.00024 | 1.694 over (stretch) | 24.1 | 0 | 27.52 | 6.715 |
| x_ss_m40_3v0_high | 26 | 1.148319 | 0.5281 | 0.3502 aim | 0.3502 | 0.3502 | 78.7 | 82.62 | 0.00036 | 1.729 over (stretch) | 35.25 | 0 | 21.1 | 22.07 |
| x_ss_m40_3v6_low | 18 | 1.144350 | 0.4525 | 0.1854 | 0.1854 | 0.1854 | 62.83 | 80.59 | 0.00031 | 2.281 over (stretch) | 22.38 | 0 | 28.93 | 6.935 |
| x_ss_m40_3v6_high | 26 | 1.148378 | 0.5192 | 0.3514 aim | 0.3514 | 0.3514 | 78.51 | 82.89 | 0 | 2.319 over (stretch) | 33.14 | 0 | 22.23 | 22.26 |
| x_ss_125_3v0_low | 18 | 1.144276 | 0.4411 | 0.1863 | 0.1863 | 0.1863 | 52.93 aim | 80.29 | 0.00011 | 2.002 over (stretch) | 22.24 | 0.00613 | 40.99 | 6.715 |
| x_ss_125_3v0_high | 26 | 1.148319 | 0.5281 | 0.3502 aim | 0.3502 | 0.3502 | 68.53 | 82.25 | 0 | 2.034 over (stretch) | 33.27 | 0.00618 | 31.14 | 22.07 |
| x_ss_125_3v6_low | 18 | 1.144350 | 0.4525 | 0.1854 | 0.1854 | 0.1854 | 53.1 aim | 90.98 | 3e-05 | 2.586 over (stretch) | 21.04 | 0.00639 | 42.23 | 6.935 |
| x_ss_125_3v6_high | 26 | 1.148378 | 0.5192 | 0.3514 aim | 0.3514 | 0.3514 | 68.41 | 93.41 | 1e-05 | 2.616 over (stretch) | 31.1 | 0.00647 | 32.11 | 22.26 |
| x_ff_m40_3v0_low | 4 | 1.139995 | 0.6961 | 0.3955 aim | 0.3955 | 0.3955 | 61.85 | 94.56 | 0.00017 | 1.791 over (stretch) | 22.06 | 0 | 27.69 | 21 |
| x_ff_m40_3v0_high | 11 | 1.143871 | 0.5213 | 0.2101 | 0.2101 | 0.2101 | 77.3 | 96.12 | 0.00029 | 1.825 over (stretch) | 31.62 | 0 | 21.29 | 5.849 |
| x_ff_m40_3v6_low | 4 | 1.139900 | 0.7114 | 0.4008 aim | 0.4008 | 0.4008 | 61.65 | 102.8 | 0.00025 | 2.383 over (stretch) | 20.76 | 0 | 29.08 | 21.35 |
| x_ff_m40_3v6_high | 11 | 1.143764 | 0.4911 | 0.2125 | 0.2125 | 0.2125 | 77.02 | 105.4 | 0.00038 | 2.416 over (stretch) | 29.88 | 0 | 22.43 | 6.022 |
| x_ff_125_3v0_low | 4 | 1.139995 | 0.6961 | 0.3955 aim | 0.3955 | 0.3955 | 52.47 aim | 64.13 | 2e-05 | 2.097 over (stretch) | 20.92 | 0.02007 | 40.93 | 21 |
| x_ff_125_3v0_high | 11 | 1.143871 | 0.5213 | 0.2101 | 0.2101 | 0.2101 | 67.61 | 63.63 | 0.00095 | 2.129 over (stretch) | 31.36 | 0.02027 | 31.15 | 5.849 |
| x_ff_125_3v6_low | 4 | 1.139900 | 0.7114 | 0.4008 aim | 0.4008 | 0.4008 | 52.38 aim | 86.74 | 0 | 2.685 over (stretch) | 20.09 | 0.02093 | 42.14 | 21.35 |
| x_ff_125_3v6_high | 11 | 1.143764 | 0.4911 | 0.2125 | 0.2125 | 0.2125 | 67.25 | 87.79 | 0 | 2.711 over (stretch) | 30.04 | 0.02123 | 32.11 | 6.022 |

## Misses

Every binding row holds at every crossing.

## Aims

The design aims are a deviation of at most 0.30%, a phase margin of at least 55 deg and
settling within 40 us.
