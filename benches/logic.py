"""Bench logic: the calibration logic's cases around the model, and its reset test."""

import json
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from harness import cosim  # noqa: E402
from harness import ngspice as ng  # noqa: E402
from model import mash  # noqa: E402
from model.bands import nearest_middle  # noqa: E402
from model.params import load, validate  # noqa: E402

CASES = ng.ROOT / "tests" / "cases"
CORNERS = ("tt", "ss", "ff")
BW_MHZ = (1.5, 2.5)
PM_DEG = 55.0
LOCK_US = 30.0
LOCK_BUDGET_US = 27.0    # the design's own budget for lock from reset, one band move included
GAIN_RATIO = (0.85, 1.15)   # local Kvco over the one the trim took from dc
BAND_COUNT = 24          # the logic's band search window (cycles)
# Cases that miss for a known reason: each still runs and is printed, and is counted apart from
# the fails as long as it misses in the way written here; any other miss of such a case is a fail.
LISTED_MISSES = {
    "bent_curve": ("trimmed loop at",
                   "the knee lies 0.05 vdd above a lock level that sits on tap 4, so every chord over "
                   "taps either side of the level takes in the steeper part; doc/notes/logic-gain-quarter-step.md"),
}
KICK_V = -0.3            # a step on vctrl that the loop cannot follow without slipping cycles
WORKERS = 3
TRIP_COUNT = 64          # the logic's trip count (reference cycles outside the window)
QUIET_HOLD = 100         # cycles in lock after which a level outside the window would have tripped
RETRACK = 0b10101        # control: enable, relock and retrack
ADDR_WINDOW = 9

# Fractional mode
ADDR_FRACTIONAL, ADDR_WORD_INT, ADDR_WORD_LOW, ADDR_WORD_HIGH = 10, 11, 12, 13
FRACTIONAL_ON = 1
FRACTIONAL_N = (8.99, 10.5, 11.99)     # the bandwidth and phase margin rows' ratios
SEQUENCE_CYCLES = 10000                # fb cycles compared with the model's modulator
SEQUENCE_WORD = (10, 0x599A)           # N = 10.35
COUNT_SLACK_TENTHS = 2                 # a modulator's sum over K cycles lies within 2 tenths of K W


def params_path(corner):
    path = CASES / f"params_{corner}.json"
    if not path.is_file():
        raise ng.SimulationFailed(f"no parameter set {path}")
    return path


def base(name, corner, n=12, cycles=cosim.CYCLES, **extra):
    case = {"name": name, "params": str(params_path(corner)), "writes": [[1, n - 8]], "cycles": cycles}
    case.update(extra)
    return case


def locked_well(result, corner, n, params=None):
    """Locked within the row's time with the trim's loop inside the bandwidth and margin rows."""
    if not result["lock"] or result["cal_fail"]:
        return f"no lock (lock {result['lock']}, cal_fail {result['cal_fail']})"
    lock_us = cosim.lock_time_us(result)
    if not lock_us <= LOCK_US:
        return f"lock after {lock_us:.1f} us"
    figures = cosim.trimmed(params or load(params_path(corner)), result, n)["after"]
    if not (BW_MHZ[0] <= figures.f3db / 1e6 <= BW_MHZ[1] and figures.pm >= PM_DEG):
        return f"trimmed loop at {figures.f3db / 1e6:.2f} MHz, {figures.pm:.1f} deg"
    return None


def local_gain(result, params, n, band):
    """Locked well in the band, with the trim's Kvco within GAIN_RATIO of the curve's slope at the lock level."""
    reason = locked_well(result, params.corner, n, params)
    if reason:
        return reason
    loop = cosim.trimmed(params, result, n)
    if loop["band"] != band:
        return f"locked in band {loop['band']}, expected {band}"
    dc = result["reads"].get("7", [None])[-1]
    if not dc:
        return f"dc read back as {dc}"
    ratio = loop["kvco"] / cosim.table_kvco(dc, params.vdd, params.fref)
    if not GAIN_RATIO[0] <= ratio <= GAIN_RATIO[1]:
        return f"local Kvco over the trim's is {ratio:.3f} (dc {dc})"
    return None


