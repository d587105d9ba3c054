"""benches/tune_lock.spice from a `make tune-lock` run: tune's locked control at each corner
and clock frequency.

Usage: python -m shadowband.tunelock build/tune_lock signoff/shadowband.toml benches/tune_lock.spice
Reads the run's revision, its command, and tune's bench at every corner of the configuration
(its own and its included files' [[corner]] tables) and at each clock frequency of the run
(signoff's --at fclk=...: one run folder CORNER_fclk_VALUE each; vctl_v, p_v, n_v and
lock_us in each run's log), and writes one group of six sources per corner and clock: the
locked vctl, the servo's inputs p and n at lock, and the corner's supply, temperature and
clock, by which the benches find them. A corner or clock without a run or a figure, or a
lock outside the configuration's row lock_tune, fails; nothing is left out silently.
"""

import sys
import tomllib
from pathlib import Path

from .spread import read_figures

# the clock frequencies of the table: the range's ends and its middle (architecture, section
# 13: 14.4 to 17.6 MHz, 16 MHz nominal)
CLOCKS = (14.4e6, 16e6, 17.6e6)
NOMINAL = 16e6
# benches/tune_lock_find.spice looks for this many corners (groups: corners times clocks); a
# configuration with more corners needs its loop widened with it
CORNERS = 5
GROUPS = CORNERS * len(CLOCKS)


def tables(config):
    """The configuration's TOML and that of each file it includes (paths from the project's
    root, the folder above the configuration's)."""
    config = Path(config)
    data = tomllib.loads(config.read_text())
    found = [data]
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        found.append(tomllib.loads((config.resolve().parent.parent / name).read_text()))
    return found


def corners(config):
    found = [(corner["name"], float(corner["vdd"]), float(corner["temp"]))
             for table in tables(config) for corner in table.get("corner", [])]
    if not found:
        raise ValueError(f"{config}: no [[corner]]")
    if len(found) != CORNERS:
        raise ValueError(f"{config}: {len(found)} corners, the benches read {CORNERS}")
    keys = [(vdd, temp) for _, vdd, temp in found]
    if len(set(keys)) != len(keys):
        raise ValueError(f"{config}: two corners share a supply and a temperature; the benches could not tell them apart")
    return found


def lock_limit(config):
    """The row lock_tune's bound on tune's lock time, in us."""
    rows = [row for table in tables(config) for row in table.get("spec", []) if row.get("name") == "lock_tune"]
    if len(rows) != 1 or "max" not in rows[0]:
        raise ValueError(f"{config}: no single row lock_tune with a max")
    return float(rows[0]["max"])


def clock_folder(run, corner, clock):
    """The run folder of one corner at one clock frequency (signoff names it
    CORNER_fclk_VALUE under --at)."""
    found = []
    for path in (Path(run) / "run" / "spec" / "tune").glob(f"{corner}_fclk_*"):
        try:
            value = float(path.name[len(corner) + len("_fclk_"):])
        except ValueError:
            raise ValueError(f"{path}: no clock frequency in the run's name") from None
        if abs(value - clock) < 1e-6 * clock:
            found.append(path)
    if len(found) != 1:
        raise FileNotFoundError(f"{run}: {len(found)} runs of {corner} at fclk = {clock:g}, expected one")
    return found[0]


def locked(run, corner, clock, limit):
    """A run's locked control. At 16 MHz its lock must be within the row lock_tune's bound;
    at the clock's ends (their own row, lock_tune_ends, may stand pending) it must at least
    have settled inside the record: ITUNE within 1 % of its final value before the final
    value's window opens (final_after_tau above zero)."""
    folder = clock_folder(run, corner, clock)
    figures = read_figures(folder)
    missing = [name for name in ("vctl_v", "p_v", "n_v", "lock_us", "final_after_tau") if name not in figures]
    if missing:
        raise KeyError(f"{folder}: no {', '.join(missing)}")
    if abs(clock - NOMINAL) < 1e-6 * NOMINAL:
        if not 0 < figures["lock_us"] <= limit:
            raise ValueError(f"{folder}: lock {figures['lock_us']:g} us, not within {limit:g} us (row lock_tune)")
    elif not (figures["lock_us"] > 0 and figures["final_after_tau"] > 0):
        raise ValueError(f"{folder}: lock {figures['lock_us']:g} us, not settled before the final value's window")
    return figures["vctl_v"], figures["p_v"], figures["n_v"], figures["lock_us"]


def write(run, config, out):
    run = Path(run)
    revision = (run / "revision").read_text().strip()
    command = (run / "command").read_text().strip()
    lines = ["* tune's locked servo control at each locked corner and clock frequency: the table that the",
             "* benches of TUNE = 1 start from (benches/tune_lock_find.spice): the tuned deck's lock (its",
             "* record then shows vctl settled, or the deck locks from a wake), modes' locked start and",
             "* tune's locked gm over the mismatch samples (benches/tune_gm.sp)",
             f"* generated by python -m shadowband.tunelock (make tune-lock) at revision {revision}, from",
             f"* tune's block bench: {command}",
             "* do not edit; rerun make tune-lock after a change to tune, bias or the corners",
             "* each group: vlkNv the locked vctl, vlkNp and vlkNn the servo's inputs p and n at lock (V),",
             "* vlkNs the corner's supply (V), vlkNt its temperature (C), vlkNf the clock (Hz)"]
    limit = lock_limit(config)
    index = 0
    for name, vdd, temp in corners(config):
        for clock in CLOCKS:
            index += 1
            vctl, p, n, lock = locked(run, name, clock, limit)
            lines += [f"* {name} at {clock / 1e6:g} MHz: locked in {lock:.3g} us",
                      f"vlk{index}v lk{index}v 0 dc {vctl:.6g}",
                      f"vlk{index}p lk{index}p 0 dc {p:.6g}",
                      f"vlk{index}n lk{index}n 0 dc {n:.6g}",
                      f"vlk{index}s lk{index}s 0 dc {vdd:g}",
                      f"vlk{index}t lk{index}t 0 dc {temp:g}",
                      f"vlk{index}f lk{index}f 0 dc {clock:g}"]
    Path(out).write_text("\n".join(lines) + "\n")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    try:
        write(*argv)
    except (OSError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
