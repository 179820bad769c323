"""Bench duty: the output's duty cycle at 600 MHz into 200 fF, one mismatch sample a run."""

import measure
import ngspice
import tune

CYCLES = 100             # whole output periods measured
MARGIN = 1.1             # run length over the periods needed, for a ring slower than the search found


def bench():
    supply = ngspice.vdd()
    search = tune.Search(supply, "duty_search")
    band, vctrl, _ = search.locate()

    stop = tune.SETTLE + MARGIN * (CYCLES + 1) / tune.TARGET
    time, out = tune.transient("duty", supply, vctrl, band, stop)
    keep = time >= tune.SETTLE
    time, out = time[keep], out[keep]
    f = tune.frequency(time, out, supply)
    if abs(f / tune.TARGET - 1) > 0.005:
        raise ngspice.SimulationFailed(f"the long run reached {f / 1e6:.2f} MHz at the vctrl that the search found")
    ngspice.figure("f_mhz", f / 1e6)
    ngspice.figure("band", band)
    ngspice.figure("vctrl_v", vctrl)
    ngspice.figure("search_runs", search.runs)
    ngspice.figure("duty_pct", measure.duty(time, out, supply / 2, cycles=CYCLES))


if __name__ == "__main__":
    ngspice.main(bench)