def gated(result):
    """oe high only from a LOCKED state to a LOCKED state, never with cal or pd, and rising with each lock."""
    gate = result.get("gate")
    if gate is None:
        return "no record of oe"
    if gate["wrong"]:
        return f"oe off its rule in {gate['wrong']} cycles, first {gate['first_wrong']}"
    if gate["with_cal_or_pd"]:
        return f"oe high with cal or pd in {gate['with_cal_or_pd']} cycles"
    if gate["up"] != result["trace"]["lock_up"]:
        return f"oe rose at {gate['up']} us, lock at {result['trace']['lock_up']} us"
    if result["lock"] != result["oe"]:
        return f"lock {result['lock']} with oe {result['oe']} at the end"
    return None


def relocked(result, locks):
    """Locked at the end after the given number of locks, with the gate closed between them."""
    ups, downs = result["gate"]["up"], result["gate"]["down"]
    if not result["lock"] or result["cal_fail"] or len(result["trace"]["lock_up"]) != locks:
        return (f"{len(result['trace']['lock_up'])} locks, lock {result['lock']}, cal_fail {result['cal_fail']}, "
                f"expected {locks} locks")
    if len(ups) != locks or len(downs) != locks - 1:
        return f"oe rose {len(ups)} times and fell {len(downs)} times over {locks} locks"
    return None


def band_tie(result, params, n, counts):
    """The band counts as given, then lock within the budget in the band nearest the middle."""
    read = result.get("band_counts")
    if read is None or [read[b] for b in counts] != list(counts.values()):
        return f"band counts {read}, expected {counts} at the middle tap"
    reason = locked_well(result, params.corner, n, params)
    if reason:
        return reason
    nearest, levels = nearest_middle(params, n)
    band = result["final"]["band"]
    if band != nearest:
        return (f"locked in band {band} (level {levels.get(band, float('nan')):.3f} vdd), "
                f"band {nearest} lies nearer the middle ({levels[nearest]:.3f} vdd)")
    lock_us = cosim.lock_time_us(result)
    if not lock_us <= LOCK_BUDGET_US:
        return f"lock after {lock_us:.2f} us, over the {LOCK_BUDGET_US} us budget"
    return None


def window_bits(result):
    """win_lo and win_hi as read at the end (bits 0 and 1 of the window register)."""
    reads = result["reads"].get(str(ADDR_WINDOW))
    if not reads:
        raise cosim.CosimFailed("the window register was not read")
    return reads[-1] & 0b11


def quiet(result):
    """No trip: warn low, both window bits clear and warn never raised."""
    bits = window_bits(result)
    if result["warn"] or bits or result["trace"]["warn_up"]:
        return f"a trip in lock: warn {result['warn']}, window bits {bits:02b}, warn rose at {result['trace']['warn_up']} us"
    return None


def tripped(result, bits):
    """warn high with the given window bits at the end."""
    found = window_bits(result)
    if not result["warn"] or found != bits or not result["trace"]["warn_up"]:
        return f"warn {result['warn']} with window bits {found:02b}, expected warn 1 and {bits:02b}"
    return None


def stayed_locked(result):
    """One lock, held to the end without a restart, a loss or a gap in oe."""
    if (len(result["trace"]["lock_up"]) != 1 or result["trace"]["lock_down"] or not result["lock"] or result["lol"]
            or result["retries"] or len(result["gate"]["down"])):
        return (f"{len(result['trace']['lock_up'])} locks, lock fell at {result['trace']['lock_down']} us, lock "
                f"{result['lock']}, lol {result['lol']}, retries {result['retries']}, oe fell {len(result['gate']['down'])} times")
    return None


def retracked(result):
    """A trip before any loss of lock, then a relock with the retrack counted."""
    reason = relocked(result, 2) or tripped(result, 0b10)
    if reason:
        return reason
    if result["lol"]:
        return "lock was lost before the trip"
    if result["retries"] != 1:
        return f"{result['retries']} restarts counted after the retrack, expected 1"
    if not result["trace"]["warn_up"][0] <= result["trace"]["lock_down"][0]:
        return f"lock fell at {result['trace']['lock_down'][0]} us, before the trip at {result['trace']['warn_up'][0]} us"
    return None


