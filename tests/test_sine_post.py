import numpy as np
import pytest

from scripts import loop_model, sine_post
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


def ideal_model(monkeypatch, tmp_path):
    """The model with ideal blocks in place of the corner's characterisation."""
    from tests.test_loop_model import ideal_rows

    def parameters(folder, mode):
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / "parameters.txt"
        loop_model.write_parameters(path, ideal_rows())
        return path

    monkeypatch.setattr(sine_post, "nominal_parameters", parameters)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_MODE", "1.0")


def test_file_round_trip(tmp_path, monkeypatch, capsys):
    # The model's own table as the transistors' agrees with the model exactly.
    ideal_model(monkeypatch, tmp_path)
    table = sine_post.model_table(tmp_path, 1)
    loop_signals.write(tmp_path / "sine.txt", table)
    assert sine_post.main() == 0
    values = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(values["track_err_pct"]) < 0.3
    assert float(values["model_diff_pct"]) == pytest.approx(0.0, abs=1e-9)


def test_model_difference_of_aligned_loops_is_small():
    table = loop_signals.table(sine, CYCLES)
    assert sine_post.model_difference_pct(table, table) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("slip", [-1, 1])
def test_model_difference_catches_a_latency_error(slip):
    assert sine_post.model_difference_pct(loop_signals.table(sine, CYCLES, slip=slip), loop_signals.table(sine, CYCLES)) > 0.5


def test_model_difference_catches_an_input_gain_error():
    louder = loop_signals.table(lambda t: 1.1 * sine(t), CYCLES)
    assert sine_post.model_difference_pct(louder, loop_signals.table(sine, CYCLES)) > 1.0


def test_model_that_cannot_run_fails(tmp_path, monkeypatch):
    loop_signals.write(tmp_path / "sine.txt", loop_signals.table(sine, CYCLES))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_MODE", "1.0")
    assert sine_post.main() == 1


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
