# ----------------------------------------------------------------------
# test_amp.py  known answers for the amplifier bench figures
# ----------------------------------------------------------------------
import numpy as np
import pytest

from meas import amp, figures
from meas.figures import FigureError


# open loop
def test_loaded_gain_of_inverting_amplifier():
    gain = amp.loaded_gain(0.5e-3 + 0j, -0.5e-3 + 0j, -0.5e-6 + 0j, 0.5e-6 + 0j)
    assert gain == pytest.approx(1000)
    assert amp.gain_db(gain) == pytest.approx(60.0, abs=1e-9)
    assert amp.gain_sign(gain) == 1


def test_latched_amplifier_reads_negative():
    gain = amp.loaded_gain(0.5e-3 + 0j, -0.5e-3 + 0j, 0.5e-6 + 0j, -0.5e-6 + 0j)
    assert amp.gain_sign(gain) == -1
    assert amp.gain_db(gain) == pytest.approx(60.0, abs=1e-9)


def test_half_gain_reads_6_db_low():
    full = amp.gain_db(amp.loaded_gain(1e-3, -1e-3, -1e-6, 1e-6))
    half = amp.gain_db(amp.loaded_gain(0.5e-3, -0.5e-3, -1e-6, 1e-6))
    assert full - half == pytest.approx(20 * np.log10(2), abs=1e-9)


def test_worst_gain_picks_lower_in_both_orders():
    assert amp.worst_gain([1000, 2000]) == (pytest.approx(60.0), 1)
    assert amp.worst_gain([2000, 1000]) == (pytest.approx(60.0), 1)
    assert amp.worst_gain([2000, -3000])[1] == -1
    assert amp.worst_gain([-3000, 2000])[1] == -1


def test_gain_without_drive_or_cases_fails():
    with pytest.raises(FigureError):
        amp.loaded_gain(1e-3, -1e-3, 0.2, 0.2)
    with pytest.raises(FigureError):
        amp.worst_gain([])


def write_complex(path, columns):
    """One-point .ac wrdata file of named complex values."""
    names = ' '.join('%s %s' % (name, name) for name in columns)
    values = ' '.join('%.12g %.12g' % (value.real, value.imag) for value in columns.values())
    path.write_text(' frequency ' + names + '\n 1e6 ' + values + '\n')


def write_coupling(folder, ratios):
    columns = {}
    for case, (ratio_p, ratio_n) in ratios.items():
        # outputs in antiphase, each gate following the far output
        columns.update({'v(x%s.xamp.xcell.gp)' % case: ratio_p * (-0.5 + 0.01j), 'v(x%s.outn)' % case: -0.5 + 0.01j,
                        'v(x%s.xamp.xcell.gn)' % case: ratio_n * (0.5 - 0.01j), 'v(x%s.outp)' % case: 0.5 - 0.01j})
    write_complex(folder / 'ol_coupling.txt', columns)


def write_gates(folder, ratios, vgb=1.3, error=0.0):
    names, values = [], []
    for case in amp.OL_CASES:
        gp, gn = amp.gate_offsets(amp.OL_SWING[case], ratios[amp.OL_MID[case]])
        names += ['v(x%s.xamp.xcell.gp)' % case, 'v(x%s.xamp.xcell.gn)' % case, 'v(x%s.vgb)' % case]
        values += [vgb + gp + error, vgb + gn, vgb]
    (folder / 'ol_gates.txt').write_text(' ' + ' '.join(names) + '\n ' + ' '.join('%.12g' % v for v in values) + '\n')


RATIOS = {'mid0': (0.87, 0.86), 'mid14': (0.85, 0.88)}


def write_ol(folder, gains):
    names, values = [], []
    for case in amp.OL_CASES:
        swing = 1e-6
        for node, value in (('outp', gains[case] * swing / 2), ('outn', -gains[case] * swing / 2),
                            ('xamp.sump', -swing / 2), ('xamp.sumn', swing / 2)):
            names += ['v(x%s.%s)' % (case, node)] * 2
            values += [value, 0.0]
    (folder / 'ol.txt').write_text(' frequency ' + ' '.join(names) + '\n 0.1 '
                                   + ' '.join('%.9g' % v for v in values) + '\n')


