import math
from pathlib import Path

import numpy as np
import pytest

from shadowband import measure
from shadowband.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def biquad(freq, f0, q, gain=1.0):
    s = 2j * np.pi * freq
    w0 = 2 * np.pi * f0
    return gain * (w0 / q) * s / (s * s + (w0 / q) * s + w0 * w0)


def sweep(start=1e6, stop=100e6, points_per_decade=200):
    decades = math.log10(stop / start)
    return np.logspace(math.log10(start), math.log10(stop), int(decades * points_per_decade) + 1)


def damped(time, fn, q, amplitude=1.0, offset=0.0):
    wn = 2 * np.pi * fn
    alpha = wn / (2 * q)
    wd = math.sqrt(wn * wn - alpha * alpha)
    return offset + amplitude * np.exp(-alpha * time) * np.sin(wd * time)


# CENTRE FREQUENCY AND Q

@pytest.mark.parametrize("f0, q", [(12.3e6, 1.6), (19.9e6, 3.8), (8.0e6, 7.5)])
def test_bandpass_ideal_biquad(f0, q):
    freq = sweep()
    result = measure.bandpass(freq, biquad(freq, f0, q))
    assert result["f0"] == pytest.approx(f0, rel=2e-3)
    assert result["q"] == pytest.approx(q, rel=5e-3)
    assert result["peak_db"] == pytest.approx(0.0, abs=0.01)


def test_bandpass_tells_a_doubled_centre_and_q():
    freq = sweep()
    base = measure.bandpass(freq, biquad(freq, 10e6, 2.0))
    doubled = measure.bandpass(freq, biquad(freq, 20e6, 4.0))
    assert doubled["f0"] / base["f0"] == pytest.approx(2.0, rel=3e-3)
    assert doubled["q"] / base["q"] == pytest.approx(2.0, rel=1e-2)


@pytest.mark.parametrize("first, second", [((6e6, 1.0), (18e6, 0.5)), ((6e6, 0.5), (18e6, 1.0))])
def test_bandpass_takes_the_larger_of_two_peaks(first, second):
    freq = sweep()
    response = biquad(freq, first[0], 8.0, first[1]) + biquad(freq, second[0], 8.0, second[1])
    expected = first[0] if first[1] > second[1] else second[0]
    assert measure.bandpass(freq, response)["f0"] == pytest.approx(expected, rel=5e-3)


def test_bandpass_refuses_a_peak_at_the_edge():
    freq = sweep(1e6, 5e6)
    with pytest.raises(MeasureError):
        measure.bandpass(freq, biquad(freq, 20e6, 2.0))


def test_bandpass_refuses_a_missing_band_edge():
    freq = sweep(10e6, 14e6)
    with pytest.raises(MeasureError):
        measure.bandpass(freq, biquad(freq, 12e6, 1.0))


def test_code_figures():
    results = {k: {"f0": f0, "q": q} for k, (f0, q) in
               enumerate([(12.3e6, 1.6), (13.7e6, 1.9), (16.0e6, 2.6), (19.9e6, 3.8)])}
    figures = measure.code_figures(results)
    assert figures["ratio_c3_c0"] == pytest.approx(19.9 / 12.3)
    assert figures["f0_c0_mhz"] == pytest.approx(12.3)
    assert figures["f0_step_min"] == pytest.approx(13.7 / 12.3)
    assert figures["q_min"] == pytest.approx(1.6)
    assert figures["q_max"] == pytest.approx(3.8)


def test_code_figures_worst_in_both_orders():
    rising = {0: (10e6, 5.0), 1: (10.5e6, 4.0), 2: (13e6, 3.0), 3: (17e6, 1.2)}
    falling = {0: (10e6, 1.2), 1: (13e6, 3.0), 2: (17e6, 4.0), 3: (17.5e6, 5.0)}
    for table, step in ((rising, 1.05), (falling, 17.5 / 17)):
        results = {k: {"f0": f0, "q": q} for k, (f0, q) in table.items()}
        figures = measure.code_figures(results)
        assert figures["f0_step_min"] == pytest.approx(step)
        assert figures["q_min"] == pytest.approx(1.2)
        assert figures["q_max"] == pytest.approx(5.0)


def test_code_figures_needs_every_code():
    with pytest.raises(MeasureError):
        measure.code_figures({0: {"f0": 1, "q": 1}, 1: {"f0": 2, "q": 1}, 3: {"f0": 3, "q": 1}})


