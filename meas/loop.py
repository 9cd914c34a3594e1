# ----------------------------------------------------------------------
# loop.py  calibration, loop gain, cell check and noise bench
# ----------------------------------------------------------------------
import os
import re
import subprocess
import sys

import numpy as np

from meas import figures, waves
from meas.figures import show
from meas.post import edges

# end of the calibration transient in benches/loop_cal.sp
STOP = 1.55e-6
PERIOD = 6.25e-9
S1_LENGTH = 25e-9
FINAL_LEAD = 1e-9
INPUT_TOLERANCE = 5e-3
OP_TOLERANCE = 10e-3
CODE_BITS = ['b0', 'b1', 'b2', 'b3']
TOP_CODE = 15

AC_SWEEP = 'dec 40 10k 10g'
NOISE_START, NOISE_STOP = 1.0, 100e6
HOLD = 1e9
NOISE_HOLD = 1e15
# the closed loop is -Cin/Cf = -1, checked where the noise gain is flat
GAIN_FREQUENCY = 100e3
GAIN_TOLERANCE = 0.05
CELL_FREQUENCY = 50e6
# per side and code step in S0, about -75 fF at tt, accepted within a factor of two
CELL_STEP_MIN = -150e-15
CELL_STEP_MAX = -37.5e-15
# the step per code is read between these codes in S0
STEP_CODES = (0, 15)
# cell conductance where every hold is open and the cell is still resistive
CONDUCTANCE_FREQUENCY = 100e3
CELL_PREFIX = 'm.xamp.xcell.'
# The drawn core splits each device into fingers of 3 to 7 uA, so devices
# count as carrying current against the largest one, not in amperes.
CELL_CURRENT_SHARE = 0.1
CELL_CURRENT_MIN = 1e-6

# nodes of the S2 final state, as named in the transient and in the loop deck
PLATES = ['x%s%d' % (side, k) for k in range(len(CODE_BITS)) for side in 'pn']
NODES = {'outp': ('outp', 'outp'), 'outn': ('outn', 'outn'),
         'sump': ('xdut.xamp.sump', 'sump'), 'sumn': ('xdut.xamp.sumn', 'sumn'),
         'vgb': ('xdut.vgb', 'vgb')}
NODES.update({name: ('xdut.xamp.xcell.' + name, 'xamp.xcell.' + name) for name in ['gp', 'gn', 'sp', 'sn'] + PLATES})
CHECKED = ['outp', 'outn', 'sump', 'sumn', 'gp', 'gn', 'sp', 'sn']

# comparators, their latch outputs, and the nodes that idle on leakage alone
LATCHES = {'xcmpa': ('q_a', 'qa_n'), 'xcmpb': ('q_b', 'qb_n'), 'xdmya': ('da_p', 'da_n'), 'xdmyb': ('db_p', 'db_n')}
COMPARATOR_NODES = (['%s.%s' % (comparator, node) for comparator in LATCHES for node in ('tail', 'n1', 'n2')]
                    + [output for outputs in LATCHES.values() for output in outputs])
NODES.update({name: ('xdut.' + name, name) for name in COMPARATOR_NODES})
LATCH_SHARE = 0.1

PROBE_NAMES = ['i(vprp)', 'i(vprn)', 'v(ainp)', 'v(ainn)', 'i(vsp)', 'i(vsn)', 'v(outp)', 'v(outn)']
CELL_NAMES = ['i(vsp)', 'i(vsn)', 'v(cellp)', 'v(celln)']
OP_NAMES = ['v(%s)' % NODES[name][1] for name in CHECKED]
SHOW_BEGIN, SHOW_END = 'show of devices begins', 'show of devices ends'
FILL = re.compile(r'^\* fill: (\w+)[ \t]*\n', re.MULTILINE)
FATAL = re.compile(r'error|abort|timestep too small|singular matrix|transient op|no such|unknown|not found|cannot',
                   re.IGNORECASE)


class BenchError(Exception):
    pass