@pytest.mark.parametrize('ratios', [RATIOS, {'mid0': (0.88, 0.85), 'mid14': (0.86, 0.87)}])
def test_ol_bench_reads_file(tmp_path, capsys, ratios):
    # mid gains 2000 and 1000, extremes 500 and 800, code 14 latched at +0.5 V
    write_ol(tmp_path, {'mid0': 2000, 'neg0': 500, 'pos0': 800, 'mid14': 1000, 'neg14': 600, 'pos14': -900})
    write_coupling(tmp_path, ratios)
    write_gates(tmp_path, ratios)
    amp.ol_bench(str(tmp_path))
    printed = dict(line.split(' = ') for line in capsys.readouterr().out.splitlines())
    assert float(printed['dc_gain_db']) == pytest.approx(60.0, abs=1e-6)
    assert float(printed['gain_neg_db']) == pytest.approx(20 * np.log10(500), abs=1e-6)
    assert float(printed['gain_pos_db']) == pytest.approx(20 * np.log10(800), abs=1e-6)
    assert float(printed['gain_sign']) == -1
    assert float(printed['gate_coupling']) == pytest.approx(0.85, abs=1e-6)


def test_ol_bench_missing_file_fails(tmp_path):
    with pytest.raises(Exception):
        amp.ol_bench(str(tmp_path))
    write_coupling(tmp_path, RATIOS)
    write_gates(tmp_path, RATIOS)
    with pytest.raises(Exception):
        amp.ol_bench(str(tmp_path))


# gate holds
def test_coupling_ratios_read_each_gate(tmp_path):
    write_coupling(tmp_path, RATIOS)
    ratios = amp.coupling_ratios(str(tmp_path))
    assert ratios['mid0'] == (pytest.approx(0.87), pytest.approx(0.86))
    assert ratios['mid14'] == (pytest.approx(0.85), pytest.approx(0.88))


@pytest.mark.parametrize('ratio', [0.0, 0.435, 1.74, -0.87])
def test_implausible_coupling_fails(tmp_path, ratio):
    write_coupling(tmp_path, {'mid0': (0.87, ratio), 'mid14': (0.85, 0.88)})
    with pytest.raises(FigureError):
        amp.coupling_ratios(str(tmp_path))


def test_gate_offsets_follow_the_far_output():
    # outp at 1.25 V and outn at 0.75 V: gp falls by a * 0.25 V and gn rises
    gp, gn = amp.gate_offsets(0.5, (0.8, 0.9))
    assert gp == pytest.approx(-0.2)
    assert gn == pytest.approx(0.225)
    gp, gn = amp.gate_offsets(-0.5, (0.8, 0.9))
    assert gp == pytest.approx(0.2)
    assert gn == pytest.approx(-0.225)
    assert amp.gate_offsets(0.0, (0.8, 0.9)) == (0.0, 0.0)


def test_gate_holds_pass_and_catch_a_gate_left_at_vgb(tmp_path):
    write_gates(tmp_path, RATIOS)
    amp.check_gate_holds(str(tmp_path), RATIOS)
    # every gate at vgb reads as the first review's bench
    write_gates(tmp_path, {'mid0': (0.0, 0.0), 'mid14': (0.0, 0.0)})
    with pytest.raises(FigureError):
        amp.check_gate_holds(str(tmp_path), RATIOS)
    write_gates(tmp_path, RATIOS, error=2e-3)
    with pytest.raises(FigureError):
        amp.check_gate_holds(str(tmp_path), RATIOS)


# start-up
def settling_record(tau_cm=100e-9, start=1e-6, stop=3e-6, skew=0.0):
    t = np.linspace(0, stop, 30001)
    common = np.where(t < start, 1.5, 1.0 + 0.5 * np.exp(-(t - start) / tau_cm))
    difference = skew * np.exp(-t / 200e-9)
    return t, common + difference / 2, common - difference / 2


def test_startup_time_of_exponential_common_mode():
    t, outp, outn = settling_record()
    # 0.5 V to 10 mV is ln(50) time constants after the start
    assert amp.startup_time(t, outp, outn) == pytest.approx(1e-6 + 100e-9 * np.log(50), rel=1e-3)


def test_startup_time_scales_with_tau():
    t, outp, outn = settling_record(tau_cm=200e-9)
    slow = amp.startup_time(t, outp, outn) - 1e-6
    t, outp, outn = settling_record(tau_cm=100e-9)
    fast = amp.startup_time(t, outp, outn) - 1e-6
    assert slow / fast == pytest.approx(2.0, rel=1e-2)


def test_startup_time_sees_difference():
    t, outp, outn = settling_record(tau_cm=10e-9, start=0.0, skew=1.0)
    # the difference of 1 V falls to 10 mV after 200 ns times ln(100)
    assert amp.startup_time(t, outp, outn) == pytest.approx(200e-9 * np.log(100), rel=1e-3)
    # swapped outputs give the same time
    assert amp.startup_time(t, outn, outp) == pytest.approx(200e-9 * np.log(100), rel=1e-3)


