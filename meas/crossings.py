# ----------------------------------------------------------------------
# crossings.py  block and top benches at the five crossings
# ----------------------------------------------------------------------
import concurrent.futures
import dataclasses
import datetime
import glob
import os
import re
import subprocess
import sys
import time
import tomllib

FOLDER = 'build/crossings'
CONFIG = os.path.join(FOLDER, 'celer_crossings.toml')
BASE = 'signoff/celer.toml'
DOCUMENT = 'doc/crossings.rst'
GENERATOR = 'meas/crossings.py'
PARALLEL = 6

# signoff sim takes --samples 0, or 2 or more, so the mismatch benches run
# two samples, the smallest draw that keeps their mismatch rows
SAMPLES = 2
MISMATCH = ['cmp', 'offset']
BENCHES = ['ol', 'cmfb', 'boost', 'startup', 'cmp', 'offset', 'loop', 'top']


class ParseError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Crossing:
    name: str
    title: str
    process: str
    vdd: float
    temp: float
    passives: str
    corner: str
    at: str = ''


CROSSINGS = [
    Crossing('X1', 'fast and hot at low supply',         'ff', 1.7,  85, 'low',  'fast', 'vdd=1.7'),
    Crossing('X2', 'fast and cold',                      'ff', 1.9, -40, 'low',  'fast', 'temp=-40'),
    Crossing('X3', 'slow and hot',                       'ss', 1.7,  85, 'high', 'slow', 'temp=85'),
    Crossing('X4', 'slow transistors, fast passives',    'ss', 1.7, -40, 'low',  'x4'),
    Crossing('X5', 'fast transistors, slow passives',    'ff', 1.9,  85, 'high', 'x5'),
]

# the two corners that the existing ones cannot reach with --at
OWN_CORNERS = [crossing for crossing in CROSSINGS if not crossing.at]


# ---------------------------------------------------------------- parsing
NUMBER = r'[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?inf|nan'
VALUE = re.compile(r'(?P<least>%s)(?:\.\.(?P<greatest>%s)(?:\(sigma (?P<sigma>%s)\))?)?' % (NUMBER, NUMBER, NUMBER))
FIGURE = re.compile(r'(?P<name>\w+)=(?P<value>.+)')
MORE = re.compile(r' and (\d+) more$')
ROW = re.compile(r'row (?P<name>\w[\w.+-]*), (?P<status>met|missed|measured|not measured)'
                 r'(?P<schematic> on the schematic)?: (?P<detail>.*)')
DETAIL = re.compile(r'(?P<value>%s)(?: (?P<unit>[^\s(]+))? \((?P<limit>[^)]*)\) at (?P<where>.+)' % NUMBER)


@dataclasses.dataclass
class Figure:
    text: str
    least: float = None
    greatest: float = None
    sigma: float = None


@dataclasses.dataclass
class Summary:
    bench: str
    label: str
    figures: dict
    fault: str = ''
    unshown: int = 0


@dataclasses.dataclass
class Row:
    name: str
    status: str
    value: float = None
    text: str = ''
    unit: str = ''
    limit: str = ''
    where: str = ''
    fault: str = ''


def parse_value(text):
    if text == 'none':
        return Figure(text)
    match = VALUE.fullmatch(text)
    if not match:
        raise ParseError('figure value %r is not a number, a range or none' % text)
    least = float(match['least'])
    greatest = float(match['greatest']) if match['greatest'] else least
    sigma = float(match['sigma']) if match['sigma'] else None
    return Figure(text, least, greatest, sigma)


def parse_summary(line, bench, corner):
    """The figures of a summary line, BENCH LABEL: name=value, ...

    A line that names no figure is the fault that signoff reports for a
    run that failed, and is kept as such.
    """
    prefix = '%s %s' % (bench, corner)
    if not line.startswith(prefix) or ': ' not in line:
        raise ParseError('not a summary line of %s at %s: %r' % (bench, corner, line))
    head, body = line.split(': ', 1)
    if head != prefix and head[len(prefix)] != ' ':
        raise ParseError('not a summary line of %s at %s: %r' % (bench, corner, line))
    label = head[len(bench) + 1:]

    unshown = 0
    more = MORE.search(body)
    if more:
        unshown = int(more[1])
        body = body[:more.start()]

    if not re.match(r'\w+=', body):
        return Summary(bench, label, {}, fault=body)
    figures = {}
    for word in body.split(', '):
        match = FIGURE.fullmatch(word)
        if not match:
            raise ParseError('garbled figure %r in %r' % (word, line))
        figures[match['name']] = parse_value(match['value'])
    return Summary(bench, label, figures, unshown=unshown)


