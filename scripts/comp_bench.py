import os
import re
import subprocess
import sys
from pathlib import Path

from scripts.merge_fingers import joined_lines

TAPS = [0.425 + 0.05 * k for k in range(8)]
VREFP, VREFN = 0.80, 0.40
PERIOD = {0: 325.5e-9, 1: 81.38e-9}

BRACKET = 0.03      # search range -30 mV to +30 mV around the tap
STEPS = 6           # bisection steps, 0.94 mV final bracket
OVERDRIVE = 0.005
STROBE_AT = 1e-9    # first strobe edge in every run
TRIAL_NS = 8        # a trial reads Q this long after its strobe
TIMING_STEP_NS = 10  # maximum step of a timing run, whose strobe edges are breakpoints

# The comparators are flash8's own, from the netlist that signoff gives for the cell: the
# drawn core's extraction where the configuration takes its layout. The bench cuts flash8's
# shared input into one input a comparator, so that the eight searches run side by side.
FLASH8_PORTS = (["VIN", "VREFP", "VREFN", "STB"] + [f"T{k}" for k in range(8)] + [f"D{k}" for k in range(8)]
                + ["VDDA", "VSSA", "VDDD", "VSSD"])
SPLIT_NAME = "flash8_split"
# The bench's net on each port of flash8; VIN becomes one input a comparator.
BENCH_NETS = {"VREFP": "refp", "VREFN": "refn", "STB": "stb", "VDDA": "vdda", "VSSA": "vssa", "VDDD": "vddd",
              "VSSD": "vssa", **{f"T{k}": f"tap{k}" for k in range(8)}, **{f"D{k}": f"q{k}" for k in range(8)}}

# The second string is a copy of flash8's ladder, read from its schematic netlist, joined to
# flash8's own at every tap, as the quantizer joins its two flashes.
FLASH8_SCHEMATIC = Path("build/netlist/flash8.spice")
SOURCE_OHMS = 200   # driver of each comparator input, an integrator output at high frequency

STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class BenchError(Exception):
    pass


# DECK

def comparator_of(nodes):
    """The comparators (0 to 7) whose internal nets, tap or output a line touches."""
    found = set()
    for node in nodes:
        match = re.fullmatch(r"(?:x(\d)_.*|T(\d)|D(\d))", node)
        if match:
            found.add(int(next(group for group in match.groups() if group is not None)))
    return found


