"""Finders that turn the benches' raw ngspice data into the filter's figures."""

import math
import re
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

DB3 = 10 * math.log10(2)


class MeasureError(ValueError):
    """Raised when data is missing, garbled or holds no answer."""


# READING

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def figures_in(text):
    """Every "name = number" line of a bench's output; a later line wins."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def _read_table(path, columns):
    """Rows of a wrdata file with exactly the given number of columns, all finite."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != columns:
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
    if len(rows) < 3:
        raise MeasureError(f"{path}: {len(rows)} rows, too few")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not finite")
    return data


def read_columns(path, columns):
    """Rows of a wrdata file with exactly the given number of columns."""
    data = _read_table(path, columns)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: the sweep does not rise")
    return data


def read_ac(path):
    """Frequency and complex response of one vector written by wrdata after .ac."""
    data = read_columns(path, 3)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def read_wave(path):
    """Time and value of one vector written by wrdata after .tran."""
    data = read_columns(path, 2)
    return data[:, 0], data[:, 1]


# BAND-PASS RESPONSE

def _crossing(x0, x1, y0, y1, level):
    return x0 + (level - y0) * (x1 - x0) / (y1 - y0)


def bandpass(freq, response):
    """Centre frequency, Q and peak gain (dB) of a band-pass response.

    The centre is the peak of |H|, refined by a parabola in log frequency;
    Q is the centre over the bandwidth between the -3 dB points, which for a
    second-order band-pass is exact.
    """
    freq = np.asarray(freq, dtype=float)
    gain = 20 * np.log10(np.maximum(np.abs(response), 1e-30))
    peak = int(np.argmax(gain))
    if peak == 0 or peak == len(gain) - 1:
        raise MeasureError("the peak lies at the sweep's edge")
    logf = np.log10(freq)
    x = logf[peak - 1:peak + 2]
    y = gain[peak - 1:peak + 2]
    a, b, c = np.polyfit(x, y, 2)
    if a < 0:
        top = -b / (2 * a)
        peak_db = c - b * b / (4 * a)
    else:
        top, peak_db = logf[peak], gain[peak]
    level = peak_db - DB3

    below = np.nonzero(gain[:peak] < level)[0]
    above = np.nonzero(gain[peak:] < level)[0]
    if len(below) == 0 or len(above) == 0:
        raise MeasureError("the sweep does not reach both -3 dB points")
    low = below[-1]
    high = peak + above[0]
    f_low = 10 ** _crossing(logf[low], logf[low + 1], gain[low], gain[low + 1], level)
    f_high = 10 ** _crossing(logf[high - 1], logf[high], gain[high - 1], gain[high], level)
    f0 = 10 ** top
    return {"f0": f0, "q": f0 / (f_high - f_low), "peak_db": peak_db}


def gain_db_at(freq, response, at):
    """|H| in dB at one frequency, linear in log frequency between the two sweep points
    around it; a frequency outside the sweep fails."""
    freq = np.asarray(freq, dtype=float)
    gain = 20 * np.log10(np.maximum(np.abs(np.asarray(response)), 1e-30))
    if len(freq) < 2 or np.any(np.diff(freq) <= 0):
        raise MeasureError("the sweep does not rise")
    if not freq[0] <= at <= freq[-1]:
        raise MeasureError(f"{at:.6g} Hz lies outside the sweep, {freq[0]:.6g} to {freq[-1]:.6g} Hz")
    return float(np.interp(math.log10(at), np.log10(freq), gain))


def code_figures(results):
    """Figures over the codes, from {code: bandpass result}.

    Codes 0 to 3 give every figure; a narrowed run gives what its codes hold: f0 at
    code 0 alone, and the ratio once codes 0 and 3 are both there. Any other set fails.
    """
    codes = sorted(results)
    if codes == [0]:
        return {"f0_c0_mhz": results[0]["f0"] / 1e6}
    if codes == [0, 3]:
        return {"ratio_c3_c0": results[3]["f0"] / results[0]["f0"],
                "f0_c0_mhz": results[0]["f0"] / 1e6}
    if codes != [0, 1, 2, 3]:
        raise MeasureError(f"codes {codes}, expected 0 to 3, 0 and 3, or 0 alone")
    f0 = [results[code]["f0"] for code in codes]
    q = [results[code]["q"] for code in codes]
    steps = [f0[k + 1] / f0[k] for k in range(3)]
    return {
        "ratio_c3_c0": f0[3] / f0[0],
        "f0_c0_mhz": f0[0] / 1e6,
        "f0_step_min": min(steps),
        "q_min": min(q),
        "q_max": max(q),
    }