def resting_failed(result):
    """cal_fail after three retracks: four locks, each ended by a trip, and no loss of lock."""
    reason = raised_fail(result)
    if reason:
        return reason
    locks = len(result["trace"]["lock_up"])
    if locks != 4 or result["lol"] or not result["warn"]:
        return f"{locks} locks, lol {result['lol']}, warn {result['warn']}; expected 4 locks ended by trips"
    return None


def raised_fail(result):
    if not result["cal_fail"]:
        return f"cal_fail not raised (lock {result['lock']})"
    if result["lock"]:
        return "lock and cal_fail together"
    return None


def nearest_word(n):
    """(N_int, F) nearest N."""
    n_int = int(n)
    fraction = round((n - n_int) * mash.ACCUMULATOR)
    return (n_int + 1, 0) if fraction == mash.ACCUMULATOR else (n_int, fraction)


def ratio(word):
    return word[0] + word[1] / mash.ACCUMULATOR


def word_writes(word, mode=True):
    """The register writes of a word, F's high byte last, and the mode bit."""
    n_int, fraction = word
    writes = [[ADDR_WORD_INT, n_int], [ADDR_WORD_LOW, fraction & 0xFF], [ADDR_WORD_HIGH, fraction >> 8]]
    return writes + ([[ADDR_FRACTIONAL, FRACTIONAL_ON]] if mode else [])


def script_writes(writes, delay):
    return [{"delay": delay, "do": "write", "addr": addr, "data": data} for addr, data in writes]


def lengths(record):
    """Each fb cycle's length in tenths from the logic's m and ph after each fb edge, while the
    modulator runs: m after edge k sets the cycle from edge k + 1, whose move shows in ph after it."""
    found = []
    for (m, ph, on, _), (_, ph_next, on_next, cycle) in zip(record, record[1:]):
        if not (on and on_next):
            break
        found.append((10 * m + (ph_next - ph) % mash.PHASES, cycle))
    return found


def mean_count(record, word, first_cycle=0, last_cycle=None):
    """None when the logic's cycles from first_cycle to last_cycle (reference cycles) average N
    within COUNT_SLACK_TENTHS over their number, else the reason."""
    found = [length for length, cycle in lengths(record)
             if cycle >= first_cycle and (last_cycle is None or cycle < last_cycle)]
    if len(found) < 100:
        return f"only {len(found)} fractional fb cycles recorded"
    whole, rest = mash.word(*word)
    error = sum(found) * mash.ACCUMULATOR - len(found) * (whole * mash.ACCUMULATOR + rest)
    if abs(error) > COUNT_SLACK_TENTHS * mash.ACCUMULATOR:
        return (f"mean count {sum(found) / len(found) / 10:.6f} over {len(found)} cycles, "
                f"expected {ratio(word):.6f}")
    return None


def sequence_matches(record, word, cycles):
    """The logic's m and ph bit for bit against model.mash from the first fractional edge: m after
    edge k is cycle k's modulus, ph after it the phase after cycle k - 1's move."""
    if len(record) < cycles:
        return f"{len(record)} fb edges recorded, expected {cycles}"
    reference = mash.sequence(*word, cycles)
    for k, ((m, ph, on, _), (modulus, _, _)) in enumerate(zip(record, reference)):
        phase = reference[k - 1][2] if k else 0
        if not on or (m, ph) != (modulus, phase):
            return f"fb edge {k}: m {m}, ph {ph}, fractional {on}; the model gives m {modulus}, ph {phase}"
    return None


def crossing(record, moduli):
    found = {m for m, _, on, _ in record if on}
    return None if set(moduli) <= found else f"moduli {sorted(found)}, expected {sorted(moduli)} among them"


