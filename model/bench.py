# ----------------------------------------------------------------------
# bench.py  block runs, model parameters and transistor steps
# ----------------------------------------------------------------------
import json
import os
import re
import sys

import numpy as np
from scipy.optimize import least_squares, minimize_scalar

from meas import figures, waves
from meas.figures import show
from meas.loop import BenchError, fill_deck, include_lines, run_deck
from model.budget import budget, budget_lines, is_plate
from model.celer import Cell, Loop, Ota, cell_theory, search

# transistor steps at typical, at these codes and the calibrated one
COMPARED_CORNER = 'tt'
ZERO_CODE, MIDDLE_CODE = 0, 7
PLOTTED_CODES = (0, 7, 15)
NOISE_STOP = 100e6

# step cycle of benches/model_step.sp
RESET_OPEN = 600e-9
S1_STEP = 600.5e-9
S2_STEP = 625.5e-9
RAMP = 0.2e-9
S2_STOP = 625e-9 + 7 * 6.25e-9
STEP_END = 670e-9

# gate coupling read where the gate node is still capacitive
COUPLING_FREQUENCY = 1e6

# the cell's confirmation band, and the fits' bands
CELL_BAND = (1e6, 200e6)
FIT_BAND = (1e6, 1e9)

# nodes that are AC ground for the cell; the cell is driven differentially
CELL_GROUNDED = {'0', 'vss', 'vdd', 'vgb', 'tailbias', 'tailcas', 'pbias', 'pcas', 'rfr', 'rfrb',
                 'b0', 'b1', 'b2', 'b3'}
CELL_DRIVEN = {'outp': 0.5, 'outn': -0.5}
CELL_PORTS = {'ncap_core': ['outp', 'outn', 'vgb', 'rfr', 'rfrb', 'b0', 'b1', 'b2', 'b3', 'tailbias', 'tailcas',
                            'vss'],
              'ncap_load': ['outp', 'outn', 'pbias', 'pcas', 'vdd']}
CELL_INSTANCES = {'ncap_core': 'xcell', 'ncap_load': 'xload'}
DEVICE_PARAMETERS = ['gm', 'gmbs', 'gds', 'cgs', 'cgd', 'cgb', 'cgso', 'cgdo', 'cgbo', 'capbd', 'capbs']
OP_CASES = {False: 'xoff', True: 'xon'}


# ---------------------------------------------------------------- decks
def settings():
    names = ['SIGNOFF_HEADER', 'SIGNOFF_NETLIST', 'SIGNOFF_DIR', 'SIGNOFF_VDD']
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError('%s not set' % ', '.join(missing))
    return {'header': os.environ['SIGNOFF_HEADER'], 'netlist': os.environ['SIGNOFF_NETLIST'],
            'folder': os.environ['SIGNOFF_DIR'], 'vdd': float(os.environ['SIGNOFF_VDD']),
            'root': os.path.abspath(os.getcwd())}


def includes(env, *files):
    return include_lines([env['header'], *files])


def lines(*rows):
    return ''.join(row + '\n' for row in rows)


def code_params(code):
    return ' '.join('c%d=%d' % (bit, (code >> bit) & 1) for bit in range(4))