def split_inputs(text):
    """flash8's netlist with its shared input VIN cut into IN0 to IN7, one for each comparator.

    A device or instance on VIN goes to the comparator whose nets it touches. A capacitor from VIN
    to its own comparator's net, tap or output goes with that comparator's input, and one from VIN
    to a net that all share (the rails, the strobe, the references) is shared evenly among the eight
    inputs. Subcircuits after flash8 (the schematic's comparators) are kept as they are."""
    lines = joined_lines(text)
    starts = [n for n, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", "flash8"]]
    if len(starts) != 1:
        raise BenchError("the netlist has no subcircuit flash8")
    start = starts[0]
    ports = lines[start].split()[2:]
    if ports != FLASH8_PORTS:
        raise BenchError(f"flash8's ports are {' '.join(ports)}, not {' '.join(FLASH8_PORTS)}")
    out = lines[:start] + [f".subckt {SPLIT_NAME} " + " ".join([f"IN{k}" for k in range(8)] + FLASH8_PORTS[1:])]
    inside = True
    for line in lines[start + 1:]:
        words = line.split()
        if not inside or not words or words[0].startswith("*"):
            out.append(line)
            continue
        if words[0].lower() == ".ends":
            inside = False
            out.append(".ends")
            continue
        kind = words[0][0].upper()
        if kind in "CR":
            nodes, rest = words[1:3], words[3:]
        elif kind == "X":
            last = max(n for n, word in enumerate(words) if "=" not in word)
            nodes, rest = words[1:last], words[last:]
        else:
            raise BenchError(f"flash8's netlist has a line that the bench does not read: {line}")
        if "VIN" not in nodes:
            out.append(line)
            continue
        owners = comparator_of(nodes)
        if len(owners) == 1:
            k = owners.pop()
            out.append(" ".join([words[0]] + [f"IN{k}" if node == "VIN" else node for node in nodes] + rest))
        elif not owners and kind == "C" and len(rest) == 1:
            value = rest[0]
            other = nodes[1] if nodes[0] == "VIN" else nodes[0]
            out += [f"{words[0]}_in{k} IN{k} {other} {{{value}/8}}" for k in range(8)]
        else:
            raise BenchError(f"no one comparator owns this line on VIN: {line}")
    if inside:
        raise BenchError("flash8's subcircuit has no .ends")
    return "\n".join(out) + "\n"


def ladder_lines():
    """Two copies of flash8's resistor string and tap capacitors, as strings a and b."""
    try:
        text = FLASH8_SCHEMATIC.read_text()
    except OSError as error:
        raise BenchError(f"no flash8 netlist for the ladder: {error}") from None
    names = {"VREFN": "refn", "VREFP": "refp", "VSSA": "vssa", **{f"T{k}": f"tap{k}" for k in range(8)}}
    parts = []
    for line in text.splitlines():
        words = line.split()
        model = next((word for word in words[1:] if word in ("rppd", "cap_cmim")), None)
        if model and words[0][:2].upper() in ("XR", "XC"):
            at = words.index(model)
            parts.append((words[0][:2].upper(), words[0][2:], [names.get(node.upper()) for node in words[1:at]], words[at:]))
    taps = {nodes[0] for kind, _, nodes, _ in parts if kind == "XC"}
    if sum(kind == "XR" for kind, *_ in parts) < 9 or taps != {f"tap{k}" for k in range(8)} or any(None in nodes for *_, nodes, _ in parts):
        raise BenchError(f"{FLASH8_SCHEMATIC} has no ladder of rppd units and eight tap capacitors")
    return [f"{kind}{string}{index} {' '.join(nodes)} {' '.join(rest)}"
            for string in "ab" for kind, index, nodes, rest in parts]


def input_sources(k, period):
    """A DC source that the search alters, and in series the -5, +5 and -5 mV of the timing strobes."""
    low, high = f"{-OVERDRIVE}", f"{OVERDRIVE}"
    points = [0, low]
    for edge, level in ((STROBE_AT + 0.75 * period, high), (STROBE_AT + 1.75 * period, low)):
        points += [edge, points[-1], edge + 1e-9, level]
    text = " ".join(f"{point:.6g}" if isinstance(point, (int, float)) else point for point in points)
    return [f"VD{k} level{k} vssa dc {TAPS[k]:.3f}", f"VW{k} drive{k} level{k} pwl({text})"]


def deck(header, split, mode, stdcells, timing=True):
    """The bench around the file split, which holds flash8 with its input cut (split_inputs)."""
    period = PERIOD[mode]
    high = period / 2 - 2e-9
    lines = ["* comparator offset search and decision time",
             f".include {header}", f".include {stdcells}", f".include {split}",
             "VSSA vssa 0 0", "VDDA vdda 0 {vdd}", "VDDD vddd 0 {vddd}", "VBUF vbuf 0 {vddd}",
             f"VREFP refp vssa {VREFP}", f"VREFN refn vssa {VREFN}",
             f"VCLK clk vssa pulse(0 {{vddd}} {STROBE_AT - 0.3e-9:.6g} 0.1n 0.1n {high:.6g} {period:.6g})",
             "XSTB stb clk vbuf vssa sg13g2_buf_4", "XWSTB stb vssa cparasitic C=20f"]
    lines += [line for line in ladder_lines() if line.startswith(("XRb", "XCb"))]
    for k in range(8):
        lines += [*input_sources(k, period), f"RI{k} drive{k} in{k} {SOURCE_OHMS}"]
    lines.append("XF " + " ".join([f"in{k}" for k in range(8)] + [BENCH_NETS[port] for port in FLASH8_PORTS[1:]]
                                  + [SPLIT_NAME]))
    # Search and timing share these. At reltol 1e-3 a mismatch sample at slow_hot stopped with
    # "timestep too small" at the strobe edge, and trapezoidal integration stopped another in regeneration.
    lines += [".options method=gear reltol=1e-4", ".control", control(period, timing), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def control(period, timing=True):
    """Eight bisections side by side in one run, then three strobes at the threshold -5, +5 and -5 mV."""
    taps = range(8)
    stop = STROBE_AT + TRIAL_NS * 1e-9
    # Vectors made before the first analysis live in the const plot and outlast every destroy.
    lines = [f"let lo{k} = {-BRACKET}" for k in taps] + [f"let hi{k} = {BRACKET}" for k in taps]
    lines += [f"let {name}{k} = 0" for name in ("mid", "level", "dc", "q") for k in taps]
    lines += ["let half = 0", "let step = 0"]

    # search, with the mismatch sample kept since nothing is parsed again
    lines += [f"while step lt {STEPS}"]
    lines += [f"let mid{k} = (lo{k} + hi{k})/2" for k in taps]
    # The timing source in series sits at -5 mV until after the first strobe, so the trials add it back.
    lines += [f"let level{k} = {TAPS[k]:.3f} + {OVERDRIVE} + mid{k}" for k in taps]
    lines += [f"alter vd{k} dc = $&level{k}" for k in taps]
    lines += [f"tran {TRIAL_NS / 50:.3g}n {stop:.6g} 0 1n"]
    # The first trial starts from the operating point that gives the tap voltages and mid-rail.
    lines += ["if step eq 0"] + [f"let dc{k} = v(tap{k})[0]" for k in taps]
    lines += ["let half = v(vdda)[0]/2", "echo half $&half", "end"]
    for k in taps:
        lines += [f"let q{k} = v(q{k})[length(v(q{k}))-1]", f"echo trial {k} $&mid{k} $&q{k}",
                  f"if q{k} gt half", f"let hi{k} = mid{k}", "else", f"let lo{k} = mid{k}", "end"]
    lines += ["destroy $curplot", "let step = step + 1", "end"]
    lines += [f"echo tap {k} $&dc{k}" for k in taps]
    if not timing:
        return "\n".join(lines)

    # decision time
    lines += [f"let level{k} = {TAPS[k]:.3f} + (lo{k} + hi{k})/2" for k in taps]
    lines += [f"alter vd{k} dc = $&level{k}" for k in taps]
    second, third, end = STROBE_AT + period, STROBE_AT + 2 * period, STROBE_AT + 3 * period
    lines += ["save v(stb) i(vdda) i(vddd) " + " ".join(f"v(q{k})" for k in taps),
              f"tran 0.5n {end:.6g} 0 {TIMING_STEP_NS}n"]
    for k in taps:
        lines += [f"meas tran rise{k} trig v(stb) val=$&half rise=2 targ v(q{k}) val=$&half rise=1 td={second - 0.5e-9:.6g}",
                  f"meas tran fall{k} trig v(stb) val=$&half rise=3 targ v(q{k}) val=$&half fall=1 td={third - 0.5e-9:.6g}",
                  f"echo tdec {k} $&rise{k} $&fall{k}"]
    lines += [f"meas tran ianalog avg i(vdda) from={second:.6g} to={end:.6g}",
              f"meas tran idigital avg i(vddd) from={second:.6g} to={end:.6g}",
              "echo supply $&ianalog $&idigital"]
    return "\n".join(lines)


# READING THE LOG

def records(text, kind, width):
    """Lines 'kind k value...' of the log as {k: [values, ...]}."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != kind:
            continue
        if len(words) != width + 2:
            raise BenchError(f"garbled line: {line.strip()}")
        try:
            k, values = int(words[1]), [float(word) for word in words[2:]]
        except ValueError:
            raise BenchError(f"garbled line: {line.strip()}") from None
        found.setdefault(k, []).append(values)
    return found


def threshold(trials, half, resolution=2 * BRACKET / 2 ** STEPS):
    """Input step at which Q turns from 0 to 1, from the (step, Q volts) trials of one comparator.

    The search bisects the range from its middle, so the range's edges are never tried. Only a
    comparator that answers both ways has a threshold, and one that gives the same answer at every
    trial must not report the range's edge as one."""
    if not trials:
        raise BenchError("no trials")
    decided = []
    for step, volts in trials:
        if abs(volts - half) < half / 2:
            raise BenchError(f"Q is {volts:.3f} V, undecided, at a step of {step * 1e3:.3f} mV")
        decided.append((step, volts > half))
    zeros = [step for step, q in decided if not q]
    ones = [step for step, q in decided if q]
    if not zeros or not ones:
        steps = [step for step, _ in decided]
        raise BenchError(f"the threshold is not bracketed: Q = {int(bool(ones))} at every trial "
                         f"from {min(steps) * 1e3:.1f} mV to {max(steps) * 1e3:.1f} mV")
    if max(zeros) >= min(ones):
        raise BenchError("the decisions are not monotonic in the input step")
    if min(ones) - max(zeros) > resolution * 1.001:
        raise BenchError(f"the search ended with a bracket of {(min(ones) - max(zeros)) * 1e3:.3f} mV")
    return (max(zeros) + min(ones)) / 2


def figures(text, timing=True):
    """Offset and decision time of every tap, in mV and ns, from the log of one run."""
    match = re.search(r"(?m)^half\s+(\S+)\s*$", text)
    if not match:
        raise BenchError("the log has no operating point")
    half = float(match[1])
    trials, taps = records(text, "trial", 2), records(text, "tap", 1)
    result = {}
    for k in range(8):
        if k not in trials or k not in taps:
            raise BenchError(f"the log has no search for tap {k}")
        try:
            threshold_volts = threshold([tuple(trial) for trial in trials[k]], half)
        except BenchError as error:
            raise BenchError(f"tap {k}: {error}") from None
        result[f"offset_t{k}_mv"] = (threshold_volts + TAPS[k] - taps[k][0][0]) * 1e3
    result["offset_low_mv"], result["offset_high_mv"] = result["offset_t0_mv"], result["offset_t7_mv"]
    if not timing:
        return result

    times = records(text, "tdec", 2)
    for k in range(8):
        if k not in times:
            raise BenchError(f"the log has no decision time for tap {k}")
        rise, fall = times[k][0]
        if not (0 < rise < 50e-9 and 0 < fall < 50e-9):
            raise BenchError(f"tap {k}: decision times {rise:.3g} s and {fall:.3g} s are out of range")
        result[f"tdec_t{k}_ns"] = max(rise, fall) * 1e9
    result["tdec_low_ns"], result["tdec_high_ns"] = result["tdec_t0_ns"], result["tdec_t7_ns"]

    supply = re.search(r"(?m)^supply\s+(\S+)\s+(\S+)\s*$", text)
    if not supply:
        raise BenchError("the log has no supply current")
    result["supply16_ua"] = -2e6 * (float(supply[1]) + float(supply[2]))
    return result


# RUN

def simulate(path):
    """The log of one ngspice run, and the first line that shows it failed, or None."""
    log = path.with_suffix(".log")
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", str(path)], stdout=stream, stderr=subprocess.STDOUT, cwd=path.parent)
    text = log.read_text(errors="replace")
    trouble = re.search(r"(?mi)^.*(error|timestep too small|aborted|no such vector).*$", text)
    if trouble:
        return text, f"ngspice failed in {path}: {trouble[0].strip()}"
    return text, f"ngspice exit code {done.returncode} in {path}" if done.returncode else None


def main(arguments):
    """Simulates in $SIGNOFF_DIR, or with --log FILE judges the log of an earlier run."""
    try:
        # Decision time and supply are rows without mismatch, so a mismatch sample searches only.
        timing = not os.environ.get("SIGNOFF_SEED")
        if arguments[:1] == ["--log"] and len(arguments) == 2:
            text, trouble = Path(arguments[1]).read_text(errors="replace"), None
        elif not arguments:
            folder = Path(os.environ["SIGNOFF_DIR"])
            header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
            mode = int(float(os.environ.get("SIGNOFF_MODE", "1")))
            stdcells = Path(os.environ["PDK_ROOT"], STDCELLS)
            split = folder / f"{SPLIT_NAME}.spice"
            split.write_text(split_inputs(Path(netlist).read_text()))
            path = folder / "comp.sp"
            path.write_text(deck(header, split, mode, stdcells, timing))
            text, trouble = simulate(path)
        else:
            raise BenchError("usage: python3 -m scripts.comp_bench [--log FILE]")
        # A comparator that never flips also fails its later measures, so the search is judged first.
        try:
            values = figures(text, timing)
        except BenchError as error:
            raise BenchError(f"{error}; {trouble}" if trouble else error) from None
        if trouble:
            raise BenchError(trouble)
    except (BenchError, KeyError, OSError, ValueError) as error:
        print(f"comp bench: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
