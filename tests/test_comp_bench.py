import os
from pathlib import Path

import pytest

from scripts import comp_bench
from scripts.comp_bench import BenchError

CASES = Path(__file__).parent / "cases"
HALF = 0.6


def search(threshold, stuck=None):
    """The trials that the bench's bisection makes on an ideal comparator."""
    low, high = -comp_bench.BRACKET, comp_bench.BRACKET
    trials = []
    for _ in range(comp_bench.STEPS):
        middle = (low + high) / 2
        decided = middle > threshold if stuck is None else stuck
        trials.append((middle, 2 * HALF if decided else 1e-6))
        low, high = (low, middle) if decided else (middle, high)
    return trials


def log(thresholds, taps=None, times=None, stuck=None, supply=(-8e-6, -1e-6)):
    taps = taps or comp_bench.TAPS
    times = times or [(0.6e-9, 0.5e-9)] * 8
    lines = [f"half {HALF}"]
    for k in range(8):
        for middle, volts in search(thresholds[k], stuck if k == 3 else None):
            lines.append(f"trial {k} {middle:.8g} {volts:.6g}")
    lines += [f"tap {k} {taps[k]:.6g}" for k in range(8)]
    lines += [f"tdec {k} {rise:.6g} {fall:.6g}" for k, (rise, fall) in enumerate(times)]
    lines.append(f"supply {supply[0]:.6g} {supply[1]:.6g}")
    return "\n".join(lines) + "\n"


THRESHOLDS = [0.0032, -0.0021, 0.0007, -0.0113, 0.0151, 0.0, -0.0004, 0.0249]


def test_known_offsets():
    found = comp_bench.figures(log(THRESHOLDS))
    for k, threshold in enumerate(THRESHOLDS):
        assert found[f"offset_t{k}_mv"] == pytest.approx(threshold * 1e3, abs=0.5)


def test_end_taps_named_low_and_high():
    found = comp_bench.figures(log(THRESHOLDS))
    assert found["offset_low_mv"] == pytest.approx(3.2, abs=0.5)
    assert found["offset_high_mv"] == pytest.approx(24.9, abs=0.5)


def test_offset_is_taken_from_the_tap_node():
    taps = list(comp_bench.TAPS)
    taps[2] += 0.002
    found = comp_bench.figures(log(THRESHOLDS, taps=taps))
    assert found["offset_t2_mv"] == pytest.approx(0.7 - 2.0, abs=0.5)


def test_negative_offset_keeps_its_sign():
    found = comp_bench.figures(log([-0.008] * 8))
    assert all(found[f"offset_t{k}_mv"] == pytest.approx(-8.0, abs=0.5) for k in range(8))


@pytest.mark.parametrize("rise, fall", [(1.3e-9, 0.4e-9), (0.4e-9, 1.3e-9)])
def test_decision_time_takes_the_slower_edge(rise, fall):
    times = [(0.6e-9, 0.5e-9)] * 8
    times[1] = (rise, fall)
    found = comp_bench.figures(log(THRESHOLDS, times=times))
    assert found["tdec_t1_ns"] == pytest.approx(1.3)
    assert found["tdec_t2_ns"] == pytest.approx(0.6)


def test_decision_time_of_end_taps():
    times = [(0.6e-9, 0.5e-9)] * 8
    times[0], times[7] = (2.0e-9, 0.1e-9), (0.2e-9, 0.9e-9)
    found = comp_bench.figures(log(THRESHOLDS, times=times))
    assert (found["tdec_low_ns"], found["tdec_high_ns"]) == pytest.approx((2.0, 0.9))


def test_supply_of_sixteen_comparators():
    found = comp_bench.figures(log(THRESHOLDS, supply=(-9e-6, -1e-6)))
    assert found["supply16_ua"] == pytest.approx(20.0)


@pytest.mark.parametrize("stuck", [False, True])
def test_comparator_that_never_flips_fails(stuck):
    with pytest.raises(BenchError, match="not bracketed"):
        comp_bench.figures(log(THRESHOLDS, stuck=stuck))


def test_threshold_outside_the_bracket_fails():
    with pytest.raises(BenchError, match="not bracketed"):
        comp_bench.figures(log([0.0] * 7 + [0.045]))


def test_stand_in_log_of_a_stuck_comparator_fails(capsys):
    assert comp_bench.main(["--log", str(CASES / "comp_never_flips.log")]) == 1
    out, err = capsys.readouterr()
    assert "offset" not in out and "tap 3: the threshold is not bracketed" in err


