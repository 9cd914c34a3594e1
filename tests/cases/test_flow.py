# ----------------------------------------------------------------------
# test_flow.py  known answers for the flow's route and slack figures
# ----------------------------------------------------------------------
import os
import stat

import pytest

from meas import flow
from meas.flow import FlowError

# ---------------------------------------------------------------- router report
# three entries from a real report of celer_cal, routed for one iteration only
REPORT = '''violation type: Short
\tsrcs: net:kept\\[2\\] net:net59
\tbbox = (21.3200, 14.7200) - (21.4600, 14.8600) on Layer met1
violation type: Metal Spacing
\tsrcs: net:hit net:VSS
\tbbox = (17.7800, 21.9450) - (17.8600, 22.0300) on Layer met2
violation type: Cut Short
\tsrcs: net:_046_ net:VSS
\tbbox = (19.4000, 11.0650) - (19.4800, 11.1500) on Layer via
'''

ROUTER_LOG = '''[INFO DRT-0199]   Number of violations = 62.
    Completing 100% with 3 violations.
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0198] Complete detail routing.
'''


def test_clean_report_counts_zero():
    assert flow.route_violations('') == 0
    assert flow.route_violations('\n') == 0


def test_report_entries_are_counted():
    assert flow.route_violations(REPORT) == 3
    assert flow.route_violations(REPORT.split('violation type: Metal')[0]) == 1


@pytest.mark.parametrize('text', [
    REPORT.replace('\tbbox = (17.7800', '\tbox = (17.7800'),
    REPORT + 'violation type: Short\n',
    REPORT.replace('violation type: Cut Short\n', ''),
    'Number of violations = 0\n',
    '\tsrcs: net:hit net:VSS\n',
])
def test_garbled_report_fails(text):
    with pytest.raises(FlowError):
        flow.route_violations(text)


def test_router_log_gives_last_count():
    assert flow.router_count(ROUTER_LOG) == 3


@pytest.mark.parametrize('text', [ROUTER_LOG.replace('Complete detail routing', 'Start detail routing'),
                                  '[INFO DRT-0198] Complete detail routing.\n', ''])
def test_unfinished_router_log_fails(text):
    with pytest.raises(FlowError):
        flow.router_count(text)


# ---------------------------------------------------------------- slack
SLACK_LOG = '''OpenROAD 26Q2
[INFO ORD-0030] Using 1 thread(s).
max_delay/setup group clk
en_a$_DFF_NN0_/D (sky130_fd_sc_hd__dfrtp_1)    3.54    3.46    0.09 (MET)
slack setup -0.1234
slack hold 0.0567
'''


def test_corner_slack_known_answer():
    assert flow.corner_slack(SLACK_LOG) == {'setup': pytest.approx(-0.1234), 'hold': pytest.approx(0.0567)}


@pytest.mark.parametrize('text', [
    SLACK_LOG.replace('slack hold 0.0567\n', ''),
    SLACK_LOG.replace('0.0567', '0.05.67'),
    SLACK_LOG.replace('-0.1234', 'nan'),
    SLACK_LOG.replace('0.0567', '1000000000000000019884624838656.0000'),
    SLACK_LOG + 'slack setup 0.2000\n',
    SLACK_LOG + 'Warning: There are 2 unconstrained endpoints.\n',
    '[ERROR ORD-0007] no such file\n',
    '',
])
def test_bad_slack_output_fails(text):
    with pytest.raises(FlowError):
        flow.corner_slack(text)


def test_worst_takes_each_side_from_its_own_corner():
    slacks = {'slow': {'setup': -0.25, 'hold': 0.40}, 'fast': {'setup': 1.10, 'hold': 0.05}}
    assert flow.worst(slacks, ['slow', 'fast']) == {'setup': -0.25, 'hold': 0.05}
    assert flow.worst(slacks, ['fast', 'slow']) == {'setup': -0.25, 'hold': 0.05}


def test_worst_with_corners_swapped():
    slacks = {'slow': {'setup': 1.10, 'hold': 0.05}, 'fast': {'setup': -0.25, 'hold': 0.40}}
    assert flow.worst(slacks, ['slow', 'fast']) == {'setup': -0.25, 'hold': 0.05}