# THIRD HARMONIC

def harmonics(time, value, freq, cycles):
    """Amplitudes of the fundamental and of the 2nd and 3rd harmonics.

    Takes the last whole `cycles` periods of the record, resamples them on a
    uniform grid with a cubic spline and reads the coherent DFT bins, so no
    window is needed.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    period = 1.0 / freq
    span = cycles * period
    if time[-1] - time[0] < span * 1.0001:
        raise MeasureError("the record is shorter than the cycles asked for")
    points = 64 * cycles
    grid = time[-1] - span + np.arange(points) * (span / points)
    spline = CubicSpline(time, value)
    spectrum = np.fft.rfft(spline(grid)) * 2 / points
    return [abs(spectrum[cycles * k]) for k in (1, 2, 3)]


def hd3_dbc(time, value, freq, cycles=8):
    first, _, third = harmonics(time, value, freq, cycles)
    if first <= 0:
        raise MeasureError("no fundamental in the record")
    return 20 * math.log10(max(third, 1e-30) / first)


def tone_figures(time, value, freq, amplitude, cycles=8):
    """The fundamental's amplitude and gain against the input's peak amplitude, and HD2
    and HD3 in dBc, from the last `cycles` periods of a tone's record."""
    if amplitude <= 0:
        raise MeasureError("the input amplitude must be positive")
    first, second, third = harmonics(time, value, freq, cycles)
    if first <= 0:
        raise MeasureError("no fundamental in the record")
    return {"fund_v": first,
            "gain_db": 20 * math.log10(first / amplitude),
            "hd2_dbc": 20 * math.log10(max(second, 1e-30) / first),
            "hd3_dbc": 20 * math.log10(max(third, 1e-30) / first)}


def worst(values):
    """The largest of {key: value} and its key; none fails."""
    if not values:
        raise MeasureError("no values to take the worst of")
    key = max(values, key=lambda name: values[name])
    return values[key], key


# LOGIC INPUT THRESHOLDS

def read_sweep(path, vectors):
    """The vectors of a DC sweep that wrdata wrote (a scale column before each), in the
    sweep's order, which may rise or fall but must not turn."""
    data = _read_table(path, 2 * vectors)
    step = np.diff(data[:, 0])
    if not (np.all(step > 0) or np.all(step < 0)):
        raise MeasureError(f"{path}: the sweep turns or stands")
    return data[:, 1::2]


def _first_exit(x, deviation, band):
    """The input at which the deviation first exceeds the band, walking from x[0]."""
    out = np.nonzero(deviation > band)[0]
    if len(out) == 0 or out[0] == 0:
        raise MeasureError("the outputs do not start within the band and leave it")
    i = out[0]
    return _crossing(x[i - 1], x[i], deviation[i - 1], deviation[i], band)