def parse_row(line):
    match = ROW.fullmatch(line)
    if not match:
        raise ParseError('not a row line: %r' % line)
    status, detail = match['status'], match['detail']
    if status == 'not measured':
        return Row(match['name'], status, fault=detail)
    found = DETAIL.match(detail)
    if not found:
        raise ParseError('row %s has no value, limit and place: %r' % (match['name'], line))
    return Row(match['name'], status, float(found['value']), found['value'], found['unit'] or '',
               found['limit'], found['where'])


def parse_output(text, bench, corner):
    """Summary and rows of one signoff sim run; a missing summary raises."""
    summary = None
    rows = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith('row '):
            rows.append(parse_row(line))
        elif summary is None and line.startswith('%s %s' % (bench, corner)):
            summary = parse_summary(line, bench, corner)
    if summary is None:
        raise ParseError('no summary line for %s at %s' % (bench, corner))
    return summary, rows


# ---------------------------------------------------------------- deck header
def check_header(path, crossing):
    """Differences between a run's deck header and the crossing."""
    with open(path) as handle:
        text = handle.read()
    found = {
        'temp': re.search(r'^\.temp\s+(\S+)', text, re.M),
        'vdd': re.search(r'^\.param\s+vdd\s*=\s*(\S+)', text, re.M),
        'process': re.search(r'parameters_fet_(\w+)\.spice', text),
        'passives': re.search(r'res_(\w+)__cap_(\w+)\.spice', text),
    }
    wrong = [name for name, match in found.items() if not match]
    if wrong:
        return ['no %s in %s' % (name, path) for name in wrong]
    seen = {'temp': float(found['temp'][1]), 'vdd': float(found['vdd'][1]),
            'process': found['process'][1], 'passives': found['passives'][1]}
    if found['passives'][1] != found['passives'][2]:
        seen['passives'] = '%s/%s' % (found['passives'][1], found['passives'][2])
    wanted = {'temp': float(crossing.temp), 'vdd': float(crossing.vdd),
              'process': crossing.process, 'passives': crossing.passives}
    return ['%s is %s, not %s, in %s' % (name, seen[name], wanted[name], path)
            for name in wanted if seen[name] != wanted[name]]


def check_headers(out, bench, crossing):
    paths = sorted(glob.glob(os.path.join(out, 'spec', bench, '*', 'run.sp'))
                   + glob.glob(os.path.join(out, 'spec', bench, '*', 'header.spice')))
    if not paths:
        return ['no deck header under %s' % os.path.join(out, 'spec', bench)]
    return [problem for path in paths for problem in check_header(path, crossing)]


# ---------------------------------------------------------------- configuration
def row_corners(path):
    """Row name to its corners, over the configuration and its includes."""
    with open(path, 'rb') as handle:
        config = tomllib.load(handle)
    corners = {}
    includes = config.get('include', [])
    for include in [includes] if isinstance(includes, str) else includes:
        corners.update(row_corners(include))
    for row in config.get('spec', []):
        corners[row['name']] = row.get('corners', [])
    return corners


def drawn_cells(path):
    """Names of the cells that the configuration simulates from their layout."""
    with open(path, 'rb') as handle:
        config = tomllib.load(handle)
    return [cell['name'] for cell in config.get('cell', []) if cell.get('layout')]


def write_config():
    lines = ['include = "%s"' % BASE]
    for crossing in OWN_CORNERS:
        lines += ['', '[[corner]]',
                  'name    = "%s"' % crossing.corner,
                  'process = "%s"' % crossing.process,
                  'vdd     = %g' % crossing.vdd,
                  'temp    = %g' % crossing.temp,
                  'res     = "%s"' % crossing.passives,
                  'cap     = "%s"' % crossing.passives]
    os.makedirs(FOLDER, exist_ok=True)
    with open(CONFIG, 'w') as handle:
        handle.write('\n'.join(lines) + '\n')
    check = subprocess.run(['signoff', 'validate', CONFIG], capture_output=True, text=True)
    if check.returncode != 0:
        raise SystemExit('crossings: %s does not validate\n%s%s' % (CONFIG, check.stdout, check.stderr))


# ---------------------------------------------------------------- runs
@dataclasses.dataclass
class Run:
    crossing: Crossing
    bench: str
    command: list
    out: str
    seconds: float = 0.0
    returncode: int = None
    summary: Summary = None
    rows: list = dataclasses.field(default_factory=list)
    problems: list = dataclasses.field(default_factory=list)

    @property
    def failed(self):
        return bool(self.problems)