def test_threshold_in_the_outermost_step_fails():
    resolution = 2 * comp_bench.BRACKET / 2 ** comp_bench.STEPS
    with pytest.raises(BenchError, match="tap 6: the threshold is not bracketed"):
        comp_bench.figures(log([0.0] * 6 + [comp_bench.BRACKET - resolution / 2, 0.0]))


def test_search_cut_short_fails():
    trials = search(0.0032)[:-1]
    with pytest.raises(BenchError, match="bracket of 1.875 mV"):
        comp_bench.threshold(trials, HALF)


def test_undecided_latch_fails():
    text = log(THRESHOLDS).replace("trial 4 0 1e-06", "trial 4 0 0.55")
    with pytest.raises(BenchError, match="undecided"):
        comp_bench.figures(text)


def test_decisions_out_of_order_fail():
    trials = [(-0.03, 0.0), (0.03, 1.2), (0.0, 1.2), (-0.015, 0.0), (-0.0075, 1.2), (-0.01125, 1.2), (-0.0131, 0.0)]
    trials[5] = (-0.005, 0.0)
    with pytest.raises(BenchError, match="monotonic"):
        comp_bench.threshold(trials, HALF)


def test_missing_tap_fails():
    text = "\n".join(line for line in log(THRESHOLDS).splitlines() if not line.startswith("tdec 5"))
    with pytest.raises(BenchError, match="tap 5"):
        comp_bench.figures(text)


def test_garbled_line_fails():
    text = log(THRESHOLDS).replace("tap 6 0.725", "tap 6 0.7x5")
    with pytest.raises(BenchError, match="garbled"):
        comp_bench.figures(text)


def test_empty_log_fails():
    with pytest.raises(BenchError):
        comp_bench.figures("")


def test_missing_log_fails():
    assert comp_bench.main(["--log", str(CASES / "no_such.log")]) == 1


def test_deck_drives_each_comparator_input_of_the_split_flash():
    text = comp_bench.deck("header.spice", "split.spice", 1, "stdcells.spice")
    assert ("XF in0 in1 in2 in3 in4 in5 in6 in7 refp refn stb tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7"
            " q0 q1 q2 q3 q4 q5 q6 q7 vdda vssa vddd vssa flash8_split") in text
    assert all(f"RI{k} drive{k} in{k} 200" in text for k in range(8))
    assert "pulse(0 {vddd} 7e-10 0.1n 0.1n 3.869e-08 8.138e-08)" in text
    # flash8 holds one string of the ladder; the bench adds the second.
    assert "XRb0 tap0 refn vssa" in text and "XRa0" not in text


SCHEMATIC_FLASH8 = """.subckt flash8 VIN VREFP VREFN STB T0 T1 T2 T3 T4 T5 T6 T7 D0 D1 D2 D3 D4 D5 D6 D7 VDDA VSSA VDDD VSSD
XR0 T0 VREFN VSSA rppd w=1u l=3.6u m=1 b=0
x0 VIN T0 STB D0 VDDA VSSA VDDD VSSD comp_p
x7 VIN T7 STB D7 VDDA VSSA VDDD VSSD comp_n
.ends
.subckt comp_n VIN VREF STB Q VDDA VSSA VDDD VSSD
XM1 XP VIN TAIL VSSA sg13_lv_nmos w=16u l=0.5u ng=4 m=1
.ends
"""

EXTRACTED_FLASH8 = """.subckt flash8 VIN VREFP VREFN STB T0 T1 T2 T3 T4 T5 T6 T7 D0 D1 D2 D3 D4 D5 D6 D7 VDDA VSSA VDDD VSSD
X10 x2_xp VIN x2_tail VSSA sg13_lv_nmos ad=7.6e-13 pd=4.38e-06
+ as=1.06e-12 ps=6.53e-06 w=4u l=0.5u pre_layout=0 m=4
X20 x0_xn T0 x0_tail VDDA sg13_lv_pmos w=4u l=0.35u m=4
Cw1 VIN x2_xp 1e-16
Cw2 VSSA VIN 8e-15
Cw3 VIN T5 2e-16
Rfloat0 net_1 0 1e15
.ends flash8
"""


def test_split_gives_each_schematic_comparator_its_input():
    lines = comp_bench.split_inputs(SCHEMATIC_FLASH8).splitlines()
    assert lines[0].startswith(".subckt flash8_split IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 VREFP VREFN STB T0")
    assert "x0 IN0 T0 STB D0 VDDA VSSA VDDD VSSD comp_p" in lines
    assert "x7 IN7 T7 STB D7 VDDA VSSA VDDD VSSD comp_n" in lines
    # the comparators' own subcircuits keep their port VIN
    assert "XM1 XP VIN TAIL VSSA sg13_lv_nmos w=16u l=0.5u ng=4 m=1" in lines


