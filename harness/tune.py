"""The ring and output buffer at a target frequency: calibration's band and a search on vctrl."""

import sys

import numpy as np

from harness import measure, ngspice

TARGET = 600e6           # Hz
TOLERANCE = 0.003        # the search stops within 0.3%, so that the long run lands within 0.5%
WINDOW = (0.25, 0.75)    # control window, vctrl / vdd
MIDDLE = 0.5             # calibration's band search point, vctrl / vdd
KVCO_GUESS = 500e6       # Hz/V, the second point's step only
MAX_RUNS = 8             # search runs a band
T_PD = 0.5e-9            # pd falls here
T_EDGE = 50e-12          # edge time of pd and the band bits
SETTLE = 8e-9            # edges before this are start-up
SHORT = 8e-9             # window of a search run, about 5 periods at 600 MHz
SCAN = 7.5e-9            # window of each band in the scan
BAND_SETTLE = 2e-9       # after a band step in the scan
MAX_STEP = 15e-12        # 111 steps a period at 600 MHz
SCAN_STEP = 25e-12       # 50 steps a period up to 800 MHz
R_CTRL = 10e3            # source resistance of vctrl
R_LOGIC = 1e3            # source resistance of each 0/vdd control
C_OUT = 200e-15          # output load


def bits(steps, bit, supply):
    """PWL text of one band bit for steps [(time, band), ...]."""
    points = []
    for time, band in steps:
        level = ((band >> bit) & 1) * supply
        if points:
            points += [(time, points[-1][1]), (time + T_EDGE, level)]
        else:
            points.append((0.0, level))
    return " ".join(f"{t:.6g} {u:.6g}" for t, u in points)


# The ring's first edge comes about 3 ns after pd falls, and the gate's retimer may pass out's
# first edge only after in's second falling edge: about 6.5 ns at 600 MHz, hence SETTLE.


def deck(supply, vctrl, steps, stop, name, pd=None, oe=None, probes=("v(out)",), step=MAX_STEP):
    """One transient of the ring and buffer, band by steps [(time, band), ...]; probes go to NAME.txt.

    pd and oe are PWL texts; by default pd falls at T_PD and oe is held open.

    Every run of a sample has this deck with only the sources' values changed. The header's
    .option seed fixes ngspice's random draws, and the kit's agauss draws them device by device in
    the deck's order, so each run sees the same mismatch.
    """
    body = f"""
vsup vdd 0 {supply:.6g}
vgnd vss 0 0
vctl vctls 0 {vctrl:.6g}
rctl vctls vctrl {R_CTRL}
vb0 b0s 0 pwl({bits(steps, 0, supply)})
rb0 b0s b0 {R_LOGIC}
vb1 b1s 0 pwl({bits(steps, 1, supply)})
rb1 b1s b1 {R_LOGIC}
vpd pds 0 pwl({pd or f"0 {supply:.6g} {T_PD} {supply:.6g} {T_PD + T_EDGE} 0"})
rpd pds pd {R_LOGIC}
voe oes 0 pwl({oe or f"0 {supply:.6g}"})
roe oes oe {R_LOGIC}
xvco vdd vss vctrl b0 b1 pd ckd ckb illoc_vco
xobuf vdd vss ckb oe pd out illoc_obuf
cout out vss {C_OUT}
* ckd's load: the divider's clock gate (NAND2, 1 um each, other input high) and its 2u/4u inverter
xdna ckdn ckd dm vss sg13_lv_nmos w=1u l=0.13u
xdnb dm vdd vss vss sg13_lv_nmos w=1u l=0.13u
xdpa ckdn ckd vdd vdd sg13_lv_pmos w=1u l=0.13u
xdpb ckdn vdd vdd vdd sg13_lv_pmos w=1u l=0.13u
xdin ckdi ckdn vss vss sg13_lv_nmos w=2u l=0.13u
xdip ckdi ckdn vdd vdd sg13_lv_pmos w=4u l=0.13u
.options method=trap
"""
    return body + ngspice.control(f"save {' '.join(probes)}", f"tran {step} {stop:.6g} 0 {step}",
                                  f"wrdata {name}.txt {' '.join(probes)}")


def transient(name, supply, vctrl, steps, stop, step=MAX_STEP):
    """Run one deck; return time and v(out)."""
    if isinstance(steps, int):
        steps = [(0.0, steps)]
    ngspice.run(name, deck(supply, vctrl, steps, stop, name, step=step))
    wave = ngspice.wrdata(ngspice.folder() / f"{name}.txt")
    return wave["time"], wave["v(out)"]


