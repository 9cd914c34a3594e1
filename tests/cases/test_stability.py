# ----------------------------------------------------------------------
# test_stability.py  cuts and known answers for the stability benches
# ----------------------------------------------------------------------
import os

import numpy as np
import pytest

from meas import stability, waves
from meas.loop import BenchError

ROOT = __file__.rsplit('/tests/', 1)[0]

OTA = """* fc_ota as the netlister writes it
.subckt fc_ota inp inn outp outn cmc vbn vbnc vbp vbpc vref vdd vss
XMP1 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=224 nf=16
+ mult=1 m=1
XMPC1 outp gatep foldp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=160 nf=16
+ mult=1 m=1
XMPC2 outn gaten foldn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=160 nf=16 mult=1 m=1
XMBP5 gatep vbpc bxp vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=8 nf=1 mult=1 m=1
XMBN5 gaten vbpc bxn vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=8 nf=1 mult=1 m=1
XCBP gatep vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCBN gaten vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
.ends
.subckt other a b
R1 a b 1k
.ends
"""


def amplifier():
    with open(ROOT + '/spice/celer_amp.spice') as handle:
        return handle.read()


def instance(text, name):
    found = [line.split() for line in text.splitlines() if line.split()[:1] == [name]]
    assert len(found) == 1
    return found[0]


def header(text):
    found = [line.split() for line in text.splitlines() if line.startswith('.subckt')]
    assert len(found) == 1
    return found[0]


# cmfb cut
def test_cmfb_cut_moves_only_the_ota_input():
    text = stability.cut_cmfb(amplifier())
    assert header(text)[1] == 'celer_amp_cmfb'
    assert header(text)[-2:] == ['cmc', 'cmcota']
    assert instance(text, 'Xota')[5] == 'cmcota'
    assert instance(text, 'Xcmfb')[4] == 'cmc'
    assert [line.split()[0] for line in text.splitlines() if 'cmcota' in line.split()] == ['.subckt', 'Xota']
    assert text.rstrip().splitlines()[-1] == '.ends celer_amp_cmfb'


@pytest.mark.parametrize('old, new', [('Xota    sump sumn outp outn cmc', 'Xota    sump sumn outp outn cmx'),
                                      ('cmfb_amp\n', 'cmfb_two\n'),
                                      ('  fc_ota\n', '  fc_two\n'),
                                      ('.subckt celer_amp ', '.subckt celer_two ')])
def test_cmfb_cut_without_its_nodes_fails(old, new):
    text = amplifier()
    assert old in text
    with pytest.raises(BenchError):
        stability.cut_cmfb(text.replace(old, new))


def test_cmfb_cut_with_two_otas_fails():
    text = amplifier()
    line = [line for line in text.splitlines() if line.startswith('Xota')][0]
    with pytest.raises(BenchError):
        stability.cut_cmfb(text.replace(line, line + '\n' + line.replace('Xota', 'Xota2')))


# booster cut
def test_ota_cut_splits_each_cascode_gate():
    text = stability.cut_ota(OTA)
    assert header(text)[1] == 'fc_ota_boost'
    assert header(text)[-4:] == ['gatep', 'cascp', 'gaten', 'cascn']
    assert instance(text, 'XMPC1')[1:5] == ['outp', 'cascp', 'foldp', 'vdd']
    assert instance(text, 'XMPC1')[-2:] == ['mult=1', 'm=1']
    assert instance(text, 'XMPC2')[1:5] == ['outn', 'cascn', 'foldn', 'vdd']
    assert instance(text, 'XMBP5')[1] == 'gatep'
    assert instance(text, 'XCBP')[1] == 'gatep'
    assert 'other' not in text
    assert text.rstrip().splitlines()[-1] == '.ends fc_ota_boost'


def test_ota_cut_reads_the_signoff_netlist_form():
    text = OTA.replace('\n+ ', ' ').replace('L=', 'l=').replace('.ends\n', '.ends fc_ota\n', 1)
    assert instance(stability.cut_ota(text), 'XMPC1')[2] == 'cascp'


