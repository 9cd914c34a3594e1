# ----------------------------------------------------------------------
# test_loop.py  known answers for the loop bench
# ----------------------------------------------------------------------
import numpy as np
import pytest

from meas import figures, loop, waves
from meas.loop import BenchError

ROOT = __file__.rsplit('/tests/', 1)[0]


# ngspice log
GOOD_LOG = 'Doing analysis at TEMP = 27\nNo. of Data Rows : 241\nNote: Simulation executed from .control section\n'


def test_clean_log_passes():
    loop.check_log(GOOD_LOG)
    loop.check_log('Warning: Source conductance reset to 1.0e3 mho.\n' + GOOD_LOG)


@pytest.mark.parametrize('line', ['Error: no such vector inoise_spectrum', 'doAnalyses: TRAN:  Timestep too small',
                                  'Note: Transient op started', 'ac simulation(s) aborted',
                                  'Warning: singular matrix:  check node xamp.sump'])
def test_fatal_log_lines_fail(line):
    with pytest.raises(BenchError):
        loop.check_log(GOOD_LOG + line + '\n')


def test_log_without_analysis_fails():
    with pytest.raises(BenchError):
        loop.check_log('Circuit: * loop bench\n')


# calibration record
def calibration_record(code, done_at=1.29e-6, rises=1):
    t = np.linspace(0, 1.32e-6, 13201)
    done = np.where(t > done_at, 1.8, 0.0)
    if rises == 2:
        done = np.where((t > 1.0e-6) & (t < 1.1e-6), 1.8, done)
    # trial code 8 until 0.5 us, then the result
    bits = [np.where(t > 0.5e-6, 1.8 * (code >> k & 1), 1.8 * (k == 3)) for k in range(4)]
    return t, done, bits


@pytest.mark.parametrize('code', [1, 8, 14, 0, 15])
def test_code_is_read_after_done(code):
    t, done, bits = calibration_record(code)
    assert loop.read_code(t, done, bits, 1.8) == code


def test_code_without_done_fails():
    t, done, bits = calibration_record(14)
    with pytest.raises(BenchError):
        loop.read_code(t, np.zeros_like(t), bits, 1.8)


def test_code_with_two_done_rises_fails():
    t, done, bits = calibration_record(14, rises=2)
    with pytest.raises(BenchError):
        loop.read_code(t, done, bits, 1.8)


def test_code_read_past_record_fails():
    t, done, bits = calibration_record(14, done_at=1.319e-6)
    with pytest.raises(figures.FigureError):
        loop.read_code(t, done, bits, 1.8)


# amplifier cut
def test_cut_amplifier_moves_ota_inputs_and_cell():
    with open(ROOT + '/spice/celer_amp.spice') as handle:
        text = loop.cut_amplifier(handle.read())
    lines = text.splitlines()
    header = [k for k, line in enumerate(lines) if line.startswith('.subckt')]
    assert len(header) == 1
    ports = lines[header[0]].split()[2:]
    k = header[0] + 1
    while lines[k].startswith('+'):
        ports += lines[k][1:].split()
        k += 1
    assert ports[:6] == ['vinp', 'vinn', 'refh', 'refl', 'outp', 'outn']
    assert ports[-6:] == ['sump', 'sumn', 'ainp', 'ainn', 'cellp', 'celln']
    assert [line.split()[1:3] for line in lines if line.startswith('Xota')] == [['ainp', 'ainn']]
    assert [line.split()[1:3] for line in lines if line.startswith('Xcell')] == [['cellp', 'celln']]
    assert [line for line in lines if line.startswith('Xcfp')][0].split()[1:3] == ['sump', 'outp']
    assert lines[-1].strip() == '.ends celer_amp_cut'


def test_cut_amplifier_without_ota_fails():
    with open(ROOT + '/spice/celer_amp.spice') as handle:
        text = handle.read().replace('Xota ', 'Xamp1 ')
    with pytest.raises(BenchError):
        loop.cut_amplifier(text)


# differential Tian probe
def two_sided_loop(common=3.0):
    """Fully differential driver -A vd behind Ro, load Yl on each side."""
    f = np.logspace(3, 9, 13)
    s = 2j * np.pi * f
    gain = 1000 / (1 + s / (2 * np.pi * 1e5))
    ro, yl = 1e3, s * 1e-12 + 1e-6

    def solve(vp, vn, ip, in_):
        rows = []
        for k in range(len(s)):
            a = gain[k]
            # unknowns vLp vLn vDp vDn i(Vprp) i(Vprn); i(V) flows from the loaded side
            m = np.array([
                [yl[k], 0, 0, 0, 1, 0],
                [0, yl[k], 0, 0, 0, 1],
                [(a / 2 - common / 2) / ro, (-a / 2 - common / 2) / ro, 1 / ro, 0, -1, 0],
                [(-a / 2 - common / 2) / ro, (a / 2 - common / 2) / ro, 0, 1 / ro, 0, -1],
                [1, 0, -1, 0, 0, 0],
                [0, 1, 0, -1, 0, 0]], dtype=complex)
            rows.append(np.linalg.solve(m, np.array([ip, in_, 0, 0, vp, vn], dtype=complex)))
        rows = np.array(rows)
        return rows[:, 4], rows[:, 5], rows[:, 0], rows[:, 1]

    return solve, gain / (1 + ro * yl)