# ---------------------------------------------------------------- environment
def settings():
    names = ['SIGNOFF_HEADER', 'SIGNOFF_NETLIST', 'SIGNOFF_DIR', 'SIGNOFF_VDD']
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError('%s not set' % ', '.join(missing))
    try:
        vdd = float(os.environ['SIGNOFF_VDD'])
    except ValueError:
        raise BenchError('SIGNOFF_VDD is not a number')
    return {'header': os.environ['SIGNOFF_HEADER'], 'netlist': os.environ['SIGNOFF_NETLIST'],
            'folder': os.environ['SIGNOFF_DIR'], 'vdd': vdd, 'root': os.path.abspath(os.getcwd())}


def source(root, name):
    path = os.path.join(root, 'spice', name)
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as err:
        raise BenchError('cannot read %s: %s' % (path, err))


# ---------------------------------------------------------------- ngspice
def check_log(text):
    """Raises on the ngspice messages that void a run."""
    for line in text.splitlines():
        if FATAL.search(line):
            raise BenchError('ngspice: %s' % line.strip())
    if 'Simulation executed' not in text and 'No. of Data Rows' not in text:
        raise BenchError('ngspice ran no analysis')


def run_deck(folder, name, text):
    deck = os.path.join(folder, name + '.sp')
    log = os.path.join(folder, name + '.log')
    with open(deck, 'w') as handle:
        handle.write(text)
    with open(log, 'w') as handle:
        status = subprocess.call(['ngspice', '-b', deck], cwd=folder, stdout=handle,
                                 stderr=subprocess.STDOUT)
    with open(log) as handle:
        output = handle.read()
    if status != 0:
        raise BenchError('ngspice exited with %d on %s' % (status, deck))
    check_log(output)
    return output


def fill_deck(root, name, parts):
    """Text of benches/name with each fill line replaced by its part.

    Every fill line must have exactly one part and every part one line.
    """
    path = os.path.join(root, 'benches', name)
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as err:
        raise BenchError('cannot read %s: %s' % (path, err))
    markers = FILL.findall(text)
    problems = ['%s more than once' % marker for marker in sorted(set(markers)) if markers.count(marker) > 1]
    problems += ['no fill line for %s' % part for part in sorted(set(parts) - set(markers))]
    problems += ['nothing for %s' % marker for marker in sorted(set(markers) - set(parts))]
    if problems:
        raise BenchError('%s: %s' % (path, ', '.join(problems)))
    for part, lines in parts.items():
        if lines and not lines.endswith('\n'):
            raise BenchError('%s: part %s does not end a line' % (path, part))
    return FILL.sub(lambda match: parts[match.group(1)], text)


def include_lines(paths):
    return ''.join('.include %s\n' % path for path in paths)


# ---------------------------------------------------------------- calibration
def calibration_vectors():
    names = ['v(done)'] + ['v(%s)' % bit for bit in CODE_BITS] + ['v(xdut.rst)', 'v(vinp)', 'v(vinn)']
    return names + ['v(%s)' % NODES[name][0] for name in sorted(NODES)]


def calibration_deck(env, digital):
    vectors = ' '.join(calibration_vectors())
    includes = [env['header'], env['netlist'], digital, env['root'] + '/spice/celer_amp.spice',
                env['root'] + '/spice/celer_top.spice']
    return fill_deck(env['root'], 'loop_cal.sp', {'includes': include_lines(includes),
                                                   'save': 'save %s\n' % vectors,
                                                   'write': 'wrdata cal.txt %s\n' % vectors})


def read_code(t, done, bits, vdd):
    """Code held on the bits 5 ns after done rises, which must happen once."""
    half = vdd / 2
    rises = np.nonzero((done[1:] > half) & (done[:-1] <= half))[0]
    if len(rises) != 1:
        raise BenchError('done rose %d times' % len(rises))
    done_at = figures.first_rise(t, done, half, t[0])
    return sum(int(figures.value_at(t, bit, done_at + 5e-9) > half) << k for k, bit in enumerate(bits))


