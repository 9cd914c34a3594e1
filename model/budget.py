# ----------------------------------------------------------------------
# budget.py  losses of the cell's step per code
# ----------------------------------------------------------------------
import numpy as np

from model.celer import cell_theory

STEP_FREQUENCY = 50e6
LOW_CODE, HIGH_CODE = 0, 15

GATES = {'gp', 'gn'}
SOURCES = {'sp', 'sn'}
COUPLING = {frozenset(('gp', 'outn')), frozenset(('gn', 'outp'))}
PLATE_PREFIXES = ('xp', 'xn')

# removed one after the other, each on top of the ones before
LOSSES = ['gate', 'body', 'conductance', 'sources', 'pole', 'plates']
LABELS = {'gate':        'gate load (coupling ratio)',
          'body':        'body effect of the pair',
          'conductance': 'pair and tail output conductance',
          'sources':     'source-node capacitance',
          'pole':        'finite gm (cell pole at 50 MHz)',
          'plates':      'switches and plate parasitics'}

CAPACITANCES = ('cgs', 'cgd', 'cgb', 'cdb', 'csb')
TERMINALS = {'cgs': ('gate', 'source'), 'cgd': ('gate', 'drain'), 'cgb': ('gate', 'bulk'),
             'cdb': ('drain', 'bulk'), 'csb': ('source', 'bulk')}


def is_plate(node):
    return node.startswith(PLATE_PREFIXES) and node[2:].isdigit()


def touches(nodes, group):
    return any(node in group or (group == 'plates' and is_plate(node)) for node in nodes)


def capacitance(f, devices, caps, driven, grounded):
    y = cell_theory(np.array([f]), devices, caps, driven, grounded)[0]
    return float(np.imag(y) / (2 * np.pi * f))


def step(devices, caps, driven, grounded, f=STEP_FREQUENCY, codes=(LOW_CODE, HIGH_CODE)):
    """Per-side capacitance per code step from the two codes' device lists."""
    low, high = (capacitance(f, devices[code], caps, driven, grounded) for code in codes)
    return (high - low) / (codes[1] - codes[0])


def strip(devices, caps, loss, units):
    """Device lists and capacitors with one loss taken out.

    devices maps code to (drain, gate, source, bulk, parameters). units is
    the set of (a, b) node pairs of the array's own MIM units.
    """
    def node_of(device, terminal):
        return device[('drain', 'gate', 'source', 'bulk').index(terminal)]

    def in_group(node):
        if loss == 'gate':
            return node in GATES
        if loss in ('sources', 'conductance'):
            return node in SOURCES
        if loss == 'plates':
            return is_plate(node)
        return False

    out = {}
    for code, listed in devices.items():
        changed = []
        for device in listed:
            drain, gate, source, bulk, p = device
            p = dict(p)
            pair = gate in GATES
            if loss == 'body' and pair:
                p['gmbs'] = 0.0
            elif loss == 'pole' and pair:
                p['gm'] *= 1e4
                p['gmbs'] *= 1e4
            elif loss == 'conductance' and (drain in SOURCES or source in SOURCES or drain in ('tp', 'tn')):
                if not is_plate(source):
                    p['gds'] = 0.0
            elif loss == 'plates' and (is_plate(source) or is_plate(drain)) and p['gds'] > 1e-6:
                p['gds'] *= 1e6
            if loss in ('gate', 'sources', 'plates'):
                for name in CAPACITANCES:
                    ends = [node_of(device, terminal) for terminal in TERMINALS[name]]
                    if any(in_group(node) for node in ends):
                        p[name] = 0.0
            changed.append((drain, gate, source, bulk, p))
        out[code] = changed

    kept = []
    for a, b, farads in caps:
        ends = (a, b)
        if loss == 'gate' and any(node in GATES for node in ends) and frozenset(ends) not in COUPLING:
            continue
        if loss == 'sources' and any(node in SOURCES for node in ends):
            continue
        if loss == 'plates' and any(is_plate(node) for node in ends) and (a, b) not in units:
            continue
        kept.append((a, b, farads))
    return out, kept


def budget(devices, caps, units, unit_farads, driven, grounded):
    """Step per code with each loss removed in turn.

    Returns (full step, [(loss, step after removing it)], ideal -2 Cx).
    """
    full = step(devices, caps, driven, grounded)
    rows = []
    for loss in LOSSES:
        devices, caps = strip(devices, caps, loss, units)
        rows.append((loss, step(devices, caps, driven, grounded)))
    return full, rows, -2 * unit_farads


def budget_lines(full, rows, ideal):
    lines = ['budget: step per code %.1f fF, ideal %.1f fF' % (full * 1e15, ideal * 1e15)]
    before = full
    for loss, value in rows:
        lines.append('budget: %-36s takes %6.1f fF (step %.1f fF once removed)'
                     % (LABELS[loss], (before - value) * 1e15, value * 1e15))
        before = value
    lines.append('budget: %-36s %6.1f fF' % ('left against -2 Cx', (before - ideal) * 1e15))
    return lines