def test_differential_tian_recovers_loop_gain():
    solve, expected = two_sided_loop()
    measured = loop.differential_tian(solve(0.5, -0.5, 0, 0), solve(0, 0, 1, -1))
    assert np.allclose(measured, expected, rtol=1e-9)


def test_differential_tian_ignores_common_mode_loop():
    solve, expected = two_sided_loop(common=-50.0)
    measured = loop.differential_tian(solve(0.5, -0.5, 0, 0), solve(0, 0, 1, -1))
    assert np.allclose(measured, expected, rtol=1e-9)


def test_probes_of_equal_sign_miss_loop_gain():
    solve, expected = two_sided_loop()
    measured = loop.differential_tian(solve(0.5, 0.5, 0, 0), solve(0, 0, 1, 1))
    assert not np.allclose(measured, expected, rtol=0.1)


# phase margin
def test_margin_matches_figures_for_two_pole_loop():
    f = np.logspace(2, 10, 801)
    s = 2j * np.pi * f
    gain = 1e4 / ((1 + s / (2 * np.pi * 1e4)) * (1 + s / (2 * np.pi * 3e8)))
    assert loop.margin(f, gain) == pytest.approx(figures.phase_margin(f, gain), rel=1e-9)


def right_half_plane_loop(f):
    # open-loop pole at +300 kHz, unity near 100 MHz, second pole at 400 MHz
    s = 2j * np.pi * f
    pole, second = 2 * np.pi * 3e5, 2 * np.pi * 4e8
    return 2 * np.pi * 1.1e8 / ((s - pole) * (1 + s / second))


def test_margin_of_loop_with_right_half_plane_pole():
    f = np.logspace(4, 10, 1201)
    pm, crossover = loop.margin(f, right_half_plane_loop(f))
    fine = np.logspace(7.5, 8.5, 200001)
    exact = fine[np.argmin(np.abs(np.abs(right_half_plane_loop(fine)) - 1))]
    expected = np.degrees(np.arctan(exact / 3e5) - np.arctan(exact / 4e8))
    assert crossover == pytest.approx(exact, rel=2e-3)
    assert pm == pytest.approx(expected, abs=0.2)


def test_margin_of_inverted_loop_is_negative():
    f = np.logspace(4, 10, 1201)
    pm, _ = loop.margin(f, -right_half_plane_loop(f))
    assert pm < 0


def test_margin_without_crossover_fails():
    f = np.logspace(4, 10, 1201)
    with pytest.raises(figures.FigureError):
        loop.margin(f, 0.5 * np.ones_like(f))


# cell capacitance
def test_cell_capacitance_of_negative_capacitor():
    f = np.logspace(6, 9, 31)
    s = 2j * np.pi * f
    vp, vn = 0.5 * np.ones_like(s), -0.5 * np.ones_like(s)
    # -1 pF per side in parallel with 10 uS
    ip, in_ = (1e-5 - 1e-12 * s) * vp, (1e-5 - 1e-12 * s) * vn
    assert loop.cell_capacitance(f, ip, in_, vp, vn, 50e6) == pytest.approx(-1e-12, rel=1e-9)
    # a cell between the outputs alone: 1 pF across is 2 pF per side
    across = 1e-12 * s * (vp - vn)
    assert loop.cell_capacitance(f, across, -across, vp, vn, 50e6) == pytest.approx(2e-12, rel=1e-9)


def test_cell_capacitance_outside_sweep_fails():
    f = np.logspace(6, 7, 11)
    one = np.ones_like(f, dtype=complex)
    with pytest.raises(BenchError):
        loop.cell_capacitance(f, one, -one, one, -one, 50e6)


# cell check
def cell_results(order):
    results = {0: (-40e-15, 31e6), 14: (-1096e-15, 103e6), 15: (-1170e-15, 105e6)}
    return {code: results[code] for code in order}


@pytest.mark.parametrize('order', [(0, 14, 15), (15, 14, 0)])
def test_cell_check_passes_in_either_order(order):
    loop.check_cell(cell_results(order))