def input_thresholds(pin, outputs, supply, band=0.1):
    """VIL and VIH of a logic input from one DC sweep.

    pin: the input's level at each point; outputs: one column an output, a row a point;
    supply: VDD. The outputs that the input drives are those whose levels at the lowest
    and the highest input differ by more than half the supply. VIL is the highest input
    up to which every driven output stays within band x supply of its level at the lowest
    input, VIH the lowest input from which every one stays within it of its level at the
    highest; both interpolated between points. Returns (VIL, VIH, driven columns).
    """
    pin = np.asarray(pin, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if outputs.ndim != 2 or len(pin) != outputs.shape[0] or len(pin) < 3:
        raise MeasureError("the pin and the outputs do not match")
    if supply <= 0:
        raise MeasureError("the supply must be positive")
    order = np.argsort(pin, kind="stable")
    x, y = pin[order], outputs[order]
    if x[0] > 0.01 * supply or x[-1] < 0.99 * supply:
        raise MeasureError(f"the sweep covers {x[0]:.4g} to {x[-1]:.4g} V, not 0 V to the supply")
    low, high = y[0], y[-1]
    driven = np.nonzero(np.abs(high - low) > supply / 2)[0]
    if len(driven) == 0:
        raise MeasureError("the input drives none of the outputs")
    limit = band * supply
    vil = _first_exit(x, np.max(np.abs(y[:, driven] - low[driven]), axis=1), limit)
    from_top = np.max(np.abs(y[::-1][:, driven] - high[driven]), axis=1)
    vih = _first_exit(x[::-1], from_top, limit)
    return vil, vih, [int(column) for column in driven]


# STEP RESPONSE AND WAKE

def settle_time(time, value, t_step, tolerance=0.01):
    """Time after t_step until the response stays within tolerance x its peak.

    The band is centred on the record's final value and its half-width is the
    tolerance times the largest excursion from it after the step.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    after = time >= t_step
    if np.count_nonzero(after) < 10:
        raise MeasureError("the record holds too little after the step")
    t, v = time[after], value[after]
    tail = t >= t[-1] - 0.1 * (t[-1] - t[0])
    final = float(np.mean(v[tail]))
    excursion = np.abs(v - final)
    band = tolerance * float(np.max(excursion))
    if band <= 0:
        raise MeasureError("no response to the step")
    if np.any(excursion[tail] > band):
        raise MeasureError("the response has not settled by the end of the record")
    outside = np.nonzero(excursion > band)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    t_in = _crossing(t[last], t[last + 1], excursion[last], excursion[last + 1], band)
    return t_in - t_step


def _peak(segment):
    """Largest sample, refined by a parabola through it and its neighbours."""
    top = int(np.argmax(segment))
    if 0 < top < len(segment) - 1:
        left, middle, right = segment[top - 1:top + 2]
        curve = left - 2 * middle + right
        if curve < 0:
            return float(middle - (right - left) ** 2 / (8 * curve))
    return float(segment[top])


def wake_time(time, value, t_fall, t_first_step, settle_band):
    """From the power-down pin's fall until the output stays within the band
    of its level just before the first step."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    keep = (time >= t_fall) & (time <= t_first_step)
    if np.count_nonzero(keep) < 10:
        raise MeasureError("too few points between the fall and the first step")
    t, v = time[keep], value[keep]
    reference = t >= t_first_step - 0.2 * (t_first_step - t_fall)
    final = float(np.mean(v[reference]))
    excursion = np.abs(v - final)
    if np.any(excursion[reference] > settle_band):
        raise MeasureError("the output has not settled before the first step")
    outside = np.nonzero(excursion > settle_band)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    return _crossing(t[last], t[last + 1], excursion[last], excursion[last + 1],
                     settle_band) - t_fall


# BREAK-BEFORE-MAKE

def switches(value, level):
    """True when a waveform crosses the level (a switching enable)."""
    above = np.asarray(value, dtype=float) > level
    return bool(np.any(above[1:] != above[:-1]))


def crossing_step(time, value, level):
    """The widest interval between samples in which the waveform crosses the level
    (0 when it never crosses)."""
    time = np.asarray(time, dtype=float)
    above = np.asarray(value, dtype=float) > level
    where = np.nonzero(above[1:] != above[:-1])[0]
    if len(where) == 0:
        return 0.0
    return float(np.max(time[where + 1] - time[where]))


def overlap_time(time, first, second, level):
    """Time during which both waveforms stand above the level.

    Linear between samples: an interval where the lower of the two crosses the level
    counts up to the crossing.
    """
    time = np.asarray(time, dtype=float)
    low = np.minimum(np.asarray(first, dtype=float), np.asarray(second, dtype=float)) - level
    if len(time) < 2 or len(low) != len(time):
        raise MeasureError("too few points for an overlap")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("the time axis does not rise")
    dt = np.diff(time)
    a, b = low[:-1], low[1:]
    both = (a > 0) & (b > 0)
    total = float(np.sum(dt[both]))
    one = (a > 0) != (b > 0)
    high = np.where(a > 0, a, b)[one]
    below = np.where(a > 0, b, a)[one]
    total += float(np.sum(dt[one] * high / (high - below)))
    return total


def ring(time, value, t_start, final=None, floor=0.02):
    """Natural frequency and Q of a damped ring after t_start.

    The damped frequency comes from the spacing of zero crossings about the
    final value and the decay rate from the log decrement of successive
    extrema; the natural frequency is sqrt(wd^2 + alpha^2), not wd. Extrema
    under `floor` times the first are left out.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    keep = time >= t_start
    t, v = time[keep], value[keep]
    if len(t) < 20:
        raise MeasureError("the record holds too little after the start")
    if final is None:
        tail = t >= t[-1] - 0.1 * (t[-1] - t[0])
        final = float(np.mean(v[tail]))
    x = v - final
    sign = np.sign(x)
    index = np.nonzero(sign[:-1] * sign[1:] < 0)[0]
    crossings = np.array([_crossing(t[i], t[i + 1], x[i], x[i + 1], 0.0) for i in index])

    extrema = []
    for left, right in zip(crossings[:-1], crossings[1:]):
        inside = (t > left) & (t < right)
        if np.count_nonzero(inside) < 3:
            raise MeasureError("too few points in a half period of the ring")
        extrema.append(_peak(np.abs(x[inside])))
    if len(extrema) < 2:
        raise MeasureError("fewer than two half periods of ring")
    extrema = np.array(extrema)
    usable = int(np.argmax(extrema < floor * extrema[0])) if np.any(extrema < floor * extrema[0]) \
        else len(extrema)
    if usable < 2:
        raise MeasureError("the ring dies within one half period")
    extrema = extrema[:usable]
    half_periods = np.diff(crossings[:usable + 1])
    half = float(np.mean(half_periods))
    wd = math.pi / half
    slope = np.polyfit(np.arange(usable), np.log(extrema), 1)[0]
    alpha = -slope / half
    wn = math.hypot(wd, alpha)
    q = wn / (2 * alpha) if alpha > 0 else math.inf
    return {"fn": wn / (2 * math.pi), "fd": wd / (2 * math.pi), "q": q,
            "half_periods": usable}


# NOISE

def _noise_listing(path, total):
    """Entries of a `print all` .noise listing whose names start with onoise, and the
    device totals among them, checked to add up to the entry `total`.

    A device's total is an entry with entries of its own below it: onoise.m.X... with .id
    and .1overf, onoise_r.X.rbody and plain resistors with _thermal and _1overf.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    values = {}
    for line in path.read_text().splitlines():
        fields = line.split("=")
        if len(fields) != 2 or not fields[0].strip().startswith("onoise"):
            continue
        try:
            values[fields[0].strip()] = float(fields[1])
        except ValueError:
            raise MeasureError(f"{path}: unreadable line {line[:60]}") from None
    if total not in values:
        raise MeasureError(f"{path}: no {total}")
    names = sorted(set(values) - {"onoise_total", "onoise_spectrum"})
    devices = [name for name in names
               if any(other.startswith(name + ".") or other.startswith(name + "_") for other in names)]
    if not devices:
        raise MeasureError(f"{path}: no per-device totals")
    whole = values[total] ** 2
    summed = sum(values[name] ** 2 for name in devices)
    if abs(summed - whole) > 0.01 * whole:
        raise MeasureError(f"{path}: device totals {summed:.4g} do not add up to {whole:.4g}")
    return values, devices


def noise_shares(path, r2="xfb.xr2"):
    """Integrated output noise of each block (rms volts) from ngspice's noise2 plot.

    Reads a `print all` listing of a .noise run with one summary point: the
    per-device totals are grouped by the instance under the macro (xdut), and
    R2 of the feedback amplifier (its instance path under the macro, r2) is kept
    apart. Returns the shares and the total.
    """
    totals, devices = _noise_listing(path, "onoise_total")
    squares = {}
    for name in devices:
        parts = name.split(".")
        block = parts[parts.index("xdut") + 1] if "xdut" in parts else "bench"
        if f".xdut.{r2.lower()}." in name.lower():
            block = "r2"
        squares[block] = squares.get(block, 0.0) + totals[name] ** 2
    if squares.get("r2", 0.0) <= 0:
        raise MeasureError(f"{path}: R2 makes no thermal noise")
    return {block: value ** 0.5 for block, value in squares.items()}, totals["onoise_total"]


def block_noise(path, block):
    """Output noise density of one block's own devices, from a one-point .noise listing.

    Reads a `print all` of ngspice's noise spectrum at one frequency and sums the squares
    of the device totals whose instance path holds `block` (such as xdut). Returns the
    block's density (units of the output per root hertz).
    """
    values, devices = _noise_listing(path, "onoise_spectrum")
    own = [name for name in devices if f".{block}." in name]
    if not own:
        raise MeasureError(f"{path}: no device under {block}")
    return sum(values[name] ** 2 for name in own) ** 0.5
