import pytest

from scripts import flash8_bench
from scripts.comp_bench import TAPS, BenchError

HALF = 0.6
THRESHOLDS = [0.0032, -0.0021, 0.0007, -0.0113, 0.0151, 0.0, -0.0004, 0.0149]
TIMES = [(1.9e-9, 1.8e-9), (2.1e-9, 2.0e-9)] + [(1.0e-9, 0.9e-9)] * 6


def search(threshold, centre=0.0, stuck=None):
    """The trials that the bench's windowed bisection makes on an ideal comparator, and its final bracket."""
    trials = []

    def bisect(low, high):
        while high - low > flash8_bench.RESOLUTION * 1.001:
            middle = (low + high) / 2
            decided = middle > threshold if stuck is None else stuck
            trials.append((middle, 2 * HALF if decided else 1e-6))
            low, high = (low, middle) if decided else (middle, high)
        return low, high

    low, high = bisect(centre - flash8_bench.WINDOW, centre + flash8_bench.WINDOW)
    if all(volts < HALF for _, volts in trials):
        high = flash8_bench.BRACKET
    if all(volts > HALF for _, volts in trials):
        low = -flash8_bench.BRACKET
    return trials, bisect(low, high)


def main_log(thresholds=THRESHOLDS, taps=TAPS, times=TIMES, stuck=None):
    lines = [f"half {HALF}"] + [f"tap {k} {taps[k]:.6g}" for k in range(8)]
    centre, edge = 0.0, flash8_bench.BRACKET - flash8_bench.WINDOW
    for k in range(8):
        trials, (low, high) = search(thresholds[k], centre, stuck if k == 5 else None)
        lines += [f"trial {k} {middle:.8g} {volts:.6g}" for middle, volts in trials]
        lines.append(f"tdec {k} {times[k][0]:.6g} {times[k][1]:.6g}")
        centre = min(max((low + high) / 2, -edge), edge)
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
    assert "tran 0.5n 6.6e-07 0 10n" in text  # until 8 ns after the third narrow-mode strobe


def test_window_takes_seven_trials():
    rising = [0.0040, 0.0052, 0.0017, 0.0019, 0.0050, 0.0090, 0.0136, 0.0245]
    counts = [line.split()[1] for line in main_log(rising).splitlines() if line.startswith("trial ")]
    assert [counts.count(str(k)) for k in range(8)] == [7] * 8
    counts = [line.split()[1] for line in main_log().splitlines() if line.startswith("trial ")]
    assert counts.count("4") > 7  # 26 mV above the comparator below


@pytest.mark.parametrize("far", [0.047, -0.066, 0.0795])
def test_threshold_beyond_the_window_is_found(far):
    thresholds = list(THRESHOLDS)
    thresholds[4] = far
    found = flash8_bench.figures(main_log(thresholds))
    assert found["offset_t4_mv"] == pytest.approx(far * 1e3, abs=flash8_bench.RESOLUTION * 1e3)
    assert found["offset_t5_mv"] == pytest.approx(0.0, abs=flash8_bench.RESOLUTION * 1e3)


def test_threshold_beyond_the_range_fails():
    thresholds = list(THRESHOLDS)
    thresholds[6] = 0.085
    with pytest.raises(BenchError, match="comparator 6: the threshold is not bracketed"):
        flash8_bench.figures(main_log(thresholds))


def test_search_cut_short_fails():
    trials, _ = search(THRESHOLDS[0])
    last = f"trial 0 {trials[-1][0]:.8g} {trials[-1][1]:.6g}"
    text = main_log().replace(last + "\n", "")
    with pytest.raises(BenchError, match="comparator 0: the search ended with a bracket"):
        flash8_bench.figures(text)


def test_deck_searches_each_window_then_the_range():
    text = flash8_bench.deck("header.spice", "flash8.spice", 1, "stdcells.spice")
    assert text.count("\nwhile hi - lo gt 0.000312812\n") == 16
    assert text.count("\nlet lo = centre - 0.02\n") == 8
