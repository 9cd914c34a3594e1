# ----------------------------------------------------------------------
# tables.py  datasheet tables from the values of a signoff run
# ----------------------------------------------------------------------
import csv
import math
import re
import sys
import tomllib

SPEC_FILE = 'signoff/celer.limits.toml'
PROJECT_FILE = 'signoff/celer.toml'
LAYOUT_FILE = 'signoff/ncap_core.toml'
COMPARATOR_FILE = 'signoff/strongarm.toml'
PENDING_FILE = 'signoff/pending'
CORNERS = ('tt', 'slow', 'fast')

# Which netlists each bench simulates. Every transistor bench but cmp and
# ncap_cell holds the whole amplifier, whose core is extracted, and the
# comparators are extracted wherever a bench holds them.
SOURCES = {
    'top':       'schematic, core and comparators extracted',
    'loop':      'schematic, core and comparators extracted',
    'ol':        'schematic, core extracted',
    'cmfb':      'schematic, core and comparators extracted',
    'boost':     'schematic, core and comparators extracted',
    'startup':   'schematic, core extracted',
    'offset':    'schematic, core extracted',
    'calflag':   'schematic, core and comparators extracted',
    'cmp':       'extracted comparator',
    'ncap_cell': 'extracted core alone',
    'strongarm_offset': 'extracted comparator alone',
    'model':     'model against transistors',
    'logic':     'RTL',
    'flow':      'routed logic',
    'top_long':    'schematic, core and comparators extracted',
    'loop_long':   'schematic, core and comparators extracted',
    'ol_long':     'schematic, core extracted',
    'cmfb_long':   'schematic, core and comparators extracted',
    'offset_long': 'schematic, core extracted',
}

LABELS = {
    'function_tt':      'gain error after calibration, tt',
    'function':         'gain error after calibration',
    'settling':         'settling to 0.1 %, calibrated code',
    'speedup':          'settling saved against code 0, tt',
    'cal_time':         'calibration time from reset release',
    'power':            'supply power',
    'pm_cal':           'loop phase margin, calibrated code',
    'pm_above':         'loop phase margin, one code above',
    'dc_gain':          'open-loop DC gain, real loads',
    'cmfb_pm':          'CMFB loop phase margin',
    'startup':          'start-up after the supply ramp',
    'cmfb_pm_design':   'CMFB loop phase margin, design target',
    'startup_fast':     'start-up after either supply ramp',
    'amp_offset':       'amplifier input offset sigma',
    'cmp_offset':       'comparator input offset sigma',
    'cmp_kick':         'comparator kickback per evaluate phase',
    'noise':            'input noise, 1 Hz to 100 MHz (estimate)',
    'model_agreement':  'model settling against transistors',
    'logic_bench':      'logic bench failures',
    'logic_reset':      'unknown outputs after reset',
    'flow_drc':         'route violations of the logic',
    'flow_setup':       'setup slack, slow and fast',
    'flow_hold':        'hold slack, slow and fast',
    'cal_flags_code':   'code with vthr lowered in two trials',
    'cal_flags_a':      'flags of comparator A in that run',
    'late_delay_min':   'late-cycle delay, shortest',
    'late_delay_max':   'late-cycle delay, longest',
    'cal_flags_b':      'flags of comparator B in that run',
    'thr_margin':       'vthr less outp at the strobes',
    'quiet_after_done': 'comparator strobes after done',
    'speedup_corners':  'settling saved against code 0',
    'speedup_samples':  'settling saved, mismatch samples',
    'cm_dip':           'output common mode off its settled value in S2',
    'cm_dip_samples':   'common mode off its settled value, samples',
    'overshoot_cal':    'overshoot of the calibrated step',
    'overshoot_samples': 'overshoot of the calibrated step, samples',
    'thr_margin_samples': 'vthr less outp at the strobes, samples',
    'creep':            'output creep after 30 ns',
    'cm_warm':          'common-mode tail at the first trial',
    'cell_g_s0':        'cell conductance per side, S0',
    'cell_g_s2':        'cell conductance per side, S2 final state',
    'cell_sat':         'cell devices inside saturation, S2',
    'boost_pm':         'booster loop phase margin',
    'cell_theory':      'cell theory against .ac',
    'fold_pole':        'OTA fold pole',
    'doublet':          'booster doublet over loop crossover',
    'cap_step':         'cell capacitance step per code and side',
    'systematic_offset': 'comparator offset without mismatch',
    'gate_power_up':    'cell gates and bias lines over the supply, power-up',
    'gate_power_up_ramps': 'the same, 1 us and 10 ns ramps',
    'function_long':    'gain error after calibration, range 2',
    'settling_long':    'settling to 0.1 %, calibrated code, range 2',
    'speedup_long':     'settling saved against code 0, tt, range 2',
    'cal_time_long':    'calibration time from reset release, range 2',
    'power_long':       'supply power, range 2',
    'pm_cal_long':      'loop phase margin, calibrated code, range 2',
    'pm_above_long':    'loop phase margin, one code above, range 2',
    'dc_gain_long':     'open-loop DC gain, real loads, range 2',
    'cmfb_pm_long':     'CMFB loop phase margin, range 2',
    'amp_offset_long':  'amplifier input offset sigma, range 2',
    'noise_long':       'input noise, 1 Hz to 100 MHz (estimate), range 2',
    'model_agreement_long': 'model settling against transistors, range 2',
}

