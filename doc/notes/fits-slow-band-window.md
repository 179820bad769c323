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