def test_worst_without_a_corner_fails():
    with pytest.raises(FlowError):
        flow.worst({'slow': {'setup': 0.1, 'hold': 0.1}}, ['slow', 'fast'])
    with pytest.raises(FlowError):
        flow.worst({}, [])


# ---------------------------------------------------------------- flow settings
def test_settings_are_read():
    text = 'CORNERS: slow fast\nSLOW_LIB_FILES: /lib/ss.lib\nmake: Nothing to be done\n'
    assert flow.flow_settings(text, ['CORNERS', 'SLOW_LIB_FILES']) == {'CORNERS': ['slow', 'fast'],
                                                                     'SLOW_LIB_FILES': ['/lib/ss.lib']}


def test_empty_setting_fails():
    with pytest.raises(FlowError):
        flow.flow_settings('CORNERS: slow fast\nFAST_LIB_FILES: \n', ['CORNERS', 'FAST_LIB_FILES'])


# ---------------------------------------------------------------- whole bench on stand-in tools
# The stand-in make writes the router's report and log, and the stand-in
# openroad prints the slack that its corner's Liberty name selects.
FAKE_MAKE = '''#!/bin/sh
case "$*" in
  *print-*) printf 'CORNERS: slow fast\\nSLOW_LIB_FILES: /lib/ss.lib\\nFAST_LIB_FILES: /lib/ff.lib\\n' ;;
  *finish*)
    [ -n "$FAKE_FLOW_FAILS" ] && exit 2
    mkdir -p reports/%(stage)s logs/%(stage)s results/%(stage)s
    [ -z "$FAKE_NO_REPORT" ] && printf '%%s' "$FAKE_REPORT" > reports/%(stage)s/5_route_drc.rpt
    printf '%%s' "$FAKE_ROUTER_LOG" > logs/%(stage)s/5_2_route.log ;;
esac
'''

FAKE_OPENROAD = '''#!/bin/sh
case "$CELER_LIB" in
  *ss.lib) printf 'slack setup %s\\nslack hold 0.4000\\n' "$FAKE_SLOW_SETUP" ;;
  *ff.lib) printf 'slack setup 1.1000\\nslack hold 0.0500\\n' ;;
esac
'''


@pytest.fixture
def tools(tmp_path, monkeypatch):
    bin_folder = tmp_path / 'bin'
    bin_folder.mkdir()
    for name, text in (('make', FAKE_MAKE % {'stage': flow.STAGE}), ('openroad', FAKE_OPENROAD)):
        path = bin_folder / name
        path.write_text(text)
        path.chmod(path.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv('PATH', '%s%s%s' % (bin_folder, os.pathsep, os.environ['PATH']))
    monkeypatch.setenv('FLOW_HOME', str(tmp_path))
    monkeypatch.setenv('PDK_ROOT', str(tmp_path))
    monkeypatch.setenv('FAKE_REPORT', REPORT)
    monkeypatch.setenv('FAKE_ROUTER_LOG', ROUTER_LOG)
    monkeypatch.setenv('FAKE_SLOW_SETUP', '-0.2500')
    return tmp_path / 'run'


def test_bench_prints_three_figures(tools, capsys):
    flow.flow_bench(str(tools))
    assert capsys.readouterr().out.splitlines() == ['route_violations = 3', 'setup_slack_ns = -0.25',
                                                    'hold_slack_ns = 0.05']


@pytest.mark.parametrize('variable, value', [('FAKE_NO_REPORT', '1'), ('FAKE_FLOW_FAILS', '1'),
                                             ('FAKE_SLOW_SETUP', 'INF'), ('FAKE_ROUTER_LOG', ''),
                                             ('FAKE_REPORT', 'violation type: Short\n')])
def test_bench_fails_on_missing_or_garbled_output(tools, monkeypatch, capsys, variable, value):
    monkeypatch.setenv(variable, value)
    with pytest.raises(FlowError):
        flow.flow_bench(str(tools))
    assert capsys.readouterr().out == ''


def test_bench_clears_an_earlier_run(tools, monkeypatch):
    flow.flow_bench(str(tools))
    monkeypatch.setenv('FAKE_NO_REPORT', '1')
    with pytest.raises(FlowError):
        flow.flow_bench(str(tools))
