import os
import re
import sys
from pathlib import Path

from scripts.comp_bench import (OVERDRIVE, PERIOD, SOURCE_OHMS, STDCELLS, STROBE_AT, TAPS, TIMING_STEP_NS, TRIAL_NS,
                                VREFN, VREFP, BenchError, ladder_lines, records, simulate, threshold)

BRACKET = 0.08      # search range -80 mV to +80 mV around the tap
STEPS = 9           # bisection steps over the whole range, 0.31 mV final bracket
RESOLUTION = 2 * BRACKET / 2 ** STEPS
# Each search starts in a window of +-20 mV around the offset of the comparator below, since
# neighbours differ by less than 11 mV, and needs seven trials there instead of nine. Where the
# window holds no threshold, the search goes on from its edge to the edge of the range.
WINDOW = 0.02
# The trials keep reltol 1e-4. On the extracted core at 1e-3 four trials of the comparator at
# 0.725 V stopped with "timestep too small" and left Q at its metastable operating point.
REFERENCE_OHMS = 10  # reference buffers, as in the whole-circuit harness
# The flash input drives eight comparators, so it takes benches/quant.sp's source in place of
# int2: 200 ohm with 0.5 pF, stiffer than int2 in phase 1. Through 200 ohm alone the strobe
# kick of all eight moves the input by tens of mV at the moment of decision.
INPUT_CAP = "w=18e-6 l=18e-6"
PORTS = ("vin refp refn stb " + " ".join(f"tap{k}" for k in range(8)) + " "
         + " ".join(f"q{k}" for k in range(8)) + " vdda vssa vddd vssd")


# DECKS

def supplies():
    return ["VSSA vssa 0 0", "VSSD vssd 0 0", "VDDA vdda 0 {vdd}", "VDDD vddd 0 {vddd}", "VBUF vbuf 0 {vddd}",
            f"VREFP refp_source vssa {VREFP}", f"RREFP refp_source refp {REFERENCE_OHMS}",
            f"VREFN refn_source vssa {VREFN}", f"RREFN refn_source refn {REFERENCE_OHMS}"]


def second_string():
    """The other flash's string of the quantizer, joined tap by tap: comp_bench's string b."""
    return [line for line in ladder_lines() if line.startswith(("XRb", "XCb"))]


def input_source(period):
    """A DC source that the search alters, and in series the -5, +5 and -5 mV of the timing strobes."""
    low, high = -OVERDRIVE, OVERDRIVE
    points = [0, low]
    for edge, level in ((STROBE_AT + 0.75 * period, high), (STROBE_AT + 1.75 * period, low)):
        points += [edge, points[-1], edge + 1e-9, level]
    return [f"VD level vssa dc {TAPS[0]:.3f}", f"VW drive level pwl({' '.join(f'{point:.6g}' for point in points)})",
            f"RI drive vin {SOURCE_OHMS}", f"XCI vin vssa cap_cmim {INPUT_CAP} m=1"]


