import numpy as np
import pytest

from scripts import dc_post, loop_model
from scripts.waveform import read_table
from tests import loop_signals

TAPS = [0.425 + 0.05 * k for k in range(8)]
PERIOD_S = loop_model.PERIOD_NS[1] * 1e-9


def ideal_rows(gain1=1 / 16, gain2=1 / 4, thresholds_p=TAPS, tau_ns=1e-6):
    rows = [("period_ns", 0, loop_model.PERIOD_NS[1]), ("phase2_ns", 0, 38.0), ("strobe_ns", 0, 1.5), ("reference_v", 0, 0.4)]
    for stage, gain in ((1, gain1), (2, gain2)):
        gains = gain if isinstance(gain, list) else [gain] * 8
        rows += [(f"int{stage}_gain", k, g) for k, g in enumerate(gains)]
        rows += [(f"int{stage}_dc_gain", 0, 1e12), (f"int{stage}_tau_ns", 0, tau_ns),
                 (f"int{stage}_slew_v_ns", 0, 1e6), (f"int{stage}_swing_v", 0, 10.0)]
    rows += [("threshold_p", k, level) for k, level in enumerate(thresholds_p)]
    rows += [("threshold_n", k, level) for k, level in enumerate(TAPS)]
    return rows


def run(tmp_path, rows, cycles, **stimulus):
    parameter_file = tmp_path / "parameters.txt"
    loop_model.write_parameters(parameter_file, rows)
    out = tmp_path / "out.txt"
    loop_model.simulate(parameter_file, out, cycles, **stimulus)
    return out


def test_ideal_model_is_the_ideal_loop(tmp_path):
    # Cycle j after release samples the input at its falling edge, 0.2 cycles after release
    # plus j cycles, and DOUT in cycle j holds the decision of cycle j - 1.
    # A near tie at a threshold takes another path after about 185 cycles, from rounding alone.
    cycles, amplitude, frequency = 150, 0.7, 12.288e6 / 61
    code, _ = loop_model.read_codes(run(tmp_path, ideal_rows(), cycles, amplitude=amplitude, frequency=frequency), cycles)
    inputs = amplitude * np.sin(2 * np.pi * frequency * PERIOD_S * (0.2 + np.arange(cycles)))
    decisions = loop_signals.ideal_loop(inputs)
    assert code[0] == 4
    assert np.array_equal(code[1:], 4 + np.rint(4 * decisions[:-1]).astype(int))
    assert len(set(code)) >= 7


def test_dc_table_reads_as_the_transistor_bench(tmp_path):
    table = read_table(run(tmp_path, ideal_rows(), dc_post.CYCLES, dc=0.5, table=True), ["clk", "rst_n", "code", "vin", "x1", "x2"])
    error, mean = dc_post.mean_error_pct(table)
    assert mean == pytest.approx(0.5) and error == pytest.approx(0.0, abs=1e-9)
    # x1 steps by a1 u = 0.1 V, x2 by a2 x1 a cycle later, and both stop at 0.2 V.
    x1, x2 = dc_post.phase2_ends(table, PERIOD_S / 4)
    assert x1 == pytest.approx([0.1, 0.2]) and x2 == pytest.approx([0.0, 0.2])


def test_two_percent_coefficient_error_shows_in_the_first_cycles(tmp_path):
    columns = ["clk", "rst_n", "code", "vin", "x1", "x2"]
    reference = read_table(run(tmp_path, ideal_rows(), dc_post.CYCLES, dc=0.5, table=True), columns)
    # a1 2% high: x1 = 102, 204 mV and x2 = 0, 204 mV against 100, 200 and 0, 200 mV
    for rows, x1_mv, x2_mv in ((ideal_rows(gain1=1.02 / 16), 4.0, 4.0), (ideal_rows(gain2=1.02 / 4), 0.0, 4.0)):
        shifted = read_table(run(tmp_path, rows, dc_post.CYCLES, dc=0.5, table=True), columns)
        # As transistors: the outputs a row earlier, so each holds its new value before the edge.
        for name in ("x1", "x2"):
            shifted[name] = np.append(shifted[name][1:], shifted[name][-1])
        values = dc_post.agreement(shifted, reference, reference, PERIOD_S)
        assert values["first_x1_err_mv"] == pytest.approx(x1_mv, abs=0.05)
        assert values["first_x2_err_mv"] == pytest.approx(x2_mv, abs=0.05)


