import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import fit  # noqa: E402

CURRENT = np.geomspace(8.4e-6, 21.15e-6, 12)


def test_law_recovers_its_parameters():
    known = fit.Law(4000, 0.52, 0.03, -0.01, 10e-6)
    law, error = fit.fit_law(CURRENT, known(CURRENT))
    assert law.rx_ref == pytest.approx(4000, rel=1e-9)
    assert law.slope == pytest.approx(0.52, rel=1e-7)
    assert law.bend == pytest.approx(0.03, rel=1e-6)
    assert law.skew == pytest.approx(-0.01, rel=1e-5)
    assert error < 1e-9


def test_law_scale_and_sign():
    known = fit.Law(4000, 0.52, 0.0, 0.0, 10e-6)
    law, _ = fit.fit_law(CURRENT, 2 * known(CURRENT))
    assert law.rx_ref == pytest.approx(8000, rel=1e-9)
    assert law(15e-6) == pytest.approx(2 * known(15e-6), rel=1e-9)

    # a law that rises with the current keeps its sign
    law, _ = fit.fit_law(CURRENT, fit.Law(4000, -0.52, 0.0, 0.0, 10e-6)(CURRENT))
    assert law.slope == pytest.approx(-0.52, rel=1e-7)


def test_law_reference_current():
    known = fit.Law(4000, 0.5, 0.0, 0.0, 10e-6)
    law, _ = fit.fit_law(CURRENT, known(CURRENT), i_ref=20e-6)
    assert law.rx_ref == pytest.approx(4000 / np.sqrt(2), rel=1e-9)


def test_law_error_points_at_a_bad_point():
    rx = fit.Law(4000, 0.5, 0.0, 0.0, 10e-6)(CURRENT)
    rx[5] *= 1.05
    _, error = fit.fit_law(CURRENT, rx)
    assert 2 < error < 5


@pytest.mark.parametrize("current, rx, match", [
    (CURRENT[:4], np.ones(4), "at least 5"),
    (CURRENT, np.ones(11), "12 currents against 11"),
    (CURRENT, np.where(np.arange(12) == 3, np.nan, 1.0), "finite and positive"),
    (CURRENT, np.where(np.arange(12) == 3, -1.0, 1.0), "finite and positive"),
    (np.full(12, 10e-6), np.ones(12), "differ"),
])
def test_law_refuses(current, rx, match):
    with pytest.raises(ValueError, match=match):
        fit.fit_law(current, rx)


CODES = np.array([0, 1, 2, 64, 127, 0, 64, 127])
HALVES = np.array([0, 0, 0, 0, 0, 1, 1, 1])


def test_dac_recovers_fixed_and_unit():
    current = 8.4e-6 + 0.1e-6 * (CODES + HALVES / 2)
    dac, error = fit.fit_dac(CODES, HALVES, current)
    assert dac.fixed == pytest.approx(8.4e-6, rel=1e-9)
    assert dac.unit == pytest.approx(0.1e-6, rel=1e-9)
    assert dac(106, 1) == pytest.approx(8.4e-6 + 106.5e-7, rel=1e-9)
    assert error < 1e-6


def test_dac_half_is_half_a_unit():
    # a half unit read as a whole one would move the fit off these points
    current = 8.4e-6 + 0.1e-6 * (CODES + HALVES)
    _, error = fit.fit_dac(CODES, HALVES, current)
    assert error > 0.2


@pytest.mark.parametrize("code, half, current, match", [
    (CODES[:2], HALVES[:2], np.ones(2), "at least 3"),
    (CODES, HALVES, np.ones(7), "one length"),
    (np.where(CODES == 127, 128, CODES), HALVES, np.ones(8), "0 to 127"),
    (CODES, np.where(HALVES == 1, 2, 0), np.ones(8), "0 to 127"),
    (CODES, HALVES, np.where(CODES == 64, np.nan, 1e-6), "finite"),
    (CODES, HALVES, 20e-6 - 0.1e-6 * CODES, "does not rise"),
    (np.full(8, 5), np.zeros(8), np.ones(8), "one code"),
])
def test_dac_refuses(code, half, current, match):
    with pytest.raises(ValueError, match=match):
        fit.fit_dac(code, half, current)


def test_lag_of_a_known_pole():
    pole = 100e6
    transfer = -2.0 / (1 + 1j * 5e6 / pole)
    tau = fit.lag(5e6, transfer, -2.0)
    assert tau == pytest.approx(1 / (2 * np.pi * pole), rel=1e-12)
    # the reference carries the sign, so a negative gain is no half-turn of lag
    assert fit.lag(5e6, -transfer, 2.0) == pytest.approx(tau, rel=1e-12)


@pytest.mark.parametrize("freq, transfer, reference, match", [
    (5e6, 1 + 0.1j, 1.0, "not a lag"),
    (5e6, -1.0, 1.0, "not a lag"),
    (5e6, 0.0, 1.0, "nonzero"),
    (5e6, complex(np.nan, 0), 1.0, "finite"),
    (0.0, 1.0, 1.0, "positive"),
])
def test_lag_refuses(freq, transfer, reference, match):
    with pytest.raises(ValueError, match=match):
        fit.lag(freq, transfer, reference)


SWEEP = np.linspace(-0.3, 0.3, 61)


def test_cubic_recovers_its_terms():
    current = 2.8e-4 * SWEEP * (1 - 0.02 * SWEEP + 0.42 * SWEEP ** 2) + 1e-4 * SWEEP ** 4 - 2e-4 * SWEEP ** 5
    g1, k2, k3 = fit.cubic(SWEEP, current)
    assert g1 == pytest.approx(2.8e-4, rel=1e-9)
    assert k2 == pytest.approx(-0.02, rel=1e-6)
    assert k3 == pytest.approx(0.42, rel=1e-7)


@pytest.mark.parametrize("v, current, match", [
    (SWEEP[:6], SWEEP[:6], "at least 7"),
    (SWEEP, SWEEP[:-1], "one length"),
    (np.abs(SWEEP), SWEEP, "cross zero"),
    (SWEEP, np.where(SWEEP == 0, np.inf, SWEEP), "finite"),
    (SWEEP, SWEEP ** 2, "no linear term"),
])
def test_cubic_refuses(v, current, match):
    with pytest.raises(ValueError, match=match):
        fit.cubic(v, current)
