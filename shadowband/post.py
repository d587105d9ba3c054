"""Figures from the data that a bench wrote in its run folder.

Run by signoff after each run of a deck (the bench's `post`), from the
project's root, with the run folder in $SIGNOFF_DIR. Prints "name = number"
lines and exits non-zero when a file is missing or holds no answer.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import measure, modelbench
from .measure import MeasureError

CODES = range(4)


def emit(name, value, digits=5):
    print(f"{name} = {value:.{digits}g}")


def ac(folder, args):
    results = {}
    for code in args.codes:
        freq, response = measure.read_ac(folder / f"{args.prefix}_c{code}.txt")
        results[code] = measure.bandpass(freq, response)
        emit(f"f0_c{code}_mhz", results[code]["f0"] / 1e6)
        emit(f"q_c{code}", results[code]["q"])
        emit(f"peak_c{code}_db", results[code]["peak_db"])
    for name, value in measure.code_figures(results).items():
        emit(name, value)


def psrr(folder, args):
    """Supply to VOUT gain at 1 MHz and at each code's centre, the centre and the signal's
    peak gain from the signal run at the same code in the same session."""
    for code in CODES:
        freq, signal = measure.read_ac(folder / f"sig_c{code}.txt")
        sfreq, supply = measure.read_ac(folder / f"sup_c{code}.txt")
        result = measure.bandpass(freq, signal)
        emit(f"f0_c{code}_mhz", result["f0"] / 1e6)
        emit(f"peak_c{code}_db", result["peak_db"])
        emit(f"psrr_1mhz_c{code}_db", measure.gain_db_at(sfreq, supply, 1e6))
        at_f0 = measure.gain_db_at(sfreq, supply, result["f0"])
        emit(f"psrr_f0_c{code}_db", at_f0)
        emit(f"psrr_f0_over_peak_c{code}_db", at_f0 - result["peak_db"])


def read_number(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    fields = path.read_text().split()
    if len(fields) != 1:
        raise MeasureError(f"{path}: expected one number")
    try:
        return float(fields[0])
    except ValueError:
        raise MeasureError(f"{path}: not a number") from None


def hd3(folder, args):
    freq = read_number(folder / "hd3_freq.txt")
    time, value = measure.read_wave(folder / "hd3_tone.txt")
    first, second, third = measure.harmonics(time, value, freq, args.cycles)
    emit("tone_mhz", freq / 1e6)
    emit("fund_mvpk", first * 1e3)
    emit("hd2_dbc", 20 * np.log10(max(second, 1e-30) / first))
    emit("hd3_dbc", 20 * np.log10(max(third, 1e-30) / first))


def distortion(folder, args):
    """HD2, HD3 and the fundamental's gain of the 50 mVpp tone at each code's centre, and
    the worst code of each."""
    found = {"hd2_dbc": {}, "hd3_dbc": {}}
    for code in CODES:
        freq = read_number(folder / f"tone_freq_c{code}.txt")
        time, value = measure.read_wave(folder / f"tone_c{code}.txt")
        result = measure.tone_figures(time, value, freq, args.amplitude, args.cycles)
        emit(f"tone_c{code}_mhz", freq / 1e6)
        emit(f"gain_c{code}_db", result["gain_db"])
        for name in found:
            emit(f"{name[:3]}_c{code}_dbc", result[name])
            found[name][code] = result[name]
    for name, values in found.items():
        value, code = measure.worst(values)
        emit(f"{name[:3]}_max_dbc", value)
        emit(f"{name[:3]}_max_code", code)


def distortion_amp(folder, args):
    """HD2, HD3 and the fundamental's gain of a tone at the code-0 centre against its
    amplitude, with the gain's drop from the small-signal gain at the tone."""
    freq = read_number(folder / "amp_freq.txt")
    sweep, response = measure.read_ac(folder / "amp_ac.txt")
    small = measure.gain_db_at(sweep, response, freq)
    emit("tone_mhz", freq / 1e6)
    emit("gain_ac_db", small)
    for mvpp in args.mvpp:
        time, value = measure.read_wave(folder / f"amp_{mvpp}mvpp.txt")
        result = measure.tone_figures(time, value, freq, mvpp / 2000, args.cycles)
        emit(f"gain_{mvpp}mvpp_db", result["gain_db"])
        emit(f"drop_{mvpp}mvpp_db", small - result["gain_db"])
        emit(f"hd2_{mvpp}mvpp_dbc", result["hd2_dbc"])
        emit(f"hd3_{mvpp}mvpp_dbc", result["hd3_dbc"])