def test_code_figures_of_a_narrowed_run():
    alone = measure.code_figures({0: {"f0": 12.3e6, "q": 2.0}})
    assert alone == {"f0_c0_mhz": pytest.approx(12.3)}
    for low, high in ((12.3e6, 25.6e6), (25.6e6, 12.3e6)):
        pair = measure.code_figures({0: {"f0": low, "q": 2.0}, 3: {"f0": high, "q": 4.0}})
        assert pair["ratio_c3_c0"] == pytest.approx(high / low)
        assert pair["f0_c0_mhz"] == pytest.approx(low / 1e6)
        assert "q_max" not in pair and "f0_step_min" not in pair


def test_code_figures_refuses_a_ratio_without_code_0():
    for codes in ([3], [1, 3], [0, 1]):
        with pytest.raises(MeasureError):
            measure.code_figures({code: {"f0": 12e6 + code, "q": 2.0} for code in codes})


def test_code_figures_sees_a_falling_step():
    results = {k: {"f0": f0, "q": 2.0} for k, f0 in enumerate([12e6, 14e6, 13e6, 18e6])}
    assert measure.code_figures(results)["f0_step_min"] < 1.0


# FILES

def test_read_ac_round_trip(tmp_path):
    freq = sweep()
    response = biquad(freq, 12.3e6, 2.0)
    path = tmp_path / "ac_c0.txt"
    np.savetxt(path, np.column_stack([freq, response.real, response.imag]))
    back_freq, back = measure.read_ac(path)
    assert np.allclose(back_freq, freq)
    assert measure.bandpass(back_freq, back)["f0"] == pytest.approx(12.3e6, rel=2e-3)


@pytest.mark.parametrize("name", ["garbled_ac.txt", "short_columns_ac.txt", "unsorted_ac.txt",
                                  "empty.txt", "missing.txt"])
def test_read_ac_fails_on_bad_files(name):
    with pytest.raises(MeasureError):
        measure.read_ac(CASES / name)


def test_read_wave_fails_on_an_ac_file():
    with pytest.raises(MeasureError):
        measure.read_wave(CASES / "garbled_ac.txt")


# THIRD HARMONIC

def tone(freq, amplitude, hd2_db, hd3_db, periods=24, seed=1):
    rng = np.random.default_rng(seed)
    span = periods / freq
    time = np.sort(np.concatenate([[0.0, span], rng.uniform(0, span, periods * 150)]))
    w = 2 * np.pi * freq
    value = (0.9 + amplitude * np.sin(w * time)
             + amplitude * 10 ** (hd2_db / 20) * np.sin(2 * w * time + 0.3)
             + amplitude * 10 ** (hd3_db / 20) * np.sin(3 * w * time + 1.1))
    return time, value


@pytest.mark.parametrize("hd2_db, hd3_db", [(-30.0, -46.0), (-52.0, -40.0)])
def test_hd3_known_harmonic_in_both_orders(hd2_db, hd3_db):
    time, value = tone(12.3e6, 0.025, hd2_db, hd3_db)
    assert measure.hd3_dbc(time, value, 12.3e6) == pytest.approx(hd3_db, abs=0.2)


def test_hd3_tells_a_doubled_harmonic():
    time, value = tone(12.3e6, 0.025, -60.0, -46.0)
    twice, value_twice = tone(12.3e6, 0.025, -60.0, -46.0 + 20 * math.log10(2))
    difference = measure.hd3_dbc(twice, value_twice, 12.3e6) - measure.hd3_dbc(time, value, 12.3e6)
    assert difference == pytest.approx(6.02, abs=0.2)


def test_hd3_needs_a_long_enough_record():
    time, value = tone(12.3e6, 0.025, -60.0, -46.0, periods=4)
    with pytest.raises(MeasureError):
        measure.hd3_dbc(time, value, 12.3e6, cycles=8)


# SETTLING

@pytest.mark.parametrize("direction", [1.0, -1.0])
def test_settle_first_order_in_both_directions(direction):
    tau = 50e-9
    time = np.linspace(0, 2e-6, 20001)
    t_step = 100e-9
    value = 0.9 + direction * 0.01 * np.where(time < t_step, 0.0,
                                              np.exp(-(time - t_step) / tau))
    assert measure.settle_time(time, value, t_step) == pytest.approx(tau * math.log(100), rel=5e-3)


