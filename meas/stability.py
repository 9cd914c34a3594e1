# ----------------------------------------------------------------------
# stability.py  common-mode and booster loop margins
# ----------------------------------------------------------------------
import os
import sys

import numpy as np

from meas import figures, loop, waves
from meas.loop import BenchError

CODE = 14
CENTRE = 1.0
# outp less its summing node in each held state; None keeps reset closed
STATES = [('reset', None), ('mid', 0.0), ('high', 0.25), ('low', -0.25)]
# the held outputs must sit this close to their targets
DC_TOLERANCE = 0.02

SIDES = ['p', 'n']
BENCHES = ['cmfb', 'boost']
# Tian probes of each bench by the file stem of their runs, each probe as
# its name and loaded node
PROBES = {'cmfb': {'cmfb': [('pc_' + state, 'cmcota_' + state) for state, _ in STATES]},
          'boost': {'boost_' + side: [('p%s_%s' % (side, state), 'casc%s_%s' % (side, state)) for state, _ in STATES]
                    for side in SIDES}}


# ---------------------------------------------------------------- netlist text
def join_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith('+') and lines:
            lines[-1] += ' ' + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def subckt_block(text, name):
    """Lines of one .subckt block, continuations joined."""
    block = []
    for line in join_lines(text):
        words = line.split()
        if not block:
            if len(words) > 1 and words[0].lower() == '.subckt' and words[1].lower() == name.lower():
                block.append(line)
            continue
        block.append(line)
        if words and words[0].lower() == '.ends':
            return block
        if words and words[0].lower() == '.subckt':
            break
    raise BenchError('no complete .subckt %s in the netlist' % name)


def split_instance(line):
    """Name, nodes, model and parameters of an X line."""
    words = line.split()
    params = [w for w in words if '=' in w]
    head = [w for w in words if '=' not in w]
    if len(head) < 3:
        raise BenchError('instance line too short: %s' % line)
    return head[0], head[1:-1], head[-1], params


def join_instance(name, nodes, model, params):
    return ' '.join([name] + nodes + [model] + params)


def rename_subckt(block, name, ports):
    words = block[0].split()
    nodes = [w for w in words[2:] if '=' not in w]
    params = [w for w in words[2:] if '=' in w]
    clash = [port for port in ports if port.lower() in (node.lower() for node in nodes)]
    if clash:
        raise BenchError('port %s already on .subckt %s' % (', '.join(clash), words[1]))
    head = ' '.join([words[0], name] + nodes + ports + params)
    return [head] + block[1:-1] + ['.ends %s' % name]


def rewire(block, select, position, old, new):
    """Moves node position of every selected instance from old to new.

    select(nodes, model) picks the instances. The number moved is
    returned, and a selected instance with another node there fails.
    """
    lines, moved = [], 0
    for line in block:
        if not line[:1].lower() == 'x':
            lines.append(line)
            continue
        name, nodes, model, params = split_instance(line)
        if not select(nodes, model):
            lines.append(line)
            continue
        if len(nodes) <= position or nodes[position].lower() != old.lower():
            raise BenchError('%s has no %s at node %d' % (name, old, position + 1))
        nodes = nodes[:position] + [new] + nodes[position + 1:]
        lines.append(join_instance(name, nodes, model, params))
        moved += 1
    return lines, moved


def of_model(model):
    return lambda nodes, found: found.lower() == model


def only_instance(block, model):
    """Name, nodes, model and parameters of the one instance of model."""
    found = [split_instance(line) for line in block
             if line[:1].lower() == 'x' and split_instance(line)[2].lower() == model]
    if len(found) != 1:
        raise BenchError('%s holds %d instances of %s, expected one' % (block[0].split()[1], len(found), model))
    return found[0]


# ---------------------------------------------------------------- cuts
def cut_cmfb(amplifier):
    """celer_amp with the fc_ota cmc input on a port of its own.

    cmfb_amp keeps cmc, which joins the ports with cmcota behind it.
    """
    block = subckt_block(amplifier, 'celer_amp')
    only_instance(block, 'fc_ota')
    name, nodes, _, _ = only_instance(block, 'cmfb_amp')
    if len(nodes) < 4 or nodes[3].lower() != 'cmc':
        raise BenchError('%s does not drive cmc in celer_amp' % name)
    block, _ = rewire(block, of_model('fc_ota'), 4, 'cmc', 'cmcota')
    return '\n'.join(rename_subckt(block, 'celer_amp_cmfb', ['cmc', 'cmcota'])) + '\n'


