# ----------------------------------------------------------------------
# test_mainjob.py  settling error of the step plot
# ----------------------------------------------------------------------
import numpy as np
import pytest

from meas import figures, mainjob

TAU = 2e-9


def exponential_step(rising=True):
    t = np.linspace(0, 60e-9, 6001)
    sign = 1 if rising else -1
    vd = np.where(t < 10e-9, -0.5 * sign, sign * (0.5 - np.exp(-(t - 10e-9) / TAU)))
    return t, vd


def test_error_of_an_exponential_step():
    t, vd = exponential_step()
    after, error = mainjob.settling_error_pct(t, vd, 10e-9, 60e-9)
    assert after[0] == pytest.approx(0, abs=1e-11)
    assert np.interp(2 * TAU, after, error) == pytest.approx(100 * np.exp(-2), rel=1e-3)
    # 0.1 % is reached after ln(1000) time constants
    crossing = after[np.nonzero(error > mainjob.BAND_PCT)[0][-1]]
    assert crossing == pytest.approx(TAU * np.log(1000), rel=2e-3)


def test_falling_step_gives_the_same_error():
    t, vd = exponential_step(rising=False)
    _, up = mainjob.settling_error_pct(*exponential_step(), 10e-9, 60e-9)
    _, down = mainjob.settling_error_pct(t, vd, 10e-9, 60e-9)
    assert np.allclose(up, down)


def test_window_outside_the_record_fails():
    t, vd = exponential_step()
    with pytest.raises(figures.FigureError):
        mainjob.settling_error_pct(t, vd, 10e-9, 80e-9)
