# ----------------------------------------------------------------------
# test_strongarm.py  the comparator's offset from bisection trials
# ----------------------------------------------------------------------
import random

import pytest

from meas import figures, post, waves
from meas.figures import FigureError

VDD = 1.8


def bisect(threshold, trials=12, span=10e-3):
    """Trials of the deck's bisection on an ideal latch that turns high above threshold."""
    low, high = -span, span
    out = []
    for _ in range(trials):
        level = 0.5 * (low + high)
        above = level > threshold
        out.append((level, VDD if above else 0.0, 0.0 if above else VDD))
        if above:
            high = level
        else:
            low = level
    return out


def log_text(trials):
    lines = ['Circuit: strongarm_offset.sp', 'Note: Simulation executed from .control section']
    lines += ['trial %g %g %g' % trial for trial in trials]
    return '\n'.join(lines) + '\n'


@pytest.mark.parametrize('threshold', [0.3e-3, -0.3e-3, 4.2e-3])
def test_threshold_known_answer(threshold):
    found = figures.latched_threshold(bisect(threshold), VDD, 0.1e-3)
    assert found == pytest.approx(threshold, abs=5e-6)


def test_threshold_any_order():
    trials = bisect(0.3e-3)
    shuffled = list(trials)
    random.Random(1).shuffle(shuffled)
    assert figures.latched_threshold(shuffled, VDD, 0.1e-3) == figures.latched_threshold(trials, VDD, 0.1e-3)
    assert figures.latched_threshold(list(reversed(trials)), VDD, 0.1e-3) == figures.latched_threshold(trials, VDD, 0.1e-3)


def test_threshold_undecided_trial_fails():
    trials = bisect(0.3e-3)
    level, q, qb = trials[5]
    trials[5] = (level, 0.9, 0.9)
    with pytest.raises(FigureError):
        figures.latched_threshold(trials, VDD, 0.1e-3)


def test_threshold_outside_the_span_fails():
    with pytest.raises(FigureError):
        figures.latched_threshold(bisect(12e-3), VDD, 0.1e-3)


def test_threshold_contradicting_trials_fail():
    trials = bisect(0.3e-3) + [(1e-3, 0.0, VDD)]
    with pytest.raises(FigureError):
        figures.latched_threshold(trials, VDD, 0.1e-3)


def test_threshold_coarse_bracket_fails():
    with pytest.raises(FigureError):
        figures.latched_threshold(bisect(0.3e-3, trials=6), VDD, 0.1e-3)


def test_threshold_without_trials_fails():
    with pytest.raises(FigureError):
        figures.latched_threshold([], VDD, 0.1e-3)


def test_offset_bench_reads_its_log(tmp_path, monkeypatch, capsys):
    (tmp_path / 'run.log').write_text(log_text(bisect(-0.25e-3)))
    monkeypatch.setenv('SIGNOFF_VDD', str(VDD))
    post.strongarm_offset_bench(str(tmp_path))
    name, value = capsys.readouterr().out.split('=')
    assert name.strip() == 'vos_mv'
    assert float(value) == pytest.approx(-0.25, abs=0.005)


def test_offset_bench_garbled_trial_fails(tmp_path):
    text = log_text(bisect(0.3e-3)).replace('trial 0 ', 'trial 0 x', 1)
    (tmp_path / 'run.log').write_text(text)
    with pytest.raises(waves.WaveError):
        post.strongarm_offset_bench(str(tmp_path))


def test_offset_bench_short_trial_fails(tmp_path):
    (tmp_path / 'run.log').write_text(log_text(bisect(0.3e-3)) + 'trial 1e-3 1.8\n')
    with pytest.raises(waves.WaveError):
        post.strongarm_offset_bench(str(tmp_path))


def test_offset_bench_without_trials_fails(tmp_path):
    (tmp_path / 'run.log').write_text('Error: unknown subckt: strongarm\n')
    with pytest.raises(FigureError):
        post.strongarm_offset_bench(str(tmp_path))


def test_offset_bench_without_log_fails(tmp_path):
    with pytest.raises(waves.WaveError):
        post.strongarm_offset_bench(str(tmp_path))