def frequency(time, out, supply, start=SETTLE, stop=np.inf):
    """Frequency of out's rising edges between start and stop."""
    rising = measure.edges(time, out, supply / 2)
    rising = rising[(rising >= start) & (rising <= stop)]
    if len(rising) < 3:
        raise ngspice.SimulationFailed(f"{len(rising)} rising edges from {start * 1e9:.1f} to "
                                       f"{min(stop, time[-1]) * 1e9:.1f} ns: the ring does not oscillate")
    return measure.frequency(rising)


class Search:
    """The runs of one sample at one supply: calibration's band, then vctrl for the target."""

    def __init__(self, supply, prefix, window=SHORT):
        self.supply = supply
        self.prefix = prefix
        self.window = window
        self.runs = 0
        self.middle = []

    def run(self, vctrl, steps, stop, step=MAX_STEP):
        self.runs += 1
        return transient(f"{self.prefix}_{self.runs:02d}", self.supply, vctrl, steps, stop, step)

    def scan(self):
        """Each band's frequency at vctrl = 0.5 vdd, the four bands stepped in one run.

        The scan runs at the coarser SCAN_STEP because it only picks the band and the secant's
        first point, and every frequency the search accepts comes from a short run at MAX_STEP.
        """
        starts = [0.0] + [SETTLE + SCAN + k * (BAND_SETTLE + SCAN) for k in range(3)]
        windows = [(SETTLE, SETTLE + SCAN)] + [(t + BAND_SETTLE, t + BAND_SETTLE + SCAN) for t in starts[1:]]
        time, out = self.run(MIDDLE * self.supply, list(zip(starts, range(4))), windows[-1][1], SCAN_STEP)
        rising = measure.edges(time, out, self.supply / 2)
        self.middle = []
        for start, stop in windows:
            here = rising[(rising >= start) & (rising <= stop)]
            # Fewer than three edges in SCAN bound the band below 3 / SCAN. An extracted ring's
            # slowest band can be there, and the band can't be calibration's choice then.
            self.middle.append(measure.frequency(here) if len(here) >= 3 else None)
        return self.middle

    def short(self, band, vctrl):
        time, out = self.run(vctrl, band, SETTLE + self.window)
        return frequency(time, out, self.supply)

    def band(self):
        """Calibration's band: frequency at vctrl = 0.5 vdd nearest the target."""
        errors = [np.inf if f is None else abs(f - TARGET) for f in self.scan()]
        print("scan at 0.5 vdd: " + ", ".join("too slow" if f is None else f"{f / 1e6:.1f} MHz"
                                              for f in self.middle), file=sys.stderr)
        band = int(np.argmin(errors))
        if errors[band] >= TARGET - 3 / SCAN:
            raise ngspice.SimulationFailed("no band runs near the target at 0.5 vdd: " + ", ".join(
                "too slow" if f is None else f"{f / 1e6:.0f} MHz" for f in self.middle))
        return band

    def vctrl(self, band):
        """vctrl for the target in this band, by secant steps kept inside the window.

        The scan's frequency at 0.5 vdd is the first point. As in calibration, a target beyond the
        window moves to the adjacent band on its side. Returns (band, vctrl, frequency).
        """
        low, high = WINDOW[0] * self.supply, WINDOW[1] * self.supply
        tried = set()
        while 0 <= band <= 3 and band not in tried:
            tried.add(band)
            v0, f0 = MIDDLE * self.supply, self.middle[band]
            if f0 is None:
                f0 = self.short(band, v0)
            v1 = float(np.clip(v0 + (TARGET - f0) / KVCO_GUESS, low, high))
            for _ in range(MAX_RUNS):
                f1 = self.short(band, v1)
                if abs(f1 / TARGET - 1) <= TOLERANCE:
                    return band, v1, f1
                if v1 in (low, high) and (f1 < TARGET) == (v1 == high):
                    break
                if f1 == f0:
                    raise ngspice.SimulationFailed(f"band {band}: one frequency at {v0:.4f} and {v1:.4f} V")
                v0, f0, v1 = v1, f1, float(np.clip(v1 + (TARGET - f1) * (v1 - v0) / (f1 - f0), low, high))
            else:
                raise ngspice.SimulationFailed(f"band {band}: no vctrl within {TOLERANCE:.1%} of the "
                                               f"target in {MAX_RUNS} runs (last {f1 / 1e6:.2f} MHz)")
            band += 1 if f1 < TARGET else -1
        raise ngspice.SimulationFailed(f"no band holds {TARGET / 1e6:.0f} MHz over the control window")

    def locate(self):
        return self.vctrl(self.band())
