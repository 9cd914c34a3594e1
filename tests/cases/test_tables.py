# ----------------------------------------------------------------------
# test_tables.py  datasheet tables from signoff values
# ----------------------------------------------------------------------
import importlib.util
import os

import pytest

spec = importlib.util.spec_from_file_location('tables', os.path.join('doc', 'tables.py'))
tables = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tables)

ROWS = [{'name': 'settling', 'max': 30, 'unit': 'ns'},
        {'name': 'speedup_samples', 'min': 15, 'unit': '%', 'samples': 2}]


def write(tmp_path, text):
    path = tmp_path / 'values.csv'
    path.write_text(text)
    return str(path)


def test_corners_least_greatest_and_misses(tmp_path):
    path = write(tmp_path, 'row,where,value,unit,netlist\n'
                           'settling,tt,14.3,ns,schematic\nsettling,slow,11.6,ns,schematic\n'
                           'settling,fast,31.0,ns,schematic\n'
                           'speedup_samples,tt sample 1,-2.7,%,schematic\n'
                           'speedup_samples,tt sample 2,26.1,%,schematic\n')
    text = tables.render(tables.read_values(path), 'a test run', ROWS)
    settling = next(line for line in text.splitlines() if line.startswith('settling'))
    assert settling.split()[5:11] == ['14.3', '11.6', '31', '11.6', '31', '1']
    samples = next(line for line in text.splitlines() if line.startswith('speedup_samples'))
    assert '-2.7' in samples and '26.1' in samples and '1 of 2' in samples


def test_least_and_greatest_in_both_orders():
    row = {'name': 'x', 'max': 1}
    assert tables.summary(row, {'tt': 2.0, 'slow': 1.0})[3:5] == ['1', '2']
    assert tables.summary(row, {'tt': 1.0, 'slow': 2.0})[3:5] == ['1', '2']


def test_limits_read_as_words():
    assert tables.limit({'min': 4, 'max': 4}) == 'exactly 4'
    assert tables.limit({'max': 30, 'unit': 'ns'}) == 'at most 30 ns'


def test_missing_row_fails(tmp_path):
    path = write(tmp_path, 'row,where,value,unit,netlist\nsettling,tt,14.3,ns,schematic\n')
    with pytest.raises(tables.TableError):
        tables.render(tables.read_values(path), 'a test run', ROWS)


def test_garbled_values_fail(tmp_path):
    with pytest.raises(tables.TableError):
        tables.read_values(write(tmp_path, 'row,where,value,unit,netlist\nsettling,tt,fast,ns,schematic\n'))
    with pytest.raises(tables.TableError):
        tables.read_values(write(tmp_path, 'name,value\nsettling,14\n'))
