# ----------------------------------------------------------------------
# flow.py  OpenROAD flow of celer_cal, route and slack figures
# ----------------------------------------------------------------------
import math
import os
import re
import shutil
import subprocess
import sys
import time

from meas.figures import show

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, 'flow', 'config.mk')
SDC = os.path.join(ROOT, 'flow', 'constraint.sdc')
SLACK_SCRIPT = os.path.join(ROOT, 'flow', 'slack.tcl')

STAGE = os.path.join('sky130hd', 'celer_cal', 'base')
FLOW_FOLDERS = ['logs', 'objects', 'reports', 'results']
TIMED_CORNERS = ['slow', 'fast']
FLOW_TIMEOUT = 1800
SLACK_TIMEOUT = 300

# a slack this large means that no path was timed
SLACK_BOUND_NS = 1e3
SLACK_LINE = re.compile(r'^slack (setup|hold) (\S+)$')
DIAGNOSTIC = re.compile(r'^\s*(\[?WARNING|\[?ERROR|Warning|Error)', re.IGNORECASE)
VIOLATION = re.compile(r'^violation type: \S.*$')
VIOLATION_DETAIL = re.compile(r'^\s+(srcs: .*|bbox = \(.*\) on Layer \S+)$')
ROUTER_COUNT = re.compile(r'\[INFO DRT-0199\]\s+Number of violations = (\d+)\.')
ROUTER_DONE = '[INFO DRT-0198] Complete detail routing.'


class FlowError(Exception):
    pass


# ---------------------------------------------------------------- parsing
def route_violations(report):
    """Count the entries of a detailed-route report, three lines each."""
    count = 0
    details = 0
    for number, line in enumerate(report.splitlines(), 1):
        if not line.strip():
            continue
        if VIOLATION.match(line):
            if count and details != 2:
                raise FlowError('route report entry before line %d is incomplete' % number)
            count += 1
            details = 0
        elif VIOLATION_DETAIL.match(line) and count:
            details += 1
        else:
            raise FlowError('route report line %d is not understood: %r' % (number, line))
    if count and details != 2:
        raise FlowError('last route report entry is incomplete')
    return count


def router_count(log):
    """The violation count of the router's last iteration, from its log."""
    if ROUTER_DONE not in log:
        raise FlowError('the router log has no completed detailed route')
    counts = ROUTER_COUNT.findall(log)
    if not counts:
        raise FlowError('the router log gives no violation count')
    return int(counts[-1])


def corner_slack(text):
    """Setup and hold slack in ns from slack.tcl's output at one corner."""
    for line in text.splitlines():
        if DIAGNOSTIC.match(line):
            raise FlowError('timing run reported: %s' % line.strip())
    found = {}
    for line in text.splitlines():
        match = SLACK_LINE.match(line.strip())
        if not match:
            continue
        side, word = match.groups()
        if side in found:
            raise FlowError('%s slack printed twice' % side)
        try:
            value = float(word)
        except ValueError:
            raise FlowError('%s slack %r is not a number' % (side, word))
        if not math.isfinite(value) or abs(value) > SLACK_BOUND_NS:
            raise FlowError('%s slack %s ns: no path was timed' % (side, word))
        found[side] = value
    for side in ('setup', 'hold'):
        if side not in found:
            raise FlowError('no %s slack printed' % side)
    return found


def worst(slacks, corners):
    """Smallest setup and hold slack over the named corners."""
    missing = [corner for corner in corners if corner not in slacks]
    if not corners or missing:
        raise FlowError('no slack for corners %s' % ', '.join(missing or ['(none)']))
    return {side: min(slacks[corner][side] for corner in corners) for side in ('setup', 'hold')}


def flow_settings(text, names):
    """Values of the variables that the flow's print-NAME targets printed."""
    found = {}
    for line in text.splitlines():
        name, colon, value = line.partition(': ')
        if colon and name in names:
            found[name] = value.split()
    for name in names:
        if not found.get(name):
            raise FlowError('the flow gives no %s' % name)
    return found


# ---------------------------------------------------------------- runs
def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as err:
        raise FlowError('cannot read %s: %s' % (path, err.strerror))