def final_instant(t, done, reset, vdd):
    """S2 final instant of the first cycle after done, and that cycle's reset opening.

    The reset switch opens half a period before S1 and closes half a
    period before the next S0. The S2 final state is read FINAL_LEAD
    before it closes.
    """
    half = vdd / 2
    done_at = figures.first_rise(t, done, half, t[0])
    opens = edges(t, reset, half, rising=False)
    opens = opens[opens > done_at]
    if len(opens) == 0:
        raise BenchError('the reset switch never opens after done')
    closes = edges(t, reset, half)
    closes = closes[closes > opens[0]]
    if len(closes) == 0:
        raise BenchError('the reset switch never closes after the cycle after done')
    return float(closes[0] - FINAL_LEAD), float(opens[0])


def check_inputs(t, vinp, vinn, opened, final):
    """Raises unless the inputs are at the S0, S1 and S2 levels of the cycle read."""
    s1 = opened + PERIOD / 2
    s2 = s1 + S1_LENGTH
    expected = [('S0', s1 - PERIOD / 2, 0.75, 0.75), ('S1', s1 + PERIOD / 2, 1.25, 0.75),
                ('S1', s2 - PERIOD / 2, 1.25, 0.75), ('S2', s2 + PERIOD / 2, 0.75, 1.25),
                ('S2', final, 0.75, 1.25)]
    for state, when, level_p, level_n in expected:
        vp, vn = figures.value_at(t, vinp, when), figures.value_at(t, vinn, when)
        if abs(vp - level_p) > INPUT_TOLERANCE or abs(vn - level_n) > INPUT_TOLERANCE:
            raise BenchError('inputs at %.4g and %.4g V at %.6g ns, not at the %s levels'
                             % (vp, vn, when * 1e9, state))


def calibrate(env):
    """Calibrated code and the node voltages of the S2 final state after done."""
    # d_cosim takes the library path from a parameter default holding $ROOT,
    # which signoff fills in only for decks, so the run gets its own copy
    digital = os.path.join(env['folder'], 'celer_digital.spice')
    with open(digital, 'w') as handle:
        handle.write(source(env['root'], 'celer_digital.spice').replace('$ROOT', env['root']))
    run_deck(env['folder'], 'cal', calibration_deck(env, digital))
    names = calibration_vectors()
    t, *columns = waves.read(os.path.join(env['folder'], 'cal.txt'), ['time'] + names)
    if t[-1] < 0.999 * STOP:
        raise BenchError('calibration transient stopped at %g s' % t[-1])
    record = dict(zip(names, columns))

    code = read_code(t, record['v(done)'], [record['v(%s)' % bit] for bit in CODE_BITS], env['vdd'])
    final, opened = final_instant(t, record['v(done)'], record['v(xdut.rst)'], env['vdd'])
    check_inputs(t, record['v(vinp)'], record['v(vinn)'], opened, final)
    state = {name: figures.value_at(t, record['v(%s)' % NODES[name][0]], final) for name in NODES}
    return code, final, state


# ---------------------------------------------------------------- loop deck
def cut_amplifier(text):
    """celer_amp with the OTA inputs and the cell ports brought out.

    The new ports sump, sumn, ainp, ainn, cellp and celln follow the
    original ones. The OTA takes its inputs from ainp and ainn, the cell
    hangs on cellp and celln, and every other line is kept.
    """
    rules = [
        (r'^\.subckt\s+celer_amp(\s.*(?:\n\+.*)*)', r'.subckt celer_amp_cut\1\n+ sump sumn ainp ainn cellp celln'),
        (r'^(Xota\s+)sump\s+sumn\s', r'\1ainp ainn '),
        (r'^(Xcell\s+)outp\s+outn\s', r'\1cellp celln '),
        (r'^\.ends\s+celer_amp[ \t]*$', '.ends celer_amp_cut'),
    ]
    for pattern, replacement in rules:
        text, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
        if count != 1:
            raise BenchError('celer_amp.spice: expected one line matching %r, found %d' % (pattern, count))
    return text


def held_levels(vdd):
    """Switch enables of the S2 state and comparator clocks, in volts."""
    high = {'sig', 'rstb', 'phib', 'plob', 'nhib', 'nlob'}
    names = ['sig', 'sigb', 'rst', 'rstb', 'phi', 'phib', 'plo', 'plob', 'nhi', 'nhib', 'nlo', 'nlob',
             'clk_a', 'clk_b']
    return [(name, vdd if name in high else 0.0) for name in names]