# each logic pin's sweeps: the other pins' held states, each swept up and down
SWEEPS = {"pd": ["code3"], "code0": ["code1lo", "code1hi"], "code1": ["code0lo", "code0hi"]}
# columns of a sweep file: the pin, VDD, then the control logic's outputs
OUTPUTS = ["en0", "en1", "en2", "en3", "enb0", "enb1", "enb2", "enb3", "pdo", "pdbo"]


def thresholds(folder, args):
    """VIL and VIH of each logic pin: the least VIL and the greatest VIH over its sweeps,
    and the largest difference between a sweep up and the same sweep down. A threshold
    outside the sweeps' slow stretch (args.window, fractions of the supply) fails."""
    low, high = args.window
    for pin, holds in SWEEPS.items():
        vils, vihs, apart = [], [], 0.0
        for hold in holds:
            found = {}
            for direction in ("up", "down"):
                label = f"{hold}_{direction}"
                data = measure.read_sweep(folder / f"th_{pin}_{label}.txt", 2 + len(OUTPUTS))
                supply = float(np.mean(data[:, 1]))
                vil, vih, driven = measure.input_thresholds(data[:, 0], data[:, 2:], supply)
                if not low * supply <= vil <= vih <= high * supply:
                    raise MeasureError(f"{pin} {label}: VIL {vil:.4g} V or VIH {vih:.4g} V lies "
                                       f"outside the slow stretch, {low} to {high} of {supply:.4g} V")
                print(f"# {pin} {label}: drives {' '.join(OUTPUTS[c] for c in driven)}")
                emit(f"vil_{pin}_{label}_v", vil)
                emit(f"vih_{pin}_{label}_v", vih)
                found[direction] = (vil, vih)
                vils.append(vil)
                vihs.append(vih)
            apart = max(apart, *(abs(u - d) for u, d in zip(found["up"], found["down"])))
        emit(f"vil_{pin}_v", min(vils))
        emit(f"vih_{pin}_v", max(vihs))
        emit(f"updown_{pin}_mv", apart * 1e3)


def step(folder, args):
    worst = 0.0
    for code in CODES:
        time, value = measure.read_wave(folder / f"step_c{code}.txt")
        settle = measure.settle_time(time, value, args.t_step)
        emit(f"settle_c{code}_us", settle * 1e6)
        worst = max(worst, settle)
    emit("settle_us", worst * 1e6)


def noise(folder, args):
    # R2 by its nets in the netlist that ran: a drawn fbamp's extraction numbers its devices
    try:
        r2 = modelbench.r2_instance(modelbench.run_cells(folder))
    except modelbench.BenchError as error:
        raise MeasureError(str(error)) from None
    shares, total = measure.noise_shares(folder / "noise_all.txt", r2)
    labels = {"xcore": "core", "xdamp": "damp", "xsum": "summer", "xfb": "units",
              "r2": "r2", "xbias": "bias", "xctrl": "ctrl", "bench": "bench"}
    for block in sorted(shares):
        emit(f"noise_{labels.get(block, block)}_uvrms", shares[block] * 1e6)
    emit("noise_rss_uvrms", sum(value ** 2 for value in shares.values()) ** 0.5 * 1e6)
    emit("noise_total_uvrms", total * 1e6)


def window(time, value, start, stop):
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 10:
        raise MeasureError(f"too few points between {start} and {stop}")
    return time[keep], value[keep]


def mean_level(time, value):
    """Time average, so that finely stepped stretches weigh no more than others."""
    return float(np.sum(0.5 * (value[1:] + value[:-1]) * np.diff(time)) / (time[-1] - time[0]))


def event_windows(args):
    """(label, open, close) of the wake and of each hop: each opens args.hop_lead before
    its nominal time and closes args.hop_window after it, or where the next one opens."""
    events = [("wake", args.t_wake)] + [(f"hop{n}", t) for n, t in enumerate(args.t_hops)]
    windows = []
    for index, (label, nominal) in enumerate(events):
        stop = nominal + args.hop_window
        if index + 1 < len(events):
            stop = min(stop, events[index + 1][1] - args.hop_lead)
        windows.append((label, nominal - args.hop_lead, stop))
    return windows