def flow_command(folder, targets):
    return ['make', '-f', os.path.join(os.environ['FLOW_HOME'], 'Makefile'), 'DESIGN_CONFIG=' + CONFIG,
            'WORK_HOME=' + folder, 'NUM_CORES=2'] + targets


def flow_environment():
    if not os.environ.get('FLOW_HOME') or not os.environ.get('PDK_ROOT'):
        raise FlowError('FLOW_HOME and PDK_ROOT must be set')
    # Yosys's abc hangs under a long TMPDIR.
    return dict(os.environ, TMPDIR='/tmp')


def run(command, folder, log_name, timeout, environment):
    log_path = os.path.join(folder, log_name)
    try:
        with open(log_path, 'w') as log:
            result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL, env=environment, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise FlowError('%s timed out after %d s (%s)' % (command[0], timeout, log_path))
    except OSError as err:
        raise FlowError('cannot run %s: %s' % (command[0], err.strerror))
    if result.returncode != 0:
        tail = read(log_path).splitlines()[-15:]
        raise FlowError('%s exited with %d (%s):\n%s' % (command[0], result.returncode, log_path, '\n'.join(tail)))
    return read(log_path)


def flow_bench(folder):
    environment = flow_environment()
    os.makedirs(folder, exist_ok=True)
    for name in FLOW_FOLDERS:
        shutil.rmtree(os.path.join(folder, name), ignore_errors=True)

    settings = flow_settings(run(flow_command(folder, ['print-CORNERS', 'print-SLOW_LIB_FILES', 'print-FAST_LIB_FILES']),
                                 folder, 'settings.log', 60, environment),
                             ['CORNERS', 'SLOW_LIB_FILES', 'FAST_LIB_FILES'])
    corners = settings['CORNERS']
    if sorted(corners) != sorted(TIMED_CORNERS):
        raise FlowError('the flow has corners %s, not %s' % (' '.join(corners), ' '.join(TIMED_CORNERS)))

    start = time.monotonic()
    run(flow_command(folder, ['finish']), folder, 'flow.log', FLOW_TIMEOUT, environment)
    print('flow: finished in %.0f s' % (time.monotonic() - start), file=sys.stderr)

    # route violations
    count = route_violations(read(os.path.join(folder, 'reports', STAGE, '5_route_drc.rpt')))
    logged = router_count(read(os.path.join(folder, 'logs', STAGE, '5_2_route.log')))
    if logged != count:
        raise FlowError('the router logged %d violations and reported %d' % (logged, count))

    # slack, one corner at a time
    results = os.path.join(folder, 'results', STAGE)
    slacks = {}
    for corner in corners:
        key = corner.upper() + '_LIB_FILES'
        if key not in settings:
            raise FlowError('corner %s has no Liberty setting' % corner)
        corner_environment = dict(environment, CELER_LIB=' '.join(settings[key]), CELER_SDC=SDC,
                                  CELER_ODB=os.path.join(results, '6_final.odb'),
                                  CELER_SPEF=os.path.join(results, '6_final.spef'))
        text = run(['openroad', '-exit', '-no_init', '-threads', '1', SLACK_SCRIPT], folder,
                   'slack_%s.log' % corner, SLACK_TIMEOUT, corner_environment)
        slacks[corner] = corner_slack(text)
        print('flow: %s corner setup %.4f ns, hold %.4f ns' % (corner, slacks[corner]['setup'],
                                                              slacks[corner]['hold']), file=sys.stderr)
    worst_slack = worst(slacks, TIMED_CORNERS)

    show('route_violations', count)
    show('setup_slack_ns', worst_slack['setup'])
    show('hold_slack_ns', worst_slack['hold'])


def main():
    folder = os.environ.get('SIGNOFF_DIR') or (sys.argv[1] if len(sys.argv) == 2 else '')
    if not folder:
        raise SystemExit('usage: python3 -m meas.flow RUN_FOLDER (or set SIGNOFF_DIR)')
    try:
        flow_bench(os.path.abspath(folder))
    except FlowError as err:
        raise SystemExit('flow: %s' % err)


if __name__ == '__main__':
    main()