def test_split_of_an_extraction_shares_the_input_wire():
    lines = comp_bench.split_inputs(EXTRACTED_FLASH8).splitlines()
    assert any(line.startswith("X10 x2_xp IN2 x2_tail VSSA sg13_lv_nmos") and line.endswith("m=4") for line in lines)
    assert "Cw1 IN2 x2_xp 1e-16" in lines and "Cw3 IN5 T5 2e-16" in lines
    assert [line for line in lines if line.startswith("Cw2")] == [f"Cw2_in{k} IN{k} VSSA {{8e-15/8}}" for k in range(8)]
    assert not any(" VIN " in line + " " for line in lines)


def test_split_of_a_device_that_no_comparator_owns_fails():
    text = EXTRACTED_FLASH8.replace("Cw1 VIN x2_xp 1e-16", "X30 VIN STB VSSA VSSA sg13_lv_nmos w=1u l=1u")
    with pytest.raises(BenchError, match="no one comparator"):
        comp_bench.split_inputs(text)


def test_split_of_a_netlist_without_flash8_fails():
    with pytest.raises(BenchError, match="no subcircuit flash8"):
        comp_bench.split_inputs(".subckt comp_n VIN VREF STB Q VDDA VSSA VDDD VSSD\n.ends\n")


def test_search_and_timing_runs_follow_the_options():
    lines = comp_bench.deck("header.spice", "split.spice", 1, "stdcells.spice").splitlines()
    options = lines.index(".options method=gear reltol=1e-4")
    search = lines.index(f"while step lt {comp_bench.STEPS}")
    trials = [n for n, line in enumerate(lines) if line.startswith("tran ")]
    assert options < search < trials[0] < trials[1] and len(trials) == 2
    assert lines[trials[0]] == "tran 0.16n 9e-09 0 1n"


def test_simulated_stuck_comparator_fails(tmp_path, monkeypatch, capsys):
    """Kit tie cells in place of the comparators, through the whole bench and ngspice."""
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/models")
    header = tmp_path / "header.spice"
    header.write_text("".join(f".lib {root}/corner{name}.lib {section}\n" for name, section in
                              (("MOSlv", "mos_tt"), ("RES", "res_typ"), ("CAP", "cap_typ")))
                      + ".temp 27\n.param vdd=1.2 vddd=1.2\n")
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", header),
                        ("SIGNOFF_NETLIST", CASES / "comp_stuck.spice"), ("SIGNOFF_MODE", "1")):
        monkeypatch.setenv(name, str(value))
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    monkeypatch.setenv("PDK_ROOT", str(kit))
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    start = (kit / "ihp-sg13g2/libs.tech/ngspice/.spiceinit").read_text()
    (tmp_path / ".spiceinit").write_text(start + "set num_threads=1\n")
    assert comp_bench.main([]) == 1
    assert "not bracketed" in capsys.readouterr().err


def search_only(thresholds):
    return "".join(line + "\n" for line in log(thresholds).splitlines() if not line.startswith(("tdec", "supply")))


def test_mismatch_sample_reads_offsets_alone():
    found = comp_bench.figures(search_only(THRESHOLDS), timing=False)
    assert found["offset_t4_mv"] == pytest.approx(15.1, abs=0.5)
    assert not any(name.startswith(("tdec", "supply")) for name in found)


def test_plain_run_without_decision_times_fails():
    with pytest.raises(BenchError, match="no decision time"):
        comp_bench.figures(search_only(THRESHOLDS))


def test_mismatch_deck_has_no_timing_run():
    text = comp_bench.deck("header.spice", "split.spice", 1, "stdcells.spice", timing=False)
    assert text.count("\ntran ") == 1 and "meas tran" not in text


def test_ladder_follows_the_flash8_netlist():
    lines = comp_bench.ladder_lines()
    assert "XCa3 tap3 vssa cap_cmim w=12u l=21.4u m=1" in lines
    assert "XCb0 tap0 vssa cap_cmim w=12u l=12u m=1" in lines
    assert sum(line.startswith("XRa") for line in lines) == 11


def test_missing_flash8_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(comp_bench, "FLASH8_SCHEMATIC", tmp_path / "flash8.spice")
    with pytest.raises(BenchError, match="no flash8 netlist"):
        comp_bench.ladder_lines()


def test_netlist_without_a_ladder_fails(monkeypatch, tmp_path):
    netlist = tmp_path / "flash8.spice"
    netlist.write_text("XC0 T0 VSSA cap_cmim w=12u l=12u m=1\n")
    monkeypatch.setattr(comp_bench, "FLASH8_SCHEMATIC", netlist)
    with pytest.raises(BenchError, match="no ladder"):
        comp_bench.ladder_lines()