@pytest.mark.parametrize('old, new', [('XMPC1 outp gatep', 'XMPC1 outp gatex'),
                                      ('XMPC2 outn gaten foldn vdd sky130_fd_pr__pfet', 'XMPC2 outn gaten foldn vdd nfet'),
                                      ('.subckt fc_ota ', '.subckt fc_two '),
                                      ('.ends\n.subckt other', '.subckt other')])
def test_ota_cut_without_a_cascode_fails(old, new):
    assert old in OTA
    with pytest.raises(BenchError):
        stability.cut_ota(OTA.replace(old, new, 1))


def test_ota_cut_with_port_already_there_fails():
    with pytest.raises(BenchError):
        stability.cut_ota(OTA.replace('vdd vss\n', 'vdd vss cascp\n', 1))


def test_boost_cut_brings_out_the_booster_ports():
    text = stability.cut_boost(amplifier())
    assert header(text)[1] == 'celer_amp_boost'
    assert header(text)[-4:] == ['gatep', 'cascp', 'gaten', 'cascn']
    assert instance(text, 'Xota')[-5:] == ['gatep', 'cascp', 'gaten', 'cascn', 'fc_ota_boost']
    assert instance(text, 'Xcmfb')[-1] == 'cmfb_amp'


def test_boost_cut_with_node_clash_fails():
    with pytest.raises(BenchError):
        stability.cut_boost(amplifier().replace('Cwcmc   cmc', 'Cwcmc   cascp'))


# deck text
def test_state_levels():
    reset = stability.state_levels(None, 1.8)
    held = stability.state_levels(0.25, 1.8)
    assert (reset['rst'], reset['rstb']) == (1.8, 0.0)
    assert (held['rst'], held['rstb']) == (0.0, 1.8)
    assert [held['b%d' % k] for k in range(4)] == [0.0, 1.8, 1.8, 1.8]
    assert held['sig'] == 1.8 and held['phi'] == 0.0


def test_held_state_has_its_sources_and_holds():
    parts = stability.state_parts('high', 0.25, 1.8)
    assert sorted(parts) == ['holds_high', 'sources_high']
    sources = parts['sources_high']
    assert instance(sources, 'Vinp_high')[1:] == ['vinps_high', '0', '0.75']
    assert instance(sources, 'Vinn_high')[1:] == ['vinns_high', '0', '1.25']
    assert instance(sources, 'Vrst_high')[1:] == ['rsts_high', '0', '0']
    assert instance(sources, 'Rrst_high')[1:] == ['rsts_high', 'rst_high', '1k']
    assert instance(sources, 'Vb0_high')[-1] == '0' and instance(sources, 'Vb3_high')[-1] == '1.8'
    assert instance(parts['holds_high'], 'Vhp_high')[1:] == ['outp_high', 'hp_high', '0.25']
    assert instance(parts['holds_high'], 'Vhn_high')[1:] == ['outn_high', 'hn_high', '-0.25']


def test_reset_state_has_no_holds():
    parts = stability.state_parts('reset', None, 1.8)
    assert sorted(parts) == ['sources_reset']
    assert instance(parts['sources_reset'], 'Vrst_reset')[-1] == '1.8'
    assert instance(parts['sources_reset'], 'Vinp_reset')[-1] == '1'


# deck files and their fill
ENV = {'header': 'h.spice', 'netlist': 'n.spice', 'folder': '.', 'vdd': 1.8, 'root': ROOT}
CELLS = {'cmfb': ['cut.spice'], 'boost': ['ota.spice', 'cut.spice']}


def deck_file(bench):
    with open(ROOT + '/benches/%s.sp' % bench) as handle:
        return handle.read()


