import shutil
from pathlib import Path

import pytest

from scripts.sim_cost import CostError, main, run_cost, table

CASES = Path(__file__).parent / "cases" / "sim_cost"


def test_last_setting_of_cycles_counts():
    cost = run_cost(CASES / "dc" / "typ_mode_1_vin_0.5")
    assert cost["cycles"] == pytest.approx(8.25)
    assert cost["cpu"] == pytest.approx(33.0)
    assert cost["iterations"] == 1650
    assert cost["mode"] == 1


def test_table_covers_every_bench(capsys):
    rows = table(CASES)
    assert [(bench, name) for bench, name, _ in rows] == [("sine", "typ_mode_0"), ("dc", "typ_mode_1_vin_0.5")]
    assert main(["sim_cost", str(CASES)]) == 0
    out = capsys.readouterr().out
    # 854.25 s over 172.5 cycles
    assert "14.2 CPU-min over 172 cycles, 4.95 s a cycle" in out
    assert " 4.00 " in out and " 5.00 " in out


def test_missing_statistic_fails(tmp_path):
    folder = tmp_path / "dc" / "run"
    shutil.copytree(CASES / "dc" / "typ_mode_1_vin_0.5", folder)
    log = folder / "run.log"
    log.write_text(log.read_text().replace("Total analysis time", "Analysis time"))
    with pytest.raises(CostError, match="cpu"):
        run_cost(folder)
    assert main(["sim_cost", str(tmp_path)]) == 1


def test_missing_log_and_empty_folder_fail(tmp_path):
    (tmp_path / "dc" / "run").mkdir(parents=True)
    with pytest.raises(CostError):
        run_cost(tmp_path / "dc" / "run")
    with pytest.raises(CostError, match="no whole-circuit runs"):
        table(tmp_path / "nothing")


def test_stopped_run_is_marked(tmp_path, capsys):
    folder = tmp_path / "idd" / "typ_mode_1"
    shutil.copytree(CASES / "dc" / "typ_mode_1_vin_0.5", folder)
    log = folder / "run.log"
    log.write_text("doAnalyses: TRAN:  Timestep too small; time = 2e-06\n" + log.read_text())
    assert run_cost(folder)["stopped"]
    assert not run_cost(CASES / "dc" / "typ_mode_1_vin_0.5")["stopped"]
    assert main(["sim_cost", str(tmp_path)]) == 0
    assert "stopped early" in capsys.readouterr().out
