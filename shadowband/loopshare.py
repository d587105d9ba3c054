"""The tuning loop's mismatch contributions (architecture, section 13, "Revision 6").

Usage:
  python -m shadowband.loopshare                the command bench loop_share
                                                (characterise/characterise.toml)
  python -m shadowband.loopshare table RUN OUT  OUT (doc/loop_share.rst) from the run that
                                                `make loop-share` leaves in RUN

The bench runs tune's block bench (benches/tune.sp, the loop in its handed-over state: the
replica's tails and ITUNE on the bench's copy of VBN's diode) once as it is, then once for
each group of GROUPS below with the threshold of the group's moved devices raised by one
sigma of the kit's mismatch, and prints each group's shift of the locked gm that the slaves
see (gm_us: the probe integrators on ITUNE's line) and of ITUNE, in percent, the shift of
the servo's input offset p - n in mV, and their root sum of squares.

f0 follows the slaves' gm one for one: f0 = g/(2*pi*sqrt(C1*C2))*sqrt(1 + L), where L =
G*gx/g2 is a count of like cells times a resistor ratio, so the root sum of squares of the
gm shifts is the loop's share of f0's sigma from these groups (f0_share_pct).

The threshold moves through the BSIM4 instance parameter delvto, set by `alter` at the top
of the bench's .control block, before its transient. delvto adds to the signed vth0, so
|VT| up is delvto = +s on an nfet and -s on a pfet. Before the groups, a one-device deck
checks, for every device model and size moved, that delvto moves the drain current as a
gate source of the same size in series with the gate does.
"""

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from . import tunelock
from .measure import figures_in
from .modelbench import ROOT, SPICEINIT, BenchError, _subcircuits, assemble

BENCH = "loop_share"
DECK = "benches/tune.sp"

# THE GROUPS, by instance path in tune's bench (xdut is the tune cell, xrep its replica
# integrator, top-level names are the bench's own). Each row: name, what it is, the devices
# whose |VT| is raised, the devices they are matched against. A group's sigma is that of the
# difference between the two sides (each side's devices weighted by W/L, as parallel
# devices share a current); a group with no counterpart here has its own sigma alone (its
# counterpart is another group, or a slave's device). A device named here that is not in
# the simulated netlist fails the bench: when tune gets several replica cells, this table
# follows.
GROUPS = [
    ("rep_tails", "the replica's tails",
     ["xdut.xrep.xmt1", "xdut.xrep.xmt2"], []),
    ("rep_pair", "the replica's pair, one half against the other",
     ["xdut.xrep.xm1a", "xdut.xrep.xm1b"], ["xdut.xrep.xm2a", "xdut.xrep.xm2b"]),
    ("rep_pmirror_d1", "the replica's pfet mirror on d1, its copy against its diode",
     ["xdut.xrep.xm6"], ["xdut.xrep.xm3"]),
    ("rep_pmirror_d2", "the replica's pfet mirror on d2, its copy against its diode",
     ["xdut.xrep.xm5"], ["xdut.xrep.xm4"]),
    ("rep_nmirror", "the replica's nfet output mirror, its copy against its diode",
     ["xdut.xrep.xm8"], ["xdut.xrep.xm7"]),
    ("vbnt_diode", "VBNT's diode",
     ["xdut.xvd"], []),
    ("vbn_diode", "VBN's diode (the bench's copy of bias's)",
     ["xvd"], []),
    ("itune_copy", "the ITUNE copy against VBNT's",
     ["xdut.xsi1", "xdut.xsi2", "xdut.xsi3", "xdut.xsi4"],
     ["xdut.xsv1", "xdut.xsv2", "xdut.xsv3", "xdut.xsv4"]),
    ("servo_pair", "the servo's pair",
     ["xdut.xsa"], ["xdut.xsb"]),
    ("servo_mirror", "the servo's mirror, its copy against its diode",
     ["xdut.xsd"], ["xdut.xsc"]),
]

# the probe integrators of tune's bench stand in for the slaves: their devices are the
# slaves' own mismatch, which TUNE = 0 carries as well, so no group may name them
SLAVES = ("xpa", "xpb")

