#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_model.py : runs the macro model with the sequencer
# ------------------------------------------------------------------------------
"""Compile model/harvest_top.sv with the sequencer RTL and run it in Icarus.

    python3 model/run_model.py --params build/model/tt_1/params.txt --seed 1
    python3 model/run_model.py --params P --seed 7 --harvests 4000 --records build/records/tt_7.txt
"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "harvest_sequencer.sv", ROOT / "model" / "entropy_array_model.sv",
           ROOT / "model" / "harvest_top.sv"]
FIGURES = ("latency_ns", "energy_pj", "standby_na", "bias_settle_ns", "wl_to_data_ns", "vdda_ramp_ns",
           "median_decision_ns", "harvests")
NUMBER = re.compile(r"(?m)^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class ModelError(RuntimeError):
    pass


def compiled(folder):
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "harvest_top.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-s", "harvest_top", "-o", str(target), *map(str, SOURCES)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError(f"iverilog failed on the model:\n{done.stdout}{done.stderr}")
    return target


def run(params, seed, folder, harvests=1, records=None, clocked=False):
    """Figures of the first harvest, as the harness prints them; clocked selects the test read mode."""
    params = Path(params).resolve()
    if not params.is_file():
        raise ModelError(f"no model parameters at {params}")
    program = compiled(Path(folder))
    command = ["vvp", "-n", str(program), f"+params={params}", f"+seed={seed}", f"+harvests={harvests}"]
    if clocked:
        command.append("+clocked")
    if records:
        Path(records).parent.mkdir(parents=True, exist_ok=True)
        command.append(f"+records={Path(records).resolve()}")
    done = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    log = done.stdout + done.stderr
    (Path(folder) / "model.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?im)^\s*(FATAL|ERROR)\b", log):
        reason = re.search(r"(?im)^\s*(?:FATAL|ERROR)\b[^:]*:\s*(?:\S+\.s?v:\d+:\s*)?(\S.*)$", log)
        raise ModelError(f"the model run failed (exit {done.returncode})"
                         f"{': ' + reason.group(1).strip() if reason else ''}; see {Path(folder) / 'model.log'}")
    figures = {name: float(value) for name, value in NUMBER.findall(log)}
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ModelError(f"the model printed no {', '.join(missing)}; see {Path(folder) / 'model.log'}")
    if int(figures["harvests"]) != harvests:
        raise ModelError(f"the model ran {figures['harvests']:.0f} harvests, not {harvests}")
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--params", required=True)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--harvests", type=int, default=1)
    parser.add_argument("--records")
    parser.add_argument("--clocked", action="store_true", help="read with the clocked half-cycle sense enable")
    parser.add_argument("--out", default="build/model/run")
    arguments = parser.parse_args()
    if arguments.seed < 1 or arguments.harvests < 1:
        sys.exit("error: seed and harvests are whole numbers of 1 or more")
    try:
        figures = run(arguments.params, arguments.seed, Path(arguments.out).resolve(), arguments.harvests,
                      arguments.records, arguments.clocked)
    except ModelError as error:
        sys.exit(f"error: {error}")
    print("model figures (real-number model with the sequencer RTL, first harvest)")
    for name in FIGURES:
        print(f"{name} = {figures[name]:.6g}")


if __name__ == "__main__":
    main()
