from pathlib import Path

import pytest

from scripts import logic_bench
from scripts.logic_bench import LogicError, figure, main, simulation_trouble

CASES = Path(__file__).parent / "cases" / "logic"


def test_counts_of_known_logs():
    # the logic bench under tests/faults/dcmr_dac_rising_edge.patch, and the reset test clean
    # and with dout left out of reset
    assert figure((CASES / "bench_dac_rising_edge.log").read_text(), "failures") == 16065
    assert figure((CASES / "reset_clean.log").read_text(), "reset_unknown") == 0
    assert figure((CASES / "reset_dout_not_reset.log").read_text(), "reset_unknown") == 4


def test_per_check_lines_are_not_the_count():
    text = (CASES / "bench_dac_rising_edge.log").read_text()
    assert "check acc: 6777 failures" in text
    with pytest.raises(LogicError, match="0 lines"):
        figure(text.replace("failures = 16065", ""), "failures")


@pytest.mark.parametrize("line", ["failures = many", "failures = -3", "failures = 1.5", "failures =", "failures = 2 checks"])
def test_garbled_line_fails(line):
    text = (CASES / "bench_dac_rising_edge.log").read_text().replace("failures = 16065", line)
    with pytest.raises(LogicError):
        figure(text, "failures")


def test_repeated_line_fails():
    text = (CASES / "reset_clean.log").read_text()
    with pytest.raises(LogicError, match="2 lines"):
        figure(text + "reset_unknown = 0\n", "reset_unknown")


def test_icarus_errors_are_found():
    assert simulation_trouble((CASES / "reset_clean.log").read_text()) is None
    assert simulation_trouble("reset_unknown = 0\nERROR: bench.sv:3: bad\n").startswith("ERROR:")
    assert simulation_trouble("FATAL: bench.sv:3: stop\n").startswith("FATAL:")


# RUNS
# Small benches in place of the real ones, which the sign-off runs.

def run_with(monkeypatch, tmp_path, capsys, text):
    bench = tmp_path / "bench.sv"
    bench.write_text(text)
    run = tmp_path / "run"
    run.mkdir()
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    monkeypatch.setattr(logic_bench, "BENCHES", [("failures", bench, [])])
    code = main([])
    return code, capsys.readouterr().out


def test_passing_bench_prints_its_count(monkeypatch, tmp_path, capsys):
    code, out = run_with(monkeypatch, tmp_path, capsys, 'module b; initial begin $display("failures = 3"); $finish; end endmodule\n')
    assert code == 0 and out == "failures = 3\n"


@pytest.mark.parametrize("text", [
    'module b; initial $display("failures = 0") endmodule\n',
    'module b; initial begin $display("failures = 0"); $fatal(1, "stop"); end endmodule\n',
    'module b; initial begin $display("failures = 0"); $error("bad"); $finish; end endmodule\n',
    'module b; initial $display("cycles = 10"); endmodule\n',
], ids=["compile", "fatal", "error", "no count"])
def test_failed_bench_prints_no_figure(monkeypatch, tmp_path, capsys, text):
    code, out = run_with(monkeypatch, tmp_path, capsys, text)
    assert code == 1 and out == ""
