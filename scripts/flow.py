"""Flow bench: dcmr through the kit's OpenROAD flow, then setup and hold slack of the routed block."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
STDCELL_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
RCX_RULES = FLOW_HOME / "platforms" / "ihp-sg13g2" / "rcx_patterns.rules"
CORES = 3
STAGE_DIR = Path("ihp-sg13g2") / "dcmr" / "base"

# Each check loads its own corner alone: setup at the slow one, hold at the fast one.
CHECKS = {
    "setup": ("slow", "max", STDCELL_LIB / "sg13g2_stdcell_slow_1p08V_125C.lib"),
    "hold": ("fast", "min", STDCELL_LIB / "sg13g2_stdcell_fast_1p32V_m40C.lib"),
}


class FlowError(Exception):
    pass


def worst_slack(text, check):
    """The worst slack in ns of a max or min check, from OpenSTA's report_worst_slack."""
    found = re.findall(rf"^worst slack {check} (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise FlowError(f"expected one worst {check} slack, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise FlowError(f"worst {check} slack '{found[0]}' is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"worst {check} slack is {found[0]}: no path was timed")
    return value


def route_violations(text):
    """The detailed router's violation count after its last iteration."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    if not counts:
        raise FlowError("no violation count in the detailed router's log")
    return int(counts[-1])


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def run(command, log, folder, env):
    with open(log, "w") as out:
        result = subprocess.run([str(part) for part in command], cwd=folder, env=env, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode:
        raise FlowError(f"{Path(command[0]).name} exited with {result.returncode}, see {log}")


def tool_env(**extra):
    # A make that runs this script passes its flags and variables down: the flow must not see them.
    env = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    env.setdefault("TMPDIR", "/tmp")
    env.update({key: str(value) for key, value in extra.items()})
    return env


def bench(folder):
    """The three figures, from a fresh flow run in folder."""
    work = folder / "orfs"
    shutil.rmtree(work, ignore_errors=True)

    # FLOW
    make = ["make", "-f", FLOW_HOME / "Makefile", f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
            f"NUM_CORES={CORES}", "route"]
    run(make, folder / "flow.log", folder, tool_env())
    odb = work / "results" / STAGE_DIR / "5_route.odb"
    if not odb.is_file():
        raise FlowError(f"{odb} is missing")
    violations = route_violations(read(work / "logs" / STAGE_DIR / "5_2_route.log"))

    # TIMING
    slacks = {}
    for name, (corner, check, liberty) in CHECKS.items():
        report = folder / f"{corner}_{name}.rpt"
        report.unlink(missing_ok=True)
        env = tool_env(FLOW_LIBERTY=liberty, FLOW_ODB=odb, FLOW_SDC=FLOW / "constraint.sdc", FLOW_RCX_RULES=RCX_RULES,
                       FLOW_SPEF=folder / f"{corner}.spef", FLOW_CHECK=check, FLOW_REPORT=report)
        run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", CORES, FLOW / "timing.tcl"],
            folder / f"{corner}_{name}.log", folder, env)
        slacks[name] = worst_slack(read(report), check)

    return {"setup_slack_ns": slacks["setup"], "hold_slack_ns": slacks["hold"], "route_violations": violations}


def main(argv):
    if len(argv) > 2:
        print("usage: python3 -m scripts.flow [FOLDER]   (default $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        figures = bench(folder)
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