# THE KIT'S THRESHOLD MISMATCH
# sky130A's ngspice models ($PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice) write each bin of
# sky130_fd_pr__nfet_01v8, __nfet_01v8_lvt and __pfet_01v8 (file MODEL__PROCESS.pm3.spice) as
#   vth0 = {V0 + MC_MM_SWITCH*AGAUSS(0,1.0,1)*(P/sqrt(l*w*mult))}
# l and w in um (the library's .option scale=1.0u), mult 1 inside the kit's subcircuit, and
# P a parameter of MODEL__mismatch.corner.spice: sigma(VT) of one device is P/sqrt(W*L).
# At tt most bins take MODEL__vth0_slope: 3.356e-3 V*um (nfet_01v8), 5.456e-3 (nfet_01v8_lvt),
# 5.856e-3 (pfet_01v8); some take vth0_slope1 or vth0_slope2 (the lvt nfet at L 4 to 8 um
# and W of 7 um or more, the servo's pair here: vth0_slope2, 7.456e-3; the pfet at L under
# 0.5 um: vth0_slope1, 7.356e-3). So P is read for each device from its own bin (lmin <= L <
# lmax and wmin <= W < wmax, as ngspice picks a bin), not from these figures. The kit's
# mismatch also moves toxe, voff and nfactor (the same files' toxe_slope, voff_slope,
# nfactor_slope): this table holds the threshold's term alone.
KIT_MODELS = {
    "sky130_fd_pr__nfet_01v8": +1,
    "sky130_fd_pr__nfet_01v8_lvt": +1,
    "sky130_fd_pr__pfet_01v8": -1,
}
KIT_FOLDER = "sky130A/libs.ref/sky130_fd_pr/spice"
VTH0 = re.compile(r"\bvth0\s*=\s*\{([^}]*)\}", re.IGNORECASE)
SLOPE = re.compile(r"\*\s*\(\s*(\w+)\s*/\s*sqrt\s*\(\s*l\s*\*\s*w\s*\*\s*mult\s*\)\s*\)", re.IGNORECASE)
BIN_EDGE = 1e-12     # m: a device on a bin's edge is in the bin above, as ngspice has it

# delvto against a gate source: the change of drain current within this fraction of the
# gate source's, at these gate drives (moderate inversion, drain at mid-rail)
DELVTO_MATCH = 0.02
DRIVE = {"sky130_fd_pr__nfet_01v8": 0.75, "sky130_fd_pr__nfet_01v8_lvt": 0.6,
         "sky130_fd_pr__pfet_01v8": 1.1}

# tune's bench's figures that each run must print; the final value's window at least this
# many of the loop's time constants after the lock (the bench's own statement)
FIGURES = ["gm_us", "itune_ua", "pn_mv", "lock_us", "final_after_tau"]
SETTLED_TAUS = 5.0


# THE KIT

@dataclass(frozen=True)
class Bin:
    lmin: float
    lmax: float
    wmin: float
    wmax: float
    slope: str


def model_bins(text, model):
    """The bins of one device model (its .model MODEL__model.N lines): size ranges in m and
    the mismatch parameter in each bin's vth0."""
    bins = []
    pattern = re.compile(rf"^\.model\s+{re.escape(model)}__model\.\d+\s+[np]mos\b(.*?)(?=^\.model\b|^\.ends\b|\Z)",
                         re.IGNORECASE | re.MULTILINE | re.DOTALL)
    for match in pattern.finditer(text):
        body = match.group(1)

        def value(name):
            found = re.search(rf"\b{name}\s*=\s*([-+0-9.eE]+)", body)
            if not found:
                raise BenchError(f"{model}: a bin without {name}")
            return float(found.group(1))

        vth0 = VTH0.search(body)
        slope = SLOPE.search(vth0.group(1)) if vth0 else None
        if not slope:
            raise BenchError(f"{model}: a bin whose vth0 has no mismatch term P/sqrt(l*w*mult)")
        bins.append(Bin(value("lmin"), value("lmax"), value("wmin"), value("wmax"), slope.group(1).lower()))
    if not bins:
        raise BenchError(f"{model}: no bins")
    return bins


