from math import atan, degrees, log, sqrt
from pathlib import Path

import numpy as np
import pytest

import measure

CASES = Path(__file__).resolve().parent / "cases"

# the files in cases/ are written by cases/make_cases.py: rc_ladder_ac.dat, rc_ladder_ac_single.dat and
# divider_tran.dat by ngspice 45 from cases/cases.sp, a 1 kOhm, 1 nF two-section RC ladder and a
# 2 kOhm, 2 kOhm divider driven by pwl(0 0 1u 1 2u -0.5 3u 0.25)
R = 1e3
C = 1e-9


def rc_ladder(freq):
    s = 2j * np.pi * freq
    load = 1 / (s * C) * (R + 1 / (s * C)) / (1 / (s * C) + R + 1 / (s * C))
    first = load / (R + load)
    return first, first / (1 + s * R * C)


def biquad(freq, f0, q, a, b):
    s = 2j * np.pi * freq
    w0 = 2 * np.pi * f0
    denominator = (s / w0) ** 2 + s / (w0 * q) + 1
    return a / denominator, b * (s / (w0 * q)) / denominator


# wrdata reading

def test_read_complex_matches_rc_ladder():
    freq, (out, out2) = measure.read_complex(CASES / "rc_ladder_ac.dat", 2)
    assert freq.size == 17
    assert freq[0] == 1e3 and freq[-1] == 1e7
    first, second = rc_ladder(freq)
    assert np.allclose(out, first, rtol=1e-6, atol=1e-8)
    assert np.allclose(out2, second, rtol=1e-6, atol=1e-8)


def test_read_complex_single_scale():
    freq, vectors = measure.read_complex(CASES / "rc_ladder_ac.dat", 2)
    single_freq, single_vectors = measure.read_complex(
        CASES / "rc_ladder_ac_single.dat", 2, single_scale=True)
    assert np.array_equal(freq, single_freq)
    for vector, single in zip(vectors, single_vectors):
        assert np.array_equal(vector, single)


def test_read_real_divider():
    time, (source, half) = measure.read_real(CASES / "divider_tran.dat", 2)
    assert time[0] == 0 and time[-1] == pytest.approx(3e-6)
    assert np.allclose(half, source / 2, atol=1e-8)
    assert source[np.argmin(np.abs(time - 1e-6))] == pytest.approx(1.0)
    assert source[np.argmin(np.abs(time - 2e-6))] == pytest.approx(-0.5)


def test_read_columns_shape():
    data = measure.read_columns(CASES / "divider_tran.dat", 4)
    assert data.shape == (67, 4)


def test_wrong_vector_count_names_line_one():
    with pytest.raises(ValueError, match=r"rc_ladder_ac\.dat:1: expected 3 columns, found 6"):
        measure.read_complex(CASES / "rc_ladder_ac.dat", 1)


def test_missing_file():
    with pytest.raises(FileNotFoundError, match="absent.dat"):
        measure.read_columns(CASES / "absent.dat", 2)


def test_empty_file(tmp_path):
    path = tmp_path / "empty.dat"
    path.write_text("\n")
    with pytest.raises(ValueError, match=r"empty\.dat: no data"):
        measure.read_columns(path, 2)


def test_short_row():
    with pytest.raises(ValueError, match=r"wrdata_short_row\.dat:2: expected 6 columns, found 5"):
        measure.read_complex(CASES / "wrdata_short_row.dat", 2)


def test_bad_number():
    with pytest.raises(ValueError, match=r"wrdata_bad_number\.dat:3: not a number"):
        measure.read_complex(CASES / "wrdata_bad_number.dat", 2)


def test_scales_disagree(tmp_path):
    path = tmp_path / "scales.dat"
    path.write_text("1e3 1 0 1e3 1 0\n2e3 1 0 3e3 1 0\n")
    with pytest.raises(ValueError, match="scale of vector 2"):
        measure.read_complex(path, 2)


# worst value

