"""Logic bench: the self-checking bench around the model and the reset test, compiled under Icarus from the sources."""

import os
import re
import subprocess
import sys
from pathlib import Path

RTL = [Path("rtl/dcmr.sv")]
MODEL = [Path("model/modulator.sv"), Path("model/integrator.sv"), Path("model/flash.sv")]
# figure printed by each bench, its top file and the sources under it
BENCHES = [
    ("failures", Path("benches/logic_bench.sv"), MODEL + RTL),
    ("reset_unknown", Path("benches/logic_reset.sv"), RTL),
]


class LogicError(Exception):
    pass


def figure(text, name):
    """The count that a log gives on its one line "name = N"."""
    found = re.findall(rf"^{re.escape(name)} =(.*)$", text, re.MULTILINE)
    if len(found) != 1:
        raise LogicError(f"{len(found)} lines of {name} in the log, not one")
    value = found[0].strip()
    if not re.fullmatch(r"\d+", value):
        raise LogicError(f"{name} = {value} is not a count")
    return int(value)


def simulation_trouble(text):
    """The first error or fatal line that Icarus printed while a bench ran, if any."""
    for line in text.splitlines():
        if line.startswith(("ERROR:", "FATAL:")):
            return line
    return None


def run_bench(top, sources, folder):
    """Compile one bench with its sources, run it, and return its log."""
    binary = folder / f"{top.stem}.vvp"
    binary.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-o", str(binary), str(top), *map(str, sources)]
    compiled = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{top.stem}_compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode or not binary.exists():
        raise LogicError(f"{top} does not compile ({compiled.returncode}): {(compiled.stdout + compiled.stderr).strip()[-400:]}")

    ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    log = ran.stdout + ran.stderr
    (folder / f"{top.stem}.log").write_text(log)
    trouble = simulation_trouble(log)
    if ran.returncode or trouble:
        raise LogicError(f"{top} failed in simulation ({ran.returncode}): {trouble or log.strip()[-400:]}")
    return log


def main(arguments):
    try:
        if arguments:
            raise ValueError("usage: python3 -m scripts.logic_bench")
        folder = Path(os.environ["SIGNOFF_DIR"])
        values = {name: figure(run_bench(top, sources, folder), name) for name, top, sources in BENCHES}
    except (LogicError, KeyError, OSError, ValueError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
