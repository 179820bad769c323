# Model over the thirteen-crossing grid

`make grid` runs the model bench at thirteen crossings of process, supply and temperature,
outside CI: tt, ss and ff, each at 1.14 and 1.26 V and -40 and 125 C, and tt at 1.2 V and 27 C.
At each crossing the bench fits every block on transistors (the ring core extracted, the other
blocks schematic), then closes the logic in Icarus around the loop model from reset at
N = 8 to 12. The bandwidth and phase margin are the model's small-signal figures at the codes
that the logic left, and the lock time is the logic's own, from reset. The configuration is
`sweeps/grid.toml`, and `tools/grid_table.py` gathers the figures into `build/grid/table.md`. The
table script fails when a corner's run failed or left out a figure, and exits 3 when a figure
misses its row. The rows' limits are read from `signoff/illoc.limits.toml`.

| Corner | Devices | vdd | Temperature | Passives |
|---|---|---|---|---|
| tt | tt | 1.2 V | 27 C | typical |
| ss_cold | ss | 1.14 V | -40 C | wcs |
| ss_hot | ss | 1.14 V | 125 C | wcs |
| ff_cold | ff | 1.26 V | -40 C | bcs |
| ff_hot_low | ff | 1.14 V | 125 C | bcs |
| tt_cold_low | tt | 1.14 V | -40 C | typical |
| tt_hot_low | tt | 1.14 V | 125 C | typical |
| tt_cold_high | tt | 1.26 V | -40 C | typical |
| tt_hot_high | tt | 1.26 V | 125 C | typical |
| ss_cold_high | ss | 1.26 V | -40 C | wcs |
| ss_hot_high | ss | 1.26 V | 125 C | wcs |
| ff_hot | ff | 1.26 V | 125 C | bcs |
| ff_cold_low | ff | 1.14 V | -40 C | bcs |

ss_hot and ff_cold are the sign-off's ss and ff corners.

## Results

Run: `make grid` on commit 0952d65, with the pump's local drivers and the top's wire estimates on
the PFD's outputs in the block fits (doc/notes/pfd-wire-load.md), the extracted ring and the
temperature-compensated ring bias. Every figure is from the model, fed by transistor block fits,
and the lock time is from the logic in Icarus around that model. Every figure meets its row. The
tables are `tools/grid_table.py`'s output, build/grid/table.md.

| Corner | Crossing | Bandwidth (MHz) | Phase margin (deg) | Lock (us) | Kvco local / table |
|---|---|---|---|---|---|
| Row | | 1.5 to 2.5 | at least 55 | at most 30 | |
| tt | tt 1.2 V 27 C | 1.97 to 2.15 | 61.40 to 62.08 | 17.70 to 21.70 | 1.00 to 1.12 |
| ss_cold | ss 1.14 V -40 C, passives wcs | 1.90 to 2.18 | 60.38 to 62.08 | 17.74 to 20.54 | 1.00 to 1.12 |
| ss_hot | ss 1.14 V 125 C, passives wcs | 1.90 to 2.06 | 61.47 to 62.07 | 17.64 to 20.46 | 0.95 to 1.07 |
| ff_cold | ff 1.26 V -40 C, passives bcs | 1.75 to 2.20 | 60.03 to 62.01 | 17.62 to 20.56 | 0.99 to 1.12 |
| ff_hot_low | ff 1.14 V 125 C, passives bcs | 1.89 to 2.26 | 60.43 to 61.74 | 17.64 to 20.46 | 1.02 to 1.14 |
| tt_cold_low | tt 1.14 V -40 C | 1.84 to 2.10 | 61.57 to 62.09 | 17.52 to 20.54 | 1.02 to 1.09 |
| tt_hot_low | tt 1.14 V 125 C | 2.04 to 2.39 | 61.77 to 62.06 | 17.62 to 20.52 | 1.01 to 1.16 |
| tt_cold_high | tt 1.26 V -40 C | 1.94 to 2.04 | 61.57 to 62.13 | 17.92 to 20.54 | 1.01 to 1.05 |
| tt_hot_high | tt 1.26 V 125 C | 1.90 to 2.00 | 61.67 to 62.14 | 17.52 to 20.54 | 1.01 to 1.06 |
| ss_cold_high | ss 1.26 V -40 C, passives wcs | 1.81 to 1.91 | 61.22 to 62.18 | 17.52 to 20.54 | 1.00 to 1.06 |
| ss_hot_high | ss 1.26 V 125 C, passives wcs | 1.84 to 2.24 | 61.44 to 62.13 | 18.06 to 20.66 | 0.99 to 1.14 |
| ff_hot | ff 1.26 V 125 C, passives bcs | 1.80 to 2.17 | 60.28 to 62.08 | 17.72 to 20.46 | 0.99 to 1.04 |
| ff_cold_low | ff 1.14 V -40 C, passives bcs | 1.76 to 2.09 | 59.49 to 61.62 | 17.70 to 20.46 | 0.96 to 1.03 |

