"""Writes doc/crossings.rst from the runs that `make crossings` leaves.

Usage: python -m shadowband.crossings build/crossings doc/crossings.rst
       python -m shadowband.crossings corners     (the corner names, for the make target)
The corners come from crossings/crossings.toml and the files it includes. The figures are
read from each run's own log (the "name = number" lines of the deck and its post script);
the rows' verdicts are signoff's own lines, copied as printed.
"""

import re
import sys
import tomllib
from pathlib import Path

from shadowband.spread import read_figures

CONFIG = Path("crossings/crossings.toml")


def corners(config=CONFIG):
    """Every corner of a configuration, those of its included files first."""
    data = tomllib.loads(config.read_text())
    found = []
    if "include" in data:
        found += corners(Path(data["include"]))
    return found + data.get("corner", [])


def words(corner):
    text = f"{corner['process']}, {corner['vdd']} V, {corner['temp']} C"
    if "res" in corner:
        text += f", R and C {corner['res']}"
    return text


# FIGURES SHOWN, by bench
SHOWN = {
    "ac": [("f0_c0_mhz", "f0 code 0 (MHz)"), ("f0_c3_mhz", "f0 code 3 (MHz)"), ("ratio_c3_c0", "ratio"),
           ("f0_step_min", "least step"),
           ("q_min", "Q min"), ("q_max", "Q max"), ("idd_c3_ua", "IDD code 3 (uA)")],
    "hd3": [("tone_mhz", "tone (MHz)"), ("hd3_dbc", "HD3 (dBc)")],
    "ota_int": [("gm_us", "gm (uS)"), ("gm_rout", "gm*Rout"), ("phase_20mhz_deg", "lag 20 MHz (deg)"),
                ("itail_ua", "tail (uA)")],
    "ota_gd": [("gm_us", "gm (uS)"), ("gm_rout", "gm*Rout"), ("phase_20mhz_deg", "lag 20 MHz (deg)"),
               ("itail_ua", "tail (uA)")],
    "fbamp": [("g_c0", "G code 0"), ("g_c3", "G code 3"), ("gu_us", "unit gm (uS)"),
              ("itail_c0_ua", "unit tail (uA)"), ("vf_pole_mhz", "VF pole (MHz)")],
    "startup": [("itail_ua", "unit tail (uA)"), ("startup_ramp_us", "after ramp (us)"),
                ("startup_wake_us", "after wake (us)"), ("itail_pd_na", "tail in PD (nA)")],
    "bias": [("vbn", "VBN (V)"), ("vbnu", "VBNU (V)"), ("vcm", "VCM (V)"), ("wake_us", "wake (us)"),
             ("iref_ua", "IREF (uA)")],
}


def table(runs, bench, names):
    columns = SHOWN[bench]
    lines = [f".. list-table:: {bench}", "   :header-rows: 1", "",
             "   * - corner"] + [f"     - {title}" for _, title in columns]
    for corner in names:
        folder = runs / bench / corner
        values = read_figures(folder)
        missing = [name for name, _ in columns if name not in values]
        if missing:
            raise KeyError(f"{folder}: no {', '.join(missing)}")
        lines.append(f"   * - {corner}")
        lines += [f"     - {values[name]:.4g}" for name, _ in columns]
    return lines + [""]


def extracted(folder):
    """The blocks that every run of the whole macro's ac bench simulated extracted."""
    found = set()
    for netlist in sorted(Path(folder).glob("*/cells.spice")):
        found.add(tuple(sorted(re.findall(r"^\* (\w+), extracted by Magic$",
                                          netlist.read_text(errors="replace"), re.M))))
    if len(found) != 1 or not next(iter(found)):
        raise FileNotFoundError(f"{folder}: the runs do not hold one set of extracted blocks")
    return list(found.pop())


def main(argv):
    if argv == ["corners"]:
        print(" ".join(corner["name"] for corner in corners()))
        return 0
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    outputs, target = Path(argv[0]), Path(argv[1])
    recorded = outputs / "revision"
    if not recorded.is_file():
        raise FileNotFoundError(f"{recorded}: no such file; make crossings records the run's revision")
    revision = recorded.read_text().strip()
    drawn = extracted(outputs / "runs" / "ac")
    every = corners()
    own = tomllib.loads(CONFIG.read_text()).get("corner", [])
    names = [corner["name"] for corner in every]
    text = [
        "Crossings",
        "=========",
        "",
        "The locked corners pair slow transistors with low supply and high R and C, and fast",
        "transistors with high supply and low R and C. Each block's shortest bench, the whole",
        "macro's ``ac`` bench and the ``hd3`` bench also ran at the crossings of the",
        "specification's ranges that those corners leave out:",
        "",
    ]
    text += [f"- ``{corner['name']}``: {words(corner)}" for corner in own]
    text += [
        "",
        "Every figure below is from ``make crossings`` (``signoff sim crossings/crossings.toml",
        "BENCH --samples 0`` for each bench at every corner, and for ``hd3`` one corner at a",
        "time, since its row is locked at tt), with the drawn blocks as Magic extracted them",
        f"({', '.join(drawn)}, wherever a bench instantiates them) and the other blocks as",
        f"schematics. The {len(every) - len(own)} locked corners are repeated for",
        f"comparison. This file is generated by ``shadowband/crossings.py`` from that run, made on",
        f"revision {revision}.",
        "",
    ]
    for bench in SHOWN:
        text += table(outputs / "runs", bench, names)
    text += ["Verdicts", "--------", "",
             "The rows of the specification that these benches print, as signoff judged them over",
             "all eleven corners, in its words. It labels these runs \"on the schematic\"; each",
             "run's netlist (``cells.spice`` in its folder) holds the drawn blocks as Magic",
             "extracted them.",
             ""]
    for bench in SHOWN:
        found = sorted(outputs.glob(f"{bench}.txt")) + sorted(outputs.glob(f"{bench}.*.txt"))
        if not found:
            raise FileNotFoundError(f"{outputs}: no output of the {bench} crossings")
        for output in found:
            rows = [line for line in output.read_text().splitlines() if line.startswith("row ")]
            text += [f"- ``{bench}``: {line[4:]}" for line in rows]
    target.write_text("\n".join(text) + "\n")
    print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