def test_startup_time_sees_offset_common_mode():
    t, outp, outn = settling_record()
    with pytest.raises(FigureError):
        amp.startup_time(t, outp + 0.02, outn + 0.02)


def write_startup(path, t, columns, peaks=None):
    names = ['v(x%s%s.out%s)' % (code, case, side) for case in ('', 'f') for code in ('0', '14') for side in 'pn']
    with open(path / 'startup.txt', 'w') as handle:
        handle.write(' time ' + ' '.join(names) + '\n')
        np.savetxt(handle, np.column_stack([t] + columns))
    peaks = peaks or {}
    with open(path / 'run.log', 'w') as handle:
        for node in figures.GATE_NODES + figures.SUM_NODES:
            handle.write('supply_peak %s %g\n' % (node, peaks.get(node, -0.6)))


def test_startup_bench_prints_worse_code_in_both_orders(tmp_path, capsys):
    t, fast_p, fast_n = settling_record(tau_cm=50e-9)
    _, slow_p, slow_n = settling_record(tau_cm=100e-9)
    _, short_p, short_n = settling_record(tau_cm=20e-9, start=10e-9)
    expected = 1e6 * 100e-9 * np.log(50)
    for first, second in (((fast_p, fast_n), (slow_p, slow_n)), ((slow_p, slow_n), (fast_p, fast_n))):
        write_startup(tmp_path, t, [first[0], first[1], second[0], second[1], short_p, short_n, short_p, short_n])
        amp.startup_bench(str(tmp_path))
        printed = dict(line.split(' = ') for line in capsys.readouterr().out.splitlines())
        # counted from the end of the 1 us ramp, and from its start
        assert float(printed['startup_us']) == pytest.approx(expected, rel=1e-3)
        assert float(printed['startup_long_ramp_us']) == pytest.approx(expected, rel=1e-3)
        assert float(printed['startup_from_ramp_start_us']) == pytest.approx(expected + 1, rel=1e-3)
        assert float(printed['startup_short_ramp_us']) == pytest.approx(1e6 * 20e-9 * np.log(50), rel=1e-3)


def test_startup_bench_takes_worse_ramp_in_both_orders(tmp_path, capsys):
    t, long_p, long_n = settling_record(tau_cm=30e-9)
    _, short_p, short_n = settling_record(tau_cm=60e-9, start=10e-9)
    # each counted from the end of its own ramp
    long_after = 1e6 * 30e-9 * np.log(50)
    short_after = 1e6 * 60e-9 * np.log(50)
    write_startup(tmp_path, t, [long_p, long_n] * 2 + [short_p, short_n] * 2)
    amp.startup_bench(str(tmp_path))
    printed = dict(line.split(' = ') for line in capsys.readouterr().out.splitlines())
    assert float(printed['startup_us']) == pytest.approx(short_after, rel=1e-3)
    assert float(printed['startup_long_ramp_us']) == pytest.approx(long_after, rel=1e-3)

    _, long_p, long_n = settling_record(tau_cm=60e-9)
    _, short_p, short_n = settling_record(tau_cm=30e-9, start=10e-9)
    write_startup(tmp_path, t, [long_p, long_n] * 2 + [short_p, short_n] * 2)
    amp.startup_bench(str(tmp_path))
    printed = dict(line.split(' = ') for line in capsys.readouterr().out.splitlines())
    assert float(printed['startup_us']) == pytest.approx(short_after, rel=1e-3)
    assert float(printed['startup_short_ramp_us']) == pytest.approx(long_after, rel=1e-3)


def test_startup_bench_garbled_file_fails(tmp_path):
    (tmp_path / 'startup.txt').write_text(' time v(x0.outp)\n 0 1\n')
    with pytest.raises(Exception):
        amp.startup_bench(str(tmp_path))


def test_startup_bench_prints_the_gate_peak(tmp_path, capsys):
    t, outp, outn = settling_record(tau_cm=50e-9)
    write_startup(tmp_path, t, [outp, outn] * 4, peaks={'xamp.xcell.gn': 0.08, 'xamp.sump': -0.2})
    amp.startup_bench(str(tmp_path))
    printed = dict(line.split(' = ') for line in capsys.readouterr().out.splitlines())
    assert float(printed['gate_over_supply_mv']) == pytest.approx(80)
    assert float(printed['sum_over_supply_mv']) == pytest.approx(-200)


def test_startup_bench_without_its_log_fails(tmp_path):
    t, outp, outn = settling_record(tau_cm=50e-9)
    write_startup(tmp_path, t, [outp, outn] * 4)
    (tmp_path / 'run.log').unlink()
    with pytest.raises(FigureError):
        amp.startup_bench(str(tmp_path))
