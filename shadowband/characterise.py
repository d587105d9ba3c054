"""Writes doc/characterisation.rst from the runs that `make characterise` leaves.

Usage: python -m shadowband.characterise build/characterise doc/characterisation.rst
       python -m shadowband.characterise corners   (the locked corners, for the make target)
The corners come from characterise/characterise.toml and the files it includes. Each
bench's runs are in FOLDER/BENCH/spec/BENCH/CORNER, the command that made them in
FOLDER/BENCH.cmd, and the revision they were made on in FOLDER/revision. The figures are
read from each run's own log (the "name = number" lines of the deck and its post
script). A missing run, figure, command or revision fails, and so does a run whose netlist
does not hold the core as Magic extracted it.
"""

import re
import shlex
import sys
import tomllib
from pathlib import Path

from shadowband.crossings import corners as config_corners
from shadowband.spread import read_figures

CONFIG = Path("characterise/characterise.toml")
CODES = range(4)
# the line signoff writes above the drawn core in each run's netlist
EXTRACTED = "* shadow_core, extracted by Magic"
DRAWN = re.compile(r"^\* (\w+), extracted by Magic$", re.M)


class Missing(Exception):
    """A run, figure, command or revision that the tables need is not there."""


def corners(config=CONFIG):
    """The names of the configuration's corners, those of its included files first."""
    return [corner["name"] for corner in config_corners(config)]


def amplitudes(config=CONFIG):
    """The amplitudes (mVpp) that the distortion_amp bench's post script reads."""
    benches = tomllib.loads(Path(config).read_text()).get("bench", [])
    found = [bench for bench in benches if bench["name"] == "distortion_amp"]
    if len(found) != 1:
        raise Missing(f"{config}: no bench distortion_amp")
    words = shlex.split(found[0]["post"])
    if "--mvpp" not in words:
        raise Missing(f"{config}: the distortion_amp post script names no --mvpp")
    values = []
    for word in words[words.index("--mvpp") + 1:]:
        if word.startswith("-"):
            break
        values.append(int(word))
    if not values:
        raise Missing(f"{config}: the distortion_amp post script names no amplitude")
    return values


class Runs:
    """The runs of `make characterise` in one folder."""

    def __init__(self, folder):
        self.folder = Path(folder)
        path = self.folder / "revision"
        if not path.is_file() or not path.read_text().strip():
            raise Missing(f"{path}: no revision")
        self.revision = path.read_text().strip()

    def command(self, bench):
        path = self.folder / f"{bench}.cmd"
        if not path.is_file() or not path.read_text().strip():
            raise Missing(f"{path}: no command for {bench}")
        return path.read_text().strip()

    def figures(self, bench, corner, names):
        run = self.folder / bench / "spec" / bench / corner
        if not run.is_dir():
            raise Missing(f"{run}: no run of {bench} at {corner}")
        netlist = run / "cells.spice"
        if not netlist.is_file() or EXTRACTED not in netlist.read_text(errors="replace"):
            raise Missing(f"{netlist}: the core is not the extracted layout")
        try:
            values = read_figures(run)
        except FileNotFoundError as error:
            raise Missing(str(error)) from None
        missing = [name for name in names if name not in values]
        if missing:
            raise Missing(f"{run}: no {', '.join(missing)}")
        return values

    def extracted(self, bench):
        """The blocks that each run of the bench simulated as Magic extracted them."""
        found = set()
        for netlist in sorted((self.folder / bench / "spec" / bench).glob("*/cells.spice")):
            cells = tuple(sorted(DRAWN.findall(netlist.read_text(errors="replace"))))
            found.add(cells)
        if len(found) != 1:
            raise Missing(f"{self.folder / bench}: the runs do not hold one set of extracted blocks")
        return list(found.pop())

    def stamp(self, bench):
        cells = self.extracted(bench)
        drawn = ", ".join(cells)
        return ["Run: ``" + self.command(bench) + "`` (``make characterise``), revision "
                f"``{self.revision}``; extracted layouts (each run's ``cells.spice``): {drawn};",
                "every other block its schematic.", ""]


def list_table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def heading(text, mark="-"):
    return [text, mark * len(text), ""]


