# ----------------------------------------------------------------------
# logic.py  Verilator bench and Icarus reset test of celer_cal
# ----------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys

from meas.figures import show

DESIGN = 'rtl/celer_cal.sv'
BENCH = 'rtl/tb/celer_cal_tb.sv'
RESET_TEST = 'rtl/tb/celer_cal_reset_tb.sv'
CASES = 'rtl/tb/plant_cases.txt'
TOOLS = ['verilator', 'iverilog', 'vvp']

# two cores at most, fixed seed for the random start of every register
JOBS = 2
SEED = 7
TIMEOUT = 600

VERILATOR = ['verilator', '--binary', '--timing', '--no-sched-zero-delay', '-j', str(JOBS),
             '--timescale', '1ns/1ps', '--x-assign', 'unique', '--x-initial', 'unique',
             '--top-module', 'celer_cal_tb', '-o', 'celer_cal_tb']
BENCH_ARGUMENTS = ['+verilator+seed+%d' % SEED, '+verilator+rand+reset+2']
ICARUS = ['iverilog', '-g2012', '-s', 'celer_cal_reset_tb']

BENCH_SUMMARY = re.compile(r'^celer_cal_tb: (\d+) failures, (\d+) cases, (\d+) checks$')
RESET_SUMMARY = re.compile(r'^celer_cal_reset_tb: (\d+) unknown output bits in (\d+) samples$')


class BenchError(Exception):
    pass


# ---------------------------------------------------------------- environment
def work_folder(arguments):
    """$SIGNOFF_DIR, or the folder named on the command line when run by hand."""
    folder = os.environ.get('SIGNOFF_DIR') or (arguments[0] if arguments else '')
    if not folder:
        raise BenchError('SIGNOFF_DIR is not set and no folder was given')
    os.makedirs(folder, exist_ok=True)
    return os.path.abspath(folder)


def check_tools(tools=TOOLS):
    missing = [tool for tool in tools if shutil.which(tool) is None]
    if missing:
        raise BenchError('missing tool: %s' % ', '.join(missing))


# ---------------------------------------------------------------- runs
def run(command, folder, log):
    """Runs command in folder, writes its output to log and returns it."""
    path = os.path.join(folder, log)
    try:
        result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError('%s timed out after %d s' % (command[0], TIMEOUT))
    except OSError as err:
        raise BenchError('cannot run %s: %s' % (command[0], err))
    with open(path, 'w') as handle:
        handle.write(result.stdout)
    if result.returncode != 0:
        tail = '\n'.join(result.stdout.splitlines()[-20:])
        raise BenchError('%s exited with %d (%s):\n%s' % (command[0], result.returncode, path, tail))
    return result.stdout


def summary(text, pattern, name):
    """Numbers of the one summary line that matches pattern."""
    found = [pattern.match(line.strip()) for line in text.splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise BenchError('%s printed %d summary lines, expected 1' % (name, len(found)))
    return [int(number) for number in found[0].groups()]


def parse_bench(text):
    """Failure count of the Verilator bench, which must have run cases and checks."""
    failures, cases, checks = summary(text, BENCH_SUMMARY, 'celer_cal_tb')
    if cases == 0 or checks == 0:
        raise BenchError('celer_cal_tb ran %d cases and %d checks' % (cases, checks))
    return failures


def parse_reset(text):
    """Unknown output bits counted by the reset test, which must have sampled."""
    unknown, samples = summary(text, RESET_SUMMARY, 'celer_cal_reset_tb')
    if samples == 0:
        raise BenchError('celer_cal_reset_tb took no sample')
    return unknown


def logic_bench(root, folder, cases):
    sources = [os.path.join(root, DESIGN), os.path.join(root, BENCH)]
    run(VERILATOR + ['-Mdir', 'verilator'] + sources, folder, 'bench_build.log')
    text = run([os.path.join(folder, 'verilator', 'celer_cal_tb'), '+cases=' + cases] + BENCH_ARGUMENTS,
               folder, 'bench.log')
    for line in text.splitlines():
        if line.startswith(('FAIL', 'miss', 'plant cases')):
            print('logic: %s' % line, file=sys.stderr)
    return parse_bench(text)


def reset_test(root, folder):
    sources = [os.path.join(root, DESIGN), os.path.join(root, RESET_TEST)]
    run(ICARUS + ['-o', 'reset.vvp'] + sources, folder, 'reset_build.log')
    text = run(['vvp', '-n', 'reset.vvp'], folder, 'reset.log')
    for line in text.splitlines():
        if line.startswith('unknown'):
            print('logic: %s' % line, file=sys.stderr)
    return parse_reset(text)


# ---------------------------------------------------------------- bench
def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    root = os.path.abspath(os.getcwd())
    errors = []
    try:
        folder = work_folder(arguments[:1])
        check_tools()
    except BenchError as err:
        raise SystemExit('logic: %s' % err)

    # a plant cases file given by hand stands in for the product's
    cases = os.path.abspath(arguments[1]) if len(arguments) > 1 else os.path.join(root, CASES)

    for name, bench in (('failures', lambda: logic_bench(root, folder, cases)),
                        ('unknown_after_reset', lambda: reset_test(root, folder))):
        try:
            show(name, bench())
        except (BenchError, OSError) as err:
            errors.append(str(err))
    if errors:
        raise SystemExit('logic: %s' % '\nlogic: '.join(errors))


if __name__ == '__main__':
    main()
