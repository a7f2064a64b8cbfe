import pytest

from scripts import char_thresholds as char
from scripts.comp_bench import PERIOD, TAPS

VDDD = 1.2
OFFSETS_P = [0.0041, 0.0052, 0.0017, 0.0019, 0.0050, 0.0091, 0.0136, 0.0243]
OFFSETS_N = [0.0035, 0.0061, 0.0008, 0.0030, 0.0079, 0.0148, 0.0252, 0.0381]
TAP_ERRORS = [0.0002, -0.0001, 0.0, 0.0001, -0.0002, 0.0, 0.0001, -0.0003]


def bases(side, taps=char.ALL_TAPS):
    searched = [7 - tap if side == "n" else tap for tap, _ in char.plan(taps)]
    return [TAPS[searched[0]]] + [TAPS[tap] for tap in searched]


def ideal_search(offsets_p, offsets_n, undecided=None, taps=char.ALL_TAPS):
    """The levels and decisions that the deck's search gives on ideal comparators, strobe by strobe."""
    thresholds = {"p": [TAPS[k] + offsets_p[k] for k in range(8)], "n": [TAPS[k] + offsets_n[k] for k in range(8)]}
    strobes = [(None, 0.0)] + char.plan(taps)
    state = {"p": 0.0, "n": 0.0}
    decided = {f"v(d{side}{k})": 0.0 for side in "pn" for k in range(8)}
    rows = []
    for strobe, (tap, step) in enumerate(strobes):
        levels = {side: bases(side, taps)[strobe] + state[side] for side in "pn"}
        before = dict(decided)
        decided = {f"v(d{side}{k})": VDDD if levels[side] > thresholds[side][k] else 0.0 for side in "pn" for k in range(8)}
        if undecided is not None and strobe == undecided:
            decided[f"v(dp{tap})"] = VDDD / 2
        rows.append((strobe, levels, before, dict(decided)))
        if tap is not None:
            state["p"] += step if decided[f"v(dp{tap})"] < VDDD / 2 else -step
            state["n"] += step if decided[f"v(dn{7 - tap})"] < VDDD / 2 else -step
    return rows


def waves_text(rows, period):
    """The search as wrdata writes it, with time points at every read and after every step."""
    points = []

    def point(time, levels, decisions):
        values = {"v(vddd)": VDDD, "v(levelp)": levels["p"], "v(leveln)": levels["n"], **decisions,
                  **{f"v(xq.t{k})": TAPS[k] + TAP_ERRORS[k] for k in range(8)}}
        points.append(" ".join(f"{time:.9e} {values[name]:.9e}" for name in char.WAVES))

    point(0.0, rows[0][1], rows[0][2])
    for strobe, levels, before, after in rows:
        point(char.edge(strobe, period) - char.READ_BEFORE, levels, before)
        point(char.edge(strobe, period) + 3e-9, levels, after)
        point(char.edge(strobe, period) + period / 2 - char.READ_BEFORE, levels, after)
        if strobe + 1 < len(rows):
            point(char.window(strobe, period) + 2 * char.STEP_RAMP + char.STEP_TOP, rows[strobe + 1][1], after)
    point(char.edge(len(rows) - 1, period) + period / 2, rows[-1][1], rows[-1][3])
    return "\n".join(points) + "\n"


@pytest.fixture
def waves(tmp_path):
    def write(rows, period=PERIOD[1]):
        path = tmp_path / "waves.txt"
        path.write_text(waves_text(rows, period))
        return path
    return write


# SCHEDULE

def test_every_tap_is_searched_to_the_resolution():
    found = char.plan()
    assert [tap for tap, _ in found] == sorted(tap for tap, _ in found)
    for k in range(8):
        steps = [step for tap, step in found if tap == k]
        assert steps[-1] == char.RESOLUTION / 2
        assert all(later == earlier / 2 for earlier, later in zip(steps, steps[1:]))
    reach = [sum(step for tap, step in found if tap == k) - char.RESOLUTION / 2 for k in range(8)]
    assert reach[0] == pytest.approx(0.124)
    assert reach[1:] == pytest.approx([0.060] * 7)


def test_gates_carry_each_step_as_area():
    period = PERIOD[0]
    for k in range(8):
        points = char.gate_points(k, period)
        assert all(later[0] > earlier[0] for earlier, later in zip(points, points[1:]))
        area = sum((later[0] - earlier[0]) * (later[1] + earlier[1]) / 2 for earlier, later in zip(points, points[1:]))
        steps = sum(step for tap, step in char.plan() if tap == k)
        assert area / (char.STEP_RAMP + char.STEP_TOP) == pytest.approx(steps)


def test_steps_fall_in_phase_2():
    for period in PERIOD.values():
        for strobe in range(1, len(char.plan()) + 1):
            start = char.window(strobe, period)
            assert start > char.edge(strobe, period) + period / 2
            assert start + 2 * char.STEP_RAMP + char.STEP_TOP < char.edge(strobe + 1, period) - 10e-9


def test_bases_move_between_searches():
    for mirrored in (False, True):
        points = char.base_points(PERIOD[1], mirrored)
        assert all(later[0] > earlier[0] for earlier, later in zip(points, points[1:]))
        levels = sorted({value for _, value in points}, reverse=mirrored)
        assert levels == pytest.approx(TAPS if not mirrored else TAPS[::-1])


# DECK

