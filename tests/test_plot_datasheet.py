# ============================================================================
# test_plot_datasheet.py    Readers of the datasheet's plot generator
# ============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

from plot_datasheet import model_table, sndr_figures  # noqa: E402


def test_model_table_reads_its_count(tmp_path):
    path = tmp_path / "model.txt"
    path.write_text("table 2\n5.0e-01 6.7e+06\n1.1e+00 5.8e+07\ntau 1e-9\n")
    table = model_table(path)
    assert table.shape == (2, 2)
    assert table[1, 1] == 5.8e7


def test_short_or_missing_table_fails(tmp_path):
    path = tmp_path / "model.txt"
    path.write_text("table 3\n5.0e-01 6.7e+06\n")
    with pytest.raises(ValueError):
        model_table(path)
    path.write_text("tau 1e-9\n")
    with pytest.raises(ValueError):
        model_table(path)


def test_sndr_figures_per_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nsndr,tt,57.7,dB,x\nsndr,ss_cold,50.1,dB,x\nvco_min_input,tt,7,MHz,x\n")
    assert sndr_figures(path) == {"tt": 57.7, "ss_cold": 50.1}
    path.write_text("row,where,value,unit,netlist\nvco_min_input,tt,7,MHz,x\n")
    with pytest.raises(ValueError):
        sndr_figures(path)
