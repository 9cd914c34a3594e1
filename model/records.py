# ----------------------------------------------------------------------
# records.py  code sweep, corner and offset records from the model
# ----------------------------------------------------------------------
import json
import os
import subprocess
import sys
from dataclasses import replace

import numpy as np

from meas import figures
from meas.loop import differential_tian, read_probe
from model.bench import build_loop, model_figures
from model.celer import CODES, FLAG_PCT, Cell, Ota, search

CORNERS = ('tt', 'slow', 'fast')
RUNS = 'build/model_records'
PLANT = 'rtl/tb/plant_cases.txt'
DOC = 'doc/model_records.rst'
SWEEP_PLOT = 'doc/code_sweep.png'
CELL_PLOT = 'doc/cell_admittance.png'
LOOP_PLOT = 'doc/loop_gain.png'
# beyond the array, the cell is extended along its top four codes
EXTENDED_CODES = range(16, 48)
# comparator and amplifier offset sigma, mV, from the CI run of 66fddc1
OFFSET_SIGMA_MV = {'comparator': 1.95, 'amplifier': 1.74}
OFFSET_DRAWS = 2000
OFFSET_SEED = 7
# one millivolt of offset moves the 3 % flag by this share of the 0.5 V step
STEP_PER_SIDE_MV = 500.0


# ---------------------------------------------------------------- records
def record_path(corner):
    return os.path.join(RUNS, corner, 'spec', 'model', corner, 'model_record.json')