def hop(folder, args):
    data = measure.read_columns(folder / "hop.txt", 6)
    time, vout, vbn, vbnu = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    wake = measure.wake_time(time, vout, args.t_wake, args.t_steps[0], 1e-3)
    emit("wake_us", wake * 1e6)

    rings = []
    for code, start in enumerate(args.t_steps):
        t, v = window(time, vout, start, start + args.ring_window)
        result = measure.ring(t, v, start)
        rings.append(result)
        emit(f"fn_c{code}_mhz", result["fn"] / 1e6)
        emit(f"q_ring_c{code}", result["q"])
    emit("ring_ratio", rings[3]["fn"] / rings[0]["fn"])

    # each hop's window opens args.hop_lead before its nominal time (a skewed hop's first
    # pin moves before it) and the level before it is the time average of the 0.2 us
    # before that
    for label, start, stop in event_windows(args)[1:]:
        t, v = window(time, vout, start, stop)
        level = mean_level(*window(time, vout, start - 0.2e-6, start))
        emit(f"{label}_glitch_mv", float(np.max(np.abs(v - level))) * 1e3)
        for name, node in (("vbn", vbn), ("vbnu", vbnu)):
            reference = mean_level(*window(time, node, start - 0.2e-6, start))
            low = float(np.min(window(time, node, start, stop)[1]))
            emit(f"{label}_{name}_dip_mv", (reference - low) * 1e3)

    overlaps(folder, args)


def tunewake(folder, args):
    """The wake in TUNE = 1: from PD's fall until VOUT stays within 1 mV of its level at the
    record's end, which follows the hand-over to ITUNE; fails unless the hand-over came."""
    data = measure.read_columns(folder / "tune_wake.txt", 4)
    time, vout, selt = data[:, 0], data[:, 1], data[:, 3]
    if selt[-1] < 0.5 * float(np.max(selt)) or float(np.max(selt)) < 0.5:
        raise MeasureError("ITUNE was never selected: no hand-over in the record")
    emit("wake_us", measure.wake_time(time, vout, args.t_wake, time[-1], 1e-3) * 1e6)


def tuned(folder, args):
    """TUNE = 1: the wake on IREF from the lock's transient, then the held loop's ac at each
    code (files ac_tune_cN.txt), step at each code and the hd3 tone, as their own benches."""
    # the deck leaves the wake out under wake = 0 and says so; any other record without it fails
    if "wake left out: wake = 0" not in (folder / "run.log").read_text(errors="replace"):
        data = measure.read_columns(folder / "tuned_wake.txt", 6)
        time, vout = data[:, 0], data[:, 1]
        emit("wake_us", measure.wake_time(time, vout, args.t_wake, time[-1], 1e-3) * 1e6)
    args.prefix = "ac_tune"
    args.codes = list(CODES)
    ac(folder, args)
    # f0 at code 0 with the selects moved to IREF in the same run (the same draws): the
    # loop's share of f0's spread is that of the ratio over the samples
    freq, response = measure.read_ac(folder / "ac_iref_c0.txt")
    untuned = measure.bandpass(freq, response)["f0"]
    tuned_f0 = measure.bandpass(*measure.read_ac(folder / "ac_tune_c0.txt"))["f0"]
    emit("f0_c0_iref_mhz", untuned / 1e6)
    emit("f0_c0_over_iref", tuned_f0 / untuned)
    # make tuned's mismatch samples run with full = 0: the deck stops after the ac runs and
    # says so; any other record without steps fails below
    if "steps and hd3 tone left out: full = 0" in (folder / "run.log").read_text(errors="replace"):
        return
    args.t_step = 100e-9
    step(folder, args)
    # the deck plays the hd3 tone at the typical corner alone (the row's corner) and says so
    if (folder / "hd3_freq.txt").is_file():
        args.cycles = 8
        hd3(folder, args)
    elif "hd3 tone: run at the typical corner alone" not in (folder / "run.log").read_text(errors="replace"):
        raise MeasureError("no hd3 tone, and the deck did not say why")


def uniform(time, value, start, stop, step):
    """The record resampled on a uniform grid from start to stop."""
    grid = np.arange(start, stop, step)
    if time[0] > start or time[-1] < stop - step:
        raise MeasureError(f"the record does not cover {start:.4g} to {stop:.4g} s")
    return grid, np.interp(grid, time, value)