@pytest.mark.parametrize('order', [(0, 14, 15), (15, 14, 0)])
def test_cell_check_catches_a_stuck_bit(order):
    results = cell_results(order)
    results[15] = (results[14][0], 106e6)
    with pytest.raises(BenchError):
        loop.check_cell(results)


def test_cell_check_catches_reversed_code():
    results = {0: (-1096e-15, 103e6), 14: (-40e-15, 31e6)}
    with pytest.raises(BenchError):
        loop.check_cell(results)


def test_cell_check_catches_falling_crossover():
    results = cell_results((0, 14, 15))
    results[15] = (results[15][0], 100e6)
    with pytest.raises(BenchError):
        loop.check_cell(results)


def test_cell_check_catches_doubled_step():
    results = {0: (-40e-15, 31e6), 14: (-40e-15 - 14 * 2.2 * 75e-15, 103e6)}
    with pytest.raises(BenchError):
        loop.check_cell(results)


# step per code between codes 0 and 15
@pytest.mark.parametrize('order', [(0, 9, 15), (15, 9, 0)])
def test_step_per_code_reads_codes_0_and_15(order):
    values = {0: 20e-15, 9: -600e-15, 15: -1105e-15}
    capacitances = {code: values[code] for code in order}
    assert loop.step_per_code(capacitances) == pytest.approx(-75e-15, rel=1e-9)


def test_step_per_code_missing_or_garbled_fails():
    with pytest.raises(BenchError):
        loop.step_per_code({0: 20e-15, 14: -1030e-15})
    with pytest.raises(BenchError):
        loop.step_per_code({0: 20e-15, 15: float('nan')})
    with pytest.raises(BenchError):
        loop.step_per_code({0: 20e-15, 15: -1105e-15}, codes=(15, 0))


def test_cell_check_needs_two_codes():
    with pytest.raises(BenchError):
        loop.check_cell({14: (-1096e-15, 103e6)})


# noise
def test_white_noise_integrates():
    f = np.logspace(0, 8, 161)
    assert loop.integrated_noise(f, 10e-9 * np.ones_like(f), 1, 1e8) == pytest.approx(
        10e-9 * np.sqrt(1e8 - 1), rel=1e-9)


def test_flicker_noise_integrates():
    f = np.logspace(0, 8, 1601)
    density = 1e-6 / np.sqrt(f)
    assert loop.integrated_noise(f, density, 1, 1e8) == pytest.approx(1e-6 * np.sqrt(np.log(1e8)), rel=1e-3)


def test_noise_outside_sweep_or_garbled_fails():
    f = np.logspace(1, 8, 141)
    with pytest.raises(BenchError):
        loop.integrated_noise(f, np.ones_like(f), 1, 1e8)
    f = np.logspace(0, 8, 161)
    bad = np.ones_like(f)
    bad[3] = np.nan
    with pytest.raises(BenchError):
        loop.integrated_noise(f, bad, 1, 1e8)


@pytest.mark.parametrize('gain, good', [(1.0045, True), (0.98, True), (1.093, False), (0.5, False), (2.0, False)])
def test_noise_gain_check(gain, good):
    f = np.logspace(0, 8, 161)
    density = 20e-9 * np.ones_like(f)
    if good:
        loop.check_noise_gain(f, density, gain * density)
    else:
        with pytest.raises(BenchError):
            loop.check_noise_gain(f, density, gain * density)


# environment and code levels
def test_missing_environment_fails(monkeypatch):
    for name in ['SIGNOFF_HEADER', 'SIGNOFF_NETLIST', 'SIGNOFF_DIR', 'SIGNOFF_VDD']:
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(BenchError):
        loop.settings()


def test_code_levels():
    assert loop.code_levels(14, 1.8) == [('b0', 0.0), ('b1', 1.8), ('b2', 1.8), ('b3', 1.8)]
    assert loop.code_levels(1, 1.7) == [('b0', 1.7), ('b1', 0.0), ('b2', 0.0), ('b3', 0.0)]
    with pytest.raises(BenchError):
        loop.code_levels(16, 1.8)


# S2 final state of the cycle after done
def cycle_record(done_at=1445e-9, vdd=1.8, shift=0.0):
    """Reset switch and inputs of the trial cycles and the cycle after done.

    The switch closes 3.125 ns before each S0 and opens 3.125 ns before
    S1, and the inputs follow benches/top.sp, moved by shift.
    """
    t = np.arange(0, 1.55e-6, 50e-12)
    done = np.where(t > done_at, vdd, 0.0)
    phase = np.mod(t - 44.37e-9, 100e-9)
    reset = np.where((phase > 100e-9 - 3.125e-9) | (phase < 25e-9 - 3.125e-9), vdd, 0.0)
    vinp = np.interp(t, [0, 1469.87e-9 + shift, 1470.07e-9 + shift, 1494.87e-9 + shift, 1495.07e-9 + shift, 2e-6],
                     [0.75, 0.75, 1.25, 1.25, 0.75, 0.75])
    vinn = np.interp(t, [0, 1494.87e-9 + shift, 1495.07e-9 + shift, 2e-6], [0.75, 0.75, 1.25, 1.25])
    return t, done, reset, vinp, vinn


