"""Benches model and loop: block fits, the logic around the model, then the loop's runs."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import pump  # noqa: E402
from harness import cosim, fits  # noqa: E402
from harness import measure as m  # noqa: E402
from harness import ngspice as ng  # noqa: E402
from harness import transistor_loop as tl  # noqa: E402
from model import smallsignal, timedomain, trim  # noqa: E402

MODULI = range(8, 13)
N_LOOP = 12
OUTSIDE_GAIN = 2.5       # a ring gain outside every corner, for the untrimmed loop's failure


def logic_runs(params_path, params):
    """The logic from reset at every N; prints each N's trimmed figures and returns the runs."""
    folder = ng.folder() / "cosim"
    built = cosim.build(folder)
    runs = {}
    for n in MODULI:
        result = cosim.run(built, folder, cosim.lock_case(params_path, n))
        if not result["lock"] or result["cal_fail"]:
            raise ng.SimulationFailed(f"N = {n}: the logic did not lock the model "
                                      f"(lock {result['lock']}, cal_fail {result['cal_fail']})")
        loop = cosim.trimmed(params, result, n)
        dc = result["reads"].get("7", [None])[-1]
        after, untrimmed = loop["after"], loop["untrimmed"]
        ng.figure("bw_mhz", after.f3db / 1e6)
        ng.figure("pm_deg", after.pm)
        ng.figure("lock_us", cosim.lock_time_us(result))
        ng.figure(f"fc_mhz_n{n}", after.fc / 1e6)
        ng.figure(f"pm_untrimmed_deg_n{n}", untrimmed.pm)
        ng.figure(f"bw_untrimmed_mhz_n{n}", untrimmed.f3db / 1e6)
        ng.figure(f"codes_n{n}", 100 * loop["band"] + 10 * loop["k"] + loop["rt"])
        ng.figure(f"kvco_n{n}_mhz_per_v", loop["kvco"] / 1e6)
        if dc:
            ng.figure(f"kvco_local_over_table_n{n}", loop["kvco"] / cosim.table_kvco(dc, params.vdd, params.fref))
        runs[n] = {"result": result, "loop": loop}
    return runs


def outside_corners(params, band):
    """The untrimmed loop against the trimmed one at a ring gain OUTSIDE_GAIN times this corner's, N = 8."""
    n = 8
    level = params.lock_level(band, n)
    kvco = OUTSIDE_GAIN * params.kvco(level, band)
    dc = round(4 * kvco * params.vdd / params.fref)
    k, rt = trim.apply(trim.read(cosim.RTL / "illoc_trim_table.svh"), dc, n)

    def figures(k, rt):
        return smallsignal.SampledLoop(params.icp(level, k), float(params.r[rt]), params.c1, params.c2, kvco, n,
                                       params.fref, params.pfd_gain, params.div_delay).figures()

    untrimmed, trimmed = figures(2, 1), figures(k, rt)
    ng.figure("outside_pm_untrimmed_deg", untrimmed.pm)
    ng.figure("outside_pm_trimmed_deg", trimmed.pm)
    ng.figure("outside_bw_untrimmed_mhz", untrimmed.f3db / 1e6)
    ng.figure("outside_bw_trimmed_mhz", trimmed.f3db / 1e6)


def model_step(params, band, k, rt, n):
    """The model's skew per reference cycle for the transistor run's schedule."""
    loop = timedomain.Loop(params)
    loop.lock(band, k, rt, n - 8)
    skews = []
    before, after = tl.CYCLES_BEFORE, int(round(tl.T_AFTER / tl.TREF))
    for cycle in range(before + after):
        delay = tl.STEP_PS * 1e-12 if cycle >= before else 0.0
        loop.advance(pd=0, cal=0, cs=4, band=band, k=k, rt=rt, s=n - 8, ref_delay=delay)
        skews.append(loop.skew)
    skews = np.array(skews)
    return np.concatenate([skews[before - tl.BASELINE:before], skews[before:]])


def bench(mode):
    ng.progress(f"{mode} bench at {ng.corner()}: block fits")
    params_path, params = fits.parameter_set(pump.currents, pump.detector)
    ng.progress(f"the logic around the model from reset, N = {MODULI.start} to {MODULI.stop - 1}")
    runs = logic_runs(params_path, params)
    outside_corners(params, runs[8]["loop"]["band"])
    if mode == "model":
        ng.progress("done")
        return
    chosen = runs[N_LOOP]["loop"]
    band, k, rt = chosen["band"], chosen["k"], chosen["rt"]
    if mode == "full":
        figures, skew, baseline = tl.run(params.vdd, band, k, rt, N_LOOP, chosen["level"], chosen["kvco"])
    else:
        figures, skew, baseline = tl.two_runs(params, band, k, rt, N_LOOP, chosen["level"], chosen["kvco"])
    ng.progress("the step against the model")
    for name, value in figures.items():
        ng.figure(name, value)
    model = model_step(params, band, k, rt, N_LOOP)
    count = min(len(model), len(skew))
    loop_dev = m.deviations(skew[:count], baseline)
    model_dev = m.deviations(model[:count], baseline)
    ng.figure("agree_pct", m.agreement(model_dev, loop_dev))
    ng.figure("step_peak_ps", float(np.max(np.abs(loop_dev))) * 1e12)
    ng.figure("model_step_peak_ps", float(np.max(np.abs(model_dev))) * 1e12)
    np.savez(ng.folder() / "step.npz", loop=loop_dev, model=model_dev)
    ng.progress("done")


if __name__ == "__main__":
    ng.main(lambda: bench(sys.argv[1] if len(sys.argv) > 1 else "loop"))
