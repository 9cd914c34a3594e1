# ----------------------------------------------------------------------
# test_post.py  known answers for the calibration window margin
# ----------------------------------------------------------------------
import numpy as np
import pytest

from meas import post
from meas.figures import FigureError


def record():
    t = np.linspace(0, 100e-9, 10001)
    vthr = np.full_like(t, 1.265)
    # 4 mV below vthr in the first window, 9 mV in the second, above in the third
    outp = np.select([t < 30e-9, t < 60e-9], [1.261, 1.256], 1.27)
    return t, outp, vthr


def test_margin_is_least_gap_of_quiet_trials():
    t, outp, vthr = record()
    strobes = np.array([5e-9, 10e-9, 35e-9, 40e-9, 65e-9])
    windows = [(0, 30e-9), (30e-9, 60e-9), (60e-9, 90e-9)]
    assert post.strobe_margin(t, outp, vthr, strobes, windows) == pytest.approx(4e-3, abs=1e-6)


def test_margin_order_of_windows_does_not_matter():
    t, outp, vthr = record()
    strobes = np.array([5e-9, 35e-9, 65e-9])
    windows = [(60e-9, 90e-9), (30e-9, 60e-9), (0, 30e-9)]
    assert post.strobe_margin(t, outp, vthr, strobes, windows) == pytest.approx(4e-3, abs=1e-6)


def test_margin_window_without_strobe_fails():
    t, outp, vthr = record()
    with pytest.raises(FigureError):
        post.strobe_margin(t, outp, vthr, np.array([5e-9]), [(0, 30e-9), (30e-9, 60e-9)])


def test_margin_all_flagged_fails():
    t, outp, vthr = record()
    with pytest.raises(FigureError):
        post.strobe_margin(t, outp, vthr, np.array([65e-9]), [(60e-9, 90e-9)])


def test_reset_common_takes_the_s0_after_the_close():
    t = np.linspace(0, 100e-9, 10001)
    common = np.where(t < 50e-9, 1.004, 1.001)
    opens = np.array([30e-9, 80e-9])
    assert post.reset_common(t, common, opens, 10e-9) == pytest.approx(1.004, abs=1e-9)
    assert post.reset_common(t, common, opens, 60e-9) == pytest.approx(1.001, abs=1e-9)


def test_reset_common_without_open_fails():
    t = np.linspace(0, 100e-9, 1001)
    with pytest.raises(FigureError):
        post.reset_common(t, np.ones_like(t), np.array([30e-9]), 40e-9)


def pulses(t, starts, width):
    return np.where(np.any([(t >= s) & (t < s + width) for s in starts], axis=0), 1.8, 0.0)


def cycle_record(done_times, done_width=1.0):
    t = np.linspace(0, 1e-6, 100001)
    rstn = np.where((t > 20e-9) & (t < 500e-9) | (t > 600e-9), 1.8, 0.0)
    done = pulses(t, done_times, done_width)
    rst = pulses(t, np.arange(50e-9, 1e-6, 100e-9), 10e-9)
    return t, rstn, done, rst


def test_step_cycles_finds_calibrated_and_zero_cycles():
    t, rstn, done, rst = cycle_record([330e-9])
    releases, done_at, closes, calibrated, zero = post.step_cycles(t, rstn, done, rst, 0.9)
    assert releases == pytest.approx([20e-9, 600e-9], abs=2e-11)
    assert done_at == pytest.approx(330e-9, abs=2e-11)
    assert calibrated == pytest.approx(350e-9, abs=2e-11)
    assert zero == pytest.approx(650e-9, abs=2e-11)


def test_step_cycles_done_outside_calibration_fails():
    t, rstn, done, rst = cycle_record([700e-9])
    with pytest.raises(FigureError):
        post.step_cycles(t, rstn, done, rst, 0.9)


def test_step_cycles_done_twice_fails():
    t, rstn, done, rst = cycle_record([330e-9, 340e-9], done_width=5e-9)
    with pytest.raises(FigureError):
        post.step_cycles(t, rstn, done, rst, 0.9)


def test_s2_window_ends_one_period_before_the_close():
    start, stop = post.s2_window(100e-9)
    assert stop == pytest.approx(100e-9 + post.PERIOD / 2 - post.PERIOD)
    assert stop - start == pytest.approx(7 * post.PERIOD)


# ---------------------------------------------------------------- edges
def ramp_record():
    """Coarse samples 200 ps apart of a 1.8 V ramp up from 1.0 to 1.1 ns and down from 3.0 to 3.1 ns."""
    t = np.array([0.8, 1.0, 1.1, 1.2, 2.8, 3.0, 3.1, 3.2]) * 1e-9
    v = np.array([0.0, 0.0, 1.8, 1.8, 1.8, 1.8, 0.0, 0.0])
    return t, v


def test_edges_interpolate_between_samples():
    t, v = ramp_record()
    # the crossing of 0.9 V lies halfway along each ramp, not at the next sample
    assert post.edges(t, v, 0.9) == pytest.approx([1.05e-9], abs=1e-13)
    assert post.edges(t, v, 0.9, rising=False) == pytest.approx([3.05e-9], abs=1e-13)
    assert post.edges(t, v, 0.45) == pytest.approx([1.025e-9], abs=1e-13)
    assert post.edges(t, v, 0.45, rising=False) == pytest.approx([3.075e-9], abs=1e-13)


def test_edges_of_a_flat_record_are_none():
    t, v = ramp_record()
    assert len(post.edges(t, np.zeros_like(v), 0.9)) == 0



def dip_record(dips):
    t = np.linspace(0, 200e-9, 20001)
    common = np.ones_like(t)
    for depth, at in dips:
        common -= depth * np.exp(-((t - at) / 3e-9) ** 2)
    return t, common


def test_common_departure_is_the_dip_depth():
    t, common = dip_record([(12e-3, 20e-9)])
    assert post.common_departure(t, common, [(10e-9, 60e-9)]) == pytest.approx(12e-3, rel=1e-3)


def test_common_departure_counts_an_excursion_above():
    t, common = dip_record([(-7e-3, 20e-9)])
    assert post.common_departure(t, common, [(10e-9, 60e-9)]) == pytest.approx(7e-3, rel=1e-3)


def test_common_departure_takes_the_deeper_step_in_either_order():
    t, common = dip_record([(12e-3, 20e-9), (5e-3, 120e-9)])
    windows = [(10e-9, 60e-9), (110e-9, 160e-9)]
    assert post.common_departure(t, common, windows) == pytest.approx(12e-3, rel=1e-3)
    assert post.common_departure(t, common, windows[::-1]) == pytest.approx(12e-3, rel=1e-3)
    t, common = dip_record([(5e-3, 20e-9), (12e-3, 120e-9)])
    assert post.common_departure(t, common, windows) == pytest.approx(12e-3, rel=1e-3)


def test_common_departure_ignores_what_lies_outside_the_window():
    t, common = dip_record([(30e-3, 5e-9)])
    assert post.common_departure(t, common, [(40e-9, 60e-9)]) < 1e-6


def test_common_departure_is_taken_from_the_settled_value():
    t = np.linspace(0, 100e-9, 10001)
    common = np.where(t < 30e-9, 0.995, 1.002)
    assert post.common_departure(t, common, [(20e-9, 60e-9)]) == pytest.approx(7e-3, abs=1e-6)


def test_common_departure_outside_the_record_fails():
    t, common = dip_record([(12e-3, 20e-9)])
    with pytest.raises(FigureError):
        post.common_departure(t, common, [(190e-9, 220e-9)])
    with pytest.raises(FigureError):
        post.common_departure(t, common, [])
