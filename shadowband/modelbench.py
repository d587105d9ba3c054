import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import measure, model
from .measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
BLOCK_DECKS = ("ota_int", "ota_gd", "fbamp")
CELLS_LISTED = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
PARAM = re.compile(r"^\s*\.param\s+(\w+)\s*=", re.IGNORECASE)
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"

# The plan's budget for G at code 0 over the corners: G0 = L0/k = 1.1/3, within 10%
# (architecture, section 10).
GAIN0_BUDGET = (0.33, 0.40)


class BenchError(RuntimeError):
    pass


# DECKS

def _expand(path, depth=0):
    """The deck's lines with the project's own includes written in place."""
    if depth > 8:
        raise BenchError(f"{path}: includes nested too deep")
    lines = []
    for line in Path(path).read_text().splitlines():
        match = INCLUDE.match(line)
        if match and not Path(match.group(1)).is_absolute():
            lines += _expand(ROOT / match.group(1), depth + 1)
        else:
            lines.append(line)
    return lines


def _drop_cells(lines, names):
    """Drop the deck's own copies of cells that the netlist defines."""
    kept, skipping = [], False
    for line in lines:
        match = CELLS_LISTED.match(line)
        if match and match.group(1).lower() in names:
            skipping = True
        if not skipping:
            kept.append(line)
        if skipping and re.match(r"^\s*\.ends\b", line, re.IGNORECASE):
            skipping = False
    return kept


def set_params(lines, params, deck="deck"):
    """The deck's lines with its own `.param NAME = value` lines set to `params`' values.

    Each name must be set by exactly one such line of the deck (its includes written in
    place), so a renamed or doubled parameter fails rather than leaving the deck's value.
    """
    wanted = {name.lower(): value for name, value in params.items()}
    found = dict.fromkeys(wanted, 0)
    kept = []
    for line in lines:
        match = PARAM.match(line)
        name = match.group(1).lower() if match else None
        if name in wanted:
            found[name] += 1
            line = f".param {name} = {wanted[name]}"
        kept.append(line)
    wrong = [f"{name} ({count} lines)" for name, count in found.items() if count != 1]
    if wrong:
        raise BenchError(f"{deck}: no single .param line for {', '.join(wrong)}")
    return kept


def assemble(deck, header, netlist, params=None):
    """A deck of the project under the corner's header, with the netlist's cells and, for
    each of `params`, the deck's own .param line set to that value."""
    text = Path(netlist).read_text()
    names = {match.group(1).lower() for match in map(CELLS_LISTED.match, text.splitlines()) if match}
    lines = _expand(ROOT / deck)
    body = set_params(_drop_cells(lines[1:], names), params or {}, deck)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def run_deck(name, deck, env, params=None):
    """Run one deck in the run folder; its figures, or BenchError."""
    folder = Path(env["SIGNOFF_DIR"])
    path = folder / f"{name}.sp"
    path.write_text(assemble(deck, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], params))
    (folder / ".spiceinit").write_text(SPICEINIT)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out,
                              stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {done.returncode}; see {log}")
    for line in text.splitlines():
        if re.match(r"^\s*(error|fatal)\b", line, re.IGNORECASE):
            raise BenchError(f"{name}: {line.strip()}; see {log}")
    return read_figures(text, name)


def read_figures(text, name="bench"):
    found = measure.figures_in(text)
    if not found:
        raise BenchError(f"{name}: printed no figure")
    return found


def need(figures, names, bench):
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{bench}: no {', '.join(missing)}")
    bad = [name for name in names if not np.isfinite(figures[name])]
    if bad:
        raise BenchError(f"{bench}: {', '.join(bad)} not a number")
    return [figures[name] for name in names]


# THE SIMULATED NETLIST, BY NET NAME

MACRO = "shadowband"
NODE1, NODE2 = "vout", "v2"          # the macro's nets of node 1 and node 2
NODE_VF = "vf"
MIM = "sky130_fd_pr__cap_mim_m3_1"
RZ = "sky130_fd_pr__res_high_po_5p73"
INTEGRATOR = "ota_int"