# Benches that run with no corner (no_corners in signoff/celer.toml).
# signoff files their single value under tt; the tables say what it is.
NO_CORNER = {
    'logic': 'no corner (RTL)',
    'flow':  'slow and fast',
}

BEGIN = re.compile(r'^(\.\. |<!-- )begin generated table: (\w+)')
END = re.compile(r'^(\.\. |<!-- )end generated table')


class TableError(Exception):
    pass


def rows_of(path):
    with open(path, 'rb') as handle:
        return tomllib.load(handle).get('spec', [])


def pending_rows(path, config='celer'):
    """Names of the rows of config that signoff/pending lists as spec rows."""
    names = set()
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields or fields[0].startswith('#'):
                continue
            parts = fields[0].split(':')
            if len(parts) == 3 and parts[0] == config and parts[1] == 'spec':
                names.add(parts[2])
    return names


def read_values(path):
    """Values by row and place (a corner, or a corner and sample)."""
    values = {}
    with open(path, newline='') as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {'row', 'where', 'value', 'unit'} <= set(reader.fieldnames):
            raise TableError('%s is not a values file of signoff' % path)
        for line in reader:
            try:
                value = float(line['value'])
            except (TypeError, ValueError):
                raise TableError('%s: %s at %s is not a number' % (path, line['row'], line['where']))
            if math.isnan(value):
                raise TableError('%s: %s at %s is not a number' % (path, line['row'], line['where']))
            values.setdefault(line['row'], {})[line['where']] = value
    if not values:
        raise TableError('%s holds no values' % path)
    return values


# ---------------------------------------------------------------- cells
def limit(row):
    unit = row.get('unit', '')
    parts = []
    if 'min' in row and 'max' in row and row['min'] == row['max']:
        return ('exactly %g %s' % (row['min'], unit)).strip()
    if 'min' in row:
        parts.append('at least %g %s' % (row['min'], unit))
    if 'max' in row:
        parts.append('at most %g %s' % (row['max'], unit))
    return ', '.join(parts).replace('  ', ' ').strip()


def figure(value):
    if value == 0 or 0.01 <= abs(value) < 1e5:
        return '%.4g' % value
    return '%.3g' % value


def margin(row, value):
    """Distance inside the nearer limit; negative when the limit is missed."""
    room = math.inf
    if 'min' in row:
        room = min(room, value - row['min'])
    if 'max' in row:
        room = min(room, row['max'] - value)
    if room == math.inf:
        raise TableError('the row %s has no limit' % row['name'])
    return room


def met(row, value):
    return margin(row, value) >= 0


def worst(row, places):
    """The place with the least margin, corners in their own order first."""
    order = [place for place in CORNERS if place in places]
    order += [place for place in places if place not in CORNERS]
    return min(order, key=lambda place: margin(row, places[place]))


def where(place):
    return place.replace('tt, ', '').replace('tt ', '')


def source(row):
    bench = row['figure'].split('.')[0]
    if bench not in SOURCES:
        raise TableError('no netlist kind is known for the bench %s' % bench)
    return SOURCES[bench]


def label(row):
    if row['name'] not in LABELS:
        raise TableError('the row %s has no label' % row['name'])
    return LABELS[row['name']]


def note(row):
    if row.get('stretch'):
        return 'stretch'
    if 'samples' in row:
        return '%d samples' % row['samples']
    return ''


def places_of(values, row):
    places = values.get(row['name'])
    if not places:
        raise TableError('the run has no value for the row %s' % row['name'])
    bench = row['figure'].split('.')[0]
    if bench in NO_CORNER:
        if list(places) != ['tt']:
            raise TableError('the row %s of the cornerless bench %s has the places %s'
                             % (row['name'], bench, ', '.join(places)))
        return {NO_CORNER[bench]: places['tt']}
    return places


