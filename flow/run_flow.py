#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_flow.py : stock ORFS flow and corner slack of the sequencer
# ------------------------------------------------------------------------------
"""Run OpenROAD-flow-scripts on harvest_sequencer, time the routed block at the
slow and the fast Liberty corner, and print the flow's three figures."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "harvest_sequencer"
PLATFORM = "ihp-sg13g2"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# ------------------------------------------------------------------------------
# Run-time hooks of the flow
# ------------------------------------------------------------------------------
# The platform's tracks miss the cells' grid. Metal1 to Metal5 take the site
# width in x and a ninth of the row height in y.
MAKE_TRACKS = """\
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0  -x_pitch 4.0  -y_offset 2.0  -y_pitch 4.0
"""

FASTROUTE = """\
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
"""

FILL_BEFORE_ROUTE = """\
filler_placement $::env(FILL_CELLS)
check_placement
"""

# One Liberty corner a session, as sign-off times it.
STA = """\
set sta_recovery_removal_checks_enabled 1
read_liberty {liberty}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}

check_setup -verbose
report_parasitic_annotation -report_unannotated
report_checks -path_delay max -format full_clock_expanded -fields {{slew cap fanout}} -digits 4
report_checks -path_delay min -format full_clock_expanded -fields {{slew cap fanout}} -digits 4
puts "setup_slack_ns = [sta::format_time [sta::worst_slack_cmd max] 6]"
puts "hold_slack_ns = [sta::format_time [sta::worst_slack_cmd min] 6]"
"""


class FlowError(RuntimeError):
    pass


def run(command, log, cwd, environment=None):
    with open(log, "w") as stream:
        status = subprocess.run(command, cwd=cwd, env=environment, stdout=stream,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = "".join(Path(log).read_text(errors="replace").splitlines(True)[-30:])
        raise FlowError(f"{command[0]} exited with {status}, see {log}\n{tail}")


def existing(path):
    if not path.is_file() or path.stat().st_size == 0:
        raise FlowError(f"the flow wrote no {path}")
    return path


def figure(text, name, source):
    found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{source}: expected one line '{name} = ...', found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise FlowError(f"{source}: {name} is '{found[0]}', not a number") from None
    # OpenSTA gives about 1e30 where no path is constrained.
    if not abs(value) < 1e6:
        raise FlowError(f"{source}: {name} is {found[0]}, no constrained path")
    return value


# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------
def orfs(work, flow_home):
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    (work / "make_tracks.tcl").write_text(MAKE_TRACKS)
    (work / "fastroute.tcl").write_text(FASTROUTE)
    (work / "fill_before_route.tcl").write_text(FILL_BEFORE_ROUTE)

    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"WORK_HOME={work}", f"FLOW_HOME={flow_home}", "NUM_CORES=1"]
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    environment.pop("MAKEFLAGS", None)
    run(command, work / "orfs.log", work, environment)


def corner_slack(work, results, corner, liberty_dir):
    script = work / f"sta_{corner}.tcl"
    script.write_text(STA.format(liberty=liberty_dir / LIBERTY[corner], odb=results / "6_final.odb",
                                 sdc=FLOW / f"{DESIGN}.sdc", spef=results / "6_final.spef"))
    log = work / f"sta_{corner}.log"
    run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)], log, work)
    text = log.read_text(errors="replace")
    if re.search(r"^(\[ERROR|\[WARNING|Error|Warning)", text, re.MULTILINE):
        raise FlowError(f"{log}: OpenROAD warned or failed while timing")
    annotation(text, log)
    return min(figure(text, "setup_slack_ns", log), figure(text, "hold_slack_ns", log))


def annotation(text, log):
    found = re.search(r"^Found (\d+) unannotated drivers\.\n((?: \S+\n)*)"
                      r"Found (\d+) partially unannotated drivers\.", text, re.MULTILINE)
    if not found:
        raise FlowError(f"{log}: no report of the parasitic annotation")
    drivers = found.group(2).split()
    if len(drivers) != int(found.group(1)):
        raise FlowError(f"{log}: the unannotated drivers are listed in a form not read here")
    # The tree builder's dummy loads drive no net and are the only drivers allowed to lack parasitics.
    missing = [pin for pin in drivers if not re.fullmatch(r"clkload\d+/\w+", pin)]
    if missing or int(found.group(3)):
        raise FlowError(f"{log}: parasitics missing at {len(missing)} drivers "
                        f"and partly at {found.group(3)}, first {missing[:3]}")


def route_violations(reports, logs):
    report = reports / "5_route_drc.rpt"
    if not report.is_file():
        raise FlowError(f"the router wrote no {report}")
    counted = len(re.findall(r"^\s*violation type:", report.read_text(errors="replace"), re.MULTILINE))

    # The router's last tally must agree with its report.
    tallies = re.findall(r"Number of violations = (\d+)", existing(logs / "5_2_route.log").read_text())
    if not tallies:
        raise FlowError(f"{logs / '5_2_route.log'} holds no count of violations")
    if int(tallies[-1]) != counted:
        raise FlowError(f"{report} lists {counted} violations, the router's log {tallies[-1]}")
    return counted


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main():
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"

    orfs(work, flow_home)
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        existing(results / name)

    slack = {corner: corner_slack(work, results, corner, flow_home / "platforms" / PLATFORM / "lib")
             for corner in LIBERTY}
    violations = route_violations(reports, logs)

    print(f"slack_slow_ns = {slack['slow']:.4f}")
    print(f"slack_fast_ns = {slack['fast']:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as failure:
        sys.exit(f"error: run_flow.py: {failure}")