@pytest.mark.parametrize('bench', stability.BENCHES)
def test_deck_file_has_its_banner_and_fill_lines(bench):
    lines = deck_file(bench).splitlines()
    assert lines[0].startswith('* %s.sp  ' % bench)
    assert lines[1].startswith('*---')
    expected = ['includes'] + ['%s_%s' % (kind, state) for state, offset in stability.STATES
                               for kind in ('sources', 'holds') if kind == 'sources' or offset is not None]
    assert [line[len('* fill: '):] for line in lines if line.startswith('* fill: ')] == expected
    assert lines[-1] == '.end'
    assert 'set num_threads=1' in lines


@pytest.mark.parametrize('bench', stability.BENCHES)
def test_filled_deck_holds_every_state(bench):
    text = stability.deck(ENV, bench, CELLS[bench])
    assert '* fill: ' not in text
    includes = [line.split()[1] for line in text.splitlines() if line.startswith('.include')]
    assert includes == ['h.spice', 'n.spice'] + CELLS[bench]
    for state, offset in stability.STATES:
        outp, outn = stability.targets(offset)
        assert float(instance(text, 'Vinp_' + state)[-1]) == pytest.approx(2 - outp)
        assert float(instance(text, 'Vinn_' + state)[-1]) == pytest.approx(2 - outn)
        assert instance('\n'.join(stability.join_lines(text)), 'Xamp_' + state)[-1] == 'celer_amp_' + bench
        if offset is None:
            assert 'Vhp_' + state not in text
        else:
            assert float(instance(text, 'Vhp_' + state)[-1]) == pytest.approx(offset)


@pytest.mark.parametrize('bench', stability.BENCHES)
def test_deck_writes_what_the_bench_reads(bench):
    lines = stability.deck(ENV, bench, CELLS[bench]).splitlines()
    assert lines.count('wrdata dc.txt ' + ' '.join(stability.output_names(stability.STATES))) == 1
    for stem, probes in stability.PROBES[bench].items():
        names = ' '.join('i(v%s) v(%s)' % (name, load) for name, load in probes)
        for run in 'vi':
            assert lines.count('wrdata %s_%s.txt %s' % (stem, run, names)) == 1
        for name, load in probes:
            assert instance('\n'.join(lines), 'V' + name)[1] == load
            assert instance('\n'.join(lines), 'I' + name)[1:3] == ['0', load]


def test_boost_deck_drives_one_side_at_a_time():
    lines = stability.deck(ENV, 'boost', CELLS['boost']).splitlines()
    first = lines[lines.index('.control'):[k for k, line in enumerate(lines) if line.startswith('wrdata boost_p_v')][0]]
    assert 'alter @vpp_high[acmag] = 1' in first and 'alter @ipp_high[acmag] = 0' in first
    assert not any('pn_' in line for line in first)
    later = lines[[k for k, line in enumerate(lines) if line.startswith('wrdata boost_p_i')][0]:]
    assert later.index('alter @ipp_low[acmag] = 0') < later.index('alter @vpn_low[acmag] = 1')


@pytest.mark.parametrize('states', [stability.STATES[:3], stability.STATES + [('extra', 0.1)],
                                    [('reset', 0.0)] + stability.STATES[1:]])
def test_states_off_the_deck_fail(states):
    with pytest.raises(BenchError):
        stability.deck(ENV, 'cmfb', CELLS['cmfb'], states)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(BenchError, match='cannot read'):
        stability.deck(dict(ENV, root=str(tmp_path)), 'cmfb', CELLS['cmfb'])


# known-answer loop
def driven_loop(f, gain, ro, yl):
    """Driver -A vL behind Ro into a load Yl, probed by Tian's two runs."""
    def solve(probe, inject):
        rows = []
        for k in range(len(f)):
            m = np.array([[-1 / ro, -gain[k] / ro, -1], [0, -yl[k], 1], [-1, 1, 0]], dtype=complex)
            rows.append(np.linalg.solve(m, np.array([0, -inject, probe], dtype=complex)))
        rows = np.array(rows)
        return -rows[:, 2], rows[:, 1]
    return solve(1, 0), solve(0, 1)


