# ----------------------------------------------------------------------
# test_budget.py  losses of the cell's step per code
# ----------------------------------------------------------------------
import pytest

from model import budget

DRIVEN = {'outp': 0.5, 'outn': -0.5}
GROUNDED = {'vss', 'b0'}
UNIT = 50e-15


def parameters(gm=0.0, gmbs=0.0, gds=0.0, **caps):
    p = {'gm': gm, 'gmbs': gmbs, 'gds': gds, 'cgs': 0.0, 'cgd': 0.0, 'cgb': 0.0, 'cdb': 0.0, 'csb': 0.0}
    p.update(caps)
    return p


def cell(gmbs=0.25, cgb=0.0):
    """An ideal pair with body effect, one 15-unit group and 1 pF couplings."""
    pair = parameters(gm=1.0, gmbs=gmbs, cgb=cgb)
    devices = {}
    for code, on in ((0, 1e-12), (15, 1e-2)):
        devices[code] = [('outp', 'gp', 'sp', 'vss', pair), ('outn', 'gn', 'sn', 'vss', pair),
                         ('sp', 'b0', 'xp0', 'vss', parameters(gds=on)),
                         ('sn', 'b0', 'xn0', 'vss', parameters(gds=on))]
    caps = [('gp', 'outn', 1e-12), ('gn', 'outp', 1e-12), ('xp0', 'xn0', 15 * UNIT)]
    return devices, caps


def test_follower_gain_sets_the_step():
    devices, caps = cell(gmbs=0.25)
    # gm / (gm + gmbs) = 0.8 of -2 Cx
    assert budget.step(devices, caps, DRIVEN, GROUNDED) == pytest.approx(-80e-15, rel=1e-3)


def test_each_loss_is_taken_out_in_turn():
    devices, caps = cell(gmbs=0.25, cgb=1e-12)
    full, rows, ideal = budget.budget(devices, caps, {('xp0', 'xn0')}, UNIT, DRIVEN, GROUNDED)
    steps = dict(rows)
    # a gate load equal to the coupling halves the step, then the body effect
    assert full == pytest.approx(-40e-15, rel=1e-3)
    assert steps['gate'] == pytest.approx(-80e-15, rel=1e-3)
    assert steps['body'] == pytest.approx(-100e-15, rel=1e-3)
    assert steps['plates'] == pytest.approx(ideal, rel=1e-3)
    assert ideal == pytest.approx(-100e-15)


def test_budget_lines_add_up():
    devices, caps = cell(gmbs=0.25, cgb=1e-12)
    lines = budget.budget_lines(*budget.budget(devices, caps, {('xp0', 'xn0')}, UNIT, DRIVEN, GROUNDED))
    taken = [float(line.split('takes')[1].split()[0]) for line in lines if 'takes' in line]
    assert sum(taken) == pytest.approx(60.0, abs=0.2)
    assert 'ideal -100.0 fF' in lines[0]
