"""Datasheet corner table"""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import datasheet_table  # noqa: E402

VALUES = """row,where,value,unit,netlist
sndr,tt,73.1,dB,schematic
sndr,ss_hot,72.4,dB,schematic
power,tt input_fs=0.5,1.25,mW,schematic
sndr_mismatch,"ss_hot, mean of 40 samples",1.0,,schematic
gain,ss_hot sample 1,56.5,dB,schematic
gain,ss_hot sample 2,55.1,dB,schematic
"""


def test_values_by_row_and_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    values = datasheet_table.read_values(str(path))
    assert values["sndr"]["ss_hot"] == (72.4, "dB")
    assert datasheet_table.corner_value(values["power"], "tt") == [1.25]
    assert datasheet_table.corner_value(values["sndr_mismatch"], "ss_hot") == [1.0]
    assert sorted(datasheet_table.corner_value(values["gain"], "ss_hot")) == [55.1, 56.5]
    assert datasheet_table.corner_value(values["gain"], "ss_cold") == []


@pytest.mark.parametrize("found", [[55.1, 56.5], [56.5, 55.1]])
def test_worst_in_either_order(found):
    assert datasheet_table.worst("at least 50", found) == 55.1
    assert datasheet_table.worst("at most 60", found) == 56.5


@pytest.mark.parametrize("text", ["", "row,where\nsndr,tt\n", "row,where,value,unit\nsndr,tt,fast,dB\n"])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values(str(path))


def test_missing_values_fail(tmp_path):
    with pytest.raises(datasheet_table.TableError, match="no values"):
        datasheet_table.read_values(str(tmp_path / "none.csv"))


def test_limits_keep_the_file_order(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\n[[spec]]\nname = "b"\nfigure = "x.y"\nmin = 3\nunit = "dB"\n'
                    '[[spec]]\nname = "a"\nfigure = "x.z"\nmax = 1\nstretch = true\n')
    assert datasheet_table.limits(str(path)) == [("b", "x.y", "at least 3", False), ("a", "x.z", "at most 1", True)]