def test_final_instant_of_cycle_after_done():
    t, done, reset, _, _ = cycle_record()
    final, opened = loop.final_instant(t, done, reset, 1.8)
    assert opened == pytest.approx(1466.245e-9, abs=0.1e-9)
    assert final == pytest.approx(1540.245e-9, abs=0.1e-9)


def test_final_instant_with_done_inside_s0():
    # done during the S0 of the cycle after it reads the same cycle
    t, done, reset, _, _ = cycle_record(done_at=1460e-9)
    final, _ = loop.final_instant(t, done, reset, 1.8)
    assert final == pytest.approx(1540.245e-9, abs=0.1e-9)


def test_final_instant_without_done_or_second_close_fails():
    t, done, reset, _, _ = cycle_record()
    with pytest.raises(figures.FigureError):
        loop.final_instant(t, np.zeros_like(t), reset, 1.8)
    cut = t < 1530e-9
    with pytest.raises(BenchError):
        loop.final_instant(t[cut], done[cut], reset[cut], 1.8)


def test_inputs_of_the_cycle_read_pass():
    t, done, reset, vinp, vinn = cycle_record()
    final, opened = loop.final_instant(t, done, reset, 1.8)
    loop.check_inputs(t, vinp, vinn, opened, final)


@pytest.mark.parametrize('shift', [100e-9, -100e-9, -4e-9, 3e-9])
def test_inputs_off_the_cycle_fail(shift):
    t, done, reset, vinp, vinn = cycle_record(shift=shift)
    final, opened = loop.final_instant(t, done, reset, 1.8)
    with pytest.raises(BenchError):
        loop.check_inputs(t, vinp, vinn, opened, final)


def test_swapped_or_still_inputs_fail():
    t, done, reset, vinp, vinn = cycle_record()
    final, opened = loop.final_instant(t, done, reset, 1.8)
    with pytest.raises(BenchError):
        loop.check_inputs(t, vinn, vinp, opened, final)
    with pytest.raises(BenchError):
        loop.check_inputs(t, 0.75 * np.ones_like(t), 0.75 * np.ones_like(t), opened, final)


# holds
def s2_state():
    state = {'outp': 1.25, 'outn': 0.75, 'sump': 1.11, 'sumn': 1.112, 'vgb': 1.30,
             'gp': 1.08, 'gn': 1.52, 'sp': 0.48, 'sn': 0.81}
    for k in range(4):
        state['xp%d' % k] = 0.40 + 0.01 * k
        state['xn%d' % k] = 0.90 - 0.01 * k
    for k, comparator in enumerate(sorted(loop.LATCHES)):
        state.update({comparator + '.tail': 0.90 + 0.01 * k, comparator + '.n1': 0.0, comparator + '.n2': 1.45})
        high, low = loop.LATCHES[comparator] if k % 2 else loop.LATCHES[comparator][::-1]
        state.update({high: 1.8, low: 1e-7})
    return state


def test_hold_levels_at_the_calibrated_code():
    levels = dict(loop.hold_levels(s2_state(), 9))
    assert levels['hp'] == pytest.approx(0.14)
    assert levels['hn'] == pytest.approx(-0.362)
    assert levels['hgp'] == pytest.approx(-0.22)
    assert levels['hgn'] == pytest.approx(0.22)
    # bits 0 and 3 on: plates on their sources
    assert levels['hxp0'] == 0 and levels['hxn0'] == 0 and levels['hxp3'] == 0 and levels['hxn3'] == 0
    assert levels['hxp1'] == pytest.approx(0.41 - 0.48)
    assert levels['hxn2'] == pytest.approx(0.88 - 0.81)


ENV = {'header': 'h.spice', 'netlist': 'n.spice', 'folder': '.', 'vdd': 1.8, 'root': ROOT}