def kit_params(text):
    """The .param NAME=VALUE lines of a mismatch file."""
    found = {}
    for match in re.finditer(r"^\s*\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE):
        found[match.group(1).lower()] = float(match.group(2))
    if not found:
        raise BenchError("no .param lines in the kit's mismatch file")
    return found


class Kit:
    """Each device model's bins and mismatch parameters, read from the kit's files once."""

    def __init__(self, folder, process):
        self.folder, self.process, self.models = Path(folder), process, {}

    def model(self, model):
        """(bins, parameters, [bins' file, parameters' file]) of one device model."""
        if model not in self.models:
            if model not in KIT_MODELS:
                raise BenchError(f"{model}: not a device this table moves ({', '.join(KIT_MODELS)})")
            files = [self.folder / f"{model}__{self.process}.pm3.spice", self.folder / f"{model}__mismatch.corner.spice"]
            for path in files:
                if not path.is_file():
                    raise BenchError(f"{path}: no such file")
            self.models[model] = (model_bins(files[0].read_text(errors="replace"), model),
                                  kit_params(files[1].read_text(errors="replace")), files)
        return self.models[model]

    def sigma(self, model, w, l):
        """sigma(VT) in V of one device of W and L in um, with the parameter and the files."""
        bins, params, files = self.model(model)
        wm, lm = w * 1e-6, l * 1e-6
        found = [one for one in bins
                 if one.lmin - BIN_EDGE <= lm < one.lmax - BIN_EDGE and one.wmin - BIN_EDGE <= wm < one.wmax - BIN_EDGE]
        if len(found) != 1:
            raise BenchError(f"{model} w {w:g} l {l:g}: {len(found)} bins of {files[0].name}, expected one")
        if found[0].slope not in params:
            raise BenchError(f"{found[0].slope}: not in {files[1].name}")
        return params[found[0].slope] / math.sqrt(w * l), found[0].slope, files


def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("$PDK_ROOT is not set")
    folder = Path(root) / KIT_FOLDER
    if not folder.is_dir():
        raise BenchError(f"{folder}: no such folder")
    return folder


# THE SIMULATED NETLIST

@dataclass(frozen=True)
class Device:
    path: str
    model: str
    w: float
    l: float

    def instance(self):
        """The BSIM4 instance inside the kit's subcircuit, as ngspice names it."""
        return f"m.{self.path}.m{self.model}"


def _joined(lines):
    out = []
    for line in lines:
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
        else:
            out.append(line)
    return out


def top_level(deck):
    """The deck's own element lines (outside .subckt and .control), as word lists."""
    found, depth, control = {}, 0, False
    for line in _joined(deck.splitlines()[1:]):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".control":
            control = True
        elif key == ".endc":
            control = False
        elif key == ".subckt":
            depth += 1
        elif key == ".ends":
            depth -= 1
        elif not control and depth == 0 and not key.startswith("."):
            found[key] = words
    return found


def cells_of(deck, netlist):
    """Every .subckt of the netlist and of the deck; the netlist's copy of a cell wins, as
    signoff and modelbench.assemble drop the deck's own."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise BenchError(f"{netlist}: no such file")
    listed = _subcircuits([(netlist, _joined(netlist.read_text(errors="replace").splitlines()))])
    own = _subcircuits([("deck", _joined(deck.splitlines()))])
    return own | listed


def _number(word):
    match = re.match(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$", word)
    if not match or match.group(2):
        raise BenchError(f"unreadable size {word} (a plain number in um expected)")
    return float(match.group(1))


def resolve(path, top, cells):
    """The kit device at an instance path (xdut.xrep.xmt1), or BenchError."""
    names = path.lower().split(".")
    scope, trail = top, ""
    for depth, name in enumerate(names):
        trail = f"{trail}.{name}" if trail else name
        words = scope.get(name)
        if words is None:
            raise BenchError(f"{path}: no instance {trail} in the simulated netlist")
        model = [word for word in words[1:] if "=" not in word][-1].lower()
        if depth < len(names) - 1:
            if model not in cells:
                raise BenchError(f"{path}: {trail} is a {model}, not a subcircuit of the netlist")
            scope = {item[0].lower(): item for item in cells[model][1]}
    if model not in KIT_MODELS:
        raise BenchError(f"{path}: a {model}, not one of the kit's devices {', '.join(KIT_MODELS)}")
    params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
    if "w" not in params or "l" not in params:
        raise BenchError(f"{path}: no w or l")
    for extra in ("m", "mult", "nf"):
        if extra in params and _number(params[extra]) != 1:
            raise BenchError(f"{path}: {extra}={params[extra]}; this table takes single devices")
    return Device(path.lower(), model, _number(params["w"]), _number(params["l"]))


def check_groups(groups=GROUPS):
    """Names unique, no device twice, none of the slaves' probes."""
    names = [group[0] for group in groups]
    if len(set(names)) != len(names):
        raise BenchError("two groups of one name")
    seen = set()
    for name, _, moved, against in groups:
        if not moved:
            raise BenchError(f"group {name}: no device moved")
        if not re.fullmatch(r"[a-z][a-z0-9_]*", name):
            raise BenchError(f"group {name}: a name of lower-case letters, digits and _ expected")
        for path in moved + against:
            if path.lower().split(".")[0] in SLAVES:
                raise BenchError(f"group {name}: {path} is a slave's probe ({', '.join(SLAVES)})")
            if path.lower() in seen:
                raise BenchError(f"group {name}: {path} named twice")
            seen.add(path.lower())


def side_sigma(devices, sigmas):
    """sigma of a side's threshold: its devices in parallel, weighted by W/L."""
    weights = [device.w / device.l for device in devices]
    total = sum(weights)
    return math.sqrt(sum((weight / total) ** 2 * sigma ** 2 for weight, sigma in zip(weights, sigmas)))


@dataclass
class Group:
    name: str
    label: str
    moved: list
    against: list
    sigma: float          # V
    slopes: list          # the kit's parameters used, one entry per distinct model and size


def plan(deck, netlist, kit, groups=GROUPS):
    """Each group with its devices found in the netlist and its sigma from the kit."""
    check_groups(groups)
    top, cells = top_level(deck), cells_of(deck, netlist)
    planned = []
    for name, label, moved_paths, against_paths in groups:
        sides, slopes = [], []
        for paths in (moved_paths, against_paths):
            devices = [resolve(path, top, cells) for path in paths]
            sigmas = []
            for device in devices:
                sigma, slope, _ = kit.sigma(device.model, device.w, device.l)
                sigmas.append(sigma)
                entry = (device.model, device.w, device.l, slope, sigma)
                if entry not in slopes:
                    slopes.append(entry)
            sides.append((devices, side_sigma(devices, sigmas) if devices else 0.0))
        (moved, s_moved), (against, s_against) = sides
        planned.append(Group(name, label, moved, against, math.hypot(s_moved, s_against), slopes))
    return planned


# DECKS

def alters(devices, shift):
    """alter lines raising each device's |VT| by shift (V)."""
    return [f"alter @{device.instance()}[delvto]={KIT_MODELS[device.model] * shift:.6g}" for device in devices]


def variant(deck, devices, shift, title):
    """The bench's deck with the devices' delvto set before its first analysis, and read
    back (delvto_set_N) at the end of its .control block."""
    lines = deck.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise BenchError(f"{DECK}: {len(starts)} .control and {len(ends)} .endc lines, expected one each")
    readback = []
    for index, device in enumerate(devices):
        readback += [f"let lsdv{index} = @{device.instance()}[delvto]",
                     f'echo "delvto_set_{index} = $&lsdv{index}"']
    head = [f"* {title}: |VT| raised by {1e3 * shift:.4g} mV (delvto)"] + alters(devices, shift)
    return "\n".join(lines[:starts[0] + 1] + head + lines[starts[0] + 1:ends[0]] + readback + lines[ends[0]:]) + "\n"


def check_deck(header, cases):
    """One-device deck: for each (model, w, l, shift), a reference device, one with a gate
    source of shift in series with its gate (|VGS| lower), one with delvto; prints
    delvto_ratio_N, the delvto device's change of drain current over the gate source's."""
    lines = ["delvto against a gate source", f".include {header}", "vdd vdd 0 {vdd}"]
    control = [".control"]
    for index, (model, w, l, shift) in enumerate(cases):
        sign, drive = KIT_MODELS[model], DRIVE[model]
        size = f"w={w:g} l={l:g} ad={0.29 * w:.4g} as={0.29 * w:.4g} pd={2 * w + 0.58:.4g} ps={2 * w + 0.58:.4g}"
        rail = "0" if sign > 0 else "vdd"
        gate = f"{drive:g}" if sign > 0 else f"{{vdd-{drive:g}}}"
        lines += [f"vg{index} g{index} 0 {gate}",
                  f"vs{index} gs{index} g{index} {-sign * shift:.6g}"]
        for kind, gate_node in (("ref", f"g{index}"), ("gs", f"gs{index}"), ("dv", f"g{index}")):
            lines += [f"vd{kind}{index} d{kind}{index} 0 {{vdd/2}}",
                      f"x{kind}{index} d{kind}{index} {gate_node} {rail} {rail} {model} {size}"]
        control.append(f"alter @m.xdv{index}.m{model}[delvto]={sign * shift:.6g}")
    control.append("op")
    for index in range(len(cases)):
        control += [f"let ratio{index} = (i(vddv{index}) - i(vdref{index})) / (i(vdgs{index}) - i(vdref{index}))",
                    f'echo "delvto_ratio_{index} = $&ratio{index}"']
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


def run_ngspice(folder, name, text):
    """Run one deck in its own folder under the run's; its figures, or BenchError."""
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(text)
    log = folder / "deck.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {done.returncode}; see {log}")
    for line in text.splitlines():
        if re.match(r"^\s*(error|fatal)\b", line, re.IGNORECASE) or re.search(r"\bfailed!", line):
            raise BenchError(f"{name}: {line.strip()}; see {log}")
        if "Transient op started" in line or "Timestep too small" in line:
            raise BenchError(f"{name}: {line.strip()}; see {log}")
    return figures_in(text), log


