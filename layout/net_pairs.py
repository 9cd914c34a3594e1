# ----------------------------------------------------------------------
# net_pairs.py  extracted capacitance of the core's p and n nets
# ----------------------------------------------------------------------
import re
import sys

NETLIST = 'build/extracted/ncap_core.spice'
GROUND  = 'vss'
LIMIT   = 0.02
PAIRS   = [('outp', 'outn'), ('gp', 'gn'), ('sp', 'sn'), ('tp', 'tn')] + \
          [('xp%d' % k, 'xn%d' % k) for k in range(4)]

SCALES = {'t': 1e12, 'g': 1e9, 'meg': 1e6, 'k': 1e3, 'm': 1e-3,
          'u': 1e-6, 'n': 1e-9, 'p': 1e-12, 'f': 1e-15, 'a': 1e-18}
NUMBER = re.compile(r'^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?$')


class NetlistError(Exception):
    pass


# ---------------------------------------------------------------- reading
def value_of(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise NetlistError('not a capacitance: %s' % text)
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith('+') and lines:
            lines[-1] += ' ' + line[1:]
        elif line and not line.startswith('*'):
            lines.append(line)
    return lines


def read_capacitors(path):
    """Every capacitor of a flat netlist as (node, node, farads)."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError('cannot read %s: %s' % (path, error))
    lines = logical_lines(text)
    if not any(line.lower().startswith('.subckt') for line in lines):
        raise NetlistError('%s holds no .subckt' % path)
    capacitors = []
    for line in lines:
        if line[0] not in 'cC':
            continue
        fields = line.split()
        if len(fields) < 4:
            raise NetlistError('short capacitor line: %s' % line)
        capacitors.append((fields[1].lower(), fields[2].lower(), value_of(fields[3])))
    if not capacitors:
        raise NetlistError('%s holds no capacitor' % path)
    return capacitors


# ---------------------------------------------------------------- sums
def net_totals(capacitors, ground=GROUND):
    """Total and to-ground capacitance of each net."""
    totals = {}
    for a, b, farads in capacitors:
        for net, other in ((a, b), (b, a)):
            if net == other:
                continue
            total, to_ground = totals.get(net, (0.0, 0.0))
            totals[net] = (total + farads, to_ground + (farads if other == ground else 0.0))
    return totals


def compare(totals, pairs=PAIRS):
    """One row per pair: names, totals, to-ground and relative difference."""
    rows = []
    for p, n in pairs:
        for net in (p, n):
            if net not in totals:
                raise NetlistError('net %s has no capacitance' % net)
        (cp, gp), (cn, gn) = totals[p], totals[n]
        mean = (cp + cn) / 2.0
        if mean <= 0:
            raise NetlistError('pair %s/%s has no capacitance' % (p, n))
        rows.append((p, n, cp, cn, gp, gn, (cp - cn) / mean))
    return rows


def worst(rows):
    return max(rows, key=lambda row: abs(row[6]))


# ---------------------------------------------------------------- report
def table(rows, limit=LIMIT):
    lines = ['%-5s %-5s %9s %9s %9s %9s %8s' % ('p', 'n', 'p fF', 'n fF', 'p gnd', 'n gnd', 'diff %'),
             '-' * 60]
    for p, n, cp, cn, gp, gn, difference in rows:
        mark = '' if abs(difference) <= limit else '  over %.0f %%' % (100 * limit)
        lines.append('%-5s %-5s %9.2f %9.2f %9.2f %9.2f %8.2f%s' % (
            p, n, cp * 1e15, cn * 1e15, gp * 1e15, gn * 1e15, 100 * difference, mark))
    return '\n'.join(lines)


def main(argv):
    path = argv[1] if len(argv) > 1 else NETLIST
    try:
        rows = compare(net_totals(read_capacitors(path)))
    except NetlistError as error:
        print('net_pairs: %s' % error, file=sys.stderr)
        return 1
    print(table(rows))
    p, n, *_, difference = worst(rows)
    print('worst pair %s/%s differs by %.2f %% (limit %.0f %%, difference to the pair mean)'
          % (p, n, 100 * difference, 100 * LIMIT))
    return 0 if abs(difference) <= LIMIT else 1


if __name__ == '__main__':
    sys.exit(main(sys.argv))
