"""Fractional mode: mean count, spur and records on known sequences; the model's figures."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from harness import fractional as fr  # noqa: E402
from model import frac, mash, noise, trim  # noqa: E402
from model.params import load  # noqa: E402
from model.smallsignal import SampledLoop  # noqa: E402

FREF = 50e6
HALF = 1 << 15           # F of N = 11.5: W = 115 tenths exactly


def flat(gain):
    return lambda f: np.full(np.shape(f), gain, complex)


@pytest.fixture(scope="module")
def tt():
    params = load(frac.TT_SET)
    table = trim.read(frac.TRIM_TABLE)
    return params, table


# mean count

def test_mean_known():
    assert fr.mean_error_ppm([110, 120] * 50, 11, HALF) == 0.0
    # a mean of 115.5 tenths against 115
    assert fr.mean_error_ppm([110, 121] * 50, 11, HALF) == pytest.approx(1e6 * 0.5 / 115)
    assert fr.mean_error_ppm([121, 110] * 50, 11, HALF) == pytest.approx(1e6 * 0.5 / 115)
    # N = 11.01: W = 110 + 655 * 10 / 2^16 tenths
    w = 110 + 6550 / 65536
    assert fr.mean_error_ppm([110] * 9 + [111], 11, 655) == pytest.approx(1e6 * (110.1 / w - 1))


def test_mean_of_model_sequence_over_its_period_is_exact():
    for word in ((11, 655), (8, 1), (9, 21845)):
        lengths, _ = fr.cycles(fr.expected(*word, frac.PERIOD + 1), frac.PERIOD)
        assert fr.mean_error_ppm(lengths, *word) == 0.0
        assert abs(fr.mean_error_ppm(lengths[:1 << 16], *word)) < 1


def test_cycles_from_records_in_both_orders():
    records = np.array([(11, 0), (11, 3), (11, 7)])
    lengths, phases = fr.cycles(records, 2)
    assert lengths.tolist() == [113, 114] and phases.tolist() == [3, 7]
    # reversed, each move wraps past phase 9
    lengths, phases = fr.cycles(records[::-1], 2)
    assert lengths.tolist() == [116, 117] and phases.tolist() == [3, 0]


def test_records_match_model_and_count_mismatches():
    expected = fr.expected(11, 655, 300)
    assert fr.mismatches(expected, 11, 655, 300) == 0
    wrong = expected.copy()
    wrong[[5, 200], 1] = (wrong[[5, 200], 1] + 1) % 10
    assert fr.mismatches(wrong, 11, 655, 300) == 2
    # the phase is one edge behind the modulus
    sequence = mash.sequence(11, 655, 300)
    assert expected[0, 1] == 0 and expected[1:, 1].tolist() == [s[2] for s in sequence[:-1]]


@pytest.mark.parametrize("lengths", [[], [110, math.nan], [110.5, 111], [[110, 111]], [110, math.inf]])
def test_mean_refuses_bad_sequences(lengths):
    with pytest.raises(fr.FractionalError):
        fr.mean_error_ppm(lengths, 11, HALF)


def test_records_refuse_short_or_wrong():
    records = fr.expected(11, 655, 10)
    with pytest.raises(fr.FractionalError):
        fr.cycles(records, 10)                   # 10 cycles need 11 records
    with pytest.raises(fr.FractionalError):
        fr.cycles(np.array([(11, 0), (16, 3)]), 1)
    with pytest.raises(fr.FractionalError):
        fr.cycles(np.array([(11, 0), (11, 10)]), 1)
    with pytest.raises(fr.FractionalError):
        fr.cycles(np.array([(11, 0), (11, math.nan)]), 1)
    with pytest.raises(fr.FractionalError):
        fr.cycles(np.array([11, 0, 11, 3]), 1)


# the testbench's record

GOOD = "word 11 655\nb0b0b0b1\nb1\nword 8 1\n8080808080\ndone 2 5\n"


def test_parse_known():
    found = fr.parse(GOOD)
    assert [(n, f) for n, f, _ in found] == [(11, 655), (8, 1)]
    assert found[0][2].tolist() == [[11, 0], [11, 0], [11, 0], [11, 1], [11, 1]]
    assert found[1][2].tolist() == [[8, 0]] * 5


@pytest.mark.parametrize("text", [
    "",
    "word 11 655\nb0b0b0b1\nb1\n",                          # no closing line
    "word 11 655\nb0b0b0b1\nb1\ndone 1 6\n",                # fewer edges than the closing line
    "word 11 655\nb0b0xzb1\nb1\ndone 1 5\n",                # an unknown digit
    "word 11 655\nb0b0b0b1b\nb1\ndone 1 5\n",               # half a record
    "word 11 655\nb0 b0 b0 b1 b1\ndone 1 5\n",
    "word 11\nb0b0b0b1b1\ndone 1 5\n",
    "b0b0b0b1b1\nword 11 655\ndone 1 0\n",                  # edges before any word
    "word 11 655\nb0b0b0b1b1\ndone 2 5\n",                  # a word missing
    "word 11 655\nb0b0b0b1b1\ndone 1 5\nb0\n",              # past the end
])
def test_parse_refuses_garbled(text):
    with pytest.raises(fr.FractionalError):
        fr.parse(text)


# spur

def test_spur_of_known_tones_in_both_orders():
    k = np.arange(1000)
    low = np.cos(2 * np.pi * 20 * k / 1000)          # 1 MHz
    high = np.cos(2 * np.pi * 70 * k / 1000 + 0.3)   # 3.5 MHz
    dbc, offset = fr.spur(1e-3 * low + 4e-4 * high, flat(0.5), FREF)
    assert dbc == pytest.approx(20 * math.log10(math.pi * 0.5 * 1e-3), abs=1e-9)
    assert offset == pytest.approx(1e6)
    dbc, offset = fr.spur(4e-4 * low + 1e-3 * high, flat(0.5), FREF)
    assert dbc == pytest.approx(20 * math.log10(math.pi * 0.5 * 1e-3), abs=1e-9)
    assert offset == pytest.approx(3.5e6)
    # the same sequence run backwards has the same lines
    assert fr.spur((1e-3 * low + 4e-4 * high)[::-1], flat(0.5), FREF)[0] == pytest.approx(
        fr.spur(1e-3 * low + 4e-4 * high, flat(0.5), FREF)[0])


def test_spur_through_the_loop_and_at_nyquist():
    loop = SampledLoop(24e-6, 8e3, 60e-12, 3.75e-12, 46e6, 12, FREF)
    k = np.arange(400)
    dbc, offset = fr.spur(2e-3 * np.sin(2 * np.pi * 8 * k / 400), loop.closed_loop_response, FREF)
    gain = abs(loop.closed_loop_response(1e6)[0])
    assert offset == pytest.approx(1e6)
    assert dbc == pytest.approx(20 * math.log10(math.pi * gain * 2e-3), abs=1e-9)
    dbc, offset = fr.spur(3e-3 * (-1.0) ** k, flat(1.0), FREF)
    assert offset == pytest.approx(FREF / 2) and dbc == pytest.approx(20 * math.log10(math.pi * 3e-3))


@pytest.mark.parametrize("errors", [[], [0.0, 0.1, 0.2], [0.0, math.nan, 0.1, 0.2], [[0.0, 0.1, 0.2, 0.3]]])
def test_spur_refuses_bad_sequences(errors):
    with pytest.raises(fr.FractionalError):
        fr.spur(errors, flat(1.0), FREF)


def test_spur_refuses_flat_sequence_and_bad_loop():
    with pytest.raises(fr.FractionalError):
        fr.spur(np.zeros(64), flat(1.0), FREF)
    with pytest.raises(fr.FractionalError):
        fr.spur(np.cos(np.arange(64)), lambda f: np.full(np.shape(f), np.nan), FREF)


def test_edge_errors_add_the_spacing():
    lengths = [115, 115, 115, 115]
    phases = [5, 0, 5, 0]
    spacing = np.zeros(10)
    spacing[5] = 0.002
    assert fr.edge_errors(lengths, phases, 11, HALF).tolist() == [0, 0, 0, 0]
    assert fr.edge_errors(lengths, phases, 11, HALF, spacing) == pytest.approx([0.002, 0, 0.002, 0])
    with pytest.raises(fr.FractionalError):
        fr.edge_errors(lengths, phases[:3], 11, HALF)
    with pytest.raises(fr.FractionalError):
        fr.edge_errors(lengths, phases, 11, HALF, spacing[:9])


# the model's figures

def test_quantisation_edges_hold_the_differenced_variance():
    f = np.linspace(0, FREF / 2, 200001)
    for step in (frac.TENTH, frac.WHOLE):
        total = np.trapezoid(frac.quantisation_edges(f, FREF, step), f)
        assert total == pytest.approx(2 * step ** 2 / 12, rel=1e-6)


def test_quantisation_jitter_scales_with_the_step(tt):
    params, table = tt
    loop = frac.calibrated(params, 11.5, table).loop
    assert frac.quantisation_jitter(loop, frac.WHOLE) == pytest.approx(10 * frac.quantisation_jitter(loop, frac.TENTH))


@pytest.mark.parametrize("word", [(11, 655), (9, 12345), (8, 1)])
def test_white_quantiser_against_the_modulator(tt, word):
    """The modulator's own sequence through the loop, 10 kHz to 25 MHz, within 2% of the white quantiser."""
    params, table = tt
    loop = frac.calibrated(params, 11.5, table).loop
    quantisation, _ = frac.model_parts(*word)
    f = params.fref * np.arange(1, frac.PERIOD // 2 + 1) / frac.PERIOD
    beta = frac.line_weights(frac.PERIOD, loop.closed_loop_response(f)) * np.abs(
        np.fft.rfft(quantisation)[1:frac.PERIOD // 2 + 1])
    inside = (f >= noise.BAND[0]) & (f <= noise.BAND[1])
    sequence = math.sqrt(np.sum(beta[inside] ** 2 / 2))
    white = math.sqrt(noise.integrate(noise.grid(), frac.quantisation_phase(loop, noise.grid(), frac.TENTH)))
    assert sequence == pytest.approx(white, rel=0.02)


def test_modulator_closes_its_period():
    for word in ((11, 655), (9, 12345), (8, 1), (11, 65535)):
        quantisation, phases = frac.model_parts(*word)
        assert len(quantisation) == frac.PERIOD and quantisation[-1] == 0.0 and phases[-1] == 0


def test_spur_draws_against_every_bin_and_the_measurement(tt):
    params, table = tt
    word = (11, 655)
    quantisation, phases = frac.model_parts(*word)
    cal = frac.calibrated(params, frac.ratio(*word), table)
    f = params.fref * np.arange(1, frac.PERIOD // 2 + 1) / frac.PERIOD
    closed = cal.loop.closed_loop_response(f)
    spacing = frac.draws(frac.SPACING_WIDE_3SIGMA, count=6)
    spurs, bins = frac.spur_draws(quantisation, phases, closed, spacing)

    weights = frac.line_weights(frac.PERIOD, closed)
    q = np.fft.rfft(quantisation)[1:]
    indicators = np.array([np.fft.rfft(phases == p)[1:] for p in range(10)])
    every = weights * np.abs(q + spacing @ indicators)
    assert spurs == pytest.approx(20 * np.log10(every.max(axis=1) / 2), abs=1e-9)
    assert bins.tolist() == (every.argmax(axis=1) + 1).tolist()

    lengths = mash.TENTHS * np.array([s[0] for s in mash.sequence(*word, frac.PERIOD)]) + np.array(
        [s[1] for s in mash.sequence(*word, frac.PERIOD)])
    for draw in (0, 5):
        errors = fr.edge_errors(lengths, phases, *word, spacing[draw])
        dbc, offset = fr.spur(errors, cal.loop.closed_loop_response, params.fref)
        assert dbc == pytest.approx(spurs[draw], abs=1e-6)
        assert offset == pytest.approx(f[bins[draw] - 1])


def test_spur_of_a_turning_pointer(tt):
    """N = 11.01 turns the pointer once in 100 cycles: one spacing error on one phase gives a line
    at 500 kHz of amplitude 2 e sin(pi / 10) / pi against the staircase's, near enough."""
    params, table = tt
    word = (11, 655)
    quantisation, phases = frac.model_parts(*word)
    cal = frac.calibrated(params, frac.ratio(*word), table)
    f = params.fref * np.arange(1, frac.PERIOD // 2 + 1) / frac.PERIOD
    closed = cal.loop.closed_loop_response(f)
    spacing = np.zeros((1, 10))
    spacing[0, 3] = 1e-2
    spurs, bins = frac.spur_draws(np.zeros(frac.PERIOD), phases, closed, spacing)
    offset = f[bins[0] - 1]
    assert offset == pytest.approx(500e3, rel=2e-3)
    # a pulse one tenth of the turn wide: first harmonic 2 e sin(pi / 10) / pi
    amplitude = 2 * 1e-2 * math.sin(math.pi / 10) / math.pi
    gain = abs(cal.loop.closed_loop_response(offset)[0])
    assert spurs[0] == pytest.approx(20 * math.log10(math.pi * gain * amplitude), abs=0.3)


def test_fractions_are_fixed_and_allowed():
    words = frac.fractions()
    assert words == frac.fractions()
    assert len(words) == 64 and len(set(words)) == 64
    assert all(mash.allowed(*word) for word in words)
    assert (11, 655) in words and (11, HALF) in words
    assert all(8 <= frac.ratio(*word) < 12 for word in words)
    near = [w for w in words if min(w[1], mash.ACCUMULATOR - w[1]) < 700]
    assert len(near) >= 8


def test_calibrated_band_nearest_the_middle(tt):
    params, table = tt
    cal = frac.calibrated(params, 11.5, table)
    levels = {b: params.lock_level(b, 11.5) / params.vdd for b in (1, 2)}
    assert cal.band == 1 and cal.level / params.vdd == pytest.approx(levels[1])
    assert abs(levels[1] - 0.5) < abs(levels[2] - 0.5)
    assert (cal.k, cal.rt) == trim.apply(table, cal.dc, 11.5)
    with pytest.raises(ValueError):
        frac.calibrated(params, 30.0, table)


def test_jitter_at_575_scales_the_sources(tt):
    """The 575 MHz estimate: the ring's sources scaled by (11.5 / 12)^2 through the loop at N = 11.5,
    the pump's by its current, the filter's by 4kTR of its R."""
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
    import jitter

    params, table = tt
    f = noise.grid()
    loop = frac.calibrated(params, 12, table).loop
    ring = {name: 1e-9 * (1e6 / f) ** 2 for name in jitter.RING_SOURCES}
    table_f = np.geomspace(1e3, 1e10, 141)
    pump = (table_f, np.full(len(table_f), 1e-12))
    resistor = (table_f, np.sqrt(noise.resistor_at_vctrl(loop.r, params.c1, params.c2, params.temp, table_f)))
    nodes = {"node": (1e-26, 0.0)}
    cal, spectra = jitter.fractional_spectra(params, f, ring, loop, pump, resistor, nodes, nodes)
    assert cal.loop.n == 11.5
    assert spectra["ring_thermal"] == pytest.approx((11.5 / 12) ** 2 * noise.vco_gain(cal.loop, f) * ring["ring_thermal"])
    assert spectra["pump"] == pytest.approx(cal.loop.icp / loop.icp * noise.pump_gain(cal.loop, f)
                                            * noise.gated(f, pump[0], pump[1] ** 2, params.reset, params.fref))
    own = noise.resistor_at_vctrl(cal.loop.r, params.c1, params.c2, params.temp, f)
    assert spectra["resistor"] == pytest.approx(noise.control_gain(cal.loop, f) * own, rel=1e-3)