def write_probe(path, f, columns):
    names = [name for name, _ in columns]
    with open(path, 'w') as handle:
        handle.write(' '.join(['frequency'] + [n for name in names for n in (name, name)]) + '\n')
        for k in range(len(f)):
            values = [f[k]] + [x for _, column in columns for x in (column[k].real, column[k].imag)]
            handle.write(' '.join('%.12e' % value for value in values) + '\n')


def two_pole(f, dc, first, second):
    s = 2j * np.pi * f
    return dc / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def exact_margin(dc, first, second):
    low, high = np.log(first), np.log(1e12)
    for _ in range(200):
        middle = 0.5 * (low + high)
        if abs(two_pole(np.array([np.exp(middle)]), dc, first, second)[0]) > 1:
            low = middle
        else:
            high = middle
    crossover = np.exp(low)
    return 180 - np.degrees(np.arctan(crossover / first) + np.arctan(crossover / second)), crossover


def test_known_loop_through_the_probe_files(tmp_path):
    f = np.logspace(4, 10, 241)
    cases = {'pa': (1000, 1e5, 100e6), 'pb': (300, 1e6, 30e6)}
    runs = {'v': [], 'i': []}
    for name, (dc, first, second) in cases.items():
        # a resistive load keeps the loop gain a plain two-pole one
        ro, yl = 1.0, np.full(len(f), 1e-12, dtype=complex)
        (a, b), (c, d) = driven_loop(f, two_pole(f, dc, first, second), ro, yl)
        runs['v'] += [('i(v%s)' % name, a), ('v(l%s)' % name, b)]
        runs['i'] += [('i(v%s)' % name, c), ('v(l%s)' % name, d)]
    for run, columns in runs.items():
        write_probe(str(tmp_path / ('g_%s.txt' % run)), f, columns)
    margins = stability.probe_margins(str(tmp_path), 'g', [('pa', 'lpa'), ('pb', 'lpb')])
    for name, (dc, first, second) in cases.items():
        value, crossover = exact_margin(dc, first, second)
        assert margins[name][0] == pytest.approx(value, abs=0.05)
        assert margins[name][1] == pytest.approx(crossover, rel=2e-3)


def test_inverted_loop_fails(tmp_path):
    f = np.logspace(4, 10, 61)
    (a, b), (c, d) = driven_loop(f, -two_pole(f, 1000, 1e5, 1e8), 1.0, np.full(len(f), 1e-12, dtype=complex))
    write_probe(str(tmp_path / 'g_v.txt'), f, [('i(vpa)', a), ('v(lpa)', b)])
    write_probe(str(tmp_path / 'g_i.txt'), f, [('i(vpa)', c), ('v(lpa)', d)])
    with pytest.raises(BenchError):
        stability.probe_margins(str(tmp_path), 'g', [('pa', 'lpa')])


def test_loop_with_second_crossover_fails(tmp_path):
    f = np.logspace(4, 10, 241)
    s = 2j * np.pi * f
    # a high-Q resonance at 1 GHz lifts the loop above one once more
    peak = 1 / (1 + s / (2 * np.pi * 1e9 * 100) + (s / (2 * np.pi * 1e9)) ** 2)
    (a, b), (c, d) = driven_loop(f, two_pole(f, 1000, 1e5, 1e10) * peak, 1.0, np.full(len(f), 1e-12, dtype=complex))
    write_probe(str(tmp_path / 'g_v.txt'), f, [('i(vpa)', a), ('v(lpa)', b)])
    write_probe(str(tmp_path / 'g_i.txt'), f, [('i(vpa)', c), ('v(lpa)', d)])
    with pytest.raises(BenchError, match='again'):
        stability.probe_margins(str(tmp_path), 'g', [('pa', 'lpa')])


# missing or garbled input
def test_missing_probe_file_fails(tmp_path):
    with pytest.raises(waves.WaveError):
        stability.probe_margins(str(tmp_path), 'g', [('pa', 'lpa')])