def test_mismatched_unit_moves_the_code(tmp_path):
    cycles = 600
    plain = loop_model.read_codes(run(tmp_path, ideal_rows(), cycles, amplitude=0.5, frequency=12.288e6 / 97), cycles)[0]
    skewed = loop_model.read_codes(run(tmp_path, ideal_rows(gain1=[1 / 16] * 7 + [0.9 / 16]), cycles, amplitude=0.5,
                                       frequency=12.288e6 / 97), cycles)[0]
    assert not np.array_equal(plain, skewed)


def test_common_mode_moves_the_difference_code_by_whole_steps(tmp_path):
    # With 60 mV of common mode the two flashes no longer mirror, so odd differences reach the requantizer.
    cycles = 300
    still = loop_model.read_codes(run(tmp_path, ideal_rows(), cycles, dc=0.3), cycles)[0]
    moving = loop_model.read_codes(run(tmp_path, ideal_rows(), cycles, dc=0.3, cm=0.06, cm_frequency=1e5), cycles)[0]
    assert np.mean(moving[32:]) == pytest.approx(4 + 4 * 0.3, abs=0.1)
    assert not np.array_equal(still, moving)


def test_dac_codes_of_the_first_cycles(tmp_path):
    table = read_table(run(tmp_path, ideal_rows(), dc_post.CYCLES, dc=0.5, table=True), ["clk", "rst_n", "code", "vin", "x1", "x2"])
    assert list(dc_post.dac_codes(table)) == [4, 4]


def test_forced_codes_drive_the_dac(tmp_path):
    # The loop at +0.5 FS takes codes 4 and 4; forced to 5 for three cycles, x1 takes
    # a1 (u - v) = 0.5 (0.2 - 0.1) = 50 mV a cycle instead.
    codes_file = tmp_path / "codes.txt"
    codes_file.write_text("5\n5\n5\n")
    table = read_table(run(tmp_path, ideal_rows(), dc_post.CYCLES, dc=0.5, table=True, codes=codes_file),
                       ["clk", "rst_n", "code", "vin", "x1", "x2"])
    x1, _ = dc_post.phase2_ends(table, PERIOD_S / 4)
    assert x1 == pytest.approx([0.05, 0.10])


def test_missing_parameter_fails(tmp_path):
    with pytest.raises(loop_model.ModelError, match="parameter lines"):
        run(tmp_path, ideal_rows()[:-1], 10)


def test_unknown_parameter_fails(tmp_path):
    with pytest.raises(loop_model.ModelError, match="unknown parameter"):
        run(tmp_path, ideal_rows()[:-1] + [("threshold_q", 7, 0.775)], 10)


def test_thresholds_out_of_order_fail():
    caps = {f"c{stage}{side}": [1.0] * 8 for stage in (1, 2) for side in "pn"} | {f"cf{stage}{side}": 16.0 for stage in (1, 2) for side in "pn"}
    integrators = {"a0_1": 1e3, "a0_2": 1e3, "tau1_ns": 4, "tau2_ns": 4, "sr1_v_ns": 0.1, "sr2_v_ns": 0.1, "swing2_v": 1}
    swapped = TAPS[:3] + [TAPS[4], TAPS[3]] + TAPS[5:]
    with pytest.raises(loop_model.ModelError, match="rising order"):
        loop_model.parameters(caps, integrators, {"thp": swapped, "thn": TAPS, "taps": TAPS}, 1)
    rows = loop_model.parameters(caps, integrators, {"thp": TAPS, "thn": TAPS, "taps": [tap - 0.00175 * k / 7 for k, tap in enumerate(TAPS)]}, 1)
    assert ("int1_gain", 3, 1.0 / 16) in rows
    assert [value for name, _, value in rows if name == "reference_v"] == [pytest.approx(0.398)]
