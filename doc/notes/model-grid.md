# Model over the five-corner grid

`make grid` runs the model bench at five crossings of process, supply and temperature, outside
CI. At each crossing the bench fits every block on transistors (the ring core extracted, the
other blocks schematic), then closes the logic in Icarus around the loop model from reset at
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

ss_hot and ff_cold are the sign-off's ss and ff corners.

## Results

Run: the command of `make grid` with five corners at a time (`signoff sim sweeps/grid.toml model
--corner tt,ss_cold,ss_hot,ff_cold,ff_hot_low -j 5`), on commit a7ed899: the redesigned ring
extracted, and the logic that measures the gain at the lock level. Every figure is from the model,
fed by transistor block fits on the extracted ring, and the lock time is from the logic in Icarus
around that model. Every figure meets its row.

| Corner | Crossing | Bandwidth (MHz) | Phase margin (deg) | Lock (us) | Kvco local / table |
|---|---|---|---|---|---|
| Row | | 1.5 to 2.5 | at least 55 | at most 30 | |
| tt | tt 1.2 V 27 C | 2.20 to 2.31 | 61.21 to 61.99 | 18.54 to 20.54 | 1.00 to 1.06 |
| ss_cold | ss 1.14 V -40 C, passives wcs | 2.18 to 2.33 | 60.67 to 61.95 | 17.58 to 20.62 | 0.98 to 1.02 |
| ss_hot | ss 1.14 V 125 C, passives wcs | 2.19 to 2.45 | 59.57 to 61.42 | 17.62 to 20.54 | 1.01 to 1.08 |
| ff_cold | ff 1.26 V -40 C, passives bcs | 1.92 to 2.31 | 60.52 to 62.10 | 20.46 to 21.48 | 0.95 to 1.04 |
| ff_hot_low | ff 1.14 V 125 C, passives bcs | 2.16 to 2.40 | 61.63 to 61.98 | 17.76 to 21.48 | 0.96 to 1.07 |

Each N, with the band, pump code k and resistor trim rt that the logic chose:

| Corner | N | Bandwidth (MHz) | Phase margin (deg) | Lock (us) | Band, k, rt | Kvco local / table |
|---|---|---|---|---|---|---|
| tt | 8 | 2.31 | 61.53 | 20.46 | 0, 1, 2 | 1.016 |
| tt | 9 | 2.21 | 61.21 | 20.46 | 0, 1, 3 | 1.063 |
| tt | 10 | 2.24 | 61.68 | 18.54 | 0, 2, 2 | 1.065 |
| tt | 11 | 2.20 | 61.99 | 20.54 | 1, 2, 1 | 1.019 |
| tt | 12 | 2.27 | 61.84 | 20.54 | 1, 3, 0 | 0.997 |
| ss_cold | 8 | 2.22 | 61.52 | 20.46 | 1, 2, 1 | 0.982 |
| ss_cold | 9 | 2.33 | 61.80 | 20.46 | 2, 3, 0 | 1.014 |
| ss_cold | 10 | 2.26 | 61.88 | 20.62 | 2, 4, 0 | 1.015 |
| ss_cold | 11 | 2.18 | 61.95 | 17.58 | 3, 4, 0 | 1.014 |
| ss_cold | 12 | 2.25 | 60.67 | 18.60 | 3, 4, 2 | 1.008 |
| ss_hot | 8 | 2.24 | 61.33 | 20.46 | 0, 2, 1 | 1.035 |
| ss_hot | 9 | 2.21 | 61.42 | 18.66 | 1, 2, 1 | 1.024 |
| ss_hot | 10 | 2.19 | 60.67 | 17.62 | 1, 2, 2 | 1.012 |
| ss_hot | 11 | 2.22 | 59.57 | 20.54 | 2, 2, 3 | 1.010 |
| ss_hot | 12 | 2.45 | 60.77 | 20.52 | 2, 4, 1 | 1.081 |
| ff_cold | 8 | 2.14 | 60.52 | 21.48 | 0, 1, 0 | 1.043 |
| ff_cold | 9 | 2.24 | 61.65 | 20.46 | 0, 1, 1 | 1.025 |
| ff_cold | 10 | 2.30 | 61.96 | 20.46 | 0, 1, 2 | 1.026 |
| ff_cold | 11 | 2.31 | 60.96 | 20.56 | 0, 2, 0 | 1.033 |
| ff_cold | 12 | 1.92 | 62.10 | 20.56 | 0, 1, 3 | 0.947 |
| ff_hot_low | 8 | 2.26 | 61.72 | 21.48 | 0, 1, 1 | 1.022 |
| ff_hot_low | 9 | 2.40 | 61.88 | 21.48 | 0, 1, 2 | 1.066 |
| ff_hot_low | 10 | 2.19 | 61.98 | 20.46 | 0, 1, 2 | 0.986 |
| ff_hot_low | 11 | 2.20 | 61.94 | 17.76 | 0, 1, 3 | 1.025 |
| ff_hot_low | 12 | 2.16 | 61.63 | 20.54 | 0, 2, 1 | 0.962 |

The narrowest margins are the bandwidth at ss_hot, N = 12 (2.45 MHz, 0.05 MHz under the top) and
ff_hot_low, N = 9 (2.40 MHz), and the phase margin at ss_hot, N = 11 (59.57 deg, 4.6 deg above the
row). The first and the last of those are the sign-off's ss corner, where the model bench gives
the same figures. At ss_cold the logic takes band 3 for N = 11 and 12, so the cold slow ring has
no band above it.

The run took 6.5 minutes, each corner 6.3 to 6.5 minutes on its own core, with the machine
otherwise running the osc bench at three corners.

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
