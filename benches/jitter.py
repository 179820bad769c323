"""Bench jitter: the ring's and the loop's noise through the model's loop at calibration's codes."""

import csv
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import pump  # noqa: E402
from harness import cosim, fits, loop_noise  # noqa: E402
from harness import ngspice as ng  # noqa: E402
from model import frac, noise, smallsignal, trim  # noqa: E402

N = 12
TARGET = 600e6
RING_SOURCES = ("ring_thermal", "ring_flicker", "line_a", "line_b", "line_aa", "line_tempco")
LOOP_SOURCES = ("pump", "resistor", "pfd", "divider", "reference")
SOURCES = RING_SOURCES + LOOP_SOURCES
PLOT_LOW = 1e3           # the spectra start a decade below the band, for the plot
FRACTIONAL_N = 11.5      # 575 MHz

# Reference phase noise in dBc/Hz, held flat past the last offset. These are assumed figures for a
# clean 50 MHz crystal oscillator, not a datasheet's: change them here for the reference in use.
REFERENCE_DBC = ((1e3, -130.0), (1e4, -145.0), (1e5, -152.0), (1e6, -155.0))

ESTIMATE = ("rj_ps is an estimate from ISF and .noise, since ngspice has no periodic noise analysis. "
            "Each ring bias line (A, B, AA) is one source common to every stage, through its measured "
            "frequency sensitivity; each stage's own devices go through the ISF.")
FRACTIONAL_ESTIMATE = (
    "rj_frac_ps is the same estimate at 575 MHz (N = 11.5) with the modulator's quantisation added. No source is "
    "simulated again at 575 MHz: the ring's spectra at 600 MHz are scaled by (575/600)^2 (the same timing noise "
    "over time), the pump's current noise by its current at the 575 MHz lock level over the one at 600 MHz, and "
    "the filter's by 4kTR at vctrl of the two R, and every source goes through the model's sampled loop at "
    "N = 11.5, at the lock level for 575 MHz with the band and codes that calibration aims at there (the band "
    "whose level lies nearest 0.5 vdd, the trim table's codes for the chord over the taps either side). The "
    "quantisation is a white MASH 1-1 quantiser in tenths of a VCO period through the same loop; "
    "rj_frac_whole_ps takes whole-period steps instead.")


def operating_point():
    """The model bench's block fits, then the logic around the model at N: the codes it leaves."""
    params_path, params = fits.parameter_set(pump.currents, pump.detector)
    folder = ng.folder() / "cosim"
    result = cosim.run(cosim.build(folder), folder, cosim.lock_case(params_path, N))
    if not result["lock"] or result["cal_fail"]:
        raise ng.SimulationFailed(f"N = {N}: the logic did not lock the model "
                                  f"(lock {result['lock']}, cal_fail {result['cal_fail']})")
    final = result["final"]
    band, k, rt = final["band"], final["k"], final["rt"]
    return params, band, k, rt, params.lock_level(band, N), smallsignal.loop_at(params, band, k, rt, N)


def loop_spectra(loop, f, params, pump_table, filter_table, pfd_nodes, divider_nodes):
    """Output phase spectra (rad^2/Hz at N fref) of the loop's own sources."""
    pump_f, pump_density = pump_table
    filter_f, filter_density = filter_table

    def edges(nodes):
        return sum(loop_noise.timing_spectrum(f, variance, coefficient, params.fref)
                   for variance, coefficient in nodes.values())

    pump_mean = noise.gated(f, pump_f, pump_density ** 2, params.reset, params.fref)
    return {
        "pump": noise.pump_gain(loop, f) * pump_mean,
        "resistor": noise.control_gain(loop, f) * noise.interpolate(filter_f, filter_density ** 2, f),
        "pfd": noise.timing_gain(loop, f) * edges(pfd_nodes),
        "divider": noise.timing_gain(loop, f) * edges(divider_nodes),
        "reference": noise.reference_gain(loop, f) * noise.reference_phase(f, REFERENCE_DBC),
    }


def ring_spectra(loop, f, sources):
    """The free-running ring's sources at the output: through |1 / (1 + L)|^2."""
    missing = [name for name in RING_SOURCES if name not in sources]
    if missing:
        raise ng.SimulationFailed(f"the ring's noise has no source {missing[0]}")
    shaped = {}
    for name in RING_SOURCES:
        s = np.asarray(sources[name], float)
        if s.shape != f.shape or not np.all(np.isfinite(s)) or np.any(s < 0):
            raise ng.SimulationFailed(f"the ring's {name} is not a finite spectrum on the offsets")
        shaped[name] = noise.vco_gain(loop, f) * s
    return shaped


