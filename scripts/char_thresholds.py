import bisect
import os
import sys
from pathlib import Path

from scripts.comp_bench import PERIOD, TAPS, VREFN, VREFP, BenchError, simulate, threshold

ROOT = Path(__file__).resolve().parents[1]
QUANTIZER = ROOT / "cells" / "quantizer.spice"
INTEGRATOR = ROOT / "cells" / "integrator.spice"
VCM = 0.6
IREF = "5u"
REFERENCE_OHMS = 10     # reference buffers
INPUT_WIRE = "25f"      # int2 to the 16 comparator inputs, as in adc_core
STROBE_WIRE = "40f"
CLOCK_OHMS = 50
CLOCK_EDGE = 0.3e-9
FIRST_EDGE = 2e-9       # CLK rises here for the conditioning strobe

# The first tap of each flash is searched over +-63 mV, and every later tap over +-31 mV
# around the threshold of the tap searched before it, since neighbours differed by up to
# 17 mV at the top taps. After its last decision the level moves half a step to the middle
# of the final bracket, where the next tap starts.
FIRST_STEPS = (0.032, 0.016, 0.008, 0.004, 0.002, 0.001)
STEPS = (0.016, 0.008, 0.004, 0.002, 0.001)
RESOLUTION = STEPS[-1]

# Steps are made early in phase 2, once the comparators have reset and every latch holds,
# so that int2 has the rest of the phase to follow them.
STEP_DELAY = 3e-9       # after the falling CLK edge
STEP_RAMP = 1e-9
STEP_TOP = 4e-9
STATE_FARAD = 1e-12
READ_BEFORE = 1e-9      # level read before the rising CLK edge, decision before the falling one

# reltol 1e-3 with the default chgtol gave the thresholds of a reltol 1e-4 run to within
# 0.55 mV, with 2.4 times fewer Newton iterations. The harness's chgtol of 0.3 pC moved
# thresholds by up to 10 mV and made the decisions non-monotonic. trtol 20 saved a third
# of the iterations and moved two thresholds by 0.75 mV.
OPTIONS = "acct klu method=gear reltol=1e-3 noopiter=0 itl1=200 rshunt=1e12"
MAX_STEP = 10e-9
GUIDE_LEAD = 2e-9

# int2 holds the flash inputs as in phase 1. In each phase 2 a bench current into its summing
# nodes and its common-mode control node brings x2p and x2n to the searched levels, and stops
# 3 ns before the strobe, so that int2 alone restores each kick.
SERVO_SIEMENS = 50e-6   # about 4 ns against Cf2 and the CMFB capacitors
SERVO_START = 1e-9      # after the falling CLK edge
SERVO_STOP = 3e-9       # before the rising CLK edge
SERVO_EDGE = 0.5e-9
DC_PATH_OHMS = 1e9      # operating point only: 0.7 ms against the summing nodes, so open over the run

WAVES = ["v(vddd)", "v(x2p)", "v(x2n)"] + [f"v(dp{k})" for k in range(8)] + [f"v(dn{k})" for k in range(8)] \
    + [f"v(xq.t{k})" for k in range(8)]


class CharError(Exception):
    pass


# SCHEDULE

def plan():
    """The tap that flash xp searches at each strobe after the conditioning one, and the step after it.

    Flash xn searches tap 7 - k at the same strobe."""
    found = []
    for k in range(8):
        steps = FIRST_STEPS if k == 0 else STEPS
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


def gate_points(k, period):
    """Trapezoids whose area is each step that follows a decision of tap k, in V s."""
    points = [(0, 0)]
    for strobe, (tap, step) in enumerate(plan(), 1):
        if tap == k:
            start = window(strobe, period)
            points += [(start, 0), (start + STEP_RAMP, step), (start + STEP_RAMP + STEP_TOP, step),
                       (start + 2 * STEP_RAMP + STEP_TOP, 0)]
    return points


def base_points(period, mirrored):
    """Nominal tap of the comparator searched at each strobe, moved in the phase 2 before the search."""
    taps = [7 - tap if mirrored else tap for tap, _ in plan()]
    points = [(0, TAPS[taps[0]])]
    for strobe in range(1, len(taps)):
        if taps[strobe] != taps[strobe - 1]:
            start = window(strobe, period)
            points += [(start, TAPS[taps[strobe - 1]]), (start + 2 * STEP_RAMP + STEP_TOP, TAPS[taps[strobe]])]
    return points