def command_of(crossing, bench):
    out = os.path.join(FOLDER, '%s_%s' % (crossing.name.lower(), bench))
    command = ['signoff', 'sim', CONFIG, bench, '--corner', crossing.corner]
    if crossing.at:
        command += ['--at', crossing.at]
    command += ['--samples', str(SAMPLES if bench in MISMATCH else 0), '-j', '1', '--out', out]
    return command, out


def simulate(run):
    start = time.monotonic()
    sim = subprocess.run(run.command, capture_output=True, text=True)
    run.seconds = time.monotonic() - start
    run.returncode = sim.returncode
    os.makedirs(run.out, exist_ok=True)
    with open(os.path.join(run.out, 'sim.log'), 'w') as handle:
        handle.write(sim.stdout + sim.stderr)

    try:
        run.summary, run.rows = parse_output(sim.stdout, run.bench, run.crossing.corner)
    except ParseError as error:
        tail = (sim.stdout + sim.stderr).strip().splitlines()[-3:]
        run.problems.append('%s (exit %d; %s)' % (error, sim.returncode, ' / '.join(tail) or 'no output'))
        return run
    if run.summary.fault:
        run.problems.append('the run failed: %s' % run.summary.fault)
    run.problems += ['%s printed no number' % name for name, figure in run.summary.figures.items()
                     if figure.least is None]
    run.problems += ['row %s not measured: %s' % (row.name, row.fault) for row in run.rows
                     if row.status == 'not measured']
    run.problems += check_headers(run.out, run.bench, run.crossing)
    return run


def run_all():
    runs = []
    for crossing in CROSSINGS:
        for bench in BENCHES:
            command, out = command_of(crossing, bench)
            runs.append(Run(crossing, bench, command, out))

    # longest runs first, so the three slots finish together
    order = sorted(runs, key=lambda run: run.bench not in ('top', 'loop'))
    with concurrent.futures.ThreadPoolExecutor(PARALLEL) as pool:
        for future in concurrent.futures.as_completed([pool.submit(simulate, run) for run in order]):
            run = future.result()
            state = 'failed' if run.failed else 'done'
            print('crossings: %s %-8s %s in %.0f s' % (run.crossing.name, run.bench, state, run.seconds), flush=True)
    return runs