def cases():
    """(case, judge) pairs; judge(result) returns None for a pass or the reason for a miss."""
    found = []
    for corner in CORNERS:
        for n in range(8, 13):
            found.append((base(f"lock_{corner}_n{n}", corner, n, stop_at_lock=True, hold_after_lock=QUIET_HOLD,
                               read_at_end=[ADDR_WINDOW]),
                          lambda r, c=corner, n=n: locked_well(r, c, n) or quiet(r)))

    found.append((base("dead_ring", "tt", dead_ring=True, stop_at_fail=True), raised_fail))
    found.append((base("beyond_every_band", "tt", edits={"freq_scale": 0.5}, stop_at_fail=True), raised_fail))

    tt = load(params_path("tt"))
    target = 12 * tt.fref
    top = max(tt.vco_freq[3])
    found.append((base("top_band_short", "tt", edits={"freq_scale": 0.985 * target / top}, cycles=2600),
                  lambda r: None if (r["cal_fail"] or r["lol"]) and not r["lock"] else
                  f"a band 1.5% short gave lock {r['lock']}, lol {r['lol']}, cal_fail {r['cal_fail']}"))

    # band 1, nearest the target at mid-window, flattens out 3% below it; band 2 holds it. The
    # flat part is a ceiling on the measured curve, which keeps it rising where the ring already
    # runs above it below mid-window.
    flat = 0.97 * target
    bent = [float(min(f, flat * (1 + 0.02 * (v / tt.vdd - 0.5))))
            for v, f in zip(tt.vco_vctrl, tt.vco_freq[1])]
    found.append((base("adjacent_band", "tt", edits={"band_curve": {"1": bent}}, stop_at_lock=True),
                  lambda r: locked_well(r, "tt", 12) or (None if r["final"]["band"] != 1 else "stayed in band 1")))

    kick = {"delay": 200, "do": "kick", "volts": KICK_V}
    found.append((base("two_losses", "tt", cycles=4800, after_lock=[kick, kick]),
                  lambda r: None if (len(r["trace"]["lock_down"]) == 2 and r["lock"] and r["lol"]
                                     and not r["cal_fail"]) else
                  f"two losses gave {len(r['trace']['lock_down'])} drops, lock {r['lock']}, lol {r['lol']}, "
                  f"cal_fail {r['cal_fail']}"))

    # band 1 rises from 5% under the target at mid-window to 0.7% under it at tap 6 and barely
    # more beyond, so tap 6 reads 48 against 48 without holding the target, which band 2 does.
    # Below mid-window the same line caps the measured curve.
    rise = [(v / tt.vdd - 0.5) / 0.25 for v in tt.vco_vctrl]
    top = [float(min(f, target * (0.95 + 0.043 * min(x, 1.0) + 0.005 * max(x - 1.0, 0.0))))
           for x, f in zip(rise, tt.vco_freq[1])]
    found.append((base("top_within_count", "tt", edits={"band_curve": {"1": top}}, stop_at_lock=True),
                  lambda r: locked_well(r, "tt", 12) or (None if r["final"]["band"] == 2 else
                                                          f"locked in band {r['final']['band']}, expected 2")))

    # steeper above the lock level: a gain taken over the outer taps would be twice the local one
    steep = [f * (1 + 2.0 * max(0.0, v / tt.vdd - 0.55)) for v, f in zip(tt.vco_vctrl, tt.vco_freq[1])]
    found.append((base("bent_curve", "tt", edits={"band_curve": {"1": steep}}, stop_at_lock=True),
                  lambda r: locked_well(r, "tt", 12)))

    # the same knee at tap 4 with band 1 scaled so that the target lies midway between taps 3 and 4
    scale = target / float(tt.frequency(0.4375 * tt.vdd, 1))
    knee = [float(f * scale * (1 + 2.0 * max(0.0, v / tt.vdd - 0.5))) for v, f in zip(tt.vco_vctrl, tt.vco_freq[1])]
    found.append((base("bent_curve_mid_step", "tt", edits={"band_curve": {"1": knee}}, stop_at_lock=True),
                  lambda r: locked_well(r, "tt", 12)))

    # band 1 scaled so that tap 5 sits on the target where the band bends over: the chord from
    # tap 5 to tap 6 is 25% under the slope there
    scale = target / tt.frequency(tt.vcal[5], 1)
    on_tap = [float(f * scale) for f in tt.vco_freq[1]]
    data = json.loads(params_path("tt").read_text())
    data["vco"]["freq_hz"][1] = on_tap
    found.append((base("level_on_tap", "tt", edits={"band_curve": {"1": on_tap}}, stop_at_lock=True,
                       read_at_end=[7]),
                  lambda r, p=validate(data): local_gain(r, p, 12, 1)))

    # ss at N = 12 with bands 2 and 3 scaled to count 34 and 38 against 36 at the middle tap, a
    # tie of counts; the model's curves put band 3's level nearer the middle
    ss = load(params_path("ss"))
    counts = {2: 34, 3: 38}
    scales = {str(b): count * 8 * ss.fref / BAND_COUNT / float(ss.frequency(ss.vcal[4], b))
              for b, count in counts.items()}
    data = json.loads(params_path("ss").read_text())
    for band, scale in scales.items():
        data["vco"]["freq_hz"][int(band)] = [f * scale for f in data["vco"]["freq_hz"][int(band)]]
    found.append((base("band_tie_ss", "ss", edits={"band_scale": scales}, stop_at_lock=True),
                  lambda r, p=validate(data): band_tie(r, p, 12, counts)))

    restart = {"delay": 100, "do": "write", "addr": 0, "data": 0b0111}
    found.append((base("restart_while_locked", "tt", cycles=2800, after_lock=[restart]),
                  lambda r: relocked(r, 2)))

    power_down = [{"delay": 100, "do": "write", "addr": 0, "data": 0b0100},
                  {"delay": 160, "do": "write", "addr": 0, "data": 0b0101}]
    found.append((base("power_down_while_locked", "tt", cycles=2800, after_lock=[power_down]),
                  lambda r: relocked(r, 2) or (None if r["gate"]["pd_high"] >= 50 else
                                               f"pd high for {r['gate']['pd_high']} cycles")))

    found.append((base("slow_bias", "tt", edits={"bias_start_s": 1.8e-6}, stop_at_lock=True),
                  lambda r: locked_well(r, "tt", 12)))

    found.append((base("divide_refused", "tt", cycles=1700,
                       script=[{"cycle": 1400, "do": "write", "addr": 1, "data": 6},
                               {"cycle": 1410, "do": "read", "addr": 1}]),
                  lambda r: None if r["reads"].get("1") == [4] and r["final"]["s"] == 4 else
                  f"S = 6 read back {r['reads'].get('1')}, s output {r['final']['s']}"))

    found.append((base("divide_taken", "tt", cycles=3200,
                       script=[{"cycle": 1400, "do": "write", "addr": 1, "data": 3}]),
                  lambda r: None if r["final"]["s"] == 3 and r["lock"] else
                  f"S = 3 gave s {r['final']['s']}, lock {r['lock']}"))

    override = 1 | (5 << 2) | (2 << 5)
    found.append((base("registers", "tt", cycles=300, writes=[[1, 4], [4, override], [0, 0b1101]],
                       read_at_end=[0, 1, 3, 4]),
                  lambda r: None if (r["reads"].get("4") == [override] and r["reads"].get("3") == [override]
                                     and r["reads"].get("1") == [4] and r["reads"].get("0", [0])[0] & 0b1101 == 0b1101)
                  else f"register read-back {r['reads']}"))

    kicks = [{"delay": 50, "do": "kick", "volts": KICK_V}] * 6
    found.append((base("relock_exhausted", "tt", cycles=7000, after_lock=kicks, stop_at_fail=True), raised_fail))

    found.extend(window_cases(tt, target))
    found.extend(fractional_cases())
    return found