def test_loop_deck_holds_the_transient_state():
    deck = loop.loop_deck(ENV, 'cut.spice', [0, 9, 10], 9, s2_state())
    sources = {line.split()[0]: line.split()[1:] for line in deck.splitlines() if line.startswith('Vh')}
    assert sources['Vhp'] == ['holdp', 'sump', '0.14']
    assert sources['Vhgn'] == ['holdgn', 'vgb', '0.22']
    assert sources['Vhxp1'][1] == 'xamp.xcell.sp'
    assert float(sources['Vhxp1'][2]) == pytest.approx(-0.07)
    assert float(sources['Vhxp0'][2]) == 0
    # code 10 turns bit 1 on and bit 0 off, S0 clears the output and gate holds
    assert 'alter @vhxp1[dc] = 0\n' in deck
    assert 'alter @vhxp0[dc] = %.9g\n' % (0.40 - 0.48) in deck
    assert 'alter @vhgp[dc] = 0\n' in deck
    assert deck.count('setplot previous') == 2 + 3 * 2 + 2 + 3 * 2


def test_loop_deck_runs_the_cell_at_the_step_codes():
    deck = loop.loop_deck(ENV, 'cut.spice', [0, 9, 10], 9, s2_state(), [0, 9, 10, 15])
    assert 'wrdata cell_s0_c15_p.txt' in deck and 'wrdata cell_s0_c15_n.txt' in deck
    assert 'wrdata loop_c15_v.txt' not in deck
    assert 'wrdata cell_s0_c9_n.txt' in deck


def test_loop_deck_holds_the_idle_comparators():
    state = s2_state()
    deck = loop.loop_deck(ENV, 'cut.spice', [0, 9, 10], 9, state)
    words = {line.split()[0]: line.split()[1:] for line in deck.splitlines() if line.startswith(('Vh', 'Lh'))}
    assert words['Lhxdmyb_tail'] == ['xdmyb.tail', 'holdxdmyb_tail', '1e+09']
    assert words['Vhxdmyb_tail'] == ['holdxdmyb_tail', '0', '%.9g' % state['xdmyb.tail']]
    assert words['Lhqa_n'][0] == 'qa_n' and float(words['Vhqa_n'][2]) == state['qa_n']
    for node in loop.COMPARATOR_NODES:
        name = 'lh' + node.replace('.', '_')
        assert 'alter %s = 1e+15\n' % name in deck and 'alter %s = 1e+09\n' % name in deck
    assert deck.index('alter lhq_a = 1e+15') < deck.index('noise v(outp,outn)') < deck.index('alter lhq_a = 1e+09')
    assert 'noopiter' in deck.split('.control')[0]


def test_plate_and_comparator_holds_share_one_form():
    assert loop.hold_lines('xp1', 'xamp.xcell.xp1', 'xamp.xcell.sp', -0.07).split() == [
        'Lhxp1', 'xamp.xcell.xp1', 'holdxp1', '1e+09', 'Vhxp1', 'holdxp1', 'xamp.xcell.sp', '-0.07']
    state = s2_state()
    plates = loop.state_holds(state, 9).splitlines()
    assert plates[12:14] == loop.hold_lines('xp1', 'xamp.xcell.xp1', 'xamp.xcell.sp', 0.41 - 0.48).splitlines()
    comparators = loop.comparator_holds(state).splitlines()
    assert comparators[:2] == loop.hold_lines('xcmpa_tail', 'xcmpa.tail', '0', state['xcmpa.tail']).splitlines()
    assert len(plates) == 2 * (4 + len(loop.PLATES)) and len(comparators) == 2 * len(loop.COMPARATOR_NODES)


def test_every_hold_is_raised_for_noise_and_lowered_after():
    deck = loop.loop_deck(ENV, 'cut.spice', [0, 14, 15], 14, s2_state())
    inductors = [line.split()[0].lower() for line in deck.splitlines() if line.startswith('Lh')]
    assert len(inductors) == 4 + len(loop.PLATES) + len(loop.COMPARATOR_NODES)
    assert loop.alter_holds(1e15).split('\n')[:-1] == ['alter %s = 1e+15' % name for name in inductors]


def test_decided_latches_pass_in_either_order():
    state = s2_state()
    loop.check_latches(state, 1.8)
    for outputs in loop.LATCHES.values():
        state[outputs[0]], state[outputs[1]] = state[outputs[1]], state[outputs[0]]
    loop.check_latches(state, 1.8)


@pytest.mark.parametrize('levels', [(0.85, 0.85), (1.8, 1.8), (0.0, 0.0), (1.8, 0.3), (float('nan'), 0.0)])
def test_undecided_or_garbled_latch_fails(levels):
    state = s2_state()
    state['q_b'], state['qb_n'] = levels
    with pytest.raises(BenchError):
        loop.check_latches(state, 1.8)


# operating point against the transient
def test_operating_point_within_tolerance_passes():
    state = s2_state()
    found = dict(state, outp=state['outp'] + 9e-3, sn=state['sn'] - 9e-3)
    assert loop.check_operating_point(state, found, 'op') == pytest.approx(9e-3)


