import shutil
from pathlib import Path

import pytest

from scripts import datasheet_table, plot_datasheet

CASES = Path("tests/cases/datasheet")


# TABLE

def test_rows_follow_signoff_table_with_their_source():
    table = datasheet_table.markdown([(CASES / "config.toml", CASES / "table.md")]).splitlines()
    assert table[2] == "| model_sndr_wide | at least 72 | 77.225 | dB | typ sample 2 | model | met |"
    assert table[3].startswith("| stretch_sndr_narrow (stretch) | at least 80 | 77.505 | dB | slow_hot sample 1 | model | missed")
    assert table[4] == "| idd_wide | at most 1000 | 677.4 | uA | typ mode=1 | transistors, extracted quantizer, logic as cells | met |"
    assert table[5] == "| dc_mean_wide | at most 1 | 0.2604 | %FS | typ mode=1 vin=0.5 | transistors, extracted quantizer | met |"
    assert table[6] == "| agree_wide | at most 0.5 | 0.26042 | %FS | typ mode=1 vin=-0.5 | model against transistors, extracted quantizer | met |"
    assert len(table) == 7


def test_unknown_row_fails(tmp_path):
    text = (CASES / "table.md").read_text().replace("supply, wide", "supply, narrow")
    (tmp_path / "table.md").write_text(text)
    with pytest.raises(datasheet_table.TableError, match="names 0 rows"):
        datasheet_table.markdown([(CASES / "config.toml", tmp_path / "table.md")])


def test_garbled_table_fails(tmp_path):
    lines = (CASES / "table.md").read_text().splitlines()
    (tmp_path / "table.md").write_text("\n".join(lines[:3] + ["| supply, wide | at most 1000 | 677.4 |"]))
    with pytest.raises(datasheet_table.TableError, match="3 cells"):
        datasheet_table.markdown([(CASES / "config.toml", tmp_path / "table.md")])
    (tmp_path / "table.md").write_text("")
    with pytest.raises(datasheet_table.TableError, match="no rows"):
        datasheet_table.markdown([(CASES / "config.toml", tmp_path / "table.md")])


def test_datasheet_without_markers_fails(tmp_path):
    (tmp_path / "datasheet.md").write_text("no markers\n")
    shutil.copy(CASES / "table.md", tmp_path / "table.md")
    code = datasheet_table.main([str(tmp_path / "datasheet.md"), "run", str(CASES / "config.toml"), str(tmp_path)])
    assert code == 1
    assert (tmp_path / "datasheet.md").read_text() == "no markers\n"


# LOGS

def test_figures_and_measures_are_read():
    assert plot_datasheet.figures(CASES / "command.log") == {"sndr_wide_db": 77.2249, "peak_wide_dbfs": -2.0, "noise_wide_uvrms": 19.0504}
    assert plot_datasheet.measured(CASES, "analog_a") == pytest.approx(-6.19234e-4)
    assert plot_datasheet.measured(CASES, "digital_a") == pytest.approx(-5.82e-5)


def test_missing_measure_fails(tmp_path):
    (tmp_path / "idd.log").write_text("supply_ua = 677.4\n")
    with pytest.raises(plot_datasheet.DatasheetError, match="no analog_a"):
        plot_datasheet.measured(tmp_path, "analog_a")


def test_garbled_figure_fails(tmp_path):
    (tmp_path / "command.log").write_text("sndr_wide_db = 77.2.4\n")
    with pytest.raises(plot_datasheet.DatasheetError, match="unreadable"):
        plot_datasheet.figures(tmp_path / "command.log")