def number(value, digits=1):
    return f"{value:+.{digits}f}" if digits else f"{value:.0f}"


def supply_section(runs, names):
    text = heading("Supply to output")
    text += ["1 V ac on VDD alone (the input's mid-rail bias, the code and power-down levels and",
             "the bench reference's supply stay quiet), VIN through 1 kOhm, VOUT loaded by 0.5 pF",
             "and the next stage's gate. The gain from VDD to VOUT is read at 1 MHz and at each",
             "code's centre frequency, which a signal run at the same code in the same session",
             "finds; the signal's own peak gain stands beside it. A rejection in dB is the",
             "negative of these gains.", ""]
    text += runs.stamp("psrr")
    rows, over = [], []
    for corner in names:
        wanted = [f"{figure}_c{code}_{unit}" for code in CODES for figure, unit in
                  (("f0", "mhz"), ("peak", "db"), ("psrr_1mhz", "db"), ("psrr_f0", "db"),
                   ("psrr_f0_over_peak", "db"))]
        values = runs.figures("psrr", corner, wanted)
        for code in CODES:
            rows.append([corner, str(code), f"{values[f'f0_c{code}_mhz']:.2f}",
                         number(values[f"peak_c{code}_db"], 2),
                         number(values[f"psrr_1mhz_c{code}_db"]),
                         number(values[f"psrr_f0_c{code}_db"]),
                         number(values[f"psrr_f0_over_peak_c{code}_db"])])
            over.append(values[f"psrr_f0_over_peak_c{code}_db"])
    text += list_table("supply to VOUT", ["corner", "code", "f0 (MHz)", "signal peak (dB)",
                                          "VDD to VOUT, 1 MHz (dB)", "VDD to VOUT, f0 (dB)",
                                          "supply over signal at f0 (dB)"], rows)
    text += [f"At the centre the supply reaches VOUT {min(over):+.1f} to {max(over):+.1f} dB from the",
             "signal's own peak gain, over these corners and codes."]
    if max(abs(value) for value in over) <= 6:
        text += ["The single-ended macro passes supply ripple near f0 at about the signal's gain."]
    text += ["The design review of the built specification gives the cause: VCM is VDD/2 from a",
             "divider and every OTA mirrors from VDD; the fully differential variant of the",
             "plan's section 13 is the remedy.", ""]
    return text


def distortion_section(runs, names, mvpp):
    text = heading("Distortion")
    text += ["A 50 mVpp tone about mid-rail, through 1 kOhm, at each code's centre frequency (found",
             "as the ``hd3`` bench finds it, from an ac sweep in the same session); 120 periods from",
             "the operating point, the last 8 resampled and read by the project's harmonics finder",
             "(``shadowband/measure.py``). The gain is the fundamental at VOUT over the input's.",
             ""]
    text += runs.stamp("distortion")
    rows, worst = [], []
    for corner in names:
        wanted = [f"{figure}_c{code}_{unit}" for code in CODES for figure, unit in
                  (("tone", "mhz"), ("gain", "db"), ("hd2", "dbc"), ("hd3", "dbc"))]
        values = runs.figures("distortion", corner, wanted + ["hd2_max_dbc", "hd3_max_dbc"])
        for code in CODES:
            rows.append([corner, str(code), f"{values[f'tone_c{code}_mhz']:.2f}",
                         number(values[f"gain_c{code}_db"], 2),
                         number(values[f"hd2_c{code}_dbc"]), number(values[f"hd3_c{code}_dbc"])])
        worst.append([corner, number(values["hd2_max_dbc"]), number(values["hd3_max_dbc"])])
    text += list_table("50 mVpp at each code's centre",
                       ["corner", "code", "tone (MHz)", "gain (dB)", "HD2 (dBc)", "HD3 (dBc)"], rows)
    text += list_table("50 mVpp, worst code at each corner",
                       ["corner", "HD2 (dBc)", "HD3 (dBc)"], worst)

    text += heading("Distortion against amplitude, code 0", "~")
    text += ["The same tone at the code-0 centre at tt, from 50 to 400 mVpp. The drop is the",
             "small-signal gain at the tone (the same session's ac sweep) less the fundamental's.",
             ""]
    text += runs.stamp("distortion_amp")
    wanted = ["tone_mhz", "gain_ac_db"] + [f"{figure}_{a}mvpp_{unit}" for a in mvpp for figure, unit in
                                          (("gain", "db"), ("drop", "db"), ("hd2", "dbc"), ("hd3", "dbc"))]
    values = runs.figures("distortion_amp", "tt", wanted)
    rows = [[str(a), number(values[f"gain_{a}mvpp_db"], 2), number(values[f"drop_{a}mvpp_db"], 2),
             number(values[f"hd2_{a}mvpp_dbc"]), number(values[f"hd3_{a}mvpp_dbc"])] for a in mvpp]
    text += [f"Tone {values['tone_mhz']:.2f} MHz; small-signal gain there "
             f"{values['gain_ac_db']:+.2f} dB.", ""]
    text += list_table("code 0, tt, against amplitude",
                       ["input (mVpp)", "gain (dB)", "drop (dB)", "HD2 (dBc)", "HD3 (dBc)"], rows)
    return text


