"""CPU seconds a clock cycle of the whole-circuit runs, from the statistics in their logs."""

import re
import sys
from pathlib import Path

BENCHES = ("sine", "dc", "idd")
STATISTICS = {
    "cpu": r"Total analysis time \(seconds\) = ([0-9.eE+-]+)",
    "iterations": r"Transient iterations = ([0-9]+)",
    "accepted": r"Accepted timepoints = ([0-9]+)",
    "rejected": r"Rejected timepoints = ([0-9]+)",
}


class CostError(Exception):
    pass


def last_parameter(deck, name):
    """The value a deck gives a parameter last, as signoff appends its own settings at the end."""
    found = re.findall(rf"(?im)^\.param\b.*?\b{name}\s*=\s*([0-9.eE+-]+)", deck)
    if not found:
        raise CostError(f"no parameter {name}")
    return float(found[-1])


def run_cost(folder):
    """CPU seconds, cycles and ngspice's step statistics of one run folder."""
    folder = Path(folder)
    try:
        deck = (folder / "run.sp").read_text()
        log = (folder / "run.log").read_text()
    except OSError as error:
        raise CostError(f"{folder}: {error}") from None
    figures = {"stopped": bool(re.search(r"(?i)timestep too small", log))}
    for name, pattern in STATISTICS.items():
        found = re.findall(pattern, log)
        if not found:
            raise CostError(f"{folder}: the log has no '{name}' statistic")
        figures[name] = float(found[-1])
    try:
        cycles = last_parameter(deck, "cycles")
        figures["mode"] = int(last_parameter(deck, "mode"))
    except CostError as error:
        raise CostError(f"{folder}: {error}") from None
    # The first clock edge comes a quarter period after the start.
    figures["cycles"] = cycles + 0.25
    if figures["cycles"] <= 0 or figures["cpu"] <= 0:
        raise CostError(f"{folder}: no cycles or no CPU time")
    return figures


def table(spec_folder):
    rows = []
    for bench in BENCHES:
        for folder in sorted(Path(spec_folder, bench).glob("*/")):
            cost = run_cost(folder)
            rows.append((bench, folder.name, cost))
    if not rows:
        raise CostError(f"no whole-circuit runs under {spec_folder}")
    return rows


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m scripts.sim_cost SIGNOFF_SPEC_FOLDER", file=sys.stderr)
        return 2
    try:
        rows = table(argv[1])
    except CostError as error:
        print(f"sim_cost: {error}", file=sys.stderr)
        return 1
    print(f"{'bench':<6} {'run':<34} {'cycles':>7} {'CPU s':>8} {'s/cycle':>8} {'iter/cycle':>10} {'iter/point':>10}")
    total = 0.0
    for bench, name, cost in rows:
        points = cost["accepted"] + cost["rejected"]
        total += cost["cpu"]
        print(f"{bench:<6} {name:<34} {cost['cycles']:>7.2f} {cost['cpu']:>8.1f} {cost['cpu'] / cost['cycles']:>8.2f}"
              f" {cost['iterations'] / cost['cycles']:>10.0f} {cost['iterations'] / points:>10.2f}"
              + ("  stopped early, so the cycles are the deck's" if cost["stopped"] else ""))
    cycles = sum(cost["cycles"] for _, _, cost in rows)
    print(f"whole circuit: {total / 60:.1f} CPU-min over {cycles:.0f} cycles, {total / cycles:.2f} s a cycle")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