# DECK

def driver_lines(mode, period):
    """int2 from cells/integrator.spice held in phase 1 with its bias, driving x2p and x2n.

    The operating point puts each output at its first searched level through DC paths of
    1 Gohm, as benches/stab.sp does through 1 TH: the summing nodes from the outputs' error,
    the CMFB node from their common-mode error. Over the run these paths are open."""
    on, off = "on", "off"
    gates = [off, on, on, off, on, off, off, on, off, on]    # RST RSTB P1 P1B P1A P1AB P2 P2B P2A P2AB
    dac = [off] * 8 + [on] * 8 + [off] * 8 + [on] * 8       # HI HIB LO LOB, all open in phase 1
    lines = ["VON on vssd {vddd}", "VOFF off vssd 0",
             f"VMODE modepin vssa {{{mode}*vdd}}", "VBENCH vbench 0 {vdd}", f"IREF vbench iref {IREF}",
             "XBIAS iref modepin ib1 ib2 vdda vssa bias",
             f"VCM vcm_source vssa {VCM}", f"RCM vcm_source vcm {REFERENCE_OHMS}",
             "RX1P vcm x1p 1k", "RX1N vcm x1n 1k",
             "XI2 x1p x1n x2p x2n refp refn vcm ib2 " + " ".join(gates + dac) + " vdda vssa int2",
             f"XWP x2p vssa cparasitic C={INPUT_WIRE}", f"XWN x2n vssa cparasitic C={INPUT_WIRE}",
             "BDCP dcp vssa v = v(vcm) + (v(x2n) - v(leveln) - v(x2p) + v(levelp))/2",
             "BDCN dcn vssa v = v(vcm) + (v(x2p) - v(levelp) - v(x2n) + v(leveln))/2",
             "BDCM dcm vssa v = v(xi2.xota.vr) + (v(x2p) - v(levelp) + v(x2n) - v(leveln))/2",
             f"RDCP dcp xi2.sump {DC_PATH_OHMS:.3g}", f"RDCN dcn xi2.sumn {DC_PATH_OHMS:.3g}",
             f"RDCM dcm xi2.xota.cmc {DC_PATH_OHMS:.3g}"]
    # SERVO
    # A charge into SUMN lowers OUTP, and one into the CMFB node lowers both outputs.
    first = FIRST_EDGE + period / 2 + SERVO_START
    width = period / 2 - SERVO_START - SERVO_STOP - 2 * SERVO_EDGE
    lines += [f"VSERVO servo 0 pulse(0 1 {first:.6g} {SERVO_EDGE:.3g} {SERVO_EDGE:.3g} {width:.6g} {period:.6g})",
              f"BSERVOP vssa xi2.sumn i = {SERVO_SIEMENS:.3g}*v(servo)*(v(x2p) - v(levelp))",
              f"BSERVON vssa xi2.sump i = {SERVO_SIEMENS:.3g}*v(servo)*(v(x2n) - v(leveln))",
              f"BSERVOM vssa xi2.xota.cmc i = {SERVO_SIEMENS:.3g}*v(servo)*(v(x2p) + v(x2n) - v(levelp) - v(leveln))/2"]
    return lines


def search_lines(side, period):
    """The ideal level of one flash input: its base tap plus a state that each decision steps."""
    mirrored = side == "n"
    lines = [f"VBASE{side} base{side} vssa {pwl(base_points(period, mirrored))}",
             f"CSTATE{side} state{side} vssa {STATE_FARAD:.3g}", f"RSTATE{side} state{side} vssa 1e12"]
    # Each gate trapezoid carries its step as area, so the state moves by one step, down
    # where the comparator decided 1 and up where it decided 0. The sign saturates, so that
    # a latch output some tens of mV off its rail still makes a whole step.
    terms = [f"v(g{k})*tanh(8*(1 - 2*v(d{side}{7 - k if mirrored else k})/v(vddd)))" for k in range(8)]
    lines.append(f"BSTATE{side} vssa state{side} i = {STATE_FARAD / (STEP_RAMP + STEP_TOP):.9g}*("
                 + " + ".join(terms) + ")")
    lines.append(f"BLEVEL{side} level{side} vssa v = v(base{side}) + v(state{side})")
    return lines