@pytest.mark.parametrize('node', loop.CHECKED)
@pytest.mark.parametrize('error', [11e-3, -11e-3, float('nan')])
def test_operating_point_off_transient_fails(node, error):
    state = s2_state()
    found = dict(state)
    found[node] += error
    with pytest.raises(BenchError):
        loop.check_operating_point(state, found, 'op')


def test_operating_point_file(tmp_path):
    names = ' '.join(loop.OP_NAMES)
    (tmp_path / 'op.txt').write_text(' vdd ' + names + '\n 1.8 ' + ' '.join('%d' % k for k in range(8)) + '\n')
    found = loop.read_operating_point(str(tmp_path), 'op')
    assert found == {name: float(k) for k, name in enumerate(loop.CHECKED)}
    (tmp_path / 'op.txt').write_text(' vdd ' + names + '\n 1.8 ' + ' 1' * 8 + '\n 1.8 ' + ' 1' * 8 + '\n')
    with pytest.raises(BenchError):
        loop.read_operating_point(str(tmp_path), 'op')
    (tmp_path / 'op.txt').write_text(' vdd v(outp)\n 1.8 1.25\n')
    with pytest.raises(waves.WaveError):
        loop.read_operating_point(str(tmp_path), 'op')


# cell conductance
def two_port_runs(y, drives):
    runs = []
    for vp, vn in drives:
        ip, in_ = y @ np.array([vp, vn])
        runs.append((ip, in_, vp, vn))
    return runs


def test_side_admittances_of_a_known_two_port():
    y = np.array([[-10e-6 + 1e-7j, 5e-6 - 2e-8j], [2e-6 + 1e-8j, -12e-6 + 1e-7j]])
    run_p, run_n = two_port_runs(y, [(-0.98 + 0.01j, 0.02 - 0.01j), (0.03, -0.97 + 0.02j)])
    side_p, side_n = loop.side_admittances(run_p, run_n)
    assert side_p == pytest.approx(-15e-6 + 1.2e-7j, rel=1e-9)
    assert side_n == pytest.approx(-14e-6 + 0.9e-7j, rel=1e-9)


def test_conductance_across_the_outputs_counts_twice_per_side():
    # 1 uS from outp to outn is 2 uS per side under a differential drive
    y = np.array([[1e-6, -1e-6], [-1e-6, 1e-6]])
    run_p, run_n = two_port_runs(y, [(-1.0, 0.1), (0.1, -1.0)])
    assert loop.side_admittances(run_p, run_n) == (pytest.approx(2e-6), pytest.approx(2e-6))


def test_dependent_or_garbled_drives_fail():
    y = np.array([[1e-6, -1e-6], [-1e-6, 1e-6]])
    run_p, = two_port_runs(y, [(-1.0, 0.1)])
    with pytest.raises(BenchError):
        loop.side_admittances(run_p, tuple(2 * np.array(run_p)))
    with pytest.raises(BenchError):
        loop.side_admittances(run_p, (float('nan'), 0, 0.1, -1.0))


def write_cell_run(folder, label, side, f, run):
    names = ' '.join('%s %s' % (name, name) for name in loop.CELL_NAMES)
    rows = ''.join(' %.12g ' % f[k] + ' '.join('%.12g %.12g' % (column[k].real, column[k].imag) for column in run)
                   + '\n' for k in range(len(f)))
    (folder / ('cell_%s_%s.txt' % (label, side))).write_text(' frequency ' + names + '\n' + rows)


def cell_files(folder, f):
    """Cell runs of -20 uS on side p and +5 uS on side n, -1 pF per side."""
    w = 2j * np.pi * np.asarray(f)
    y = [np.array([[-20e-6 - 1e-12 * s, 0], [0, 5e-6 - 1e-12 * s]]) for s in w]
    for side, drive in (('p', (-1.0, 0.05)), ('n', (0.05, -1.0))):
        run = np.array([two_port_runs(matrix, [drive])[0] for matrix in y]).T
        write_cell_run(folder, 's2', side, f, run)


def test_cell_runs_give_conductance_and_capacitance(tmp_path):
    cell_files(tmp_path, [100e3, 25.05e6, 50e6])
    sides, capacitance = loop.read_cell_runs(str(tmp_path), 's2')
    assert sides == (pytest.approx(-20e-6), pytest.approx(5e-6))
    assert capacitance == pytest.approx(-1e-12)
    assert loop.worst_conductance(sides) == pytest.approx(-20e-6)


