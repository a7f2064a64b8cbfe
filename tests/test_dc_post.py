import numpy as np
import pytest

from scripts import dc_post
from scripts.waveform import MeasureError
from tests import loop_signals

CYCLES = 140


def steady(volts):
    return lambda t: volts


def alternating_codes(columns, low, high):
    """Codes low and high on alternate cycles, so the mean is known exactly."""
    start = loop_signals.RESET_CYCLES * loop_signals.PERIOD
    cycle = np.floor((columns["time"] - start) / loop_signals.PERIOD).astype(int)
    columns["code"] = np.where(cycle < 0, 4.0, np.where(cycle % 2 == 0, float(low), float(high)))
    return columns


def test_known_mean():
    columns = alternating_codes(loop_signals.table(steady(0.15), CYCLES), 5, 6)
    error, mean = dc_post.mean_error_pct(columns)
    assert mean == pytest.approx(0.375)
    assert error == pytest.approx(0.0, abs=1e-9)


def test_offset_input_is_seen():
    columns = alternating_codes(loop_signals.table(steady(0.16), CYCLES), 5, 6)
    error, _ = dc_post.mean_error_pct(columns)
    assert error == pytest.approx(2.5, rel=1e-6)


@pytest.mark.parametrize("volts", [-0.2, 0.0, 0.2])
def test_ideal_loop_within_limit(volts):
    error, _ = dc_post.mean_error_pct(loop_signals.table(steady(volts), CYCLES))
    assert error < 1.0


def test_inverted_sign_fails():
    columns = loop_signals.table(steady(0.2), CYCLES)
    columns["vin"] = -columns["vin"]
    error, _ = dc_post.mean_error_pct(columns)
    assert error > 90


def test_code_between_levels_fails():
    columns = loop_signals.table(steady(0.0), CYCLES)
    columns["code"] = columns["code"] + 0.5
    with pytest.raises(MeasureError):
        dc_post.mean_error_pct(columns)


def test_reset_never_released_fails():
    columns = loop_signals.table(steady(0.0), CYCLES)
    columns["rst_n"] = np.zeros_like(columns["rst_n"])
    with pytest.raises(MeasureError):
        dc_post.mean_error_pct(columns)


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dc_post.main() == 1


def test_logic_not_running_fails():
    columns = loop_signals.table(steady(0.0), CYCLES)
    columns["code"] = np.zeros_like(columns["code"])
    with pytest.raises(MeasureError):
        dc_post.mean_error_pct(columns)
