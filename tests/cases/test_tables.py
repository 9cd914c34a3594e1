# ----------------------------------------------------------------------
# test_tables.py  datasheet tables from signoff values
# ----------------------------------------------------------------------
import importlib.util
import os

import pytest

spec = importlib.util.spec_from_file_location('tables', os.path.join('doc', 'tables.py'))
tables = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tables)

ROWS = [{'name': 'settling', 'figure': 'top.settle_ns', 'max': 30, 'unit': 'ns'},
        {'name': 'speedup_samples', 'figure': 'top.speedup_pct', 'min': 15, 'unit': '%', 'samples': 2}]

VALUES = ('row,where,value,unit,netlist\n'
          'settling,tt,14.3,ns,schematic\nsettling,slow,11.6,ns,schematic\n'
          'settling,fast,31.0,ns,schematic\n'
          'speedup_samples,tt sample 1,-2.7,%,schematic\n'
          'speedup_samples,tt sample 2,26.1,%,schematic\n')


def write(tmp_path, text, name='values.csv'):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def line_of(text, start):
    return next(line for line in text.splitlines() if line.startswith(start))


# ---------------------------------------------------------------- figures
def test_corners_least_greatest_worst_and_misses(tmp_path):
    text = tables.datasheet_table(tables.read_values(write(tmp_path, VALUES)), ROWS)
    cells = line_of(text, 'settling to 0.1 %').split('  ')
    cells = [cell.strip() for cell in cells if cell.strip()]
    assert cells[2:9] == ['14.3', '11.6', '31', '11.6', '31', 'fast', '1 of 3']
    assert cells[9] == 'schematic, core and comparators extracted'
    samples = line_of(text, 'settling saved, mismatch')
    assert '-2.7' in samples and '26.1' in samples and 'sample 1' in samples and '1 of 2' in samples


def test_worst_follows_the_limit_side():
    upper = {'name': 'x', 'max': 30}
    lower = {'name': 'y', 'min': 15}
    assert tables.worst(upper, {'tt': 14.0, 'slow': 20.0}) == 'slow'
    assert tables.worst(upper, {'tt': 20.0, 'slow': 14.0}) == 'tt'
    assert tables.worst(lower, {'tt': 14.0, 'slow': 20.0}) == 'tt'
    assert tables.worst(lower, {'tt': 20.0, 'slow': 14.0}) == 'slow'


def test_worst_of_a_band_is_the_nearer_edge():
    band = {'name': 'g', 'min': -1, 'max': 1}
    assert tables.worst(band, {'tt': -0.7, 'slow': 0.2}) == 'tt'
    assert tables.worst(band, {'tt': 0.2, 'slow': -0.7}) == 'slow'
    assert tables.worst(band, {'tt': 0.9, 'slow': -0.7}) == 'tt'


def test_least_and_greatest_in_both_orders(tmp_path):
    row = [{'name': 'settling', 'figure': 'top.settle_ns', 'max': 30}]
    for order in ((2.0, 1.0, 3.0), (3.0, 2.0, 1.0)):
        values = {'settling': dict(zip(tables.CORNERS, order))}
        cells = [cell.strip() for cell in line_of(tables.datasheet_table(values, row), 'settling').split('  ')
                 if cell.strip()]
        assert cells[5:7] == ['1', '3']


def test_summary_marks_a_miss_and_gives_the_range(tmp_path):
    text = tables.summary_table(tables.read_values(write(tmp_path, VALUES)), ROWS)
    assert '| settling to 0.1 %, calibrated code | at most 30 ns | 31 ns (missed) | fast | 11.6 to 31 | top |' in text
    assert '| -2.7 % (missed) | sample 1 | -2.7 to 26.1 |' in text


def test_cornerless_bench_names_its_place_not_tt(tmp_path):
    row = [{'name': 'flow_setup', 'figure': 'flow.setup_slack_ns', 'min': 0, 'unit': 'ns'}]
    values = {'flow_setup': {'tt': 0.078}}
    cells = [cell.strip() for cell in line_of(tables.datasheet_table(values, row), 'setup slack').split('  ')
             if cell.strip()]
    # no corner column holds it; least, greatest and the place follow the limit
    assert cells[2:6] == ['0.078', '0.078', 'slow and fast', '0 of 1']
    assert '| 0.078 ns | slow and fast | 0.078 | flow |' in tables.summary_table(values, row)
    logic = [{'name': 'logic_bench', 'figure': 'logic.failures', 'max': 0}]
    assert '| no corner (RTL) |' in tables.summary_table({'logic_bench': {'tt': 0.0}}, logic)


def test_cornerless_bench_at_a_corner_fails():
    row = [{'name': 'flow_setup', 'figure': 'flow.setup_slack_ns', 'min': 0}]
    with pytest.raises(tables.TableError):
        tables.summary_table({'flow_setup': {'tt': 0.078, 'slow': 0.05}}, row)
    with pytest.raises(tables.TableError):
        tables.summary_table({'flow_setup': {'slow': 0.05}}, row)


def test_limits_read_as_words():
    assert tables.limit({'min': 4, 'max': 4}) == 'exactly 4'
    assert tables.limit({'max': 30, 'unit': 'ns'}) == 'at most 30 ns'
    assert tables.limit({'min': -1, 'max': 1, 'unit': 'uS'}) == 'at least -1 uS, at most 1 uS'


