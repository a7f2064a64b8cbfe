import bisect
import os
import sys
from pathlib import Path

from scripts.comp_bench import PERIOD, TAPS, VREFN, VREFP, BenchError, simulate, threshold

ROOT = Path(__file__).resolve().parents[1]
QUANTIZER = ROOT / "cells" / "quantizer.spice"
REFERENCE_OHMS = 10     # reference buffers
STROBE_WIRE = "40f"
CLOCK_OHMS = 50
CLOCK_EDGE = 0.3e-9
FIRST_EDGE = 2e-9       # CLK rises here for the conditioning strobe

# The first tap searched is searched over +-124 mV, and every later one over +-60 mV around
# the threshold of the tap searched before it. Behind int2's impedance the thresholds sat 18
# to 100 mV above their taps at typical, and at fast_hot a mismatch sample's threshold fell
# by more than 28 mV from one tap to the next. The searches end in a 4 mV bracket, whose
# middle is within 2 mV of the threshold; the loop shapes a threshold error of that size out
# of the band. After its last decision the level moves half a step to the middle of the
# final bracket, where the next tap starts.
FIRST_STEPS = (0.064, 0.032, 0.016, 0.008, 0.004)
STEPS = (0.032, 0.016, 0.008, 0.004)
RESOLUTION = STEPS[-1]

# Steps are made in phase 2, once the comparators have reset and every latch holds.
STEP_DELAY = 6e-9       # after the falling CLK edge
STEP_RAMP = 1e-9
STEP_TOP = 8e-9
STATE_FARAD = 1e-12
READ_BEFORE = 1e-9      # level read before the rising CLK edge, decision before the falling one

# reltol 1e-3 with the default chgtol gave the thresholds of a reltol 1e-4 run to within
# 0.55 mV, with 2.4 times fewer Newton iterations. The harness's chgtol of 0.3 pC moved
# thresholds by up to 10 mV and made the decisions non-monotonic. trtol 20 saved a third
# of the iterations and moved two thresholds by 0.75 mV.
OPTIONS = "acct klu method=gear reltol=1e-3"
MAX_STEP = 10e-9
GUIDE_LEAD = 2e-9

TRIAL_SOURCE = {"zout_r1_ohm": 580.0, "zout_l_h": 7.6e-6, "zout_r2_ohm": 1900.0, "zout_c_f": 0.26e-12, "zout_rc_ohm": 15.0}
WAVES = ["v(vddd)", "v(levelp)", "v(leveln)"] + [f"v(dp{k})" for k in range(8)] + [f"v(dn{k})" for k in range(8)] \
    + [f"v(xq.t{k})" for k in range(8)]


class CharError(Exception):
    pass


# SCHEDULE

ALL_TAPS = tuple(range(8))


def plan(taps=ALL_TAPS):
    """The tap that flash xp searches at each strobe after the conditioning one, and the step after it.

    Flash xn searches tap 7 - k at the same strobe."""
    found = []
    for n, k in enumerate(taps):
        steps = FIRST_STEPS if n == 0 else STEPS
        found += [(k, step) for step in steps] + [(k, RESOLUTION / 2)]
    return found


def edge(strobe, period):
    """Rising CLK edge of a strobe, 0 being the conditioning strobe."""
    return FIRST_EDGE + strobe * period


def window(strobe, period):
    """Start of the step after a strobe's decision, in the following phase 2."""
    return edge(strobe, period) + period / 2 + STEP_DELAY


def pwl(points):
    # Corners at 16 us need 12 digits, or the rounding changes a step's area by up to 1%.
    return "pwl(" + " ".join(f"{time:.12g} {value:.9g}" for time, value in points) + ")"


def gate_points(k, period, taps=ALL_TAPS):
    """Trapezoids whose area is each step that follows a decision of tap k, in V s."""
    points = [(0, 0)]
    for strobe, (tap, step) in enumerate(plan(taps), 1):
        if tap == k:
            start = window(strobe, period)
            points += [(start, 0), (start + STEP_RAMP, step), (start + STEP_RAMP + STEP_TOP, step),
                       (start + 2 * STEP_RAMP + STEP_TOP, 0)]
    return points


def base_points(period, mirrored, taps=ALL_TAPS):
    """Nominal tap of the comparator searched at each strobe, moved in the phase 2 before the search."""
    searched = [7 - tap if mirrored else tap for tap, _ in plan(taps)]
    points = [(0, TAPS[searched[0]])]
    for strobe in range(1, len(searched)):
        if searched[strobe] != searched[strobe - 1]:
            start = window(strobe, period)
            points += [(start, TAPS[searched[strobe - 1]]), (start + 2 * STEP_RAMP + STEP_TOP, TAPS[searched[strobe]])]
    return points