def run(corners=CORNERS):
    """The model bench at each corner and the loop bench at typical, side by side."""
    jobs = {corner: ('model', corner, os.path.join(RUNS, corner)) for corner in corners}
    jobs['loop'] = ('loop', 'tt', os.path.join(RUNS, 'loop'))
    processes = {}
    for name, (bench, corner, out) in jobs.items():
        processes[name] = subprocess.Popen(
            ['signoff', 'sim', 'signoff/celer.toml', bench, '--corner', corner, '--samples', '0', '-j', '1',
             '--out', out], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    failed = []
    for name, process in processes.items():
        output, _ = process.communicate()
        print(output, end='')
        # at slow and fast, signoff sim reports the typical-only agreement row as unmeasured
        done = os.path.exists(record_path(name)) if name in corners else os.path.isdir(loop_folder())
        if 'exited with' in output or not done:
            failed.append(name)
    if failed:
        raise SystemExit('records: the model bench failed at %s' % ', '.join(failed))


def loop_folder():
    return os.path.join(RUNS, 'loop', 'spec', 'loop', 'tt')


def transistor_loop_gain(code):
    """Loop gain of the loop bench's held S2 state at one code."""
    f, run_v = read_probe(loop_folder(), code, 'v')
    f_i, run_i = read_probe(loop_folder(), code, 'i')
    if len(f) != len(f_i) or np.any(f != f_i):
        raise SystemExit('records: the probe runs of the loop bench differ in frequency')
    return f, differential_tian(run_v[:4], run_i[:4])


def load(corner):
    try:
        with open(record_path(corner)) as handle:
            return json.load(handle)
    except (OSError, ValueError) as err:
        raise SystemExit('records: cannot read the %s record: %s' % (corner, err))


def loops_of(record):
    ota = Ota(**record['ota'], noise=(np.array(record['noise'][0]), np.array(record['noise'][1])))
    cells = {int(code): Cell(**values) for code, values in record['cells'].items()}
    mims = {tuple(float(x) for x in key.split('x')): value for key, value in record['mims'].items()}
    return build_loop(ota, mims, record['rswitch'], cells, os.getcwd())


def extended_cell(cells, code):
    """Cell beyond the array, on the straight line through the top four codes."""
    top = [cells[k] for k in range(12, 16)]
    values = {}
    for name in ('g0', 'c0', 'cn', 'tau'):
        slope, offset = np.polyfit(range(12, 16), [getattr(cell, name) for cell in top], 1)
        values[name] = float(slope * code + offset)
    return Cell(**values)


def ring_boundary(loops):
    """First code, inside the array or beyond it, whose overshoot exceeds the flag."""
    template = loops[15]
    cells = {code: loop.cell for code, loop in loops.items()}
    for code in list(CODES) + list(EXTENDED_CODES):
        loop = loops[code] if code in loops else replace(template, cell=extended_cell(cells, code))
        if model_figures(loop)[1] > FLAG_PCT:
            return code
    return None


def phase_margins(loops):
    grid = np.logspace(5, 9.5, 700)
    out = {}
    for code, loop in loops.items():
        try:
            out[code] = figures.phase_margin(grid, loop.loop_gain(grid))[0]
        except figures.FigureError:
            out[code] = float('nan')
    return out


def offset_spread(overshoot):
    """Share of each calibrated code over the comparator's and amplifier's offsets.

    An offset moves the settled outp against vthr, which moves the flag
    level by 0.2 % of the step per millivolt.
    """
    generator = np.random.default_rng(OFFSET_SEED)
    total = np.hypot(*OFFSET_SIGMA_MV.values())
    shifts = generator.normal(0.0, total, OFFSET_DRAWS)
    counts = {}
    for shift in shifts:
        code = search(lambda trial: overshoot[trial], FLAG_PCT + shift / STEP_PER_SIDE_MV * 100)
        counts[code] = counts.get(code, 0) + 1
    return {code: count / OFFSET_DRAWS for code, count in sorted(counts.items())}


# ---------------------------------------------------------------- outputs
def write_plant(records):
    lines = ['# plant_cases.txt  overshoot against code from the Python model',
             '# Generated by python3 -m model.records (make records); do not edit.',
             '# name, then the overshoot in % of the step at codes 0 to 15']
    for corner in CORNERS:
        values = [records[corner]['model'][str(code)][1] for code in CODES]
        lines.append('model_%-5s %s' % (corner, ' '.join('%.4f' % value for value in values)))
    with open(PLANT, 'w') as handle:
        handle.write('\n'.join(lines) + '\n')


def table(header, rows):
    widths = [max(len(str(row[k])) for row in [header] + rows) for k in range(len(header))]
    rule = '  '.join('=' * width for width in widths)
    text = [rule, '  '.join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    text += ['  '.join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return '\n'.join(text + [rule])


def number(value, digits=2):
    return 'n/a' if value is None or not np.isfinite(value) else '%.*f' % (digits, value)


def write_doc(records, sweeps, boundaries, spreads, label):
    tt = records['tt']
    transistor = {int(code): values for code, values in tt.get('transistor', {}).items()}
    rows = []
    for code in CODES:
        settle, overshoot = tt['model'][str(code)]
        measured = transistor.get(code)
        rows.append([code, number(settle), number(overshoot, 3), number(sweeps['tt'][code], 1),
                     number(measured[0]) if measured else '', number(measured[1], 3) if measured else ''])
    corner_rows = []
    for code in CODES:
        corner_rows.append([code] + [number(records[corner]['model'][str(code)][0]) for corner in CORNERS])
    spread_rows = [[corner, ', '.join('%d: %.1f %%' % (code, share * 100) for code, share in spreads[corner].items())]
                   for corner in CORNERS]
    boundary_rows = [[corner, records[corner]['calibrated'],
                      'none up to %d' % EXTENDED_CODES[-1] if boundaries[corner] is None else boundaries[corner]]
                     for corner in CORNERS]
    parameter_rows = parameters(records)
    text = """\
Model records
=============

These records come from the Python model (model/celer.py), with its
parameters taken from the model bench's block runs (make records,
%s).
The transistor columns come from the same runs, on the extracted core.
They are generated by python3 -m model.records and must not be edited.

1. Code sweep at typical
------------------------

The table gives the settling time to 0.1 %% of the 1 V step, its
overshoot and the loop's phase margin at every code, from the model, and
from transistors at the compared codes.

%s

2. Ring boundary
----------------

The search flags an overshoot above 3 %%. Beyond code 15 the cell is
extended along the line through its top four codes, which places the
first flagged code as follows.

%s

3. Settling against code at every corner
----------------------------------------

The model's settling time (ns) at every code and corner is given below.

%s

4. Calibrated code over offsets
-------------------------------

The comparator's and the amplifier's offsets (sigma %.2f mV and %.2f mV)
move the settled outp against vthr, and so the flag level. Over %d
fixed-seed draws the calibrated code is spread as follows.

%s

The draws hold the comparator alone and the amplifier's differential
offset. They leave out the output common-mode offset and the
comparators' threshold as wired in celer_top, and they place vthr %.0f mV
above the settled outp rather than at the thr_margin read at the
strobes, so they do not give the share of chips that calibrate below
code 14.

5. Parameters
-------------

The model's parameters, as taken from the block runs at each corner, are
listed below (per side of the differential half circuit).

%s
""" % (label,
       table(['code', 'settle model (ns)', 'overshoot model (%)', 'phase margin model (deg)',
              'settle transistors (ns)', 'overshoot transistors (%)'], rows),
       table(['corner', 'calibrated code (model)', 'first flagged code'], boundary_rows),
       table(['code'] + ['%s (ns)' % corner for corner in CORNERS], corner_rows),
       OFFSET_SIGMA_MV['comparator'], OFFSET_SIGMA_MV['amplifier'], OFFSET_DRAWS,
       table(['corner', 'calibrated code: share of draws'], spread_rows),
       FLAG_PCT / 100 * STEP_PER_SIDE_MV,
       table(['parameter'] + list(CORNERS), parameter_rows))
    with open(DOC, 'w') as handle:
        handle.write(text)


def parameters(records):
    """Rows of the parameter table, one value for each corner."""
    def each(pick, digits=3):
        return [number(pick(records[corner]), digits) for corner in CORNERS]

    mhz = 1 / (2 * np.pi * 1e6)
    return [
        ['OTA transconductance per volt of vid (mS)'] + each(lambda r: -r['ota']['gm0'] * 1e3),
        ['fold pole (MHz)'] + each(lambda r: r['ota']['p2'] * mhz, 0),
        ['booster doublet zero / pole (MHz)'] + [
            '%s / %s' % (number(records[c]['ota']['wz'] * mhz, 0), number(records[c]['ota']['wp'] * mhz, 0))
            for c in CORNERS],
        ['slew current (uA)'] + each(lambda r: r['ota']['islew'] * 1e6, 0),
        ['tanh knee exponent'] + each(lambda r: r['ota']['knee'], 2),
        ['boosted output conductance (uS)'] + each(lambda r: r['ota']['go_dc'] * 1e6, 2),
        ['OTA input capacitance (fF)'] + each(lambda r: r['ota']['ci'] * 1e15, 0),
        ['input switch resistance (Ohm)'] + each(lambda r: r['rswitch'], 0),
        ['Cin = Cf (pF)'] + each(lambda r: r['mims']['22.2x22.2'] * 1e12, 3),
        ['cell, code 15: cn (fF)'] + each(lambda r: r['cells']['15']['cn'] * 1e15, 0),
        ['cell, code 15: tau (ns)'] + each(lambda r: r['cells']['15']['tau'] * 1e9, 3),
        ['cell theory, worst error (% of code 15)'] + each(lambda r: max(r['cell_error_pct']), 2),
        ['calibrated code'] + [str(records[c]['calibrated']) for c in CORNERS],
        ['settling at the calibrated code (ns)'] + each(lambda r: r['model'][str(r['calibrated'])][0], 2),
    ]


def plot(records, loops, label):
    import matplotlib
    matplotlib.use('Agg')
    import matplotlib.pyplot as plt

    figure, (settle_axis, overshoot_axis) = plt.subplots(2, 1, figsize=(6.4, 5.4), dpi=100, sharex=True)
    for corner in CORNERS:
        values = np.array([records[corner]['model'][str(code)] for code in CODES])
        settle_axis.plot(list(CODES), values[:, 0], marker='.', label='model, %s' % corner)
        overshoot_axis.plot(list(CODES), values[:, 1], marker='.', label='model, %s' % corner)
    transistor = records['tt'].get('transistor', {})
    if transistor:
        codes = sorted(int(code) for code in transistor)
        settle_axis.plot(codes, [transistor[str(code)][0] for code in codes], 'k^', label='transistors, tt')
        overshoot_axis.plot(codes, [transistor[str(code)][1] for code in codes], 'k^', label='transistors, tt')
    overshoot_axis.axhline(FLAG_PCT, color='grey', linewidth=0.6)
    settle_axis.set_ylabel('settling to 0.1 % (ns)')
    overshoot_axis.set_ylabel('overshoot (%)')
    overshoot_axis.set_xlabel('code')
    overshoot_axis.set_yscale('symlog', linthresh=0.01)
    settle_axis.set_title('settling and overshoot against code (%s)' % label, fontsize=9)
    settle_axis.legend(fontsize=7)
    for axis in (settle_axis, overshoot_axis):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(SWEEP_PLOT)

    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    admittance = records['tt']['admittance']
    f = np.array(admittance['f'])
    band = (f >= 1e6) & (f <= 200e6)
    for code in sorted(int(key) for key in admittance if key != 'f'):
        real, imag, theory_real, theory_imag = (np.array(values) for values in admittance[str(code)])
        w = 2 * np.pi * f
        line, = axis.semilogx(f[band], imag[band] / w[band] * 1e15, label='code %d, .ac' % code)
        axis.semilogx(f[band], theory_imag[band] / w[band] * 1e15, '--', color=line.get_color(),
                      label='code %d, theory' % code)
    axis.set_xlabel('frequency (Hz)')
    axis.set_ylabel('Im(Y) / 2 pi f per side (fF)')
    axis.set_title('cell admittance, extracted core and load against its theory (%s)' % label, fontsize=9)
    axis.legend(fontsize=7, ncol=2)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(CELL_PLOT)

    code = records['tt']['calibrated']
    f, measured = transistor_loop_gain(code)
    modelled = loops['tt'][code].loop_gain(f)
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=100, sharex=True)
    for values, style, name in ((measured, '-', 'transistors, loop bench'), (modelled, '--', 'model')):
        gain_axis.semilogx(f, 20 * np.log10(np.abs(values)), style, label=name)
        phase_axis.semilogx(f, np.degrees(np.unwrap(np.angle(values))), style, label=name)
    gain_axis.axhline(0, color='grey', linewidth=0.6)
    phase_axis.axhline(-180, color='grey', linewidth=0.6)
    gain_axis.set_ylabel('loop gain (dB)')
    phase_axis.set_ylabel('phase (deg)')
    phase_axis.set_xlabel('frequency (Hz)')
    gain_axis.set_title('loop gain at the calibrated code %d, tt (%s)' % (code, label), fontsize=9)
    gain_axis.legend(fontsize=7)
    for axis in (gain_axis, phase_axis):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(LOOP_PLOT)


def write(label):
    records = {corner: load(corner) for corner in CORNERS}
    loops = {corner: loops_of(records[corner]) for corner in CORNERS}
    sweeps = {'tt': phase_margins(loops['tt'])}
    boundaries = {corner: ring_boundary(loops[corner]) for corner in CORNERS}
    spreads = {corner: offset_spread([records[corner]['model'][str(code)][1] for code in CODES])
               for corner in CORNERS}
    write_plant(records)
    write_doc(records, sweeps, boundaries, spreads, label)
    plot(records, loops, label)
    for path in (PLANT, DOC, SWEEP_PLOT, CELL_PLOT, LOOP_PLOT):
        print('wrote %s' % path)


def main(argv):
    if len(argv) < 2 or argv[1] not in ('run', 'write'):
        raise SystemExit('usage: python3 -m model.records run | write LABEL')
    if argv[1] == 'run':
        run()
    else:
        write(' '.join(argv[2:]) or 'model bench runs')


if __name__ == '__main__':
    main(sys.argv)
