import numpy as np
import pytest

from scripts import sine_post
from scripts.waveform import MeasureError, read_table
from tests import loop_signals

CYCLES = 170
AMPLITUDE = 0.5 * 0.4  # -6 dBFS, differential volts


def sine(t):
    return AMPLITUDE * np.sin(2 * np.pi * t / (128 * loop_signals.PERIOD))


def test_aligned_loop_tracks():
    error = sine_post.track_error_pct(loop_signals.table(sine, CYCLES))
    assert error < 0.3


@pytest.mark.parametrize("slip", [-1, 1])
def test_one_cycle_slip_fails(slip):
    error = sine_post.track_error_pct(loop_signals.table(sine, CYCLES, slip=slip))
    assert error > 1.0


def test_input_twice_the_code_fails():
    columns = loop_signals.table(sine, CYCLES)
    columns["vin"] = 2 * columns["vin"]
    assert sine_post.track_error_pct(columns) > 1.0


def test_inverted_input_fails():
    columns = loop_signals.table(sine, CYCLES)
    columns["vin"] = -columns["vin"]
    assert sine_post.track_error_pct(columns) > 10


def test_short_run_fails():
    with pytest.raises(MeasureError):
        sine_post.track_error_pct(loop_signals.table(sine, 150))


def test_file_round_trip(tmp_path, monkeypatch, capsys):
    loop_signals.write(tmp_path / "sine.txt", loop_signals.table(sine, CYCLES))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sine_post.main() == 0
    line = capsys.readouterr().out.strip()
    assert line.startswith("track_err_pct = ") and float(line.split("=")[1]) < 0.3


def test_missing_column_fails(tmp_path, monkeypatch):
    columns = loop_signals.table(sine, CYCLES)
    del columns["vin"]
    loop_signals.write(tmp_path / "sine.txt", columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sine_post.main() == 1


def test_garbled_file_fails(tmp_path, monkeypatch):
    (tmp_path / "sine.txt").write_text("time clk rst_n code vin\n0 1 1 4\n1e-9 nan 1 4 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sine_post.main() == 1


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sine_post.main() == 1