def modes(folder, args):
    """Mode changes and a stopped clock in TUNE = 1: VBN averaged over one clock period
    against its settled level on ITUNE, the fall-back to IREF after the clock stops, the
    flag's clearing after it resumes, and the selects after each change of TUNE."""
    data = measure.read_columns(folder / "modes.txt", 10)
    time, vbn, seli, selt, mclk, vout = (data[:, i] for i in (0, 1, 3, 5, 7, 9))
    high = float(np.max(seli))
    period = 1.0 / args.fclk
    step = period / 125
    settled = mean_level(*window(time, vbn, args.t_locked - 1e-6, args.t_locked))
    if np.interp(args.t_locked, time, selt) < high / 2:
        raise MeasureError("ITUNE not selected at the settled time: the loop never handed over")
    grid, v = uniform(time, vbn, args.t_locked - 2e-6, time[-1], step)
    kernel = np.ones(125) / 125
    averaged = np.convolve(v, kernel, mode="valid")
    emit("vbn_itune_v", settled)
    emit("vbn_avg_min_v", float(np.min(averaged)))
    emit("vbn_avg_min_ratio", float(np.min(averaged)) / settled)
    # each change of TUNE: the select that should stand 0.9 us after it
    right = 0
    for t_change, want in zip(args.t_changes, ("seli", "selt", "seli", "selt")):
        trace = seli if want == "seli" else selt
        right += int(np.interp(t_change + 0.9e-6, time, trace) > high / 2)
    emit("mode_changes_right", right)
    after = time > args.t_stop
    for name, trace in (("mclk", mclk), ("fallback", seli)):
        up = np.nonzero(after & (trace > high / 2))[0]
        if len(up) == 0:
            raise MeasureError(f"no {name} after the clock stopped")
        emit(f"{name}_us", (time[up[0]] - args.t_stop) * 1e6)
    # after the clock resumes the flag clears, and IREF holds VBN until the lock counter's
    # 256 periods have passed again (past the record)
    clear = np.nonzero((time > args.t_resume) & (mclk < high / 2))[0]
    if len(clear) == 0:
        raise MeasureError("the missing-clock flag stayed up after the clock resumed")
    emit("mclk_clear_us", (time[clear[0]] - args.t_resume) * 1e6)
    level = mean_level(*window(time, vout, args.t_locked - 1e-6, args.t_locked))
    tail = time > args.t_locked
    emit("vout_excursion_mv", float(np.max(np.abs(vout[tail] - level))) * 1e3)


def clockvout(folder, args):
    """The clock's tones at VOUT (peak amplitude at fclk and 2*fclk) over the last whole
    periods before each code's end, in TUNE = 1 after the hand-over."""
    data = measure.read_columns(folder / "clockvout.txt", 4)
    time, vout, selt = data[:, 0], data[:, 1], data[:, 3]
    if np.interp(args.t_ends[0] - args.span, time, selt) < 0.5 * float(np.max(selt)):
        raise MeasureError("ITUNE not selected when code 0's window opens")
    worst = 0.0
    step = 1.0 / args.fclk / 64
    for code, end in enumerate(args.t_ends):
        grid, v = uniform(time, vout, end - args.span, end, step)
        for harmonic in (1, 2):
            tone = np.exp(-2j * np.pi * harmonic * args.fclk * grid)
            amplitude = 2 * abs(np.sum((v - np.mean(v)) * tone)) / len(v)
            emit(f"clk_c{code}_h{harmonic}_uv", amplitude * 1e6)
            worst = max(worst, amplitude)
    emit("clk_vout_uv", worst * 1e6)


def overlaps(folder, args):
    """Each switching enable pair's EN and ENB overlap, at the wake and at each hop.

    The overlap is the time during which EN and ENB of one pair both stand above half
    the supply, zero when break-before-make holds; the dead time, during which both
    stand below it, shows the margin; each in the window that event_windows gives. A
    crossing between samples further apart than args.edge_step is not resolved, and fails.
    """
    data = measure.read_columns(folder / "hop_en.txt", 18)
    time, vdd = data[:, 0], data[:, 1]
    en = [data[:, 3 + 2 * group] for group in range(4)]
    enb = [data[:, 11 + 2 * group] for group in range(4)]
    supply = float(np.mean(vdd))
    half = supply / 2
    worst = 0.0
    for label, start, stop in event_windows(args):
        keep = (time >= start) & (time <= stop)
        if np.count_nonzero(keep) < 10:
            raise MeasureError(f"too few points at the {label} from {start}")
        t = time[keep]
        switching = [g for g in range(4) if measure.switches(en[g][keep], half)
                     or measure.switches(enb[g][keep], half)]
        if not switching:
            raise MeasureError(f"no enable pair switches at the {label} from {start}")
        for group in switching:
            a, b = en[group][keep], enb[group][keep]
            step = max(measure.crossing_step(t, a, half), measure.crossing_step(t, b, half))
            if step > args.edge_step:
                raise MeasureError(f"pair {group} at the {label}: a crossing between samples "
                                   f"{step * 1e9:.3f} ns apart is not resolved")
            overlap = measure.overlap_time(t, a, b, half)
            dead = measure.overlap_time(t, supply - a, supply - b, half)
            emit(f"{label}_en{group}_overlap_ns", overlap * 1e9)
            emit(f"{label}_en{group}_dead_ns", dead * 1e9)
            worst = max(worst, overlap)
    emit("overlap_max_ns", worst * 1e9)