def test_deck_drives_both_inputs_through_the_source():
    text = char.deck("header.spice", "cells.spice", 1, char.TRIAL_SOURCE)
    lines = text.splitlines()
    for side in "pn":
        assert f"RA{side} level{side} mid{side} 580" in lines
        assert f"LA{side} mid{side} x2{side} 7.6e-06" in lines
        assert f"RB{side} level{side} x2{side} 1900" in lines
        assert f"RC{side} x2{side} plate{side} 15" in lines
        assert f"CS{side} plate{side} vssa 2.6e-13" in lines
    assert "XSTB stb clk vddd vssd sg13g2_buf_4" in lines
    assert "XWSTB stb vssd cparasitic C=40f" in lines
    assert sum(line.startswith(".ic ") for line in lines) == 1
    assert "tanh(8*(1 - 2*v(dn0)/v(vddd)))" in text and "tanh(8*(1 - 2*v(dp7)/v(vddd)))" in text


@pytest.mark.parametrize("source", [{}, char.TRIAL_SOURCE | {"zout_r1_ohm": 0}, char.TRIAL_SOURCE | {"zout_l_h": -1},
                                    char.TRIAL_SOURCE | {"zout_r2_ohm": 100.0}, char.TRIAL_SOURCE | {"zout_c_f": "x"}])
def test_bad_source(source):
    with pytest.raises(char.CharError):
        char.deck("header.spice", "cells.spice", 1, source)


# READING THE WAVES

@pytest.mark.parametrize("mode", [0, 1])
def test_known_thresholds(waves, mode):
    period = PERIOD[mode]
    times, values = char.read_waves(waves(ideal_search(OFFSETS_P, OFFSETS_N), period))
    found = char.results(times, values, period)
    assert found["taps"] == pytest.approx([TAPS[k] + TAP_ERRORS[k] for k in range(8)])
    for key, offsets in (("thp", OFFSETS_P), ("thn", OFFSETS_N)):
        for k in range(8):
            assert found[key][k] == pytest.approx(TAPS[k] + offsets[k], abs=char.RESOLUTION / 2 + 1e-9)


def test_search_out_of_range_fails(waves):
    offsets = list(OFFSETS_P)
    offsets[4] = offsets[3] + 0.065
    times, values = char.read_waves(waves(ideal_search(offsets, OFFSETS_N)))
    with pytest.raises(char.CharError, match="xp, comparator 4: the threshold is not bracketed"):
        char.results(times, values, PERIOD[1])


def test_first_search_out_of_range_fails(waves):
    offsets = list(OFFSETS_N)
    offsets[7] = 0.13
    times, values = char.read_waves(waves(ideal_search(OFFSETS_P, offsets)))
    with pytest.raises(char.CharError, match="xn, comparator 7: the threshold is not bracketed"):
        char.results(times, values, PERIOD[1])


def test_a_search_of_two_taps(waves):
    period = PERIOD[1]
    times, values = char.read_waves(waves(ideal_search(OFFSETS_P, OFFSETS_N, taps=(5, 6)), period))
    found = char.results(times, values, period, (5, 6))
    assert [k for k in range(8) if found["thp"][k] is not None] == [5, 6]
    assert [k for k in range(8) if found["thn"][k] is not None] == [1, 2]
    assert found["thp"][6] == pytest.approx(TAPS[6] + OFFSETS_P[6], abs=char.RESOLUTION / 2 + 1e-9)
    assert found["thn"][1] == pytest.approx(TAPS[1] + OFFSETS_N[1], abs=char.RESOLUTION / 2 + 1e-9)


@pytest.mark.parametrize("taps", [(), (3, 3), (8,)])
def test_no_search_of_bad_taps(tmp_path, taps):
    with pytest.raises(char.CharError, match="no search"):
        char.thresholds("header.spice", "cells.spice", 1, tmp_path, char.TRIAL_SOURCE, taps)


def test_undecided_latch_fails(waves):
    times, values = char.read_waves(waves(ideal_search(OFFSETS_P, OFFSETS_N, undecided=20)))
    with pytest.raises(char.CharError, match="undecided"):
        char.results(times, values, PERIOD[1])


def test_short_run_fails(waves, tmp_path):
    text = waves(ideal_search(OFFSETS_P, OFFSETS_N)).read_text().splitlines()
    path = tmp_path / "short.txt"
    path.write_text("\n".join(text[:100]) + "\n")
    times, values = char.read_waves(path)
    with pytest.raises(char.CharError, match="the run ends"):
        char.results(times, values, PERIOD[1])


def test_garbled_waves_fail(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("0 1 0 2\n")
    with pytest.raises(char.CharError, match="columns"):
        char.read_waves(path)
    with pytest.raises(char.CharError, match="no waveforms"):
        char.read_waves(tmp_path / "missing.txt")


def test_printed_gates_keep_their_area():
    period = PERIOD[0]
    text = char.deck("header.spice", "cells.spice", 0, char.TRIAL_SOURCE)
    for k in range(8):
        line = next(line for line in text.splitlines() if line.startswith(f"VG{k} "))
        numbers = [float(word) for word in line[line.index("pwl(") + 4:-1].split()]
        points = list(zip(numbers[::2], numbers[1::2]))
        area = sum((later[0] - earlier[0]) * (later[1] + earlier[1]) / 2 for earlier, later in zip(points, points[1:]))
        steps = sum(step for tap, step in char.plan() if tap == k)
        assert area / (char.STEP_RAMP + char.STEP_TOP) == pytest.approx(steps, rel=1e-6)
