import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from scripts.comp_bench import simulate
from scripts.merge_fingers import joined_lines

ROOT = Path(__file__).resolve().parents[1]
INTEGRATOR = ROOT / "cells" / "integrator.spice"
QUANTIZER = ROOT / "cells" / "quantizer.spice"

VCM, VREFP, VREFN = 0.6, 0.8, 0.4
REFERENCE_OHMS = 10
CAP_HZ = 1e6                        # far below the corner of every switch with its capacitor
WIRE = {1: "15f", 2: "25f"}         # x1 to int2, x2 to the two flashes

WINDOW = {0: 158e-9, 1: 38e-9}      # phase 2 less the non-overlap, narrow and wide
STEP = {1: 0.25, 2: 0.1375}         # d, so 0.25 V on x1 and 0.55 V on x2
OVERDRIVE = -0.6                    # int2's references in the saturating step, a target of 2.4 V
STEP_AT = 0.5e-9
EDGE = 0.1e-9
DELAY_HZ = 1e6
ZOUT_BAND = (1e6, 1e9)
FIT_LIMIT = 0.2                     # the output impedance's fit, largest relative error
# The fit stops at 500 MHz, about the reach of a decision of 1.5 to 4 ns. Above it the drawn
# core's slowest corner shows another pole, which the fit's five elements do not follow.
FIT_TOP_HZ = 5e8
CM_NODES = ("x1", "xint1.sum", "x2", "xint2.sum")
CM_LIMIT = 0.02
BIAS_DROP = {0: (0.42, 0.425), 1: (0.52, 0.52)}          # VDD less IB1 and IB2 at typical, narrow and wide
TAILS = (0.49, 0.53, 0.63, 0.63, 0.65, 0.69, 0.73, 0.77)   # comparator tails in reset at typical
DATA = ("ac_phase2.txt", "tran.txt", "zout.txt")


class CharError(Exception):
    pass


# READING THE INTEGRATORS

def subcircuit(text, name):
    """The joined lines inside one subcircuit, without comments and '$' remarks."""
    lines = joined_lines(text)
    starts = [n for n, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name]]
    if len(starts) != 1:
        raise CharError(f"{INTEGRATOR.name} has no single subcircuit {name}")
    body = []
    for line in lines[starts[0] + 1:]:
        line = line.split("$")[0].strip()
        if line.lower().startswith(".ends"):
            return body
        if line and not line.startswith("*"):
            body.append(line)
    raise CharError(f"subcircuit {name} has no .ends")


def parameters(words):
    found = {}
    for word in words:
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise CharError(f"not a parameter: {word}")
        found[key.lower()] = value
    return found


def capacitor_array(text, name):
    """The parameters of each dac_unit xu0 to xu7 of an integrator, and of its xcfp and xcfn."""
    units, feedback = {}, {}
    for line in subcircuit(text, name):
        words = line.split()
        instance = words[0].lower()
        if re.fullmatch(r"xu\d+", instance):
            if "dac_unit" not in words:
                raise CharError(f"{name}.{instance} is not a dac_unit")
            units[int(instance[2:])] = parameters(words[words.index("dac_unit") + 1:])
        elif instance in ("xcfp", "xcfn"):
            if "cap_cmim" not in words:
                raise CharError(f"{name}.{instance} is not a cap_cmim")
            values = parameters(words[words.index("cap_cmim") + 1:])
            if not {"w", "l"} <= values.keys():
                raise CharError(f"{name}.{instance} has no w and l")
            feedback[instance[3]] = values
    if sorted(units) != list(range(8)):
        raise CharError(f"{name} has the units {sorted(units)}, not xu0 to xu7")
    if sorted(feedback) != ["n", "p"]:
        raise CharError(f"{name} lacks xcfp or xcfn")
    return units, feedback


def assignments(values):
    return " ".join(f"{key}={value}" for key, value in values.items())


# RUN

def run(path, data=()):
    """The log of one ngspice run, with the data files it writes cleared first."""
    for name in data:
        (path.parent / name).unlink(missing_ok=True)
    text, trouble = simulate(path)
    if trouble:
        raise CharError(trouble)
    return text


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# DAC AND FEEDBACK CAPACITORS