SCALES = {"_pa": 1e12, "_nv": 1e9}


def blocknoise(folder, args):
    """Each FIGURE=FILE pair: the block's own noise density from a .noise listing."""
    for pair in args.figures:
        name, _, filename = pair.partition("=")
        scale = [value for suffix, value in SCALES.items() if name.endswith(suffix)]
        if not filename or len(scale) != 1:
            raise MeasureError(f"figure {pair}: expected NAME_pa=FILE or NAME_nv=FILE")
        emit(name, measure.block_noise(folder / filename, args.block) * scale[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    sub = parser.add_subparsers(dest="bench", required=True)
    spectra = sub.add_parser("ac")
    spectra.add_argument("--prefix", default="ac", help="the deck's files PREFIX_cN.txt")
    spectra.add_argument("--codes", type=int, nargs="+", choices=CODES, default=list(CODES),
                         help="the codes the deck ran (a drawn block's narrowed deck)")
    sub.add_parser("noise")
    sub.add_parser("psrr")
    logic = sub.add_parser("thresholds")
    logic.add_argument("--window", type=float, nargs=2, default=[0.25, 0.75],
                       help="the slow stretch of each sweep, as fractions of the supply")
    amplitudes = sub.add_parser("distortion_amp")
    amplitudes.add_argument("--mvpp", type=int, nargs="+", required=True,
                            help="the input amplitudes (mVpp) that the deck ran")
    amplitudes.add_argument("--cycles", type=int, default=8)
    tones = sub.add_parser("distortion")
    tones.add_argument("--amplitude", type=float, default=0.025, help="input peak amplitude (V)")
    tones.add_argument("--cycles", type=int, default=8)
    tone = sub.add_parser("hd3")
    tone.add_argument("--cycles", type=int, default=8)
    settle = sub.add_parser("step")
    settle.add_argument("--t-step", type=float, required=True)
    hopping = sub.add_parser("hop")
    hopping.add_argument("--t-wake", type=float, required=True)
    hopping.add_argument("--t-steps", type=float, nargs=4, required=True)
    hopping.add_argument("--ring-window", type=float, default=1e-6)
    hopping.add_argument("--t-hops", type=float, nargs="+", required=True)
    hopping.add_argument("--hop-window", type=float, default=0.5e-6)
    hopping.add_argument("--hop-lead", type=float, default=0.1e-6)
    hopping.add_argument("--edge-step", type=float, default=0.05e-9)
    tunewaking = sub.add_parser("tunewake")
    tunewaking.add_argument("--t-wake", type=float, required=True)
    held = sub.add_parser("tuned")
    held.add_argument("--t-wake", type=float, required=True)
    changes = sub.add_parser("modes")
    changes.add_argument("--fclk", type=float, default=16e6)
    changes.add_argument("--t-locked", type=float, required=True)
    changes.add_argument("--t-changes", type=float, nargs=4, required=True)
    changes.add_argument("--t-stop", type=float, required=True)
    changes.add_argument("--t-resume", type=float, required=True)
    clocktones = sub.add_parser("clockvout")
    clocktones.add_argument("--fclk", type=float, default=16e6)
    clocktones.add_argument("--t-ends", type=float, nargs=4, required=True)
    clocktones.add_argument("--span", type=float, default=1.5e-6)
    ownnoise = sub.add_parser("blocknoise")
    ownnoise.add_argument("--block", required=True, help="instance of the block, such as xdut")
    ownnoise.add_argument("figures", nargs="+", help="FIGURE=FILE, FIGURE ending _pa or _nv")
    args = parser.parse_args(argv)
    if not args.dir:
        parser.error("no run folder: give --dir or set SIGNOFF_DIR")
    if hasattr(args, "t_steps"):
        args.t_steps = list(args.t_steps)
    folder = Path(args.dir)
    try:
        benches = {"ac": ac, "noise": noise, "hd3": hd3, "step": step, "hop": hop,
                   "blocknoise": blocknoise, "psrr": psrr, "distortion": distortion,
                   "thresholds": thresholds, "distortion_amp": distortion_amp,
                   "tunewake": tunewake, "tuned": tuned, "modes": modes, "clockvout": clockvout}
        benches[args.bench](folder, args)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
