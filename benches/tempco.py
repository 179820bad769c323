"""Bench tempco: each band's frequency at vctrl = 0.5 vdd, at -40, 27 and 125 C."""

import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from harness import measure, ngspice  # noqa: E402

TEMPS = {"cold": -40, "room": 27, "hot": 125}
VCTRL = 0.5              # of vdd
T_PD = 0.5e-9            # pd falls here
T_OPEN = 12e-9           # the lines settle within about 5 ns of pd falling
# Six and a half periods of band 0 at ss (about 300 MHz) after T_OPEN. Against 40 ns, every
# band's change read within 0.001 points in run M's waves (extracted ring).
STOP = 34e-9
MAX_STEP = 15e-12        # at least 60 steps a period up to 1.1 GHz
MIN_EDGES = 6
R_CTRL = 10e3
R_LOGIC = 1e3


def deck(band, v):
    """One band, run at each temperature in turn with the models loaded once."""
    b0, b1 = band & 1, (band >> 1) & 1
    runs = []
    for label, temp in TEMPS.items():
        runs += [f"set temp = {temp}", f"tran {MAX_STEP} {STOP} 0 {MAX_STEP}",
                 f"wrdata tempco_b{band}_{label}.txt v(ckd)"]
    body = f"""
vdd vdd 0 {v}
vc vcs 0 {VCTRL * v}
rc vcs vctrl {R_CTRL}
vb0 b0s 0 {b0 * v}
rb0 b0s b0 {R_LOGIC}
vb1 b1s 0 {b1 * v}
rb1 b1s b1 {R_LOGIC}
vpd pds 0 pwl(0 {v} {T_PD} {v} {T_PD + 50e-12} 0)
rpd pds pd {R_LOGIC}
xvco vdd 0 vctrl b0 b1 pd ckd ckb illoc_vco
* taps loaded by the divider's clock input and the output buffer's input
xldn ckdl ckd 0 0 sg13_lv_nmos w=1u l=0.13u
xldp ckdl ckd vdd vdd sg13_lv_pmos w=1u l=0.13u
xlbn ckbl ckb 0 0 sg13_lv_nmos w=0.75u l=0.13u
xlbp ckbl ckb vdd vdd sg13_lv_pmos w=1.5u l=0.13u
.options method=trap
"""
    return body + ngspice.control("save v(ckd)", *runs)


def band_frequencies(band, v):
    """{label: Hz} of one band, from a least-squares line through ckd's rising edges."""
    ngspice.run(f"tempco_b{band}", deck(band, v))
    found = {}
    for label in TEMPS:
        data = ngspice.wrdata(ngspice.folder() / f"tempco_b{band}_{label}.txt")
        t, out = measure.waveform(data["time"], data["v(ckd)"])
        rising = measure.edges(t, out, v / 2)
        rising = rising[(rising >= T_OPEN) & (rising <= STOP)]
        if len(rising) < MIN_EDGES:
            raise measure.MeasureError(f"band {band} at {TEMPS[label]} C: {len(rising)} rising edges "
                                       f"from {T_OPEN * 1e9:.0f} ns (the ring does not oscillate)")
        found[label] = measure.frequency(rising)
    return found


def figures(bands):
    """Each band's frequency and change from 27 C, and tempco_pct, the worst change."""
    found, worst = {}, None
    for band, freqs in sorted(bands.items()):
        room = freqs["room"]
        if not room > 0:
            raise measure.MeasureError(f"band {band} has no frequency at 27 C")
        for label in TEMPS:
            found[f"f_b{band}_{label}_mhz"] = freqs[label] / 1e6
        for label in ("cold", "hot"):
            change = (freqs[label] / room - 1) * 100
            found[f"change_b{band}_{label}_pct"] = change
            worst = abs(change) if worst is None else max(worst, abs(change))
    if worst is None:
        raise measure.MeasureError("no band was measured")
    found["tempco_pct"] = worst
    return found


def bench():
    v = ngspice.vdd()
    print("tempco temperatures (C): " + ", ".join(f"{label} {temp}" for label, temp in TEMPS.items()),
          flush=True)
    with ThreadPoolExecutor(max_workers=4) as pool:
        runs = list(pool.map(lambda band: band_frequencies(band, v), range(4)))
    bands = dict(enumerate(runs))
    for name, value in figures(bands).items():
        ngspice.figure(name, value)
    (ngspice.folder() / "tempco.json").write_text(json.dumps(
        {"corner": ngspice.corner(), "vdd": v, "vctrl": VCTRL, "temps": TEMPS,
         "mhz": {str(b): {k: f / 1e6 for k, f in freqs.items()} for b, freqs in bands.items()}}))


if __name__ == "__main__":
    ngspice.main(bench)