def tune_figures(figures, name, log, lock_max):
    missing = [figure for figure in FIGURES if figure not in figures or not math.isfinite(figures[figure])]
    if missing:
        raise BenchError(f"{name}: no {', '.join(missing)}; see {log}")
    if not 0 < figures["lock_us"] <= lock_max:
        raise BenchError(f"{name}: lock {figures['lock_us']:g} us, not within {lock_max:g} us (row lock_tune); see {log}")
    if figures["final_after_tau"] < SETTLED_TAUS:
        raise BenchError(f"{name}: the final window opens {figures['final_after_tau']:.3g} time constants "
                         f"after the lock, fewer than {SETTLED_TAUS:g}; see {log}")
    return figures


# THE BENCH

def emit(name, value, digits=5):
    print(f"{name} = {value:.{digits}g}", flush=True)


def describe(group):
    """One line per group for the table: no '=' in it, so signoff reads no figure there."""
    moved = " ".join(device.path for device in group.moved)
    against = " ".join(device.path for device in group.against) or "-"
    slopes = "; ".join(f"{model} w {w:g} l {l:g}: {slope} {1e3 * sigma:.3g} mV"
                       for model, w, l, slope, sigma in group.slopes)
    return f"group {group.name} | {group.label} | {moved} | {against} | {slopes}"