def test_cell_runs_at_other_frequencies_or_missing_fail(tmp_path):
    with pytest.raises(waves.WaveError):
        loop.read_cell_runs(str(tmp_path), 's2')
    cell_files(tmp_path, [100e3, 50e6])
    with pytest.raises(BenchError):
        loop.read_cell_runs(str(tmp_path), 's2')
    cell_files(tmp_path, [1e6, 25.5e6, 50e6])
    with pytest.raises(BenchError):
        loop.read_cell_runs(str(tmp_path), 's2')


@pytest.mark.parametrize('sides, worst', [((-15e-6, 3e-6), -15e-6), ((3e-6, -15e-6), -15e-6),
                                          ((15e-6, -3e-6), 15e-6), ((-3e-6, 15e-6), 15e-6)])
def test_worst_conductance_keeps_sign(sides, worst):
    assert loop.worst_conductance(sides) == worst


def test_worst_conductance_of_nothing_fails():
    with pytest.raises(BenchError):
        loop.worst_conductance([])


# cell saturation
SHOW = """ BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.xamp.xcell.xm10.msk m.xamp.xcell.xm9.mskv m.xamp.xcell.xm8.mskv
      model xamp.xcell.xm10:nshor xamp.xcell.xm9:nshort xamp.xcell.xm8:nshort
         id           7.87567e-05           7.87566e-05           0.000263249
        vds             0.0244703              0.215165               0.11673
      vdsat              0.165861              0.191737              0.165861
 BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.xamp.xcell.xm4.mskv m.xamp.xcell.xm2.mskv m.xamp.xload.xm1.mskv
      model xamp.xcell.xm4:pshort xamp.xcell.xm2:nlowvt xamp.xload.xm1:pshort
         id          -1.71214e-05           7.87568e-05          -0.000263249
        vds                  -0.3              0.710365                -0.0100
      vdsat             -0.0439411             0.0832614               -0.2000
"""


def test_show_is_read_per_device():
    devices = loop.parse_show(SHOW)
    assert len(devices) == 6
    assert devices[0] == ('m.xamp.xcell.xm10.msk', {'id': 7.87567e-05, 'vds': 0.0244703, 'vdsat': 0.165861})
    assert devices[5][1]['vdsat'] == -0.2


def test_least_saturation_inside_the_cell():
    least, device = loop.cell_saturation(loop.parse_show(SHOW))
    # xm10, not the load device outside the cell
    assert least == pytest.approx(0.0244703 - 0.165861)
    assert device == 'm.xamp.xcell.xm10.msk'


@pytest.mark.parametrize('order', [1, -1])
def test_saturation_picks_least_in_both_orders_and_uses_magnitudes(order):
    devices = [('m.xamp.xcell.a', {'id': -20e-6, 'vds': -0.40, 'vdsat': -0.15}),
               ('m.xamp.xcell.b', {'id': 20e-6, 'vds': 0.30, 'vdsat': 0.10}),
               ('m.xamp.xcell.c', {'id': 1e-9, 'vds': 0.01, 'vdsat': 0.20})]
    least, device = loop.cell_saturation(devices[::order])
    assert least == pytest.approx(0.20)
    assert device == 'm.xamp.xcell.b'


def test_saturation_counts_drawn_fingers_against_the_largest():
    # extracted fingers of 3 uA beside switches that only leak
    devices = [('m.xamp.xcell.x%d' % k, {'id': 3.2e-6, 'vds': 0.17, 'vdsat': 0.07 + 0.001 * k})
               for k in range(5)]
    devices.append(('m.xamp.xcell.x9', {'id': 4e-16, 'vds': 0.0, 'vdsat': 0.3}))
    least, device = loop.cell_saturation(devices)
    assert least == pytest.approx(0.17 - 0.074)
    assert device == 'm.xamp.xcell.x4'


def test_saturation_without_cell_devices_fails():
    devices = loop.parse_show(SHOW.replace('m.xamp.xcell.', 'm.xamp.xother'))
    with pytest.raises(BenchError):
        loop.cell_saturation(devices)
    devices = [('m.xamp.xcell.a', {'id': 1e-6, 'vds': 0.4, 'vdsat': 0.1})]
    with pytest.raises(BenchError):
        loop.cell_saturation(devices)


@pytest.mark.parametrize('garble', [('0.0244703', ''), ('0.0244703', 'nan?'), ('      vdsat', '      vdsx'),
                                    (SHOW, '')])
def test_garbled_show_fails(garble):
    with pytest.raises(BenchError):
        loop.parse_show(SHOW.replace(*garble))


def test_show_is_found_between_its_markers():
    log = 'noise\n%s\n%s%s\nac\n' % (loop.SHOW_BEGIN, SHOW, loop.SHOW_END)
    assert loop.show_output(log).strip() == SHOW.strip()
    with pytest.raises(BenchError):
        loop.show_output('noise\n' + SHOW)