def deck(header, netlist, mode, stdcells):
    period = PERIOD[mode]
    high = period / 2 - 2e-9
    lines = ["* flash8 decision time and offsets, extracted",
             f".include {header}", f".include {stdcells}", f".include {netlist}", *supplies(),
             f"VCLK clk vssd pulse(0 {{vddd}} {STROBE_AT - 0.3e-9:.6g} 0.1n 0.1n {high:.6g} {period:.6g})",
             "XSTB stb clk vbuf vssd sg13g2_buf_4", *second_string(), *input_source(period),
             f"XF {PORTS} flash8",
             ".options method=gear reltol=1e-4", ".control", control(period), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def trial(k, stop):
    """One strobe from rest at the middle of the bracket, and the bracket halved by its decision."""
    return ["let mid = (lo + hi)/2",
            # The timing source in series sits at -5 mV until after the first strobe, so the trials add it back.
            f"let level = {TAPS[k]:.3f} + {OVERDRIVE} + mid", "alter vd dc = $&level",
            f"tran {TRIAL_NS / 50:.3g}n {stop:.6g} 0 1n",
            f"let q = v(q{k})[length(v(q{k}))-1]", f"echo trial {k} $&mid $&q",
            "if q gt half", "let hi = mid", "let ones = ones + 1", "else", "let lo = mid", "let zeros = zeros + 1", "end",
            "destroy $curplot"]


def control(period):
    """The comparators share VIN, so each is searched and timed in turn: a bisection of the
    input, then three strobes at its threshold -5, +5 and -5 mV."""
    taps = range(8)
    stop = STROBE_AT + TRIAL_NS * 1e-9
    second, third = STROBE_AT + period, STROBE_AT + 2 * period
    # The timing run ends once the third strobe has decided, as it measures no supply.
    end = third + TRIAL_NS * 1e-9
    done = f"{RESOLUTION * 1.001:.6g}"
    # Vectors made before the first analysis live in the const plot and outlast every destroy.
    lines = ["let lo = 0", "let hi = 0", "let mid = 0", "let level = 0", "let q = 0", "let half = 0",
             "let centre = 0", "let ones = 0", "let zeros = 0"]
    lines += [f"let dc{k} = 0" for k in taps]
    lines += ["save v(vdda) v(stb) " + " ".join(f"v(tap{k}) v(q{k})" for k in taps), "op"]
    lines += [f"let dc{k} = v(tap{k})" for k in taps]
    lines += ["let half = v(vdda)/2", "echo half $&half"] + [f"echo tap {k} $&dc{k}" for k in taps]
    lines += ["destroy $curplot"]
    for k in taps:
        # window around the offset of the comparator below
        lines += [f"let lo = centre - {WINDOW}", f"let hi = centre + {WINDOW}", "let ones = 0", "let zeros = 0",
                  f"while hi - lo gt {done}", *trial(k, stop), "end"]

        # rest of the range beyond the window's edge
        lines += ["if ones eq 0", f"let hi = {BRACKET}", "end", "if zeros eq 0", f"let lo = {-BRACKET}", "end",
                  f"while hi - lo gt {done}", *trial(k, stop), "end"]
        lines += ["let centre = (lo + hi)/2", f"if centre gt {BRACKET - WINDOW}", f"let centre = {BRACKET - WINDOW}", "end",
                  f"if centre lt {WINDOW - BRACKET}", f"let centre = {WINDOW - BRACKET}", "end"]

        lines += [f"let level = {TAPS[k]:.3f} + (lo + hi)/2", "alter vd dc = $&level",
                  f"tran 0.5n {end:.6g} 0 {TIMING_STEP_NS}n",
                  f"meas tran rise{k} trig v(stb) val=$&half rise=2 targ v(q{k}) val=$&half rise=1 td={second - 0.5e-9:.6g}",
                  f"meas tran fall{k} trig v(stb) val=$&half rise=3 targ v(q{k}) val=$&half fall=1 td={third - 0.5e-9:.6g}",
                  f"echo tdec {k} $&rise{k} $&fall{k}", "destroy $curplot"]
    return "\n".join(lines)


def ladder_deck(header, netlist, stdcells):
    """The drawn string alone, at rest with the strobe low: each tap against its share of the references."""
    lines = ["* flash8 ladder taps, extracted",
             f".include {header}", f".include {stdcells}", f".include {netlist}", *supplies(),
             f"VIN vin vssa {TAPS[0]:.3f}", "VSTB stb vssd 0", f"XF {PORTS} flash8",
             ".control", "op", "let low = v(refn)", "let high = v(refp)", "echo ends $&low $&high"]
    lines += [line for k in range(8) for line in (f"let tap{k} = v(tap{k})", f"echo tap {k} $&tap{k}")]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# READING THE LOGS

def figures(text):
    """Decision time and systematic offset of every comparator, in ns and mV, from the main run's log."""
    match = re.search(r"(?m)^half\s+(\S+)\s*$", text)
    if not match:
        raise BenchError("the log has no operating point")
    half = float(match[1])
    trials, taps, times = records(text, "trial", 2), records(text, "tap", 1), records(text, "tdec", 2)
    result = {}
    for k in range(8):
        if k not in trials or k not in taps:
            raise BenchError(f"the log has no search for comparator {k}")
        try:
            step = threshold([tuple(trial) for trial in trials[k]], half, RESOLUTION)
        except BenchError as error:
            raise BenchError(f"comparator {k}: {error}") from None
        result[f"offset_t{k}_mv"] = (step + TAPS[k] - taps[k][0][0]) * 1e3
        if k not in times:
            raise BenchError(f"the log has no decision time for comparator {k}")
        rise, fall = times[k][0]
        if not (0 < rise < 50e-9 and 0 < fall < 50e-9):
            raise BenchError(f"comparator {k}: decision times {rise:.3g} s and {fall:.3g} s are out of range")
        result[f"tdec_t{k}_ns"] = max(rise, fall) * 1e9
    result["tdec_ns"] = max(result[f"tdec_t{k}_ns"] for k in range(8))
    result["offset_max_mv"] = max(abs(result[f"offset_t{k}_mv"]) for k in range(8))
    return result


def tap_errors(text):
    """Each tap's distance from its share of the voltage across the string, in mV."""
    ends = re.search(r"(?m)^ends\s+(\S+)\s+(\S+)\s*$", text)
    if not ends:
        raise BenchError("the ladder log has no reference voltages")
    try:
        low, high = float(ends[1]), float(ends[2])
    except ValueError:
        raise BenchError(f"garbled line: {ends[0].strip()}") from None
    if not 0.1 < high - low < 1.0:
        raise BenchError(f"the string spans {high - low:.3g} V")
    taps = records(text, "tap", 1)
    result = {}
    for k in range(8):
        if k not in taps:
            raise BenchError(f"the ladder log has no tap {k}")
        result[f"tap_t{k}_mv"] = (taps[k][0][0] - low - (k + 0.5) / 8 * (high - low)) * 1e3
    result["tap_max_mv"] = max(abs(result[f"tap_t{k}_mv"]) for k in range(8))
    return result


# RUN

def judged(text, trouble, reader):
    # A comparator that never flips also fails its later measures, so the figures are judged first.
    try:
        values = reader(text)
    except BenchError as error:
        raise BenchError(f"{error}; {trouble}" if trouble else error) from None
    if trouble:
        raise BenchError(trouble)
    return values


def main(arguments):
    """Simulates in $SIGNOFF_DIR, or with --log MAIN LADDER judges the logs of an earlier run."""
    try:
        if arguments[:1] == ["--log"] and len(arguments) == 3:
            main_text, ladder_text = (Path(name).read_text(errors="replace") for name in arguments[1:])
            main_trouble = ladder_trouble = None
        elif not arguments:
            folder = Path(os.environ["SIGNOFF_DIR"])
            header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
            mode = int(float(os.environ.get("SIGNOFF_MODE", "1")))
            stdcells = Path(os.environ["PDK_ROOT"], STDCELLS)
            ladder_path, main_path = folder / "ladder.sp", folder / "flash8.sp"
            ladder_path.write_text(ladder_deck(header, netlist, stdcells))
            main_path.write_text(deck(header, netlist, mode, stdcells))
            ladder_text, ladder_trouble = simulate(ladder_path)
            main_text, main_trouble = simulate(main_path)
        else:
            raise BenchError("usage: python3 -m scripts.flash8_bench [--log MAIN LADDER]")
        values = judged(ladder_text, ladder_trouble, tap_errors) | judged(main_text, main_trouble, figures)
    except (BenchError, KeyError, OSError, ValueError) as error:
        print(f"flash8 bench: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