def deck(header, netlist, mode):
    period = PERIOD[mode]
    strobes = len(plan()) + 1
    stop = edge(strobes - 1, period) + period / 2
    ports = ("x2p x2n refp refn stb " + " ".join(f"dp{k}" for k in range(8)) + " "
             + " ".join(f"dn{k}" for k in range(8)) + " vdda vssa vddd vssd")
    lines = ["* flash thresholds under a train of strobes, with int2 holding the inputs as in phase 1",
             f".include {header}", f".include {netlist}", f".include {QUANTIZER}", f".include {INTEGRATOR}",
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
    lines += [f"VG{k} g{k} 0 {pwl(gate_points(k, period))}" for k in range(8)]
    for side in "pn":
        lines += search_lines(side, period)
    lines += driver_lines(mode, period)
    # Every SR latch holds either state at the operating point, which leaves them at the
    # metastable midpoint unless they are set.
    lines.append(".ic " + " ".join(f"v(d{side}{k})=0" for side in "pn" for k in range(8)))
    # int2's bias and OTA nodes near their typical values, as in benches/stab.sp
    lines += [".nodeset v(x2p)=0.6 v(x2n)=0.6 v(xi2.sump)=0.6 v(xi2.sumn)=0.6 v(xi2.xota.cmc)=0.33 v(iref)=0.53",
              "+ v(ib2)={vdd-0.54} v(xi2.xota.g)={vdd-0.53} v(xi2.xota.vbn)=0.39 v(xi2.xota.vr)=0.35 v(xi2.xota.tail)=0.19"]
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


def trials(times, values, period):
    """(level, decision volts) of every decision, by flash and comparator."""
    found = {(side, k): [] for side in "pn" for k in range(8)}
    for strobe, (tap, _) in enumerate(plan(), 1):
        level_at = edge(strobe, period) - READ_BEFORE
        decided_at = edge(strobe, period) + period / 2 - READ_BEFORE
        for side, k in (("p", tap), ("n", 7 - tap)):
            found[side, k].append((sample(times, values[f"v(x2{side})"], level_at),
                                   sample(times, values[f"v(d{side}{k})"], decided_at)))
    return found


def results(times, values, period):
    half = values["v(vddd)"][0] / 2
    decisions = trials(times, values, period)
    found = {}
    # in search order, so that a search that ran out of range is named before those it misled
    for tap in range(8):
        for side, k in (("p", tap), ("n", 7 - tap)):
            try:
                # int2 follows each step to within a few percent before the strobe, so the
                # last bracket may exceed a step by a little.
                found[side, k] = threshold(decisions[side, k], half, RESOLUTION * 1.1)
            except BenchError as error:
                raise CharError(f"flash x{side}, comparator {k}: {error}") from None
    return {"thp": [found["p", k] for k in range(8)], "thn": [found["n", k] for k in range(8)],
            "taps": [values[f"v(xq.t{k})"][0] for k in range(8)]}


# RUN

def thresholds(header, netlist, mode, folder):
    """thp and thn, each comparator's threshold in V at the level that int2 holds, and the taps in V."""
    if mode not in PERIOD:
        raise CharError(f"no mode {mode}")
    folder = Path(folder).resolve()
    path = folder / "thresholds.sp"
    path.write_text(deck(header, netlist, mode))
    waves = folder / "waves.txt"
    waves.unlink(missing_ok=True)
    text, trouble = simulate(path)
    if trouble:
        raise CharError(trouble)
    times, values = read_waves(waves)
    return results(times, values, PERIOD[mode])


def main():
    try:
        mode = int(float(os.environ.get("SIGNOFF_MODE", "1")))
        found = thresholds(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], mode,
                           Path(os.environ["SIGNOFF_DIR"]))
    except (CharError, KeyError, OSError, ValueError) as error:
        print(f"char thresholds: {error}", file=sys.stderr)
        return 1
    for key in ("thp", "thn"):
        for k in range(8):
            print(f"{key}_t{k}_mv = {(found[key][k] - found['taps'][k]) * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