def test_garbled_probe_file_fails(tmp_path):
    for run in 'vi':
        (tmp_path / ('g_%s.txt' % run)).write_text('frequency i(vpa) i(vpa) v(lpa) v(lpa)\n1e4 1 0 nan? 0 0\n')
    with pytest.raises(waves.WaveError):
        stability.probe_margins(str(tmp_path), 'g', [('pa', 'lpa')])


def test_probe_runs_on_other_frequencies_fail(tmp_path):
    f = np.logspace(4, 10, 61)
    (a, b), (c, d) = driven_loop(f, two_pole(f, 1000, 1e5, 1e8), 1.0, np.full(len(f), 1e-12, dtype=complex))
    write_probe(str(tmp_path / 'g_v.txt'), f, [('i(vpa)', a), ('v(lpa)', b)])
    write_probe(str(tmp_path / 'g_i.txt'), f * 1.01, [('i(vpa)', c), ('v(lpa)', d)])
    with pytest.raises(BenchError):
        stability.probe_margins(str(tmp_path), 'g', [('pa', 'lpa')])


def test_held_outputs_are_checked(tmp_path):
    names = stability.output_names(stability.STATES)
    good = [1.0, 1.0, 1.0, 1.0, 1.25, 0.75, 0.75, 1.25]
    (tmp_path / 'dc.txt').write_text('vdd ' + ' '.join(names) + '\n1.8 ' + ' '.join(map(str, good)) + '\n')
    stability.check_outputs(stability.read_outputs(str(tmp_path)))
    values = dict(zip(names, good))
    values['v(outn_low)'] = 1.0
    with pytest.raises(BenchError):
        stability.check_outputs(values)
    (tmp_path / 'dc.txt').write_text('vdd v(outp_reset)\n1.8 1.0\n')
    with pytest.raises(waves.WaveError):
        stability.read_outputs(str(tmp_path))


# worst case
RESULTS = [('reset', (64.9, 31e6)), ('mid', (59.5, 30e6)), ('high', (59.4, 29e6)), ('low', (61.0, 28e6))]


@pytest.mark.parametrize('order', [1, -1])
def test_worst_margin_in_either_order(order):
    assert stability.worst(dict(RESULTS[::order])) == ('high', 59.4, 29e6)


@pytest.mark.parametrize('order', [1, -1])
def test_worst_of_equal_margins_is_fixed(order):
    results = [('low', (50.0, 20e6)), ('high', (50.0, 30e6))]
    assert stability.worst(dict(results[::order])) == ('high', 50.0, 30e6)


@pytest.mark.parametrize('bad', [{}, {'a': (float('nan'), 1e6)}, {'a': (60.0, 0.0)}])
def test_worst_of_nothing_or_nan_fails(bad):
    with pytest.raises(BenchError):
        stability.worst(bad)


# command line
@pytest.mark.parametrize('argv', [[], ['loop'], ['cmfb', 'boost']])
def test_unknown_bench_exits(argv):
    with pytest.raises(SystemExit) as caught:
        stability.main(argv)
    assert caught.value.code not in (0, None)


def test_missing_environment_exits(monkeypatch):
    for name in ['SIGNOFF_HEADER', 'SIGNOFF_NETLIST', 'SIGNOFF_DIR', 'SIGNOFF_VDD']:
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit) as caught:
        stability.main(['cmfb'])
    assert 'not set' in str(caught.value.code)


def test_unreadable_netlist_exits(monkeypatch, tmp_path):
    monkeypatch.setenv('SIGNOFF_HEADER', str(tmp_path / 'header.spice'))
    monkeypatch.setenv('SIGNOFF_NETLIST', str(tmp_path / 'missing.spice'))
    monkeypatch.setenv('SIGNOFF_DIR', str(tmp_path))
    monkeypatch.setenv('SIGNOFF_VDD', '1.8')
    monkeypatch.chdir(ROOT)
    with pytest.raises(SystemExit) as caught:
        stability.main(['boost'])
    assert 'missing.spice' in str(caught.value.code)
    assert not os.path.exists(str(tmp_path / 'boost.sp'))
