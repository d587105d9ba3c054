"""Writes doc/crossings.rst from the runs that `make crossings` leaves.

Usage: python -m shadowband.crossings build/crossings doc/crossings.rst
       python -m shadowband.crossings corners     (the corner names, for the make target)
       python -m shadowband.crossings budget build/crossings   (the budget table alone)
The corners come from crossings/crossings.toml and the files it includes. The figures are
read from each run's own log (the "name = number" lines of the deck and its post script);
the rows' verdicts are signoff's own lines, copied as printed. The budget of f0 at code 0
in TUNE = 1 is computed from the runs at each corner (see budget_terms); a missing run or
figure fails.
"""

import math
import re
import sys
import tomllib
from pathlib import Path

from shadowband import model, modelbench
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



# THE BUDGET OF f0 AT CODE 0 IN TUNE = 1
#
# The loop holds the integrators' gm at g = K*fclk*Cs (tune's bench reads the locked gm, Cs
# as its meter reads it, K as Cs is charged, dV and the servo's p - n), so that
#     f0 = g*sqrt(1 + L0)/(2*pi*sqrt(C1*C2)) * (the model's own terms)
# and, with K = 8, fclk = 16 MHz and the plan's L0 = 1.1, f0 sits at 12.4 MHz for one ratio
# Cs/sqrt(C1*C2). Each term is 100 times the natural log of its factor, so the terms add to
# 100*ln(f0/12.4 MHz): the ratio at the reference corner against that one (the centring),
# each capacitor part's move from the reference corner, L0 against 1.1, K as Cs sees it
# against 8, the servo's offset p - n against 2*K*dV, the rest of the locked gm over
# K*fclk*Cs (the replica's compression and what else the loop adds), the model's terms
# beyond C1, C2, g and L0 (Rz, delays, losses, node 2's strays: the model at tune's gm
# against the bare formula), and the transistors against the model.

K_COUNT = 8
FCLK = 16e6
REFERENCE = "tt"
TOLERANCE_PCT = 3.0
TUNE_FIGURES = ["cs_pf", "k_sampled", "k_loaded", "dv_mv", "gm_us", "g_target_us", "gm_err_pct", "pn_mv"]
CS_FIGURES = ["cs_mim_pf", "cs_gate_pf", "cs_switch_gate_pf", "cs_junction_pf"]
TUNED_FIGURES = ["f0_c0_mhz", "f0_c0_iref_mhz", "vctl_drift_mv"]

# the capacitor parts, in pF: (capacitor, part, the word in the table)
PARTS = [
    ("cs", "mim", "Cs: MIM"),
    ("cs", "gate", "Cs: nfet gate"),
    ("cs", "switch_gate", "Cs: switches' channels and overlaps"),
    ("cs", "junction", "Cs: switches' junctions"),
    ("cs", "rest", "Cs: the meter's rest (tap nodes through phase 1's switches)"),
    ("c1", "mim", "C1: MIM"),
    ("c1", "devices", "C1: transistors (next stage's gate, OTA pins, units)"),
    ("c1", "fixed", "C1: the fixed 0.5 pF load and wiring"),
    ("c2", "mim", "C2: MIM"),
    ("c2", "fixed", "C2: wiring"),
]
WEIGHT = {"cs": 1.0, "c1": -0.5, "c2": -0.5}
LOOP_TERMS = [
    ("l0", "L0 against 1.1"),
    ("k", "K as Cs sees it, against 8"),
    ("offset", "the servo's offset, p - n against 2*K*dV"),
    ("compression", "the replica's compression and the loop's remainder"),
    ("model", "the model beyond C1, C2, g, L0 (Rz, delays, losses)"),
    ("transistors", "the transistors against the model"),
]


