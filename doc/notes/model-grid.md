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

Run: `make grid` on commit b10f0c6, two corners at a time, pinned to two cores. Every figure is
from the model, fed by transistor block fits on the extracted ring, and the lock time is from the logic
in Icarus around that model. Every figure meets its row.

| Corner | Bandwidth (MHz) | Phase margin (deg) | Lock (us) | Kvco local / table |
|---|---|---|---|---|
| Row | 1.5 to 2.5 | at least 55 | at most 30 | |
| tt | 2.08 to 2.30 | 61.56 to 61.89 | 19.56 to 20.66 | 1.00 to 1.06 |
| ss_cold | 2.09 to 2.36 | 59.23 to 61.78 | 19.56 to 19.68 | 0.97 to 1.05 |
| ss_hot | 2.19 to 2.35 | 59.46 to 61.91 | 19.56 to 20.56 | 1.00 to 1.07 |
| ff_cold | 1.93 to 2.43 | 60.66 to 62.11 | 19.56 to 20.56 | 0.97 to 1.07 |
| ff_hot_low | 1.98 to 2.35 | 60.97 to 62.09 | 19.56 to 20.56 | 0.94 to 1.04 |

Each N, with the band, pump code k and resistor trim rt that the logic chose:

| Corner | N | Bandwidth (MHz) | Phase margin (deg) | Lock (us) | Band, k, rt | Kvco local / table |
|---|---|---|---|---|---|---|
| tt | 8 | 2.12 | 61.89 | 19.56 | 0, 1, 2 | 1.017 |
| tt | 9 | 2.08 | 61.56 | 19.56 | 0, 1, 3 | 1.000 |
| tt | 10 | 2.29 | 61.84 | 20.66 | 0, 3, 0 | 1.060 |
| tt | 11 | 2.30 | 61.85 | 19.62 | 1, 3, 0 | 1.034 |
| tt | 12 | 2.12 | 61.89 | 19.62 | 1, 2, 2 | 1.040 |
| ss_cold | 8 | 2.25 | 61.47 | 19.56 | 1, 2, 1 | 1.051 |
| ss_cold | 9 | 2.36 | 59.23 | 19.56 | 2, 2, 3 | 1.029 |
| ss_cold | 10 | 2.26 | 61.44 | 19.64 | 2, 3, 1 | 1.021 |
| ss_cold | 11 | 2.20 | 60.85 | 19.68 | 3, 3, 2 | 1.050 |
| ss_cold | 12 | 2.09 | 61.78 | 19.56 | 3, 4, 1 | 0.970 |
| ss_hot | 8 | 2.35 | 60.09 | 20.56 | 0, 2, 2 | 1.072 |
| ss_hot | 9 | 2.28 | 61.79 | 19.56 | 1, 3, 0 | 1.003 |
| ss_hot | 10 | 2.24 | 59.46 | 19.64 | 1, 2, 3 | 1.010 |
| ss_hot | 11 | 2.19 | 61.91 | 19.66 | 2, 4, 0 | 0.999 |
| ss_hot | 12 | 2.27 | 61.28 | 19.66 | 2, 4, 1 | 1.000 |
| ff_cold | 8 | 2.43 | 61.89 | 20.56 | 0, 1, 2 | 1.067 |
| ff_cold | 9 | 2.29 | 61.97 | 19.72 | 0, 1, 2 | 1.004 |
| ff_cold | 10 | 2.11 | 61.96 | 19.56 | 0, 1, 2 | 1.030 |
| ff_cold | 11 | 2.19 | 60.66 | 19.62 | 0, 2, 0 | 0.993 |
| ff_cold | 12 | 1.93 | 62.11 | 19.62 | 0, 1, 3 | 0.973 |
| ff_hot_low | 8 | 1.98 | 62.09 | 20.56 | 0, 1, 3 | 0.943 |
| ff_hot_low | 9 | 2.25 | 60.97 | 19.74 | 0, 2, 0 | 0.940 |
| ff_hot_low | 10 | 2.21 | 61.93 | 19.56 | 0, 1, 3 | 1.036 |
| ff_hot_low | 11 | 2.35 | 61.78 | 19.62 | 0, 2, 1 | 1.018 |
| ff_hot_low | 12 | 2.11 | 61.55 | 19.62 | 0, 2, 1 | 0.995 |

The narrowest margins are the phase margin at ss_cold, N = 9 (59.23 deg, 4.2 deg above the row)
and the bandwidth at ff_cold, N = 8 (2.43 MHz, 0.07 MHz under the top) and N = 12 (1.93 MHz). At
ss_cold the logic takes band 3 for N = 11 and 12, so the cold slow ring has no band above it.

The run took 27.0 minutes and 30.0 minutes of CPU, with the machine shared by other work. Each
corner took 6.8 to 11.7 minutes.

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
