# ----------------------------------------------------------------------
# test_logic.py  known answers for the logic bench and its summaries
# ----------------------------------------------------------------------
import os
import re

import pytest

from meas import logic
from meas.logic import BenchError

ROOT = __file__.rsplit('/tests/', 1)[0]
CASES = os.path.join(ROOT, 'tests', 'cases', 'logic_cases.txt')
GARBLED = os.path.join(ROOT, 'tests', 'cases', 'logic_cases_garbled.txt')


# bench summary
def bench_log(failures=0, cases=47, checks=166970):
    return ('plant cases: 4 read from plant_cases.txt\n'
            'case ring_k00                     code 0, expected 0, done 1420.58 ns after release, 0 failures\n'
            'celer_cal_tb: %s failures, %s cases, %s checks\n'
            '- rtl/tb/celer_cal_tb.sv:604: Verilog $finish\n' % (failures, cases, checks))


@pytest.mark.parametrize('failures', [0, 1, 2, 3105])
def test_bench_failures_are_read(failures):
    assert logic.parse_bench(bench_log(failures)) == failures


@pytest.mark.parametrize('text', [
    '',
    bench_log().replace('celer_cal_tb: 0 failures', 'celer_cal_tb: failures'),
    bench_log().replace('0 failures,', 'x failures,'),
    bench_log().replace('0 failures,', '-1 failures,'),
    bench_log(failures=1.5),
    bench_log() + 'celer_cal_tb: 0 failures, 47 cases, 166970 checks\n',
    bench_log(cases=0),
    bench_log(checks=0),
    bench_log().split('celer_cal_tb:')[0],
])
def test_missing_or_garbled_bench_summary_fails(text):
    with pytest.raises(BenchError):
        logic.parse_bench(text)


# reset test summary
def reset_log(unknown=0, samples=558):
    return 'celer_cal_reset_tb: %s unknown output bits in %s samples\n$finish called at 1763000 (1ps)\n' % (
        unknown, samples)


@pytest.mark.parametrize('unknown', [0, 1, 16, 2232])
def test_unknown_bits_are_read(unknown):
    assert logic.parse_reset(reset_log(unknown)) == unknown


@pytest.mark.parametrize('text', [
    '',
    reset_log().replace('0 unknown', 'no unknown'),
    reset_log(unknown='x'),
    reset_log(samples=0),
    reset_log() + reset_log(),
    reset_log().replace('celer_cal_reset_tb', 'celer_cal_tb'),
])
def test_missing_or_garbled_reset_summary_fails(text):
    with pytest.raises(BenchError):
        logic.parse_reset(text)


# environment
def test_missing_tool_fails(monkeypatch, tmp_path):
    monkeypatch.setenv('PATH', str(tmp_path))
    with pytest.raises(BenchError, match='verilator'):
        logic.check_tools()


def test_folder_without_signoff_dir_or_argument_fails(monkeypatch):
    monkeypatch.delenv('SIGNOFF_DIR', raising=False)
    with pytest.raises(BenchError):
        logic.work_folder([])


def test_signoff_dir_comes_first(monkeypatch, tmp_path):
    monkeypatch.setenv('SIGNOFF_DIR', str(tmp_path / 'run'))
    assert logic.work_folder([str(tmp_path / 'hand')]) == str(tmp_path / 'run')


def test_failed_command_fails(tmp_path):
    with pytest.raises(BenchError):
        logic.run(['false'], str(tmp_path), 'false.log')


# the bench itself, built once
@pytest.fixture(scope='module')
def bench_folder(tmp_path_factory):
    folder = str(tmp_path_factory.mktemp('logic'))
    logic.logic_bench(ROOT, folder, CASES)
    return folder


def bench_run(folder, cases):
    return logic.run([os.path.join(folder, 'verilator', 'celer_cal_tb'), '+cases=' + cases]
                     + logic.BENCH_ARGUMENTS, folder, 'rerun.log')


def result_codes(text):
    return {name: (int(code), int(expected))
            for name, code, expected in re.findall(r'^case (\S+) +code (\d+), expected (\d+),', text, re.MULTILINE)}


def test_known_plant_cases(bench_folder):
    text = bench_run(bench_folder, CASES)
    codes = result_codes(text)
    # searches 8 4 6 5, 8 12 14 15, 8 4 2 1 and 8 12 10 11, then less one
    assert codes['from_code_6'] == (4, 4)
    assert codes['exactly_3'] == (14, 14)
    assert codes['just_above_3'] == (0, 0)
    assert codes['only_code_12'] == (10, 10)
    assert codes['ring_k00'] == (0, 0)
    assert codes['ring_k09'] == (7, 7)
    assert codes['ring_k16'] == (14, 14)
    assert 'plant cases: 4 read' in text
    assert logic.parse_bench(text) == 0


def test_garbled_plant_lines_fail(bench_folder):
    text = bench_run(bench_folder, GARBLED)
    assert logic.parse_bench(text) == 4
    assert 'plant cases: 1 read' in text
    for number in (2, 3, 4, 5):
        assert 'line %d of' % number in text


def test_missing_plant_file_fails(bench_folder, tmp_path):
    text = bench_run(bench_folder, str(tmp_path / 'absent.txt'))
    assert logic.parse_bench(text) == 1
    assert 'cannot open' in text
