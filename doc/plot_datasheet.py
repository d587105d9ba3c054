import csv
import re
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from shadowband import measure, model, modelbench  # noqa: E402

CORNERS = ["ss_hot", "ss_cold", "tt", "ff_hot", "ff_cold"]
COLOURS = ["#1f77b4", "#2ca02c", "#ff7f0e", "#d62728"]

# the blocks that the run simulated as Magic extracted them: main() sets it from the
# run's netlists (drawn_label)
DRAWN = {"label": None}
ANALOG = {"shadow_core", "summer", "ota_damp", "fbamp", "bias"}


def drawn_label(spec):
    """What the run's ac netlists hold extracted, the same at every corner."""
    found = set()
    for netlist in sorted((spec / "ac").glob("*/cells.spice")):
        found.add(frozenset(re.findall(r"^\* (\w+), extracted by Magic$",
                                       netlist.read_text(errors="replace"), re.M)))
    if len(found) != 1:
        raise ValueError(f"{spec / 'ac'}: the runs do not hold one set of extracted blocks")
    cells = found.pop()
    if not cells:
        raise ValueError(f"{spec / 'ac'}: no block extracted")
    if cells == ANALOG:
        return "analog blocks extracted"
    return "extracted " + ", ".join(sorted(cells))


# where each bench's figures come from
SOURCES = {
    "ac": "transistors, {drawn}",
    "step": "transistors, {drawn}",
    "hop": "transistors, {drawn}, control logic as transistors",
    "hd3": "transistors, {drawn}",
    "noise": "transistors, {drawn}",
    "power": "transistors, {drawn}",
    "model": "model against transistors ({drawn})",
    "logic": "RTL in Icarus",
    "flow": "routed netlist (OpenROAD, OpenSTA)",
    "startup": "transistors, bias and feedback amplifier with a test tail",
    "tuned": "transistors, {drawn}, TUNE = 1 locked then held (tune, ctrl schematics)",
    "power_pd_tune": "transistors, {drawn}, TUNE = 1 (tune, ctrl schematics)",
    "modes": "transistors, {drawn}, TUNE = 1 (tune, ctrl schematics)",
    "clockvout": "transistors, {drawn}, TUNE = 1 (tune, ctrl schematics)",
    "tune": "transistors, tune's block bench (schematic)",
    "tune_gm": "transistors, tune's block bench locked, 30 mismatch samples (schematic)",
}


