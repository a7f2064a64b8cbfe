import math
import re
from pathlib import Path

import numpy as np
import pytest

from scripts import char_integrators as char
from scripts.char_integrators import CharError

CASES = Path(__file__).parent / "cases" / "char_integrators"
DRAWN = char.INTEGRATOR.read_text()


def smaller_unit(text, side="12u"):
    """The integrators with int1's unit 3 drawn smaller, as the planted fault does."""
    int1 = text.index(".subckt int1")
    line = re.compile(r"(?m)^(xu3 .*dac_unit cap_side=)14u")
    changed, count = line.subn(rf"\g<1>{side}", text[int1:text.index(".ends int1")], count=1)
    assert count == 1
    return text[:int1] + changed + text[text.index(".ends int1"):]


# READING THE INTEGRATORS

def test_every_unit_and_feedback_capacitor_is_read():
    units, feedback = char.capacitor_array(DRAWN, "int1")
    assert sorted(units) == list(range(8))
    assert {values["cap_side"] for values in units.values()} == {"14u"}
    assert feedback["p"] == {"w": "14u", "l": "14u", "m": "16"}
    units, feedback = char.capacitor_array(DRAWN, "int2")
    assert {values["cap_side"] for values in units.values()} == {"5.72u"}
    assert units[0]["input_w"] == "6u"
    assert feedback["n"] == {"w": "5.72u", "l": "5.72u", "m": "4"}


def test_a_smaller_unit_reaches_the_deck():
    arrays = {index: char.capacitor_array(smaller_unit(DRAWN), f"int{index}") for index in (1, 2)}
    deck = char.caps_deck("header.spice", "cells.spice", arrays)
    units = {line.split()[0]: line for line in deck.splitlines() if line.startswith("xu")}
    assert len(units) == 16
    assert "cap_side=12u" in units["xu1_3"]
    assert all("cap_side=14u" in units[f"xu1_{k}"] for k in range(8) if k != 3)
    assert all("cap_side=5.72u" in units[f"xu2_{k}"] for k in range(8))


def test_each_unit_samples_its_own_input():
    arrays = {index: char.capacitor_array(DRAWN, f"int{index}") for index in (1, 2)}
    deck = char.caps_deck("header.spice", "cells.spice", arrays)
    for line in deck.splitlines():
        if line.startswith("xu"):
            words = line.split()
            unit = words[0][2:]
            assert words[1:5] == [f"in{unit}p", f"in{unit}n", f"top{unit}p", f"top{unit}n"]
            # P1 P1B HI HIB LO LOB
            assert words[7:13] == ["on", "off", "off", "on", "off", "on"]
    assert deck.count("cap_cmim") == 4
    assert deck.count(" ac 1") == 36


def test_a_missing_unit_fails():
    text = re.sub(r"(?m)^xu7 .*\n", "", DRAWN, count=1)
    with pytest.raises(CharError, match="xu0 to xu7"):
        char.capacitor_array(text, "int1")


def test_a_feedback_capacitor_of_another_kind_fails():
    text = DRAWN.replace("xcfn SUMP OUTN cap_cmim", "xcfn SUMP OUTN cap_rfcmim", 1)
    with pytest.raises(CharError, match="not a cap_cmim"):
        char.capacitor_array(text, "int1")


# CAPACITANCES

def test_capacitors_from_a_mismatch_sample():
    found = char.read_caps((CASES / "caps.log").read_text())
    assert found["c1p"][3] == pytest.approx(295.82e-15)
    assert found["cf1p"] == pytest.approx(4.741e-12)
    assert found["c2n"][7] == pytest.approx(50.085e-15)
    for key in ("c1p", "c1n", "c2p", "c2n"):
        assert len(found[key]) == 8 and len(set(found[key])) > 1


