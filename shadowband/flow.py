"""ctrl through the kit's stock OpenROAD flow: the figures of the flow bench.

    python3 -m shadowband.flow run       run the flow afresh into build/flow (make flow-orfs),
                                         then report
    python3 -m shadowband.flow report    report on a finished flow

The report times the routed netlist at each of the flow's corners in an OpenSTA session of
its own (flow/ctrl/sta.tcl: that corner's Liberty, the flow's SPEF, the committed SDC with
its 5% derate), takes the violations left after detailed routing from the flow's metrics
and its DRC report, and prints

    setup_slack_ns = worst setup slack over the corners
    hold_slack_ns = worst hold slack over the corners
    route_violations = violations left after detailed routing
    netlist_failures = the control logic's self-checking bench on the routed netlist
    netlist_unknown_outputs = its reset test on the routed netlist
    wall_s = this command's own wall time

Figures are printed only once every one of them has been read. A failed flow or STA run, a
missing report or a line that can't be parsed prints nothing on stdout, says why on
stderr and exits 1.
"""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from . import logic

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "ctrl"
PLATFORM = "sky130hd"
STA_SCRIPT = Path("flow/ctrl/sta.tcl")
SDC = Path("flow/ctrl/constraint.sdc")
NETLIST = "ctrl.v"
ROUTE_METRIC = "detailedroute__route__drc_errors"
# the environment of an outer make must not reach the flow's own make
MAKE_VARIABLES = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")
FLOW_TIMEOUT_S = 900
STA_TIMEOUT_S = 120


class FlowError(Exception):
    """The flow bench can't give its figures."""


def results_dir(work):
    return Path(work) / "results" / PLATFORM / DESIGN / "base"


def logs_dir(work):
    return Path(work) / "logs" / PLATFORM / DESIGN / "base"


def reports_dir(work):
    return Path(work) / "reports" / PLATFORM / DESIGN / "base"


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report: {path}")
    return path.read_text(errors="replace")


def section(text, name):
    """The lines between '== NAME begin' and '== NAME end', blank lines dropped."""
    begin, end = f"== {name} begin", f"== {name} end"
    lines = [line.strip() for line in text.splitlines()]
    if lines.count(begin) != 1 or lines.count(end) != 1:
        raise FlowError(f"STA log: section {name} missing or repeated")
    first, last = lines.index(begin), lines.index(end)
    if last < first:
        raise FlowError(f"STA log: section {name} ends before it begins")
    return [line for line in lines[first + 1:last] if line]


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: not finite: {text!r}")
    return value


def parse_sta(text):
    """(setup, hold) worst slack in ns from one corner's STA log."""
    for line in text.splitlines():
        if re.match(r"\s*(warning|error)\b", line, re.IGNORECASE):
            raise FlowError(f"STA log: {line.strip()}")
    unchecked = section(text, "check_setup")
    if unchecked:
        raise FlowError(f"STA log: check_setup reports {unchecked[0]}")
    annotation = section(text, "annotation")
    expected = ["Found 0 unannotated drivers.", "Found 0 partially unannotated drivers."]
    if annotation != expected:
        raise FlowError(f"STA log: parasitics not fully annotated: {annotation}")
    slack = {}
    for line in section(text, "slack"):
        match = re.fullmatch(r"worst slack (max|min) (\S+)", line)
        if not match or match.group(1) in slack:
            raise FlowError(f"STA log: unparsed slack line: {line!r}")
        slack[match.group(1)] = number(match.group(2), f"worst slack {match.group(1)}")
    if set(slack) != {"max", "min"}:
        raise FlowError(f"STA log: slack lines missing: {sorted({'max', 'min'} - set(slack))}")
    return slack["max"], slack["min"]


def parse_route(metrics_text, drc_text):
    """Violations after detailed routing: the flow's metric, which its DRC report must match."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics: not JSON: {error}") from None
    if not isinstance(metrics, dict) or ROUTE_METRIC not in metrics:
        raise FlowError(f"route metrics: no {ROUTE_METRIC}")
    count = metrics[ROUTE_METRIC]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FlowError(f"route metrics: {ROUTE_METRIC} is {count!r}, not a count")
    listed = sum(1 for line in drc_text.splitlines() if line.startswith("violation type:"))
    if listed != count:
        raise FlowError(f"route: metrics give {count} violations, the DRC report lists {listed}")
    return count


def parse_corner_libs(text):
    """{corner: [Liberty files]} from the flow's 'make -s print-VAR' lines."""
    values = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"([A-Z_]+): ?(.*)", line.strip())
        if not match or match.group(1) in values:
            raise FlowError(f"flow variables: unparsed line: {line!r}")
        values[match.group(1)] = match.group(2).split()
    corners = values.pop("CORNERS", None)
    if not corners:
        raise FlowError("flow variables: no CORNERS")
    libs = {}
    for corner in corners:
        files = values.get(f"{corner.upper()}_LIB_FILES")
        if not files:
            raise FlowError(f"flow variables: no Liberty for corner {corner}")
        libs[corner] = files
    return libs


