import re
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import least_squares


class BiquadFit(NamedTuple):
    f0: float
    q: float
    a: float
    b: float


class ResponseError(NamedTuple):
    percent: float
    output: str
    freq: float


class Crossing(NamedTuple):
    freq: float
    margin: float


class CycleResidual(NamedTuple):
    edge: float
    at_edge: float
    mean: float
    residual: float
    excursion: float


# wrdata files

def read_columns(path, ncols):
    """Rows of a whitespace-separated numeric file as an array of shape (rows, ncols)."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")

    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != ncols:
                raise ValueError(
                    f"{path}:{number}: expected {ncols} columns, found {len(fields)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number in {line.strip()!r}") from None
            if not all(np.isfinite(values)):
                raise ValueError(f"{path}:{number}: value not finite in {line.strip()!r}")
            rows.append(values)

    if not rows:
        raise ValueError(f"{path}: no data")
    return np.array(rows)


def _split(path, data, nvectors, width, single_scale):
    x = data[:, 0]
    if single_scale:
        return x, [data[:, 1 + width * k: 1 + width * (k + 1)] for k in range(nvectors)]

    step = width + 1
    for k in range(1, nvectors):
        if not np.array_equal(data[:, step * k], x):
            raise ValueError(f"{path}: scale of vector {k + 1} differs from the first")
    return x, [data[:, step * k + 1: step * (k + 1)] for k in range(nvectors)]


def read_real(path, nvectors, single_scale=False):
    """Scale and real vectors written by wrdata (set single_scale for wr_singlescale)."""
    ncols = 1 + nvectors if single_scale else 2 * nvectors
    data = read_columns(path, ncols)
    x, blocks = _split(path, data, nvectors, 1, single_scale)
    return x, [block[:, 0] for block in blocks]


def read_complex(path, nvectors, single_scale=False):
    """Frequency and complex vectors written by wrdata after an AC analysis."""
    ncols = 1 + 2 * nvectors if single_scale else 3 * nvectors
    data = read_columns(path, ncols)
    x, blocks = _split(path, data, nvectors, 2, single_scale)
    return x, [block[:, 0] + 1j * block[:, 1] for block in blocks]


# common checks

def worst(values, higher_is_worse=True):
    """Index and value of the worst entry."""
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0:
        raise ValueError("no values to choose the worst from")
    if not np.all(np.isfinite(values)):
        raise ValueError("cannot choose the worst of values that are not finite")
    index = int(np.argmax(values) if higher_is_worse else np.argmin(values))
    return index, float(values[index])


def _vectors(freq, *responses, dtype=complex):
    freq = np.asarray(freq, dtype=float)
    if freq.ndim != 1 or freq.size < 2:
        raise ValueError("frequency must be a vector of at least two points")
    if not np.all(np.isfinite(freq)) or np.any(freq <= 0):
        raise ValueError("frequency must be finite and positive")
    if np.any(np.diff(freq) <= 0):
        raise ValueError("frequency must rise strictly")

    out = [freq]
    for response in responses:
        response = np.asarray(response, dtype=dtype)
        if response.shape != freq.shape:
            raise ValueError(
                f"response has {response.size} points against {freq.size} frequencies")
        if not np.all(np.isfinite(response)):
            raise ValueError("response contains values that are not finite")
        out.append(response)
    return out


def _denominator(s, w0, q):
    return (s / w0) ** 2 + s / (w0 * q) + 1


# biquad fit

def _initial_gains(s, lp, bp, w0, q):
    denominator = _denominator(s, w0, q)
    lp_shape = 1 / denominator
    bp_shape = (s / (w0 * q)) / denominator
    a = np.real(np.vdot(lp_shape, lp)) / np.vdot(lp_shape, lp_shape).real
    b = np.real(np.vdot(bp_shape, bp)) / np.vdot(bp_shape, bp_shape).real
    return a, b


def fit_biquad(freq, lp, bp, fmin=1e6, fmax=10e6):
    """Shared f0 and Q, with the LP gain a and BP gain b, of complex LP and BP responses."""
    freq, lp, bp = _vectors(freq, lp, bp)
    band = (freq >= fmin) & (freq <= fmax)
    if np.count_nonzero(band) < 6:
        raise ValueError(
            f"{np.count_nonzero(band)} points between {fmin:g} and {fmax:g} Hz, "
            "at least 6 are needed")
    freq, lp, bp = freq[band], lp[band], bp[band]
    s = 2j * np.pi * freq

    w_ref = 2 * np.pi * freq[np.argmax(np.abs(bp))]
    start = np.array([0.0, np.log(0.7), 1.0, 1.0])
    a, b = _initial_gains(s, lp, bp, w_ref, 0.7)

    # refit with the weights 1/|a| and 1/|b| taken from the first pass
    for _ in range(2):
        if a == 0 or b == 0:
            raise ValueError("LP or BP response carries no signal to fit")
        a_ref, b_ref = abs(a), abs(b)

        def residuals(p):
            w0 = w_ref * np.exp(p[0])
            q = np.exp(p[1])
            denominator = _denominator(s, w0, q)
            lp_error = lp / a_ref - p[2] / denominator
            bp_error = bp / b_ref - p[3] * (s / (w0 * q)) / denominator
            return np.concatenate([lp_error.real, lp_error.imag, bp_error.real, bp_error.imag])

        start[2], start[3] = a / a_ref, b / b_ref
        result = least_squares(residuals, start, method="lm", max_nfev=2000)
        if not result.success or not np.all(np.isfinite(result.x)):
            raise ValueError(f"biquad fit did not converge: {result.message}")
        start = result.x
        a, b = start[2] * a_ref, start[3] * b_ref

    w0 = w_ref * np.exp(start[0])
    return BiquadFit(float(w0 / (2 * np.pi)), float(np.exp(start[1])), float(a), float(b))


# response against the ideal biquad

def ideal_responses(freq, gain, f0, q):
    """LP, BP, HP and notch of the ideal biquad with passband transadmittance gain."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    w0 = 2 * np.pi * f0
    denominator = _denominator(s, w0, q)
    return {
        "lp": gain / denominator,
        "bp": -gain * (s / (w0 * q)) / denominator,
        "hp": gain * (s / w0) ** 2 / denominator,
        "notch": -gain * (1 + (s / w0) ** 2) / denominator,
    }