def main_bench():
    env = os.environ
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_PROCESS"):
        if not env.get(key):
            raise BenchError(f"${key} is not set: run this as signoff's command bench")
    folder = Path(env["SIGNOFF_DIR"]).resolve()
    header, netlist = Path(env["SIGNOFF_HEADER"]).resolve(), Path(env["SIGNOFF_NETLIST"]).resolve()
    deck = assemble(DECK, header, netlist)
    kit = Kit(kit_folder(), env["SIGNOFF_PROCESS"])
    groups = plan(deck, netlist, kit)
    lock_max = tunelock.lock_limit(ROOT / "signoff" / "shadowband.toml")
    for model in KIT_MODELS:
        _, _, files = kit.model(model)
        print(f"kit {model} | {files[0]} | {files[1]}")

    # delvto against a gate source, for every model, size and shift moved
    cases = []
    for group in groups:
        for device in group.moved:
            case = (device.model, device.w, device.l, group.sigma)
            if case not in cases:
                cases.append(case)
    found, log = run_ngspice(folder, "delvto_check", check_deck(header, cases))
    worst = 0.0
    for index, (model, w, l, shift) in enumerate(cases):
        ratio = found.get(f"delvto_ratio_{index}")
        if ratio is None or not math.isfinite(ratio):
            raise BenchError(f"delvto_check: no delvto_ratio_{index} ({model} w {w:g} l {l:g}); see {log}")
        worst = max(worst, abs(ratio - 1))
        if abs(ratio - 1) > DELVTO_MATCH:
            raise BenchError(f"delvto_check: {model} w {w:g} l {l:g}: delvto moves the current {ratio:.4f} "
                             f"times a gate source's, not within {DELVTO_MATCH:.0%}; see {log}")
    emit("delvto_check_worst_pct", 100 * worst)

    base, log = run_ngspice(folder, "base", deck)
    base = tune_figures(base, "base", log, lock_max)
    for name in ("gm_us", "itune_ua", "pn_mv", "g_target_us", "gm_err_pct", "lock_us"):
        if name in base:
            emit(name, base[name])
    gm_shifts, itune_shifts = [], []
    for group in groups:
        print(describe(group), flush=True)
        text = variant(deck, group.moved, group.sigma, f"group {group.name}")
        found, log = run_ngspice(folder, group.name, text)
        found = tune_figures(found, group.name, log, lock_max)
        for index, device in enumerate(group.moved):
            value = found.get(f"delvto_set_{index}")
            wanted = KIT_MODELS[device.model] * group.sigma
            if value is None or not math.isclose(value, wanted, rel_tol=1e-4):
                raise BenchError(f"{group.name}: {device.path}'s delvto reads {value}, not {wanted:.6g}; see {log}")
        gm = 100 * (found["gm_us"] / base["gm_us"] - 1)
        itune = 100 * (found["itune_ua"] / base["itune_ua"] - 1)
        emit(f"sigma_mv_{group.name}", 1e3 * group.sigma)
        emit(f"gm_pct_{group.name}", gm)
        emit(f"itune_pct_{group.name}", itune)
        emit(f"dpn_mv_{group.name}", found["pn_mv"] - base["pn_mv"])
        gm_shifts.append(gm)
        itune_shifts.append(itune)
    emit("gm_rss_pct", math.hypot(*gm_shifts))
    emit("itune_rss_pct", math.hypot(*itune_shifts))
    emit("f0_share_pct", math.hypot(*gm_shifts))


