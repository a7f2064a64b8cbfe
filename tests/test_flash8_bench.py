import pytest

from scripts import flash8_bench
from scripts.comp_bench import TAPS, BenchError

HALF = 0.6
THRESHOLDS = [0.0032, -0.0021, 0.0007, -0.0113, 0.0151, 0.0, -0.0004, 0.0149]
TIMES = [(1.9e-9, 1.8e-9), (2.1e-9, 2.0e-9)] + [(1.0e-9, 0.9e-9)] * 6


def search(threshold, stuck=None):
    """The trials that the bench's bisection makes on an ideal comparator."""
    low, high = -flash8_bench.BRACKET, flash8_bench.BRACKET
    trials = []
    for step in range(flash8_bench.STEPS + 2):
        middle = low if step == 0 else high if step == 1 else (low + high) / 2
        decided = middle > threshold if stuck is None else stuck
        trials.append((middle, 2 * HALF if decided else 1e-6))
        if step > 1:
            low, high = (low, middle) if decided else (middle, high)
    return trials


def main_log(thresholds=THRESHOLDS, taps=TAPS, times=TIMES, stuck=None):
    lines = [f"half {HALF}"] + [f"tap {k} {taps[k]:.6g}" for k in range(8)]
    for k in range(8):
        lines += [f"trial {k} {middle:.8g} {volts:.6g}" for middle, volts in search(thresholds[k], stuck if k == 5 else None)]
        lines.append(f"tdec {k} {times[k][0]:.6g} {times[k][1]:.6g}")
    return "\n".join(lines) + "\n"


def ladder_log(errors=(0.0,) * 8, low=0.4005, high=0.7995):
    lines = [f"ends {low:.6g} {high:.6g}"]
    lines += [f"tap {k} {low + (k + 0.5) / 8 * (high - low) + errors[k]:.8g}" for k in range(8)]
    return "\n".join(lines) + "\n"


# OFFSETS

def test_known_offsets():
    found = flash8_bench.figures(main_log())
    for k, threshold in enumerate(THRESHOLDS):
        assert found[f"offset_t{k}_mv"] == pytest.approx(threshold * 1e3, abs=1e3 * flash8_bench.BRACKET / 2 ** flash8_bench.STEPS)


def test_offset_is_taken_from_the_tap_node():
    taps = list(TAPS)
    taps[2] += 0.002
    found = flash8_bench.figures(main_log(taps=taps))
    assert found["offset_t2_mv"] == pytest.approx(0.7 - 2.0, abs=0.1)


@pytest.mark.parametrize("large", [-0.012, 0.012])
def test_largest_offset_by_magnitude(large):
    thresholds = [0.001] * 8
    thresholds[6] = large
    assert flash8_bench.figures(main_log(thresholds))["offset_max_mv"] == pytest.approx(12.0, abs=0.1)


@pytest.mark.parametrize("stuck", [False, True])
def test_comparator_that_never_flips_fails(stuck):
    with pytest.raises(BenchError, match="comparator 5: .*not bracketed"):
        flash8_bench.figures(main_log(stuck=stuck))


# DECISION TIME

@pytest.mark.parametrize("rise, fall", [(3.4e-9, 0.7e-9), (0.7e-9, 3.4e-9)])
def test_slowest_edge_of_the_slowest_comparator(rise, fall):
    times = list(TIMES)
    times[4] = (rise, fall)
    found = flash8_bench.figures(main_log(times=times))
    assert found["tdec_ns"] == pytest.approx(3.4)
    assert found["tdec_t4_ns"] == pytest.approx(3.4)
    assert found["tdec_t1_ns"] == pytest.approx(2.1)


def test_failed_measure_fails():
    text = main_log().replace("tdec 3 1e-09 9e-10", "tdec 3")
    with pytest.raises(BenchError, match="garbled"):
        flash8_bench.figures(text)


def test_missing_decision_time_fails():
    text = "\n".join(line for line in main_log().splitlines() if not line.startswith("tdec 7"))
    with pytest.raises(BenchError, match="comparator 7"):
        flash8_bench.figures(text)


def test_empty_log_fails():
    with pytest.raises(BenchError):
        flash8_bench.figures("")


# LADDER

def test_known_tap_errors():
    errors = [0.0, 0.0003, 0.0, -0.0007, 0.0, 0.0, 0.0, 0.0]
    found = flash8_bench.tap_errors(ladder_log(errors))
    assert found["tap_t1_mv"] == pytest.approx(0.3, abs=1e-3)
    assert found["tap_t3_mv"] == pytest.approx(-0.7, abs=1e-3)
    assert found["tap_t0_mv"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("first, second", [(0.0004, -0.0009), (-0.0009, 0.0004)])
def test_largest_tap_error_by_magnitude(first, second):
    errors = [0.0] * 8
    errors[2], errors[5] = first, second
    assert flash8_bench.tap_errors(ladder_log(errors))["tap_max_mv"] == pytest.approx(0.9, abs=1e-3)


def test_tap_error_follows_the_string_ends():
    found = flash8_bench.tap_errors(ladder_log(low=0.41, high=0.79))
    assert found["tap_t7_mv"] == pytest.approx(0.0, abs=1e-3)


def test_ladder_log_without_ends_fails():
    text = "\n".join(ladder_log().splitlines()[1:])
    with pytest.raises(BenchError, match="reference"):
        flash8_bench.tap_errors(text)


def test_ladder_log_with_garbled_tap_fails():
    text = ladder_log().replace("tap 4 ", "tap 4 x", 1)
    with pytest.raises(BenchError, match="garbled"):
        flash8_bench.tap_errors(text)


# RUNS AND DECKS

def test_logs_of_a_good_run(tmp_path, capsys):
    (tmp_path / "main.log").write_text(main_log())
    (tmp_path / "ladder.log").write_text(ladder_log())
    assert flash8_bench.main(["--log", str(tmp_path / "main.log"), str(tmp_path / "ladder.log")]) == 0
    assert "tdec_ns = 2.1" in capsys.readouterr().out


def test_missing_log_fails(tmp_path, capsys):
    (tmp_path / "main.log").write_text(main_log())
    assert flash8_bench.main(["--log", str(tmp_path / "main.log"), str(tmp_path / "none.log")]) == 1
    assert "tdec_ns" not in capsys.readouterr().out


def test_deck_joins_one_more_string_and_loads_the_input():
    text = flash8_bench.deck("header.spice", "flash8.spice", 0, "stdcells.spice")
    lines = text.splitlines()
    assert sum(line.startswith("XRb") for line in lines) == 11
    assert sum(line.startswith("XCb") for line in lines) == 8
    assert not any(line.startswith(("XRa", "XCa")) for line in lines)
    assert any(line.startswith("XCI vin vssa cap_cmim") for line in lines)
    instance = next(line for line in lines if line.startswith("XF ")).split()
    assert instance[1:5] == ["vin", "refp", "refn", "stb"] and instance[-1] == "flash8" and len(instance) == 26
    assert "tran 0.5n 9.775e-07 0 2n" in text  # three narrow-mode strobes
