"""doc/tuned.rst from a `make tuned` run: TUNE = 1 beyond the rows.

Usage: python -m shadowband.tuned build/tuned doc/tuned.rst
Reads the run's revision and commands, the tuned deck's 30 mismatch samples at tt (f0 at
code 0 on ITUNE and, in the same run, on IREF: the loop's share), its runs at three clock
frequencies at every locked corner, the model bench's TUNE = 1 comparison at each corner and
the noise with the loop held at tt.
A missing run or figure fails; nothing is left out silently.
"""

import statistics
import sys
from pathlib import Path

from .spread import figures_in, read_figures

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold")
FCLK = (14.4e6, 16e6, 17.6e6)


def need(found, names, where):
    missing = [name for name in names if name not in found]
    if missing:
        raise KeyError(f"{where}: no {', '.join(missing)}")
    return [found[name] for name in names]


# the nominal centre at code 0 in TUNE = 1 and its budget (architecture, section 13)
F0_NOMINAL_MHZ = 12.4
FCLK_NOMINAL = 16e6
F0_BUDGET_PCT = 3.0
# the loop's share and the tuned sigma (architecture, section 13, "Revision 6")
SHARE_BUDGET_PCT = 1.5

MISMATCH_FIGURES = (("f0_c0_mhz", "f0 at code 0, VBN on ITUNE (MHz)"),
                    ("f0_c0_iref_mhz", "f0 at code 0, VBN on IREF, same draws (MHz)"),
                    ("f0_c0_over_iref", "their ratio: the loop's share"),
                    ("ratio_c3_c0", "ratio, code 3 to code 0, on ITUNE"))