@pytest.mark.parametrize("values, index, value", [
    ([1.0, 3.0, 2.0], 1, 3.0),
    ([3.0, 1.0, 2.0], 0, 3.0),
    ([2.0, 1.0, 3.0], 2, 3.0),
])
def test_worst_highest(values, index, value):
    assert measure.worst(values) == (index, value)


@pytest.mark.parametrize("values, index, value", [
    ([2.0, -1.0, 5.0], 1, -1.0),
    ([-1.0, 2.0, 5.0], 0, -1.0),
    ([5.0, 2.0, -1.0], 2, -1.0),
])
def test_worst_lowest(values, index, value):
    assert measure.worst(values, higher_is_worse=False) == (index, value)


@pytest.mark.parametrize("values", [[], [1.0, float("nan")]])
def test_worst_refuses(values):
    with pytest.raises(ValueError):
        measure.worst(values)


# biquad fit

FIT_FREQ = np.logspace(5, 8, 61)


@pytest.mark.parametrize("f0, q, a, b", [
    (5e6, 0.6, -1 / 5630, 1 / 5630),
    (5e6, 0.707, -1 / 5630, 1 / 5630),
    (5e6, 0.8, -1 / 5630, 1 / 5630),
    (5e6, 0.707, 2e-4, -5e-4),
    (3.2e6, 0.707, -1 / 5630, 1 / 5630),
    (7.5e6, 0.65, 3e-4, 1e-4),
])
@pytest.mark.parametrize("noise", [0.0, 0.001])
def test_fit_biquad(f0, q, a, b, noise):
    # keep the noise at 0.1 %, because the fit's spread is at the Cramer-Rao bound
    # and 0.5 % noise would already spread f0 by 0.1 % (one sigma)
    lp, bp = biquad(FIT_FREQ, f0, q, a, b)
    rng = np.random.default_rng(7)
    size = FIT_FREQ.size
    lp = lp + noise * abs(a) * (rng.standard_normal(size) + 1j * rng.standard_normal(size))
    bp = bp + noise * abs(b) * (rng.standard_normal(size) + 1j * rng.standard_normal(size))

    fit = measure.fit_biquad(FIT_FREQ, lp, bp)
    assert fit.f0 == pytest.approx(f0, rel=1e-3)
    assert fit.q == pytest.approx(q, rel=5e-3)
    assert fit.a == pytest.approx(a, rel=1e-2)
    assert fit.b == pytest.approx(b, rel=1e-2)


def test_fit_uses_only_the_band():
    lp, bp = biquad(FIT_FREQ, 5e6, 0.707, -1 / 5630, 1 / 5630)
    outside = (FIT_FREQ < 1e6) | (FIT_FREQ > 10e6)
    lp[outside] *= 3
    bp[outside] *= -1
    fit = measure.fit_biquad(FIT_FREQ, lp, bp)
    assert fit.f0 == pytest.approx(5e6, rel=1e-6)
    assert fit.q == pytest.approx(0.707, rel=1e-6)


def test_fit_needs_six_points():
    freq = np.array([0.5e6, 1e6, 2e6, 4e6, 6e6, 9e6, 20e6])
    lp, bp = biquad(freq, 5e6, 0.707, -1.0, 1.0)
    with pytest.raises(ValueError, match="5 points"):
        measure.fit_biquad(freq, lp, bp)


def test_fit_needs_signal():
    zero = np.zeros(FIT_FREQ.size, dtype=complex)
    with pytest.raises(ValueError, match="no signal"):
        measure.fit_biquad(FIT_FREQ, zero, zero)


def lagging_biquad(freq, pole):
    """Node equations of the biquad, Rx exact and C2/C1 = 2 for 5 MHz, with every mirror output
    lagging by one pole; cc1's X current reaches n1 directly."""
    s = 2j * np.pi * freq
    c1, c2 = 1.0, 2.0
    rx = 1 / (2 * np.pi * 5e6 * np.sqrt(c1 * c2))
    lag = 1 / (1 + s / (2 * np.pi * pole))
    v1 = (1 / rx) / (c1 * s + 1 / rx + lag ** 2 / (rx ** 2 * c2 * s))
    v2 = -lag * v1 / (rx * c2 * s)
    return lag * v2 / rx, lag * v1 / rx