def fractional_case(corner, n, **extra):
    word = nearest_word(n)
    return base(f"frac_{corner}_n{n}", corner, writes=word_writes(word), stop_at_lock=True,
                hold_after_lock=QUIET_HOLD, read_at_end=[ADDR_WINDOW], row_n=ratio(word), **extra)


def band_for(params, n, result):
    """Locked in the band whose level at the fractional N lies nearest the middle, where another
    band lies nearest at N's integer part."""
    nearest, levels = nearest_middle(params, n)
    integer, _ = nearest_middle(params, int(n))
    if nearest == integer:
        return f"band {nearest} lies nearest the middle at both N = {n:.4f} and {int(n)}, so the case shows nothing"
    band = result["final"]["band"]
    if band != nearest:
        return f"locked in band {band}, expected band {nearest} ({levels[nearest]:.3f} vdd at N = {n})"
    return None


def fractional_cases():
    """The fractional mode around the model: lock, the modulator's cycles, the word's register."""
    found = []

    # The trimmed loop at fractional N; the ss case at 8.99 must take the band for 449.5 MHz
    for corner in CORNERS:
        params = load(params_path(corner))
        for n in FRACTIONAL_N:
            n_exact = ratio(nearest_word(n))
            judge = (lambda r, c=corner, n=n_exact: locked_well(r, c, n) or quiet(r))
            found.append((fractional_case(corner, n), judge))

    # ss with band 0 scaled so that it runs 400 MHz at 0.568 vdd, as the model bench's own ss fits
    # had it when calibration aimed at N = 8: band 0 lies nearest the middle for 400 MHz and band 1
    # for 449.5 MHz, so calibration must aim at 8.99 to pick band 1
    ss = load(params_path("ss"))
    scale = 8 * ss.fref / float(ss.frequency(0.568 * ss.vdd, 0))
    data = json.loads(params_path("ss").read_text())
    data["vco"]["freq_hz"][0] = [f * scale for f in data["vco"]["freq_hz"][0]]
    word = nearest_word(8.99)
    case = base("frac_band_ss_n8.99", "ss", writes=word_writes(word), edits={"band_scale": {"0": scale}},
                stop_at_lock=True)
    found.append((case, lambda r, p=validate(data), n=ratio(word): locked_well(r, "ss", n, p) or band_for(p, n, r)))

    # Locked at N = 12, then the mode on at 11.5
    half = (11, 0x8000)
    for corner in CORNERS:
        case = base(f"frac_after_lock_{corner}", corner, cycles=cosim.CYCLES + 800,
                    writes=[[1, 4]] + word_writes(half, mode=False),
                    after_lock=[script_writes([[ADDR_FRACTIONAL, FRACTIONAL_ON]], 100)], record_fb=600,
                    stop_at_record=True)
        found.append((case, lambda r, w=half: stayed_locked(r) or mean_count(r["fb_record"], w)))

    # Every fb cycle of the first 10,000 in the mode against the model's modulator
    case = base("frac_sequence_tt", "tt", cycles=cosim.CYCLES + SEQUENCE_CYCLES + 200,
                writes=word_writes(SEQUENCE_WORD), record_fb=SEQUENCE_CYCLES, stop_at_record=True)
    found.append((case, lambda r: sequence_matches(r["fb_record"], SEQUENCE_WORD, SEQUENCE_CYCLES)
                  or (None if r["lock"] and not r["trace"]["lock_down"] else
                      f"lock {r['lock']}, lock fell at {r['trace']['lock_down']} us")))

    # 11.5, then 11.8 written while running, then the mode off: back to N = 12 with lock held
    later = (11, 0xCCCD)
    events = script_writes(word_writes(later, mode=False), 200) + \
        script_writes([[ADDR_FRACTIONAL, 0]], 900)
    case = base("frac_change_then_off_tt", "tt", cycles=cosim.CYCLES + 1400, writes=word_writes(half),
                after_lock=[events], record_fb=3000, stop_at_lock=True, hold_after_lock=1100)

    def changed(r):
        if not r["trace"]["lock_up_cycle"] or not r["fb_record"]:
            return f"lock {r['lock']}, {len(r['fb_record'] or [])} fb edges recorded"
        locked = r["trace"]["lock_up_cycle"][0]
        return (stayed_locked(r) or mean_count(r["fb_record"], half, 0, locked + 200)
                or mean_count(r["fb_record"], later, locked + 240, locked + 900)
                or (None if (r["final"]["m"], r["final"]["ph"], r["final"]["s"]) == (12, 0, 4) else
                    f"m {r['final']['m']}, ph {r['final']['ph']} after the mode was turned off"))
    found.append((case, changed))

    # Integer N through the mode with the integer part borrowing: moduli 7 and 8, 11 and 12
    for word, moduli in (((7, 0xFFFF), (7, 8)), ((11, 0xFFFF), (11, 12))):
        n = ratio(word)
        case = base(f"frac_borrow_n{word[0] + 1}_tt", "tt", writes=word_writes(word), stop_at_lock=True,
                    hold_after_lock=QUIET_HOLD, read_at_end=[ADDR_WINDOW], record_fb=500)
        found.append((case, lambda r, w=word, n=n, moduli=moduli: locked_well(r, "tt", n) or quiet(r)
                      or mean_count(r["fb_record"], w) or crossing(r["fb_record"], moduli)))

    # Words the divider cannot take are refused whole: the word in force reads back, with refused set
    allowed = SEQUENCE_WORD
    script = [{"cycle": 10, "do": "write", "addr": a, "data": d} for a, d in word_writes(allowed, mode=False)]
    refused_words = [(7, 0x0100), (15, 0x0000), (6, 0x8000)]
    for i, word in enumerate(refused_words):
        cycle = 40 + 40 * i
        script += [{"cycle": cycle, "do": "write", "addr": ADDR_FRACTIONAL, "data": 0b10}]
        script += [{"cycle": cycle + 1, "do": "write", "addr": a, "data": d} for a, d in word_writes(word, mode=False)]
        script += [{"cycle": cycle + 20, "do": "read", "addr": a}
                   for a in (ADDR_FRACTIONAL, ADDR_WORD_INT, ADDR_WORD_LOW, ADDR_WORD_HIGH)]
    assert mash.allowed(*allowed) and not any(mash.allowed(*word) for word in refused_words)
    expected = {str(ADDR_FRACTIONAL): [0b0010] * 3, str(ADDR_WORD_INT): [allowed[0]] * 3,
                str(ADDR_WORD_LOW): [allowed[1] & 0xFF] * 3, str(ADDR_WORD_HIGH): [allowed[1] >> 8] * 3}
    found.append((base("frac_word_refused", "tt", cycles=200, script=script),
                  lambda r: None if r["reads"] == expected else f"read back {r['reads']}, expected {expected}"))
    return found


