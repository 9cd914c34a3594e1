# ----------------------------------------------------------------------
# test_net_pairs.py  pair check of the extracted core
# ----------------------------------------------------------------------
import importlib.util
import os

import pytest

spec = importlib.util.spec_from_file_location('net_pairs', os.path.join('layout', 'net_pairs.py'))
net_pairs = importlib.util.module_from_spec(spec)
spec.loader.exec_module(net_pairs)

NETS = [net for pair in net_pairs.PAIRS for net in pair]


def netlist(ground, coupling=None, extra=''):
    """Flat netlist: each net to vss by ground[net] fF, and given couplings."""
    lines = ['* test netlist', '.subckt ncap_core %s vss' % ' '.join(NETS)]
    for k, net in enumerate(NETS):
        lines.append('Cw%d %s vss %gf' % (k, net, ground[net]))
    for k, (a, b, femto) in enumerate(coupling or []):
        lines.append('Cc%d %s %s %ge-15' % (k, a, b, femto))
    lines.append(extra)
    lines.append('.ends ncap_core')
    return '\n'.join(lines) + '\n'


def balanced(value=10.0):
    return {net: value for net in NETS}


def write(tmp_path, text):
    path = tmp_path / 'ncap_core.spice'
    path.write_text(text)
    return str(path)


def rows_of(path):
    return {row[0]: row for row in net_pairs.compare(net_pairs.net_totals(net_pairs.read_capacitors(path)))}


# ---------------------------------------------------------------- known answers
def test_totals_and_ground_of_a_known_netlist(tmp_path):
    ground = balanced()
    ground['sp'] = 12.0
    coupling = [('sp', 'sn', 3.0), ('sp', 'tp', 0.5)]
    rows = rows_of(write(tmp_path, netlist(ground, coupling)))
    p, n, cp, cn, gp, gn, difference = rows['sp']
    assert cp == pytest.approx(15.5e-15, rel=1e-9)
    assert cn == pytest.approx(13.0e-15, rel=1e-9)
    assert gp == pytest.approx(12.0e-15, rel=1e-9)
    assert gn == pytest.approx(10.0e-15, rel=1e-9)
    assert difference == pytest.approx(2.5 / 14.25, rel=1e-9)
    assert rows['tp'][2] == pytest.approx(10.5e-15, rel=1e-9)
    assert rows['outp'][6] == 0.0


def test_suffixes_and_continuation_lines(tmp_path):
    extra = 'Cx1 gp vss\n+ 0.002p\nCx2 gn vss 2e-15\nCx3 xp0 xn0 1.5fF'
    rows = rows_of(write(tmp_path, netlist(balanced(), extra=extra)))
    assert rows['gp'][2] == pytest.approx(12e-15, rel=1e-9)
    assert rows['gp'][3] == pytest.approx(12e-15, rel=1e-9)
    assert rows['xp0'][2] == pytest.approx(11.5e-15, rel=1e-9)
    assert rows['xp0'][4] == pytest.approx(10e-15, rel=1e-9)


def test_balanced_core_passes(tmp_path, capsys):
    ground = balanced()
    ground['tp'] = 10.15
    assert net_pairs.main(['net_pairs', write(tmp_path, netlist(ground))]) == 0
    out = capsys.readouterr().out
    assert 'worst pair tp/tn differs by 1.49 %' in out


# ---------------------------------------------------------------- both orders
@pytest.mark.parametrize('heavy, sign', [('sp', 1), ('sn', -1)])
def test_three_percent_fails_on_either_side(tmp_path, heavy, sign):
    ground = balanced()
    ground[heavy] = 10.3
    path = write(tmp_path, netlist(ground))
    assert net_pairs.main(['net_pairs', path]) == 1
    worst = net_pairs.worst(list(rows_of(path).values()))
    assert worst[0] == 'sp'
    assert worst[6] == pytest.approx(sign * 0.3 / 10.15, rel=1e-9)


def test_worst_pair_is_picked_whatever_its_sign(tmp_path):
    ground = balanced()
    ground['outp'] = 10.1
    ground['xn2'] = 10.4
    rows = list(rows_of(write(tmp_path, netlist(ground))).values())
    assert net_pairs.worst(rows)[0] == 'xp2'
    assert net_pairs.worst(list(reversed(rows)))[0] == 'xp2'


def test_factor_of_two_is_caught(tmp_path):
    ground = balanced()
    ground['xp3'] = 20.0
    path = write(tmp_path, netlist(ground))
    assert rows_of(path)['xp3'][6] == pytest.approx(2.0 / 3.0, rel=1e-9)
    assert net_pairs.main(['net_pairs', path]) == 1


# ---------------------------------------------------------------- bad input
def test_missing_netlist_fails(tmp_path):
    assert net_pairs.main(['net_pairs', str(tmp_path / 'none.spice')]) == 1


def test_empty_netlist_fails(tmp_path):
    assert net_pairs.main(['net_pairs', write(tmp_path, '')]) == 1


def test_netlist_without_capacitors_fails(tmp_path):
    assert net_pairs.main(['net_pairs', write(tmp_path, '.subckt ncap_core a vss\n.ends\n')]) == 1


@pytest.mark.parametrize('extra', ['Cbad gp vss ten', 'Cbad gp vss', 'Cbad gp vss 1.5x'])
def test_garbled_capacitor_fails(tmp_path, extra):
    assert net_pairs.main(['net_pairs', write(tmp_path, netlist(balanced(), extra=extra))]) == 1


def test_missing_net_fails(tmp_path):
    text = netlist(balanced()).replace('Cw%d xn1 vss' % NETS.index('xn1'), '* removed')
    assert net_pairs.main(['net_pairs', write(tmp_path, text)]) == 1