# DECK

def source_lines(side, source):
    """int2's output impedance in phase 1 between the ideal level and the flash input: R1 in
    series with L, in parallel with R2, and C in series with Rc to ground, which holds the
    wire to the flashes."""
    keys = ("zout_r1_ohm", "zout_l_h", "zout_r2_ohm", "zout_c_f", "zout_rc_ohm")
    try:
        r1, inductance, r2, capacitance, rc = (float(source[key]) for key in keys)
    except (KeyError, TypeError, ValueError):
        raise CharError(f"the source needs {', '.join(keys)}: {source}") from None
    if not (0 < r1 < r2 < 1e6 and 0 < inductance < 1e-3 and 0 < capacitance < 1e-11 and 0 <= rc < r1):
        raise CharError(f"the source is out of range: R1 = {r1:g}, L = {inductance:g}, R2 = {r2:g}, C = {capacitance:g}, Rc = {rc:g}")
    return [f"RA{side} level{side} mid{side} {r1:.6g}", f"LA{side} mid{side} x2{side} {inductance:.6g}",
            f"RB{side} level{side} x2{side} {r2:.6g}", f"RC{side} x2{side} plate{side} {max(rc, 1e-3):.6g}",
            f"CS{side} plate{side} vssa {capacitance:.6g}"]


def search_lines(side, period, taps=ALL_TAPS):
    """The ideal level of one flash input: its base tap plus a state that each decision steps."""
    mirrored = side == "n"
    lines = [f"VBASE{side} base{side} vssa {pwl(base_points(period, mirrored, taps))}",
             f"CSTATE{side} state{side} vssa {STATE_FARAD:.3g}", f"RSTATE{side} state{side} vssa 1e12"]
    # Each gate trapezoid carries its step as area, so the state moves by one step, down
    # where the comparator decided 1 and up where it decided 0. The sign saturates, so that
    # a latch output some tens of mV off its rail still makes a whole step.
    terms = [f"v(g{k})*tanh(8*(1 - 2*v(d{side}{7 - k if mirrored else k})/v(vddd)))" for k in taps]
    lines.append(f"BSTATE{side} vssa state{side} i = {STATE_FARAD / (STEP_RAMP + STEP_TOP):.9g}*("
                 + " + ".join(terms) + ")")
    lines.append(f"BLEVEL{side} level{side} vssa v = v(base{side}) + v(state{side})")
    return lines


