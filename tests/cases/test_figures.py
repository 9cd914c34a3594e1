# ----------------------------------------------------------------------
# test_figures.py  known answers for the bench figures
# ----------------------------------------------------------------------
import numpy as np
import pytest

from meas import figures
from meas.figures import FigureError


def first_order_step(tau=2e-9, swing=1.0, start=10e-9, stop=60e-9):
    t = np.linspace(0, stop, 60001)
    v = np.where(t < start, 0.0, swing * (1 - np.exp(-(t - start) / tau)))
    return t, v


# settling
def test_settle_time_of_first_order_step():
    t, v = first_order_step()
    measured = figures.settle_time(t, v, 10e-9, 60e-9, 0.0)
    # 0.1 % of a step that is itself 0.999 999 998 settled
    assert measured == pytest.approx(2e-9 * np.log(1000), rel=2e-3)


def test_settle_time_of_falling_step():
    t, v = first_order_step(swing=-0.5)
    measured = figures.settle_time(t, v, 10e-9, 60e-9, 0.0)
    assert measured == pytest.approx(2e-9 * np.log(1000), rel=2e-3)


def test_settle_time_scales_with_tau():
    t, v = first_order_step(tau=1e-9)
    fast = figures.settle_time(t, v, 10e-9, 60e-9, 0.0)
    t, v = first_order_step(tau=2e-9)
    slow = figures.settle_time(t, v, 10e-9, 60e-9, 0.0)
    assert slow / fast == pytest.approx(2.0, rel=1e-2)


def test_settle_time_sees_late_ringing():
    t, v = first_order_step()
    ring = (t > 40e-9) & (t < 41e-9)
    v = v + np.where(ring, 5e-3, 0.0)
    assert figures.settle_time(t, v, 10e-9, 60e-9, 0.0) == pytest.approx(31e-9, abs=2e-11)


def test_settle_time_unsettled_fails():
    t, v = first_order_step(tau=20e-9)
    v[-1] += 0.1
    with pytest.raises(FigureError):
        figures.settle_time(t, v, 10e-9, 60e-9, 0.0)


def test_settle_time_outside_record_fails():
    t, v = first_order_step()
    with pytest.raises(FigureError):
        figures.settle_time(t, v, 10e-9, 70e-9, 0.0)


# overshoot and gain
def test_overshoot_of_second_order_step():
    zeta, wn = 0.5, 1e9
    t = np.linspace(0, 40e-9, 40001)
    wd = wn * np.sqrt(1 - zeta ** 2)
    v = 1 - np.exp(-zeta * wn * t) * (np.cos(wd * t) + zeta / np.sqrt(1 - zeta ** 2) * np.sin(wd * t))
    expected = 100 * np.exp(-zeta * np.pi / np.sqrt(1 - zeta ** 2))
    assert figures.overshoot_pct(t, v, 0, 40e-9, 0.0) == pytest.approx(expected, rel=1e-3)
    assert figures.overshoot_pct(t, -v, 0, 40e-9, 0.0) == pytest.approx(expected, rel=1e-3)


# creep
def test_creep_of_slow_drift():
    t = np.linspace(0, 60e-9, 6001)
    # settled 0.5 V step with a 0.5 mV linear drift from 10 to 60 ns
    v = np.where(t < 10e-9, 0.0, 0.5 + 1e-3 * (t - 10e-9) / 50e-9 * 0.5)
    # 30 ns after the step to 60 ns: 20/50 of 0.5 mV against a 0.5005 V step
    assert figures.creep_pct(t, v, 10e-9, 60e-9, 0.0) == pytest.approx(0.2e-3 / 0.5005 * 100, rel=1e-3)


def test_creep_sign_and_direction():
    t = np.linspace(0, 60e-9, 6001)
    rising = np.where(t < 10e-9, 0.0, -0.5 - 1e-3 * (t - 10e-9) / 50e-9)
    falling = np.where(t < 10e-9, 0.0, -0.5 + 1e-3 * (t - 10e-9) / 50e-9)
    assert figures.creep_pct(t, rising, 10e-9, 60e-9, 0.0) == pytest.approx(
        figures.creep_pct(t, falling, 10e-9, 60e-9, 0.0), rel=1e-2)
    assert figures.creep_pct(t, rising, 10e-9, 60e-9, 0.0) > 0


def test_creep_short_window_fails():
    t, v = first_order_step()
    with pytest.raises(FigureError):
        figures.creep_pct(t, v, 10e-9, 35e-9, 0.0)


def test_gain_error():
    assert figures.gain_error_pct(-0.5, 0.495, 0.5, -0.5) == pytest.approx(0.5, abs=1e-9)
    assert figures.gain_error_pct(-0.25, 0.25, 0.5, -0.5) == pytest.approx(50.0, abs=1e-9)
    # a sign error reads as 200 %
    assert figures.gain_error_pct(0.5, -0.5, 0.5, -0.5) == pytest.approx(200.0, abs=1e-9)
    with pytest.raises(FigureError):
        figures.gain_error_pct(0.0, 1.0, 0.3, 0.3)


# loop
def two_pole_loop(dc=1e4, p1=1e4, p2=3e8):
    f = np.logspace(2, 10, 801)
    s = 2j * np.pi * f
    return f, dc / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))