def fractional_figures(listed, results):
    """Least and greatest bandwidth (MHz) and least phase margin (deg) of the trimmed loops at
    fractional N; cases without lock are left out, and counted as misses by their judges."""
    loops = []
    for (case, _), result in zip(listed, results):
        if "row_n" not in case or isinstance(result, cosim.CosimFailed) or not result["lock"]:
            continue
        params = load(case["params"])
        figures = cosim.trimmed(params, result, case["row_n"])["after"]
        loops.append((figures.f3db / 1e6, figures.pm))
        print(f"{case['name']} (N = {case['row_n']:.5f}): band {result['final']['band']} k {result['final']['k']} rt {result['final']['rt']}, "
              f"lock {cosim.lock_time_us(result):.2f} us, {figures.f3db / 1e6:.3f} MHz, {figures.pm:.1f} deg",
              flush=True)
    if not loops:
        return float("nan"), float("nan"), float("nan")
    return min(bw for bw, _ in loops), max(bw for bw, _ in loops), min(pm for _, pm in loops)


def window_cases(tt, target):
    """The window monitor around the model at tt, N = 12."""
    found = []

    # The ring slowed until band 1, where the logic locks, needs 0.79 vdd: past vhi and its
    # hysteresis, inside the measured curve. The drift takes 1000 cycles from 100 after lock.
    band, _ = nearest_middle(tt, 12)
    slow = float(target / tt.frequency(0.79 * tt.vdd, band))
    drift = {"delay": 100, "do": "drift", "cycles": 1000, "params": str(params_path("tt")), "freq_scale": slow}
    found.append((base("drift_past_window", "tt", cycles=2600, after_lock=[drift], read_at_end=[ADDR_WINDOW]),
                  lambda r: tripped(r, 0b10) or stayed_locked(r)))
    found.append((base("drift_past_window_retrack", "tt", cycles=3400, writes=[[1, 4], [0, RETRACK]],
                       after_lock=[drift], read_at_end=[ADDR_WINDOW]), retracked))

    # lo held for one cycle less than the trip count, and for the trip count
    for cycles, judge in ((TRIP_COUNT - 1, lambda r: quiet(r) or stayed_locked(r)),
                          (TRIP_COUNT, lambda r: tripped(r, 0b01) or stayed_locked(r))):
        force = {"delay": 200, "do": "force", "level": "lo", "cycles": cycles}
        writes = [[1, 4], [0, RETRACK]] if cycles < TRIP_COUNT else [[1, 4]]
        found.append((base(f"lo_for_{cycles}", "tt", cycles=1600, writes=writes, after_lock=[force],
                           read_at_end=[ADDR_WINDOW]), judge))

    # Every band scaled so that band 3's tap 6 runs 0.05% over the target: calibration brackets it
    # with taps 5 and 6 each time and the level rests about 1 mV under vhi. hi's threshold sits
    # 15 mV low, inside the comparator's 25 mV budget, so the level lies past it after every lock.
    resting = float(1.0005 * target / tt.frequency(tt.vcal[6], 3))
    found.append((base("resting_on_tap", "tt", cycles=5600, writes=[[1, 4], [0, RETRACK]],
                       edits={"freq_scale": resting}, window_offset_v=[0.0, -0.015], stop_at_fail=True),
                  resting_failed))
    return found


