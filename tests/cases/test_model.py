# ----------------------------------------------------------------------
# test_model.py  model equations, fits and bench measurements
# ----------------------------------------------------------------------
import numpy as np
import pytest

from meas.loop import BenchError
from model import bench, records
from model.celer import Cell, Loop, Ota, cell_theory, search

F = np.logspace(4, 9, 201)
S = 2j * np.pi * F


def ota(**changes):
    values = dict(gm0=-2.9e-3, p2=8e9, wz=9e8, wp=8e8, go_dc=3e-6, go_hi=9e-5, wb=1.2e9, co=250e-15,
                  ci=190e-15, islew=400e-6, knee=1.3)
    values.update(changes)
    return Ota(**values)


# ---------------------------------------------------------------- cell theory
def test_theory_of_a_grounded_capacitor():
    y = cell_theory(F, [], [('p', '0', 1e-12)], {'p': 1.0}, {'0'})
    assert np.allclose(y / S, 1e-12)


def test_theory_of_a_bridge_capacitor_doubles_per_side():
    y = cell_theory(F, [], [('p', 'n', 1e-12)], {'p': 0.5, 'n': -0.5}, {'0'})
    assert np.allclose(y / S, 2e-12)


def test_theory_of_series_capacitors():
    y = cell_theory(F, [], [('p', 'x', 1e-12), ('x', '0', 1e-12)], {'p': 1.0}, {'0'})
    assert np.allclose(y / S, 0.5e-12)


def test_theory_of_a_diode_connected_device():
    zero = dict(cgs=0, cgd=0, cgb=0, cdb=0, csb=0)
    device = ('p', 'p', '0', '0', dict(gm=2e-3, gmbs=0, gds=1e-5, **zero))
    y = cell_theory(F[:3], [device], [], {'p': 1.0}, {'0'})
    assert np.allclose(y, 2.01e-3)


def test_cross_coupled_pair_is_a_negative_capacitance():
    # gates from the far outputs, sources joined by Cx, ideal tails
    zero = dict(cgs=0, cgd=0, cgb=0, cdb=0, csb=0)
    pair = dict(gm=3e-3, gmbs=0, gds=0, **zero)
    devices = [('outp', 'outn', 'sp', '0', pair), ('outn', 'outp', 'sn', '0', pair)]
    cx = 0.5e-12
    y = cell_theory(F[:20], devices, [('sp', 'sn', cx)], {'outp': 0.5, 'outn': -0.5}, {'0'})
    # the specification's -sCx/(1 + 2sCx/gm) per differential volt is -2sCx/(1 + 2sCx/gm) per side
    expected = -2 * S[:20] * cx / (1 + 2 * S[:20] * cx / 3e-3)
    assert np.allclose(y, expected, rtol=1e-9)


# ---------------------------------------------------------------- fits
def test_cell_fit_recovers_its_parameters():
    cell = Cell(g0=-1e-7, c0=320e-15, cn=1.1e-12, tau=0.8e-9)
    fitted = bench.fit_cell(F, cell.y(S))
    assert fitted.cn == pytest.approx(1.1e-12, rel=1e-3)
    assert fitted.tau == pytest.approx(0.8e-9, rel=1e-3)
    assert fitted.c0 == pytest.approx(320e-15, rel=1e-3)


def test_ota_fit_recovers_its_poles():
    truth = ota()
    yi = S * 190e-15
    fitted = bench.fit_ota(F, truth.gm(S), truth.yo(S), yi, 400e-6, ())
    assert fitted.gm0 == pytest.approx(truth.gm0, rel=1e-6)
    assert fitted.p2 == pytest.approx(truth.p2, rel=0.02)
    assert fitted.wp / fitted.wz == pytest.approx(truth.wp / truth.wz, rel=0.02)
    assert fitted.go_dc == pytest.approx(truth.go_dc, rel=0.02)
    assert fitted.ci == pytest.approx(190e-15, rel=1e-6)


def test_knee_fit_recovers_the_exponent():
    truth = ota(knee=2.0)
    vid = np.linspace(-0.6, 0.6, 121)
    fitted = ota(knee=1.0)
    assert bench.fit_knee(fitted, vid, truth.current(vid)) == pytest.approx(2.0, rel=1e-3)


def test_plain_tanh_at_knee_one():
    vid = np.array([-0.1, 0.05, 0.3])
    o = ota(knee=1.0)
    assert np.allclose(o.current(vid), 400e-6 * np.tanh(-2.9e-3 * vid / 400e-6))


# ---------------------------------------------------------------- measurements
def test_admittance_error_in_share_of_full_scale():
    f = np.array([1e5, 1e6, 1e8, 1e9])
    measured = np.array([1, 1, 1, 1], dtype=complex)
    full = np.array([10, 10, 10, 10], dtype=complex)
    theory = np.array([5, 1.2, 1.1, 9], dtype=complex)
    # only 1 MHz to 200 MHz counts
    assert bench.admittance_error(f, theory, measured, full) == pytest.approx(2.0)


def test_admittance_error_needs_its_band():
    f = np.array([1e3, 1e4])
    with pytest.raises(BenchError):
        bench.admittance_error(f, f + 0j, f + 0j, f + 0j)