def spice_lines(path):
    """A netlist's lines with continuations joined; .include lines are not followed."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    lines = []
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuits(paths):
    """Every .subckt of the netlists: name -> (ports, element lines as word lists)."""
    return _subcircuits((path, spice_lines(path)) for path in paths)


def run_cells(folder):
    """The subcircuits that one run of a deck simulated: the listed cells signoff wrote
    (cells.spice) and the rest of the deck it ran (run.sp), whose copies of cells that
    cells.spice defines ngspice never reads."""
    folder = Path(folder)
    listed = subcircuits([folder / "cells.spice"])
    deck = _drop_cells(spice_lines(folder / "run.sp"), set(listed))
    listed.update(_subcircuits([(folder / "run.sp", deck)]))
    return listed


def _subcircuits(sources):
    """A subcell written again under a second block (signoff writes each listed block
    with the subcells it uses, so ota_gd comes under ota_damp and under summer) is taken
    once if both copies are the same; copies that differ fail."""
    cells, current, name = {}, None, None
    for path, lines in sources:
        for line in lines:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            key = words[0].lower()
            if key == ".subckt":
                name = words[1].lower()
                current = ([word.lower() for word in words[2:] if "=" not in word], [])
            elif key == ".ends":
                if current is not None:
                    if name in cells and cells[name] != current:
                        raise BenchError(f"{path}: .subckt {name} defined twice, differently")
                    cells[name] = current
                current = None
            elif current is not None and not key.startswith("."):
                current[1].append(words)
    return cells


def flatten(cells, top=MACRO):
    """The kit devices, capacitors and cell instances under the macro.

    Each is (model, nodes, params, instance path); a net keeps the macro's own name, and
    a net inside a block is named by its instance path (xcore/nz).
    """
    if top not in cells:
        raise BenchError(f"no .subckt {top} in the simulated netlist")
    found = []

    def walk(name, nets, path, depth):
        if depth > 12:
            raise BenchError(f"{path}: subcircuits nested too deep")
        ports, body = cells[name]
        if len(ports) != len(nets):
            raise BenchError(f"{path or top}: {len(nets)} nets for the {len(ports)} ports of {name}")
        local = dict(zip(ports, nets))

        def net(node):
            node = node.lower()
            return local.get(node, f"{path}{node}")

        for words in body:
            kind, name_here = words[0][0].lower(), words[0].lower()
            if kind == "x":
                args = [word for word in words[1:] if "=" not in word]
                params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
                model_name, nodes = args[-1].lower(), [net(node) for node in args[:-1]]
                found.append((model_name, nodes, params, path + name_here))
                if model_name in cells:
                    walk(model_name, nodes, f"{path}{name_here}/", depth + 1)
            elif kind == "c" and len(words) >= 4:
                found.append(("c", [net(words[1]), net(words[2])], {"value": words[3]},
                              path + name_here))

    walk(top, cells[top][0], "", 0)
    return found


R2_MODEL = "sky130_fd_pr__res_high_po"


def r2_instance(cells):
    """R2's instance path under the macro (xfb.xr2 in the schematic): the one poly
    resistor between VF and VCMR, found by net name, so an extraction's numbered
    device is found as the schematic's is."""
    found = [path for model_name, nodes, _, path in flatten(cells)
             if model_name == R2_MODEL and sorted(nodes[:2]) == sorted((NODE_VF, "vcmr"))]
    if len(found) != 1:
        raise BenchError(f"{len(found)} {R2_MODEL} devices between {NODE_VF} and vcmr, "
                         "expected one (R2)")
    return found[0].replace("/", ".")


def core_parts(paths):
    """MIM units of C1 and C2, Rz's length, wiring on the three nodes, and gx's copies.

    Read by net name from the netlist that the rows simulate, flattened under the macro:
    C1's units have their top plate on node 1 (VOUT), Rz is the 5.73 um poly with an end
    on node 2 (v2), and C2's units sit on its other end. Wiring is every capacitor on
    those nets, whether extracted or an estimated load between blocks. gx's copies are
    the transistor gates on VF over the integrator cell's input halves, so a flat
    extraction counts them as the schematic does.
    """
    return parts_of(subcircuits(paths))