def test_fit_reads_output_lag_as_low_f0():
    # 286 MHz is 1 degree at 5 MHz; the fit reads 1.6 % low and Q high, while the magnitude corner is high
    lp, bp = lagging_biquad(FIT_FREQ, 286e6)
    fit = measure.fit_biquad(FIT_FREQ, lp, bp)
    assert fit.f0 == pytest.approx(4.919e6, abs=2e3)
    assert fit.q == pytest.approx(0.732, abs=2e-3)

    lp, bp = lagging_biquad(FIT_FREQ, 1e15)
    fit = measure.fit_biquad(FIT_FREQ, lp, bp)
    assert fit.f0 == pytest.approx(5e6, rel=1e-4)
    assert fit.q == pytest.approx(1 / np.sqrt(2), rel=1e-4)


# response against the ideal

ERROR_FREQ = 1e5 * np.arange(1, 201)
GAIN = -1 / 5630
Q_IDEAL = 0.7071


def measured_outputs(scale=None):
    x = 1j * ERROR_FREQ / 5e6
    denominator = x ** 2 + x / Q_IDEAL + 1
    outputs = {
        "lp": GAIN / denominator,
        "bp": -GAIN * (x / Q_IDEAL) / denominator,
        "hp": GAIN * x ** 2 / denominator,
        "notch": -GAIN * (1 + x ** 2) / denominator,
    }
    for name, factor in (scale or {}).items():
        outputs[name] = outputs[name] * factor
    x = 1j * 1e4 / 5e6
    gain = GAIN / (x ** 2 + x / Q_IDEAL + 1)
    return outputs["lp"], outputs["bp"], outputs["hp"], outputs["notch"], gain


def test_ideal_responses():
    ideal = measure.ideal_responses(ERROR_FREQ, GAIN, 5e6, Q_IDEAL)
    allpass = ideal["lp"] + ideal["bp"] + ideal["hp"]
    assert np.allclose(np.abs(allpass), abs(GAIN), rtol=1e-12)
    assert np.allclose(ideal["notch"], -(ideal["lp"] + ideal["hp"]), rtol=1e-12)
    at_f0 = ERROR_FREQ == 5e6
    assert ideal["bp"][at_f0] == pytest.approx(-GAIN)
    assert np.real(ideal["lp"][0] / GAIN) == pytest.approx(1, abs=1e-3)
    assert np.real(ideal["hp"][-1] / GAIN) > 0.9


def test_response_error_ideal():
    error = measure.response_error(ERROR_FREQ, *measured_outputs())
    assert error.percent < 1e-3


def test_response_error_bp_sign():
    error = measure.response_error(ERROR_FREQ, *measured_outputs({"bp": -1}))
    assert error.output == "bp"
    assert error.freq == 5e6
    assert error.percent == pytest.approx(200, rel=1e-4)


def test_response_error_notch_sign():
    x = 0.1
    expected = 200 * sqrt(1 - 2 * x ** 2 / (1 + x ** 4))
    error = measure.response_error(ERROR_FREQ, *measured_outputs({"notch": -1}))
    assert error.output == "notch"
    assert error.freq == 0.5e6
    assert error.percent == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("scale, output, freq, expected", [
    ({"lp": 1.1, "hp": 1.05}, "lp", 0.5e6, 10 / sqrt(1 + 0.1 ** 4)),
    ({"lp": 1.05, "hp": 1.1}, "hp", 15e6, 10 * 9 / sqrt(82)),
])
def test_response_error_worst_output(scale, output, freq, expected):
    error = measure.response_error(ERROR_FREQ, *measured_outputs(scale))
    assert error.output == output
    assert error.freq == freq
    assert error.percent == pytest.approx(expected, rel=1e-3)


