# ----------------------------------------------------------------------
# figures.py  settling, gain, loop and comparator figures
# ----------------------------------------------------------------------
import numpy as np


class FigureError(Exception):
    pass


def show(name, value):
    print('%s = %.6g' % (name, value))


def value_at(t, v, when):
    if when < t[0] or when > t[-1]:
        raise FigureError('time %g lies outside the record' % when)
    return float(np.interp(when, t, v))


def mean_over(t, v, start, stop):
    if start < t[0] or stop > t[-1] or stop <= start:
        raise FigureError('window %g to %g lies outside the record' % (start, stop))
    inside = (t >= start) & (t <= stop)
    if inside.sum() < 2:
        return 0.5 * (value_at(t, v, start) + value_at(t, v, stop))
    return float(np.trapezoid(v[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def settle_time(t, v, start, stop, initial, tolerance=1e-3, hold=2e-9):
    """Time from start after which v stays within tolerance of the step.

    The final value is the mean of v over the last hold of the window, and
    the band is tolerance times the step from initial to that value. A
    record that leaves the band inside the hold has not settled.
    """
    final = mean_over(t, v, stop - hold, stop)
    step = final - initial
    if abs(step) == 0:
        raise FigureError('no step between %g and %g' % (start, stop))
    band = tolerance * abs(step)
    inside = (t >= start) & (t <= stop)
    times = t[inside]
    error = np.abs(v[inside] - final)
    outside = np.nonzero(error > band)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if times[last] >= stop - hold:
        raise FigureError('not settled by the end of the window')
    # interpolate the last exit from the band
    t0, t1 = times[last], times[last + 1]
    e0, e1 = error[last], error[last + 1]
    crossing = t0 + (t1 - t0) * (e0 - band) / (e0 - e1)
    return float(crossing - start)


def overshoot_pct(t, v, start, stop, initial):
    """Peak beyond the final value, in percent of the step."""
    final = value_at(t, v, stop)
    step = final - initial
    if step == 0:
        raise FigureError('no step')
    inside = (t >= start) & (t <= stop)
    beyond = (v[inside] - final) * np.sign(step)
    return float(max(0.0, beyond.max()) / abs(step) * 100)


CREEP_FROM = 30e-9


def creep_pct(t, v, start, stop, initial, after=CREEP_FROM):
    """Drift of v from after past start to stop, in percent of the step.

    A cell whose conductance is not cancelled keeps moving the output long
    after the loop has settled, which the settling band alone can miss.
    """
    if stop - start <= after:
        raise FigureError('window shorter than %g s' % after)
    final = value_at(t, v, stop)
    step = final - initial
    if step == 0:
        raise FigureError('no step')
    return float(abs(final - value_at(t, v, start + after)) / abs(step) * 100)


def gain_error_pct(out_before, out_after, in_before, in_after, gain=-1.0):
    """Deviation of the step gain from the ideal gain, in percent."""
    swing = in_after - in_before
    if swing == 0:
        raise FigureError('no input step')
    measured = (out_after - out_before) / swing
    return float(abs(measured / gain - 1.0) * 100)


def unity_crossing(f, loop):
    """First frequency at which |loop| falls through one, log-interpolated."""
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise FigureError('loop gain is below one at the lowest frequency')
    below = np.nonzero(magnitude <= 1)[0]
    if len(below) == 0:
        raise FigureError('loop gain never falls to one')
    k = below[0]
    x0, x1 = np.log(f[k - 1]), np.log(f[k])
    y0, y1 = np.log(magnitude[k - 1]), np.log(magnitude[k])
    return float(np.exp(x0 + (x1 - x0) * (0 - y0) / (y1 - y0))), k


def phase_margin(f, loop):
    """Phase margin in degrees and crossover in Hz of a loop gain L.

    L is the return ratio such that the closed loop is L / (1 + L), so a
    stable loop starts near 0 degrees at low frequency.
    """
    f = np.asarray(f, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if len(f) < 3 or len(f) != len(loop):
        raise FigureError('too few points')
    if np.real(loop[0]) <= 0:
        raise FigureError('loop gain is not positive at the lowest frequency')
    crossover, k = unity_crossing(f, loop)
    phase = np.unwrap(np.angle(loop))
    x0, x1 = np.log(f[k - 1]), np.log(f[k])
    p = phase[k - 1] + (phase[k] - phase[k - 1]) * (np.log(crossover) - x0) / (x1 - x0)
    return float(180.0 + np.degrees(p)), crossover


def tian_loop_gain(a, b, c, d):
    """Loop gain from Tian's two injections at one break point.

    The probe is a voltage source whose positive node is the loaded side
    (an ngspice "Vprobe load drive"), and the current is injected into the
    loaded side ("Iprobe 0 load"). Run 1 sets the probe voltage to 1 and
    the current to 0, run 2 the reverse. a and c are i(Vprobe), b and d
    the loaded-side voltage, of runs 1 and 2.
    """
    return -1.0 / (1.0 - 1.0 / (2.0 * (a * d - b * c) + b + c))


def first_rise(t, v, level, start):
    """Time of the first upward crossing of level after start."""
    inside = np.nonzero(t >= start)[0]
    if len(inside) == 0:
        raise FigureError('start %g lies after the record' % start)
    k0 = inside[0]
    if v[k0] >= level:
        raise FigureError('already above %g at the start' % level)
    above = np.nonzero(v[k0:] >= level)[0]
    if len(above) == 0:
        raise FigureError('never rises through %g' % level)
    k = k0 + above[0]
    return float(t[k - 1] + (t[k] - t[k - 1]) * (level - v[k - 1]) / (v[k] - v[k - 1]))


def charge(t, i, start, stop):
    """Charge carried by current i between start and stop."""
    inside = (t >= start) & (t <= stop)
    if inside.sum() < 2:
        raise FigureError('window holds too few points')
    return float(np.trapezoid(i[inside], t[inside]))


def peak_charge(t, i, start, stop):
    """Largest excursion of the running charge between start and stop."""
    inside = (t >= start) & (t <= stop)
    if inside.sum() < 2:
        raise FigureError('window holds too few points')
    ti, ii = t[inside], i[inside]
    running = np.concatenate([[0.0], np.cumsum(0.5 * (ii[1:] + ii[:-1]) * np.diff(ti))])
    return float(np.max(np.abs(running)))


def crossings(t, v, level, rising=True):
    """Interpolated times at which v crosses level upward (or downward)."""
    above = v > level
    k = np.nonzero(np.diff(above.astype(int)) == (1 if rising else -1))[0]
    return t[k] + (t[k + 1] - t[k]) * (level - v[k]) / (v[k + 1] - v[k])


def decision_time(t, clk, sep, flip, half):
    """Time from the strobe behind a registered decision to the outputs parting.

    The register takes the decision on the falling clock edge, so the
    strobe is the last rising edge before the last falling edge before
    flip. sep is the output difference that is positive for the decision
    read, and must rise through half before that falling edge.
    """
    falls = crossings(t, clk, half, rising=False)
    falls = falls[falls < flip]
    if len(falls) == 0:
        raise FigureError('no falling clock edge before %g' % flip)
    rises = crossings(t, clk, half)
    rises = rises[rises < falls[-1]]
    if len(rises) == 0:
        raise FigureError('no strobe before %g' % falls[-1])
    strobe = rises[-1]
    parted = crossings(t, sep, half)
    parted = parted[(parted > strobe) & (parted < falls[-1])]
    if len(parted) == 0:
        raise FigureError('the outputs did not part within the evaluate phase at %g' % strobe)
    return float(parted[0] - strobe)


def latched_threshold(trials, vdd, resolution):
    """Input at which a latch turns from low to high, from bisection trials.

    Each trial is (input, q, qb) with both outputs read in the hold phase.
    A trial must have settled to opposite rails, every high decision must
    lie above every low one, and the closest pair must be no further apart
    than resolution. The threshold is the middle of that pair.
    """
    if not trials:
        raise FigureError('no trials')
    high, low = [], []
    for level, q, qb in trials:
        if q > 0.8 * vdd and qb < 0.2 * vdd:
            high.append(level)
        elif q < 0.2 * vdd and qb > 0.8 * vdd:
            low.append(level)
        else:
            raise FigureError('no decision at %g (q %g, qb %g)' % (level, q, qb))
    if not high or not low:
        raise FigureError('the trials lie on one side of the threshold')
    if max(low) >= min(high):
        raise FigureError('a low decision at %g lies above a high one at %g' % (max(low), min(high)))
    if min(high) - max(low) > resolution:
        raise FigureError('bracket of %g is wider than %g' % (min(high) - max(low), resolution))
    return 0.5 * (min(high) + max(low))


def supply_peaks(path, nodes):
    """Highest excess over the supply of each node, from the deck's 'supply_peak NODE VALUE' lines.

    The deck takes each figure as the node's highest level less the
    supply's final value. Every node in nodes must appear, and a node
    given twice (two instances) keeps its higher figure.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.startswith('supply_peak')]
    except OSError as err:
        raise FigureError('cannot read %s: %s' % (path, err))
    peaks = {}
    for fields in lines:
        if len(fields) != 3:
            raise FigureError('%s: supply_peak line %r is not a node and a number' % (path, ' '.join(fields)))
        try:
            value = float(fields[2])
        except ValueError:
            raise FigureError('%s: supply_peak line %r is not a number' % (path, ' '.join(fields)))
        if not np.isfinite(value):
            raise FigureError('%s: supply_peak of %s is not finite' % (path, fields[1]))
        peaks[fields[1]] = max(value, peaks.get(fields[1], -np.inf))
    missing = [node for node in nodes if node not in peaks]
    if missing:
        raise FigureError('%s: no supply_peak for %s' % (path, ', '.join(missing)))
    return {node: peaks[node] for node in nodes}


def worst_peak(peaks):
    """(node, value) of the highest excess over the supply."""
    if not peaks:
        raise FigureError('no node to judge')
    node = max(peaks, key=lambda name: peaks[name])
    return node, peaks[node]


# nodes whose excess over the supply the top and startup decks log
GATE_NODES = ['xamp.xcell.gp', 'xamp.xcell.gn', 'vgb', 'vbn', 'vbnc', 'vbp', 'vbpc', 'vref',
              'tailbias', 'tailcas', 'pbias', 'pcas']
SUM_NODES = ['xamp.sump', 'xamp.sumn']


def show_supply_peaks(path):
    """Cell gates, vgb and bias lines, then the OTA's summing nodes, in mV over the supply."""
    peaks = supply_peaks(path, GATE_NODES + SUM_NODES)
    show('gate_over_supply_mv', 1e3 * worst_peak({node: peaks[node] for node in GATE_NODES})[1])
    show('sum_over_supply_mv', 1e3 * worst_peak({node: peaks[node] for node in SUM_NODES})[1])
