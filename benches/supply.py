"""Bench supply: frequency pushing at 600 MHz, vctrl held in volts while vdd steps by 5%."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from harness import measure, ngspice, tune  # noqa: E402

STEP = 0.05              # supply step, each direction
WINDOW = 16e-9           # frequency window of the three supply runs, about 10 periods


def frequency_at(name, supply, vctrl, band):
    time, out = tune.transient(name, supply, vctrl, band, tune.SETTLE + WINDOW)
    return tune.frequency(time, out, supply)


def bench():
    nominal = ngspice.vdd()

    # The search's short runs last the whole window, so the run it ends on is the nominal run.
    band, vctrl, f_nominal = tune.Search(nominal, "supply_search", window=WINDOW).locate()
    ngspice.figure("f_mhz", f_nominal / 1e6)
    ngspice.figure("band", band)
    ngspice.figure("vctrl_v", vctrl)

    worst = 0.0
    for name, sign in (("up", 1), ("down", -1)):
        supply = nominal * (1 + sign * STEP)
        f = frequency_at(f"supply_{name}", supply, vctrl, band)
        pushing = measure.pushing(f_nominal, f, nominal, supply)
        ngspice.figure(f"f_{name}_mhz", f / 1e6)
        ngspice.figure(f"pushing_{name}_pct", pushing)
        worst = max(worst, pushing)
    ngspice.figure("pushing_pct", worst)


if __name__ == "__main__":
    ngspice.main(bench)