def first_order(tau, delay=0.0):
    t = np.linspace(bench.RESET_OPEN, bench.STEP_END, 20001)
    vd = np.where(t < bench.S2_STEP + delay, -0.5, 0.5 - np.exp(-(t - bench.S2_STEP - delay) / tau))
    return t, vd


def test_step_figures_of_a_known_exponential():
    settle, overshoot = bench.step_figures(*first_order(2e-9))
    assert settle == pytest.approx(2e-9 * np.log(1000), rel=0.01)
    assert overshoot == 0


def test_step_figures_of_a_step_that_never_settles():
    settle, _ = bench.step_figures(*first_order(20e-9))
    assert np.isnan(settle)


def test_agreement_takes_the_worse_code_in_both_orders():
    assert bench.agreement({0: 11e-9, 7: 20.2e-9}, {0: 10e-9, 7: 20e-9}) == pytest.approx(10.0)
    assert bench.agreement({0: 20.2e-9, 7: 11e-9}, {0: 20e-9, 7: 10e-9}) == pytest.approx(10.0)
    # a model twice as slow reads as 100 %
    assert bench.agreement({0: 20e-9}, {0: 10e-9}) == pytest.approx(100.0)


def test_agreement_of_an_unsettled_step_is_nan():
    assert np.isnan(bench.agreement({0: float('nan')}, {0: 10e-9}))


def test_search_backs_off_from_the_ring_boundary():
    for boundary in range(17):
        table = [0.0 if code < boundary else 5.0 for code in range(16)]
        assert search(lambda code: table[code]) == max(min(boundary, 16) - 2, 0)


def test_search_with_a_lower_level():
    table = [code * 0.3 for code in range(16)]
    assert search(lambda code: table[code]) == 9
    assert search(lambda code: table[code], level=1.0) == 2


# ---------------------------------------------------------------- netlists
NETLIST = """* cell
.subckt ncap_core outp outn vgb vss
XM1 outp gp sp vss sky130_fd_pr__nfet_01v8_lvt L=0.25 W=120 nf=16 ad=17.4
+ as=19.575
XC1 gp outn sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 MF=1 m=1
Cw0 gp vss 1.5f
Cw1 sp sn 2.5e-16
.ends
"""


def test_netlist_reading():
    assert bench.schematic_devices(NETLIST, 'ncap_core') == [
        ('xm1', 'outp', 'gp', 'sp', 'vss', 'sky130_fd_pr__nfet_01v8_lvt')]
    assert bench.mim_caps(NETLIST, 'ncap_core', {(12.1, 12.1): 300e-15}) == [('gp', 'outn', 300e-15)]
    assert bench.wiring_caps(NETLIST, 'ncap_core') == [('gp', 'vss', pytest.approx(1.5e-15)),
                                                       ('sp', 'sn', pytest.approx(2.5e-16))]


def test_netlist_reading_fails_on_missing_parts():
    with pytest.raises(BenchError):
        bench.subckt_lines(NETLIST, 'ncap_load')
    with pytest.raises(BenchError):
        bench.mim_caps(NETLIST, 'ncap_core', {})
    with pytest.raises(BenchError):
        bench.parse_value('1.5q')
    with pytest.raises(BenchError):
        bench.schematic_devices('.subckt ncap_core a b\nR1 a b 1k\n.ends\n', 'ncap_core')


def test_values_with_suffixes():
    assert bench.parse_value('60f') == pytest.approx(60e-15)
    assert bench.parse_value('1meg') == pytest.approx(1e6)
    assert bench.parse_value('5p') == pytest.approx(5e-12)
    assert bench.parse_value('2.5e-16') == pytest.approx(2.5e-16)


# ---------------------------------------------------------------- loop
def test_loop_is_near_minus_one_at_low_frequency():
    loop = Loop(ota=ota(), cin=1e-12, cf=1e-12, cs=15e-15, rin=330, cl=5.06e-12,
                cell=Cell(0, 0, 0, 1e-12))
    gain = loop.closed_loop(np.array([1e3]))[0]
    assert abs(gain) == pytest.approx(1.0, abs=0.01)
    assert np.real(gain) < 0


def test_loop_gain_halves_with_half_the_transconductance():
    full = Loop(ota=ota(), cin=1e-12, cf=1e-12, cs=15e-15, rin=330, cl=5.06e-12)
    half = Loop(ota=ota(gm0=-1.45e-3), cin=1e-12, cf=1e-12, cs=15e-15, rin=330, cl=5.06e-12)
    f = np.array([10e6])
    assert abs(full.loop_gain(f)[0]) / abs(half.loop_gain(f)[0]) == pytest.approx(2.0, rel=0.02)


# ---------------------------------------------------------------- records
def test_offset_spread_keeps_a_flat_table_at_fourteen():
    spread = records.offset_spread([0.0] * 16)
    assert spread == {14: 1.0}


def test_extended_cell_follows_the_top_codes():
    cells = {code: Cell(g0=0, c0=300e-15, cn=code * 80e-15, tau=1e-9) for code in range(16)}
    assert records.extended_cell(cells, 20).cn == pytest.approx(1.6e-12)