def fractional_spectra(params, f, ring_sources, loop, pump_table, filter_table, pfd_nodes, divider_nodes):
    """Output phase spectra at N = 11.5 (rad^2/Hz at 575 MHz) of the sources simulated at 600 MHz,
    and the loop there."""
    try:
        cal = frac.calibrated(params, FRACTIONAL_N, trim.read(frac.TRIM_TABLE))
    except ValueError as error:
        raise ng.SimulationFailed(f"N = {FRACTIONAL_N}: {error}") from error
    carrier = (FRACTIONAL_N / N) ** 2
    spectra = ring_spectra(cal.loop, f, {name: carrier * np.asarray(ring_sources[name], float)
                                         for name in RING_SOURCES})
    pump_f, pump_density = pump_table
    filter_f, filter_density = filter_table
    pump_scale = math.sqrt(cal.loop.icp / loop.icp)
    filter_scale = np.sqrt(noise.resistor_at_vctrl(cal.loop.r, params.c1, params.c2, params.temp, filter_f)
                           / noise.resistor_at_vctrl(loop.r, params.c1, params.c2, params.temp, filter_f))
    spectra.update(loop_spectra(cal.loop, f, params, (pump_f, pump_scale * pump_density),
                                (filter_f, filter_scale * filter_density), pfd_nodes, divider_nodes))
    return cal, spectra


def write_spectra(path, f, spectra, free):
    """CSV: offset, each source and the total at the output, and the free-running ring, rad^2/Hz."""
    total = sum(spectra[name] for name in SOURCES)
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["offset_hz", *SOURCES, "total", "ring_free"])
        for i, offset in enumerate(f):
            writer.writerow([f"{offset:.6e}", *(f"{spectra[name][i]:.6e}" for name in SOURCES),
                             f"{total[i]:.6e}", f"{free[i]:.6e}"])