def parts_of(cells):
    """core_parts from the subcircuits already read (run_cells of a run folder)."""
    devices = flatten(cells)
    rz = [(nodes, params) for model_name, nodes, params, _ in devices
          if model_name == RZ and NODE2 in nodes]
    if len(rz) != 1:
        raise BenchError(f"{len(rz)} {RZ} devices on {NODE2}, expected one (Rz)")
    nodes, params = rz[0]
    plate = nodes[1] if nodes[0] == NODE2 else nodes[0]
    units = {NODE1: [], plate: []}
    wire = {NODE1: 0.0, NODE2: 0.0, plate: 0.0}
    gates = 0
    for model_name, nodes, device, _ in devices:
        if model_name == MIM and nodes[0] in units:
            units[nodes[0]].append((_spice_number(device["w"]), _spice_number(device["l"])))
        elif model_name == "c":
            for node in set(nodes) & set(wire):
                wire[node] += _spice_number(device["value"])
        elif "fet" in model_name and len(nodes) == 4 and nodes[1] == NODE_VF:
            gates += 1
    if not units[NODE1] or not units[plate]:
        raise BenchError(f"no MIM units on {NODE1} (C1) and on {plate} (C2)")
    halves = _input_halves(cells)
    if gates == 0 or gates % halves:
        raise BenchError(f"{gates} gates on {NODE_VF}: not a whole number of {INTEGRATOR} "
                         f"cells of {halves} input halves")
    return dict(c1_units=units[NODE1], c2_units=units[plate], rz_l=_spice_number(params["l"]),
                c1_wire=wire[NODE1], c2_wire=wire[NODE2], cz_wire=wire[plate],
                gx_copies=gates // halves)


def _input_halves(cells):
    """Devices gated by the integrator cell's non-inverting input (its A B B A halves)."""
    if INTEGRATOR not in cells:
        raise BenchError(f"no .subckt {INTEGRATOR} in the simulated netlist")
    ports, body = cells[INTEGRATOR]
    halves = 0
    for words in body:
        args = [word for word in words[1:] if "=" not in word]
        if words[0][0].lower() == "x" and "fet" in args[-1].lower() and len(args) == 5:
            halves += args[1].lower() == ports[0]
    if not halves:
        raise BenchError(f"{INTEGRATOR} has no device on its input {ports[0]}")
    return halves


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def _spice_number(word):
    match = re.match(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$", word)
    if not match:
        raise BenchError(f"unreadable value {word}")
    scale = SUFFIX.get(match.group(2)[:1].lower(), 1.0) if match.group(2) else 1.0
    if match.group(2).lower().startswith("meg"):
        scale = 1e6
    return float(match.group(1)) * scale


# THE MODEL'S INPUTS

def ota(figures, bench):
    """An Ota from a block bench's figures (ota_int.sp, ota_gd.sp)."""
    gm_us, gm_rout, ph20, cin_ff, cout_ff, noise = need(
        figures, ["gm_us", "gm_rout", "phase_20mhz_deg", "cin_ff", "cout_ff", "in_pa"], bench)
    gm = gm_us * 1e-6
    return model.Ota(gm=gm, go=gm / gm_rout, tau=ph20 / 360 / 20e6, cin=cin_ff * 1e-15,
                     cout=cout_ff * 1e-15, noise=(noise * 1e-12) ** 2)


def feedback(figures):
    """G per code, the VF pole, the units' delay and input load, the VF node's noise."""
    names = [f"g_c{code}" for code in model.CODES]
    names += ["vf_pole_mhz", "phase_20mhz_deg", "cin_v1_ff"]
    names += [f"vf_noise_c{code}_nv" for code in model.CODES]
    values = need(figures, names, "fbamp")
    gain = tuple(values[:4])
    pole_mhz, ph20, cin_ff = values[4:7]
    lag_pole = np.degrees(np.arctan(20 / pole_mhz))
    tau_u = max(0.0, (-ph20 - lag_pole) / 360 / 20e6)
    vf_noise = tuple((value * 1e-9) ** 2 for value in values[7:])
    return dict(gain=gain, vf_pole=pole_mhz * 1e6, tau_u=tau_u, c_units=cin_ff * 1e-15,
                vf_noise=vf_noise)


def design_from(blocks, caps, parts, temp):
    """The Design at one corner from its block figures, capacitors and netlist parts."""
    integrator = ota(blocks["ota_int"], "ota_int")
    damping = ota(blocks["ota_gd"], "ota_gd")
    area, edge, gate_ff, body, heads = need(
        caps, ["c_mim_area_ff_um2", "c_mim_edge_ff_um", "c_gate_ff", "rz_body_ohm_um", "rz_heads_ohm"],
        "model_caps")

    def mim(units):
        return sum(area * w * l + edge * 2 * (w + l) for w, l in units) * 1e-15

    return model.Design(
        g1=integrator, g2=integrator, gx=model.copies(integrator, parts["gx_copies"]),
        gd=damping, gin=damping,
        c1_mim=mim(parts["c1_units"]),
        c2_mim=mim(parts["c2_units"]),
        c_gate=gate_ff * 1e-15,
        c1_wire=parts["c1_wire"],
        c2_wire=parts["c2_wire"],
        cz_wire=parts["cz_wire"],
        rz=heads + body * parts["rz_l"], temp=temp,
        **feedback(blocks["fbamp"]),
    )


# TUNE = 1: the loop's lock, read before any figure is taken from it

# the tuned deck's own test: vctl's 1 us averages within 1 mV, vctl 0.15 V inside the rails
LOCK_DRIFT_MV = 1.0
RAIL_MARGIN_V = 0.15


def locked_gm(figures, supply):
    """The locked gm and K*fclk*Cs (S) from tune's bench, if its loop locked.

    gm_us is the gm of two integrator cells on ITUNE's line (the slaves' gm at the locked
    tails), averaged over the bench's final window of 32 clock periods; g_target_us is
    K*fclk*Cs with Cs's strays. Locked: ITUNE within 1 % of its final value through the
    whole window, that is the lock that the bench reads (lock_us, the last time ITUNE
    leaves that band) before the window opens (final_after_tau, the window's start less
    the lock in the loop's time constants, above 0); and the servo's control vctl inside
    the rails of `supply` (V): a servo at a rail has stopped. The lock row's own reading
    wants five time constants there (architecture, section 13, "Revision 6"); gm_us needs
    only the band, 1 % of ITUNE being at most 1 % of gm.
    """
    gm_us, target_us, lock_us, tau_us, after, vctl = need(
        figures, ["gm_us", "g_target_us", "lock_us", "tau_us", "final_after_tau", "vctl_v"], "tune")
    if not (lock_us > 0 and tau_us > 0 and after > 0):
        raise BenchError(f"tune: not locked: ITUNE last left 1 % of its final value at "
                         f"{lock_us:.3g} us, {after:.3g} time constants of {tau_us:.3g} us "
                         f"before the final window opens")
    if not RAIL_MARGIN_V < vctl < supply - RAIL_MARGIN_V:
        raise BenchError(f"tune: not locked: vctl at {vctl:.4g} V, within {RAIL_MARGIN_V} V "
                         f"of a rail ({supply:.4g} V)")
    if not gm_us > 0 or not target_us > 0:
        raise BenchError(f"tune: gm_us = {gm_us:.4g}, g_target_us = {target_us:.4g}")
    return gm_us * 1e-6, target_us * 1e-6


def tuned_lock(figures, supply):
    """The tuned deck's locked vctl (V), if its loop locked and was held there: vctl's
    drift between its last two 1 us averages under LOCK_DRIFT_MV, vctl inside the rails of
    `supply` (V). The deck itself writes no ac data from an unlocked loop; this reads the
    test it printed."""
    vctl, drift = need(figures, ["vctl_lock_v", "vctl_drift_mv"], "tuned")
    if not drift < LOCK_DRIFT_MV:
        raise BenchError(f"tuned: not locked: vctl drifted {drift:.3g} mV in 1 us "
                         f"(at most {LOCK_DRIFT_MV})")
    if not RAIL_MARGIN_V < vctl < supply - RAIL_MARGIN_V:
        raise BenchError(f"tuned: not locked: vctl at {vctl:.4g} V, within {RAIL_MARGIN_V} V "
                         f"of a rail ({supply:.4g} V)")
    return vctl


def transistors(folder, prefix="ac"):
    """The macro's f0 and Q at each code from the ac deck's data (prefix ac_tune: TUNE = 1)."""
    result = {}
    for code in model.CODES:
        freq, response = measure.read_ac(Path(folder) / f"{prefix}_c{code}.txt")
        result[code] = measure.bandpass(freq, response)
    return result


# PRINTING

def emit(name, value, digits=5):
    print(f"{name} = {value:.{digits}g}")


def report(design, measured):
    predicted = model.predict(design)
    worst = 0.0
    emit("g1_us", design.g1.gm * 1e6)
    emit("gd_us", design.gd.gm * 1e6)
    emit("c1_pf", design.c1() * 1e12)
    emit("c1_parasitic_ff", design.c1_parasitic() * 1e15)
    emit("c2_pf", design.c2() * 1e12)
    emit("cp2_ff", design.cp2() * 1e15)
    emit("rz_ohm", design.rz)
    emit("gx_copies", design.gx.gm / design.g2.gm)
    for code in model.CODES:
        emit(f"gain_c{code}", design.gain[code])
    for code in model.CODES:
        emit(f"loop_c{code}", design.gain[code] * design.gx.gm / design.g2.gm)
    for code in model.CODES:
        mine, theirs = predicted[code], measured[code]
        error = 100 * (mine["f0"] / theirs["f0"] - 1)
        worst = max(worst, abs(error))
        emit(f"model_f0_c{code}_mhz", mine["f0"] / 1e6)
        emit(f"f0_c{code}_mhz", theirs["f0"] / 1e6)
        emit(f"f0_err_c{code}_pct", error)
        emit(f"model_q_c{code}", mine["q"])
        emit(f"q_c{code}", theirs["q"])
        emit(f"model_peak_c{code}_db", mine["peak_db"])
        emit(f"peak_c{code}_db", theirs["peak_db"])
        total, shares = model.noise_rms(design, code)
        emit(f"model_noise_c{code}_uvrms", total * 1e6)
        if code == 0:
            for name, value in shares.items():
                emit(f"model_noise_c0_{name}_uvrms", value * 1e6)
        whole, parts = model.error_shares(design, code)
        emit(f"ideal_f0_c{code}_mhz", model.bandpass(model.ideal(), code)["f0"] / 1e6)
        emit(f"err_c{code}_total_pct", whole)
        for group, value in parts.items():
            emit(f"err_c{code}_{group}_pct", value)
    emit("f0_err_pct", worst)
    return worst


def report_tuned(design, g_locked, g_target, measured):
    """TUNE = 1: the model's f0 at the locked gm against the transistors' tuned f0.

    Beside it, the model's worst error had it taken g = K*fclk*Cs instead (what the
    loop's own terms above K*fclk*Cs are worth in f0). Returns the worst error (%)."""
    predicted = model.predict(model.tuned(design, g_locked))
    at_target = model.predict(model.tuned(design, g_target))
    worst = worst_target = 0.0
    emit("tune_gm_us", g_locked * 1e6)
    emit("tune_g_target_us", g_target * 1e6)
    emit("tune_gm_over_target_pct", 100 * (g_locked / g_target - 1))
    for code in model.CODES:
        mine, theirs = predicted[code], measured[code]
        error = 100 * (mine["f0"] / theirs["f0"] - 1)
        worst = max(worst, abs(error))
        worst_target = max(worst_target, abs(100 * (at_target[code]["f0"] / theirs["f0"] - 1)))
        emit(f"model_tune_f0_c{code}_mhz", mine["f0"] / 1e6)
        emit(f"tune_f0_c{code}_mhz", theirs["f0"] / 1e6)
        emit(f"tune_f0_err_c{code}_pct", error)
        emit(f"model_tune_q_c{code}", mine["q"])
        emit(f"tune_q_c{code}", theirs["q"])
    emit("tune_target_f0_err_pct", worst_target)
    emit("tune_f0_err_pct", worst)
    return worst


def design_from_folder(folder, netlist=None, temp=None):
    """The Design from a finished model run folder: its decks' logs and noise listings.

    The netlist's parts are read from the cells the rows simulate (cells.spice, or
    `netlist`) with the macro's ac deck as the model bench assembled it (ac.sp).
    """
    folder = Path(folder)
    blocks = {}
    for name in BLOCK_DECKS:
        log = folder / f"{name}.log"
        if not log.is_file():
            raise BenchError(f"{log}: no such file")
        blocks[name] = read_figures(log.read_text(errors="replace"), name)
    for name in ("ota_int", "ota_gd"):
        blocks[name]["in_pa"] = measure.block_noise(folder / f"{name}_noise.txt", "xdut") * 1e12
    for code in model.CODES:
        blocks["fbamp"][f"vf_noise_c{code}_nv"] = measure.block_noise(
            folder / f"fbamp_noise_c{code}.txt", "xfb") * 1e9
    caps_log = folder / "model_caps.log"
    if not caps_log.is_file():
        raise BenchError(f"{caps_log}: no such file")
    caps = read_figures(caps_log.read_text(errors="replace"), "model_caps")
    parts = core_parts([netlist or folder / "cells.spice", folder / "ac.sp"])
    if temp is None:
        temp = header_temp(folder / "header.spice")
    return design_from(blocks, caps, parts, temp)


def header_temp(path):
    """The corner's temperature from its header's .temp line."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".temp":
            return float(words[1])
    raise BenchError(f"{path}: no .temp line")


def main_bench(tune=False):
    """One corner: block decks, the caps deck, the model, the macro's ac deck, the report;
    with tune, then TUNE = 1: tune's block bench (the locked gm), the tuned deck with
    full = 0 (the loop locked in the whole macro, held, and .ac at the four codes) and the
    tuned report. No TUNE = 1 figure comes from a run whose loop did not lock.

    Run by signoff from the project's root with $SIGNOFF_HEADER, $SIGNOFF_NETLIST (the
    extracted core among the listed cells) and $SIGNOFF_DIR. Each deck runs in its own
    ngspice session in the run folder; C1, C2, Rz and the wiring are read by net name
    from the netlist that the ac deck simulates. Any failed run or missing figure raises.
    """
    env = dict(os.environ)
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD"):
        if not env.get(key):
            raise BenchError(f"${key} is not set: run this as signoff's command bench")
    for name in BLOCK_DECKS:
        run_deck(name, f"benches/{name}.sp", env)
    run_deck("model_caps", "benches/model_caps.sp", env)
    run_deck("ac", "benches/ac.sp", env)
    design = design_from_folder(env["SIGNOFF_DIR"], env["SIGNOFF_NETLIST"], float(env["SIGNOFF_TEMP"]))
    measured = transistors(env["SIGNOFF_DIR"])
    report(design, measured)
    if tune:
        # TUNE = 1: tune's bench gives the locked gm and K*fclk*Cs; the tuned deck the
        # transistors' f0 with the loop locked in the whole macro, then held. Its full = 0
        # leaves out the steps and the hd3 tone, wake = 0 the wake's record (58 CPU-s at tt). A shorter deck that holds tune's vctl at
        # tune's bench's locked level, with no lock of its own, was tried at tt and is not
        # used: the macro locks vctl 3 mV from tune's bench, and held at the bench's level
        # the macro's f0 read 0.8 % under the tuned deck's at every code (held at the
        # macro's own locked level, equal to it)
        supply = float(env["SIGNOFF_VDD"])
        g_locked, g_target = locked_gm(run_deck("tune", "benches/tune.sp", env), supply)
        tuned_lock(run_deck("tuned", "benches/tuned.sp", env, {"full": 0, "wake": 0}), supply)
        report_tuned(design, g_locked, g_target, transistors(env["SIGNOFF_DIR"], "ac_tune"))


def locked_corners(path=None):
    """The corner names of the specification's locked limits."""
    path = ROOT / "signoff" / "shadowband.limits.toml" if path is None else Path(path)
    with open(path, "rb") as handle:
        corners = [corner["name"] for corner in tomllib.load(handle).get("corner", [])]
    if not corners:
        raise BenchError(f"{path}: no corners")
    return corners


def check_budget(folders, corners=None):
    """The model's own budget test: its G at code 0 from each finished fbamp run."""
    corners = locked_corners() if corners is None else corners
    found = sorted(Path(folder).name for folder in folders)
    if found != sorted(corners):
        raise BenchError(f"fbamp runs at {found or 'no corner'}, expected {sorted(corners)}")
    failed = []
    low, high = GAIN0_BUDGET
    for folder in folders:
        folder = Path(folder)
        logs = [folder / name for name in ("run.log", "post.log")]
        missing = [str(log) for log in logs if not log.is_file()]
        if missing:
            raise BenchError(f"{', '.join(missing)}: no such file")
        text = "\n".join(log.read_text(errors="replace") for log in logs)
        gain0 = feedback(read_figures(text, str(folder)))["gain"][0]
        inside = low <= gain0 <= high
        print(f"{folder.name}: G at code 0 = {gain0:.4f} ({'inside' if inside else 'outside'} {low} to {high})")
        if not inside:
            failed.append(folder.name)
    if failed:
        print(f"model budget: G at code 0 outside the budget at {', '.join(failed)}")
        return 1
    print(f"model budget: G at code 0 inside {low} to {high} at {len(folders)} corners")
    return 0


def main(argv):
    """No argument: the command bench. `tune`: the command bench with TUNE = 1 as well.
    `check RUN...`: the budget test on fbamp runs."""
    try:
        if argv and argv[0] == "check":
            return check_budget(argv[1:])
        if argv and argv[0] not in ("tune",):
            raise BenchError(f"unknown argument {argv[0]}")
        main_bench(tune=bool(argv))
    except (BenchError, MeasureError, OSError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