Each N, with the band, pump code k and resistor trim rt that the logic chose:

| Corner | N | Bandwidth (MHz) | Phase margin (deg) | Lock (us) | Band, k, rt | Kvco local / table |
|---|---|---|---|---|---|---|
| tt | 8 | 2.10 | 62.05 | 17.70 | 0, 1, 1 | 1.032 |
| tt | 9 | 1.97 | 62.08 | 20.46 | 0, 1, 2 | 1.013 |
| tt | 10 | 2.15 | 61.40 | 21.70 | 0, 2, 3 | 1.123 |
| tt | 11 | 1.99 | 61.56 | 20.46 | 1, 2, 0 | 0.998 |
| tt | 12 | 2.04 | 62.06 | 17.74 | 1, 2, 1 | 1.001 |
| ss_cold | 8 | 2.10 | 60.38 | 17.74 | 1, 1, 3 | 1.115 |
| ss_cold | 9 | 2.04 | 61.90 | 17.76 | 1, 2, 1 | 1.016 |
| ss_cold | 10 | 2.18 | 61.97 | 17.78 | 2, 3, 0 | 1.057 |
| ss_cold | 11 | 1.99 | 62.05 | 20.54 | 3, 3, 0 | 1.010 |
| ss_cold | 12 | 1.90 | 62.08 | 20.52 | 3, 3, 1 | 1.004 |
| ss_hot | 8 | 1.94 | 61.49 | 19.00 | 1, 1, 2 | 1.025 |
| ss_hot | 9 | 1.90 | 62.07 | 20.46 | 1, 2, 0 | 0.955 |
| ss_hot | 10 | 2.04 | 62.04 | 20.46 | 1, 3, 0 | 1.025 |
| ss_hot | 11 | 1.94 | 61.47 | 17.80 | 2, 2, 2 | 1.018 |
| ss_hot | 12 | 2.06 | 61.77 | 17.64 | 3, 3, 1 | 1.066 |
| ff_cold | 8 | 1.75 | 61.99 | 19.38 | 0, 0, 3 | 1.019 |
| ff_cold | 9 | 2.20 | 60.69 | 20.46 | 0, 1, 0 | 0.994 |
| ff_cold | 10 | 2.00 | 60.03 | 17.72 | 0, 1, 0 | 1.044 |
| ff_cold | 11 | 2.03 | 61.33 | 20.56 | 0, 1, 1 | 1.029 |
| ff_cold | 12 | 2.18 | 62.01 | 17.62 | 0, 1, 3 | 1.117 |
| ff_hot_low | 8 | 2.05 | 60.43 | 17.64 | 0, 1, 0 | 1.025 |
| ff_hot_low | 9 | 2.13 | 61.60 | 20.46 | 0, 1, 1 | 1.026 |
| ff_hot_low | 10 | 1.89 | 61.09 | 20.46 | 0, 1, 1 | 1.023 |
| ff_hot_low | 11 | 2.26 | 61.74 | 17.78 | 0, 2, 1 | 1.142 |
| ff_hot_low | 12 | 2.08 | 60.55 | 18.64 | 1, 2, 0 | 1.022 |
| tt_cold_low | 8 | 1.84 | 61.92 | 17.66 | 0, 1, 1 | 1.019 |
| tt_cold_low | 9 | 2.03 | 62.04 | 17.62 | 0, 2, 1 | 1.047 |
| tt_cold_low | 10 | 2.03 | 61.57 | 17.52 | 1, 2, 0 | 1.061 |
| tt_cold_low | 11 | 2.10 | 62.03 | 17.74 | 1, 2, 1 | 1.039 |
| tt_cold_low | 12 | 1.96 | 62.09 | 20.54 | 1, 2, 2 | 1.090 |
| tt_hot_low | 8 | 2.04 | 62.06 | 17.70 | 0, 1, 1 | 1.045 |
| tt_hot_low | 9 | 2.39 | 61.77 | 17.62 | 0, 2, 1 | 1.157 |
| tt_hot_low | 10 | 2.13 | 61.81 | 18.78 | 1, 2, 0 | 1.008 |
| tt_hot_low | 11 | 2.22 | 61.96 | 20.46 | 1, 2, 1 | 1.036 |
| tt_hot_low | 12 | 2.19 | 61.85 | 20.52 | 1, 3, 0 | 1.039 |
| tt_cold_high | 8 | 2.04 | 61.62 | 17.92 | 0, 1, 0 | 1.039 |
| tt_cold_high | 9 | 2.02 | 62.05 | 20.46 | 0, 1, 1 | 1.051 |
| tt_cold_high | 10 | 1.99 | 61.82 | 18.54 | 0, 1, 3 | 1.028 |
| tt_cold_high | 11 | 1.94 | 62.13 | 18.74 | 1, 1, 2 | 1.017 |
| tt_cold_high | 12 | 2.02 | 61.57 | 20.54 | 1, 2, 0 | 1.005 |
| tt_hot_high | 8 | 2.00 | 61.67 | 17.84 | 0, 1, 0 | 1.023 |
| tt_hot_high | 9 | 1.99 | 62.08 | 20.46 | 0, 1, 1 | 1.027 |
| tt_hot_high | 10 | 1.98 | 61.75 | 18.54 | 0, 1, 3 | 1.062 |
| tt_hot_high | 11 | 1.90 | 62.14 | 17.52 | 1, 1, 2 | 1.007 |
| tt_hot_high | 12 | 1.94 | 61.83 | 20.54 | 1, 1, 3 | 1.020 |
| ss_cold_high | 8 | 1.91 | 62.05 | 17.76 | 0, 2, 0 | 1.057 |
| ss_cold_high | 9 | 1.84 | 61.89 | 18.94 | 1, 1, 2 | 1.060 |
| ss_cold_high | 10 | 1.88 | 61.22 | 20.46 | 1, 1, 3 | 1.047 |
| ss_cold_high | 11 | 1.85 | 62.15 | 17.52 | 1, 2, 1 | 0.997 |
| ss_cold_high | 12 | 1.81 | 62.18 | 20.54 | 2, 2, 1 | 1.018 |
| ss_hot_high | 8 | 2.24 | 61.89 | 18.06 | 0, 2, 0 | 1.144 |
| ss_hot_high | 9 | 1.96 | 61.44 | 18.68 | 1, 1, 2 | 1.025 |
| ss_hot_high | 10 | 1.97 | 62.09 | 20.46 | 1, 2, 0 | 0.991 |
| ss_hot_high | 11 | 1.95 | 61.98 | 20.66 | 1, 2, 1 | 1.016 |
| ss_hot_high | 12 | 1.84 | 62.13 | 20.54 | 2, 2, 1 | 0.997 |
| ff_hot | 8 | 2.17 | 60.80 | 17.72 | 0, 1, 0 | 1.035 |
| ff_hot | 9 | 2.00 | 60.28 | 20.46 | 0, 1, 0 | 1.018 |
| ff_hot | 10 | 2.09 | 61.55 | 17.86 | 0, 1, 1 | 1.028 |
| ff_hot | 11 | 1.85 | 60.98 | 20.46 | 0, 1, 1 | 1.010 |
| ff_hot | 12 | 1.80 | 62.08 | 19.14 | 0, 1, 3 | 0.994 |
| ff_cold_low | 8 | 2.09 | 60.36 | 17.70 | 0, 1, 0 | 1.015 |
| ff_cold_low | 9 | 1.88 | 59.49 | 20.46 | 0, 1, 0 | 1.001 |
| ff_cold_low | 10 | 1.89 | 60.97 | 17.84 | 0, 1, 1 | 1.029 |
| ff_cold_low | 11 | 1.76 | 61.48 | 20.46 | 0, 1, 2 | 0.959 |
| ff_cold_low | 12 | 1.82 | 61.62 | 18.94 | 1, 1, 2 | 1.011 |

