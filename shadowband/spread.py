"""Spread of the ac bench's figures over the mismatch samples of one sign-off run.

Usage: python -m shadowband.spread build/signoff/shadowband/spec/ac
Reads the "name = number" lines of every tt_sample_N run and prints, for each figure
below, the mean, the standard deviation, the least and the greatest value.
"""

import statistics
import sys
from pathlib import Path

from .measure import figures_in

FIGURES = ["f0_c0_mhz", "ratio_c3_c0", "q_max", "vout_c0_v"]


def read_figures(folder):
    """Every "name = number" line of a run's deck and post script logs."""
    found = {}
    logs = [folder / name for name in ("run.log", "post.log") if (folder / name).is_file()]
    if not logs:
        raise FileNotFoundError(f"{folder}: no run.log")
    for log in logs:
        found.update(figures_in(log.read_text(errors="replace")))
    return found


def sample_figures(folder):
    found = read_figures(folder)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise KeyError(f"{folder}: no {', '.join(missing)}")
    return found


def spread(bench_folder):
    samples = sorted(bench_folder.glob("tt_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if len(samples) < 2:
        raise FileNotFoundError(f"{bench_folder}: fewer than two mismatch samples")
    runs = [sample_figures(folder) for folder in samples]
    result = {}
    for name in FIGURES:
        values = [run[name] for run in runs]
        result[name] = (statistics.mean(values), statistics.stdev(values), min(values), max(values))
    return len(runs), result


def main(argv):
    folder = Path(argv[0] if argv else "build/signoff/shadowband/spec/ac")
    try:
        count, result = spread(folder)
    except (FileNotFoundError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{count} samples in {folder}")
    print(f"{'figure':12s} {'mean':>10s} {'sigma':>10s} {'least':>10s} {'greatest':>10s}")
    for name, (mean, sigma, least, greatest) in result.items():
        print(f"{name:12s} {mean:10.4g} {sigma:10.3g} {least:10.4g} {greatest:10.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
