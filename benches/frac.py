"""Bench frac: the modulator in Icarus against the model, its mean count, and the fractional spur."""

import os

# One thread a process: numpy's transforms and products would otherwise take every core.
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[_name] = "1"

import shutil  # noqa: E402
import subprocess  # noqa: E402
import sys  # noqa: E402
from concurrent.futures import ProcessPoolExecutor  # noqa: E402
from pathlib import Path  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from harness import fractional  # noqa: E402
from harness import ngspice as ng  # noqa: E402
from model import frac, mash, trim  # noqa: E402
from model.params import load  # noqa: E402

RTL = ng.ROOT / "rtl" / "illoc_mash.sv"
TESTBENCH = ng.ROOT / "tests" / "rtl" / "illoc_mash_frac_tb.sv"
TOP = "illoc_mash_frac_tb"

# N = 8.00002, 9.33333, 11.01, 11.5 and 11.99998
MEAN_WORDS = ((8, 1), (9, 21845), (11, 655), (11, 1 << 15), (11, 65535))
MEAN_CYCLES = 1 << 16
WORKERS = 2

ESTIMATE = ("The spur is the model's: model/mash.py's sequence of each of the 64 words over its whole "
            "period of 2^17 cycles, on the loop calibration aims at on the committed tt set (the band "
            "whose lock level lies nearest 0.5 vdd, the trim table's codes for the chord over the taps "
            "either side), 400 draws of the ten phases' spacing errors. The RTL is held to that sequence "
            "bit for bit over the same 2^17 cycles at the five words of the mean count.")


def rtl_records(folder, words, edges):
    """(n_int, fraction, records) of each word from the modulator in Icarus, edges records each."""
    if not RTL.is_file():
        raise ng.SimulationFailed(f"no modulator {RTL.relative_to(ng.ROOT)}")
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise ng.SimulationFailed(f"{tool} is not on PATH")
    image = folder / "mash.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-s", TOP, "-o", str(image), str(TESTBENCH), str(RTL)],
                           cwd=folder, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0:
        raise ng.SimulationFailed(f"the modulator does not build: {(built.stdout + built.stderr).strip()[-800:]}")

    out = folder / "mash_sequence.txt"
    arguments = [f"+words={len(words)}", f"+cycles={edges}", f"+out={out.name}"]
    for i, (n_int, fraction) in enumerate(words):
        arguments += [f"+n{i}={n_int}", f"+f{i}={fraction}"]
    ran = subprocess.run(["vvp", "-n", str(image), *arguments], cwd=folder, capture_output=True, text=True)
    (folder / "vvp.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or not out.is_file():
        raise ng.SimulationFailed(f"the modulator's run failed: {(ran.stdout + ran.stderr).strip()[-800:]}")
    try:
        found = fractional.parse(out.read_text())
    except fractional.FractionalError as error:
        raise ng.SimulationFailed(f"the modulator's record: {error}") from error
    if [(n_int, fraction) for n_int, fraction, _ in found] != list(words):
        raise ng.SimulationFailed("the modulator's record does not hold the words it was given, in order")
    return found


def spur_of(word):
    params = load(frac.TT_SET)
    table = trim.read(frac.TRIM_TABLE)
    spacings = (frac.draws(frac.SPACING_3SIGMA), frac.draws(frac.SPACING_WIDE_3SIGMA))
    return frac.fraction_spur(params, table, *word, spacings)


def bench():
    folder = ng.folder()
    for word in MEAN_WORDS:
        if not mash.allowed(*word):
            raise ng.SimulationFailed(f"the word {word} is not allowed")

    # mean count, RTL against the model
    found = rtl_records(folder, MEAN_WORDS, frac.PERIOD + 1)
    errors, differing = [], 0
    for n_int, fraction, pairs in found:
        try:
            lengths, _ = fractional.cycles(pairs, frac.PERIOD)
            error = fractional.mean_error_ppm(lengths[:MEAN_CYCLES], n_int, fraction)
            wrong = fractional.mismatches(pairs, n_int, fraction, frac.PERIOD + 1)
        except fractional.FractionalError as error:
            raise ng.SimulationFailed(f"N_int {n_int}, F {fraction}: {error}") from error
        errors.append(abs(error))
        differing += wrong
        print(f"N = {frac.ratio(n_int, fraction):.6f} ({n_int}, {fraction}): mean count error {error:+.6f} ppm over "
              f"{MEAN_CYCLES} cycles, {wrong} of {frac.PERIOD + 1} edges differ from model/mash.py", flush=True)

    # spur, model sequences
    words = frac.fractions()
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        spurs = list(pool.map(spur_of, words))
    for spur in spurs:
        print(f"N = {frac.ratio(spur.n_int, spur.fraction):.6f} ({spur.n_int}, {spur.fraction}): band {spur.band}, "
              f"k {spur.k}, rt {spur.rt}; spur {spur.percentile[0]:.2f} dBc at 0.4%, {spur.percentile[1]:.2f} dBc "
              f"at 1%; the worst draw's at {spur.offset[0] / 1e3:.1f} kHz", flush=True)
    worst = max(spurs, key=lambda spur: spur.percentile[0])
    wide = max(spurs, key=lambda spur: spur.percentile[1])

    params = load(frac.TT_SET)
    cal = frac.calibrated(params, 11.5, trim.read(frac.TRIM_TABLE))
    print(ESTIMATE, flush=True)
    print(f"Quantisation at N = 11.5 on the tt set: band {cal.band}, k = {cal.k}, rt = {cal.rt}, a white "
          f"quantiser through the model's sampled loop, 10 kHz to 25 MHz.", flush=True)

    ng.figure("mean_error_ppm", max(errors))
    ng.figure("rtl_model_mismatches", differing)
    ng.figure("rtl_cycles", frac.PERIOD)
    ng.figure("spur_dbc", worst.percentile[0])
    ng.figure("spur_1pct_dbc", wide.percentile[1])
    ng.figure("spur_worst_n", frac.ratio(worst.n_int, worst.fraction))
    ng.figure("spur_1pct_worst_n", frac.ratio(wide.n_int, wide.fraction))
    ng.figure("spur_offset_khz", worst.offset[0] / 1e3)
    ng.figure("spur_fractions", len(spurs))
    ng.figure("quantisation_tenth_ps", frac.quantisation_jitter(cal.loop, frac.TENTH) * 1e12)
    ng.figure("quantisation_whole_ps", frac.quantisation_jitter(cal.loop, frac.WHOLE) * 1e12)


if __name__ == "__main__":
    ng.main(bench)
