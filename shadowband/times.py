"""Wall time of each bench's runs in the last sign-off run, from its run folders.

A run's time is from its deck's command file to the last log it wrote (the
post script's, where the bench has one); a command bench's run, from its
command.log.cmd to its command.log.
"""

import sys
from pathlib import Path


def run_seconds(folder):
    if (folder / "command.log.cmd").is_file():
        start, names = folder / "command.log.cmd", ("command.log",)
    else:
        start, names = folder / "run.log.cmd", ("post.log", "run.log")
    logs = [folder / name for name in names if (folder / name).is_file()]
    if not start.is_file() or not logs:
        raise FileNotFoundError(f"{folder}: no run.log.cmd or log")
    return max(log.stat().st_mtime for log in logs) - start.stat().st_mtime


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    report = Path(argv[0] if argv else "build/signoff/shadowband/report.json")
    spec = report.parent / "spec"
    if not report.is_file() or not spec.is_dir():
        print(f"error: no sign-off run at {report.parent}", file=sys.stderr)
        return 1
    print(f"{'bench':10s} {'runs':>5s} {'total s':>9s} {'longest s':>10s}")
    total = 0.0
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        times = [run_seconds(run) for run in sorted(bench.iterdir()) if run.is_dir()]
        if not times:
            print(f"error: {bench} holds no runs", file=sys.stderr)
            return 1
        total += sum(times)
        print(f"{bench.name:10s} {len(times):5d} {sum(times):9.1f} {max(times):10.1f}")
    print(f"{'all':10s} {'':5s} {total:9.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