PINS = [("pd", "PD"), ("code0", "CODE0"), ("code1", "CODE1")]


def thresholds_section(runs, names, supplies):
    text = heading("Logic input thresholds")
    text += ["Each pin swept through its 1 kOhm from 0 V to VDD and back, with the other pins",
             "held, reading the control logic's buffered outputs (EN3:0, ENB3:0, PDO, PDBO); the",
             "sweep is slow (2.5 mV/us at 1.8 V) from a quarter to three quarters of VDD, and",
             "the bench fails a threshold outside that stretch. VIL is the highest input up to",
             "which every output the pin drives stays within 10 % of VDD of its level at 0 V in;",
             "VIH the lowest input from which every one stays within 10 % of VDD of its level at",
             "VDD in. Each figure is the worst over both directions and each held state of the",
             "other pins (PD with code 3; CODE0 with CODE1 low and high; CODE1 with CODE0 low and",
             "high). The last column is the largest difference between a sweep up and the same",
             "sweep down, VIL or VIH, of any pin.", ""]
    text += runs.stamp("thresholds")
    rows = []
    for corner in names:
        wanted = [f"{level}_{pin}_v" for pin, _ in PINS for level in ("vil", "vih")]
        values = runs.figures("thresholds", corner, wanted)
        values = runs.figures("thresholds", corner, [f"updown_{pin}_mv" for pin, _ in PINS])
        row = [corner, f"{supplies[corner]:.2f}"]
        for pin, _ in PINS:
            row += [f"{values[f'vil_{pin}_v']:.3f}", f"{values[f'vih_{pin}_v']:.3f}"]
        row.append(f"{max(values[f'updown_{pin}_mv'] for pin, _ in PINS):.2f}")
        rows.append(row)
    header = ["corner", "VDD (V)"]
    for _, label in PINS:
        header += [f"{label} VIL (V)", f"{label} VIH (V)"]
    header.append("up against down (mV)")
    text += list_table("logic input thresholds", header, rows)
    return text


def write(folder, target, config=CONFIG):
    runs = Runs(folder)
    every = config_corners(Path(config))
    names = [corner["name"] for corner in every]
    supplies = {corner["name"]: corner["vdd"] for corner in every}
    text = ["Characterisation", "================", "",
            "Figures of the whole macro, through its pins, that no row of the specification",
            "gates: the supply's path to the output, distortion against code and amplitude, and",
            "the logic pins' input thresholds, at every locked corner (the amplitude sweep at tt).",
            "Every figure is from the run of ``make characterise`` named above its table, with",
            "the configuration ``characterise/characterise.toml`` (the sign-off's corners, cells",
            "and drawn blocks, and these benches), on the drawn blocks' extractions, which each",
            "table names, and the other blocks' schematics. This file is generated by",
            "``shadowband/characterise.py`` from those runs.",
            ""]
    text += supply_section(runs, names)
    text += distortion_section(runs, names, amplitudes(config))
    text += thresholds_section(runs, names, supplies)
    Path(target).write_text("\n".join(text).rstrip("\n") + "\n")


def main(argv):
    if argv == ["corners"]:
        print(",".join(corners()))
        return 0
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        write(argv[0], argv[1])
    except Missing as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {argv[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
