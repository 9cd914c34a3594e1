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


def case_points(path, cases, probes, reader):
    """First point of each probe of each case, as {case: [values]}.

    probes are node names inside a case instance, such as 'outp' or
    'xamp.xcell.gp'.
    """
    names = ['v(x%s.%s)' % (case, probe) for case in cases for probe in probes]
    columns = reader(path, names)
    if reader is waves.read_complex:
        columns = columns[1:]
    width = len(probes)
    return {case: [column[0] for column in columns[width * k:width * (k + 1)]] for k, case in enumerate(cases)}


def coupling_ratios(folder):
    """Gate coupling (p, n) of each mid-scale case from the 1 MHz run."""
    mids = sorted(set(OL_MID.values()))
    points = case_points(os.path.join(folder, 'ol_coupling.txt'), mids,
                         ['xamp.xcell.gp', 'outn', 'xamp.xcell.gn', 'outp'], waves.read_complex)
    ratios = {}
    for case in mids:
        gp, outn, gn, outp = points[case]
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
    points = case_points(os.path.join(folder, 'ol_gates.txt'), OL_CASES,
                         ['xamp.xcell.gp', 'xamp.xcell.gn', 'vgb'], waves.read)
    for case in OL_CASES:
        gp, gn, vgb = (float(value) for value in points[case])
        expected = gate_offsets(OL_SWING[case], ratios[OL_MID[case]])
        for node, found, offset in (('gp', gp - vgb, expected[0]), ('gn', gn - vgb, expected[1])):
            if not abs(found - offset) <= GATE_TOLERANCE:
                raise figures.FigureError('%s of %s sits %.4g V from vgb, not %.4g V' % (node, case, found, offset))


def ol_bench(folder):
    ratios = coupling_ratios(folder)
    check_gate_holds(folder, ratios)
    points = case_points(os.path.join(folder, 'ol.txt'), OL_CASES,
                         ['outp', 'outn', 'xamp.sump', 'xamp.sumn'], waves.read_complex)
    gains = {case: loaded_gain(*points[case]) for case in OL_CASES}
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


# supply ramps of the bench: its cases and their ramp lengths
RAMPS = [('', 1e-6), ('f', 10e-9)]
CODES = ['0', '14']


def startup_bench(folder):
    names = ['v(x%s%s.out%s)' % (code, case, side) for case, _ in RAMPS for code in CODES for side in 'pn']
    t, *outputs = waves.read(os.path.join(folder, 'startup.txt'), ['time'] + names)
    after = []
    for k, (case, ramp) in enumerate(RAMPS):
        pairs = outputs[4 * k:4 * k + 4]
        settled = max(startup_time(t, pairs[0], pairs[1]), startup_time(t, pairs[2], pairs[3]))
        after.append(max(0.0, settled - ramp))
        if case == '':
            show('startup_from_ramp_start_us', 1e6 * settled)
    show('startup_long_ramp_us', 1e6 * after[0])
    show('startup_short_ramp_us', 1e6 * after[1])
    show('startup_us', 1e6 * max(after))
    figures.show_supply_peaks(os.path.join(folder, 'run.log'))


# run through meas.post
BENCHES = {'ol': ol_bench, 'startup': startup_bench}
