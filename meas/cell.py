# ----------------------------------------------------------------------
# cell.py  capacitance per code step of the negative-capacitance core
# ----------------------------------------------------------------------
import os

import numpy as np

from meas import waves
from meas.figures import show
from meas.loop import BenchError, cell_capacitance

FREQUENCY = 50e6
LOW_CODE, HIGH_CODE = 0, 15


def names(code):
    return ['i(vsp%d)' % code, 'i(vsn%d)' % code, 'v(outp%d)' % code, 'v(outn%d)' % code]


def capacitance_step(f, low, high, at=FREQUENCY, codes=(LOW_CODE, HIGH_CODE)):
    """Per-side capacitance added by one code step, from two codes.

    low and high are (ip, in, vp, vn) at the lower and upper code, with
    current into the cell. Returns the step and both capacitances.
    """
    if codes[1] <= codes[0]:
        raise BenchError('codes %d and %d do not rise' % codes)
    values = [cell_capacitance(f, *columns, at) for columns in (low, high)]
    if not all(np.isfinite(values)):
        raise BenchError('cell capacitance is not finite')
    return (values[1] - values[0]) / (codes[1] - codes[0]), values[0], values[1]


def main():
    folder = os.environ.get('SIGNOFF_DIR')
    if not folder:
        raise SystemExit('cell: SIGNOFF_DIR is not set')
    path = os.path.join(folder, 'ncap_cell.txt')
    try:
        f, *columns = waves.read_complex(path, names(LOW_CODE) + names(HIGH_CODE))
        step, low, high = capacitance_step(f, columns[:4], columns[4:])
    except (BenchError, waves.WaveError) as err:
        raise SystemExit('cell: %s' % err)
    show('cap_code0_ff', low * 1e15)
    show('cap_code15_ff', high * 1e15)
    show('step_ff', step * 1e15)


if __name__ == '__main__':
    main()
