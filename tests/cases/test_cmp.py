# ----------------------------------------------------------------------
# test_cmp.py  the comparator's decision time
# ----------------------------------------------------------------------
import numpy as np
import pytest

from meas import figures, post, waves
from meas.figures import FigureError

PERIOD = 6.25e-9
VDD = 1.8


def strobed(resolve=0.8e-9, strobes=4):
    """Clock with 0.1 ns edges from 2 ns, outputs that part resolve after each strobe."""
    t = np.linspace(0, 2e-9 + strobes * PERIOD, 200001)
    phase = (t - 2e-9) % PERIOD
    clk = VDD * np.clip(np.minimum(phase / 0.1e-9, (PERIOD / 2 + 0.1e-9 - phase) / 0.1e-9), 0, 1)
    clk[t < 2e-9] = 0
    # outa falls linearly from vdd at the strobe's mid-edge and crosses vdd/2 after resolve
    since = phase - 0.05e-9
    outa = np.where((since > 0) & (since < PERIOD / 2), VDD - 0.5 * VDD * since / resolve, VDD)
    outa = np.clip(outa, 0, VDD)
    outb = np.full_like(t, VDD)
    return t, clk, outa, outb


def test_decision_time_known_answer():
    t, clk, outa, outb = strobed(resolve=0.8e-9)
    # the register's output rises 0.4 ns after the third falling edge
    flip = 2e-9 + 2 * PERIOD + PERIOD / 2 + 0.05e-9 + 0.4e-9
    measured = figures.decision_time(t, clk, outb - outa, flip, VDD / 2)
    assert measured == pytest.approx(0.8e-9, abs=2e-12)


def test_decision_time_swapped_outputs_fail():
    t, clk, outa, outb = strobed()
    flip = 2e-9 + 2 * PERIOD + PERIOD / 2 + 0.5e-9
    with pytest.raises(FigureError):
        figures.decision_time(t, clk, outa - outb, flip, VDD / 2)


def test_decision_time_flip_before_any_strobe_fails():
    t, clk, outa, outb = strobed()
    with pytest.raises(FigureError):
        figures.decision_time(t, clk, outb - outa, 3e-9, VDD / 2)


def test_decision_after_the_register_edge_fails():
    # outputs that part only after the falling edge are no decision in time
    t, clk, outa, outb = strobed(resolve=3.5e-9)
    flip = 2e-9 + 2 * PERIOD + PERIOD / 2 + 0.5e-9
    with pytest.raises(FigureError):
        figures.decision_time(t, clk, outb - outa, flip, VDD / 2)


def test_cmp_dump_without_outputs_fails(tmp_path, monkeypatch):
    (tmp_path / 'cmp.txt').write_text(' time v(inp) v(thr) v(dec) i(vsense) v(clk)\n 0 1 1 0 0 0\n 1e-9 1 1 0 0 0\n')
    with pytest.raises(waves.WaveError):
        post.cmp_bench(str(tmp_path))