def clean_env():
    env = {key: value for key, value in os.environ.items() if key not in MAKE_VARIABLES}
    env["TMPDIR"] = "/tmp"
    return env


def call(command, log, timeout, env=None, cwd=ROOT):
    """Run command with its output in log; FlowError unless it exits 0."""
    try:
        with open(log, "w") as out:
            done = subprocess.run(command, cwd=cwd, stdin=subprocess.DEVNULL, stdout=out,
                                  stderr=subprocess.STDOUT, env=env or clean_env(),
                                  timeout=timeout)
    except FileNotFoundError as error:
        raise FlowError(f"{command[0]}: not found ({error})") from None
    except subprocess.TimeoutExpired:
        raise FlowError(f"{' '.join(map(str, command))}: no end after {timeout} s; see {log}") from None
    if done.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"{' '.join(map(str, command))} exited {done.returncode}; "
                        f"end of {log}:\n" + "\n".join(tail))


def corner_libs(work, make):
    log = Path(work) / "corners.log"
    call(make + ["-s", "flow-corners"], log, STA_TIMEOUT_S)
    return parse_corner_libs(read(log))


def time_corner(work, corner, libs, sta):
    results = results_dir(work)
    env = clean_env()
    env.update(FLOW_STA_LIB=" ".join(libs), FLOW_STA_NETLIST=str(results / "6_final.v"),
               FLOW_STA_SPEF=str(results / "6_final.spef"), FLOW_STA_SDC=str(ROOT / SDC))
    for name in ("FLOW_STA_NETLIST", "FLOW_STA_SPEF", "FLOW_STA_SDC"):
        read(env[name])
    if len(libs) != 1:
        raise FlowError(f"corner {corner}: sta.tcl reads one Liberty file, the flow gives {libs}")
    log = Path(work) / f"sta_{corner}.log"
    call(sta + ["-no_init", "-exit", str(ROOT / STA_SCRIPT)], log, STA_TIMEOUT_S, env=env)
    return parse_sta(read(log))


def report(work, make, sta):
    """{figure: value} of a finished flow in work."""
    work = Path(work)
    netlist = work / NETLIST
    if read(netlist) != read(results_dir(work) / "6_final.v"):
        raise FlowError(f"{netlist} is not the flow's final netlist")
    libs = corner_libs(work, make)
    slacks = {corner: time_corner(work, corner, files, sta) for corner, files in libs.items()}
    violations = parse_route(read(logs_dir(work) / "5_2_route.json"),
                             read(reports_dir(work) / "5_route_drc.rpt"))
    # the routed netlist through the same Icarus benches as the RTL
    try:
        gates = logic.run(work / "logic", netlist=netlist)
    except logic.LogicError as error:
        raise FlowError(f"logic benches on {netlist}: {error}") from None
    return {
        "setup_slack_ns": min(setup for setup, _ in slacks.values()),
        "hold_slack_ns": min(hold for _, hold in slacks.values()),
        "route_violations": violations,
        "netlist_failures": gates["failures"],
        "netlist_unknown_outputs": gates["unknown_outputs"],
        "per_corner": slacks,
    }


def run(work, make):
    """The flow afresh into work."""
    work = Path(work)
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    call(make + ["flow-orfs"], work / "flow.log", FLOW_TIMEOUT_S)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m shadowband.flow", description=__doc__.splitlines()[0])
    parser.add_argument("action", choices=["run", "report"])
    parser.add_argument("--work", default=str(ROOT / "build" / "flow"),
                        help="the flow's WORK_HOME (default build/flow)")
    parser.add_argument("--make", default="make", help="make command (tests give a stand-in)")
    parser.add_argument("--sta", default="sta", help="OpenSTA command")
    args = parser.parse_args(argv)
    make = [args.make, "--no-print-directory", "-C", str(ROOT)]
    start = time.monotonic()
    try:
        if args.action == "run":
            run(args.work, make)
        figures = report(args.work, make, [args.sta])
    except FlowError as error:
        print(f"flow: error: {error}", file=sys.stderr)
        return 1
    for corner, (setup, hold) in figures.pop("per_corner").items():
        print(f"# corner {corner}: setup {setup:.4f} ns, hold {hold:.4f} ns")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"route_violations = {figures['route_violations']}")
    print(f"netlist_failures = {figures['netlist_failures']}")
    print(f"netlist_unknown_outputs = {figures['netlist_unknown_outputs']}")
    print(f"wall_s = {time.monotonic() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
