"""Icarus benches of the control logic: the self-checking bench and the reset test.

Compiles benches/ctrl_tb.sv and benches/ctrl_reset_tb.sv with iverilog -g2012 around
rtl/ctrl.sv, or around a gate-level netlist of ctrl (--netlist) with the kit's
sky130_fd_sc_hd cell models, runs each with vvp in the run folder, and prints

    failures = N           mismatching outputs of the self-checking bench
    checks = N             checks it made
    unknown_outputs = N    X or Z outputs of the reset test after PD settled
    reset_samples = N      samples it took

Exits non-zero when a compile or a run fails, or when a bench's figure line is missing,
repeated or unreadable, or a bench checked nothing: a check that cannot run never
reads as zero. The figures themselves are judged by signoff, not here.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "ctrl.sv"
BENCH = ROOT / "benches" / "ctrl_tb.sv"
RESET = ROOT / "benches" / "ctrl_reset_tb.sv"
CELLS = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "verilog"

# the cell models' switches: FUNCTIONAL picks the zero-delay models without specify
# blocks; the sequential cells name `UNIT_DELAY, which must be defined for the file to
# compile; USE_POWER_PINS stays off, so the cells need no VPWR and VGND connections
CELL_DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]

# a bench that runs past this has hung; it fails, it never passes
TIMEOUT_S = 600

FIGURE = re.compile(r"^(\w+) = (\d+)$")


class LogicError(Exception):
    """A bench that could not be compiled, run or read."""


def parse_figures(text, names):
    """The named integer figures printed once each as "name = N" in a bench's output.

    A line that starts with one of the names and is not exactly "name = N", a name
    printed twice and a name missing all raise LogicError.
    """
    found = {}
    for line in text.splitlines():
        line = line.strip()
        head = re.match(r"^(\w+)", line)
        if not head or head.group(1) not in names:
            continue
        match = FIGURE.match(line)
        if not match:
            raise LogicError(f"unreadable figure line: {line!r}")
        name = match.group(1)
        if name in found:
            raise LogicError(f"figure {name} printed twice")
        found[name] = int(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise LogicError(f"no figure line for {', '.join(missing)}")
    return found


def cell_models(pdk_root=None):
    """The kit's primitives.v and sky130_fd_sc_hd.v."""
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise LogicError("PDK_ROOT is not set: the netlist needs the kit's cell models")
    folder = Path(root) / CELLS
    files = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for path in files:
        if not path.is_file():
            raise LogicError(f"no cell model {path}")
    return files


def design_sources(netlist=None, pdk_root=None):
    """Compile options and files for ctrl: the RTL, or a netlist with the cell models."""
    if netlist is None:
        if not RTL.is_file():
            raise LogicError(f"no RTL {RTL}")
        return [], [RTL]
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise LogicError(f"no netlist {netlist}")
    text = netlist.read_text(errors="replace")
    if not re.search(r"^\s*module\s+ctrl\b", text, re.MULTILINE):
        raise LogicError(f"{netlist}: no module ctrl")
    if re.search(r"\.(VPWR|VGND|VPB|VNB)\s*\(", text):
        raise LogicError(f"{netlist}: cells with power pins; write the netlist without them")
    return list(CELL_DEFINES), cell_models(pdk_root) + [netlist]


def run_bench(bench, name, folder, defines, sources, timeout=TIMEOUT_S):
    """Compile and run one bench; its output, also kept as NAME.log in the folder."""
    bench = Path(bench).resolve()
    if not bench.is_file():
        raise LogicError(f"no bench {bench}")
    binary = folder / f"{name}.vvp"
    compile_cmd = ["iverilog", "-g2012", "-s", name, "-o", str(binary), *defines,
                   str(bench), *map(str, sources)]
    result = _call(compile_cmd, folder, timeout)
    (folder / f"{name}.compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"iverilog failed on {bench.name} (exit {result.returncode}):\n"
                         + _tail(result.stdout + result.stderr))
    result = _call(["vvp", "-n", str(binary)], folder, timeout)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"vvp failed on {bench.name} (exit {result.returncode}):\n"
                         + _tail(result.stdout + result.stderr))
    return result.stdout


def _call(command, folder, timeout):
    try:
        return subprocess.run(command, cwd=folder, capture_output=True, text=True,
                              timeout=timeout)
    except FileNotFoundError:
        raise LogicError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise LogicError(f"{command[0]} ran past {timeout} s") from None


def _tail(text, lines=20):
    return "\n".join(text.strip().splitlines()[-lines:])


def run(folder, netlist=None, pdk_root=None):
    """Both benches; the four figures, in print order."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    defines, sources = design_sources(netlist, pdk_root)
    figures = {}
    out = run_bench(BENCH, "ctrl_tb", folder, defines, sources)
    bench = parse_figures(out, ["failures", "checks"])
    if bench["checks"] == 0:
        raise LogicError("ctrl_tb made no check")
    figures["failures"] = bench["failures"]
    figures["checks"] = bench["checks"]
    out = run_bench(RESET, "ctrl_reset_tb", folder, defines, sources)
    reset = parse_figures(out, ["unknown_outputs", "samples"])
    if reset["samples"] == 0:
        raise LogicError("ctrl_reset_tb took no sample")
    figures["unknown_outputs"] = reset["unknown_outputs"]
    figures["reset_samples"] = reset["samples"]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", help="gate-level netlist of ctrl (sky130_fd_sc_hd cells, "
                                          "no power pins) in place of rtl/ctrl.sv")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR") or "build/logic",
                        help="run folder (default: $SIGNOFF_DIR, else build/logic)")
    args = parser.parse_args(argv)
    try:
        figures = run(args.dir, args.netlist)
    except LogicError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
