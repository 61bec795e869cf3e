# ------------------------------------------------------------------------------
# kit.py : corner headers and ngspice runs for own benches
# ------------------------------------------------------------------------------
"""Kit model headers and ngspice runs for the benches that run outside signoff.

Inside a signoff run the header comes from $SIGNOFF_HEADER; by hand the same
lines are written here from signoff/corners.toml, so a make target simulates
what sign-off simulates.
"""

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS_FILE = ROOT / "signoff" / "corners.toml"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"Timestep too small|Unable to open input file|Too (few|many) parameters for subcircuit|"
                   r"could not find a valid modelname|no such command", re.M)


class SimulationError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "ihp-sg13g2").is_dir():
        raise SimulationError("PDK_ROOT must point at a folder holding ihp-sg13g2")
    return Path(root)


def corners():
    with open(CORNERS_FILE, "rb") as handle:
        table = tomllib.load(handle)
    return {entry["name"]: entry for entry in table["corner"]}


def corner(name):
    table = corners()
    if name not in table:
        raise SimulationError(f"unknown corner {name!r}; known: {', '.join(table)}")
    return table[name]


def header(name, seed=None):
    """Model sections, seed, temperature and vdd, as signoff writes them."""
    return header_for(corner(name), seed)


def header_for(entry, seed=None):
    """The same header for any process, supply, temperature and passive corners."""
    folder = pdk_root() / "ihp-sg13g2/libs.tech/ngspice/models"
    end = "_mismatch" if seed is not None else ""
    process = entry["process"]
    sections = {
        "MOSlv": f"mos_{process}{end}",
        "MOShv": f"mos_{process}{end}",
        "RES": f"res_{entry.get('res', 'typ')}{end}",
        "CAP": f"cap_{entry.get('cap', 'typ')}{end}",
        "HBT": f"hbt_{entry.get('hbt', 'typ')}{end}",
        "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}",
    }
    lines = [f".lib {folder}/corner{file}.lib {section}" for file, section in sections.items()]
    lines += [f".option seed={seed or 1}", f".temp {entry['temp']}", f".param vdd={entry['vdd']}"]
    return "\n".join(lines) + "\n"


INCLUDE = re.compile(r"""(?i)^\.include\s+['"]?([^'"\s]+)['"]?\s*$""")
SUBCKT = re.compile(r"(?i)^\.subckt\s+(\S+)")


def inlined(path, replaced, seen=None):
    """Text of a netlist with its project includes expanded and the cells in
    replaced (name to netlist file) swapped for those netlists."""
    seen = set() if seen is None else seen
    path = Path(path).resolve()
    if path in seen:
        return []
    seen.add(path)
    lines, skipping = [], None
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line.strip())
        if match and not skipping:
            target = (path.parent / match.group(1)).resolve()
            if ROOT in target.parents and target.is_file():
                lines += inlined(target, replaced, seen)
                continue
        subckt = SUBCKT.match(line.strip())
        if subckt and subckt.group(1).lower() in replaced:
            skipping = subckt.group(1).lower()
            continue
        if skipping:
            if line.strip().lower().startswith(".ends"):
                skipping = None
            continue
        lines.append(line)
    return lines


def stdcells():
    return pdk_root() / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def spiceinit(folder):
    """ngspice reads .spiceinit from the folder it starts in."""
    osdi = pdk_root() / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    # XSPICE bridges would otherwise cut trtol to 1 and triple the harvest's steps
    lines += ["set xtrtol=7"]
    lines += [f"osdi {osdi / name}" for name in OSDI]
    cells = pdk_root() / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice"
    lines += [f"setcs sourcepath = ( $sourcepath '{ROOT}' '{cells}' )"]
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck, timeout=3600):
    """Run one deck in its own folder on one thread. Returns the log; any error raises."""
    deck = Path(deck)
    if "SPICE_USERINIT_DIR" not in os.environ:
        spiceinit(deck.parent)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True,
                          env=environment, timeout=timeout)
    log = done.stdout + done.stderr
    deck.with_suffix(".log").write_text(log)
    found = ERROR.search(log)
    if found or done.returncode != 0:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise SimulationError(f"ngspice failed on {deck}: {reason}")
    return log


def values(log):
    """{name: last value} of the lines 'name = number' in a log."""
    found = {}
    for name, number in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", log):
        found[name.lower()] = float(number)
    return found


def print_figures(figures):
    """Print each figure as 'name = value', names aligned, as sign-off reads them."""
    width = max(len(name) for name in figures)
    for name, value in figures.items():
        print(f"{name:<{width}} = {value:.6g}")


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)