def cascode_of(side):
    """Selects the PMOS cascodes of one side by their drain and gate."""
    def select(nodes, model):
        return 'pfet' in model.lower() and len(nodes) == 4 and \
            nodes[0].lower() == 'out' + side and nodes[1].lower() == 'gate' + side
    return select


def cut_ota(netlist):
    """fc_ota with each cascode gate split from its booster output.

    The cascodes of side s move to casc<s>, and gate<s> keeps the booster
    output and its capacitor. Both come out as ports.
    """
    block = subckt_block(netlist, 'fc_ota')
    ports = []
    for side in SIDES:
        block, moved = rewire(block, cascode_of(side), 1, 'gate' + side, 'casc' + side)
        if moved == 0:
            raise BenchError('no PMOS cascode on gate%s and out%s in fc_ota' % (side, side))
        ports += ['gate' + side, 'casc' + side]
    return '\n'.join(rename_subckt(block, 'fc_ota_boost', ports)) + '\n'


def cut_boost(amplifier):
    """celer_amp around fc_ota_boost, with the booster ports brought out."""
    block = subckt_block(amplifier, 'celer_amp')
    only_instance(block, 'fc_ota')
    ports = [name + side for side in SIDES for name in ('gate', 'casc')]
    used = set(word.lower() for line in block for word in line.split())
    if used.intersection(ports):
        raise BenchError('celer_amp already has a node named %s' % ', '.join(sorted(used.intersection(ports))))
    lines = []
    for line in block:
        if line[:1].lower() == 'x' and split_instance(line)[2].lower() == 'fc_ota':
            name, nodes, _, params = split_instance(line)
            line = join_instance(name, nodes + ports, 'fc_ota_boost', params)
        lines.append(line)
    return '\n'.join(rename_subckt(lines, 'celer_amp_boost', ports)) + '\n'


# ---------------------------------------------------------------- states
def state_levels(offset, vdd):
    """Switch enables and code of one state, in volts."""
    levels = dict(loop.held_levels(vdd))
    if offset is None:
        levels['rst'], levels['rstb'] = vdd, 0.0
    levels.update(loop.code_levels(CODE, vdd))
    return levels


def targets(offset):
    """outp and outn that a state must hold."""
    swing = 0.0 if offset is None else offset
    return CENTRE + swing, CENTRE - swing


def state_parts(state, offset, vdd):
    """Fill of one state: inputs, switch enables and code, and output holds.

    The inputs give the target outputs with gain -1. A state with reset
    open holds each output above its summing node by the offset.
    """
    s = '_' + state
    outp, outn = targets(offset)
    inputs = [('inp', 'vinps', 2 * CENTRE - outp), ('inn', 'vinns', 2 * CENTRE - outn)]
    parts = {'sources' + s: ''.join('V{0:<13} {1:<16} 0                {2:g}\n'.format(name + s, node + s, level)
                                    for name, node, level in inputs)
             + loop.source_lines(state_levels(offset, vdd).items(), s)}
    if offset is not None:
        parts['holds' + s] = ''.join('V{0:<13} {1:<16} {2:<16} {3:g}\n'.format(name + s, output + s, name + s, level)
                                     for name, output, level in (('hp', 'outp', offset), ('hn', 'outn', -offset)))
    return parts


# ---------------------------------------------------------------- decks
def deck(env, bench, cells, states=STATES):
    parts = {'includes': loop.include_lines([env['header'], env['netlist']] + cells)}
    for state, offset in states:
        parts.update(state_parts(state, offset, env['vdd']))
    return loop.fill_deck(env['root'], bench + '.sp', parts)


def output_names(states):
    return ['v(out%s_%s)' % (side, state) for state, _ in states for side in SIDES]


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, 'w') as handle:
        handle.write(text)
    return path


def netlist_text(env):
    try:
        with open(env['netlist']) as handle:
            return handle.read()
    except OSError as err:
        raise BenchError('cannot read %s: %s' % (env['netlist'], err))


# ---------------------------------------------------------------- figures
def check_outputs(values, states=STATES):
    """Raises unless every state holds its outputs."""
    for state, offset in states:
        for side, target in zip(SIDES, targets(offset)):
            value = values['v(out%s_%s)' % (side, state)]
            if not abs(value - target) <= DC_TOLERANCE:
                raise BenchError('out%s sits at %.4f V in state %s, not %.3f V' % (side, value, state, target))