# ---------------------------------------------------------------- netlists
def subckt_lines(text, name):
    """Lines of one .subckt, continuation lines joined."""
    joined = re.sub(r'\n\+', ' ', text)
    match = re.search(r'^\.subckt\s+%s\s.*?^\.ends' % re.escape(name), joined, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise BenchError('no .subckt %s' % name)
    return match.group(0).splitlines()


def schematic_devices(text, cell):
    """(name, drain, gate, source, bulk, model) of each MOSFET of a schematic subckt."""
    devices = []
    for line in subckt_lines(text, cell):
        fields = line.split()
        if fields and fields[0].upper().startswith('XM') and 'fet' in line:
            devices.append((fields[0].lower(), *[node.lower() for node in fields[1:5]], fields[5].lower()))
    if not devices:
        raise BenchError('%s has no transistors' % cell)
    return devices


def mim_caps(text, cell, values):
    """(plus, minus, farads) of each MIM capacitor, valued from the measured sizes."""
    caps = []
    for line in subckt_lines(text, cell):
        fields = line.split()
        if fields and fields[0].upper().startswith('XC') and 'cap_mim' in line:
            size = re.search(r'W=([\d.]+)\s+L=([\d.]+)', line, re.IGNORECASE)
            key = (float(size.group(1)), float(size.group(2)))
            if key not in values:
                raise BenchError('no measured value for a %g x %g MIM capacitor' % key)
            caps.append((fields[1].lower(), fields[2].lower(), values[key]))
    return caps


def wiring_caps(text, cell):
    """Extracted capacitors of a cell, (a, b, farads); none in a schematic."""
    caps = []
    for line in subckt_lines(text, cell):
        fields = line.split()
        if fields and re.fullmatch(r'[cC]\w*', fields[0]) and len(fields) >= 4:
            caps.append((fields[1].lower(), fields[2].lower(), parse_value(fields[3])))
    return caps


SUFFIX = {'f': 1e-15, 'p': 1e-12, 'n': 1e-9, 'u': 1e-6, 'm': 1e-3, 'k': 1e3, 'meg': 1e6}


def parse_value(text):
    match = re.fullmatch(r'([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?', text.strip(), re.IGNORECASE)
    if not match:
        raise BenchError('cannot read the value %s' % text)
    return float(match.group(1)) * SUFFIX.get((match.group(2) or '').lower(), 1.0)


def netlist_caps(path, names):
    """Values of named capacitors of a hand-written netlist, such as the wire loads."""
    with open(path) as handle:
        text = handle.read()
    values = {}
    for name in names:
        match = re.search(r'^%s\s+\S+\s+\S+\s+(\S+)' % name, text, re.IGNORECASE | re.MULTILINE)
        if not match:
            raise BenchError('%s has no %s' % (path, name))
        values[name] = parse_value(match.group(1))
    return values


# ---------------------------------------------------------------- OTA
def ota_block(env):
    folder = env['folder']
    log = run_deck(folder, 'model_ota', fill_deck(env['root'], 'model_ota.sp',
                                                   {'includes': includes(env, env['netlist'])}))
    resistances = []
    for name in ('rswitch_low', 'rswitch_high'):
        match = re.search(r'^%s = ([-+\d.eE]+)' % name, log, re.MULTILINE)
        if not match:
            raise BenchError('model_ota printed no %s' % name)
        resistances.append(float(match.group(1)))
    # in S2 one side's switch sits at refl and the other's at refh
    rswitch = float(np.mean(resistances))

    f, gop, gon, gip_i, gip, gin, yop_i, yon_i, yop, yon, cap_i, unit_i, coupling_i = waves.read_complex(
        os.path.join(folder, 'ota_ac.txt'),
        ['i(vgop)', 'i(vgon)', 'i(vgip)', 'v(gip)', 'v(gin)', 'i(vyop)', 'i(vyon)', 'v(yop)', 'v(yon)',
         'i(vcap)', 'i(vunit)', 'i(vcoupling)'])
    gm = 0.5 * (gop - gon) / (gip - gin)
    yo = -0.5 * (yop_i / yop + yon_i / yon)
    yi = -gip_i / gip
    w = 2 * np.pi * f
    low = (f >= 1e6) & (f <= 10e6)
    sizes = {(22.2, 22.2): -cap_i, (4.85, 4.85): -unit_i, (13.1, 13.1): -coupling_i}
    mims = {key: float(np.mean(np.imag(value[low]) / w[low])) for key, value in sizes.items()}

    vid, iop, ion = waves.read(os.path.join(folder, 'ota_dc.txt'), ['v-sweep', 'i(vsop)', 'i(vson)'])
    differential = 0.5 * (iop - ion)
    islew = 0.5 * (abs(differential[0]) + abs(differential[-1]))

    nf, density = waves.read(os.path.join(folder, 'ota_noise.txt'), ['frequency', 'inoise_spectrum'])
    ota = fit_ota(f, gm, yo, yi, islew, (nf, density ** 2))
    ota.knee = fit_knee(ota, vid, differential)
    return ota, mims, rswitch, {'f': f, 'gm': gm, 'yo': yo}


def fit_ota(f, gm, yo, yi, islew, noise):
    band = (f >= 10e3) & (f <= FIT_BAND[1])
    s = 2j * np.pi * f[band]
    gm0 = float(np.real(gm[0]))

    def gm_residual(logs):
        p2, wz, wp = 10 ** logs
        error = (gm0 / (1 + s / p2) * (1 + s / wz) / (1 + s / wp) - gm[band]) / gm0
        return np.concatenate([np.real(error), np.imag(error)])

    fitted = least_squares(gm_residual, [9.7, 8.9, 8.8], bounds=([8, 6, 6], [11.5, 11, 11]))
    if not fitted.success:
        raise BenchError('the OTA transconductance fit failed: %s' % fitted.message)
    p2, wz, wp = 10 ** fitted.x

    def yo_solve(log_wb):
        lag = 1 / (1 + s / 10 ** log_wb)
        basis = np.stack([1 - lag, lag, s], axis=1)
        weight = 1 / np.abs(yo[band])
        stacked = np.concatenate([np.real(basis * weight[:, None]), np.imag(basis * weight[:, None])])
        target = np.concatenate([np.real(yo[band] * weight), np.imag(yo[band] * weight)])
        coefficients, *_ = np.linalg.lstsq(stacked, target, rcond=None)
        return coefficients, np.sum((stacked @ coefficients - target) ** 2)

    wb = 10 ** minimize_scalar(lambda x: yo_solve(x)[1], bounds=(4, 10), method='bounded').x
    (go_hi, go_dc, co), _ = yo_solve(np.log10(wb))
    w = 2 * np.pi * f
    low = (f >= 1e6) & (f <= 10e6)
    ci = float(np.mean(np.imag(yi[low]) / w[low]))
    return Ota(gm0=gm0, p2=float(p2), wz=float(wz), wp=float(wp), go_dc=float(go_dc), go_hi=float(go_hi), wb=float(wb), co=float(co),
               ci=ci, islew=float(islew), noise=noise)


def fit_knee(ota, vid, current):
    """Knee exponent of the pair's transfer, fitted to the DC sweep."""
    def error(knee):
        ota.knee = knee
        return np.sum((ota.current(vid) - current) ** 2)

    return float(minimize_scalar(error, bounds=(0.5, 4), method='bounded').x)


# ---------------------------------------------------------------- cell
def cell_block(env, coupling=None):
    """Per-side admittance and gate coupling at every code.

    With no coupling the outputs sit at 1.0 V, as refreshed in S0. With
    the coupling ratio, at the S2 final state of a +0.5 V step.
    """
    folder = env['folder']
    state = '' if coupling is None else ' vp=1.25 vn=0.75 gp=%.6g gn=%.6g' % (-0.25 * coupling, 0.25 * coupling)
    name = 'model_cell' if coupling is None else 'model_cell_final'
    codes = lines(*['Xc%d vdd vgb tailbias tailcas pbias pcas high cellcase %s%s' % (code, code_params(code), state)
                    for code in range(16)])
    names = []
    for code in range(16):
        names += ['i(v.xc%d.vsp)' % code, 'i(v.xc%d.vsn)' % code, 'v(xc%d.xcell.gp)' % code]
    writes = lines('wrdata %s.txt %s' % (name, ' '.join(names)))
    run_deck(folder, name, fill_deck(env['root'], 'model_cell.sp',
                                     {'includes': includes(env, env['netlist']), 'codes': codes, 'writes': writes}))
    f, *columns = waves.read_complex(os.path.join(folder, name + '.txt'), names)
    admittance, ratio = {}, {}
    for code in range(16):
        ip, in_, gp = columns[3 * code:3 * code + 3]
        admittance[code] = 0.5 * (ip / 0.5 - in_ / 0.5)
        ratio[code] = gp / -0.5
    return f, admittance, ratio


def fit_cell(f, y):
    band = (f >= FIT_BAND[0]) & (f <= FIT_BAND[1])
    s = 2j * np.pi * f[band]
    weight = 1 / np.abs(y[band])

    def solve(log_tau):
        basis = np.stack([np.ones_like(s), s, -s / (1 + s * 10 ** log_tau)], axis=1) * weight[:, None]
        stacked = np.concatenate([np.real(basis), np.imag(basis)])
        target = np.concatenate([np.real(y[band] * weight), np.imag(y[band] * weight)])
        coefficients, *_ = np.linalg.lstsq(stacked, target, rcond=None)
        return coefficients, np.sum((stacked @ coefficients - target) ** 2)

    log_tau = minimize_scalar(lambda x: solve(x)[1], bounds=(-12, -7), method='bounded').x
    (g0, c0, cn), _ = solve(log_tau)
    return Cell(g0=float(g0), c0=float(c0), cn=float(cn), tau=float(10 ** log_tau))


def cell_devices(env, root):
    """Every transistor of the cell and its load, with its parameters off and on."""
    folder = env['folder']
    schematics = {cell: read_text(os.path.join(root, 'build', 'netlist', cell + '.spice')) for cell in CELL_PORTS}
    devices = {cell: schematic_devices(text, cell) for cell, text in schematics.items()}
    prints = []
    for case in OP_CASES.values():
        for cell, listed in devices.items():
            for name, *_, model in listed:
                for parameter in DEVICE_PARAMETERS:
                    prints.append('print @m.%s.%s.%s.m%s[%s]' % (case, CELL_INSTANCES[cell], name, model, parameter))
    files = [os.path.join(root, 'build', 'netlist', cell + '.spice') for cell in CELL_PORTS]
    files.append(os.path.join(root, 'build', 'netlist', 'bias_gen.spice'))
    log = run_deck(folder, 'model_cellop', fill_deck(env['root'], 'model_cellop.sp',
                                                     {'includes': includes(env, *files), 'show': lines(*prints)}))
    values = {}
    for match in re.finditer(r'^@m\.(\w+)\.(\w+)\.(\w+)\.\S+\[(\w+)\]\s*=\s*([-+\d.eE]+)', log, re.MULTILINE):
        values[match.groups()[:4]] = float(match.group(5))
    expected = len(prints)
    if len(values) != expected:
        raise BenchError('model_cellop printed %d of %d device parameters' % (len(values), expected))

    def parameters(case, cell, name):
        get = {key: values[(case, CELL_INSTANCES[cell], name, key)] for key in DEVICE_PARAMETERS}
        return {'gm': get['gm'], 'gmbs': get['gmbs'], 'gds': get['gds'],
                'cgs': -get['cgs'] + get['cgso'], 'cgd': -get['cgd'] + get['cgdo'],
                'cgb': -get['cgb'] + get['cgbo'], 'cdb': get['capbd'], 'csb': get['capbs']}

    table = {}
    for on, case in OP_CASES.items():
        for cell, listed in devices.items():
            for name, drain, gate, source, bulk, _ in listed:
                # the core's own nets keep their names, as in its extraction
                ports = CELL_PORTS[cell]
                local = [node if node in ports or cell == 'ncap_core' else '%s.%s' % (cell, node)
                         for node in (drain, gate, source, bulk)]
                table[(on, cell, name)] = (local, parameters(case, cell, name))
    return devices, table, schematics


def theory_devices(devices, table, code):
    """Device list of the cell at one code: an array switch is on where its bit is set."""
    out = []
    for cell, listed in devices.items():
        for name, drain, gate, *_ in listed:
            on = gate in ('b0', 'b1', 'b2', 'b3') and (code >> int(gate[1])) & 1 == 1
            local, parameters = table[(on, cell, name)]
            out.append((*local, parameters))
    return out


def cell_losses(devices, table, caps):
    """Budget of the step per code at codes 0 and 15, from the theory."""
    units = [(a, b, farads) for a, b, farads in caps if is_plate(a) and is_plate(b) and farads > 10e-15]
    if not units:
        raise BenchError('the cell has no array units')
    listed = {code: theory_devices(devices, table, code) for code in (0, 15)}
    return budget(listed, caps, {(a, b) for a, b, _ in units}, units[0][2], CELL_DRIVEN, CELL_GROUNDED)


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as err:
        raise BenchError('cannot read %s: %s' % (path, err))


def admittance_error(f, theory, measured, full_scale):
    """Worst |theory - measured| over the confirmation band, in percent of full_scale.

    full_scale is the measured admittance at the top code, so the error
    reads as a share of the array's range at every frequency.
    """
    band = (f >= CELL_BAND[0]) & (f <= CELL_BAND[1])
    if not band.any():
        raise BenchError('no frequency in the confirmation band')
    return float(np.max(np.abs(theory[band] - measured[band]) / np.abs(full_scale[band])) * 100)


# ---------------------------------------------------------------- steps
def step_input(times):
    """Half-circuit input of the bench's signal cycle: +0.25 V in S1, -0.25 V in S2."""
    vi = np.zeros_like(times)
    vi += 0.25 * np.clip((times - S1_STEP) / RAMP, 0, 1)
    vi -= 0.5 * np.clip((times - S2_STEP) / RAMP, 0, 1)
    return vi


def agreement(model, transistors):
    """Worst settling error of the model against the transistors over the codes, in percent."""
    errors = [abs(model[code] - transistors[code]) / transistors[code] * 100 for code in transistors]
    return float(max(errors)) if all(np.isfinite(errors)) else float('nan')


def model_figures(loop):
    return step_figures(*model_step(loop))


def step_figures(t, vd):
    """Settling and overshoot of a step; settling is nan where the window ends first."""
    initial = figures.mean_over(t, vd, S2_STEP - 2.5e-9, S2_STEP - 0.5e-9)
    try:
        settle = figures.settle_time(t, vd, S2_STEP, S2_STOP, initial)
    except figures.FigureError:
        settle = float('nan')
    return settle, figures.overshoot_pct(t, vd, S2_STEP, S2_STOP, initial)


def model_step(loop):
    times = np.linspace(RESET_OPEN, STEP_END, 4001)
    t, vd = loop.step(times, step_input(times), STEP_END)
    return t, vd


def transistor_steps(env, codes):
    folder = env['folder']
    cases = lines(*['Xs%d vinps vinns rsts vdd stepcase %s' % (code, code_params(code)) for code in codes])
    vectors = ' '.join('v(xs%d.outp) v(xs%d.outn)' % (code, code) for code in codes)
    run = lines('save ' + vectors, 'tran 20p %gn' % (STEP_END * 1e9), 'wrdata step.txt ' + vectors)
    root = env['root']
    run_deck(folder, 'model_step', fill_deck(root, 'model_step.sp',
                                        {'includes': includes(env, env['netlist'],
                                                              os.path.join(root, 'spice', 'celer_amp.spice')),
                                         'codes': cases, 'run': run}))
    names = ['time']
    for code in codes:
        names += ['v(xs%d.outp)' % code, 'v(xs%d.outn)' % code]
    t, *columns = waves.read(os.path.join(folder, 'step.txt'), names)
    return {code: (t, columns[2 * k] - columns[2 * k + 1]) for k, code in enumerate(codes)}


# ---------------------------------------------------------------- main
def build_loop(ota, mims, rswitch, cells, root):
    wires = netlist_caps(os.path.join(root, 'spice', 'celer_amp.spice'), ['Cwsp', 'Cwop'])
    cf = mims[(22.2, 22.2)]
    return {code: Loop(ota=ota, cin=cf, cf=cf, cs=wires['Cwsp'], rin=50 + rswitch,
                       cl=5e-12 + wires['Cwop'], cell=cells[code]) for code in cells}


def main():
    try:
        env = settings()
        root = env['root']
        ota, mims, rswitch, _ = ota_block(env)
        show('fold_pole_mhz', ota.p2 / (2 * np.pi) / 1e6)
        show('doublet_mhz', ota.wp / (2 * np.pi) / 1e6)
        show('gm_ms', -2 * ota.gm0 * 1e3)
        show('slew_ua', ota.islew * 1e6)
        f, admittance, coupling = cell_block(env)
        ratio = float(np.real(np.mean([coupling[code][np.argmin(abs(f - COUPLING_FREQUENCY))] for code in range(16)])))
        _, final, _ = cell_block(env, ratio)
        devices, table, schematics = cell_devices(env, root)

        # cell against its theory
        netlist = read_text(env['netlist'])
        caps = mim_caps(schematics['ncap_core'], 'ncap_core', mims) + wiring_caps(netlist, 'ncap_core')
        theory = {code: cell_theory(f, theory_devices(devices, table, code), caps, CELL_DRIVEN, CELL_GROUNDED)
                  for code in range(16)}
        errors = [admittance_error(f, theory[code], admittance[code], admittance[15]) for code in range(16)]
        losses = cell_losses(devices, table, caps)

        # loop at every code, and the search; the last 0.1 % settles at the S2 final state
        cells = {code: fit_cell(f, final[code]) for code in range(16)}
        loops = build_loop(ota, mims, rswitch, cells, root)
        modelled = {code: model_figures(loops[code]) for code in range(16)}
        calibrated = search(lambda code: modelled[code][1])
        grid = np.logspace(0, 9, 901)
        pm, crossover = figures.phase_margin(grid, loops[calibrated].loop_gain(grid))
        noise_band = grid <= NOISE_STOP
        noise = np.sqrt(np.trapezoid(loops[calibrated].noise_density(grid[noise_band]), grid[noise_band]))
    except (BenchError, waves.WaveError, figures.FigureError, RuntimeError, np.linalg.LinAlgError) as err:
        raise SystemExit('model: %s' % err)

    for line in budget_lines(*losses):
        print(line, file=sys.stderr)
    show('step_theory_ff', losses[0] * 1e15)
    show('doublet_ratio', ota.wp / (2 * np.pi) / crossover)
    show('coupling', ratio)
    show('cell_error_pct', max(errors))
    show('cal_code', calibrated)
    if np.isfinite(modelled[calibrated][0]):
        show('settle_model_ns', modelled[calibrated][0] * 1e9)
    show('pm_cal_deg', pm)
    show('ugf_mhz', crossover / 1e6)
    show('noise_uvrms', noise * 1e6)

    record = {'corner': os.environ.get('SIGNOFF_CORNER', ''),
              'ota': {key: value for key, value in vars(ota).items() if key != 'noise'},
              'noise': [list(map(float, ota.noise[0])), list(map(float, ota.noise[1]))],
              'cells': {code: vars(cell) for code, cell in cells.items()},
              'mims': {'%gx%g' % key: value for key, value in mims.items()}, 'rswitch': rswitch,
              'cs': loops[0].cs, 'cl': loops[0].cl, 'calibrated': calibrated, 'cell_error_pct': errors,
              'model': {code: [value * 1e9 if k == 0 else value for k, value in enumerate(modelled[code])]
                        for code in range(16)},
              'admittance': {'f': list(map(float, f)),
                             **{str(code): [list(map(float, np.real(admittance[code]))),
                                            list(map(float, np.imag(admittance[code]))),
                                            list(map(float, np.real(theory[code]))),
                                            list(map(float, np.imag(theory[code])))]
                                for code in PLOTTED_CODES}}}

    # the transistor steps are compared at typical alone
    if os.environ.get('SIGNOFF_CORNER') == COMPARED_CORNER:
        codes = sorted({ZERO_CODE, MIDDLE_CODE, calibrated})
        try:
            measured = transistor_steps(env, codes)
        except (BenchError, waves.WaveError) as err:
            raise SystemExit('model: transistor steps: %s' % err)
        compared = {code: step_figures(*measured[code]) for code in codes}
        for code in codes:
            if np.isfinite(compared[code][0]):
                show('settle_tr_c%d_ns' % code, compared[code][0] * 1e9)
            if np.isfinite(modelled[code][0]):
                show('settle_model_c%d_ns' % code, modelled[code][0] * 1e9)
        error = agreement({code: modelled[code][0] for code in codes}, {code: compared[code][0] for code in codes})
        # a step that never settles leaves the agreement unmeasured
        if np.isfinite(error):
            show('settle_error_pct', error)
        else:
            print('model: a step at a compared code does not settle within S2', file=sys.stderr)
        record['transistor'] = {code: [compared[code][0] * 1e9, compared[code][1]] for code in codes}

    with open(os.path.join(env['folder'], 'model_record.json'), 'w') as handle:
        json.dump(record, handle, indent=1)


if __name__ == '__main__':
    main()
