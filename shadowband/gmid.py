"""gm/ID tables of nfet_01v8, nfet_01v8_lvt and pfet_01v8, built with ngspice.

Usage:
    python3 -m shadowband.gmid build [OUTDIR] [--jobs N]
    python3 -m shadowband.gmid lookup DEVICE CORNER L GMID [OUTDIR]

Each table holds, for one device and corner, ID/W, gm/ID, gm/gds, fT and the
gate capacitance against VGS at a few channel lengths, with VDS at half the
supply. A pfet is swept by its source-gate voltage.
"""

import argparse
import csv
import math
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .kit import CORNERS, header

DEVICES = {
    "nfet_01v8": dict(kind="n", lengths=[0.15, 0.25, 0.5, 1.0, 2.0]),
    "nfet_01v8_lvt": dict(kind="n", lengths=[0.5, 1.0, 2.0]),
    "pfet_01v8": dict(kind="p", lengths=[0.15, 0.25, 0.5, 1.0, 2.0]),
}
WIDTH = 10.0            # um; tables are per um of width
VGS_STEP = 0.01
COLUMNS = ["l_um", "vgs", "id_per_w", "gm_id", "gm_gds", "ft_ghz", "cgg_per_w_ff", "vth"]


def deck(device, corner, rawfile):
    spec = DEVICES[device]
    vdd = CORNERS[corner]["vdd"]
    lines = [f"* gm/ID table {device} {corner}", header(corner)]
    probes = []
    for index, length in enumerate(spec["lengths"]):
        name = f"xm{index}"
        inner = f"@m.{name}.msky130_fd_pr__{device}"
        area = WIDTH * 0.29
        perim = 2 * WIDTH + 0.58
        if spec["kind"] == "n":
            lines.append(f"{name} dn g 0 0 sky130_fd_pr__{device} w={WIDTH} l={length} "
                         f"ad={area} as={area} pd={perim} ps={perim}")
        else:
            lines.append(f"{name} dp gp vdd vdd sky130_fd_pr__{device} w={WIDTH} l={length} "
                         f"ad={area} as={area} pd={perim} ps={perim}")
        probes += [f"{inner}[{field}]" for field in ("id", "gm", "gds", "cgg", "vth")]
    lines += [
        f"vsup vdd 0 {vdd}",
        f"vdn dn 0 {vdd / 2}",
        f"vdp dp 0 {vdd / 2}",
        "vg g 0 0",
        "egp gp vdd g 0 -1",
        ".control",
        "set num_threads=1",
        "save " + " ".join(probes),
        f"dc vg 0 {vdd} {VGS_STEP}",
        f"wrdata {rawfile} " + " ".join(probes),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_one(device, corner, outdir):
    with tempfile.TemporaryDirectory() as work:
        rawfile = Path(work) / "table.txt"
        deckfile = Path(work) / "table.sp"
        deckfile.write_text(deck(device, corner, rawfile))
        result = subprocess.run(["ngspice", "-b", str(deckfile)], capture_output=True,
                                text=True, cwd=work)
        if result.returncode != 0 or not rawfile.exists():
            raise RuntimeError(f"ngspice failed on {device} {corner}:\n{result.stdout[-2000:]}"
                               f"{result.stderr[-2000:]}")
        rows = parse(rawfile.read_text(), DEVICES[device]["lengths"])
    target = outdir / f"{device}_{corner}.csv"
    with open(target, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        writer.writerows(rows)
    return target


def parse(text, lengths):
    """wrdata writes a sweep/value pair for each probe; five probes a length."""
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        values = [float(field) for field in fields]
        if len(values) != 2 * 5 * len(lengths):
            raise ValueError(f"unexpected wrdata line: {line[:80]}")
        vgs = values[0]
        for index, length in enumerate(lengths):
            drain, gm, gds, cgg, vth = values[10 * index + 1:10 * index + 10:2]
            drain = abs(drain)
            if drain < 1e-12 or gm <= 0:
                continue
            ft = gm / (2 * math.pi * abs(cgg)) / 1e9 if cgg else float("nan")
            rows.append([length, round(vgs, 4), drain / WIDTH, gm / drain, gm / gds, ft,
                         abs(cgg) / WIDTH * 1e15, abs(vth)])
    if not rows:
        raise ValueError("no rows in the sweep")
    return rows


def build(outdir, jobs):
    outdir.mkdir(parents=True, exist_ok=True)
    tasks = [(device, corner) for device in DEVICES for corner in CORNERS]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for target in pool.map(lambda task: run_one(*task, outdir), tasks):
            print(f"wrote {target}")


def lookup(device, corner, length, gm_id, outdir):
    """Row of the table nearest to the wanted gm/ID at the given length."""
    path = outdir / f"{device}_{corner}.csv"
    with open(path) as handle:
        rows = [dict(zip(COLUMNS, map(float, row))) for row in list(csv.reader(handle))[1:]]
    rows = [row for row in rows if abs(row["l_um"] - length) < 1e-6]
    if not rows:
        raise ValueError(f"no length {length} in {path}")
    return min(rows, key=lambda row: abs(row["gm_id"] - gm_id))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = parser.add_subparsers(dest="command", required=True)
    make = sub.add_parser("build")
    make.add_argument("outdir", nargs="?", default="build/gmid")
    make.add_argument("--jobs", type=int, default=4)
    find = sub.add_parser("lookup")
    find.add_argument("device", choices=sorted(DEVICES))
    find.add_argument("corner", choices=sorted(CORNERS))
    find.add_argument("length", type=float)
    find.add_argument("gm_id", type=float)
    find.add_argument("outdir", nargs="?", default="build/gmid")
    args = parser.parse_args(argv)
    if args.command == "build":
        build(Path(args.outdir), args.jobs)
    else:
        row = lookup(args.device, args.corner, args.length, args.gm_id, Path(args.outdir))
        print("  ".join(f"{key}={value:.4g}" for key, value in row.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
