# ----------------------------------------------------------------------
# test_cell.py  known answers for the core capacitance step
# ----------------------------------------------------------------------
import numpy as np
import pytest

from meas import cell
from meas.loop import BenchError

F = np.logspace(7, np.log10(2e8), 27)


def drive(capacitance, f=F):
    """Per-side capacitance under a 0.5 V differential drive, current into the cell."""
    vp = np.full(len(f), 0.5 + 0j)
    vn = -vp
    w = 2j * np.pi * f
    return [w * capacitance * vp, w * capacitance * vn, vp, vn]


def write_dump(path, columns, names):
    header = ['frequency'] + [name for name in names for _ in range(2)]
    rows = [[F[k]] + [part for column in columns for part in (column[k].real, column[k].imag)]
            for k in range(len(F))]
    with open(path, 'w') as handle:
        handle.write(' '.join(header) + '\n')
        for row in rows:
            handle.write(' '.join('%.10e' % value for value in row) + '\n')


# known answers
def test_step_of_a_75_ff_array():
    step, low, high = cell.capacitance_step(F, drive(2e-15), drive(2e-15 - 15 * 75e-15))
    assert step == pytest.approx(-75e-15, rel=1e-9)
    assert low == pytest.approx(2e-15, rel=1e-9)
    assert high == pytest.approx(-1.123e-12, rel=1e-9)


def test_half_and_reversed_steps_differ():
    full = cell.capacitance_step(F, drive(0.0), drive(-15 * 75e-15))[0]
    half = cell.capacitance_step(F, drive(0.0), drive(-15 * 37.5e-15))[0]
    reversed_ = cell.capacitance_step(F, drive(-15 * 75e-15), drive(0.0))[0]
    assert full == pytest.approx(2 * half, rel=1e-9)
    assert reversed_ == pytest.approx(-full, rel=1e-9)


def test_step_uses_50_mhz_only():
    # a capacitance that changes with frequency is read at 50 MHz
    low = drive(0.0)
    high = drive(-1.125e-12 * (F / 50e6))
    assert cell.capacitance_step(F, low, high)[0] == pytest.approx(-75e-15, rel=1e-3)


# bad input
def test_codes_that_do_not_rise_fail():
    with pytest.raises(BenchError):
        cell.capacitance_step(F, drive(0.0), drive(-1e-12), codes=(15, 0))


def test_sweep_that_misses_50_mhz_fails():
    f = np.logspace(8, 9, 11)
    with pytest.raises(BenchError):
        cell.capacitance_step(f, drive(0.0, f), drive(-1e-12, f))


def test_missing_drive_fails():
    low = drive(0.0)
    low[3] = low[2]
    with pytest.raises(BenchError):
        cell.capacitance_step(F, low, drive(-1e-12))


def test_dump_is_read_and_printed(tmp_path, monkeypatch, capsys):
    names = cell.names(0) + cell.names(15)
    write_dump(tmp_path / 'ncap_cell.txt', drive(2e-15) + drive(2e-15 - 15 * 75e-15), names)
    monkeypatch.setenv('SIGNOFF_DIR', str(tmp_path))
    cell.main()
    printed = dict(line.split(' = ') for line in capsys.readouterr().out.splitlines())
    assert float(printed['step_ff']) == pytest.approx(-75.0, rel=1e-5)


def test_missing_dump_fails(tmp_path, monkeypatch):
    monkeypatch.setenv('SIGNOFF_DIR', str(tmp_path))
    with pytest.raises(SystemExit):
        cell.main()


def test_garbled_dump_fails(tmp_path, monkeypatch):
    (tmp_path / 'ncap_cell.txt').write_text('frequency i(vsp0) i(vsp0)\n1e7 0.1 nan?\n')
    monkeypatch.setenv('SIGNOFF_DIR', str(tmp_path))
    with pytest.raises(SystemExit):
        cell.main()


def test_dump_without_a_code_fails(tmp_path, monkeypatch):
    write_dump(tmp_path / 'ncap_cell.txt', drive(0.0), cell.names(0))
    monkeypatch.setenv('SIGNOFF_DIR', str(tmp_path))
    with pytest.raises(SystemExit):
        cell.main()