@pytest.mark.parametrize("first, later", [(1.0, 0.3), (0.3, 1.0)])
def test_settle_band_follows_the_larger_of_two_peaks(first, later):
    time = np.linspace(0, 3e-6, 30001)
    bump1 = first * np.exp(-((time - 0.2e-6) / 20e-9) ** 2)
    bump2 = later * np.exp(-((time - 0.6e-6) / 20e-9) ** 2)
    value = 0.9 + 0.01 * (bump1 + bump2)
    # the band is 1% of the larger bump, so the later bump's tail decides
    edge = 0.6e-6 + 20e-9 * math.sqrt(math.log(later / 0.01))
    assert measure.settle_time(time, value, 0.0) == pytest.approx(edge, rel=2e-3)


def test_settle_fails_when_the_record_ends_ringing():
    time = np.linspace(0, 1e-6, 10001)
    value = damped(time, 12e6, 40.0)
    with pytest.raises(MeasureError):
        measure.settle_time(time, value, 0.0)


# RING

@pytest.mark.parametrize("fn, q", [(12.3e6, 1.5), (19.9e6, 5.0)])
def test_ring_returns_the_natural_frequency(fn, q):
    time = np.linspace(0, 2e-6, 40001)
    result = measure.ring(time, damped(time, fn, q, 0.01, 0.9), 0.0, final=0.9)
    assert result["fn"] == pytest.approx(fn, rel=5e-3)
    assert result["q"] == pytest.approx(q, rel=2e-2)
    damped_frequency = fn * math.sqrt(1 - 1 / (4 * q * q))
    assert result["fd"] == pytest.approx(damped_frequency, rel=5e-3)


def test_ring_ratio_is_not_biased_by_damping():
    # code 0 at Q 1.64 against code 3 at Q 3.8: the damped frequencies read 4% high
    time = np.linspace(0, 2e-6, 40001)
    true_ratio = 1.35
    low = measure.ring(time, damped(time, 10e6, 1.64, 0.01, 0.9), 0.0, final=0.9)
    high = measure.ring(time, damped(time, 10e6 * true_ratio, 3.8, 0.01, 0.9), 0.0, final=0.9)
    assert high["fn"] / low["fn"] == pytest.approx(true_ratio, rel=5e-3)
    assert high["fd"] / low["fd"] > 1.4


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_ring_either_sign_and_a_doubled_frequency(sign):
    time = np.linspace(0, 2e-6, 40001)
    one = measure.ring(time, damped(time, 8e6, 3.0, sign * 0.01, 0.9), 0.0)
    two = measure.ring(time, damped(time, 16e6, 3.0, sign * 0.01, 0.9), 0.0)
    assert two["fn"] / one["fn"] == pytest.approx(2.0, rel=5e-3)


def test_ring_fails_on_a_flat_record():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasureError):
        measure.ring(time, np.full_like(time, 0.9), 0.0)


# WAKE

@pytest.mark.parametrize("direction", [1.0, -1.0])
def test_wake_exponential_in_both_directions(direction):
    tau = 0.2e-6
    time = np.linspace(0, 5e-6, 50001)
    t_fall = 1e-6
    value = 0.9 - direction * 0.9 * np.where(time < t_fall, 1.0,
                                             np.exp(-(time - t_fall) / tau))
    expected = tau * math.log(0.9 / 1e-3)
    assert measure.wake_time(time, value, t_fall, 5e-6, 1e-3) == pytest.approx(expected, rel=2e-3)


def test_wake_tells_a_doubled_time_constant():
    time = np.linspace(0, 5e-6, 50001)
    fast = 0.9 * (1 - np.exp(-time / 0.1e-6))
    slow = 0.9 * (1 - np.exp(-time / 0.2e-6))
    ratio = measure.wake_time(time, slow, 0.0, 5e-6, 1e-3) / measure.wake_time(time, fast, 0.0, 5e-6, 1e-3)
    assert ratio == pytest.approx(2.0, rel=2e-3)


def test_wake_fails_when_the_output_never_settles():
    time = np.linspace(0, 2e-6, 20001)
    value = 0.9 + 0.01 * np.sin(2 * np.pi * 10e6 * time)
    with pytest.raises(MeasureError):
        measure.wake_time(time, value, 0.0, 2e-6, 1e-3)


# NOISE SHARES