def code_levels(code, vdd):
    if not 0 <= code <= TOP_CODE:
        raise BenchError('code %d out of range' % code)
    return [(bit, vdd if code >> k & 1 else 0.0) for k, bit in enumerate(CODE_BITS)]


def alter_code(code, vdd):
    return ''.join('alter @v%s[dc] = %g\n' % (bit, level) for bit, level in code_levels(code, vdd))


def hold_levels(state, code):
    """Hold sources of the S2 final state at one code, in volts.

    The plates of a bit that is on are held at their cell source, so the
    hold agrees with the closed switch.
    """
    levels = [('hp', state['outp'] - state['sump']), ('hn', state['outn'] - state['sumn']),
              ('hgp', state['gp'] - state['vgb']), ('hgn', state['gn'] - state['vgb'])]
    for k in range(len(CODE_BITS)):
        for side in 'pn':
            plate = 'x%s%d' % (side, k)
            levels.append(('h' + plate, 0.0 if code >> k & 1 else state[plate] - state['s' + side]))
    return levels


def check_latches(state, vdd):
    """Raises unless each comparator latch holds a decision, one output near each rail."""
    for comparator, outputs in sorted(LATCHES.items()):
        levels = sorted(state[output] for output in outputs)
        if not (levels[0] < LATCH_SHARE * vdd and levels[1] > (1 - LATCH_SHARE) * vdd):
            raise BenchError('%s latch is undecided at %.3f and %.3f V' % (comparator, levels[0], levels[1]))


def hold_name(node):
    return node.replace('.', '_')


def source_lines(levels, suffix=''):
    """A source at each level, behind 1 kOhm onto its node."""
    return ''.join('V{0:<13} {1:<16} 0                {2:g}\nR{0:<13} {1:<16} {3:<16} 1k\n'.format(
        name + suffix, name + 's' + suffix, level, name + suffix) for name, level in levels)


def hold_lines(name, node, reference, level):
    """1 GH from node to a source at level above reference."""
    return 'Lh{0:<13} {1:<16} hold{0:<12} {2:g}\nVh{0:<13} hold{0:<12} {3:<16} {4:.9g}\n'.format(
        name, node, HOLD, reference, level)


# S2 holds by name, node and reference: outputs on their summing nodes,
# cell gates on vgb, plates on their cell source
STATE_HOLDS = ([('p', 'outp', 'sump'), ('n', 'outn', 'sumn'),
                ('gp', 'xamp.xcell.gp', 'vgb'), ('gn', 'xamp.xcell.gn', 'vgb')]
               + [(plate, 'xamp.xcell.' + plate, 'xamp.xcell.s' + plate[1]) for plate in PLATES])


def state_holds(state, code):
    levels = dict(hold_levels(state, code))
    return ''.join(hold_lines(name, node, reference, levels['h' + name]) for name, node, reference in STATE_HOLDS)


def comparator_holds(state):
    return ''.join(hold_lines(hold_name(node), node, '0', state[node]) for node in COMPARATOR_NODES)


def alter_holds(value):
    names = [name for name, _, _ in STATE_HOLDS] + [hold_name(node) for node in COMPARATOR_NODES]
    return ''.join('alter lh%s = %g\n' % (name, value) for name in names)


# S0: outputs on their summing nodes, gates on vgb
S0_LEVELS = [('hp', 0.0), ('hn', 0.0), ('hgp', 0.0), ('hgn', 0.0)]


def alter_levels(levels):
    return ''.join('alter @v%s[dc] = %.9g\n' % (name, level) for name, level in levels)


def alter_state(code, vdd, state):
    return alter_code(code, vdd) + alter_levels(hold_levels(state, code))


def operating_point(name):
    """Writes the operating point that ngspice kept before the current plot."""
    return 'setplot previous\nwrdata %s.txt %s\n' % (name, ' '.join(OP_NAMES))