The narrowest margins are the bandwidth at ff_cold (the sign-off's ff corner), N = 8 (1.75 MHz,
0.25 MHz above the floor), and at tt_hot_low, N = 9 (2.39 MHz, 0.11 MHz under the top), and the
phase margin at ff_cold_low, N = 9 (59.49 deg, 4.5 deg above the row). The run took about 16
minutes at two corners at a time, beside other benches.

The run on commit a7ed899, the redesigned ring before the temperature compensation and the pump's
local drivers, at the first five crossings (`-j 5`), met every row too:

| Corner | Crossing | Bandwidth (MHz) | Phase margin (deg) | Lock (us) | Kvco local / table |
|---|---|---|---|---|---|
| Row | | 1.5 to 2.5 | at least 55 | at most 30 | |
| tt | tt 1.2 V 27 C | 2.20 to 2.31 | 61.21 to 61.99 | 18.54 to 20.54 | 1.00 to 1.06 |
| ss_cold | ss 1.14 V -40 C, passives wcs | 2.18 to 2.33 | 60.67 to 61.95 | 17.58 to 20.62 | 0.98 to 1.02 |
| ss_hot | ss 1.14 V 125 C, passives wcs | 2.19 to 2.45 | 59.57 to 61.42 | 17.62 to 20.54 | 1.01 to 1.08 |
| ff_cold | ff 1.26 V -40 C, passives bcs | 1.92 to 2.31 | 60.52 to 62.10 | 20.46 to 21.48 | 0.95 to 1.04 |
| ff_hot_low | ff 1.14 V 125 C, passives bcs | 2.16 to 2.40 | 61.63 to 61.98 | 17.76 to 21.48 | 0.96 to 1.07 |

