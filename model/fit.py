import numpy as np


class Law:
    """rx = rx_ref exp(-slope x + bend x^2 + skew x^3), x = ln(i / i_ref): a power law whose exponent moves
    with the current, as a translinear input's does between weak and strong inversion and as its devices
    near the edge of saturation at the top of the range."""

    def __init__(self, rx_ref, slope, bend, skew, i_ref):
        self.rx_ref, self.slope, self.bend, self.skew = float(rx_ref), float(slope), float(bend), float(skew)
        self.i_ref = float(i_ref)

    def __call__(self, current):
        x = np.log(np.asarray(current, dtype=float) / self.i_ref)
        return self.rx_ref * np.exp(-self.slope * x + self.bend * x ** 2 + self.skew * x ** 3)


def _positive(name, values, count):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < count:
        raise ValueError(f"{name} needs at least {count} values, got {values.size}")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError(f"{name} must be finite and positive")
    return values


def fit_law(current, rx, i_ref=10e-6):
    """Law through rx measured at each bias current, by least squares in log-log, and the largest
    error of the law against the points in percent."""
    current = _positive("current", current, 5)
    rx = _positive("rx", rx, 5)
    if current.size != rx.size:
        raise ValueError(f"{current.size} currents against {rx.size} values of rx")
    if np.unique(current).size != current.size:
        raise ValueError("every current must differ")

    x = np.log(current / i_ref)
    basis = np.column_stack([np.ones_like(x), -x, x ** 2, x ** 3])
    (log_ref, slope, bend, skew), *_ = np.linalg.lstsq(basis, np.log(rx), rcond=None)
    law = Law(np.exp(log_ref), slope, bend, skew, i_ref)
    error = float(np.max(np.abs(law(current) / rx - 1)) * 100)
    return law, error


class Dac:
    """i = fixed + unit (code + half/2)."""

    def __init__(self, fixed, unit):
        self.fixed, self.unit = float(fixed), float(unit)

    def __call__(self, code, half=0):
        return self.fixed + self.unit * (np.asarray(code, dtype=float) + 0.5 * np.asarray(half, dtype=float))


def fit_dac(code, half, current):
    """Straight line through a DAC's output current at each code and half setting, and its largest
    error in units."""
    code = np.asarray(code, dtype=float)
    half = np.asarray(half, dtype=float)
    current = np.asarray(current, dtype=float)
    if not code.shape == half.shape == current.shape or code.ndim != 1 or code.size < 3:
        raise ValueError("code, half and current must be vectors of one length, at least 3")
    if not (np.all(np.isfinite(code)) and np.all(np.isfinite(current))):
        raise ValueError("code and current must be finite")
    if np.any((code < 0) | (code > 127) | (code != np.round(code))) or np.any((half != 0) & (half != 1)):
        raise ValueError("codes run from 0 to 127 and half is 0 or 1")
    steps = code + 0.5 * half
    if np.ptp(steps) == 0:
        raise ValueError("all points are at one code")

    basis = np.column_stack([np.ones_like(steps), steps])
    (fixed, unit), *_ = np.linalg.lstsq(basis, current, rcond=None)
    if unit <= 0 or fixed <= 0:
        raise ValueError(f"DAC current does not rise from a positive start (fixed {fixed:g}, unit {unit:g})")
    dac = Dac(fixed, unit)
    return dac, float(np.max(np.abs(dac(code, half) - current)) / unit)


def lag(freq, transfer, reference):
    """Time constant of the one pole that lags transfer by its angle against reference at freq."""
    transfer, reference = complex(transfer), complex(reference)
    if not np.isfinite(freq) or freq <= 0:
        raise ValueError(f"frequency must be positive, not {freq}")
    if reference == 0 or transfer == 0 or not (np.isfinite(transfer) and np.isfinite(reference)):
        raise ValueError("transfer and reference must be finite and nonzero")
    angle = np.angle(transfer / reference)
    if not -np.pi / 2 < angle <= 0:
        raise ValueError(f"transfer is {np.degrees(angle):.1f} deg from its reference, not a lag below 90 deg")
    return float(np.tan(-angle) / (2 * np.pi * freq))


def cubic(v, current):
    """g1, k2 and k3 of i = g1 v (1 + k2 v + k3 v^2) from a DC transfer. The fit runs to the fifth order,
    so that the higher terms of a wide sweep do not bend the three low ones."""
    v = np.asarray(v, dtype=float)
    current = np.asarray(current, dtype=float)
    if v.ndim != 1 or v.shape != current.shape or v.size < 7:
        raise ValueError("v and current must be vectors of one length, at least 7")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(current))):
        raise ValueError("v and current must be finite")
    if v.min() >= 0 or v.max() <= 0:
        raise ValueError("the sweep must cross zero")

    basis = np.column_stack([v ** k for k in range(6)])
    coefficients, *_ = np.linalg.lstsq(basis, current, rcond=None)
    g1 = coefficients[1]
    if abs(g1) * np.max(np.abs(v)) <= 1e-6 * np.max(np.abs(current)):
        raise ValueError("the transfer has no linear term")
    return float(g1), float(coefficients[2] / g1), float(coefficients[3] / g1)
