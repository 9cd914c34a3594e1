# ----------------------------------------------------------------------
# amp.py  open-loop gain and start-up figures of celer_amp
# ----------------------------------------------------------------------
import os

import numpy as np

from meas import figures, waves
from meas.figures import show


# open loop
def loaded_gain(outp, outn, sump, sumn):
    """Gain from the summing nodes to the outputs, positive when inverting.

    The amplifier must invert from its summing nodes, so a healthy loaded
    amplifier gives a positive real part and a latched one a negative.
    """
    drive = np.asarray(sumn - sump, dtype=complex)
    if np.any(np.abs(drive) == 0):
        raise figures.FigureError('no signal on the summing nodes')
    return np.asarray(outp - outn, dtype=complex) / drive


def gain_db(gain):
    return float(20 * np.log10(np.abs(gain)))


def gain_sign(gain):
    return 1 if np.real(gain) > 0 else -1


def worst_gain(gains):
    """Lowest gain in dB and worst sign over several cases."""
    if len(gains) == 0:
        raise figures.FigureError('no gain cases')
    return min(gain_db(g) for g in gains), min(gain_sign(g) for g in gains)


OL_CASES = ['mid0', 'neg0', 'pos0', 'mid14', 'neg14', 'pos14']
# differential output of each case and the mid-scale case of its code
OL_SWING = {'mid0': 0.0, 'neg0': -0.5, 'pos0': 0.5, 'mid14': 0.0, 'neg14': -0.5, 'pos14': 0.5}
OL_MID = {'mid0': 'mid0', 'neg0': 'mid0', 'pos0': 'mid0', 'mid14': 'mid14', 'neg14': 'mid14', 'pos14': 'mid14'}
COUPLING_MIN, COUPLING_MAX = 0.5, 1.0
GATE_TOLERANCE = 1e-3


def coupling_ratios(folder):
    """Gate coupling (p, n) of each mid-scale case from the 1 MHz run."""
    mids = sorted(set(OL_MID.values()))
    names = []
    for case in mids:
        names += ['v(x%s.xamp.xcell.gp)' % case, 'v(x%s.outn)' % case,
                  'v(x%s.xamp.xcell.gn)' % case, 'v(x%s.outp)' % case]
    columns = waves.read_complex(os.path.join(folder, 'ol_coupling.txt'), names)[1:]
    ratios = {}
    for index, case in enumerate(mids):
        gp, outn, gn, outp = (column[0] for column in columns[4 * index:4 * index + 4])
        if outn == 0 or outp == 0:
            raise figures.FigureError('no signal on the outputs of %s' % case)
        ratios[case] = (float(np.real(gp / outn)), float(np.real(gn / outp)))
        for ratio in ratios[case]:
            if not COUPLING_MIN <= ratio <= COUPLING_MAX:
                raise figures.FigureError('gate coupling of %s is %.4g' % (case, ratio))
    return ratios


def gate_offsets(swing, ratios):
    """S2 gate voltages (gp, gn) against vgb for a differential output swing.

    gp couples to outn and gn to outp, and each output moves by half the
    swing from its S0 level.
    """
    return -ratios[0] * swing / 2, ratios[1] * swing / 2


def check_gate_holds(folder, ratios):
    """Raises unless every case holds its gates where its swing puts them."""
    names = []
    for case in OL_CASES:
        names += ['v(x%s.xamp.xcell.gp)' % case, 'v(x%s.xamp.xcell.gn)' % case, 'v(x%s.vgb)' % case]
    columns = waves.read(os.path.join(folder, 'ol_gates.txt'), names)
    for index, case in enumerate(OL_CASES):
        gp, gn, vgb = (float(column[0]) for column in columns[3 * index:3 * index + 3])
        expected = gate_offsets(OL_SWING[case], ratios[OL_MID[case]])
        for node, found, offset in (('gp', gp - vgb, expected[0]), ('gn', gn - vgb, expected[1])):
            if not abs(found - offset) <= GATE_TOLERANCE:
                raise figures.FigureError('%s of %s sits %.4g V from vgb, not %.4g V' % (node, case, found, offset))


def ol_bench(folder):
    ratios = coupling_ratios(folder)
    check_gate_holds(folder, ratios)
    names = []
    for case in OL_CASES:
        names += ['v(x%s.outp)' % case, 'v(x%s.outn)' % case,
                  'v(x%s.xamp.sump)' % case, 'v(x%s.xamp.sumn)' % case]
    columns = waves.read_complex(os.path.join(folder, 'ol.txt'), names)[1:]
    gains = {}
    for index, case in enumerate(OL_CASES):
        outp, outn, sump, sumn = columns[4 * index:4 * index + 4]
        gains[case] = loaded_gain(outp[0], outn[0], sump[0], sumn[0])
    mid, mid_sign = worst_gain([gains['mid0'], gains['mid14']])
    neg, neg_sign = worst_gain([gains['neg0'], gains['neg14']])
    pos, pos_sign = worst_gain([gains['pos0'], gains['pos14']])
    show('dc_gain_db', mid)
    show('gain_neg_db', neg)
    show('gain_pos_db', pos)
    show('gain_sign', min(mid_sign, neg_sign, pos_sign))
    show('gate_coupling', min(min(pair) for pair in ratios.values()))


# start-up
def startup_time(t, outp, outn, target=1.0, band=0.01, hold=0.5e-6):
    """Time after which the output common mode stays within band of target
    and the difference within band of zero.

    The record must stay inside both bands for at least hold at its end.
    """
    common = 0.5 * (outp + outn)
    difference = outp - outn
    error = np.maximum(np.abs(common - target), np.abs(difference))
    outside = np.nonzero(error > band)[0]
    if len(outside) == 0:
        return float(t[0])
    last = outside[-1]
    if last == len(t) - 1 or t[last] > t[-1] - hold:
        raise figures.FigureError('outputs not settled %g s before the end' % hold)
    # interpolate the last entry into the band
    t0, t1 = t[last], t[last + 1]
    e0, e1 = error[last], error[last + 1]
    return float(t0 + (t1 - t0) * (e0 - band) / (e0 - e1))


# the supply reaches its final value at the end of the bench's ramp
RAMP = 1e-6


def startup_bench(folder):
    t, p0, n0, p14, n14 = waves.read(
        os.path.join(folder, 'startup.txt'),
        ['time', 'v(x0.outp)', 'v(x0.outn)', 'v(x14.outp)', 'v(x14.outn)'])
    settled = max(startup_time(t, p0, n0), startup_time(t, p14, n14))
    show('startup_us', 1e6 * max(0.0, settled - RAMP))
    show('startup_from_ramp_start_us', 1e6 * settled)


# run through meas.post
BENCHES = {'ol': ol_bench, 'startup': startup_bench}