def probe_runs(code, vdd, state):
    """Tian's two runs at one code, each written to its own file."""
    lines = alter_state(code, vdd, state)
    for run, (voltage, current) in (('v', (0.5, 0)), ('i', (0, 1))):
        lines += ('alter @vprp[acmag] = {v}\nalter @vprn[acmag] = {v}\n'
                  'alter @iprp[acmag] = {i}\nalter @iprn[acmag] = {i}\n'
                  'ac {sweep}\nwrdata loop_c{code}_{run}.txt {names}\n').format(
                      v=voltage, i=current, sweep=AC_SWEEP, code=code, run=run, names=' '.join(PROBE_NAMES))
        lines += operating_point('op_c%d_%s' % (code, run))
    return lines


def cell_runs(label):
    """Two runs that drive the cell from one side each, for its admittance matrix.

    ngspice 45 gives a single point for ac lin 2, so the sweep has three.
    """
    lines = ''
    for side in 'pn':
        lines += ('alter @vs{side}[acmag] = 1\nac lin 3 {low:g} {high:g}\nwrdata cell_{label}_{side}.txt {names}\n'
                  '{op}alter @vs{side}[acmag] = 0\n').format(
                      side=side, low=CONDUCTANCE_FREQUENCY, high=CELL_FREQUENCY, label=label,
                      names=' '.join(CELL_NAMES), op=operating_point('op_%s_%s' % (label, side)))
    return lines


def loop_deck(env, cut, codes, code, state, s0_codes=None):
    vdd = env['vdd']
    s0_runs = ''.join(alter_state(c, vdd, state) + alter_levels(S0_LEVELS) + cell_runs('s0_c%d' % c)
                      for c in (s0_codes or codes))
    return fill_deck(env['root'], 'loop_ac.sp', {
        'includes':         include_lines([env['header'], env['netlist'], cut]),
        'sources':          source_lines(held_levels(vdd) + code_levels(code, vdd)),
        'state_holds':      state_holds(state, code),
        'comparator_holds': comparator_holds(state),
        'raise_holds':      alter_holds(NOISE_HOLD),
        'lower_holds':      alter_holds(HOLD),
        'code_runs':        ''.join(probe_runs(c, vdd, state) for c in codes),
        's2_state':         alter_state(code, vdd, state),
        'cell_runs':        cell_runs('s2') + s0_runs})


# ---------------------------------------------------------------- loop figures
def differential_tian(run_v, run_i):
    """Differential loop gain from the two probe runs.

    Each run is (i(Vprp), i(Vprn), v(ainp), v(ainn)). The probe voltage is
    +0.5 and -0.5 and the injected current +1 and -1, so the differential
    port (vp - vn, (ip - in) / 2) sees a unit probe in each run while the
    common-mode loop stays closed.
    """
    def port(run):
        ip, in_, vp, vn = run
        return (np.asarray(ip) - np.asarray(in_)) / 2.0, np.asarray(vp) - np.asarray(vn)

    a, b = port(run_v)
    c, d = port(run_i)
    return figures.tian_loop_gain(a, b, c, d)


