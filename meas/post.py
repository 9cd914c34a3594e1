# ----------------------------------------------------------------------
# post.py  prints each bench's figures from its run folder
# ----------------------------------------------------------------------
import os
import sys

import numpy as np

from meas import amp, figures, waves
from meas.figures import show

PERIOD = 6.25e-9
WARM_CYCLES = 6
TRIAL_CYCLES = 8
# the bench moves the signal inputs this long after the S1 and S2 edges
STEP_DELAY = 0.5e-9


def run_dir():
    folder = os.environ.get('SIGNOFF_DIR')
    if not folder:
        raise SystemExit('post: SIGNOFF_DIR is not set')
    return folder




# comparator
def cmp_bench(folder):
    t, vin, vthr, dec, current, clk, outa, outb = waves.read(
        os.path.join(folder, 'cmp.txt'),
        ['time', 'v(inp)', 'v(thr)', 'v(dec)', 'i(vsense)', 'v(clk)', 'v(xdut.outa)', 'v(xdut.outb)'])
    vdd = float(os.environ.get('SIGNOFF_VDD', '1.8'))
    flip = figures.first_rise(t, dec, vdd / 2, 30e-9)
    # the decision was taken on the rising edge half a period earlier
    decided = flip - PERIOD / 2
    show('vos_mv', 1e3 * (figures.value_at(t, vin, decided) - figures.value_at(t, vthr, decided)))
    show('kick_fc', 1e15 * abs(figures.charge(t, current, 26.9e-9, 29.9e-9)))
    show('kick_peak_fc', 1e15 * figures.peak_charge(t, current, 26.9e-9, 29.9e-9))
    # outa falls for "above"
    show('decide_ns', 1e9 * figures.decision_time(t, clk, outb - outa, flip, vdd / 2))


# comparator alone, by bisection
OFFSET_RESOLUTION = 0.1e-3