def read_outputs(folder, states=STATES):
    names = output_names(states)
    columns = waves.read(os.path.join(folder, 'dc.txt'), names)
    return {name: float(column[0]) for name, column in zip(names, columns)}


def probe_margins(folder, stem, probes):
    """Phase margin and crossover of each probe in one group.

    probes holds the name and the loaded node of each probe.
    """
    names = [n for name, load in probes for n in ('i(v%s)' % name.lower(), 'v(%s)' % load)]
    f, *run_v = waves.read_complex(os.path.join(folder, stem + '_v.txt'), names)
    f_i, *run_i = waves.read_complex(os.path.join(folder, stem + '_i.txt'), names)
    if len(f) != len(f_i) or np.any(f != f_i):
        raise BenchError('probe runs of %s differ in frequency' % stem)
    margins = {}
    for k, (name, _) in enumerate(probes):
        gain = figures.tian_loop_gain(run_v[2 * k], run_v[2 * k + 1], run_i[2 * k], run_i[2 * k + 1])
        if not np.all(np.isfinite(gain)):
            raise BenchError('loop gain at probe %s is not finite' % name)
        try:
            margins[name] = figures.phase_margin(f, gain)
        except figures.FigureError as err:
            raise BenchError('probe %s: %s' % (name, err))
        # A loop that comes back above unity has a second crossover that
        # the margin at the first one does not judge.
        beyond = f > margins[name][1] * (1 + 1e-6)
        if np.any(np.abs(gain[beyond]) > 1):
            raise BenchError('loop gain at probe %s rises through one again above %.4g Hz'
                             % (name, margins[name][1]))
    return margins


def worst(margins):
    """Label, margin and crossover of the lowest margin.

    Equal margins go to the label that sorts first, so the pick does not
    depend on the order of the results.
    """
    if not margins:
        raise BenchError('no loop was measured')
    for label, (value, crossover) in margins.items():
        if not (np.isfinite(value) and np.isfinite(crossover) and crossover > 0):
            raise BenchError('margin at %s is not a number' % label)
    label = min(sorted(margins), key=lambda name: margins[name][0])
    return label, margins[label][0], margins[label][1]


# ---------------------------------------------------------------- benches
def cmfb_bench(env):
    cut = write(env['folder'], 'celer_amp_cmfb.spice', cut_cmfb(loop.source(env['root'], 'celer_amp.spice')))
    probes = PROBES['cmfb']['cmfb']
    loop.run_deck(env['folder'], 'cmfb', deck(env, 'cmfb', [cut]))
    check_outputs(read_outputs(env['folder']))

    margins = probe_margins(env['folder'], 'cmfb', probes)
    for name, (value, crossover) in sorted(margins.items()):
        loop.show('pm_%s_deg' % name[3:], value)
    _, value, crossover = worst(margins)
    loop.show('pm_deg', value)
    loop.show('ugf_mhz', crossover / 1e6)


def boost_bench(env):
    ota = write(env['folder'], 'fc_ota_boost.spice', cut_ota(netlist_text(env)))
    cut = write(env['folder'], 'celer_amp_boost.spice', cut_boost(loop.source(env['root'], 'celer_amp.spice')))
    loop.run_deck(env['folder'], 'boost', deck(env, 'boost', [ota, cut]))
    check_outputs(read_outputs(env['folder']))

    margins = {}
    for stem, probes in PROBES['boost'].items():
        margins.update(probe_margins(env['folder'], stem, probes))
    for name, (value, crossover) in sorted(margins.items()):
        loop.show('boost_%s_pm_deg' % name[1:], value)
    _, value, crossover = worst(margins)
    loop.show('boost_pm_deg', value)
    loop.show('boost_ugf_mhz', crossover / 1e6)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        raise SystemExit('stability: give one bench, %s' % ' or '.join(BENCHES))
    bench = {'cmfb': cmfb_bench, 'boost': boost_bench}[argv[0]]
    try:
        bench(loop.settings())
    except (BenchError, waves.WaveError, figures.FigureError, OSError) as err:
        raise SystemExit('%s: %s' % (argv[0], err))


if __name__ == '__main__':
    main()