def run_name(run):
    """The run's identity: report time and the revision it ran on."""
    report = run / "report.json"
    if not report.is_file():
        raise FileNotFoundError(f"{report}: no such file; run make signoff first")
    stamp = datetime.fromtimestamp(report.stat().st_mtime, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    recorded = run.parent.parent / "signoff.revision"
    if not recorded.is_file():
        raise FileNotFoundError(f"{recorded}: no such file; make signoff records the run's revision")
    revision = recorded.read_text().strip()
    return f"signoff run signoff/shadowband.toml, {stamp}, revision {revision}"


def figures_of(log):
    if not log.is_file():
        raise FileNotFoundError(f"{log}: no such file")
    return modelbench.read_figures(log.read_text(errors="replace"), str(log))


def finish(fig, text, path):
    """The run's stamp along the bottom edge, then the file."""
    fig.tight_layout(rect=(0, 0.06, 1, 1))
    fig.text(0.01, 0.012, text, fontsize=6, color="#555555")
    fig.savefig(path)
    plt.close(fig)


def plot_response(spec, doc, name):
    fig, axes = plt.subplots(figsize=(6, 3.6), dpi=110)
    for code in model.CODES:
        freq, response = measure.read_ac(spec / "ac" / "tt" / f"ac_c{code}.txt")
        found = measure.bandpass(freq, response)
        axes.semilogx(freq / 1e6, 20 * np.log10(np.abs(response)), color=COLOURS[code],
                      label=f"code {code}: f0 {found['f0'] / 1e6:.2f} MHz, Q {found['q']:.2f}")
    axes.set_xlim(1, 100)
    axes.set_ylim(-30, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("VOUT / VIN (dB)")
    axes.set_title(f"Response at the four codes, tt, 1.8 V, 27 C ({DRAWN['label']})", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="lower center")
    finish(fig, f"ac bench, {name}", doc / "datasheet_response.png")


def plot_f0(spec, doc, name):
    fig, axes = plt.subplots(figsize=(7.5, 3.8), dpi=110)
    x = np.arange(len(CORNERS))
    axes.axhspan(8, 20, color="#e8f5e9", zorder=0, label="code 0 window, 8 to 20 MHz")
    for code in model.CODES:
        transistors, predicted = [], []
        for corner in CORNERS:
            found = figures_of(spec / "model" / corner / "command.log")
            transistors.append(found[f"f0_c{code}_mhz"])
            predicted.append(found[f"model_f0_c{code}_mhz"])
        axes.plot(x, transistors, "o", color=COLOURS[code], label=f"code {code}, transistors")
        axes.plot(x, predicted, "_", markersize=16, mew=2, color=COLOURS[code],
                  label=f"code {code}, model")
    axes.set_xticks(x, CORNERS)
    axes.set_ylabel("f0 (MHz)")
    axes.set_title("Centre frequency per code at each corner: transistors and model", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=6, loc="center left", bbox_to_anchor=(1.01, 0.5))
    finish(fig, f"model bench: transistors ({DRAWN['label']}), model from block benches; {name}", doc / "datasheet_f0.png")


def plot_hop(spec, doc, name):
    data = measure.read_columns(spec / "hop" / "tt" / "hop.txt", 6)
    time, vout = data[:, 0] * 1e6, data[:, 1]
    fig, axes = plt.subplots(figsize=(6.5, 3.4), dpi=110)
    axes.plot(time, vout, color="#1f77b4", lw=0.8)
    # events of the hop bench (benches/hop.sp)
    for at, text in [(1.0, "PD falls"), (6.0, "code 1"), (7.5, "code 2"), (9.0, "code 3"),
                     (10.5, "code 1"), (11.0, "code 2")]:
        axes.axvline(at, color="#999999", lw=0.6, ls="--")
        axes.text(at, 1.02, text, transform=axes.get_xaxis_transform(), fontsize=6,
                  rotation=45, ha="left", va="bottom")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("VOUT (V)")
    axes.set_xlim(0, 12)
    settled = vout[time > 2]
    axes.set_ylim(settled.min() - 0.005, settled.max() + 0.005)
    axes.set_title(f"Wake, hops and 10 mV steps, tt ({DRAWN['label']})", fontsize=9, pad=28)
    axes.grid(True, alpha=0.3)
    finish(fig, f"hop bench, {name}\nVOUT starts at VSS and is off the axis until the wake", doc / "datasheet_hop.png")


def plot_lock(spec, doc, name):
    """TUNE = 1: the servo's control vctl from a wake at each corner (tune's block bench)."""
    fig, axes = plt.subplots(figsize=(6, 3.4), dpi=110)
    for index, corner in enumerate(CORNERS):
        data = measure.read_columns(spec / "tune" / corner / "tune_lock.txt", 4)
        axes.plot(data[:, 0] * 1e6, data[:, 1], lw=0.8, color=f"C{index}", label=corner)
    axes.set_xlabel("time from PD's fall (us); the clock stops at 10 us")
    axes.set_ylabel("tune's vctl (V)")
    axes.set_title("TUNE = 1, CLK 16 MHz: the loop's lock after a wake (tune's block bench, schematic)", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, loc="lower right")
    finish(fig, f"tune bench, {name}", doc / "datasheet_lock.png")


def plot_noise(spec, doc, name):
    freq, density = measure.read_columns(spec / "noise" / "tt" / "noise_spectrum.txt", 2).T
    design = modelbench.design_from_folder(spec / "model" / "tt")
    shares = model.noise_density(design, 0, freq)
    total = np.sqrt(sum(shares.values()))
    fig, axes = plt.subplots(figsize=(6, 3.6), dpi=110)
    axes.loglog(freq / 1e6, density * 1e9, color="black", lw=1.6, label="transistors, total")
    axes.loglog(freq / 1e6, total * 1e9, color="black", lw=1, ls="--", label="model, total")
    for (block, value), colour in zip(shares.items(), COLOURS + ["#9467bd"]):
        axes.loglog(freq / 1e6, np.sqrt(value) * 1e9, color=colour, lw=0.9, label=f"model, {block}")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("output noise (nV/rtHz)")
    axes.set_title(f"Output noise density at code 0, tt ({DRAWN['label']})", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=6, loc="lower center", ncol=2)
    finish(fig, f"noise bench and model bench at tt, {name}", doc / "datasheet_noise.png")


def source_of(row):
    source = SOURCES[row["figure"].split(".")[0]].format(drawn=DRAWN["label"])
    if row.get("samples"):
        source += f", {row['samples']} mismatch samples"
    return source


def logged(folder, *names):
    """Every "name = number" line of a run folder's logs."""
    found = {}
    for name in names:
        path = folder / name
        if not path.is_file():
            raise FileNotFoundError(f"{path}: no such file")
        found.update(modelbench.read_figures(path.read_text(errors="replace"), str(path)))
    return found


def typical_table(spec, doc, name):
    """The typical figures per code and per mode, each with its bench and source."""
    ac = logged(spec / "ac" / "tt", "post.log")
    mine = logged(spec / "model" / "tt", "command.log")
    lines = [
        ".. generated by doc/plot_datasheet.py from the run named below; do not edit",
        "",
        f"Run: {name}. tt, 1.8 V, 27 C. Transistors: the ac bench ({DRAWN['label']});",
        "model: the model bench at the same corner.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - code",
        "     - units on, G (fbamp bench), L = G*gx/g2",
        "     - f0, transistors (MHz)",
        "     - f0, model (MHz)",
        "     - Q, transistors",
        "     - Q, model",
        "     - peak gain, transistors (dB)",
        "     - peak gain, model (dB)",
    ]
    for code in model.CODES:
        lines += [f"   * - {code}",
                  f"     - {model.UNITS[code]}, {mine[f'gain_c{code}']:.3f}, {mine[f'loop_c{code}']:.3f}",
                  f"     - {ac[f'f0_c{code}_mhz']:.2f}",
                  f"     - {mine[f'model_f0_c{code}_mhz']:.2f}",
                  f"     - {ac[f'q_c{code}']:.2f}",
                  f"     - {mine[f'model_q_c{code}']:.2f}",
                  f"     - {ac[f'peak_c{code}_db']:.2f}",
                  f"     - {mine[f'model_peak_c{code}_db']:.2f}"]
    step = logged(spec / "step" / "tt", "post.log")
    hd3 = logged(spec / "hd3" / "tt", "post.log")
    noise = logged(spec / "noise" / "tt", "run.log", "post.log")
    power = logged(spec / "power" / "tt", "run.log")
    leak = logged(spec / "power" / "ff_hot", "run.log")
    hop = logged(spec / "hop" / "tt", "post.log")
    dips = [value for key, value in hop.items() if key.endswith("_vbn_dip_mv")]
    glitches = [value for key, value in hop.items() if key.endswith("_glitch_mv")]
    rows = [
        ("settling, slowest code, to 1 %", f"{step['settle_us']:.2f} us", "step bench, transistors"),
        ("HD3, 50 mVpp at f0 of code 0", f"{hd3['hd3_dbc']:.1f} dBc", "hd3 bench, transistors"),
        ("output noise, code 0, 1 to 50 MHz", f"{noise['vn_uvrms']:.1f} uVrms (model "
         f"{mine['model_noise_c0_uvrms']:.1f})", "noise bench, transistors; model bench"),
        ("supply current, code 3", f"{power['idd_c3_ma']:.3f} mA", "power bench, transistors"),
        ("power-down current, ff_hot", f"{leak['ipd_ua'] * 1e3:.1f} nA", "power bench, transistors"),
        ("wake from power-down, nodes at VSS", f"{hop['wake_us']:.2f} us", "hop bench, transistors"),
        ("ring natural-frequency ratio, code 3 to 0", f"{hop['ring_ratio']:.3f}", "hop bench, transistors"),
        ("largest VOUT glitch at a hop", f"{max(glitches):.1f} mV", "hop bench, transistors"),
        ("largest VBN dip at a hop", f"{max(dips):.2f} mV", "hop bench, transistors"),
        ("largest EN and ENB overlap at a hop", f"{hop['overlap_max_ns']:.3f} ns", "hop bench, transistor control"),
        ("model against transistors, worst f0 error over the codes",
         f"{mine['f0_err_pct']:.2f} %", "model bench"),
    ]
    lines += ["", ".. list-table::", "   :header-rows: 1", "", "   * - figure", "     - value",
              "     - source"]
    for label, value, source in rows:
        lines += [f"   * - {label}", f"     - {value}", f"     - {source}"]
    ideal = model.ideal()
    lines += ["", f"Error of the model's f0 against the ideal design (the plan's nominal: "
              f"g1 = g2 = {ideal.g1.gm * 1e6:.1f} uS, gx = {model.GX_COPIES} g2, gd = gin = "
              f"{ideal.gd.gm * 1e6:.0f} uS, C1 = {ideal.c1_mim * 1e12:.2f} pF MIM + 0.5 pF load, "
              f"C2 = {ideal.c2_mim * 1e12:.2f} pF, G0 = {ideal.gain[0]:.3f} so L0 = "
              f"{model.LOOP0}, no loss, delay or parasitic), split among its causes; the shares "
              "add up to the whole, in % of the ideal f0 (model bench, tt):", "",
              ".. list-table::", "   :header-rows: 1", "", "   * - code", "     - ideal f0 (MHz)",
              "     - whole"]
    lines += [f"     - {group}" for group in model.GROUPS]
    for code in model.CODES:
        lines += [f"   * - {code}", f"     - {mine[f'ideal_f0_c{code}_mhz']:.2f}",
                  f"     - {mine[f'err_c{code}_total_pct']:+.2f}"]
        lines += [f"     - {mine[f'err_c{code}_{group}_pct']:+.2f}" for group in model.GROUPS]
    (doc / "datasheet_typical.rst").write_text("\n".join(lines) + "\n")


def corner_table(spec, doc, name):
    """Per locked corner: the ratio with the stretch row's verdict, G0, L0, f0 and Q per code."""
    lines = [
        ".. generated by doc/plot_datasheet.py from the run named below; do not edit",
        "",
        f"Run: {name}. Transistors: the ac bench ({DRAWN['label']}); G0 from the fbamp bench",
        "and L0 = G0*gx/g2 from the model bench at the same corner.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - corner",
        "     - ratio, code 3 to 0",
        "     - stretch, at least 2.0",
        "     - G0",
        "     - L0",
    ]
    lines += [f"     - f0 code {code} (MHz)" for code in model.CODES]
    lines += ["     - Q, codes 0 to 3"]
    for corner in CORNERS:
        ac = logged(spec / "ac" / corner, "post.log")
        mine = logged(spec / "model" / corner, "command.log")
        ratio = ac["ratio_c3_c0"]
        lines += [f"   * - {corner}", f"     - {ratio:.3f}", f"     - {'met' if ratio >= 2.0 else 'missed'}",
                  f"     - {mine['gain_c0']:.3f}", f"     - {mine['loop_c0']:.3f}"]
        lines += [f"     - {ac[f'f0_c{code}_mhz']:.2f}" for code in model.CODES]
        lines += ["     - " + ", ".join(f"{ac[f'q_c{code}']:.2f}" for code in model.CODES)]
    (doc / "datasheet_corners.rst").write_text("\n".join(lines) + "\n")


def results_table(run, doc, name):
    """Every locked row's worst figure from the run's values, with its limit and source."""
    values = run / "spec" / "values.csv"
    if not values.is_file():
        raise FileNotFoundError(f"{values}: no such file")
    rows = []
    for config in ("shadowband.limits.toml", "shadowband.toml"):
        with open(ROOT / "signoff" / config, "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    found = {}
    with open(values) as handle:
        for record in csv.DictReader(handle):
            found.setdefault(record["row"], []).append((record["where"], float(record["value"])))
    lines = [
        ".. generated by doc/plot_datasheet.py from the run named below; do not edit",
        "",
        f"Run: {name}.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - row",
        "     - limit",
        "     - worst",
        "     - at",
        "     - source",
    ]
    for row in rows:
        records = found.get(row["name"])
        if not records:
            raise KeyError(f"{values}: no value for row {row['name']}")
        unit = row.get("unit", "")
        if "min" in row and "max" in row:
            limit = f"{row['min']} to {row['max']} {unit}"
            low, high = min(records, key=lambda item: item[1]), max(records, key=lambda item: item[1])
            lines += [f"   * - {row['name']}", f"     - {limit}",
                      f"     - {low[1]:.4g} to {high[1]:.4g} {unit}", f"     - {low[0]}; {high[0]}",
                      f"     - {source_of(row)}"]
            continue
        elif "min" in row:
            limit = f"at least {row['min']} {unit}"
            where, worst = min(records, key=lambda item: item[1])
        else:
            limit = f"at most {row['max']} {unit}"
            where, worst = max(records, key=lambda item: item[1])
        if row["figure"].split(".")[0] in ("logic", "flow"):
            where = "once, no analog corner"
        label = row["name"] + (" (stretch, gates nothing)" if row.get("stretch") else "")
        lines += [f"   * - {label}", f"     - {limit.strip()}", f"     - {worst:.4g} {unit}".rstrip(),
                  f"     - {where}", f"     - {source_of(row)}"]
    (doc / "datasheet_results.rst").write_text("\n".join(lines) + "\n")


def main(argv):
    """python doc/plot_datasheet.py [RUN] [DOC]

    RUN is a finished sign-off run (default build/signoff/shadowband); DOC is where the
    generated plots and tables go (default doc). Each names the run it comes from.
    """
    run = Path(argv[0]) if argv else ROOT / "build" / "signoff" / "shadowband"
    doc = Path(argv[1]) if len(argv) > 1 else ROOT / "doc"
    spec = run / "spec"
    try:
        name = run_name(run)
        DRAWN["label"] = drawn_label(spec)
        plot_response(spec, doc, name)
        plot_f0(spec, doc, name)
        plot_hop(spec, doc, name)
        plot_noise(spec, doc, name)
        plot_lock(spec, doc, name)
        results_table(run, doc, name)
        corner_table(spec, doc, name)
        typical_table(spec, doc, name)
    except (OSError, KeyError, ValueError, measure.MeasureError, modelbench.BenchError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"datasheet plots and results table written to {doc}, from {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