# ---------------------------------------------------------------- tables
def rst(header, lines):
    widths = [max(len(str(line[k])) for line in [header] + lines) for k in range(len(header))]
    rule = '  '.join('=' * width for width in widths)
    out = [rule, '  '.join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    out += ['  '.join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]
    return '\n'.join(out + [rule])


def markdown(header, lines):
    out = ['| ' + ' | '.join(header) + ' |', '|' + '---|' * len(header)]
    return '\n'.join(out + ['| ' + ' | '.join(line) + ' |' for line in lines])


def not_run(row, values, pending):
    """True for a pending or stretch row that the run gave no value, which the tables list as not run."""
    return (row['name'] in pending or bool(row.get('stretch'))) and not values.get(row['name'])


def not_run_reason(row):
    return 'stretch' if row.get('stretch') else 'pending'


def datasheet_table(values, rows, pending=frozenset()):
    """Every row at each corner, with its least, greatest, worst place and netlists."""
    lines = []
    for row in rows:
        if not_run(row, values, pending):
            lines.append([label(row), limit(row), '', '', '', '', '', '', 'not run', source(row),
                          not_run_reason(row)])
            continue
        places = places_of(values, row)
        numbers = list(places.values())
        misses = sum(not met(row, value) for value in numbers)
        corners = [figure(places[corner]) if corner in places else '' for corner in CORNERS]
        lines.append([label(row), limit(row)] + corners
                     + [figure(min(numbers)), figure(max(numbers)), where(worst(row, places)),
                        '%d of %d' % (misses, len(numbers)), source(row), note(row)])
    header = ['parameter', 'limit'] + list(CORNERS) + ['least', 'greatest', 'worst at', 'missed',
                                                      'netlists', 'note']
    return rst(header, lines)


def summary_table(values, rows, pending=frozenset()):
    """The README's view: the worst figure of each row, where, and the range."""
    lines = []
    for row in rows:
        if not_run(row, values, pending):
            lines.append([label(row), limit(row), 'not run (%s)' % not_run_reason(row), '', '',
                          row['figure'].split('.')[0]])
            continue
        places = places_of(values, row)
        place = worst(row, places)
        numbers = list(places.values())
        worst_figure = ('%s %s' % (figure(places[place]), row.get('unit', ''))).strip()
        worst_figure += '' if met(row, places[place]) else ' (missed)'
        spread = (figure(min(numbers)) if min(numbers) == max(numbers)
                  else '%s to %s' % (figure(min(numbers)), figure(max(numbers))))
        lines.append([label(row), limit(row), worst_figure, where(place), spread,
                      row['figure'].split('.')[0]])
    return markdown(['row', 'limit', 'worst', 'at', 'range', 'bench'], lines)


def tables(values, layout_values, comparator_values, spec_rows, project_rows, layout_rows, comparator_rows,
           pending=frozenset()):
    return {
        'specification': datasheet_table(values, spec_rows, pending),
        'project': datasheet_table(values, project_rows, pending),
        'layout': datasheet_table(layout_values, layout_rows),
        'comparator': datasheet_table(comparator_values, comparator_rows),
        'summary': summary_table(values, spec_rows + project_rows, pending),
    }


# ---------------------------------------------------------------- documents
def fill(text, made, run):
    """Replace each generated block of a document by the table of its name."""
    out = []
    inside = None
    for line in text.splitlines():
        start = BEGIN.match(line)
        if inside is None and start:
            name = start.group(2)
            if name not in made:
                raise TableError('no table is made under the name %s' % name)
            comment = ('.. ' if start.group(1) == '.. ' else '<!-- ')
            tail = '' if comment == '.. ' else ' -->'
            out += [line, '',
                    '%sGenerated by python3 doc/tables.py from the %s; do not edit.%s' % (comment, run, tail),
                    '', made[name], '']
            inside = name
        elif inside is not None:
            if END.match(line):
                out.append(line)
                inside = None
        else:
            out.append(line)
    if inside is not None:
        raise TableError('the generated table %s has no end line' % inside)
    return '\n'.join(out) + '\n'


def main(argv):
    if len(argv) < 5:
        raise SystemExit('usage: python3 doc/tables.py "RUN" CELER_VALUES_CSV NCAP_CORE_VALUES_CSV '
                         'STRONGARM_VALUES_CSV [DOCUMENT ...]')
    run, documents = argv[1], argv[5:]
    try:
        made = tables(read_values(argv[2]), read_values(argv[3]), read_values(argv[4]),
                      rows_of(SPEC_FILE), rows_of(PROJECT_FILE), rows_of(LAYOUT_FILE), rows_of(COMPARATOR_FILE),
                      pending_rows(PENDING_FILE))
        if not documents:
            for name, text in made.items():
                print('%s\n\n%s\n' % (name, text))
        for path in documents:
            with open(path) as handle:
                text = handle.read()
            if not any(BEGIN.match(line) for line in text.splitlines()):
                raise TableError('%s has no generated table' % path)
            with open(path, 'w') as handle:
                handle.write(fill(text, made, run))
    except (OSError, TableError, tomllib.TOMLDecodeError) as err:
        raise SystemExit('tables: %s' % err)


if __name__ == '__main__':
    main(sys.argv)