def bench():
    from harness.ring_noise import ring_sources

    vdd = ng.vdd()
    here = ng.folder()
    params, band, k, rt, level, loop = operating_point()
    figures = loop.figures()
    f = np.concatenate([noise.grid(PLOT_LOW, noise.BAND[0])[:-1], noise.grid()])
    band_only = f >= noise.BAND[0]
    netlist = loop_noise.netlist_text()

    # The loop's own sources run beside the ring's runs, two ngspice at a time.
    with ThreadPoolExecutor(max_workers=2) as pool:
        pump_run = pool.submit(loop_noise.pump_on, vdd, k, level)
        filter_run = pool.submit(loop_noise.filter_at_vctrl, vdd, rt, level)
        pfd_run = pool.submit(loop_noise.pfd_edges, vdd, netlist)
        divider_run = pool.submit(loop_noise.divider_edges, vdd, netlist)
        ring_folder = here / "ring"
        ring_folder.mkdir(exist_ok=True)
        ring = ring_sources(ring_folder, vdd, band, TARGET, f, start=level)
        pfd_nodes, _ = pfd_run.result()
        divider_nodes, _ = divider_run.result()
        pump_table, filter_table = pump_run.result(), filter_run.result()

    if abs(ring.f0 / TARGET - 1) > 1e-3:
        raise ng.SimulationFailed(f"the ring ran at {ring.f0 / 1e6:.3f} MHz, not within 0.1% of the target")
    spectra = ring_spectra(loop, f, ring.sources)
    spectra.update(loop_spectra(loop, f, params, pump_table, filter_table, pfd_nodes, divider_nodes))
    free = sum(np.asarray(ring.sources[name], float) for name in RING_SOURCES)
    write_spectra(here / "phase_noise.csv", f, spectra, free)

    f0 = N * params.fref
    parts = {name: noise.integrate(f[band_only], spectra[name][band_only]) for name in SOURCES}
    total = sum(parts.values())
    print(ESTIMATE, flush=True)
    print("Reference: assumed " + ", ".join(f"{value:g} dBc/Hz at {offset:g} Hz" for offset, value in REFERENCE_DBC)
          + ", flat beyond.", flush=True)
    ng.figure("rj_ps", math.sqrt(total) / (2 * math.pi * f0) * 1e12)
    for name in SOURCES:
        ng.figure(f"rj_{name}_ps", math.sqrt(parts[name]) / (2 * math.pi * f0) * 1e12)
    for name in SOURCES:
        ng.figure(f"share_{name}_pct", 100 * parts[name] / total)

    ng.figure("band", band)
    ng.figure("k", k)
    ng.figure("rt", rt)
    ng.figure("codes", 100 * band + 10 * k + rt)
    ng.figure("f0_mhz", ring.f0 / 1e6)
    ng.figure("vctrl_v", ring.vctrl)
    ng.figure("vctrl_model_v", level)
    ng.figure("kvco_mhz_per_v", loop.kvco / 1e6)
    ng.figure("icp_ua", loop.icp * 1e6)
    ng.figure("r_kohm", loop.r / 1e3)
    ng.figure("bw_mhz", figures.f3db / 1e6)
    ng.figure("pm_deg", figures.pm)
    ng.figure("pn_1mhz_dbc", float(noise.dbc(np.interp(1e6, f, sum(spectra.values())))))
    ng.figure("ring_free_1mhz_dbc", float(noise.dbc(np.interp(1e6, f, free))))
    ng.figure("pfd_edge_fs", math.sqrt(sum(v for v, _ in pfd_nodes.values())) * 1e15)
    ng.figure("divider_edge_fs", math.sqrt(sum(v for v, _ in divider_nodes.values())) * 1e15)
    ng.figure("pump_on_pa_rthz", float(np.interp(1e6, *pump_table)) * 1e12)
    ng.figure("filter_over_4ktr", float(np.interp(1e3, *filter_table)) ** 2
              / float(noise.resistor_at_vctrl(loop.r, loop.c1, loop.c2, params.temp, 1e3)))
    for name, value in ring.figures.items():
        ng.figure(name, value)

    cal, fractional = fractional_spectra(params, f, ring.sources, loop, pump_table, filter_table, pfd_nodes,
                                         divider_nodes)
    carrier = FRACTIONAL_N * params.fref
    sources = sum(noise.integrate(f[band_only], fractional[name][band_only]) for name in SOURCES)
    steps = {name: noise.integrate(f[band_only], frac.quantisation_phase(cal.loop, f[band_only], step))
             for name, step in (("tenth", frac.TENTH), ("whole", frac.WHOLE))}
    fractional_figures = cal.loop.figures()
    print(FRACTIONAL_ESTIMATE, flush=True)
    if cal.band != band:
        print(f"Note: at N = 11.5 the loop runs in band {cal.band}, while the ring's noise was simulated in band {band}.",
              flush=True)
    ng.figure("rj_frac_ps", math.sqrt(sources + steps["tenth"]) / (2 * math.pi * carrier) * 1e12)
    ng.figure("rj_frac_whole_ps", math.sqrt(sources + steps["whole"]) / (2 * math.pi * carrier) * 1e12)
    ng.figure("rj_575_ps", math.sqrt(sources) / (2 * math.pi * carrier) * 1e12)
    ng.figure("rj_frac_quantisation_ps", math.sqrt(steps["tenth"]) / (2 * math.pi * carrier) * 1e12)
    ng.figure("rj_frac_quantisation_whole_ps", math.sqrt(steps["whole"]) / (2 * math.pi * carrier) * 1e12)
    ng.figure("codes_575", 100 * cal.band + 10 * cal.k + cal.rt)
    ng.figure("vctrl_575_v", cal.level)
    ng.figure("bw_575_mhz", fractional_figures.f3db / 1e6)
    ng.figure("pm_575_deg", fractional_figures.pm)

    for source, largest in getattr(ring, "devices", {}).items():
        print(f"{source}, largest parts: " + "; ".join(f"{device} {share}%" for device, share in largest), flush=True)

    (here / "jitter.json").write_text(json.dumps({
        "corner": ng.corner(), "view": ng.view(), "band": band, "k": k, "rt": rt, "f0_hz": ring.f0,
        "reference_dbc": REFERENCE_DBC, "rj_ps": math.sqrt(total) / (2 * math.pi * f0) * 1e12,
        "band_hz": noise.BAND, "per_decade": noise.PER_DECADE,
        "rj_frac_ps": math.sqrt(sources + steps["tenth"]) / (2 * math.pi * carrier) * 1e12}, indent=1))


def checked():
    """The bench, with a bad noise table or a failed logic run reported as a failed simulation."""
    try:
        bench()
    except (noise.NoiseTableError, cosim.CosimFailed) as error:
        raise ng.SimulationFailed(str(error)) from error


if __name__ == "__main__":
    ng.main(checked)
