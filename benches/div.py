"""Bench div: the divider's moduli, clocked by the ring at the top of its highest band."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from harness import measure, ngspice  # noqa: E402

# fb periods counted after start-up. The divider reloads its count at each fb edge, so every period
# after the first repeats the same count (the swallow decode fault gave the same wrong count in all
# seven of its periods at each corner).
MIN_PERIODS = 3
SKIP_PERIODS = 1         # fb periods after power-down release that are not counted
STEPS_PER_CK = 60        # time steps a ck period (house rule: at least 50)
T_RING_ON = 0.2e-9       # the ring's pd falls here
T_DIV_ON = 5.0e-9        # the divider's pd falls here, with the ring running
PRE_STOP = 20e-9         # length of the frequency run
PRE_SETTLE = 5e-9        # its edges before this are start-up, not counted
PRE_STEP = 15e-12        # its time step: 51 steps a period up to 1.3 GHz
R_CTRL = 10e3            # source resistance of vctrl (ohm)
R_LOGIC = 1e3            # source resistance of every 0/vdd control (ohm)
T_EDGE = 50e-12          # edge time of the control sources


def circuit(s, pd_div_fall):
    """The ring and the divider with their loads; S = s; pd of the divider falls at pd_div_fall."""
    v = ngspice.vdd()
    bits = [(s >> k) & 1 for k in range(3)]
    ring_on, ring_edge = T_RING_ON, T_RING_ON + T_EDGE
    div_on, div_edge = pd_div_fall, pd_div_fall + T_EDGE
    return f"""
vsup vdd 0 {v}
vgnd vss 0 0
* vctrl at the top of the control window, 0.75 vdd, through a resistor
vctl vctls 0 {0.75 * v}
rctl vctls vctrl {R_CTRL}
* band 3 (b1 b0 = 1 1), from the logic through its source resistance
vb0 b0s 0 {v}
rb0 b0s b0 {R_LOGIC}
vb1 b1s 0 {v}
rb1 b1s b1 {R_LOGIC}
* the ring leaves power-down first, then the divider
vpdv pdvs 0 pwl(0 {v} {ring_on} {v} {ring_edge} 0)
rpdv pdvs pdv {R_LOGIC}
vpdd pdds 0 pwl(0 {v} {div_on} {v} {div_edge} 0)
rpdd pdds pdd {R_LOGIC}
* S = {s} (s2 s1 s0 = {bits[2]} {bits[1]} {bits[0]})
vs0 s0s 0 {bits[0] * v}
rs0 s0s s0 {R_LOGIC}
vs1 s1s 0 {bits[1] * v}
rs1 s1s s1 {R_LOGIC}
vs2 s2s 0 {bits[2] * v}
rs2 s2s s2 {R_LOGIC}
xvco vdd vss vctrl b0 b1 pdv ckd ckb illoc_vco
xdiv vdd vss ckd s0 s1 s2 pdd fb illoc_div
* fb's load in the loop: the PFD's input inverter and the wire estimate of spice/illoc_top.sp
xlfn fbl fb vss vss sg13_lv_nmos w=1u l=0.13u
xlfp fbl fb vdd vdd sg13_lv_pmos w=2u l=0.13u
cw_fb fb vss 30f
* ckb's load: an inverter of about the output buffer's gate area on in (spice/illoc_obuf.sp)
xlbn ckbl ckb vss vss sg13_lv_nmos w=0.75u l=0.13u
xlbp ckbl ckb vdd vdd sg13_lv_pmos w=1.5u l=0.13u
"""


def counts_per_period(ck_edges, fb_edges):
    """ck rising edges in each fb period (a, b]: one count for each pair of successive fb edges."""
    ck_edges, fb_edges = np.asarray(ck_edges, float), np.asarray(fb_edges, float)
    return [int(np.count_nonzero((ck_edges > a) & (ck_edges <= b)))
            for a, b in zip(fb_edges[:-1], fb_edges[1:])]


def transient(name, s, step, stop, pd_div_fall, here=None):
    """Run one deck (in the folder here, else the run folder); return (ck, fb) rising edge times."""
    here = here or ngspice.folder()
    body = circuit(s, pd_div_fall) + ngspice.control(
        "save v(ckd) v(fb)",
        f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
        f"wrdata {name}.txt v(ckd) v(fb)",
    )
    ngspice.run(name, "\n".join([".options method=trap", body]), here=here)
    wave = ngspice.wrdata(here / f"{name}.txt")
    half = 0.5 * ngspice.vdd()
    return (measure.edges(wave["time"], wave["v(ckd)"], half),
            measure.edges(wave["time"], wave["v(fb)"], half))


def ring_frequency():
    """A short run of the ring with the divider in power-down: the ck frequency (Hz)."""
    ck, _ = transient("div_fck", 0, PRE_STEP, PRE_STOP, PRE_STOP)
    late = ck[ck > PRE_SETTLE]
    if len(late) < 5:
        raise ngspice.SimulationFailed(
            f"the ring gave {len(ck)} ck edges in {PRE_STOP * 1e9:.0f} ns: it does not oscillate")
    return measure.frequency(late)


def bench():
    try:
        measured()
    except measure.MeasureError as error:
        raise ngspice.SimulationFailed(str(error)) from error


def run_cycles(n):
    """ck periods a run of modulus n lasts after the divider leaves power-down."""
    # a few ck periods from reset to the first fb edge, then the skipped and the counted
    # periods, and two ck periods of margin for a ring slower here than in the first run
    return 6 + (SKIP_PERIODS + MIN_PERIODS) * n + 2


def modulus_run(s, f0):
    """The divider at N = 8 + s in its own folder below the run folder; (ck, fb after pd) edges."""
    n = 8 + s
    cycles = run_cycles(n)
    here = ngspice.folder() / f"div_n{n}"
    here.mkdir(exist_ok=True)
    ck, fb = transient(f"div_n{n}", s, 1.0 / (f0 * STEPS_PER_CK), T_DIV_ON + cycles / f0, T_DIV_ON, here)
    return ck, fb[fb > T_DIV_ON]


def measured():
    f0 = ring_frequency()
    # The five moduli run at once, each ngspice on one thread.
    with ThreadPoolExecutor(max_workers=5) as pool:
        runs = list(pool.map(lambda s: modulus_run(s, f0), range(5)))
    wrong, short, fcks = 0, [], []
    for s, (ck, fb) in enumerate(runs):
        n = 8 + s
        usable = fb[SKIP_PERIODS:]
        periods = len(usable) - 1
        if len(ck) < 10:
            raise ngspice.SimulationFailed(f"modulus {n}: the ring gave only {len(ck)} ck edges")
        if periods < MIN_PERIODS:
            wrong += 1
            short.append((n, len(fb)))
            continue
        counts = counts_per_period(ck, usable)
        if any(c != n for c in counts):
            wrong += 1
            print(f"modulus {n}: ck edges per fb period: {' '.join(map(str, counts))}", file=sys.stderr)
        window = ck[(ck > usable[0]) & (ck <= usable[-1])]
        fcks.append(measure.frequency(window))
        ngspice.figure(f"ratio_n{n}", float(np.mean(counts)))
    if fcks:
        ngspice.figure("fck_mhz", float(np.mean(fcks)) / 1e6)
    ngspice.figure("wrong_moduli", wrong)
    if short:
        raise ngspice.SimulationFailed(
            "fb gave too few edges to count: "
            + ", ".join(f"modulus {n} gave {k} fb edges" for n, k in short)
            + f" (need {SKIP_PERIODS + MIN_PERIODS + 1})")


if __name__ == "__main__":
    ngspice.main(bench)