def trial_lines(path):
    """(input, q, qb) of each 'trial' line that the deck echoed into its log."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.startswith('trial')]
    except OSError as err:
        raise waves.WaveError('cannot read %s: %s' % (path, err))
    trials = []
    for fields in lines:
        try:
            trials.append(tuple(float(field) for field in fields[1:]))
        except ValueError:
            raise waves.WaveError('%s: trial line %r is not numbers' % (path, ' '.join(fields)))
        if len(trials[-1]) != 3:
            raise waves.WaveError('%s: trial line %r has not three numbers' % (path, ' '.join(fields)))
    return trials


def strongarm_offset_bench(folder):
    vdd = float(os.environ.get('SIGNOFF_VDD', '1.8'))
    trials = trial_lines(os.path.join(folder, 'run.log'))
    show('vos_mv', 1e3 * figures.latched_threshold(trials, vdd, OFFSET_RESOLUTION))


# whole circuit
TOP_NAMES = ['time', 'v(outp)', 'v(outn)', 'v(vinp)', 'v(vinn)', 'v(vthr)', 'v(rst_n)', 'v(done)',
             'v(b0)', 'v(b1)', 'v(b2)', 'v(b3)', 'v(xdut.rst)', 'v(xdut.clk_a)', 'v(xdut.clk_b)',
             'v(xdut.xamp.xcell.sp)', 'v(xdut.xamp.xcell.sn)', 'i(vdd)']


def edges(t, v, level, rising=True):
    """Times at which v crosses level, interpolated between the two samples.

    The sample after a crossing lies up to one time step late, which moved
    the S2 windows, so the settling times, and the strobe instants
    (Design failures, section 31).
    """
    above = v > level
    change = np.diff(above.astype(int))
    k = np.nonzero(change == (1 if rising else -1))[0]
    return t[k] + (t[k + 1] - t[k]) * (level - v[k]) / (v[k + 1] - v[k])


def held_code(t, bits, done_at, half):
    """Code on the bit outputs, LSB first, just after done."""
    return sum((figures.value_at(t, bit, done_at + 5e-9) > half) << k for k, bit in enumerate(bits))


def step_figures(t, vd, step_time, s2_end):
    initial = figures.mean_over(t, vd, step_time - 2.5e-9, step_time - 0.5e-9)
    settle = figures.settle_time(t, vd, step_time, s2_end, initial)
    return initial, settle


def s2_window(cycle_close):
    """Start and end of the S2 phase of the cycle that closes at cycle_close."""
    s2_end = cycle_close + PERIOD / 2
    return s2_end - 8 * PERIOD, s2_end - PERIOD


def step_cycles(t, rstn, done, rst, half):
    """Reset releases, done, cycle closes, and the closes of the calibrated and code-0 step cycles."""
    # rst closes half a period before S0
    releases = edges(t, rstn, half)
    if len(releases) != 2:
        raise figures.FigureError('expected two reset releases, found %d' % len(releases))
    done_at = edges(t, done, half)
    if len(done_at) != 1:
        raise figures.FigureError('done rose %d times' % len(done_at))
    done_at = done_at[0]
    if not releases[0] < done_at < releases[1]:
        raise figures.FigureError('done is not between the two releases')
    closes = edges(t, rst, half)

    # calibrated step in the first cycle after done, code 0 after the second reset
    after = closes[(closes > done_at) & (closes < releases[1])]
    if len(after) < 1:
        raise figures.FigureError('no cycle after done')
    zero = closes[closes > releases[1]]
    if len(zero) < 1:
        raise figures.FigureError('no code-0 cycle after the second reset')
    return releases, done_at, closes, after[0], zero[0]


def top_bench(folder):
    (t, outp, outn, vinp, vinn, vthr, rstn, done, b0, b1, b2, b3, rst, clka, clkb,
     tail_p, tail_n, idd) = waves.read(os.path.join(folder, 'top.txt'), TOP_NAMES)
    vdd = float(os.environ.get('SIGNOFF_VDD', '1.8'))
    half = vdd / 2
    vd = outp - outn
    vind = vinp - vinn

    releases, done_at, closes, calibrated, zero = step_cycles(t, rstn, done, rst, half)

    # calibrated step: the first cycle after done
    start, stop = s2_window(calibrated)
    step_time = start + STEP_DELAY
    initial, settle = step_figures(t, vd, step_time, stop)
    final = figures.mean_over(t, vd, stop - 2e-9, stop)
    in_before = figures.mean_over(t, vind, step_time - 2.5e-9, step_time - 0.5e-9)
    in_after = figures.mean_over(t, vind, stop - 2e-9, stop)
    creep = figures.creep_pct(t, vd, step_time, stop, initial)

    # code-0 step: the first cycle after the second reset
    zero_start, zero_stop = s2_window(zero)
    zero_initial, settle_zero = step_figures(t, vd, zero_start + STEP_DELAY, zero_stop)
    creep_zero = figures.creep_pct(t, vd, zero_start + STEP_DELAY, zero_stop, zero_initial)

    show('gain_error_pct', figures.gain_error_pct(initial, final, in_before, in_after))
    show('settle_ns', settle * 1e9)
    show('settle_zero_ns', settle_zero * 1e9)
    show('speedup_pct', (settle_zero - settle) / settle_zero * 100)
    show('overshoot_pct', figures.overshoot_pct(t, vd, step_time, stop, initial))
    show('creep_pct', max(creep, creep_zero))
    show('tail_vds_mv', 1e3 * min(figures.value_at(t, tail_p, stop), figures.value_at(t, tail_n, stop)))
    common = 0.5 * (outp + outn)
    show('cm_dip_mv', 1e3 * common_departure(t, common, [(start, stop), (zero_start, zero_stop)]))

    # calibration
    show('cal_time_us', (done_at - releases[0]) * 1e6)
    show('code', held_code(t, (b0, b1, b2, b3), done_at, half))
    cycle_start = calibrated + PERIOD / 2 - 16 * PERIOD
    show('power_mw', -1e3 * vdd * figures.mean_over(t, idd, cycle_start, cycle_start + 16 * PERIOD))

    # trial cycles: the closes after the warm-up up to done
    cycles = closes[(closes > releases[0]) & (closes < done_at)]
    if len(cycles) != WARM_CYCLES + TRIAL_CYCLES:
        raise figures.FigureError('expected %d calibration cycles, found %d'
                                  % (WARM_CYCLES + TRIAL_CYCLES, len(cycles)))
    opens = edges(t, rst, half, rising=False)
    first = reset_common(t, common, opens, cycles[WARM_CYCLES - 1])
    last = reset_common(t, common, opens, cycles[-2])
    show('cm_warm_mv', 1e3 * abs(first - last))
    strobes = np.sort(np.concatenate([edges(t, clka, half), edges(t, clkb, half)]))
    windows = [s2_window(close) for close in cycles[WARM_CYCLES:]]
    show('thr_margin_mv', 1e3 * strobe_margin(t, outp, vthr, strobes, windows))
    late = len(edges(t[t > done_at], clka[t > done_at], half)) + len(edges(t[t > done_at], clkb[t > done_at], half))
    show('strobes_after_done', late)
    figures.show_supply_peaks(os.path.join(folder, 'run.log'))


def common_departure(t, common, windows, hold=2e-9):
    """Largest distance of the output common mode from its settled value, over S2 windows.

    Each window's settled value is its mean over the last hold, as for the
    differential final value.
    """
    worst = []
    for start, stop in windows:
        settled = figures.mean_over(t, common, stop - hold, stop)
        inside = (t >= start) & (t <= stop)
        if inside.sum() < 2:
            raise figures.FigureError('no samples in the S2 window at %g s' % start)
        worst.append(np.max(np.abs(common[inside] - settled)))
    if not worst:
        raise figures.FigureError('no S2 window')
    return float(max(worst))


def reset_common(t, common, opens, close):
    """Output common mode over the last 5 ns of the S0 that follows close."""
    later = opens[opens > close]
    if len(later) == 0:
        raise figures.FigureError('reset never opens after %g s' % close)
    return figures.mean_over(t, common, later[0] - 6e-9, later[0] - 1e-9)


def strobe_margin(t, outp, vthr, strobes, windows):
    """Least vthr - outp at the strobes of the trials that flagged nothing.

    A trial whose outp crossed vthr at a strobe has cleared its bit, rightly
    or not, so it holds no margin; the other trials must keep the window.
    """
    margins = []
    for start, stop in windows:
        inside = strobes[(strobes >= start) & (strobes <= stop)]
        if len(inside) == 0:
            raise figures.FigureError('no strobe in the S2 window at %g s' % start)
        gaps = [figures.value_at(t, vthr, s) - figures.value_at(t, outp, s) for s in inside]
        if min(gaps) > 0:
            margins.append(min(gaps))
    if not margins:
        raise figures.FigureError('every trial flagged')
    return min(margins)


# calibration with the threshold lowered in chosen trials
def calflag_bench(folder):
    t, rstn, done, b0, b1, b2, b3, q_a, q_b, nhi = waves.read(
        os.path.join(folder, 'calflag.txt'),
        ['time', 'v(rst_n)', 'v(done)', 'v(b0)', 'v(b1)', 'v(b2)', 'v(b3)', 'v(xdut.q_a)', 'v(xdut.q_b)',
         'v(xdut.nhi)'])
    half = float(os.environ.get('SIGNOFF_VDD', '1.8')) / 2
    releases = edges(t, rstn, half)
    done_at = edges(t, done, half)
    if len(releases) != 1 or len(done_at) != 1:
        raise figures.FigureError('expected one release and one done')
    done_at = done_at[0]
    show('code', held_code(t, (b0, b1, b2, b3), done_at, half))
    window = (t > releases[0]) & (t < done_at)
    show('flags_a', len(edges(t[window], q_a[window], half)))
    show('flags_b', len(edges(t[window], q_b[window], half)))
    show('cal_time_us', (done_at - releases[0]) * 1e6)

    # S2 make edge of each trial's second cycle against its first
    makes = edges(t[window], nhi[window], half)
    if len(makes) != WARM_CYCLES + TRIAL_CYCLES:
        raise figures.FigureError('expected %d S2 make edges, found %d' % (WARM_CYCLES + TRIAL_CYCLES, len(makes)))
    delays = [makes[k + 1] - makes[k] - 16 * PERIOD for k in range(WARM_CYCLES, len(makes), 2)]
    show('late_delay_ns', 1e9 * min(delays))
    show('late_delay_max_ns', 1e9 * max(delays))


BENCHES = {'cmp': cmp_bench, 'top': top_bench, 'calflag': calflag_bench,
           'strongarm_offset': strongarm_offset_bench}
BENCHES.update(amp.BENCHES)


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        raise SystemExit('usage: python3 -m meas.post {%s}' % ','.join(sorted(BENCHES)))
    try:
        BENCHES[argv[1]](run_dir())
    except (waves.WaveError, figures.FigureError) as err:
        raise SystemExit('post %s: %s' % (argv[1], err))


if __name__ == '__main__':
    main(sys.argv)