def test_response_error_needs_gain():
    lp, bp, hp, notch, _ = measured_outputs()
    with pytest.raises(ValueError, match="real part"):
        measure.response_error(ERROR_FREQ, lp, bp, hp, notch, 1j * GAIN)


# distortion

TONE = 500e3
PERIOD = 1 / TONE


def uneven_time(periods):
    rng = np.random.default_rng(3)
    steps = PERIOD * rng.uniform(0.002, 0.012, int(periods * 200))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < periods * PERIOD], periods * PERIOD)


def tone(time, harmonics):
    w = 2 * np.pi * TONE
    signal = 1.65 + 0.2 * np.sin(w * time)
    for order, (level, phase) in harmonics.items():
        signal += 0.2 * level * np.sin(order * w * time + phase)

    # a start-up disturbance that must fall outside the analysed window
    signal += np.where(time < 1.5 * PERIOD, 0.3 * np.sign(np.sin(3 * w * time)), 0.0)
    return signal


@pytest.mark.parametrize("harmonics, count, expected", [
    ({2: (0.01, 0.3), 3: (0.005, 1.1)}, 9, sqrt(1.25)),
    ({3: (0.02, -0.7)}, 9, 2.0),
    ({2: (0.01, 0.3), 3: (0.005, 1.1), 10: (0.005, 0.0)}, 9, sqrt(1.25)),
    ({2: (0.01, 0.3), 3: (0.005, 1.1), 10: (0.005, 0.0)}, 10, sqrt(1.5)),
])
def test_thd(harmonics, count, expected):
    time = uneven_time(12)
    signal = tone(time, harmonics)
    result = measure.thd(time, signal, TONE, 2 * PERIOD, 10, harmonics=count)
    assert result == pytest.approx(expected, rel=2e-3)


def test_thd_record_too_short():
    time = uneven_time(12)
    with pytest.raises(ValueError, match="record ends"):
        measure.thd(time, tone(time, {}), TONE, 3 * PERIOD, 10)


def test_thd_start_before_record():
    time = uneven_time(12)[5:]
    with pytest.raises(ValueError, match="record starts"):
        measure.thd(time, tone(time, {}), TONE, 0.0, 10)


def test_thd_whole_periods_only():
    time = uneven_time(12)
    with pytest.raises(ValueError, match="whole number"):
        measure.thd(time, tone(time, {}), TONE, 2 * PERIOD, 9.5)


# noise

NOISE_FREQ = np.logspace(3, 8, 251)


def test_white_noise():
    density = np.full(NOISE_FREQ.size, 10e-9)
    rms = measure.integrate_noise(NOISE_FREQ, density, 10e3, 5e6)
    assert rms == pytest.approx(10e-9 * sqrt(5e6 - 10e3), rel=1e-9)


@pytest.mark.parametrize("fmin, fmax", [(10e3, 5e6), (1e4, 1e6), (1.5e3, 77e6)])
def test_flicker_noise(fmin, fmax):
    density = 1e-6 * np.sqrt(1e3 / NOISE_FREQ)
    rms = measure.integrate_noise(NOISE_FREQ, density, fmin, fmax)
    assert rms == pytest.approx(sqrt(1e-12 * 1e3 * log(fmax / fmin)), rel=5e-4)


def test_noise_band_at_data_ends():
    density = np.full(NOISE_FREQ.size, 4e-9)
    rms = measure.integrate_noise(NOISE_FREQ, density, 1e3, NOISE_FREQ[-1] * (1 + 1e-9))
    assert rms == pytest.approx(4e-9 * sqrt(1e8 - 1e3), rel=1e-6)


@pytest.mark.parametrize("fmin, fmax", [(500.0, 1e6), (1e4, 2e8), (5e6, 1e4)])
def test_noise_band_outside_data(fmin, fmax):
    density = np.full(NOISE_FREQ.size, 10e-9)
    with pytest.raises(ValueError, match="band"):
        measure.integrate_noise(NOISE_FREQ, density, fmin, fmax)


