# Block fits: the slowest band had too few edges at ss

**Failure.** The model bench at ss stopped in its tuning fit: "band 0 at 0.2 vdd: 2 edges in the
window", and after a longer window below 0.3 vdd, the same at 0.3 vdd (`make cases`, then
`signoff sim signoff/illoc.toml model --corner ss`).

**Cause.** Each vctrl point was read from the rising edges of ckd in a 10 ns window, and the fit
needs three. Band 0 at ss runs at 218 MHz at 0.2 vdd and 251 MHz at 0.3 vdd (the fit's own
waveform), so a 10 ns window can hold only two edges. At tt and ff the slowest point is fast
enough, which is why the fits had passed there.

**Fix.** The points below 0.45 vdd are held for 15 ns, which keeps three edges down to 135 MHz.
The fit takes about a fifth longer. The model bench then met its rows at ss: bandwidth 2.14 to
2.34 MHz, phase margin 59.6 to 62.0 deg, lock 19.6 to 20.8 us (the same run, on the cells of commit e261131; the model fed by
schematic fits).

## Again at ss, 1.14 V, -40 C

**Failure.** The first grid run (`signoff sim sweeps/grid.toml model` on the benches and cells of
commit 8aa3693) stopped in the same fit at ss_cold with "band 0 at 0.2 vdd: 2 edges in the
window". The other four corners ran.

**Cause.** The 15 ns window was sized as if two periods held three edges. A window holds three
rising edges for certain only when it spans three whole periods, so 15 ns is safe down to 200 MHz,
not the 135 MHz of the first fix, and 10 ns down to 300 MHz. Band 0 at ss_cold runs at 168 MHz at 0.2 vdd and 249 MHz
at 0.45 vdd (that run's waveform), so most of its points held two or three edges depending on the
phase at which the window opened.

**Fix.** The windows are 22 ns below 0.45 vdd and 15 ns above, three whole periods down to 136 and
200 MHz (commit b10f0c6). The tuning transient grows from 181 to 256 ns. At tt the model's figures
moved a little with the new windows, the bandwidth at N = 8 from 2.10 to 2.12 MHz and the local
Kvco there from 461.8 to 466.3 MHz/V (the grid runs before and after, in the note "Model over the
five-corner grid").
The parameter sets in tests/cases were made with the old windows and have not been regenerated.

## Windows sized by band

The fixed windows read most points over far more than three periods, and every point's first edges
came while the bias lines were still settling from the vctrl step. Each point is now read over
three periods of that band's slowest frequency there, taken from the committed ss_cold set less
10%, after 4 ns of settling (doc/notes/ci-cost.md). A point below that floor fails on its edge count.