# ---------------------------------------------------------------- documents
def test_fill_replaces_only_the_named_block():
    text = ('Intro.\n\n.. begin generated table: summary\n\nold\n\n.. end generated table\n\nAfter.\n')
    out = tables.fill(text, {'summary': 'NEW'}, 'CI run of abc')
    assert 'old' not in out and 'NEW' in out
    assert out.startswith('Intro.') and out.rstrip().endswith('After.')
    assert 'from the CI run of abc' in out
    assert tables.fill(out, {'summary': 'NEW'}, 'CI run of abc') == out


def test_fill_markdown_comments():
    text = '<!-- begin generated table: summary -->\nold\n<!-- end generated table -->\n'
    out = tables.fill(text, {'summary': '| a |'}, 'run')
    assert '| a |' in out and 'old' not in out and out.count('-->') == 3


# ---------------------------------------------------------------- bad input
def test_missing_row_fails(tmp_path):
    path = write(tmp_path, 'row,where,value,unit,netlist\nsettling,tt,14.3,ns,schematic\n')
    with pytest.raises(tables.TableError):
        tables.datasheet_table(tables.read_values(path), ROWS)


def test_garbled_values_fail(tmp_path):
    with pytest.raises(tables.TableError):
        tables.read_values(write(tmp_path, 'row,where,value,unit,netlist\nsettling,tt,fast,ns,schematic\n'))
    with pytest.raises(tables.TableError):
        tables.read_values(write(tmp_path, 'row,where,value,unit,netlist\nsettling,tt,nan,ns,schematic\n'))
    with pytest.raises(tables.TableError):
        tables.read_values(write(tmp_path, 'name,value\nsettling,14\n'))
    with pytest.raises(tables.TableError):
        tables.read_values(write(tmp_path, 'row,where,value,unit,netlist\n'))


def test_unknown_bench_or_label_fails():
    values = {'x': {'tt': 1.0}}
    with pytest.raises(tables.TableError):
        tables.datasheet_table(values, [{'name': 'x', 'figure': 'nobench.y', 'max': 2}])
    with pytest.raises(tables.TableError):
        tables.datasheet_table(values, [{'name': 'x', 'figure': 'top.y', 'max': 2}])


def test_unclosed_or_unknown_block_fails():
    with pytest.raises(tables.TableError):
        tables.fill('.. begin generated table: summary\nold\n', {'summary': 'NEW'}, 'run')
    with pytest.raises(tables.TableError):
        tables.fill('.. begin generated table: other\n.. end generated table\n', {'summary': 'NEW'}, 'run')


def test_every_configured_row_has_a_label_and_netlists():
    rows = sum((tables.rows_of(path) for path in (tables.SPEC_FILE, tables.PROJECT_FILE, tables.LAYOUT_FILE,
                                                          tables.COMPARATOR_FILE)), [])
    for row in rows:
        assert tables.label(row) and tables.source(row)


def test_cornerless_benches_are_those_of_the_configuration():
    with open(tables.PROJECT_FILE, 'rb') as handle:
        benches = tables.tomllib.load(handle)['bench']
    assert set(tables.NO_CORNER) == {bench['name'] for bench in benches if bench.get('no_corners')}


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(SystemExit, match='tables:'):
        tables.main(['tables.py', 'run'] + [str(tmp_path / 'none.csv')] * 3)
    with pytest.raises(SystemExit, match='usage'):
        tables.main(['tables.py', 'run', str(tmp_path / 'none.csv'), str(tmp_path / 'none.csv')])


# ---------------------------------------------------------------- pending rows
def test_pending_row_without_values_is_listed_as_not_run(tmp_path):
    values = tables.read_values(write(tmp_path, 'row,where,value,unit,netlist\nsettling,tt,14.3,ns,schematic\n'))
    text = tables.datasheet_table(values, ROWS, pending={'speedup_samples'})
    assert 'not run' in line_of(text, 'settling saved, mismatch')
    summary = tables.summary_table(values, ROWS, pending={'speedup_samples'})
    assert 'not run (pending)' in line_of(summary, '| settling saved, mismatch')
    with pytest.raises(tables.TableError):
        tables.datasheet_table(values, ROWS, pending={'settling'})


def test_pending_row_with_values_keeps_its_figures(tmp_path):
    text = tables.datasheet_table(tables.read_values(write(tmp_path, VALUES)), ROWS, pending={'speedup_samples'})
    assert '-2.7' in line_of(text, 'settling saved, mismatch')


def test_pending_rows_are_read_by_configuration(tmp_path):
    path = write(tmp_path, '# open items\n\nceler:spec:settling_long  not built\n'
                           'ncap_core:spec:cap_step  other configuration\nlong_bus  a part\n', 'pending')
    assert tables.pending_rows(path) == {'settling_long'}


def test_stretch_row_without_values_is_listed_as_not_run(tmp_path):
    values = tables.read_values(write(tmp_path, VALUES))
    stretch = {'name': 'noise_long', 'figure': 'loop_long.noise_uvrms', 'max': 300, 'stretch': True}
    text = tables.summary_table(values, ROWS + [stretch])
    assert 'not run (stretch)' in line_of(text, '| input noise')