# stability

LOOP_FREQ = np.logspace(0, 10, 2001)


def two_pole_crossing(gain, f1, f2):
    """Where |gain / ((1 + jf/f1)(1 + jf/f2))| = 1, solved as a quadratic in f squared."""
    a, b, c = 1 / (f1 * f2) ** 2, 1 / f1 ** 2 + 1 / f2 ** 2, 1 - gain ** 2
    return sqrt((-b + sqrt(b * b - 4 * a * c)) / (2 * a))


@pytest.mark.parametrize("gain, f1, f2", [(1000, 10e3, 20e6), (1000, 10e3, 5e6), (300, 1e3, 1e6)])
def test_two_pole_margin(gain, f1, f2):
    s = 1j * LOOP_FREQ
    loop = gain / ((1 + s / f1) * (1 + s / f2))

    crossing = two_pole_crossing(gain, f1, f2)
    expected = 180 - degrees(atan(crossing / f1)) - degrees(atan(crossing / f2))

    assert measure.phase_margin(LOOP_FREQ, loop) == pytest.approx(expected, abs=0.05)
    [found] = measure.unity_crossings(LOOP_FREQ, loop)
    assert found.freq == pytest.approx(crossing, rel=1e-3)


def synthetic_loop(first_phase, second_phase):
    x = np.log10(LOOP_FREQ)
    level_db = np.interp(x, [0, 3, 3.5, 4, 5, 6, 10], [40, 0, -6, 0, 6, 0, -80])
    phase = np.interp(x, [0, 3, 6, 10], [0, first_phase, second_phase, -170])
    return 10 ** (level_db / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first_phase, second_phase", [(-120, -150), (-150, -120)])
def test_two_crossings(first_phase, second_phase):
    loop = synthetic_loop(first_phase, second_phase)
    crossings = measure.unity_crossings(LOOP_FREQ, loop)
    assert [c.freq for c in crossings] == pytest.approx([1e3, 1e6], rel=1e-6)
    assert [c.margin for c in crossings] == pytest.approx(
        [180 + first_phase, 180 + second_phase], abs=1e-6)
    assert measure.phase_margin(LOOP_FREQ, loop) == pytest.approx(30, abs=1e-6)


def test_phase_step_before_crossing():
    # a step of -200 degrees between two points, which np.unwrap reads as +160
    s = 1j * LOOP_FREQ
    loop = 1000 / ((1 + s / 10e3) * (1 + s / 20e6))
    loop = loop * np.where(LOOP_FREQ > 1e5, np.exp(-1j * np.radians(200)), 1)
    crossing = two_pole_crossing(1000, 10e3, 20e6)
    expected = 180 - degrees(atan(crossing / 10e3)) - degrees(atan(crossing / 20e6)) - 200
    [found] = measure.unity_crossings(LOOP_FREQ, loop)
    assert found.margin == pytest.approx(expected, abs=0.05)


def test_inverted_loop():
    s = 1j * LOOP_FREQ
    loop = -1000 / ((1 + s / 10e3) * (1 + s / 20e6))
    with pytest.raises(ValueError, match="negative feedback"):
        measure.phase_margin(LOOP_FREQ, loop)


@pytest.mark.parametrize("gain", [0.5, 1e12])
def test_no_crossing(gain):
    s = 1j * LOOP_FREQ
    loop = gain / (1 + s / 10e3)
    with pytest.raises(ValueError, match="never falls through 1"):
        measure.phase_margin(LOOP_FREQ, loop)


# a signal over one clock cycle

def clocked(cycles=6, period=100e-9, points=400, growth=0.0):
    """A 3.3 V clock that rises at 50 ns in each period, and 0.15 + a cos(phase from the rise),
    with a = 10 mV growing by growth a period."""
    time = np.linspace(0, cycles * period, cycles * points + 1)
    phase = (time - 50e-9) / period
    # 1 ns edges centred on the rise and on the fall
    within = np.mod(phase + 0.005, 1)
    clock = 3.3 * np.clip(np.minimum(within / 0.01, (0.51 - within) / 0.01), 0, 1)
    amplitude = 0.01 * (1 + growth * phase)
    return time, 0.15 + amplitude * np.cos(2 * np.pi * phase), clock


def test_cycle_residual_known():
    time, signal, clock = clocked()
    cycle = measure.cycle_residual(time, signal, clock, 1.65, 480e-9, 100e-9)
    assert cycle.edge == pytest.approx(450e-9, abs=0.3e-9)
    assert cycle.at_edge == pytest.approx(0.16, abs=1e-5)
    assert cycle.mean == pytest.approx(0.15, abs=1e-5)
    assert cycle.residual == pytest.approx(-0.01, abs=2e-5)
    assert cycle.excursion == pytest.approx(0.01, abs=2e-5)


def test_cycle_residual_rising_edge_only():
    # the clock falls 50 ns after each rise, where the cosine is at its low
    time, signal, clock = clocked()
    cycle = measure.cycle_residual(time, signal, clock, 1.65, 430e-9, 100e-9)
    assert cycle.edge == pytest.approx(350e-9, abs=0.3e-9)
    assert cycle.residual < 0


def test_cycle_residual_takes_last_cycle():
    time, signal, clock = clocked(growth=1.0)
    early = measure.cycle_residual(time, signal, clock, 1.65, 260e-9, 100e-9)
    late = measure.cycle_residual(time, signal, clock, 1.65, 560e-9, 100e-9)
    assert early.residual == pytest.approx(-0.03, rel=0.01)
    assert late.residual == pytest.approx(-0.06, rel=0.01)


def test_cycle_residual_period():
    # a sine from the rise: zero mean over the whole cycle, -2/pi of its amplitude over the last half
    time, _, clock = clocked()
    signal = 0.15 + 0.01 * np.sin(2 * np.pi * (time - 50e-9) / 100e-9)
    whole = measure.cycle_residual(time, signal, clock, 1.65, 480e-9, 100e-9)
    half = measure.cycle_residual(time, signal, clock, 1.65, 480e-9, 50e-9)
    assert whole.mean == pytest.approx(0.15, abs=1e-5)
    assert whole.residual == pytest.approx(0.0, abs=2e-5)
    assert half.mean == pytest.approx(0.15 - 0.02 / np.pi, abs=1e-5)


def test_cycle_residual_no_edge():
    time, signal, clock = clocked()
    with pytest.raises(ValueError, match="no rise"):
        measure.cycle_residual(time, signal, clock, 1.65, 40e-9, 100e-9)


def test_cycle_residual_cycle_before_record():
    time, signal, clock = clocked()
    with pytest.raises(ValueError, match="starts before the record"):
        measure.cycle_residual(time, signal, clock, 1.65, 60e-9, 100e-9)


def test_cycle_residual_not_finite():
    time, signal, clock = clocked()
    signal[10] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        measure.cycle_residual(time, signal, clock, 1.65, 480e-9, 100e-9)


def test_cycle_residual_time_falls():
    time, signal, clock = clocked()
    time[20] = time[18]
    with pytest.raises(ValueError, match="must not fall"):
        measure.cycle_residual(time, signal, clock, 1.65, 480e-9, 100e-9)


@pytest.mark.parametrize("text, value", [("2.15e-18", 2.15e-18), ("0.5p", 0.5e-12), ("1.2meg", 1.2e6),
                                         ("3f", 3e-15), ("10", 10.0), ("-4.7k", -4.7e3), (".5u", 0.5e-6)])
def test_spice_number(text, value):
    assert measure.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "abc", "1.2.3", "p5", "nan"])
def test_spice_number_garbled(text):
    with pytest.raises(ValueError, match="not a SPICE number"):
        measure.spice_number(text)
