#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_deck.py : runs one bench deck at one corner by hand
# ------------------------------------------------------------------------------
"""Run a bench deck at a corner and seed in its own folder, then its post script.

Sign-off runs the same decks with its own header; this is for make targets and
for design work.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402


def _parts(deck, replaced):
    """Title, body with absolute include paths, and the lines of the replacing netlists.

    replaced maps a cell name to a netlist (an extraction) that stands in for its
    schematic, as sign-off does for a drawn cell.
    """
    lines = deck.read_text().split("\n")
    cells = []
    if replaced:
        for path in replaced.values():
            if not Path(path).is_file():
                kit.fail(f"no netlist at {path}; run make pex first")
        lines = lines[:1] + kit.inlined(deck, replaced)[1:]
        for path in replaced.values():
            cells += Path(path).read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = re.match(r"""(?i)^\.include\s+['"]?([^'"\s]+)""", line)
        if match and not match.group(1).startswith(("/", "$")) and (deck.parent / match.group(1)).exists():
            line = f".include {(deck.parent / match.group(1)).resolve()}"
        body.append(line.replace("$ROOT", str(kit.ROOT)))
    while body and body[-1].strip().lower() in ("", ".end"):
        body.pop()
    return lines[0], body, cells


def _header(corner, seed, header):
    header = (header or kit.header(corner, seed)).splitlines()
    return ([line for line in header if not line.startswith(".param")],
            [line for line in header if line.startswith(".param")])


def prepared(deck, seed, corner, replaced=None, header=None):
    """The deck with the corner header in place of its title and absolute include
    paths, the replacing netlists inlined at its end. header, when given, stands
    in for the corner's model lines."""
    title, body, cells = _parts(deck, replaced)
    models, parameters = _header(corner, seed, header)
    # The last .param wins, so the corner's values go after the deck's defaults.
    return "\n".join([title, *models, *body, *cells, *parameters, ".end", ""])


def laid_out(deck, seed, corner, replaced=None):
    """run.sp and cells.spice as sign-off writes them.

    run.sp holds the corner header, then '.include cells.spice', then the deck,
    so the model lines of a run can be read back as the top of its run.sp.
    """
    title, body, cells = _parts(deck, replaced)
    models, parameters = _header(corner, seed, None)
    run = "\n".join([title, *models, *parameters, ".include cells.spice", *body, *parameters, ".end", ""])
    cells = "\n".join([f"* cells of {deck.name}", *cells, ""])
    return run, cells


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", type=int, default=None)
    parser.add_argument("--out", required=True)
    parser.add_argument("--post", default=None, help="command run in the out folder after the deck")
    parser.add_argument("--cell", action="append", default=[], metavar="NAME=NETLIST",
                        help="simulate this netlist in place of the cell's schematic")
    arguments = parser.parse_args()

    deck = Path(arguments.deck).resolve()
    if not deck.is_file():
        kit.fail(f"no deck at {arguments.deck}")
    if arguments.seed is not None and arguments.seed < 1:
        kit.fail("a seed is a whole number of 1 or more")
    folder = Path(arguments.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*"):
        if stale.is_file():
            stale.unlink()

    target = folder / "run.sp"
    replaced = {}
    for entry in arguments.cell:
        name, _, path = entry.partition("=")
        if not name or not path:
            kit.fail(f"--cell takes NAME=NETLIST, not {entry!r}")
        replaced[name.lower()] = str(Path(path).resolve())
    deck_text, cells_text = laid_out(deck, arguments.seed, arguments.corner, replaced)
    (folder / "cells.spice").write_text(cells_text)
    target.write_text(deck_text)
    try:
        log = kit.run(target)
    except (kit.SimulationError, subprocess.TimeoutExpired) as error:
        kit.fail(str(error))
    (folder / "run.log").write_text(log)
    for line in log.splitlines():
        if re.match(r"^\s*\w+\s*=\s*[-+0-9.]", line) and "from=" not in line and "at=" not in line:
            print(line.strip())

    if arguments.post:
        entry = kit.corner(arguments.corner)
        environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=arguments.corner,
                           SIGNOFF_VDD=str(entry["vdd"]), SIGNOFF_TEMP=str(entry["temp"]),
                           SIGNOFF_SEED=str(arguments.seed or ""))
        done = subprocess.run(arguments.post, shell=True, cwd=kit.ROOT, env=environment)
        if done.returncode != 0:
            sys.exit(done.returncode)


if __name__ == "__main__":
    main()