def mismatch(folder):
    """Each figure's mean, sigma, sigma/mean, least and greatest over the 30 samples, and
    the correlation of f0 on ITUNE with f0 on IREF."""
    # signoff names a sample run tt_sample_N, or tt_NAME_VALUE_sample_N under --at
    samples = sorted(folder.glob("tt*_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if len(samples) != 30:
        raise FileNotFoundError(f"{folder}: {len(samples)} mismatch samples, expected 30")
    names = [name for name, _ in MISMATCH_FIGURES]
    values = [need(read_figures(sample), names, sample) for sample in samples]
    rows = []
    for index, (_, label) in enumerate(MISMATCH_FIGURES):
        column = [value[index] for value in values]
        mean, sigma = statistics.mean(column), statistics.stdev(column)
        rows.append((label, mean, sigma, 100 * sigma / mean, min(column), max(column)))
    tuned = [value[0] for value in values]
    untuned = [value[1] for value in values]
    return rows, statistics.correlation(tuned, untuned)


def fclk(folder):
    """f0 at each code at each locked corner and clock, and code 0's error against
    12.4 MHz * fclk/16 MHz."""
    # signoff names each run CORNER_fclk_VALUE under --at, with NAME_VALUE after it for
    # each further --at (CORNER_fclk_VALUE_full_0.0)
    runs = {}
    for path in folder.glob("*_fclk_*"):
        corner, _, rest = path.name.partition("_fclk_")
        try:
            runs[(corner, float(rest.split("_")[0]))] = path
        except ValueError:
            raise ValueError(f"{path}: no clock frequency in the run's name") from None
    rows = []
    for corner in CORNERS:
        for frequency in FCLK:
            found = [path for (name, value), path in runs.items()
                     if name == corner and abs(value - frequency) < 1e-6 * frequency]
            if len(found) != 1:
                raise FileNotFoundError(f"{folder}: no run at {corner}, fclk = {frequency:g}")
            run = found[0]
            f0 = need(read_figures(run), [f"f0_c{code}_mhz" for code in range(4)], run)
            target = F0_NOMINAL_MHZ * frequency / FCLK_NOMINAL
            rows.append((corner, frequency / 1e6, *f0, 100 * (f0[0] / target - 1)))
    return rows


def model(folder):
    rows = []
    for corner in CORNERS:
        run = folder / corner
        names = ["tune_g_target_us", "tune_gm_us", "tune_f0_err_pct", "tune_target_f0_err_pct",
                 "f0_err_pct"]
        names += [f"model_tune_f0_c{code}_mhz" for code in range(4)]
        names += [f"tune_f0_c{code}_mhz" for code in range(4)]
        # a command bench: its figures are in command.log
        log = run / "command.log"
        if not log.is_file():
            raise FileNotFoundError(f"{log}: no such file")
        rows.append((corner, *need(figures_in(log.read_text(errors="replace")), names, run)))
    return rows


def noise(folder):
    run = folder / "tt"
    return need(read_figures(run), ["vn_tune_uvrms", "vn_iref_uvrms", "vctl_drift_mv"], run)


def plot_fclk(rows, revision, command, path):
    """f0 per code against fclk at tt, from the fclk runs."""
    rows = [row[1:6] for row in rows if row[0] == "tt"]
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axes = plt.subplots(figsize=(6, 3.4), dpi=110)
    fclk = [row[0] for row in rows]
    for code in range(4):
        axes.plot(fclk, [row[1 + code] for row in rows], "o-", label=f"code {code}")
    axes.set_xlabel("fclk (MHz)")
    axes.set_ylabel("f0 (MHz)")
    axes.set_title("TUNE = 1 at tt: centre frequency against the clock (transistors)", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    fig.tight_layout(rect=(0, 0.06, 1, 1))
    fig.text(0.01, 0.012, f"make tuned at {revision}: {command}", fontsize=5, color="#555555")
    fig.savefig(path)
    plt.close(fig)


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(str(cell).ljust(width) for cell, width in zip(header, widths)), rule]
    lines += [" ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) for row in rows]
    return lines + [rule, ""]


def write(run, out):
    run = Path(run)
    revision = (run / "revision").read_text().strip()
    commands = {name: (run / f"{name}.cmd").read_text().strip() for name in ("mismatch", "fclk", "model", "noise")}
    lines = ["TUNE = 1 beyond the rows", "========================", "",
             f"Generated by ``python -m shadowband.tuned`` from ``make tuned`` at revision {revision},",
             "every block but tune and ctrl extracted (tune and ctrl are schematics).", ""]
    lines += ["The 30 fixed-seed mismatch samples at tt", "-----------------------------------------", "",
              f"``{commands['mismatch']}``", "",
              "Each sample locks the loop, holds it, reads f0 at code 0 with VBN on ITUNE, then moves the",
              "held selects to IREF and reads f0 at code 0 again in the same run, on the same draws. The",
              "ratio's spread is the loop's share: besides the loop's own devices it carries what TUNE = 0",
              "alone sees, the test set's reference mirror and VBN's diode (doc/loop_share.rst).", ""]
    rows, correlation = mismatch(run / "mismatch" / "spec" / "tuned_ac")
    lines += table(["figure", "mean", "sigma", "sigma/mean (%)", "least", "greatest"],
                   [(name, f"{a:.4g}", f"{b:.3g}", f"{c:.2f}", f"{d:.4g}", f"{e:.4g}") for name, a, b, c, d, e in rows])
    tuned_pct, untuned_pct, share_pct = rows[0][3], rows[1][3], rows[2][3]
    lines += [f"Tuned sigma {tuned_pct:.2f} % against untuned {untuned_pct:.2f} % on the same draws "
              f"({'no larger' if tuned_pct <= untuned_pct else 'larger'}); the loop's share {share_pct:.2f} % "
              f"against a budget of {SHARE_BUDGET_PCT:g} % ({'met' if share_pct <= SHARE_BUDGET_PCT else 'not met'}); "
              f"the two f0 correlate {correlation:.2f}.", "",
              "The tuning loop's mismatch contributions, one group of its devices at a time:",
              "doc/loop_share.rst (``make loop-share``, tune's block bench at tt).", ""]
    lines += ["f0 against the clock at every locked corner", "--------------------------------------------", "",
              f"``{commands['fclk']}``", "",
              f"Code 0's error is against {F0_NOMINAL_MHZ:g} MHz * fclk/16 MHz; the budget is +-{F0_BUDGET_PCT:g} %.", ""]
    swept = fclk(run / "fclk" / "spec" / "tuned_ac")
    lines += table(["corner", "fclk (MHz)", "f0 code 0", "code 1", "code 2", "code 3", "code 0 error (%)"],
                   [(row[0], *(f"{value:.4g}" for value in row[1:6]), f"{row[6]:+.2f}") for row in swept])
    picture = Path(out).with_name("tuned_fclk.png")
    plot_fclk(swept, revision, commands["fclk"], picture)
    lines += [f".. image:: {picture.name}", ""]
    lines += ["The model in TUNE = 1 against the transistors", "----------------------------------------------", "",
              f"``{commands['model']}``", "",
              "The model takes the gm that tune's bench reads at the locked tails (two integrator cells",
              "on ITUNE's line) for every integrator cell, gd and gin following by the same ratio; the",
              "transistors' f0 comes from the tuned deck (the loop locked in the whole macro, then held).",
              "Beside it, the model's worst error had it taken g = K*fclk*Cs (tune's target, Cs's strays",
              "included), which leaves out the loop's own terms above it. The untuned model error is the",
              "model bench's own row.", ""]
    rows = []
    for corner, target, gm, err, err_target, err0, *f0 in model(run / "model" / "spec" / "model"):
        rows.append((corner, f"{target:.1f}", f"{gm:.1f}", " / ".join(f"{v:.2f}" for v in f0[:4]),
                     " / ".join(f"{v:.2f}" for v in f0[4:]), f"{err:.2f}", f"{err_target:.2f}",
                     f"{err0:.2f}"))
    lines += table(["corner", "K*fclk*Cs (uS)", "locked gm (uS)", "model f0, codes 0 to 3 (MHz)",
                    "transistors f0 (MHz)", "worst error TUNE = 1 (%)", "at K*fclk*Cs (%)",
                    "worst error TUNE = 0 (%)"], rows)
    tuned, iref, drift = noise(run / "noise" / "spec" / "noise_tune")
    lines += ["Output noise with the loop held", "-------------------------------", "",
              f"``{commands['noise']}``", "",
              "Code 0, 1 to 50 MHz at VOUT, at tt: the loop locked (vctl's last two 1 us averages",
              f"{drift:.3g} mV apart), then held; beside it the same operating point with IREF on VBN.", ""]
    lines += table(["VBN from", "noise (uVrms)"], [("ITUNE, loop held", f"{tuned:.1f}"), ("IREF", f"{iref:.1f}")])
    Path(out).write_text("\n".join(lines))


def main(argv):
    if len(argv) != 2:
        print(__doc__.splitlines()[2], file=sys.stderr)
        return 2
    try:
        write(*argv)
    except (FileNotFoundError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