def response_error(freq, lp, bp, hp, notch, gain, f0=5e6, q=0.7071, fmin=0.5e6, fmax=15e6):
    """Worst vector error of the four outputs against the ideal biquad, in percent of gain."""
    freq, lp, bp, hp, notch = _vectors(freq, lp, bp, hp, notch)
    reference = float(np.real(gain))
    if reference == 0 or not np.isfinite(reference):
        raise ValueError(f"passband gain {gain} has no usable real part")

    band = (freq >= fmin) & (freq <= fmax)
    if np.count_nonzero(band) < 2:
        raise ValueError(f"fewer than two points between {fmin:g} and {fmax:g} Hz")
    freq = freq[band]

    measured = {"lp": lp[band], "bp": bp[band], "hp": hp[band], "notch": notch[band]}
    ideal = ideal_responses(freq, reference, f0, q)
    results = []
    for name, response in measured.items():
        error = 100 * np.abs(response - ideal[name]) / abs(reference)
        index, value = worst(error)
        results.append(ResponseError(value, name, float(freq[index])))

    index, _ = worst([result.percent for result in results])
    return results[index]


# distortion

def thd(time, signal, f_tone, t_start, periods, harmonics=9, points_per_period=256):
    """THD in percent of a tone over whole periods of a transient with uneven steps."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 4:
        raise ValueError("time and signal must be vectors of equal length, at least 4 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ValueError("time or signal contains values that are not finite")
    if np.any(np.diff(time) < 0):
        raise ValueError("time must not fall")
    if int(periods) != periods or periods < 1:
        raise ValueError(f"periods must be a positive whole number, not {periods}")
    if harmonics < 2 or points_per_period <= 2 * harmonics:
        raise ValueError("need harmonics of at least 2 and more than 2 points per harmonic")
    periods = int(periods)

    # drop repeated time points, because the spline needs strictly rising time
    keep = np.append(np.diff(time) > 0, True)
    time, signal = time[keep], signal[keep]

    period = 1 / f_tone
    t_end = t_start + periods * period
    slack = 1e-6 * period
    if t_start < time[0] - slack:
        raise ValueError(f"record starts at {time[0]:g} s, after t_start {t_start:g} s")
    if t_end > time[-1] + slack:
        raise ValueError(
            f"record ends at {time[-1]:g} s, {periods} periods from {t_start:g} s "
            f"need {t_end:g} s")

    first = max(np.searchsorted(time, t_start, side="right") - 4, 0)
    last = min(np.searchsorted(time, t_end, side="left") + 4, time.size)
    spline = CubicSpline(time[first:last], signal[first:last])

    count = points_per_period * periods
    grid = t_start + np.arange(count) * (period / points_per_period)
    spectrum = np.fft.rfft(spline(np.clip(grid, time[0], time[-1])))

    tones = np.abs(spectrum[periods * np.arange(1, harmonics + 1)])
    if tones[0] == 0:
        raise ValueError(f"no tone at {f_tone:g} Hz")
    return float(100 * np.sqrt(np.sum(tones[1:] ** 2)) / tones[0])


# a signal over one clock cycle

def _record(time, *signals):
    time = np.asarray(time, dtype=float)
    out = [time]
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if time.ndim != 1 or signal.shape != time.shape or time.size < 4:
            raise ValueError("time and signals must be vectors of equal length, at least 4 points")
        out.append(signal)
    if not all(np.all(np.isfinite(vector)) for vector in out):
        raise ValueError("time or signal contains values that are not finite")
    if np.any(np.diff(time) < 0):
        raise ValueError("time must not fall")
    keep = np.append(np.diff(time) > 0, True)
    return [vector[keep] for vector in out]


def last_rise(time, clock, level, before):
    """Time of the last rise of clock through level before a given time, interpolated."""
    time, clock = _record(time, clock)
    above = clock >= level
    rises = np.flatnonzero(~above[:-1] & above[1:])
    rises = rises[time[rises + 1] <= before]
    if rises.size == 0:
        raise ValueError(f"no rise through {level:g} before {before:g} s")
    k = rises[-1]
    return float(time[k] + (level - clock[k]) * (time[k + 1] - time[k]) / (clock[k + 1] - clock[k]))


def cycle_residual(time, signal, clock, level, before, period):
    """A signal's mean over the cycle that ends at the last rise of clock before a given time,
    against its value at that rise, and its largest excursion from that mean."""
    time, signal, clock = _record(time, signal, clock)
    if period <= 0:
        raise ValueError(f"period must be positive, not {period}")
    edge = last_rise(time, clock, level, before)
    start = edge - period
    if start < time[0]:
        raise ValueError(f"the cycle from {start:g} s starts before the record at {time[0]:g} s")

    inside = (time > start) & (time < edge)
    points = np.concatenate([[start], time[inside], [edge]])
    values = np.interp(points, time, signal)
    mean = float(np.trapezoid(values, points) / period)
    at_edge = float(values[-1])
    excursion = float(np.max(np.abs(values - mean)))
    return CycleResidual(edge, at_edge, mean, mean - at_edge, excursion)


# noise

def _log_interpolate(f, f1, f2, p1, p2):
    if p1 > 0 and p2 > 0:
        return p1 * np.exp(np.log(p2 / p1) * np.log(f / f1) / np.log(f2 / f1))
    return p1 + (p2 - p1) * (f - f1) / (f2 - f1)


def integrate_noise(freq, density, fmin, fmax):
    """Rms over fmin to fmax of a noise density given per root hertz."""
    freq, density = _vectors(freq, density, dtype=float)
    if np.any(density < 0):
        raise ValueError("noise density must not be negative")
    if not 0 < fmin < fmax:
        raise ValueError(f"band {fmin:g} to {fmax:g} Hz is empty")

    # accept band edges within 1 ppm of the data's ends, because wrdata keeps nine digits
    slack = 1e-6
    if fmin < freq[0] * (1 - slack) or fmax > freq[-1] * (1 + slack):
        raise ValueError(
            f"band {fmin:g} to {fmax:g} Hz is not inside the data, "
            f"{freq[0]:g} to {freq[-1]:g} Hz")
    fmin, fmax = max(fmin, freq[0]), min(fmax, freq[-1])

    power = density ** 2
    edges = []
    for f in (fmin, fmax):
        upper = min(max(np.searchsorted(freq, f), 1), freq.size - 1)
        edges.append(_log_interpolate(f, freq[upper - 1], freq[upper],
                                      power[upper - 1], power[upper]))

    inside = (freq > fmin) & (freq < fmax)
    points = np.concatenate([[fmin], freq[inside], [fmax]])
    values = np.concatenate([[edges[0]], power[inside], [edges[1]]])
    return float(np.sqrt(np.trapezoid(values, points)))


# stability

def unity_crossings(freq, loop):
    """Frequency and phase margin at every fall of |loop| through 1."""
    freq, loop = _vectors(freq, loop)
    magnitude = np.abs(loop)
    if np.any(magnitude == 0):
        raise ValueError("loop gain is zero at some frequency")
    angle = np.degrees(np.angle(loop))

    # refuse a loop that starts near 180 degrees, since its sign is inverted
    if abs(angle[0]) > 135:
        raise ValueError(
            f"loop phase is {angle[0]:.1f} deg at {freq[0]:g} Hz, "
            "expected near 0 deg for negative feedback")

    # The margin comes from the loop's own angle on each side of the crossing and is wrapped into
    # (-180, 180]. A phase that steps by more than 180 degrees between two points sent np.unwrap the
    # wrong way, and every margin after it read 360 degrees high.
    level = np.log(magnitude)
    x = np.log(freq)
    crossings = []
    for i in np.flatnonzero((level[:-1] >= 0) & (level[1:] < 0)):
        t = level[i] / (level[i] - level[i + 1])
        f = np.exp(x[i] + t * (x[i + 1] - x[i]))
        step = _wrap(angle[i + 1] - angle[i])
        margin = _wrap(180 + angle[i] + t * step)
        crossings.append(Crossing(float(f), float(margin)))
    return crossings


def _wrap(degrees):
    return 180 - (180 - degrees) % 360


def phase_margin(freq, loop):
    """Smallest phase margin in degrees over the unity-gain crossings of a return ratio."""
    crossings = unity_crossings(freq, loop)
    if not crossings:
        magnitude = np.abs(np.asarray(loop))
        raise ValueError(
            f"|loop| never falls through 1 (from {magnitude[0]:.3g} to {magnitude[-1]:.3g})")
    _, margin = worst([crossing.margin for crossing in crossings], higher_is_worse=False)
    return margin


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}


def spice_number(text):
    """A SPICE value such as 2.15e-18, 0.5p or 1.2meg; anything else is an error."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not found:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(found.group(1)) * SCALE.get(found.group(2), 1.0)