def caps_deck(header, netlist, arrays):
    lines = ["* DAC unit and feedback capacitors of both integrators",
             f".include {header}", f".include {netlist}",
             "vdda vdda 0 {vdd}", "von on 0 {vddd}", "voff off 0 0",
             f"vrefp vrefp 0 {VREFP}", f"vrefn vrefn 0 {VREFN}"]
    probes = []
    for index, (units, feedback) in arrays.items():
        for k, values in sorted(units.items()):
            unit = f"{index}_{k}"
            # P1 on with HI and LO off, so each input switch ties its bottom plate to its input
            lines += [f"xu{unit} in{unit}p in{unit}n top{unit}p top{unit}n vrefp vrefn on off off on off on vdda 0 "
                      f"dac_unit {assignments(values)}".rstrip(),
                      f"vin{unit}p in{unit}p 0 {VCM}", f"vin{unit}n in{unit}n 0 {VCM}",
                      f"vc{index}p_{k} top{unit}p 0 dc {VCM} ac 1", f"vc{index}n_{k} top{unit}n 0 dc {VCM} ac 1"]
            probes += [f"c{index}p_{k}", f"c{index}n_{k}"]
        for side, values in sorted(feedback.items()):
            lines += [f"xcf{index}{side} cf{index}{side} 0 cap_cmim {assignments(values)}",
                      f"vcf{index}{side} cf{index}{side} 0 dc {VCM} ac 1"]
            probes.append(f"cf{index}{side}")
    lines += [".control", f"ac lin 1 {CAP_HZ:g} {CAP_HZ:g}"]
    for probe in probes:
        lines += [f"let c = -imag(i(v{probe}))/(2*pi*{CAP_HZ:g})", f"echo cap {probe} $&c"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_caps(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "cap":
            try:
                found[words[1]] = float(words[2])
            except ValueError:
                raise CharError(f"garbled line: {line.strip()}") from None
    result = {}
    for index in (1, 2):
        for side in "pn":
            units = [found.get(f"c{index}{side}_{k}") for k in range(8)]
            feedback = found.get(f"cf{index}{side}")
            if None in units or feedback is None:
                raise CharError(f"the log lacks capacitors of int{index} on side {side}")
            for value in units + [feedback]:
                if not 1e-15 < value < 1e-10:
                    raise CharError(f"a capacitor of int{index} reads {value:.4g} F")
            result[f"c{index}{side}"] = units
            result[f"cf{index}{side}"] = feedback
    return result


def dac_caps(header, netlist, folder):
    try:
        text = INTEGRATOR.read_text()
    except OSError as error:
        raise CharError(f"cannot read the integrators: {error}") from None
    arrays = {index: capacitor_array(text, f"int{index}") for index in (1, 2)}
    path = Path(folder) / "caps.sp"
    path.write_text(caps_deck(header, netlist, arrays))
    return read_caps(run(path))


# INTEGRATORS

def dc_path(name, node, target):
    """A path through 1 TH that holds a floating node at target for the operating point.

    From 1 ps on the source follows the node, so no voltage builds across the inductor and the
    path stays open in the transient. The transient takes 1 H in place of 1 TH, which stopped
    its first step with 'timestep too small'. With 10 kH and no follower, the current through
    the paths raised the narrow mode's step2_err from 4e-6 to 2e-5."""
    return [f"e{name} d{name} 0 vol='(1 - v(hold))*({target}) + v(hold)*v({node})'", f"l{name} d{name} {node} 1T"]


def integrator(index):
    """int1 or int2 with its inputs at VCM, its DAC at code 8 and its output wire."""
    name, out = f"xint{index}", f"x{index}"
    gates = "off on p1 p1b p1 p1b p2 p2b p2 p2b"
    code = " ".join(["p2"] * 8 + ["p2b"] * 8 + ["off"] * 8 + ["on"] * 8)
    return [f"{name} vcm vcm {out}p {out}n r{index}p r{index}n vcm ib{index} {gates}", f"+ {code} vdda 0 int{index}",
            f"xw_{out}p {out}p 0 cparasitic C={WIRE[index]}", f"xw_{out}n {out}n 0 cparasitic C={WIRE[index]}",
            *dc_path(f"sp{index}", f"{name}.sump", f"v(vcm) + (v({out}n) - v({out}p))/2"),
            *dc_path(f"sn{index}", f"{name}.sumn", f"v(vcm) + (v({out}p) - v({out}n))/2"),
            *dc_path(f"cm{index}", f"{name}.xota.cmc", f"v({name}.xota.vr) + (v({out}p) + v({out}n))/2 - v(vcm)")]


def reference_sources(index, steps):
    """VREFP and VREFN of one integrator through 10 ohm, 1 V differential in AC, and moved
    from nominal by +d and -d at each (time, d) of steps in the transient."""
    lines = []
    for side, nominal, sign, phase in (("p", VREFP, 1, 0), ("n", VREFN, -1, 180)):
        points = [(0, nominal)]
        for at, offset in steps:
            points += [(at, points[-1][1]), (at + EDGE, nominal + sign * offset)]
        pwl = " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points)
        lines += [f"vr{index}{side} r{index}{side}_src 0 dc {nominal} ac 0.5 {phase} pwl({pwl})",
                  f"rr{index}{side} r{index}{side}_src r{index}{side} {REFERENCE_OHMS}"]
    return lines


def bias_nodesets(mode):
    """Starting points for the bias lines and the outputs. Set on the OTAs' inner nodes as well,
    the mismatch samples at slow_cold fell back to gmin stepping, at 1,300 to 2,200 iterations
    an operating point. With these and the tails, every corner and sample that we ran took 18
    to 63."""
    first, second = BIAS_DROP[mode]
    return [f".nodeset v(iref)=0.55 v(ib1)={{vdd-{first}}} v(ib2)={{vdd-{second}}}",
            ".nodeset v(x1p)=0.6 v(x1n)=0.6 v(x2p)=0.6 v(x2n)=0.6"]


def tail_nodesets(netlist):
    """Starting points for the comparator tails, which float in reset. Without them a typical
    operating point took 126 iterations instead of 36. The drawn core's extraction names them
    x0_tail, the schematic x0.tail."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise CharError(f"cannot read the netlist: {error}") from None
    separator = "_" if re.search(r"\bx0_tail\b", text) else "."
    return [".nodeset " + " ".join(f"v(xquant.x{side}.x{k}{separator}tail)={volts}" for k, volts in enumerate(TAILS))
            for side in "pn"]


def operating_point_checks(plot):
    """Echoes each common mode's distance from VCM, and the bottom plate of int2's first unit,
    which shows the phase."""
    lines = []
    for node in CM_NODES:
        lines += [f"let cm = ({plot}.v({node}p) + {plot}.v({node}n))/2 - {plot}.v(vcm)", f"echo cm {plot} {node} $&cm"]
    return lines + [f"let plate = {plot}.v(xint2.xu0.botp)", f"echo plate {plot} $&plate"]


def integrators_deck(header, netlist, mode):
    window = WINDOW[mode]
    overdrive_at = STEP_AT + 2 * window
    paths = [f"l{path}{index}" for index in (1, 2) for path in ("sp", "sn", "cm")]
    lines = ["* integrator OTAs: gain, settling, slewing, swing and output impedance",
             f".include {header}", f".include {netlist}", f".include {INTEGRATOR}", f".include {QUANTIZER}",
             "",
             "* SUPPLIES AND BIAS",
             "vdda vdda 0 {vdd}", "vddd vddd 0 {vddd}", f"vvcm vcm 0 {VCM}", f"vmode mode 0 {{{mode}*vddd}}",
             "von on 0 {vddd}", "voff off 0 0", "vhold hold 0 pwl(0 0 1p 1)",
             "vbench vbench 0 {vdd}", "iref vbench iref 5u", "xbias iref mode ib1 ib2 vdda 0 bias",
             "",
             "* PHASES",
             "vp1 p1 0 0", "vp1b p1b 0 {vddd}", "vp2 p2 0 {vddd}", "vp2b p2b 0 0",
             "",
             "* REFERENCES",
             *reference_sources(1, [(STEP_AT, STEP[1])]),
             *reference_sources(2, [(STEP_AT, STEP[2]), (overdrive_at, OVERDRIVE)]),
             f"vqp qrefp 0 {VREFP}", f"vqn qrefn 0 {VREFN}",
             "",
             "* INTEGRATORS AND LOADS",
             *integrator(1), *integrator(2),
             # The quantizer's input current is read, so that its admittance can be taken out of
             # int2's output impedance: the thresholds' bench adds the quantizer itself.
             "vsensep x2p x2pq 0", "vsensen x2n x2nq 0",
             "xquant x2pq x2nq qrefp qrefn off " + " ".join(f"dp{k}" for k in range(8)) + " "
             + " ".join(f"dn{k}" for k in range(8)) + " vdda 0 vddd 0 quantizer",
             # int2's output impedance for the kick of the comparators, per side: the kick
             # charges both inputs alike, but the common mode is held by the slower CMFB
             # loop and the differential by the main loop, and one side's fit of both
             # together came out with no inductive part (an error of 50 to 85%).
             "izp 0 x2p dc 0 ac 0", "izn 0 x2n dc 0 ac 0 180",
             "",
             "* STARTING POINTS",
             ".nodeset " + " ".join(f"v(d{side}{k})=0" for side in "pn" for k in range(8)),
             *bias_nodesets(mode),
             *tail_nodesets(netlist),
             "",
             # A floating net of the drawn core, held only by 1e15 ohm, made the phase 1 operating point
             # of a mismatch sample singular, and gmin stepping then took 2,300 iterations.
             ".options rshunt=1e12 klu method=gear noopiter=0 itl1=200 keepopinfo acct",
             ".control",
             "set wr_singlescale", "set wr_vecnames",
             "",
             "* PHASE 2",
             "ac dec 5 1k 1g",
             *operating_point_checks("op1"),
             "wrdata ac_phase2.txt v(x1p)-v(x1n) v(xint1.sump)-v(xint1.sumn) v(x2p)-v(x2n) v(xint2.sump)-v(xint2.sumn)",
             *[f"alter {path} = 1" for path in paths],
             f"tran 0.1n {overdrive_at + window:.6g} 0 {window / 25:.6g}",
             "wrdata tran.txt v(x1p)-v(x1n) v(x2p)-v(x2n)",
             "",
             "* PHASE 1",
             "let on = op1.v(vddd)", "alter vp1 dc = $&on", "alter vp1b dc = 0", "alter vp2 dc = 0", "alter vp2b dc = $&on",
             *[f"alter @vr{index}{side}[acmag] = 0" for index in (1, 2) for side in "pn"],
             "alter @izp[acmag] = 1", "alter @izn[acmag] = 1",
             *[f"alter {path} = 1e12" for path in paths],
             f"ac dec 10 {ZOUT_BAND[0]:g} {ZOUT_BAND[1]:g}",
             *operating_point_checks("op2"),
             "wrdata zout.txt v(x2p) i(vsensep)",
             "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# READING THE RESULTS

def table(path, columns):
    """The rows of numbers in a wrdata file, below its header line."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CharError(f"no data from the run: {error}") from None
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise CharError(f"{Path(path).name} holds something other than numbers") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != columns:
        raise CharError(f"{Path(path).name} does not hold {columns} columns of data")
    return data


def gain_and_delay(data):
    """Each OTA's gain at 1 kHz and each integrator's settling time constant, from the phase 2
    sweep whose columns hold x1, int1's summing nodes, x2 and int2's summing nodes, real and
    imaginary, for 1 V differential on the references."""
    frequency = data[:, 0]
    if abs(frequency[0] / 1e3 - 1) > 1e-3:
        raise CharError(f"the phase 2 sweep starts at {frequency[0]:g} Hz, not 1 kHz")
    at = int(np.argmin(abs(frequency - DELAY_HZ)))
    if abs(frequency[at] / DELAY_HZ - 1) > 1e-3:
        raise CharError(f"the phase 2 sweep has no point at {DELAY_HZ:g} Hz")
    result = {}
    for index, first in ((1, 1), (2, 5)):
        output = data[:, first] + 1j * data[:, first + 1]
        summing = data[:, first + 2] + 1j * data[:, first + 3]
        if abs(output[0]) < 1e-3 or abs(summing[0]) == 0:
            raise CharError(f"int{index} passes no signal at 1 kHz")
        result[f"a0_{index}"] = abs(output[0] / summing[0])
        # The time constant is taken as the group delay at low frequency, which is 1/(2 pi f_3dB)
        # for a single pole. int1's transfer rises above its DC value up to a few hundred MHz,
        # through the feedthrough of Cf, so it has no 3 dB point.
        lag = -np.angle(output[at] / output[0])
        if not 0 < lag < 0.5:
            raise CharError(f"int{index} lags {lag:.3g} rad at {DELAY_HZ:g} Hz")
        result[f"tau{index}_ns"] = lag / (2 * math.pi * (frequency[at] - frequency[0])) * 1e9
    return result


def step_figures(data, mode):
    """Slew rate and settling error of each integrator and int2's swing, from the transient's
    columns time, x1 and x2. The value at the overdrive, two windows after the step, is the final one."""
    time = data[:, 0]
    window = WINDOW[mode]
    overdrive_at = STEP_AT + 2 * window
    if time[-1] < overdrive_at + 0.999 * window:
        raise CharError(f"the transient ends at {time[-1] * 1e9:.1f} ns")
    result = {}
    for index in (1, 2):
        x = data[:, index]
        final = np.interp(overdrive_at, time, x)
        step = final - np.interp(STEP_AT, time, x)
        if abs(step) < 0.5 * STEP[index]:
            raise CharError(f"x{index} moved {step:.3g} V in its step")
        # The slope is taken in the direction of the step. The feedthrough of the reference
        # step through Cs and Cf first throws x1 the other way, faster than the OTA slews.
        inside = (time >= STEP_AT) & (time <= STEP_AT + window)
        slope = np.diff(x[inside]) / np.diff(time[inside]) * np.sign(step)
        result[f"sr{index}_v_ns"] = slope.max() * 1e-9
        result[f"step{index}_err"] = abs(np.interp(STEP_AT + window, time, x) - final) / abs(step)

    x2 = data[:, 2]
    target = abs((np.interp(overdrive_at, time, x2) - np.interp(STEP_AT, time, x2)) * OVERDRIVE / STEP[2])
    swing = abs(x2[-1])
    if swing > 0.9 * target:
        raise CharError(f"x2 reached {swing:.3f} V of {target:.3f} V, so int2 did not saturate")
    # At slow_cold in the wide mode x2 still rose by 1.6% over the window's last quarter.
    late = time >= overdrive_at + 0.75 * window
    if np.ptp(x2[late]) > 0.05 * swing:
        raise CharError(f"x2 still moves by {np.ptp(x2[late]) * 1e3:.1f} mV at the end of the overdrive")
    result["swing2_v"] = swing
    return result


def output_impedance(data):
    """int2's output impedance per side in phase 1, with the quantizer's admittance taken out,
    fitted as (R1 + j w L) in parallel with R2 and with C in series with Rc: the closed loop's
    resistance rising to the open loop's, and the output node's capacitance behind the strap.
    The columns hold frequency, then the voltage at x2p and the current into the quantizer,
    real and imaginary, for 1 A in and out of x2p and x2n. Returns the five elements and the
    largest relative error of the fit up to FIT_TOP_HZ."""
    data = data[data[:, 0] <= FIT_TOP_HZ * (1 + 1e-9)]
    if data.shape[0] < 10:
        raise CharError(f"the impedance sweep holds {data.shape[0]} points up to {FIT_TOP_HZ:g} Hz")
    omega = 2 * math.pi * data[:, 0]
    volts = data[:, 1] + 1j * data[:, 2]
    admittance = 1 / volts - (data[:, 3] + 1j * data[:, 4]) / volts
    impedance = 1 / admittance

    def model(logs):
        r1, inductance, r2, capacitance, rc = np.exp(logs)
        return 1 / (1 / (r1 + 1j * omega * inductance) + 1 / r2 + 1 / (rc + 1 / (1j * omega * capacitance)))

    def residual(logs):
        error = (model(logs) - impedance) / abs(impedance)
        return np.concatenate([error.real, error.imag])

    low = abs(impedance[0])
    start = np.log([low, low / (2 * math.pi * 20e6), 4 * low, 0.3e-12, 0.1 * low])
    fitted = least_squares(residual, start)
    r1, inductance, r2, capacitance, rc = np.exp(fitted.x)
    error = float(max(abs(model(fitted.x) - impedance) / abs(impedance)))
    if not fitted.success or error > FIT_LIMIT:
        raise CharError(f"int2's output impedance fits (R1 + jwL) || R2 || (Rc + 1/jwC) only to {100 * error:.0f}%")
    return {"zout_r1_ohm": r1, "zout_l_h": inductance, "zout_r2_ohm": r2, "zout_c_f": capacitance, "zout_rc_ohm": rc,
            "zout_fit_err": error}


def operating_points(text):
    """Checks the operating points from the log: every output and summing-node common mode
    within 20 mV of VCM, and int2's bottom plates on VREFP in phase 2 (op1) and on its input
    in phase 1 (op2)."""
    modes, plates = {}, {}
    for line in text.splitlines():
        words = line.split()
        try:
            if len(words) == 4 and words[0] == "cm":
                modes[(words[1], words[2])] = float(words[3])
            elif len(words) == 3 and words[0] == "plate":
                plates[words[1]] = float(words[2])
        except ValueError:
            raise CharError(f"garbled line: {line.strip()}") from None
    if len(modes) != 2 * len(CM_NODES) or sorted(plates) != ["op1", "op2"]:
        raise CharError("the log lacks the operating-point checks")
    for (plot, node), offset in modes.items():
        if abs(offset) > CM_LIMIT:
            raise CharError(f"the common mode of {node} in {plot} is {offset * 1e3:.1f} mV from VCM")
    for plot, expected, phase in (("op1", VREFP, 2), ("op2", VCM, 1)):
        if abs(plates[plot] - expected) > 0.01:
            raise CharError(f"int2's bottom plate is at {plates[plot]:.3f} V in {plot}, so not in phase {phase}")


def integrators(header, netlist, mode, folder):
    if mode not in WINDOW:
        raise CharError(f"mode {mode} is neither 0 nor 1")
    folder = Path(folder)
    path = folder / "integrators.sp"
    path.write_text(integrators_deck(header, netlist, mode))
    operating_points(run(path, DATA))
    result = gain_and_delay(table(folder / "ac_phase2.txt", 9))
    result.update(step_figures(table(folder / "tran.txt", 3), mode))
    result.update(output_impedance(table(folder / "zout.txt", 5)))
    return result


# COMMAND

def main(arguments):
    """Both characterisations at $SIGNOFF_MODE in $SIGNOFF_DIR, every figure as 'name = number'."""
    try:
        if arguments:
            raise CharError("usage: python3 -m scripts.char_integrators")
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        mode = int(float(os.environ.get("SIGNOFF_MODE", "1")))
        values = {}
        for name, task in (("dac_caps", lambda: dac_caps(header, netlist, folder)),
                           ("integrators", lambda: integrators(header, netlist, mode, folder))):
            start = cpu_seconds()
            values.update(task())
            print(f"char_integrators: {name} took {cpu_seconds() - start:.2f} s of CPU", file=sys.stderr)
    except (CharError, KeyError, OSError, ValueError) as error:
        print(f"char_integrators: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        for label, number in ([(f"{name}_{k}", item) for k, item in enumerate(value)] if isinstance(value, list)
                              else [(name, value)]):
            print(f"{label} = {number:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
