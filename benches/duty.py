"""Bench duty: the output's duty cycle at 600 MHz into 200 fF, one mismatch sample a run."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from harness import measure, ngspice, tune  # noqa: E402

# Whole output periods measured. At ff the duty wanders by up to 0.026 points from one 50-period
# half of a 100-period run to the other, and 20 periods read within 0.017 of 100 in each sample
# (run K, extracted ring).
CYCLES = 20
SLIP = 0.005             # largest frequency error of the long run against the target
STEP = 20e-12            # largest step of the long run, 83 a period


def bench():
    supply = ngspice.vdd()
    search = tune.Search(supply, "duty_search")
    band, vctrl, _ = search.locate()

    # The first rising edge may come a period after SETTLE, and the ring may run up to SLIP slow.
    stop = tune.SETTLE + (CYCLES + 1.25) / (tune.TARGET * (1 - SLIP))
    time, out = tune.transient("duty", supply, vctrl, band, stop, STEP)
    f = tune.frequency(time, out, supply)
    if abs(f / tune.TARGET - 1) > SLIP:
        raise ngspice.SimulationFailed(f"the long run reached {f / 1e6:.2f} MHz at the vctrl that the search found")
    time, out = measure.first_periods(time, out, supply / 2, CYCLES, start=tune.SETTLE)
    ngspice.figure("f_mhz", tune.frequency(time, out, supply) / 1e6)
    ngspice.figure("band", band)
    ngspice.figure("vctrl_v", vctrl)
    ngspice.figure("search_runs", search.runs)
    ngspice.figure("duty_pct", measure.duty(time, out, supply / 2, cycles=CYCLES))


if __name__ == "__main__":
    ngspice.main(bench)