# ---------------------------------------------------------------- document
def table(header, rows):
    """An RST simple table; empty cells become a dash."""
    rows = [[str(cell) if str(cell) else '-' for cell in row] for row in rows]
    widths = [max(len(line[column]) for line in [header] + rows) for column in range(len(header))]
    rule = '  '.join('=' * width for width in widths)
    lines = [rule, '  '.join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ['  '.join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule, '']


def section(number, title):
    heading = '%d. %s' % (number, title)
    return [heading, '-' * len(heading), '']


def git_commit():
    head = subprocess.run(['git', 'rev-parse', 'HEAD'], capture_output=True, text=True, check=True).stdout.strip()
    dirty = subprocess.run(['git', 'status', '--porcelain', '--untracked-files=no'],
                           capture_output=True, text=True, check=True).stdout.strip()
    return head + (' with uncommitted changes' if dirty else '')


def describe(crossing):
    how = '%s corner' % crossing.corner
    if crossing.at:
        how += ' at %s' % crossing.at
    return how


def render(runs, commit, day, wall, corners, drawn):
    typical_only = {name for name, names in corners.items() if names == ['tt']}
    lines = [
        'Crossing runs',
        '=============',
        '',
        'Generated by ``make crossings`` (%s) on commit %s, %s.' % (GENERATOR, commit, day),
        'Every figure comes from the schematic netlists, except %s, simulated from'
        % ' and '.join(drawn),
        'their extracted layouts (C only), as signoff/celer.toml sets.',
        '',
    ]

    lines += section(1, 'Crossings')
    lines += [
        'The amplifier runs from 1.7 to 1.9 V over -40 to 85 C, with transistors from',
        'ss to ff and passives from their low to their high corner. The corners of the',
        'configuration pair slow transistors with cold and fast with hot. Each block\'s',
        'shortest bench and the top bench were run once at the five crossings below,',
        'outside CI.',
        'X1 to X3 move an existing corner with ``--at``, and X4 and X5 are corners of',
        'their own in %s, which includes %s.' % (CONFIG, BASE),
        '',
        'The crossings and the way each is reached are listed below.',
        '',
    ]
    lines += table(['crossing', 'process', 'supply', 'temperature', 'R and C', 'run as'],
                   [['%s %s' % (c.name, c.title), c.process, '%.1f V' % c.vdd, '%g C' % c.temp,
                     c.passives, describe(c)] for c in CROSSINGS])

    lines += section(2, 'Runs')
    lines += [
        'Each run is one ``signoff sim`` of one bench at one crossing with ``-j 1``,',
        'in its own folder (%s/CROSSING_BENCH), at most %d at a time. The cmp and' % (FOLDER, PARALLEL),
        'offset rows are mismatch rows, and ``signoff sim`` accepts ``--samples 0``',
        'or 2 and more, so these two benches ran with ``--samples %d`` (seeds 1 and 2).' % SAMPLES,
        'Their rows give the sigma of those two samples, which is no estimate of the',
        '30-sample sigma that the rows hold. The other benches ran with',
        '``--samples 0``. The header of every run deck (run.sp, or header.spice of a',
        'command bench) was checked against the crossing for its temperature, vdd,',
        'transistor models and R and C models.',
        '',
        'The whole target took %.1f minutes of wall time.' % (wall / 60),
        '',
    ]

    lines += section(3, 'Results')
    lines += [
        'Every row that judges a figure of these benches is listed below with the',
        'status that ``signoff sim`` printed. The runs were made with ``--corner``,',
        'which puts every row at the crossing, so the rows that the configuration',
        'holds at tt alone (marked tt) are shown but bind nothing here.',
        '',
    ]
    body = []
    for run in runs:
        if run.failed and not run.rows:
            body.append([run.crossing.name, run.bench, '', 'run failed', '', 'failed'])
        for row in run.rows:
            name = row.name + (' (tt)' if row.name in typical_only else '')
            if row.status == 'not measured':
                body.append([run.crossing.name, run.bench, name, 'none', '', 'not measured'])
                continue
            value = ('%s %s' % (row.text, row.unit)).strip()
            if ', ' in row.where:
                value += ' (%s)' % row.where.split(', ', 1)[1]
            body.append([run.crossing.name, run.bench, name, value, row.limit, row.status])
    lines += table(['crossing', 'bench', 'row', 'figure', 'limit', 'status'], body)

    lines += [
        'Every figure that each run printed is listed below, as ``signoff sim`` printed',
        'it in its summary line (a range and sigma for the two mismatch samples).',
        '',
    ]
    for crossing in CROSSINGS:
        title = '%s %s' % (crossing.name, crossing.title)
        lines += [title, '~' * len(title), '']
        rows = []
        for run in [run for run in runs if run.crossing == crossing]:
            if run.summary is None or run.summary.fault:
                rows.append([run.bench, 'none', 'run failed'])
                continue
            for name, figure in run.summary.figures.items():
                rows.append([run.bench, name, figure.text])
            if run.summary.unshown:
                rows.append([run.bench, 'others', '%d not printed' % run.summary.unshown])
        lines += table(['bench', 'figure', 'value'], rows)

    lines += section(4, 'Misses and failures')
    misses = []
    for run in runs:
        for problem in run.problems:
            misses.append('- %s %s failed: %s.' % (run.crossing.name, run.bench, problem.rstrip('.')))
        for row in run.rows:
            if row.status != 'missed':
                continue
            scope = ', a tt row that binds nothing at a crossing' if row.name in typical_only else ''
            misses.append('- %s %s missed %s%s: %s %s against %s.'
                          % (run.crossing.name, run.bench, row.name, scope, row.text, row.unit, row.limit))
    if misses:
        lines += ['Every run that failed and every row that was missed is listed below.', ''] + misses + ['']
    else:
        lines += ['No run failed and no row was missed.', '']
    return '\n'.join(lines)


def main():
    write_config()
    commit = git_commit()
    day = datetime.date.today().isoformat()
    corners = row_corners(CONFIG)

    start = time.monotonic()
    runs = run_all()
    wall = time.monotonic() - start

    with open(DOCUMENT, 'w') as handle:
        handle.write(render(runs, commit, day, wall, corners, drawn_cells(BASE)))
    failed = [run for run in runs if run.failed]
    missed = sum(row.status == 'missed' for run in runs for row in run.rows)
    print('crossings: %d runs, %d failed, %d rows missed, %.1f min; wrote %s'
          % (len(runs), len(failed), missed, wall / 60, DOCUMENT))
    if failed:
        sys.exit(1)


if __name__ == '__main__':
    main()
