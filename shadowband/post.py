"""Figures from the data that a bench wrote in its run folder.

Run by signoff after each run of a deck (the bench's `post`), from the
project's root, with the run folder in $SIGNOFF_DIR. Prints "name = number"
lines and exits non-zero when a file is missing or holds no answer.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import measure
from .measure import MeasureError

CODES = range(4)


def emit(name, value, digits=5):
    print(f"{name} = {value:.{digits}g}")


def ac(folder, args):
    results = {}
    for code in CODES:
        freq, response = measure.read_ac(folder / f"ac_c{code}.txt")
        results[code] = measure.bandpass(freq, response)
        emit(f"f0_c{code}_mhz", results[code]["f0"] / 1e6)
        emit(f"q_c{code}", results[code]["q"])
        emit(f"peak_c{code}_db", results[code]["peak_db"])
    for name, value in measure.code_figures(results).items():
        emit(name, value)


def read_number(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    fields = path.read_text().split()
    if len(fields) != 1:
        raise MeasureError(f"{path}: expected one number")
    try:
        return float(fields[0])
    except ValueError:
        raise MeasureError(f"{path}: not a number") from None


def hd3(folder, args):
    freq = read_number(folder / "hd3_freq.txt")
    time, value = measure.read_wave(folder / "hd3_tone.txt")
    first, second, third = measure.harmonics(time, value, freq, args.cycles)
    emit("tone_mhz", freq / 1e6)
    emit("fund_mvpk", first * 1e3)
    emit("hd2_dbc", 20 * np.log10(max(second, 1e-30) / first))
    emit("hd3_dbc", 20 * np.log10(max(third, 1e-30) / first))


def step(folder, args):
    worst = 0.0
    for code in CODES:
        time, value = measure.read_wave(folder / f"step_c{code}.txt")
        settle = measure.settle_time(time, value, args.t_step)
        emit(f"settle_c{code}_us", settle * 1e6)
        worst = max(worst, settle)
    emit("settle_us", worst * 1e6)


def noise(folder, args):
    shares, total = measure.noise_shares(folder / "noise_all.txt")
    labels = {"xcore": "core", "xdamp": "damp", "xsum": "summer", "xfb": "units",
              "r2": "r2", "xbias": "bias", "xctrl": "ctrl", "bench": "bench"}
    for block in sorted(shares):
        emit(f"noise_{labels.get(block, block)}_uvrms", shares[block] * 1e6)
    emit("noise_rss_uvrms", sum(value ** 2 for value in shares.values()) ** 0.5 * 1e6)
    emit("noise_total_uvrms", total * 1e6)


def window(time, value, start, stop):
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 10:
        raise MeasureError(f"too few points between {start} and {stop}")
    return time[keep], value[keep]


def hop(folder, args):
    data = measure.read_columns(folder / "hop.txt", 6)
    time, vout, vbn, vbnu = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    wake = measure.wake_time(time, vout, args.t_wake, args.t_steps[0], 1e-3)
    emit("wake_us", wake * 1e6)

    rings = []
    for code, start in enumerate(args.t_steps):
        t, v = window(time, vout, start, start + args.ring_window)
        result = measure.ring(t, v, start)
        rings.append(result)
        emit(f"fn_c{code}_mhz", result["fn"] / 1e6)
        emit(f"q_ring_c{code}", result["q"])
    emit("ring_ratio", rings[3]["fn"] / rings[0]["fn"])

    for number, start in enumerate(args.t_hops):
        before = time < start
        if np.count_nonzero(before) < 10:
            raise MeasureError(f"no record before the hop at {start}")
        t, v = window(time, vout, start, start + args.hop_window)
        level = float(np.mean(window(time, vout, start - 0.2e-6, start)[1]))
        emit(f"hop{number}_glitch_mv", float(np.max(np.abs(v - level))) * 1e3)
        for name, node in (("vbn", vbn), ("vbnu", vbnu)):
            reference = float(np.mean(window(time, node, start - 0.2e-6, start)[1]))
            low = float(np.min(window(time, node, start, start + args.hop_window)[1]))
            emit(f"hop{number}_{name}_dip_mv", (reference - low) * 1e3)


SCALES = {"_pa": 1e12, "_nv": 1e9}


def blocknoise(folder, args):
    """Each FIGURE=FILE pair: the block's own noise density from a .noise listing."""
    for pair in args.figures:
        name, _, filename = pair.partition("=")
        scale = [value for suffix, value in SCALES.items() if name.endswith(suffix)]
        if not filename or len(scale) != 1:
            raise MeasureError(f"figure {pair}: expected NAME_pa=FILE or NAME_nv=FILE")
        emit(name, measure.block_noise(folder / filename, args.block) * scale[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    sub = parser.add_subparsers(dest="bench", required=True)
    sub.add_parser("ac")
    sub.add_parser("noise")
    tone = sub.add_parser("hd3")
    tone.add_argument("--cycles", type=int, default=8)
    settle = sub.add_parser("step")
    settle.add_argument("--t-step", type=float, required=True)
    hopping = sub.add_parser("hop")
    hopping.add_argument("--t-wake", type=float, required=True)
    hopping.add_argument("--t-steps", type=float, nargs=4, required=True)
    hopping.add_argument("--ring-window", type=float, default=1e-6)
    hopping.add_argument("--t-hops", type=float, nargs="+", required=True)
    hopping.add_argument("--hop-window", type=float, default=0.5e-6)
    ownnoise = sub.add_parser("blocknoise")
    ownnoise.add_argument("--block", required=True, help="instance of the block, such as xdut")
    ownnoise.add_argument("figures", nargs="+", help="FIGURE=FILE, FIGURE ending _pa or _nv")
    args = parser.parse_args(argv)
    if not args.dir:
        parser.error("no run folder: give --dir or set SIGNOFF_DIR")
    if hasattr(args, "t_steps"):
        args.t_steps = list(args.t_steps)
    folder = Path(args.dir)
    try:
        benches = {"ac": ac, "noise": noise, "hd3": hd3, "step": step, "hop": hop,
                   "blocknoise": blocknoise}
        benches[args.bench](folder, args)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
