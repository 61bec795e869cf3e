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


def prepared(deck, seed, corner, replaced=None, header=None):
    """The deck with the corner header in place of its title and absolute include paths.

    replaced maps a cell name to a netlist (an extraction) that stands in for its
    schematic, as sign-off does for a drawn cell. header, when given, stands in
    for the corner's model lines.
    """
    lines = deck.read_text().split("\n")
    if replaced:
        for path in replaced.values():
            if not Path(path).is_file():
                kit.fail(f"no netlist at {path}; run make pex first")
        lines = lines[:1] + kit.inlined(deck, replaced)[1:]
        for path in replaced.values():
            lines += Path(path).read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = re.match(r"""(?i)^\.include\s+['"]?([^'"\s]+)""", line)
        if match and not match.group(1).startswith(("/", "$")) and (deck.parent / match.group(1)).exists():
            line = f".include {(deck.parent / match.group(1)).resolve()}"
        body.append(line.replace("$ROOT", str(kit.ROOT)))

    # The last .param wins, so the corner's values go after the deck's defaults.
    header = (header or kit.header(corner, seed)).splitlines()
    models = [line for line in header if not line.startswith(".param")]
    parameters = [line for line in header if line.startswith(".param")]
    while body and body[-1].strip().lower() in ("", ".end"):
        body.pop()
    return "\n".join([lines[0], *models, *body, *parameters, ".end", ""])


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
    target.write_text(prepared(deck, arguments.seed, arguments.corner, replaced))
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
