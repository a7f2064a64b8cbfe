"""Merge the fingers of each drawn transistor in a flat Magic extraction.

Magic writes every finger of a multi-finger transistor as a device of its own,
and every dummy as a device whose four terminals sit on one net. The whole
circuit pays one PSP evaluation for each of them at every Newton iteration. This
writes the same circuit with:

- the fingers that share gate, bulk, model, width and length and whose drain and
  source are the same two nets (either way round) as one device of that width with
  m the finger count, and with the junction areas and perimeters on each of the
  two nets shared evenly among the m copies. A junction's charge is linear in its
  area and perimeter at one voltage, so the sums, and the circuit, stay the same.
  The kit's PSP given ng fingers and the summed areas instead drew 4.6% less
  supply charge a strobe than the fingers one by one; m copies drew the same
  within 0.03% (run s28/mf, doc/notes/flash8-merged_extraction.md);
- each device whose drain, gate, source and bulk are one net left out: every
  charge and current of it flows from that net to itself.

Everything else (capacitors, resistors, the floating-net resistors) is copied.

    python3 -m scripts.merge_fingers IN.spice OUT.spice
"""

import re
import sys
from collections import OrderedDict

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def number(text):
    """A SPICE number with an optional scale suffix."""
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise ValueError(f"not a number: {text}")
    value = float(match.group(1))
    suffix = match.group(2).lower()
    if suffix.startswith("meg"):
        return value * 1e6
    return value * SUFFIX.get(suffix[:1], 1.0) if suffix else value


def joined_lines(text):
    """Physical lines with their '+' continuations joined."""
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def parse_mos(line):
    """(name, d, g, s, b, model, params) of a transistor line, or None."""
    words = line.split()
    if len(words) < 6 or not words[0][:1].upper() == "X" or words[5] not in MOS_MODELS:
        return None
    params = OrderedDict()
    for word in words[6:]:
        key, _, value = word.partition("=")
        if not _:
            raise ValueError(f"unparsed transistor parameter {word!r} in: {line}")
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise ValueError(f"transistor without {key}: {line}")
    return words[0], words[1], words[2], words[3], words[4], words[5], params


def merge(text):
    """The netlist text with fingers merged and dummies left out, and counts."""
    lines = joined_lines(text)
    groups = OrderedDict()  # key -> the fingers as (name, d, s, params)
    first_index = {}  # key -> where the merged device goes in kept
    kept = []
    dropped = 0
    for line in lines:
        mos = parse_mos(line)
        if mos is None:
            kept.append(line)
            continue
        name, d, g, s, b, model, params = mos
        if d == g == s == b:
            dropped += 1
            continue
        extra = tuple(sorted((k, v) for k, v in params.items()
                             if k not in ("w", "l", "ad", "as", "pd", "ps")))
        for key in ("m", "ng"):
            if params.get(key, "1") not in ("1", "1.0"):
                raise ValueError(f"transistor with {key} other than 1: {line}")
        key = (g, b, model, params["w"], params["l"], frozenset((d, s)), extra)
        if key not in groups:
            groups[key] = []
            first_index[key] = len(kept)
            kept.append(None)  # the merged device goes where its first finger was
        groups[key].append((name, d, s, params))
    for key, fingers in groups.items():
        g, b, model, width, length, _, extra = key
        name, d0, s0, _ = fingers[0]
        count = len(fingers)
        area = {d0: 0.0, s0: 0.0}
        perimeter = {d0: 0.0, s0: 0.0}
        for _, d, s, params in fingers:
            for net, a, p in ((d, "ad", "pd"), (s, "as", "ps")):
                area[net] = area.get(net, 0.0) + number(params.get(a, "0"))
                perimeter[net] = perimeter.get(net, 0.0) + number(params.get(p, "0"))
        if d0 == s0:
            ad = as_ = area[d0] / 2
            pd = ps = perimeter[d0] / 2
        else:
            ad, as_, pd, ps = area[d0], area[s0], perimeter[d0], perimeter[s0]
        words = [name, d0, g, s0, b, model,
                 f"ad={ad / count:.6g}", f"pd={pd / count:.6g}",
                 f"as={as_ / count:.6g}", f"ps={ps / count:.6g}",
                 f"w={width}", f"l={length}"]
        words += [f"{k}={v}" for k, v in extra]
        words.append(f"m={count}")
        kept[first_index[key]] = " ".join(words)
    merged = sum(len(f) for f in groups.values())
    return "\n".join(kept) + "\n", merged, len(groups), dropped


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: python3 -m scripts.merge_fingers IN.spice OUT.spice")
    with open(argv[1]) as handle:
        text = handle.read()
    out, fingers, devices, dropped = merge(text)
    header = (f"* Generated by scripts/merge_fingers.py from {argv[1]}: {fingers} transistor "
              f"fingers written as {devices} devices with m, {dropped} dummies with all "
              f"four terminals on one net left out.\n")
    with open(argv[2], "w") as handle:
        handle.write(header + out)
    print(f"merge_fingers: {fingers} fingers as {devices} devices, {dropped} dummies left out")


if __name__ == "__main__":
    main(sys.argv)