The run before, on the first ring (commit b10f0c6, two corners at a time), met every row too:

| Corner | Bandwidth (MHz) | Phase margin (deg) | Lock (us) | Kvco local / table |
|---|---|---|---|---|
| Row | 1.5 to 2.5 | at least 55 | at most 30 | |
| tt | 2.08 to 2.30 | 61.56 to 61.89 | 19.56 to 20.66 | 1.00 to 1.06 |
| ss_cold | 2.09 to 2.36 | 59.23 to 61.78 | 19.56 to 19.68 | 0.97 to 1.05 |
| ss_hot | 2.19 to 2.35 | 59.46 to 61.91 | 19.56 to 20.56 | 1.00 to 1.07 |
| ff_cold | 1.93 to 2.43 | 60.66 to 62.11 | 19.56 to 20.56 | 0.97 to 1.07 |
| ff_hot_low | 1.98 to 2.35 | 60.97 to 62.09 | 19.56 to 20.56 | 0.94 to 1.04 |

## The first run failed at ss_cold

The first grid run (`signoff sim sweeps/grid.toml model` on the benches and cells of commit
8aa3693) stopped in the tuning fit at ss_cold with "band 0 at 0.2 vdd: 2 edges in the window", so
the table script refused the grid. The fit's windows were too short for the cold slow ring. The
note "Block fits: the slowest band had too few edges at ss" gives the cause and the fix, which is
in commit b10f0c6. The other four corners of that run met every row:

| Corner | Bandwidth (MHz) | Phase margin (deg) | Lock (us) | Kvco local / table |
|---|---|---|---|---|
| tt | 2.07 to 2.29 | 61.59 to 61.92 | 19.56 to 20.66 | 0.99 to 1.06 |
| ss_hot | 2.18 to 2.36 | 59.44 to 61.92 | 19.56 to 20.56 | 0.97 to 1.12 |
| ff_cold | 1.94 to 2.43 | 60.66 to 62.11 | 19.56 to 20.56 | 0.97 to 1.06 |
| ff_hot_low | 2.05 to 2.35 | 60.97 to 62.07 | 19.56 to 20.78 | 0.93 to 1.03 |

It took 10.6 minutes and 20.0 minutes of CPU.

## What the grid does not cover

Each crossing is calibrated at its own temperature and supply. A loop calibrated hot and then
cooled, or the reverse, is not run here. Neither the transistor loop nor the jitter estimate runs
at the crossings.