def test_phase_margin_of_two_pole_loop():
    f, loop = two_pole_loop()
    pm, crossover = figures.phase_margin(f, loop)
    # exact crossover of the two-pole loop
    w1, w2 = 2 * np.pi * 1e4, 2 * np.pi * 3e8
    w = np.sqrt((-(w1 ** 2 + w2 ** 2) + np.sqrt((w1 ** 2 + w2 ** 2) ** 2 + 4 * (1e8 - 1) * w1 ** 2 * w2 ** 2)) / 2)
    expected = 180 - np.degrees(np.arctan(w / w1) + np.arctan(w / w2))
    assert crossover == pytest.approx(w / 2 / np.pi, rel=2e-3)
    assert pm == pytest.approx(expected, abs=0.2)


def test_phase_margin_falls_with_lower_second_pole():
    f, loop = two_pole_loop(p2=1e8)
    low, _ = figures.phase_margin(f, loop)
    f, loop = two_pole_loop(p2=1e9)
    high, _ = figures.phase_margin(f, loop)
    assert low < high


def test_phase_margin_of_inverted_loop_fails():
    f, loop = two_pole_loop()
    with pytest.raises(FigureError):
        figures.phase_margin(f, -loop)


def test_phase_margin_without_crossover_fails():
    f, loop = two_pole_loop(dc=0.5)
    with pytest.raises(FigureError):
        figures.phase_margin(f, loop)


def test_tian_recovers_loaded_loop_gain():
    # driver: controlled source -A vL behind Ro; load: Cl and Rl
    f = np.logspace(3, 9, 13)
    s = 2j * np.pi * f
    gain = 1000 / (1 + s / (2 * np.pi * 1e5))
    ro, yl = 1e3, s * 1e-12 + 1e-6

    def solve(probe, inject):
        rows = []
        for k in range(len(s)):
            m = np.array([[-1 / ro, -gain[k] / ro, -1], [0, -yl[k], 1], [-1, 1, 0]], dtype=complex)
            rows.append(np.linalg.solve(m, np.array([0, -inject, probe], dtype=complex)))
        rows = np.array(rows)
        # i(Vprobe) flows from the loaded side to the driving side
        return -rows[:, 2], rows[:, 1]

    a, b = solve(1, 0)
    c, d = solve(0, 1)
    expected = gain / (1 + ro * yl)
    assert np.allclose(figures.tian_loop_gain(a, b, c, d), expected, rtol=1e-9)


# comparator
def test_first_rise_and_charge():
    t = np.linspace(0, 10e-9, 10001)
    v = np.where(t > 4e-9, 1.8, 0.0)
    assert figures.first_rise(t, v, 0.9, 1e-9) == pytest.approx(4e-9, abs=2e-12)
    with pytest.raises(FigureError):
        figures.first_rise(t, v, 0.9, 5e-9)
    with pytest.raises(FigureError):
        figures.first_rise(t, np.zeros_like(t), 0.9, 1e-9)
    current = np.where((t > 2e-9) & (t < 3e-9), 1e-3, 0.0)
    current = current - np.where((t > 5e-9) & (t < 6e-9), 1e-3, 0.0)
    assert figures.charge(t, current, 0, 4e-9) == pytest.approx(1e-12, rel=1e-2)
    assert figures.charge(t, current, 0, 10e-9) == pytest.approx(0, abs=1e-14)
    assert figures.peak_charge(t, current, 0, 10e-9) == pytest.approx(1e-12, rel=1e-2)
    assert figures.peak_charge(t, -current, 0, 10e-9) == pytest.approx(1e-12, rel=1e-2)


# ---------------------------------------------------------------- power-up peaks
def peak_log(tmp_path, text):
    path = tmp_path / 'run.log'
    path.write_text(text)
    return str(path)


def test_supply_peaks_keep_the_higher_instance(tmp_path):
    path = peak_log(tmp_path, 'noise\nsupply_peak gp -0.120\nsupply_peak vgb 0.050\nsupply_peak gp 0.230\n')
    peaks = figures.supply_peaks(path, ['gp', 'vgb'])
    assert peaks == {'gp': pytest.approx(0.23), 'vgb': pytest.approx(0.05)}
    assert figures.worst_peak(peaks) == ('gp', pytest.approx(0.23))


def test_worst_peak_in_both_orders():
    assert figures.worst_peak({'a': -0.3, 'b': 0.1}) == ('b', 0.1)
    assert figures.worst_peak({'b': 0.1, 'a': -0.3}) == ('b', 0.1)


def test_supply_peaks_missing_or_garbled_fail(tmp_path):
    with pytest.raises(FigureError):
        figures.supply_peaks(peak_log(tmp_path, 'supply_peak gp 0.1\n'), ['gp', 'vgb'])
    with pytest.raises(FigureError):
        figures.supply_peaks(peak_log(tmp_path, 'supply_peak gp high\n'), ['gp'])
    with pytest.raises(FigureError):
        figures.supply_peaks(peak_log(tmp_path, 'supply_peak gp\n'), ['gp'])
    with pytest.raises(FigureError):
        figures.supply_peaks(peak_log(tmp_path, 'supply_peak gp nan\n'), ['gp'])
    with pytest.raises(FigureError):
        figures.supply_peaks(str(tmp_path / 'none.log'), ['gp'])
    with pytest.raises(FigureError):
        figures.worst_peak({})


def test_show_supply_peaks_splits_gates_from_summing_nodes(tmp_path, capsys):
    lines = ['supply_peak %s -0.5\n' % node for node in figures.GATE_NODES + figures.SUM_NODES]
    lines += ['supply_peak vgb 0.040\n', 'supply_peak xamp.sumn 0.120\n']
    figures.show_supply_peaks(peak_log(tmp_path, ''.join(lines)))
    out = capsys.readouterr().out
    assert 'gate_over_supply_mv = 40\n' in out
    assert 'sum_over_supply_mv = 120\n' in out
