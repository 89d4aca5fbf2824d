import numpy as np
import pytest

from tobel import fit
from tobel.spiceout import SpiceOutputError

K_OVER_Q = 8.617333e-5


def flat_reference_sweep():
    """VBE falls 2 mV/K and dVBE = kT/q ln 6, so VREF is flat at alpha = 2e-3 / (k/q ln 6)."""
    celsius = np.arange(0.0, 61.0, 10.0)
    kelvin = celsius + 273.15
    vbe = 1.2 - 2e-3 * kelvin
    dvbe = K_OVER_Q * np.log(6) * kelvin
    return celsius, vbe, dvbe


def test_flat_reference_gives_a_straight_line():
    celsius, vbe, dvbe = flat_reference_sweep()
    alpha = 2e-3 / (K_OVER_Q * np.log(6))
    assert fit.best_alpha(celsius, vbe, dvbe) == pytest.approx(alpha, abs=0.01)
    a, b, residual = fit.line(celsius, vbe, dvbe, alpha)
    assert residual < 1e-9
    assert a == pytest.approx(1.2 / (alpha * K_OVER_Q * np.log(6)), rel=1e-6)
    assert b == pytest.approx(-273.15, abs=1e-6)


def test_wrong_alpha_leaves_curvature():
    celsius, vbe, dvbe = flat_reference_sweep()
    assert fit.line(celsius, vbe, dvbe, 10.0)[2] > 0.05


def test_points_from_a_log():
    text = "\n".join(f"vbe_{t} = {0.7 - 2e-3 * t}\ndvbe_{t} = {0.046 + 1.5e-4 * t}" for t in (0, 30, 60))
    celsius, vbe, dvbe = fit.sweep_points(text)
    assert list(celsius) == [0, 30, 60]
    assert vbe[2] == pytest.approx(0.58)
    assert dvbe[1] == pytest.approx(0.0505)


@pytest.mark.parametrize("text", ["", "vbe_0 = 0.7\ndvbe_0 = 0.04\n", "vbe_0 = 0.7\nvbe_30 = 0.64\nvbe_60 = 0.58\ndvbe_0 = 0.04\n"])
def test_short_or_garbled_sweeps_fail(text):
    with pytest.raises(SpiceOutputError):
        fit.sweep_points(text)