def margin(f, loop):
    """Phase margin in degrees and crossover in Hz of a loop gain.

    The phase at the crossover is taken in (-360, 0] degrees. The cell
    gives the held S2 state a negative output conductance below about
    1 MHz, so the loop gain starts near -180 degrees there (an open-loop
    pole in the right half plane that the loop itself stabilises), and
    only the crossover is judged.
    """
    f = np.asarray(f, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if len(f) < 3 or len(f) != len(loop):
        raise BenchError('too few points for a phase margin')
    crossover, k = figures.unity_crossing(f, loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    x0, x1 = np.log(f[k - 1]), np.log(f[k])
    at = phase[k - 1] + (phase[k] - phase[k - 1]) * (np.log(crossover) - x0) / (x1 - x0)
    at = np.mod(at, 360.0)
    if at > 0:
        at -= 360.0
    return float(180.0 + at), crossover


def cell_capacitance(f, ip, in_, vp, vn, at):
    """Capacitance the cell adds per side at frequency at.

    Current is into the cell. The per-side admittance under a differential
    drive is (ip - in) / (vp - vn).
    """
    f = np.asarray(f, dtype=float)
    if not f[0] <= at <= f[-1]:
        raise BenchError('%g Hz lies outside the sweep' % at)
    dv = np.asarray(vp) - np.asarray(vn)
    if np.any(dv == 0):
        raise BenchError('no differential drive on the cell')
    capacitance = np.imag((np.asarray(ip) - np.asarray(in_)) / dv) / (2 * np.pi * f)
    return float(np.interp(np.log(at), np.log(f), capacitance))


def check_cell(results):
    """Raises unless the cell follows the code.

    results maps code to (capacitance per side in S0, crossover at the S2
    hold). Between neighbouring codes the capacitance must fall by a
    plausible amount per step and the crossover must rise.
    """
    codes = sorted(results)
    if len(codes) < 2:
        raise BenchError('the cell check needs two codes')
    for low, high in zip(codes, codes[1:]):
        step = (results[high][0] - results[low][0]) / (high - low)
        if not CELL_STEP_MIN <= step <= CELL_STEP_MAX:
            raise BenchError('cell capacitance moves %.1f fF per code from %d to %d' % (step * 1e15, low, high))
        if results[high][1] <= results[low][1]:
            raise BenchError('crossover does not rise from code %d to %d' % (low, high))


def step_per_code(capacitances, codes=STEP_CODES):
    """Capacitance per side added by one code step, between two codes."""
    low, high = codes
    if high <= low:
        raise BenchError('codes %d and %d do not rise' % (low, high))
    missing = [c for c in codes if c not in capacitances]
    if missing:
        raise BenchError('no cell capacitance at code %s' % ', '.join(map(str, missing)))
    values = [capacitances[c] for c in codes]
    if not np.all(np.isfinite(values)):
        raise BenchError('cell capacitance is not finite')
    return (values[1] - values[0]) / (high - low)


def integrated_noise(f, density, start, stop):
    """Rms of a noise density in V/sqrt(Hz) from start to stop."""
    f = np.asarray(f, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(f) < 2 or f[0] > start * (1 + 1e-6) or f[-1] < stop * (1 - 1e-6):
        raise BenchError('noise sweep does not cover %g to %g Hz' % (start, stop))
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise BenchError('noise density is not finite and positive')
    inside = (f >= start * (1 - 1e-6)) & (f <= stop * (1 + 1e-6))
    return float(np.sqrt(np.trapezoid(density[inside] ** 2, f[inside])))


def check_noise_gain(f, density, output):
    """Raises unless the noise run sees the closed-loop gain of one."""
    f = np.asarray(f, dtype=float)
    if not f[0] <= GAIN_FREQUENCY <= f[-1]:
        raise BenchError('noise sweep misses %g Hz' % GAIN_FREQUENCY)
    ratio = np.asarray(output, dtype=float) / np.asarray(density, dtype=float)
    gain = float(np.interp(np.log(GAIN_FREQUENCY), np.log(f), ratio))
    if not abs(gain - 1.0) <= GAIN_TOLERANCE:
        raise BenchError('noise run sees a closed-loop gain of %.4g, not 1' % gain)


def read_probe(folder, code, run):
    f, *columns = waves.read_complex(os.path.join(folder, 'loop_c%d_%s.txt' % (code, run)), PROBE_NAMES)
    return f, columns


# ---------------------------------------------------------------- held state
def read_operating_point(folder, name):
    """Node voltages of one operating point file, by short node name."""
    path = os.path.join(folder, name + '.txt')
    columns = waves.read(path, OP_NAMES)
    if len(columns[0]) != 1:
        raise BenchError('%s holds %d rows, not one operating point' % (path, len(columns[0])))
    return {node: float(column[0]) for node, column in zip(CHECKED, columns)}


def check_operating_point(expected, found, label):
    """Raises when a node of the held state lies off the transient."""
    moved = ['%s by %.1f mV' % (name, 1e3 * (found[name] - expected[name])) for name in CHECKED
             if not abs(found[name] - expected[name]) <= OP_TOLERANCE]
    if moved:
        raise BenchError('%s operating point is off the transient: %s' % (label, ', '.join(moved)))
    return max(abs(found[name] - expected[name]) for name in CHECKED)


# ---------------------------------------------------------------- cell figures
def side_admittances(run_p, run_n):
    """Admittance per side of the cell from two drives at one frequency.

    Each run is (ip, in, vp, vn), currents into the cell, one run driving
    mostly side p and the other mostly side n. Under a differential drive
    side p carries (y11 - y12) vp and side n (y22 - y21) vn, and these two
    are returned.
    """
    currents = np.array([[run_p[0], run_n[0]], [run_p[1], run_n[1]]], dtype=complex)
    voltages = np.array([[run_p[2], run_n[2]], [run_p[3], run_n[3]]], dtype=complex)
    if not (np.all(np.isfinite(currents)) and np.all(np.isfinite(voltages))):
        raise BenchError('cell drive runs hold values that are not finite')
    if not np.linalg.cond(voltages) < 1e6:
        raise BenchError('the two cell drives are not independent')
    y = currents @ np.linalg.inv(voltages)
    return complex(y[0, 0] - y[0, 1]), complex(y[1, 1] - y[1, 0])


def worst_conductance(sides):
    """Conductance of largest magnitude, sign kept."""
    if len(sides) == 0:
        raise BenchError('no cell conductance')
    return max(sides, key=abs)


def read_cell_runs(folder, label):
    """Conductance of each side at CONDUCTANCE_FREQUENCY, and capacitance per side at CELL_FREQUENCY."""
    runs = {}
    for side in 'pn':
        f, *runs[side] = waves.read_complex(os.path.join(folder, 'cell_%s_%s.txt' % (label, side)), CELL_NAMES)
        if len(f) != 3 or not np.allclose(f[[0, 2]], [CONDUCTANCE_FREQUENCY, CELL_FREQUENCY], rtol=1e-6):
            raise BenchError('cell run %s %s does not span %g to %g Hz in three points'
                             % (label, side, CONDUCTANCE_FREQUENCY, CELL_FREQUENCY))
    low, high = (side_admittances([column[k] for column in runs['p']], [column[k] for column in runs['n']])
                 for k in (0, 2))
    capacitance = np.imag(high[0] + high[1]) / 2 / (2 * np.pi * CELL_FREQUENCY)
    return (low[0].real, low[1].real), float(capacitance)


def parse_show(text):
    """Devices and their parameters from ngspice show output.

    show cuts device names to 21 characters, which keeps the instance
    path prefix. Returns a list of (name, {parameter: value}).
    """
    devices, names = [], None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == 'device':
            names = words[1:]
            devices += [(name.lower(), {}) for name in names]
        elif names and words[0] in ('id', 'vds', 'vdsat'):
            if len(words) != len(names) + 1:
                raise BenchError('show line does not match its devices: %s' % line.strip())
            try:
                values = [float(word) for word in words[1:]]
            except ValueError:
                raise BenchError('show line is not numbers: %s' % line.strip())
            for (name, parameters), value in zip(devices[-len(names):], values):
                parameters[words[0]] = value
    if not devices:
        raise BenchError('show listed no devices')
    for name, parameters in devices:
        if sorted(parameters) != ['id', 'vds', 'vdsat']:
            raise BenchError('show gave %s no id, vds and vdsat' % name)
    return devices


def cell_saturation(devices, prefix=CELL_PREFIX, share=CELL_CURRENT_SHARE):
    """Least |vds| - |vdsat| over the devices under prefix that carry current, and its device.

    A device carries current when it takes more than share of the largest
    drain current under prefix, which must itself exceed CELL_CURRENT_MIN.
    """
    inside = [(name, p) for name, p in devices if name.startswith(prefix)]
    if not inside:
        raise BenchError('no devices under %s' % prefix)
    largest = max(abs(p['id']) for name, p in inside)
    if largest <= CELL_CURRENT_MIN:
        raise BenchError('no device under %s carries more than %g A' % (prefix, CELL_CURRENT_MIN))
    carrying = [(abs(p['vds']) - abs(p['vdsat']), name) for name, p in inside if abs(p['id']) > share * largest]
    return min(carrying)


def show_output(log):
    if log.count(SHOW_BEGIN) != 1 or log.count(SHOW_END) != 1:
        raise BenchError('loop log holds no single show of devices')
    return log[log.index(SHOW_BEGIN) + len(SHOW_BEGIN):log.index(SHOW_END)]


# ---------------------------------------------------------------- bench
def loop_bench(env):
    code, final, state = calibrate(env)
    show('code', code)
    print('loop: S2 final state at %.2f ns: %s' % (final * 1e9, ', '.join(
        '%s %.4f' % (name, state[name]) for name in CHECKED + ['vgb'])), file=sys.stderr)
    print('loop: comparators: %s' % ', '.join('%s %.4f' % (name, state[name]) for name in COMPARATOR_NODES),
          file=sys.stderr)
    check_latches(state, env['vdd'])
    above = min(code + 1, TOP_CODE)
    if code == TOP_CODE:
        print('loop: code is %d, pm_above is taken at %d' % (TOP_CODE, TOP_CODE), file=sys.stderr)
    codes = sorted({0, code, above})

    cut = os.path.join(env['folder'], 'celer_amp_cut.spice')
    with open(cut, 'w') as handle:
        handle.write(cut_amplifier(source(env['root'], 'celer_amp.spice')))
    s0_codes = sorted(set(codes) | set(STEP_CODES))
    log = run_deck(env['folder'], 'loop', loop_deck(env, cut, codes, code, state, s0_codes))

    # held operating points against the transient
    held = ['op_s2', 'op_noise', 'op_s2_p', 'op_s2_n'] + ['op_c%d_%s' % (c, run) for c in codes for run in 'vi']
    worst = max(check_operating_point(state, read_operating_point(env['folder'], name), name) for name in held)
    print('loop: held operating points within %.2f mV of the transient' % (1e3 * worst), file=sys.stderr)

    # the cell must follow the code in S0, where its step is known
    results, margins = {}, {}
    for c in codes:
        f, run_v = read_probe(env['folder'], c, 'v')
        f_i, run_i = read_probe(env['folder'], c, 'i')
        if len(f) != len(f_i) or np.any(f != f_i):
            raise BenchError('probe runs at code %d differ in frequency' % c)
        loop = differential_tian(run_v[:4], run_i[:4])
        margins[c] = margin(f, loop)
        results[c] = (cell_capacitance(f, *run_v[4:], CELL_FREQUENCY), margins[c][1])
    s0 = {c: read_cell_runs(env['folder'], 's0_c%d' % c) for c in s0_codes}
    print('loop: cell capacitance per side in S0 %s and at the S2 hold %s fF' % (
        ', '.join('%.1f' % (1e15 * s0[c][1]) for c in s0_codes),
        ', '.join('%.1f' % (1e15 * results[c][0]) for c in codes)), file=sys.stderr)
    check_cell({c: (s0[c][1], margins[c][1]) for c in codes})
    show('pm_cal_deg', margins[code][0])
    show('pm_above_deg', margins[above][0])
    show('ugf_mhz', margins[code][1] / 1e6)
    show('cell_cap_ff', results[code][0] * 1e15)
    show('cell_step_ff', 1e15 * step_per_code({c: s0[c][1] for c in s0_codes}))

    # cell conductance and saturation
    levels = read_operating_point(env['folder'], 'op_s0_c%d_p' % code)
    print('loop: S0 state: %s' % ', '.join('%s %.4f' % (name, levels[name]) for name in CHECKED), file=sys.stderr)
    for label, sides in (('s0', s0[code][0]), ('s2', read_cell_runs(env['folder'], 's2')[0])):
        print('loop: cell conductance in %s %.3f and %.3f uS' % (label.upper(), 1e6 * sides[0], 1e6 * sides[1]),
              file=sys.stderr)
        show('cell_g_%s_us' % label, 1e6 * worst_conductance(sides))
    least, device = cell_saturation(parse_show(show_output(log)))
    print('loop: least saturation margin in %s' % device, file=sys.stderr)
    show('cell_sat_mv', 1e3 * least)

    f, density, output = waves.read(os.path.join(env['folder'], 'noise.txt'),
                                    ['frequency', 'inoise_spectrum', 'onoise_spectrum'])
    check_noise_gain(f, density, output)
    show('noise_uvrms', 1e6 * integrated_noise(f, density, NOISE_START, NOISE_STOP))


def main():
    try:
        loop_bench(settings())
    except (BenchError, waves.WaveError, figures.FigureError, OSError) as err:
        raise SystemExit('loop: %s' % err)


if __name__ == '__main__':
    main()