# THE TABLE

class Missing(Exception):
    pass


GROUP_LINE = re.compile(r"^group (\w+) \| ([^|]+) \| ([^|]+) \| ([^|]+) \| (.+)$")
PER_GROUP = ("sigma_mv", "gm_pct", "itune_pct", "dpn_mv")
BASE = ("gm_us", "itune_ua", "pn_mv", "g_target_us", "gm_err_pct", "lock_us",
        "delvto_check_worst_pct", "gm_rss_pct", "itune_rss_pct", "f0_share_pct")
BUDGET_PCT = 1.5     # architecture, section 13, "Revision 6": the loop's share of f0's sigma


def read_log(text):
    """The groups (in order) and figures of one run's output; any line that is neither a
    group, a kit line nor a figure, a figure without its group or a group without its
    figures fails."""
    groups, figures = [], {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = GROUP_LINE.match(line)
        if match:
            name = match.group(1)
            if any(name == group["name"] for group in groups):
                raise Missing(f"line {number}: group {name} twice")
            groups.append(dict(name=name, label=match.group(2).strip(), moved=match.group(3).split(),
                               against=[] if match.group(4).strip() == "-" else match.group(4).split(),
                               kit=kit_entry(match.group(5).strip())))
            continue
        if line.startswith("kit "):
            continue
        found = figures_in(line)
        if len(found) != 1:
            raise Missing(f"line {number}: not a figure, a group or a kit line: {line[:80]}")
        name, value = next(iter(found.items()))
        if name in figures:
            raise Missing(f"line {number}: {name} twice")
        if not math.isfinite(value):
            raise Missing(f"line {number}: {name} is not a number")
        figures[name] = value
    missing = [name for name in BASE if name not in figures]
    if missing:
        raise Missing(f"no {', '.join(missing)}")
    if not groups:
        raise Missing("no group")
    names = {group["name"] for group in groups}
    for group in groups:
        absent = [f"{kind}_{group['name']}" for kind in PER_GROUP if f"{kind}_{group['name']}" not in figures]
        if absent:
            raise Missing(f"group {group['name']}: no {', '.join(absent)}")
        for kind in PER_GROUP:
            group[kind] = figures[f"{kind}_{group['name']}"]
    for name in figures:
        kind = next((kind for kind in PER_GROUP if name.startswith(kind + "_")), None)
        if kind and name[len(kind) + 1:] not in names:
            raise Missing(f"{name}: no group {name[len(kind) + 1:]}")
    # the totals as printed against those of the groups as printed (to their rounding)
    for total, kind in (("gm_rss_pct", "gm_pct"), ("itune_rss_pct", "itune_pct"), ("f0_share_pct", "gm_pct")):
        summed = math.hypot(*(group[kind] for group in groups))
        if not math.isclose(summed, figures[total], rel_tol=1e-3, abs_tol=1e-4):
            raise Missing(f"{total} = {figures[total]:g}, but the groups' root sum of squares is {summed:g}")
    return groups, figures


def run_log(folder):
    """The command bench's output in a make loop-share run folder (at tt)."""
    path = Path(folder) / "run" / "spec" / BENCH / "tt" / "command.log"
    if not path.is_file():
        raise Missing(f"{path}: no such file")
    return path


def text_of(path, what):
    path = Path(path)
    if not path.is_file() or not path.read_text().strip():
        raise Missing(f"{path}: no {what}")
    return path.read_text().strip()


KIT_ENTRY = re.compile(r"^(\S+) w (\S+) l (\S+): (\S+) (\S+) mV$")


def kit_entry(text):
    """A group's kit column (model w W l L: PARAMETER SIGMA mV; ...) as readable lines."""
    lines = []
    for part in text.split(";"):
        match = KIT_ENTRY.match(part.strip())
        if not match:
            raise Missing(f"unreadable kit entry: {part.strip()[:80]}")
        model, w, l, slope, sigma = match.groups()
        try:
            w, l, sigma = float(w), float(l), float(sigma)
        except ValueError:
            raise Missing(f"unreadable kit entry: {part.strip()[:80]}") from None
        lines.append(f"{model} W {w:g} L {l:g} um, {slope}: {sigma:.3g} mV a device")
    return lines


def table(groups, figures):
    from .characterise import list_table
    rows = []
    for group in groups:
        devices = " ".join(group["moved"])
        if group["against"]:
            devices += " against " + " ".join(group["against"])
        rows.append([group["label"], devices, f"{group['sigma_mv']:.3g}", f"{group['gm_pct']:+.3f}",
                     f"{group['itune_pct']:+.3f}", f"{group['dpn_mv']:+.3f}"])
    rows.append(["root sum of squares", "", "", f"{figures['gm_rss_pct']:.3f}", f"{figures['itune_rss_pct']:.3f}", ""])
    header = ["group", "devices raised (matched against)", "sigma(VT) (mV)", "gm seen by the slaves (%)",
              "ITUNE (%)", "p - n (mV)"]
    return list_table("The loop's contributions, one sigma each, at tt", header, rows)


def drawn(folder):
    """The listed cells that the run simulated as their extraction (cells.spice's stamps)."""
    path = run_log(folder).with_name("cells.spice")
    if not path.is_file():
        raise Missing(f"{path}: no such file")
    return re.findall(r"^\* (\w+), extracted by Magic$", path.read_text(errors="replace"), re.M)


def write(folder, target):
    folder = Path(folder)
    revision = text_of(folder / "revision", "revision")
    command = text_of(folder / "command", "command")
    groups, figures = read_log(run_log(folder).read_text(errors="replace"))
    extracted = drawn(folder)
    netlist = (f"{', '.join(extracted)} as {'its' if len(extracted) == 1 else 'their'} extraction, "
               "the rest schematics" if extracted else "every cell a schematic")
    share = figures["f0_share_pct"]
    verdict = "within" if share <= BUDGET_PCT else "over"
    title = "The tuning loop's mismatch contributions"
    text = [title, "=" * len(title), "",
            "Generated by ``python -m shadowband.loopshare table`` (``make loop-share``) from the run",
            f"at revision {revision} of tune's block bench at tt ({netlist};",
            "tune is a schematic):", "",
            f"``{command}``", "",
            "Tune's bench runs in the handed-over state: the replica's tails and ITUNE sit on the",
            "bench's copy of VBN's diode, and two probe integrators on that line read the gm that the",
            "slaves see. It runs once as it is, then once for each group below with the threshold of",
            "the group's first devices raised by one sigma: BSIM4's delvto through ngspice's alter,",
            "checked in the same run against a gate source of the same size in series with the gate",
            f"(the change of drain current agrees within {figures['delvto_check_worst_pct']:.2g}%). A group's sigma is that of",
            "the difference between its two sides; a group with no counterpart here has its own",
            "sigma alone. One device's sigma(VT) is the kit's P/sqrt(W*L), P the mismatch parameter in",
            "the vth0 of the device's bin (sky130A's MODEL__PROCESS.pm3.spice, its value in",
            "MODEL__mismatch.corner.spice; each group's is listed at the end). The probe integrators'",
            "devices are the slaves' own, carried by TUNE = 0 as well: no group moves them. The bench",
            "prints six significant digits, so a shift under about 0.001% reads 0.", "",
            f"Unshifted: gm {figures['gm_us']:.4g} uS against K*fclk*Cs {figures['g_target_us']:.4g} uS "
            f"({figures['gm_err_pct']:+.2f}%), ITUNE {figures['itune_ua']:.4g} uA,",
            f"p - n {figures['pn_mv']:+.3g} mV, lock {figures['lock_us']:.3g} us.", ""]
    text += table(groups, figures)
    text += ["f0 follows the slaves' gm one for one (f0 = g/(2*pi*sqrt(C1*C2))*sqrt(1 + L), L a count",
             "of cells times a resistor ratio), so the root sum of squares of the gm column is the",
             f"loop's share of f0's sigma from these groups: {share:.2f}%, {verdict} the budget of {BUDGET_PCT:g}%",
             "(architecture, section 13, \"Revision 6\"). That budget is read over the 30 samples as",
             "tuned over untuned f0 on the same draws, which also carries the test set's reference",
             "mirror (about 1% of f0); this table does not.", "",
             "Not run here: the kit's mismatch of toxe, voff and nfactor (the same files' toxe_slope,",
             "voff_slope and nfactor_slope); the cascodes over VBNT's and VBN's diodes; the loop's",
             "source and its mirror's diode (inside the loop, as the ITUNE copy); the string's",
             "resistors and Cs; the mid-point follower. One group at a time at one sigma is a linear",
             "estimate, which holds while each group's effect is linear over one sigma.", "",
             "Each group's devices, the kit's parameter in their bin and one device's sigma(VT):", ""]
    for group in groups:
        text.append(f"- {group['label']}: " + "; ".join(group["kit"]))
    Path(target).write_text("\n".join(text) + "\n")


def main(argv):
    try:
        if not argv:
            main_bench()
            return 0
        if argv[0] == "table" and len(argv) == 3:
            write(argv[1], argv[2])
            return 0
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    except (BenchError, Missing, OSError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