def test_noise_shares_group_by_block():
    shares, total = measure.noise_shares(CASES / "noise_all.txt")
    assert total == pytest.approx(5.1662e-4, rel=1e-4)
    assert shares["bench"] == pytest.approx(1.2e-4)
    assert shares["xcore"] == pytest.approx(3e-4)
    assert shares["xdamp"] == pytest.approx(4e-4)
    assert shares["r2"] == pytest.approx(5e-5)
    assert shares["xdamp"] > shares["xcore"]


def test_noise_shares_take_r2_by_its_instance_path():
    shares, _ = measure.noise_shares(CASES / "noise_extracted_r2.txt", "xfb.x7")
    assert shares["r2"] == pytest.approx(5e-5)
    assert shares["xdamp"] == pytest.approx(4e-4)
    # under the schematic's name the extraction's R2 is not found, and that fails
    with pytest.raises(MeasureError, match="R2"):
        measure.noise_shares(CASES / "noise_extracted_r2.txt")


@pytest.mark.parametrize("name", ["noise_silent_r2.txt", "noise_garbled.txt", "noise_short.txt", "missing.txt",
                                  "empty.txt"])
def test_noise_shares_fail_on_bad_listings(name):
    with pytest.raises(MeasureError):
        measure.noise_shares(CASES / name)


# BREAK-BEFORE-MAKE OVERLAP

def ramp(time, t_edge, rise, start, end):
    """A linear edge from start to end between t_edge and t_edge + rise."""
    frac = np.clip((time - t_edge) / rise, 0.0, 1.0)
    return start + (end - start) * frac


@pytest.mark.parametrize("gap", [0.3e-9, 0.0, -0.2e-9, -0.5e-9])
def test_overlap_of_two_edges_either_order(gap):
    # ENB falls 0 to 1.8 V over 0.2 ns from 10 ns; EN rises gap later over 0.2 ns:
    # both stand above 0.9 V from EN's half-way point to ENB's, if that is later
    time = np.linspace(0, 20e-9, 4001)
    enb = ramp(time, 10e-9, 0.2e-9, 1.8, 0.0)
    en = ramp(time, 10e-9 + gap, 0.2e-9, 0.0, 1.8)
    expected = max(0.0, (10e-9 + 0.1e-9) - (10e-9 + gap + 0.1e-9))
    for first, second in ((en, enb), (enb, en)):
        assert measure.overlap_time(time, first, second, 0.9) == pytest.approx(expected, abs=2e-12)


def test_overlap_sums_two_pulses_and_tells_a_doubled_one():
    time = np.linspace(0, 100e-9, 20001)
    high = np.full_like(time, 1.8)
    one = ramp(time, 10e-9, 0.1e-9, 0.0, 1.8) - ramp(time, 12e-9, 0.1e-9, 0.0, 1.8)
    two = one + ramp(time, 50e-9, 0.1e-9, 0.0, 1.8) - ramp(time, 52e-9, 0.1e-9, 0.0, 1.8)
    wide = ramp(time, 10e-9, 0.1e-9, 0.0, 1.8) - ramp(time, 14e-9, 0.1e-9, 0.0, 1.8)
    assert measure.overlap_time(time, one, high, 0.9) == pytest.approx(2e-9, rel=1e-3)
    assert measure.overlap_time(time, two, high, 0.9) == pytest.approx(4e-9, rel=1e-3)
    assert measure.overlap_time(time, wide, high, 0.9) == pytest.approx(4e-9, rel=1e-3)


def test_crossing_step_is_the_widest_interval_at_a_crossing():
    time = np.array([0.0, 1.0, 1.1, 3.0, 3.5, 6.0])
    value = np.array([0.0, 0.0, 1.8, 1.8, 0.0, 0.0])
    assert measure.crossing_step(time, value, 0.9) == pytest.approx(0.5)
    assert measure.crossing_step(time, np.zeros(6), 0.9) == 0.0


def test_switches_tells_an_edge_from_a_flat_level():
    time = np.linspace(0, 20e-9, 401)
    assert measure.switches(ramp(time, 10e-9, 0.2e-9, 0.0, 1.8), 0.9)
    assert not measure.switches(np.full_like(time, 1.8), 0.9)
    assert not measure.switches(ramp(time, 10e-9, 0.2e-9, 0.0, 0.8), 0.9)


@pytest.mark.parametrize("time", [[0.0], [0.0, 1e-9, 1e-9]])
def test_overlap_fails_on_a_bad_time_axis(time):
    level = np.full(len(time), 1.8)
    with pytest.raises(MeasureError):
        measure.overlap_time(time, level, level, 0.9)