def need(found, names, where):
    missing = [name for name in names if name not in found]
    if missing:
        raise KeyError(f"{where}: no {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(found[name])]
    if bad:
        raise ValueError(f"{where}: {', '.join(bad)} not a number")
    return {name: found[name] for name in names}


def corner_point(runs, corner):
    """What the runs at one corner give the budget: capacitor parts (pF), the loop's figures,
    the model's f0 at tune's locked gm, the tuned f0 (MHz)."""
    runs = Path(runs)
    tune = need(read_figures(runs / "tune" / corner["name"]), TUNE_FIGURES, runs / "tune" / corner["name"])
    cs = need(read_figures(runs / "cs_parts" / corner["name"]), CS_FIGURES, runs / "cs_parts" / corner["name"])
    tuned = need(read_figures(runs / "tuned_ac" / corner["name"]), TUNED_FIGURES, runs / "tuned_ac" / corner["name"])
    design = corner_design(runs, corner)
    gm = tune["gm_us"] * 1e-6
    f0_model = model.bandpass(model.tuned(design, gm), 0)["f0"]
    fixed1 = design.c_load + design.c1_wire
    return dict(
        cs=dict(mim=cs["cs_mim_pf"], gate=cs["cs_gate_pf"], switch_gate=cs["cs_switch_gate_pf"],
                junction=cs["cs_junction_pf"],
                rest=tune["cs_pf"] - cs["cs_mim_pf"] - cs["cs_gate_pf"] - cs["cs_switch_gate_pf"] - cs["cs_junction_pf"]),
        c1=dict(mim=design.c1_mim * 1e12, devices=(design.c1() - design.c1_mim - fixed1) * 1e12,
                fixed=fixed1 * 1e12),
        c2=dict(mim=design.c2_mim * 1e12, fixed=design.cz_wire * 1e12),
        l0=design.gain[0] * design.gx.gm / design.g2.gm,
        k_sampled=tune["k_sampled"], dv_mv=tune["dv_mv"], pn_mv=tune["pn_mv"], gm_us=tune["gm_us"],
        gm_err_pct=tune["gm_err_pct"], f0_model_mhz=f0_model / 1e6, f0_mhz=tuned["f0_c0_mhz"],
        f0_iref_mhz=tuned["f0_c0_iref_mhz"], drift_mv=tuned["vctl_drift_mv"],
    )


def corner_design(runs, corner):
    """The model's Design at one corner, as the model bench makes it: the block benches, the
    capacitor deck and the parts of the netlist that the ac bench simulated."""
    name = corner["name"]
    blocks = {bench: read_figures(runs / bench / name) for bench in modelbench.BLOCK_DECKS}
    caps = read_figures(runs / "model_caps" / name)
    parts = modelbench.parts_of(modelbench.run_cells(runs / "ac" / name))
    return modelbench.design_from(blocks, caps, parts, float(corner["temp"]))


def ideal_f0(point):
    """f0 = g*sqrt(1 + L0)/(2*pi*sqrt(C1*C2)), in MHz, g being tune's locked gm."""
    c1 = sum(point["c1"].values()) * 1e-12
    c2 = sum(point["c2"].values()) * 1e-12
    return point["gm_us"] * 1e-6 * math.sqrt(1 + point["l0"]) / (2 * math.pi * math.sqrt(c1 * c2)) / 1e6


def centred_ratio():
    """Cs/sqrt(C1*C2) that puts f0 at code 0 on the plan's centre with K, fclk and L0 at
    their plan's values."""
    return model.CENTRE0 * 2 * math.pi / (K_COUNT * FCLK * math.sqrt(1 + model.LOOP0))


def _log_split(now, then):
    """Each part's share of 100*ln(sum(now)/sum(then)): its move over the logarithmic mean
    of the two sums, so that the shares add up to the whole."""
    total_now, total_then = sum(now.values()), sum(then.values())
    if total_now <= 0 or total_then <= 0:
        raise ValueError("a capacitor's parts do not add to a positive total")
    if abs(total_now - total_then) < 1e-12 * total_then:
        mean = total_then
    else:
        mean = (total_now - total_then) / math.log(total_now / total_then)
    return {part: 100 * (now[part] - then[part]) / mean for part in now}


def budget_terms(point, reference):
    """The terms (percent, 100*ln of each factor) of f0 at code 0 in TUNE = 1 at one corner,
    which add up to 100*ln(f0/12.4 MHz) exactly."""
    terms = {}
    ratio = sum(reference["cs"].values()) / math.sqrt(sum(reference["c1"].values()) * sum(reference["c2"].values()))
    terms["centre"] = 100 * math.log(ratio / centred_ratio())
    for cap in ("cs", "c1", "c2"):
        for part, value in _log_split(point[cap], reference[cap]).items():
            terms[f"{cap}_{part}"] = WEIGHT[cap] * value
    terms["l0"] = 50 * math.log((1 + point["l0"]) / (1 + model.LOOP0))
    terms["k"] = 100 * math.log(point["k_sampled"] / K_COUNT)
    gm_over = point["gm_us"] * 1e-6 / (point["k_sampled"] * FCLK * sum(point["cs"].values()) * 1e-12)
    terms["offset"] = 100 * math.log(1 + point["pn_mv"] / (2 * point["k_sampled"] * point["dv_mv"]))
    terms["compression"] = 100 * math.log(gm_over) - terms["offset"]
    terms["model"] = 100 * math.log(point["f0_model_mhz"] / ideal_f0(point))
    terms["transistors"] = 100 * math.log(point["f0_mhz"] / point["f0_model_mhz"])
    return terms


def budget_rows(points, names, reference=REFERENCE):
    """The budget, a term a row and a corner a column, with the sums and the measured f0."""
    if reference not in points:
        raise KeyError(f"no runs at the reference corner {reference}")
    table = {name: budget_terms(points[name], points[reference]) for name in names}
    keys = ["centre"] + [f"{cap}_{part}" for cap, part, _ in PARTS] + [key for key, _ in LOOP_TERMS]
    words = dict([("centre", f"Cs/sqrt(C1*C2) at {reference} against the ratio that centres f0")]
                 + [(f"{cap}_{part}", word) for cap, part, word in PARTS] + LOOP_TERMS)
    rows = [(words[key], [table[name][key] for name in names]) for key in keys]
    sums = [sum(table[name].values()) for name in names]
    measured = [100 * math.log(points[name]["f0_mhz"] * 1e6 / model.CENTRE0) for name in names]
    for total, found, name in zip(sums, measured, names):
        if abs(total - found) > 1e-6:
            raise ValueError(f"{name}: the budget's terms add to {total:.4f}, not {found:.4f}")
    error = [100 * (points[name]["f0_mhz"] * 1e6 / model.CENTRE0 - 1) for name in names]
    return rows, sums, error


def budget_table(points, names):
    rows, sums, error = budget_rows(points, names)
    lines = [".. list-table:: f0 at code 0 in TUNE = 1, term by term (percent, 100 times the natural log of each factor)",
             "   :header-rows: 1", "", "   * - term"] + [f"     - {name}" for name in names]
    for word, values in rows:
        lines.append(f"   * - {word}")
        lines += [f"     - {value:+.2f}" for value in values]
    lines.append("   * - sum: 100*ln(f0/12.4 MHz)")
    lines += [f"     - {value:+.2f}" for value in sums]
    lines.append("   * - f0 against 12.4 MHz (%)")
    lines += [f"     - {value:+.2f}" for value in error]
    return lines + [""]


def parts_table(points, names):
    columns = [
        ("f0 TUNE = 1 (MHz)", lambda p: p["f0_mhz"]),
        ("model at tune's gm (MHz)", lambda p: p["f0_model_mhz"]),
        ("Cs meter (fF)", lambda p: 1e3 * sum(p["cs"].values())),
        ("Cs MIM (fF)", lambda p: 1e3 * p["cs"]["mim"]),
        ("Cs nfet gate (fF)", lambda p: 1e3 * p["cs"]["gate"]),
        ("Cs switches' gate (fF)", lambda p: 1e3 * p["cs"]["switch_gate"]),
        ("Cs junctions (fF)", lambda p: 1e3 * p["cs"]["junction"]),
        ("Cs meter's rest (fF)", lambda p: 1e3 * p["cs"]["rest"]),
        ("C1 MIM (pF)", lambda p: p["c1"]["mim"]),
        ("C1 transistors (fF)", lambda p: 1e3 * p["c1"]["devices"]),
        ("C1 load and wiring (pF)", lambda p: p["c1"]["fixed"]),
        ("C2 (pF)", lambda p: p["c2"]["mim"] + p["c2"]["fixed"]),
        ("L0", lambda p: p["l0"]),
        ("K as Cs sees it", lambda p: p["k_sampled"]),
        ("dV (mV)", lambda p: p["dv_mv"]),
        ("p - n (mV)", lambda p: p["pn_mv"]),
        ("locked gm (uS)", lambda p: p["gm_us"]),
    ]
    lines = [".. list-table:: the budget's figures from the runs", "   :header-rows: 1", "",
             "   * - figure"] + [f"     - {name}" for name in names]
    for title, value in columns:
        lines.append(f"   * - {title}")
        lines += [f"     - {value(points[name]):.4g}" for name in names]
    return lines + [""]


def tuned_table(points, corners_listed):
    lines = [".. list-table:: f0 at code 0 in TUNE = 1", "   :header-rows: 1", "",
             "   * - corner", "     - process, supply, temperature, R and C",
             "     - f0 TUNE = 1 (MHz)", "     - against 12.4 MHz (%)", f"     - within +-{TOLERANCE_PCT:g}%",
             "     - f0 on IREF, same run (MHz)", "     - vctl's drift (mV)"]
    for corner in corners_listed:
        point = points[corner["name"]]
        error = 100 * (point["f0_mhz"] * 1e6 / model.CENTRE0 - 1)
        lines += [f"   * - {corner['name']}", f"     - {words(corner)}", f"     - {point['f0_mhz']:.4g}",
                  f"     - {error:+.2f}", f"     - {'yes' if abs(error) <= TOLERANCE_PCT else 'no'}",
                  f"     - {point['f0_iref_mhz']:.4g}", f"     - {point['drift_mv']:.3g}"]
    return lines + [""]


def points_at(runs, corners_listed):
    return {corner["name"]: corner_point(runs, corner) for corner in corners_listed}


# the terms in groups, for the moves from the reference corner: the MIM's three places
# cancel but for the shares of MIM in Cs and in sqrt(C1*C2); the meter's rest and the loop's
# remainder come from one reading (the meter's Cs), so they are shown together too
GROUPS = [
    ("MIM, net of Cs, C1 and C2", ["cs_mim", "c1_mim", "c2_mim"]),
    ("Cs's nfet gate and switches", ["cs_gate", "cs_switch_gate", "cs_junction"]),
    ("C1's transistors", ["c1_devices"]),
    ("the fixed load and wiring", ["c1_fixed", "c2_fixed"]),
    ("L0", ["l0"]),
    ("K as Cs sees it", ["k"]),
    ("the servo's offset", ["offset"]),
    ("the meter's rest and the loop's remainder", ["cs_rest", "compression"]),
    ("the model's own terms", ["model"]),
    ("the transistors against the model", ["transistors"]),
]


def group_moves(points, name, reference=REFERENCE):
    """Each group's move from the reference corner (percent of f0, as 100*ln)."""
    here = budget_terms(points[name], points[reference])
    there = budget_terms(points[reference], points[reference])
    return {group: sum(here[key] - there[key] for key in keys) for group, keys in GROUPS}


def moves_table(points, names):
    lines = [f".. list-table:: moves from {REFERENCE}, by group of terms (percent of f0, as 100*ln)",
             "   :header-rows: 1", "", "   * - group"] + [f"     - {name}" for name in names]
    moves = {name: group_moves(points, name) for name in names}
    for group, _ in GROUPS:
        lines.append(f"   * - {group}")
        lines += [f"     - {moves[name][group]:+.2f}" for name in names]
    lines.append(f"   * - f0's move from {REFERENCE}")
    lines += [f"     - {100 * math.log(points[name]['f0_mhz'] / points[REFERENCE]['f0_mhz']):+.2f}"
              for name in names]
    return lines + [""]


def largest_moves(points, name, count=3):
    ranked = sorted(group_moves(points, name).items(), key=lambda item: -abs(item[1]))[:count]
    return ", ".join(f"{group} {value:+.2f}" for group, value in ranked)


def extracted(folder):
    """The blocks that every run of the whole macro's ac bench simulated extracted."""
    found = set()
    for netlist in sorted(Path(folder).glob("*/cells.spice")):
        found.add(tuple(sorted(re.findall(r"^\* (\w+), extracted by Magic$",
                                          netlist.read_text(errors="replace"), re.M))))
    if len(found) != 1 or not next(iter(found)):
        raise FileNotFoundError(f"{folder}: the runs do not hold one set of extracted blocks")
    return list(found.pop())


def tune_section(outputs, every, own):
    """TUNE = 1 at every corner: the tuned deck's f0 at code 0, and its budget term by term."""
    runs = outputs / "runs"
    drawn = extracted(runs / "tuned_ac")
    points = points_at(runs, every)
    names = [corner["name"] for corner in every]
    commands = {bench: _command(outputs, bench) for bench in ("tuned_ac", "tune", "cs_parts", "model_caps")}
    text = [
        "TUNE = 1: f0 at code 0",
        "----------------------",
        "",
        "The tuned deck (``benches/tuned.sp``, bench ``tuned_ac``, ``--at full=0``: the wake, the",
        "loop's lock, the hold and the ac runs alone) at every corner, one corner at a time",
        f"(``{commands['tuned_ac']}`` for each corner), with {', '.join(drawn)} as Magic extracted",
        "them and tune and ctrl as schematics. The lock starts from tune's locked control at the",
        "locked corner of the same supply and temperature and is read settled (vctl's last two",
        "1 us averages within 1 mV, printed as its drift). f0 on IREF is the same run's ac at code 0",
        "with the selects moved to IREF and vctl still held.",
        "",
    ]
    text += tuned_table(points, every)
    outside = [corner["name"] for corner in every
               if abs(100 * (points[corner["name"]]["f0_mhz"] * 1e6 / model.CENTRE0 - 1)) > TOLERANCE_PCT]
    if outside:
        text += [f"Outside 12.4 MHz +-{TOLERANCE_PCT:g}% (architecture, section 13, \"Revision 6\"): "
                 f"{', '.join(outside)}.", ""]
    else:
        text += [f"Every corner is within 12.4 MHz +-{TOLERANCE_PCT:g}% (architecture, section 13, "
                 "\"Revision 6\").", ""]
    text += [
        "The budget of f0 at code 0 in TUNE = 1",
        "--------------------------------------",
        "",
        "The loop holds the integrators' gm at g = K*fclk*Cs, so",
        "f0 = g*sqrt(1 + L0)/(2*pi*sqrt(C1*C2)), and f0 sits at 12.4 MHz, with K = 8, fclk = 16 MHz",
        "and the plan's L0 = 1.1, for one ratio Cs/sqrt(C1*C2). Each term below is 100 times the",
        "natural log of its factor, so the terms add up to 100*ln(f0/12.4 MHz) exactly (checked by",
        "the generator); the last row is f0's error in percent. Every term comes from a run at the",
        "corner:",
        "",
        f"- Cs: tune's bench's meter reads it whole (``{commands['tune']}`` for each corner: each top",
        "  plate at 5 GHz, the clock stopped high). ``benches/cs_parts.sp`` reads its parts alone at",
        "  the plates' levels in that state (the MIM unit, the nfet gate, the switches' channels",
        "  and overlaps, their junctions from the devices' own junction capacitance), "
        f"``{commands['cs_parts']}``;",
        "  the meter's rest is the difference, what the meter sees of the charge taps' nodes",
        "  through phase 1's switches.",
        "- C1 and C2: the model bench's parts, read as it reads them: the MIM units and wiring by",
        "  net name from the netlist that the ac run simulated, their densities and the next",
        f"  stage's gate from ``benches/model_caps.sp`` (``{commands['model_caps']}``), the OTAs'",
        "  pins and the feedback units' inputs from the block benches, the fixed 0.5 pF load of the",
        "  benches. Each part's term is its move from tt, weighted -1/2 for C1 and C2 and +1 for",
        "  Cs; the first row holds the ratio at tt against the one that centres f0.",
        "- L0 = G0*gx/g2 as the model bench prints it (loop_c0: the fbamp bench's G at code 0",
        "  times the count of gx's cells in the netlist), against the plan's 1.1.",
        "- K as Cs sees it: tune's bench's k_sampled (the top plates at the end of phase 1 against",
        "  dV) against the count, 8.",
        "- The servo's offset: tune's bench's p - n against 2*K*dV. The replica's compression and",
        "  the loop's remainder: the rest of the locked gm over K*fclk*Cs (tune's bench's gm on its",
        "  stand-in integrators).",
        "- The model beyond C1, C2, g and L0: the model (``shadowband/model.py``) at tune's locked gm",
        "  against the bare formula (Rz, the delays, the losses, node 2's strays). The transistors",
        "  against the model: the tuned deck's f0 against the model's.",
        "",
    ]
    text += budget_table(points, names)
    text += [f"The same terms as moves from {REFERENCE}, in groups: the MIM's three places cancel but for",
             "the shares of MIM in Cs and in sqrt(C1*C2); the meter's rest and the loop's remainder",
             "come from one reading, the meter's Cs, and partly offset each other.", ""]
    text += moves_table(points, names)
    text += parts_table(points, names)
    crossings_only = [corner["name"] for corner in own]
    errors = {name: 100 * (points[name]["f0_mhz"] * 1e6 / model.CENTRE0 - 1) for name in crossings_only}
    low = min(errors, key=errors.get)
    high = max(errors, key=errors.get)
    text += [
        f"The lowest crossing is {low} ({errors[low]:+.2f}%), its largest moves from {REFERENCE}:",
        f"{largest_moves(points, low)}. The highest is {high} ({errors[high]:+.2f}%):",
        f"{largest_moves(points, high)}.",
        "",
    ]
    return text


def _command(outputs, bench):
    """The first command that make crossings recorded for a bench, its corner left out."""
    path = outputs / f"{bench}.cmd"
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file; make crossings records each command")
    first = " ".join(path.read_text().splitlines()[0].split())
    return re.sub(r"--corner \S+", "--corner CORNER", re.sub(r"(--out \S+?)\.[A-Za-z0-9_]+$", r"\1.CORNER", first))


def main(argv):
    if argv == ["corners"]:
        print(" ".join(corner["name"] for corner in corners()))
        return 0
    if len(argv) == 2 and argv[0] == "budget":
        every = corners()
        names = [corner["name"] for corner in every]
        points = points_at(Path(argv[1]) / "runs", every)
        rows, sums, error = budget_rows(points, names)
        width = max(len(word) for word, _ in rows)
        print(f"{'term':{width}s} " + " ".join(f"{name:>14s}" for name in names))
        for word, values in rows:
            print(f"{word:{width}s} " + " ".join(f"{value:+14.2f}" for value in values))
        print(f"{'sum: 100*ln(f0/12.4 MHz)':{width}s} " + " ".join(f"{value:+14.2f}" for value in sums))
        print(f"{'f0 against 12.4 MHz (%)':{width}s} " + " ".join(f"{value:+14.2f}" for value in error))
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
        "macro's ``ac`` bench, the ``hd3`` bench, tune's block bench and the tuned deck",
        "(TUNE = 1) also ran at the crossings of the specification's ranges that those corners",
        "leave out:",
        "",
    ]
    text += [f"- ``{corner['name']}``: {words(corner)}" for corner in own]
    text += [
        "",
        "Every figure below is from ``make crossings`` (``signoff sim crossings/crossings.toml",
        "BENCH --samples 0`` for each bench at every corner, and for ``hd3``, tune's bench and",
        "the tuned deck one corner at a time: the hd3 row is locked at tt, the other two are long",
        "transients), with the drawn blocks as Magic extracted them",
        f"({', '.join(drawn)}, wherever a bench instantiates them) and the other blocks as",
        f"schematics. The {len(every) - len(own)} locked corners are repeated for",
        f"comparison. This file is generated by ``shadowband/crossings.py`` from that run, made on",
        f"revision {revision}; each bench's commands are kept beside its runs.",
        "",
    ]
    for bench in SHOWN:
        text += table(outputs / "runs", bench, names)
    text += tune_section(outputs, every, own)
    text += ["Verdicts", "--------", "",
             "The rows of the specification that these benches print, as signoff judged them over",
             "all eleven corners, or one corner at a time, in its words. It labels these runs",
             "\"on the schematic\"; each run's netlist (``cells.spice`` in its folder) holds the drawn",
             "blocks as Magic extracted them.",
             ""]
    for bench in list(SHOWN) + ["tune"]:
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