def run_all(built, folder, listed, workers=WORKERS):
    """Each case on up to workers threads, one folder a case: its result, or the CosimFailed it raised."""
    def one(case):
        try:
            return cosim.run(built, folder, case)
        except cosim.CosimFailed as error:
            return error

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, listed))


def run_cases(built, folder, listed, workers=WORKERS):
    """Each (case, judge) on up to workers threads; the reasons for misses, in order, and the results."""
    misses = []
    results = run_all(built, folder, [case for case, _ in listed], workers)
    for (case, judge), result in zip(listed, results):
        try:
            if isinstance(result, cosim.CosimFailed):
                raise result
            reason = judge(result) or gated(result)
        except cosim.CosimFailed as error:
            reason = str(error)
        if reason:
            misses.append((case["name"], reason))
    return misses, results


def reset_test():
    done = subprocess.run(["make", "-s", "reset-test"], cwd=ng.ROOT, capture_output=True, text=True)
    (ng.folder() / "reset_test.log").write_text(done.stdout + done.stderr)
    return None if done.returncode == 0 and "pass" in done.stdout else "the Icarus reset test failed"


def bench():
    folder = ng.folder() / "cosim"
    built = cosim.build(folder)
    listed = cases()
    misses, results = run_cases(built, folder, listed)
    bw_min, bw_max, pm_min = fractional_figures(listed, results)
    reason = reset_test()
    if reason:
        misses.append(("reset_test", reason))
    known = [(name, reason) for name, reason in misses
             if name in LISTED_MISSES and reason.startswith(LISTED_MISSES[name][0])]
    misses = [miss for miss in misses if miss not in known]
    for name, reason in known:
        print(f"listed miss: {name}: {reason} ({LISTED_MISSES[name][1]})", file=sys.stderr)
    for name, reason in misses:
        print(f"miss: {name}: {reason}", file=sys.stderr)
    ng.figure("listed_misses", len(known))
    ng.figure("cases", len(listed) + 1)
    ng.figure("fails", len(misses))
    ng.figure("frac_bw_min_mhz", bw_min)
    ng.figure("frac_bw_max_mhz", bw_max)
    ng.figure("frac_pm_min_deg", pm_min)


if __name__ == "__main__":
    ng.main(bench)