def deck(header, netlist, mode, source, taps=ALL_TAPS):
    period = PERIOD[mode]
    strobes = len(plan(taps)) + 1
    stop = edge(strobes - 1, period) + period / 2
    ports = ("x2p x2n refp refn stb " + " ".join(f"dp{k}" for k in range(8)) + " "
             + " ".join(f"dn{k}" for k in range(8)) + " vdda vssa vddd vssd")
    lines = ["* flash thresholds under a train of strobes, each input driven as int2 drives it",
             f".include {header}", f".include {netlist}", f".include {QUANTIZER}",
             "VSSA vssa 0 0", "VSSD vssd 0 0", "VDDA vdda 0 {vdd}", "VDDD vddd 0 {vddd}",
             f"VREFP refp_source vssa {VREFP}", f"RREFP refp_source refp {REFERENCE_OHMS}",
             f"VREFN refn_source vssa {VREFN}", f"RREFN refn_source refn {REFERENCE_OHMS}",
             f"VCLK clk_source vssd pulse(0 {{vddd}} {FIRST_EDGE:.6g} {CLOCK_EDGE:.3g} {CLOCK_EDGE:.3g} "
             f"{period / 2 - CLOCK_EDGE:.6g} {period:.6g})",
             f"RCLK clk_source clk {CLOCK_OHMS}",
             # clkgen drives STB from the same cell. With clkgen itself the thresholds were the
             # same to 0.02 mV at typical, and the run took twice the Newton iterations.
             "XSTB stb clk vddd vssd sg13g2_buf_4",
             f"XWSTB stb vssd cparasitic C={STROBE_WIRE}",
             f"XQ {ports} quantizer",
             # Breakpoints 2, 1.5, 1 and 0.5 ns before every rising CLK edge, so that no long
             # step of phase 2 runs into the strobe. A narrow run at slow_cold that reached the
             # edge with a 7 ns step stopped there with "timestep too small".
             f"VGUIDE guide 0 pulse(0 1 {FIRST_EDGE - GUIDE_LEAD:.6g} {GUIDE_LEAD / 4:.3g} {GUIDE_LEAD / 4:.3g} "
             f"{GUIDE_LEAD / 4:.3g} {period:.6g})", "RGUIDE guide 0 1k"]
    lines += [f"VG{k} g{k} 0 {pwl(gate_points(k, period, taps))}" for k in taps]
    for side in "pn":
        lines += search_lines(side, period, taps) + source_lines(side, source)
    # Every SR latch holds either state at the operating point, which leaves them at the
    # metastable midpoint unless they are set.
    lines.append(".ic " + " ".join(f"v(d{side}{k})=0" for side in "pn" for k in range(8)))
    lines += [f".options {OPTIONS}", ".control",
              "save " + " ".join(WAVES),
              f"tran 0.1n {stop:.6g} 0 {MAX_STEP:.3g}",
              "wrdata waves.txt " + " ".join(WAVES),
              "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# READING THE WAVES

def read_waves(path, names=WAVES):
    """wrdata's columns (time and value for every vector) as the time points and one list a vector."""
    times, values = [], {name: [] for name in names}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CharError(f"no waveforms: {error}") from None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * len(names):
            raise CharError(f"{path} has {len(words)} columns, not {2 * len(names)}")
        try:
            numbers = [float(word) for word in words]
        except ValueError:
            raise CharError(f"garbled line in {path}: {line.strip()}") from None
        times.append(numbers[0])
        for n, name in enumerate(names):
            values[name].append(numbers[2 * n + 1])
    if len(times) < 2 or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise CharError(f"{path} holds no transient")
    return times, values


def sample(times, wave, at):
    if not times[0] <= at <= times[-1]:
        raise CharError(f"no time point near {at * 1e9:.2f} ns, the run ends at {times[-1] * 1e9:.2f} ns")
    n = min(bisect.bisect_right(times, at), len(times) - 1)
    earlier, later = times[n - 1], times[n]
    return wave[n - 1] + (wave[n] - wave[n - 1]) * (at - earlier) / (later - earlier)


def trials(times, values, period, taps=ALL_TAPS):
    """(level, decision volts) of every decision, by flash and comparator."""
    found = {(side, k): [] for side in "pn" for k in range(8)}
    for strobe, (tap, _) in enumerate(plan(taps), 1):
        level_at = edge(strobe, period) - READ_BEFORE
        decided_at = edge(strobe, period) + period / 2 - READ_BEFORE
        for side, k in (("p", tap), ("n", 7 - tap)):
            found[side, k].append((sample(times, values[f"v(level{side})"], level_at),
                                   sample(times, values[f"v(d{side}{k})"], decided_at)))
    return found


def results(times, values, period, taps=ALL_TAPS):
    """The thresholds found, None for a comparator not searched, and the taps."""
    half = values["v(vddd)"][0] / 2
    decisions = trials(times, values, period, taps)
    found = {(side, k): None for side in "pn" for k in range(8)}
    # in search order, so that a search that ran out of range is named before those it misled
    for tap in taps:
        for side, k in (("p", tap), ("n", 7 - tap)):
            try:
                # The steps come from an integrated current, so the last bracket may exceed a
                # step by a little.
                found[side, k] = threshold(decisions[side, k], half, RESOLUTION * 1.02)
            except BenchError as error:
                raise CharError(f"flash x{side}, comparator {k}: {error}") from None
    return {"thp": [found["p", k] for k in range(8)], "thn": [found["n", k] for k in range(8)],
            "taps": [values[f"v(xq.t{k})"][0] for k in range(8)]}


# RUN

def thresholds(header, netlist, mode, folder, source, taps=ALL_TAPS):
    """thp and thn, each comparator's threshold in V at the ideal level behind the source, and the taps in V.

    Flash xp searches the taps given, in their order, and xn the taps 7 - k; the comparators
    of the others are None."""
    if mode not in PERIOD:
        raise CharError(f"no mode {mode}")
    if not taps or len(set(taps)) != len(taps) or not set(taps) <= set(ALL_TAPS):
        raise CharError(f"no search of taps {taps}")
    folder = Path(folder).resolve()
    path = folder / "thresholds.sp"
    path.write_text(deck(header, netlist, mode, source, taps))
    waves = folder / "waves.txt"
    waves.unlink(missing_ok=True)
    text, trouble = simulate(path)
    if trouble:
        raise CharError(trouble)
    times, values = read_waves(waves)
    return results(times, values, PERIOD[mode], taps)


def main():
    try:
        mode = int(float(os.environ.get("SIGNOFF_MODE", "1")))
        found = thresholds(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], mode,
                           Path(os.environ["SIGNOFF_DIR"]), TRIAL_SOURCE)
    except (CharError, KeyError, OSError, ValueError) as error:
        print(f"char thresholds: {error}", file=sys.stderr)
        return 1
    for key in ("thp", "thn"):
        for k in range(8):
            print(f"{key}_t{k}_mv = {(found[key][k] - found['taps'][k]) * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