def test_a_missing_capacitor_fails():
    text = re.sub(r"(?m)^cap c2n_5 .*\n", "", (CASES / "caps.log").read_text())
    with pytest.raises(CharError, match="int2 on side n"):
        char.read_caps(text)


def test_a_capacitor_of_no_size_fails():
    text = re.sub(r"(?m)^cap cf1n .*$", "cap cf1n -1.2E-19", (CASES / "caps.log").read_text())
    with pytest.raises(CharError, match="int1 reads"):
        char.read_caps(text)


# PHASE 2 SWEEP

def sweep(tau, gain, a0=300.0):
    """Columns of the phase 2 sweep for two single-pole integrators."""
    frequency = np.logspace(3, 9, 31)
    columns = [frequency]
    for dc in gain:
        output = dc / (1 + 2j * math.pi * frequency * tau)
        summing = -output / a0
        columns += [output.real, output.imag, summing.real, summing.imag]
    return np.column_stack(columns)


def test_a_single_pole_gives_its_time_constant_and_gain():
    found = char.gain_and_delay(sweep(3e-9, (-0.5, -2.0)))
    assert found["tau1_ns"] == pytest.approx(3.0, rel=1e-3)
    assert found["tau2_ns"] == pytest.approx(3.0, rel=1e-3)
    assert found["a0_1"] == pytest.approx(300.0)


def test_figures_of_the_typical_sweep():
    found = char.gain_and_delay(char.table(CASES / "ac_phase2.txt", 9))
    assert found["a0_1"] == pytest.approx(285.3357, rel=1e-5)
    assert found["a0_2"] == pytest.approx(283.5709, rel=1e-5)
    assert found["tau1_ns"] == pytest.approx(3.891656, rel=1e-5)
    assert found["tau2_ns"] == pytest.approx(3.641749, rel=1e-5)


def test_a_sweep_without_its_points_fails():
    data = sweep(3e-9, (-0.5, -2.0))
    with pytest.raises(CharError, match="not 1 kHz"):
        char.gain_and_delay(data[1:])
    with pytest.raises(CharError, match="no point"):
        char.gain_and_delay(data[::2])


# TRANSIENT

def waveforms(mode, tau=3e-9, slew=0.1e9, clip=1.2):
    """x1 and x2 of ideal integrators: a single-pole step of each, then int2's slew-limited
    overdrive into its clip."""
    window = char.WINDOW[mode]
    overdrive_at = char.STEP_AT + 2 * window
    time = np.union1d(np.linspace(0, overdrive_at + window, 40001), [char.STEP_AT, overdrive_at])
    columns = [time]
    for index, final in ((1, -char.STEP[1]), (2, -4 * char.STEP[2])):
        since = np.clip(time - char.STEP_AT, 0, None)
        columns.append(final * (1 - np.exp(-since / tau)))
    x2 = columns[2]
    target = x2[time <= overdrive_at][-1] * char.OVERDRIVE / char.STEP[2]
    after = time > overdrive_at
    move = x2[after][0] + (target - x2[after][0]) * (1 - np.exp(-(time[after] - overdrive_at) / tau))
    x2[after] = np.clip(np.minimum(move, x2[after][0] + slew * (time[after] - overdrive_at)), -clip, clip)
    return np.column_stack(columns)


@pytest.mark.parametrize("mode", [0, 1])
def test_ideal_steps(mode):
    tau = 3e-9
    found = char.step_figures(waveforms(mode, tau), mode)
    window = char.WINDOW[mode]
    for index, size in ((1, char.STEP[1]), (2, 4 * char.STEP[2])):
        assert found[f"sr{index}_v_ns"] == pytest.approx(size / tau * 1e-9, rel=0.01)
        expected = math.exp(-window / tau) - math.exp(-2 * window / tau)
        assert found[f"step{index}_err"] == pytest.approx(expected, rel=0.01, abs=1e-12)
    assert found["swing2_v"] == pytest.approx(1.2)


