# ----------------------------------------------------------------------
# test_crossings.py  known answers for the crossing-run parser
# ----------------------------------------------------------------------
import pytest

from meas import crossings
from meas.crossings import ParseError

OUTPUT = """\
ol x4: dc_gain_db=67.416, gain_neg_db=64.627, gain_pos_db=64.627, gain_sign=1
row dc_gain, met on the schematic: 67.4159 dB (at least 60) at x4
Not a sign-off. Schematic of bias_gen, tgate, fc_ota, cmfb_amp, ncap_load; runs in build/crossings/x4_ol/spec
"""


# summary lines
def test_summary_line_gives_its_figures():
    summary = crossings.parse_summary('cmfb fast vdd=1.7: pm_mid_deg=54.991, pm_deg=54.991, ugf_mhz=21.082',
                                      'cmfb', 'fast')
    assert summary.label == 'fast vdd=1.7'
    assert list(summary.figures) == ['pm_mid_deg', 'pm_deg', 'ugf_mhz']
    assert summary.figures['pm_deg'].least == pytest.approx(54.991)
    assert summary.figures['ugf_mhz'].text == '21.082'
    assert not summary.fault


def test_summary_line_of_two_samples_gives_range_and_sigma():
    summary = crossings.parse_summary(
        'cmp x4 mismatch: vos_mv=-4.685..-2.715(sigma 1.39), kick_peak_fc=33.782..33.937(sigma 0.109)',
        'cmp', 'x4')
    figure = summary.figures['vos_mv']
    assert (figure.least, figure.greatest, figure.sigma) == pytest.approx((-4.685, -2.715, 1.39))


def test_summary_line_counts_figures_left_off():
    summary = crossings.parse_summary('top x5: gain_error_pct=0.21, settle_ns=1.2e+01 and 4 more', 'top', 'x5')
    assert summary.figures['settle_ns'].least == pytest.approx(12.0)
    assert summary.unshown == 4


def test_figure_printed_as_none_has_no_number():
    summary = crossings.parse_summary('startup x4: startup_us=none, startup_from_ramp_start_us=1.5', 'startup', 'x4')
    assert summary.figures['startup_us'].least is None


def test_summary_of_failed_run_keeps_the_fault():
    summary = crossings.parse_summary('top x5: ngspice exited with 1; see build/crossings/x5_top/run.log',
                                      'top', 'x5')
    assert summary.figures == {}
    assert summary.fault.startswith('ngspice exited with 1')


def test_garbled_figure_raises():
    with pytest.raises(ParseError):
        crossings.parse_summary('ol x4: dc_gain_db=67.416, gain_neg_db=6x.6', 'ol', 'x4')


def test_figure_that_is_no_number_raises():
    with pytest.raises(ParseError):
        crossings.parse_summary('ol x4: dc_gain_db=high', 'ol', 'x4')


def test_summary_of_another_corner_raises():
    with pytest.raises(ParseError):
        crossings.parse_summary('ol x45: dc_gain_db=67.416', 'ol', 'x4')


# row lines
def test_row_line_met():
    row = crossings.parse_row('row dc_gain, met on the schematic: 67.4159 dB (at least 60) at x4')
    assert (row.name, row.status, row.unit, row.limit, row.where) == ('dc_gain', 'met', 'dB', 'at least 60', 'x4')
    assert row.value == pytest.approx(67.4159)
    assert row.text == '67.4159'


def test_row_line_missed():
    row = crossings.parse_row('row startup, missed on the schematic: 1.2034 us (at most 1) at slow temp=85.0')
    assert (row.status, row.limit, row.where) == ('missed', 'at most 1', 'slow temp=85.0')
    assert row.value == pytest.approx(1.2034)


def test_row_line_without_unit_and_with_samples():
    row = crossings.parse_row('row quiet_after_done, met: 0 (at most 0) at x5')
    assert (row.value, row.unit) == (0, '')
    row = crossings.parse_row('row cmp_offset, met on the schematic: 1.392972 mV (at most 4) at x4, sigma of 2 samples')
    assert row.where == 'x4, sigma of 2 samples'


def test_row_not_measured_keeps_the_fault():
    row = crossings.parse_row('row settling, not measured: bench top: ngspice exited with 1')
    assert row.status == 'not measured'
    assert row.value is None


def test_garbled_row_line_raises():
    with pytest.raises(ParseError):
        crossings.parse_row('row dc_gain, passed: 67.4159 dB (at least 60) at x4')
    with pytest.raises(ParseError):
        crossings.parse_row('row dc_gain, met on the schematic: about 67 dB')


# whole output
def test_output_gives_summary_and_rows():
    summary, rows = crossings.parse_output(OUTPUT, 'ol', 'x4')
    assert summary.figures['dc_gain_db'].least == pytest.approx(67.416)
    assert [row.name for row in rows] == ['dc_gain']


def test_output_without_summary_raises():
    text = '\n'.join(line for line in OUTPUT.splitlines() if not line.startswith('ol '))
    with pytest.raises(ParseError):
        crossings.parse_output(text, 'ol', 'x4')
    with pytest.raises(ParseError):
        crossings.parse_output('', 'ol', 'x4')


def test_output_of_another_bench_raises():
    with pytest.raises(ParseError):
        crossings.parse_output(OUTPUT, 'cmfb', 'x4')


# deck header
HEADER = """\
* run at ss, 1.7 V, -40 C, res low, cap low
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_low__cap_low.spice
.option seed=1
.temp -40
.param vdd=1.7
"""


def test_header_at_the_crossing_passes(tmp_path):
    path = tmp_path / 'run.sp'
    path.write_text(HEADER)
    assert crossings.check_header(str(path), crossings.CROSSINGS[3]) == []


def test_header_at_another_setting_is_reported(tmp_path):
    path = tmp_path / 'run.sp'
    path.write_text(HEADER)
    problems = crossings.check_header(str(path), crossings.CROSSINGS[2])
    assert len(problems) == 2
    assert any(problem.startswith('temp is -40.0') for problem in problems)
    assert any(problem.startswith('passives is low') for problem in problems)


def test_header_without_temperature_is_reported(tmp_path):
    path = tmp_path / 'run.sp'
    path.write_text(HEADER.replace('.temp -40\n', ''))
    assert crossings.check_header(str(path), crossings.CROSSINGS[3]) == ['no temp in %s' % path]


def test_drawn_cells_are_those_with_a_layout(tmp_path):
    path = tmp_path / 'celer.toml'
    path.write_text('[[cell]]\nname = "core"\nlayout = "build/gds/core.gds"\n\n'
                    '[[cell]]\nname = "buf"\nschematic = ""\n\n'
                    '[[cell]]\nname = "latch"\nlayout = "build/gds/latch.gds"\n')
    assert crossings.drawn_cells(str(path)) == ['core', 'latch']


def test_drawn_cells_without_configuration_fail(tmp_path):
    with pytest.raises(OSError):
        crossings.drawn_cells(str(tmp_path / 'missing.toml'))
