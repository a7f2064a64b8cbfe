"""Block figures for the model at signoff's corner and seed."""

import math
import os
import re
from pathlib import Path

from scripts import char_integrators, char_thresholds, loop_model
from scripts.comp_bench import simulate
from scripts.noise_post import SPECTRA, NoiseError, inband_terms, read_raw, read_setup

NOISE_DECK = Path("benches/noise.sp")


class CharacterisationError(Exception):
    pass


def corner_deck(text, header, netlist, mode):
    """A bench deck of the project at the run's corner: its hand-run models and cell netlists
    give way to signoff's header and netlist, as signoff does for a deck, and MODE is set."""
    title, *lines = text.splitlines()
    out = [title, f".include {header}", f".include {netlist}"]
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".lib" or (keyword == ".include" and "build/netlist/" in line):
            continue
        if keyword == ".include" and words[1].startswith("../"):
            line = f".include {(NOISE_DECK.parent / words[1]).resolve()}"
        elif keyword == ".param" and re.search(r"\bmode\s*=", line):
            line = f".param mode={mode}"
        out.append(line)
    return "\n".join(out) + "\n"


def noise_inband(header, netlist, mode, folder):
    """In-band input-referred noise of the first integrator in V rms, the noise bench's estimate."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "noise.sp"
    deck.write_text(corner_deck(NOISE_DECK.read_text(), header, netlist, mode))
    _, trouble = simulate(deck)
    if trouble:
        raise CharacterisationError(trouble)
    try:
        setup = read_setup(folder / "noise_setup.txt")
        terms, _ = inband_terms(setup, *[read_raw(folder / f"noise_{name}.raw") for name in SPECTRA])
    except NoiseError as error:
        raise CharacterisationError(f"noise: {error}") from None
    return math.sqrt(sum(terms.values()))


def model_parameters(header, netlist, mode, folder, caps, thresholds=None):
    """The model's parameter rows for one mode, from the integrators and the thresholds in
    operation, which are searched unless given; and the thresholds."""
    folders = [Path(folder) / f"{name}_{mode}" for name in ("integrators", "thresholds")]
    for path in folders:
        path.mkdir(parents=True, exist_ok=True)
    try:
        integrators = char_integrators.integrators(header, netlist, mode, folders[0])
        source = {key: integrators[key] for key in ("zout_r1_ohm", "zout_l_h", "zout_r2_ohm", "zout_c_f", "zout_rc_ohm")}
        if thresholds is None:
            thresholds = char_thresholds.thresholds(header, netlist, mode, folders[1], source)
        return loop_model.parameters(caps, integrators, thresholds, mode), thresholds
    except (char_integrators.CharError, char_thresholds.CharError, loop_model.ModelError) as error:
        raise CharacterisationError(str(error)) from None


def dac_caps(header, netlist, folder):
    (Path(folder) / "caps").mkdir(parents=True, exist_ok=True)
    try:
        return char_integrators.dac_caps(header, netlist, Path(folder) / "caps")
    except char_integrators.CharError as error:
        raise CharacterisationError(str(error)) from None


def deck_header(deck, folder):
    """The corner's lines of a deck that signoff ran, as a header file in folder.

    signoff writes the header file that it names in SIGNOFF_HEADER for a command alone. For
    a deck it puts the same lines at the top of the deck, before the cells, followed by the
    row's own parameters, which the characterisation sets itself."""
    try:
        lines = Path(deck).read_text().splitlines()
    except OSError as error:
        raise CharacterisationError(f"no deck to read the corner from: {error}") from None
    header = []
    for line in lines[1:]:
        words = line.split()
        if words[:2] == [".include", "cells.spice"]:
            break
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() not in (".lib", ".include", ".option", ".options", ".temp", ".param"):
            raise CharacterisationError(f"{deck}: an unexpected line before the cells: {line}")
        if words[0].lower() == ".param" and not re.fullmatch(r"vddd?=\S+", words[1]):
            continue
        header.append(line)
    else:
        raise CharacterisationError(f"{deck}: no cells")
    if not any(line.startswith(".temp") for line in header) or not any(line.startswith(".lib") for line in header):
        raise CharacterisationError(f"{deck}: no temperature or models before the cells")
    path = Path(folder) / "header.spice"
    path.write_text("\n".join(header) + "\n")
    return path


def nominal_parameters(folder, mode):
    """The parameter file of the model at the corner of a deck that signoff ran, for its post script."""
    run = Path(os.environ["SIGNOFF_DIR"])
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = deck_header(run / "run.sp", folder), Path(os.environ["SIGNOFF_NETLIST"])
    path = folder / "parameters.txt"
    rows, _ = model_parameters(header, netlist, mode, folder, dac_caps(header, netlist, folder))
    loop_model.write_parameters(path, rows)
    return path