def test_figures_of_the_typical_transient():
    found = char.step_figures(char.table(CASES / "tran.txt", 3), 1)
    assert found["sr1_v_ns"] == pytest.approx(0.1996022, rel=1e-5)
    assert found["sr2_v_ns"] == pytest.approx(0.1063162, rel=1e-5)
    assert found["step1_err"] == pytest.approx(2.448871e-4, rel=1e-4)
    assert found["step2_err"] == pytest.approx(6.624237e-5, rel=1e-4)
    assert found["swing2_v"] == pytest.approx(1.178467, rel=1e-5)


def test_an_overdrive_that_does_not_saturate_fails():
    with pytest.raises(CharError, match="did not saturate"):
        char.step_figures(waveforms(1, clip=5.0), 1)


def test_an_output_still_moving_at_the_end_fails():
    with pytest.raises(CharError, match="still moves"):
        char.step_figures(waveforms(1, slew=0.02e9), 1)


def test_a_short_transient_fails():
    data = waveforms(1)
    with pytest.raises(CharError, match="ends at"):
        char.step_figures(data[: len(data) // 2], 1)


def test_an_integrator_that_does_not_move_fails():
    data = waveforms(1)
    data[:, 1] = 0
    with pytest.raises(CharError, match="x1 moved"):
        char.step_figures(data, 1)


# OUTPUT IMPEDANCE

def impedance_table(r1, inductance, r2, capacitance, quantizer_farad, rc=50.0):
    """The sweep's columns for a known int2 and a quantizer of a known capacitance, 1 A in."""
    frequency = np.logspace(6, 9, 31)
    omega = 2 * math.pi * frequency
    int2 = 1 / (1 / (r1 + 1j * omega * inductance) + 1 / r2 + 1 / (rc + 1 / (1j * omega * capacitance)))
    volts = 1 / (1 / int2 + 1j * omega * quantizer_farad)
    current = 1j * omega * quantizer_farad * volts
    return np.column_stack([frequency, volts.real, volts.imag, current.real, current.imag])


def test_a_known_output_impedance_is_recovered_without_the_quantizer():
    found = char.output_impedance(impedance_table(600.0, 8e-6, 2000.0, 0.25e-12, 0.2e-12))
    assert found["zout_r1_ohm"] == pytest.approx(600.0, rel=1e-4)
    assert found["zout_l_h"] == pytest.approx(8e-6, rel=1e-4)
    assert found["zout_r2_ohm"] == pytest.approx(2000.0, rel=1e-4)
    assert found["zout_c_f"] == pytest.approx(0.25e-12, rel=1e-4)
    assert found["zout_rc_ohm"] == pytest.approx(50.0, rel=1e-3)
    assert found["zout_fit_err"] < 1e-6


def test_an_impedance_of_another_shape_fails():
    data = impedance_table(600.0, 8e-6, 2000.0, 0.25e-12, 0.0)
    data[:, 1], data[:, 2] = 500.0, 0.0
    data[15:, 1] = 5.0
    with pytest.raises(CharError, match="fits"):
        char.output_impedance(data)


def test_figures_of_the_typical_impedance():
    found = char.output_impedance(char.table(CASES / "zout.txt", 5))
    assert found["zout_r1_ohm"] == pytest.approx(580.8, rel=2e-3)
    assert found["zout_l_h"] == pytest.approx(7.54e-6, rel=2e-3)
    assert found["zout_r2_ohm"] == pytest.approx(1931, rel=2e-3)
    assert found["zout_c_f"] == pytest.approx(2.605e-13, rel=2e-3)
    assert found["zout_fit_err"] < 0.02


# OPERATING POINT AND RUNS

def checks(offsets, plates=(0.8, 0.6)):
    lines = [f"cm {plot} {node} {offset}" for plot in ("op1", "op2") for node, offset in zip(char.CM_NODES, offsets)]
    return "\n".join(lines + [f"plate op{n} {volts}" for n, volts in enumerate(plates, 1)]) + "\n"


def test_operating_points_near_vcm_pass():
    char.operating_points(checks([0.006, 1e-15, 0.0078, -2e-15]))


def test_a_common_mode_off_vcm_fails():
    with pytest.raises(CharError, match="x2 in op1 is -25.0 mV"):
        char.operating_points(checks([0.006, 0, -0.025, 0]))


def test_phase_1_that_did_not_take_fails():
    with pytest.raises(CharError, match="not in phase 1"):
        char.operating_points(checks([0, 0, 0, 0], plates=(0.8, 0.8)))


def test_missing_operating_point_checks_fail():
    with pytest.raises(CharError, match="lacks"):
        char.operating_points("cm op1 x1 0.001\n")


def test_a_failed_run_raises_and_leaves_no_old_data(tmp_path, monkeypatch):
    stale = tmp_path / "tran.txt"
    stale.write_text("old\n")
    monkeypatch.setattr(char, "simulate", lambda path: ("", f"ngspice failed in {path}: Timestep too small"))
    with pytest.raises(CharError, match="Timestep too small"):
        char.run(tmp_path / "integrators.sp", char.DATA)
    assert not stale.exists()


def test_the_tails_are_named_as_the_netlist_names_them(tmp_path):
    extracted, schematic = tmp_path / "extracted.spice", tmp_path / "schematic.spice"
    extracted.write_text("X20 x0_xn T0 x0_tail VDDA sg13_lv_pmos w=4u l=0.35u\n")
    schematic.write_text("x0 VIN T0 STB D0 VDDA VSSA VDDD VSSD comp_p\n")
    assert "v(xquant.xp.x3_tail)=0.63" in char.tail_nodesets(extracted)[0]
    assert "v(xquant.xn.x7.tail)=0.77" in char.tail_nodesets(schematic)[1]


@pytest.mark.parametrize("mode", [0, 1])
def test_the_transient_runs_on_short_paths_and_the_sweeps_on_open_ones(tmp_path, mode):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    lines = char.integrators_deck("header.spice", netlist, mode).splitlines()
    tran = next(n for n, line in enumerate(lines) if line.startswith("tran "))
    sweeps = [n for n, line in enumerate(lines) if line.startswith("ac ")]
    assert sweeps[0] < tran < sweeps[1]
    assert "alter lsp1 = 1" in lines[sweeps[0]:tran] and "alter lcm2 = 1e12" in lines[tran:sweeps[1]]
    stop = float(lines[tran].split()[2])
    assert stop == pytest.approx(char.STEP_AT + 3 * char.WINDOW[mode])


def test_main_prints_every_figure(monkeypatch, tmp_path, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.delenv("SIGNOFF_MODE", raising=False)
    modes = []
    monkeypatch.setattr(char, "dac_caps", lambda header, netlist, folder: {"c1p": [3e-13, 2.9e-13], "cf1p": 4.7e-12})
    monkeypatch.setattr(char, "integrators", lambda header, netlist, mode, folder: modes.append(mode) or {"a0_1": 285.3})
    assert char.main([]) == 0
    assert capsys.readouterr().out.splitlines() == ["c1p_0 = 3e-13", "c1p_1 = 2.9e-13", "cf1p = 4.7e-12", "a0_1 = 285.3"]
    assert modes == [1]


def test_main_prints_nothing_when_a_check_cannot_run(monkeypatch, tmp_path, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.setenv("SIGNOFF_MODE", "0")
    monkeypatch.setattr(char, "dac_caps", lambda header, netlist, folder: {"cf1p": 4.7e-12})

    def failing(header, netlist, mode, folder):
        raise CharError("ngspice failed")

    monkeypatch.setattr(char, "integrators", failing)
    assert char.main([]) == 1
    assert capsys.readouterr().out == ""


def test_main_needs_the_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert char.main([]) == 1
