# ============================================================================
# test_datasheet_rows.py    Datasheet row table from sign-off values
# ============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

from datasheet_rows import table, values, worst  # noqa: E402

BAND = {"name": "band", "figure": "vco.f_mhz", "min": 2, "max": 12, "unit": "MHz"}
FLOOR = {"name": "floor", "figure": "sndr.sndr_db", "min": 46, "unit": "dB"}


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_worst_is_nearest_either_limit():
    assert worst(BAND, [3.0, 11.5]) == (11.5, 0.5)
    assert worst(BAND, [11.5, 3.0]) == (11.5, 0.5)
    assert worst(BAND, [2.2, 9.0]) == (2.2, pytest.approx(0.2))


def test_missed_limit_gives_negative_margin():
    assert worst(FLOOR, [44.0, 50.0]) == (44.0, -2.0)


def test_values_grouped_by_corner(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\n"
                           "band,tt,7.4,MHz,schematic\n"
                           "band,ss_cold temp=85 sample 2,3.5,MHz,schematic\n"
                           "band,ss_cold temp=-20 sample 1,4.0,MHz,schematic\n")
    figures = values(path)
    assert figures["band"]["tt"] == [7.4]
    assert figures["band"]["ss_cold"] == [3.5, 4.0]


def test_table_marks_unmet_and_missing(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\nfloor,tt,44,dB,model\n")
    text = table([FLOOR, BAND], values(path), "a test run")
    assert "a test run" in text
    assert "unmet" in text
    assert "not measured" in text


def test_garbled_values_fail(tmp_path):
    with pytest.raises(ValueError):
        values(write(tmp_path, "something else entirely\n1,2\n"))
    with pytest.raises(ValueError):
        values(write(tmp_path, "row,where,value\nband,tt,seven\n"))


def test_missing_values_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        values(tmp_path / "absent.csv")
