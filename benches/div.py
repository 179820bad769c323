"""Bench div: the divider's moduli, clocked by the ring at the top of its highest band."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from harness import measure, ngspice  # noqa: E402

# The moduli that m writes, one a fb cycle, in two runs that go at once. m is held through
# power-down at each sequence's first value, which sets the first count. A cycle whose modulus
# repeats the cycle before is a static count, and every modulus has HOLD - 1 of them; the others
# jump, 7 to 15 and 15 to 7 among them. The first sequence is the switched run of 21 cycles.
HOLD = 4
SEQUENCES = (
    [7, 7] + [15] * HOLD + [7, 7, 7] + [8] * HOLD + [13] * HOLD + [10] * HOLD,
    [12] * HOLD + [9] * HOLD + [14] * HOLD + [11] * HOLD,
)
MODULI = range(7, 16)
NARROW = range(8, 13)    # the moduli of the integer mode, the locked row's
STEPS_PER_CK = 50        # time steps a ck period (house rule: at least 50)
T_RING_ON = 0.2e-9       # the ring's pd falls here
T_DIV_ON = 5.0e-9        # the divider's pd falls here, with the ring running
PRE_STOP = 20e-9         # length of the frequency run
PRE_SETTLE = 5e-9        # its edges before this are start-up, not counted
PRE_STEP = 15e-12        # its time step: 51 steps a period up to 1.3 GHz
R_CTRL = 10e3            # source resistance of vctrl (ohm)
R_LOGIC = 1e3            # source resistance of every 0/vdd control (ohm)
T_EDGE = 50e-12          # edge time of the control sources
# The register's delay from fb's crossing of its threshold. With the bridge's 40 ps edge and R_LOGIC
# into the pin, m crosses vdd/2 about 0.28 ns after fb does.
REGISTER_DELAY = 0.25e-9


def register(sequence, v):
    """m from an ideal register clocked on fb's rising edge: a ring of d_dff a bit, each flop preset
    to its place in the sequence, shifting once a fb edge; flop 0 drives the pin."""
    lines = [
        f".model reg_adc adc_bridge(in_low={0.45 * v:.4g} in_high={0.55 * v:.4g} rise_delay=1p fall_delay=1p)",
        f".model reg_dac dac_bridge(out_low=0 out_high={v:g} out_undef={v / 2:g} t_rise=40p t_fall=40p)",
        "aregck [fb] [fbreg] reg_adc",
    ]
    for bit in range(4):
        for place, modulus in enumerate(sequence):
            after = (place + 1) % len(sequence)
            lines.append(f".model reg{bit}_{place} d_dff(clk_delay={REGISTER_DELAY:g} rise_delay=1p "
                         f"fall_delay=1p ic={(modulus >> bit) & 1})")
            lines.append(f"areg{bit}_{place} q{bit}_{after} fbreg reg_null reg_null q{bit}_{place} "
                         f"qn{bit}_{place} reg{bit}_{place}")
        lines.append(f"aregm{bit} [q{bit}_0] [m{bit}s] reg_dac")
        lines.append(f"rm{bit} m{bit}s m{bit} {R_LOGIC}")
    return "\n".join(lines)


def circuit(sequence, pd_div_fall):
    """The ring and the divider with their loads, m from the register; the divider's pd falls at
    pd_div_fall (never, for the frequency run, whose sequence is a constant)."""
    v = ngspice.vdd()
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
* m: {' '.join(map(str, sequence))}
{register(sequence, v)}
xvco vdd vss vctrl b0 b1 pdv ckd ckb illoc_vco
xdiv vdd vss ckd m0 m1 m2 m3 pdd fb illoc_div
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


def transient(name, sequence, step, stop, pd_div_fall, here=None):
    """Run one deck (in the folder here, else the run folder); return (ck, fb, m0) rising edge times."""
    here = here or ngspice.folder()
    body = circuit(sequence, pd_div_fall) + ngspice.control(
        "save v(ckd) v(fb) v(m0)",
        f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
        f"wrdata {name}.txt v(ckd) v(fb) v(m0)",
    )
    ngspice.run(name, "\n".join([".options method=trap", body]), here=here)
    wave = ngspice.wrdata(here / f"{name}.txt")
    half = 0.5 * ngspice.vdd()
    return tuple(measure.edges(wave["time"], wave[f"v({node})"], half) for node in ("ckd", "fb", "m0"))


def ring_frequency():
    """A short run of the ring with the divider in power-down: the ck frequency (Hz)."""
    ck, _, _ = transient("div_fck", [12], PRE_STEP, PRE_STOP, PRE_STOP)
    late = ck[ck > PRE_SETTLE]
    if len(late) < 5:
        raise ngspice.SimulationFailed(
            f"the ring gave {len(ck)} ck edges in {PRE_STOP * 1e9:.0f} ns: it does not oscillate")
    return measure.frequency(late)


def run_cycles(sequence):
    """ck periods a run lasts after the divider leaves power-down."""
    # a few ck periods from reset to the first fb edge, then the counted periods, and two ck
    # periods of margin for a ring slower here than in the first run
    return 6 + sum(sequence) + 2


def sequence_run(index, f0):
    """One sequence in its own folder below the run folder; (ck, fb, m0) edges after pd."""
    sequence = SEQUENCES[index]
    here = ngspice.folder() / f"div_seq{index + 1}"
    here.mkdir(exist_ok=True)
    stop = T_DIV_ON + run_cycles(sequence) / f0
    ck, fb, m0 = transient(f"div_seq{index + 1}", sequence, 1.0 / (f0 * STEPS_PER_CK), stop, T_DIV_ON, here)
    return ck, fb[fb > T_DIV_ON], m0[m0 > T_DIV_ON]


def judge(sequence, counts):
    """Each cycle's modulus, written one fb edge before (the first: held through pd), and whether it
    repeats the cycle before; returns (wrong cycles, {modulus: counts of its repeated cycles})."""
    wrong, repeats = [], {}
    for cycle, count in enumerate(counts):
        modulus = sequence[cycle]
        if count != modulus:
            wrong.append(cycle + 1)
        if cycle > 0 and sequence[cycle - 1] == modulus:
            repeats.setdefault(modulus, []).append(count)
    return wrong, repeats


def bench():
    try:
        measured()
    except measure.MeasureError as error:
        raise ngspice.SimulationFailed(str(error)) from error


def measured():
    f0 = ring_frequency()
    # The sequences run at once, each ngspice on one thread.
    with ThreadPoolExecutor(max_workers=len(SEQUENCES)) as pool:
        runs = list(pool.map(lambda index: sequence_run(index, f0), range(len(SEQUENCES))))
    switched, cycles, repeats, fcks, lags = 0, 0, {}, [], []
    for index, (sequence, (ck, fb, m0)) in enumerate(zip(SEQUENCES, runs), start=1):
        if len(ck) < 10 or len(fb) < 2:
            raise ngspice.SimulationFailed(f"sequence {index}: the run gave {len(ck)} ck and {len(fb)} fb edges")
        # A count too long for the run leaves its later cycles unreached, and each of those is wrong.
        fb = fb[:len(sequence) + 1]
        counts = counts_per_period(ck, fb)
        wrong, held = judge(sequence, counts)
        unreached = len(sequence) - len(counts)
        switched += len(wrong) + unreached
        cycles += len(sequence)
        for modulus, found in held.items():
            repeats.setdefault(modulus, []).extend(found)
        print(f"sequence {index}: m written {' '.join(map(str, sequence))}", file=sys.stderr)
        print(f"sequence {index}: ck edges   {' '.join(map(str, counts))}", file=sys.stderr)
        if wrong:
            print(f"sequence {index}: wrong in fb cycles {' '.join(map(str, wrong))}", file=sys.stderr)
        if unreached:
            print(f"sequence {index}: the run ended {unreached} fb cycles short", file=sys.stderr)
        fcks.append(measure.frequency(ck[(ck > fb[0]) & (ck <= fb[-1])]))
        lags += [t - fb[fb < t][-1] for t in m0 if np.any(fb < t)]

    wrong_moduli = []
    for modulus in MODULI:
        found = repeats.get(modulus, [])
        if len(found) < HOLD - 1 or any(count != modulus for count in found):
            wrong_moduli.append(modulus)
            print(f"modulus {modulus}: ck edges per held fb period: {' '.join(map(str, found))} "
                  f"({HOLD - 1} wanted)", file=sys.stderr)
        if found:
            ngspice.figure(f"ratio_n{modulus}", float(np.mean(found)))
    ngspice.figure("fck_mhz", float(np.mean(fcks)) / 1e6)
    if lags:
        ngspice.figure("m_delay_ns", float(np.mean(lags)) * 1e9)
    ngspice.figure("wrong_moduli", sum(modulus in NARROW for modulus in wrong_moduli))
    ngspice.figure("wrong_moduli_wide", len(wrong_moduli))
    ngspice.figure("switched_cycles", cycles)
    ngspice.figure("wrong_switched", switched)


if __name__ == "__main__":
    ngspice.main(bench)
