import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import range_table  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.readlines()


def ranges(lines):
    return [line.split("|")[1].strip() for line in lines[2:]]


def test_each_row_gets_its_range():
    lines = range_table.add_range(read("range_table_good.md"))
    assert lines[0].startswith("| Range | Row |")
    assert ranges(lines) == ["0", "1", "1", "0 and 1"]


def test_rows_in_the_other_order():
    good = read("range_table_good.md")
    lines = range_table.add_range(good[:2] + good[2:][::-1])
    assert ranges(lines) == ["0 and 1", "1", "1", "0"]


def test_where_column_alone_names_range_one():
    assert range_table.row_range("gain", "tt rng=1.0") == "1"
    assert range_table.row_range("gain", "tt rng=0.0") == "0"
    assert range_table.row_range("gain", "tt vdd=3.0") == "0"


def test_ragged_row_fails():
    with pytest.raises(range_table.TableError):
        range_table.add_range(read("range_table_ragged.md"))


def test_empty_table_fails():
    with pytest.raises(range_table.TableError):
        range_table.add_range([])


def test_missing_file_fails(tmp_path):
    assert range_table.main([str(tmp_path / "absent.md")]) == 1


def test_table_without_header_fails():
    good = read("range_table_good.md")
    with pytest.raises(range_table.TableError):
        range_table.add_range(good[2:])