# deck files and their fill
DECKS = {'loop_cal.sp': ['includes', 'save', 'write'],
         'loop_ac.sp': ['includes', 'sources', 'state_holds', 'comparator_holds', 'raise_holds', 'lower_holds',
                        'code_runs', 's2_state', 'cell_runs']}


def deck_file(name):
    with open(ROOT + '/benches/' + name) as handle:
        return handle.read()


@pytest.mark.parametrize('name', sorted(DECKS))
def test_deck_file_has_its_banner_and_fill_lines(name):
    lines = deck_file(name).splitlines()
    assert lines[0].startswith('* %s  ' % name)
    assert lines[1].startswith('*---')
    assert [line[len('* fill: '):] for line in lines if line.startswith('* fill: ')] == DECKS[name]
    assert lines[-1] == '.end'
    assert 'set num_threads=1' in lines


def write_deck(tmp_path, text):
    (tmp_path / 'benches').mkdir()
    (tmp_path / 'benches' / 'x.sp').write_text(text)
    return str(tmp_path)


def test_fill_replaces_each_fill_line(tmp_path):
    root = write_deck(tmp_path, '* x.sp  title\n* fill: a\nR1 1 0 1k\n* fill: b  \n.end\n')
    text = loop.fill_deck(root, 'x.sp', {'a': 'V1 1 0 1\nV2 2 0 2\n', 'b': ''})
    assert text == '* x.sp  title\nV1 1 0 1\nV2 2 0 2\nR1 1 0 1k\n.end\n'


@pytest.mark.parametrize('text, parts', [
    ('* fill: a\n.end\n', {'a': '', 'b': ''}),
    ('* fill: a\n* fill: b\n.end\n', {'a': ''}),
    ('* fill: a\n* fill: a\n.end\n', {'a': ''}),
    ('* fill:a\n.end\n', {'a': ''}),
    ('* fill: a\n.end\n', {'a': 'V1 1 0 1'})])
def test_fill_with_missing_extra_or_garbled_lines_fails(tmp_path, text, parts):
    root = write_deck(tmp_path, text)
    with pytest.raises(BenchError):
        loop.fill_deck(root, 'x.sp', parts)


def test_fill_of_missing_deck_fails(tmp_path):
    with pytest.raises(BenchError, match='cannot read'):
        loop.fill_deck(str(tmp_path), 'loop_ac.sp', {})


def test_calibration_deck_is_filled():
    text = loop.calibration_deck(ENV, 'digital.spice')
    lines = text.splitlines()
    assert '* fill: ' not in text
    includes = [line.split()[1] for line in lines if line.startswith('.include')]
    assert includes == ['h.spice', 'n.spice', 'digital.spice', ROOT + '/spice/celer_amp.spice',
                        ROOT + '/spice/celer_top.spice']
    vectors = ' '.join(loop.calibration_vectors())
    assert lines.index('save ' + vectors) < lines.index('wrdata cal.txt ' + vectors)
    tran = [line.split() for line in lines if line.startswith('tran ')]
    assert len(tran) == 1 and tran[0][2] == '%gn' % (loop.STOP * 1e9)


def test_loop_deck_is_filled_and_writes_what_is_read():
    text = loop.loop_deck(ENV, 'cut.spice', [0, 14, 15], 14, s2_state())
    lines = text.splitlines()
    assert '* fill: ' not in text
    assert [line.split()[1] for line in lines if line.startswith('.include')] == ['h.spice', 'n.spice', 'cut.spice']
    written = [line.split()[2:] for line in lines if line.startswith('wrdata op_')]
    assert written and all(names == loop.OP_NAMES for names in written)
    assert {line.split()[1] for line in lines if line.startswith('wrdata op_')} == {
        'op_%s.txt' % name for name in ['s2', 'noise', 's2_p', 's2_n'] + ['c%d_%s' % (c, run) for c in (0, 14, 15)
                                                                          for run in 'vi']
        + ['s0_c%d_%s' % (c, side) for c in (0, 14, 15) for side in 'pn']}
    assert lines.count('echo ' + loop.SHOW_BEGIN) == 1 and lines.count('echo ' + loop.SHOW_END) == 1
    noise = [line.split() for line in lines if line.startswith('noise ')]
    assert noise == [['noise', 'v(outp,outn)', 'vdiff', 'dec', '20', '1', '100meg']]
    held = {line.split()[0]: line.split()[-1] for line in lines if line.startswith('V')}
    assert [held[name] for name in ['Vb0', 'Vb1', 'Vb2', 'Vb3', 'Vsig', 'Vrst']] == ['0', '1.8', '1.8', '1.8', '1.8', '0']

