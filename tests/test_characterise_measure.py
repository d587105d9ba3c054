"""The finders that the characterisation benches add: gain at a frequency, a tone's
harmonics and gain, the worst of a set, and a logic input's thresholds."""

import math
from pathlib import Path

import numpy as np
import pytest

from shadowband import measure
from shadowband.measure import MeasureError
from test_measure import biquad, sweep

CASES = Path(__file__).parent / "cases"


# GAIN AT A FREQUENCY

def test_gain_at_the_centre_and_off_it():
    freq = sweep()
    response = biquad(freq, 12.3e6, 2.0)
    assert measure.gain_db_at(freq, response, 12.3e6) == pytest.approx(0.0, abs=0.01)
    # |H| at f0/2 for Q = 2: (x/Q) / |1 - x^2 + jx/Q| with x = 0.5
    expected = 20 * math.log10(0.25 / abs(complex(0.75, 0.25)))
    assert measure.gain_db_at(freq, response, 6.15e6) == pytest.approx(expected, abs=0.01)


def test_gain_at_the_sweeps_first_point():
    freq = sweep()
    response = 0.5 * np.ones_like(freq)
    assert measure.gain_db_at(freq, response, 1e6) == pytest.approx(-6.0206, abs=1e-3)


def test_gain_tells_a_doubled_response():
    freq = sweep()
    one = measure.gain_db_at(freq, biquad(freq, 12e6, 2.0), 1e6)
    two = measure.gain_db_at(freq, biquad(freq, 12e6, 2.0, 2.0), 1e6)
    assert two - one == pytest.approx(6.0206, abs=1e-3)


@pytest.mark.parametrize("at", [0.5e6, 200e6])
def test_gain_outside_the_sweep_fails(at):
    freq = sweep()
    with pytest.raises(MeasureError):
        measure.gain_db_at(freq, biquad(freq, 12e6, 2.0), at)


def test_gain_on_a_falling_sweep_fails():
    freq = sweep()[::-1]
    with pytest.raises(MeasureError):
        measure.gain_db_at(freq, biquad(freq, 12e6, 2.0), 12e6)


# A TONE'S HARMONICS AND GAIN

def tone(freq, first, second, third, periods=40, offset=0.9, seed=1):
    """A record on an uneven time grid, as ngspice writes one."""
    rng = np.random.default_rng(seed)
    steps = (1 / freq / 300) * rng.uniform(0.5, 1.5, int(periods * 300))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    w = 2 * np.pi * freq
    value = (offset + first * np.sin(w * time) + second * np.sin(2 * w * time + 0.3)
             + third * np.sin(3 * w * time + 1.1))
    return time, value


def test_tone_figures_known_harmonics():
    time, value = tone(12.3e6, 0.5, 0.005, 0.0005)
    result = measure.tone_figures(time, value, 12.3e6, 0.25)
    assert result["fund_v"] == pytest.approx(0.5, rel=1e-3)
    assert result["gain_db"] == pytest.approx(6.0206, abs=0.01)
    assert result["hd2_dbc"] == pytest.approx(-40.0, abs=0.05)
    assert result["hd3_dbc"] == pytest.approx(-60.0, abs=0.05)


def test_tone_figures_tells_hd2_from_hd3():
    time, value = tone(19.7e6, 0.5, 0.0005, 0.005)
    result = measure.tone_figures(time, value, 19.7e6, 0.5)
    assert result["gain_db"] == pytest.approx(0.0, abs=0.01)
    assert result["hd2_dbc"] == pytest.approx(-60.0, abs=0.05)
    assert result["hd3_dbc"] == pytest.approx(-40.0, abs=0.05)


def test_tone_figures_refuses_a_zero_amplitude():
    time, value = tone(12.3e6, 0.5, 0.005, 0.0005)
    with pytest.raises(MeasureError):
        measure.tone_figures(time, value, 12.3e6, 0.0)


def test_tone_figures_refuses_a_short_record():
    time, value = tone(12.3e6, 0.5, 0.005, 0.0005, periods=4)
    with pytest.raises(MeasureError):
        measure.tone_figures(time, value, 12.3e6, 0.025)


def test_tone_figures_refuses_a_silent_record():
    time, value = tone(12.3e6, 0.0, 0.0, 0.0)
    with pytest.raises(MeasureError):
        measure.tone_figures(time, value, 12.3e6, 0.025)


# THE WORST OF A SET

@pytest.mark.parametrize("values", [{0: -56.7, 3: -46.7}, {3: -46.7, 0: -56.7}])
def test_worst_in_both_orders(values):
    assert measure.worst(values) == (-46.7, 3)


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        measure.worst({})


# LOGIC INPUT THRESHOLDS

SUPPLY = 1.8
# within 10 % of the supply: a tanh step is there until u = atanh(0.8) widths off its centre
EDGE = math.atanh(0.8)


def step(x, centre, width, rising=True):
    level = SUPPLY / 2 * (1 + np.tanh((x - centre) / width))
    return level if rising else SUPPLY - level


def test_thresholds_of_one_output():
    x = np.linspace(0, SUPPLY, 1801)
    vil, vih, driven = measure.input_thresholds(x, step(x, 0.85, 0.01)[:, None], SUPPLY)
    assert vil == pytest.approx(0.85 - EDGE * 0.01, abs=2e-4)
    assert vih == pytest.approx(0.85 + EDGE * 0.01, abs=2e-4)
    assert driven == [0]


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_thresholds_take_the_outputs_worst_in_both_orders(order):
    x = np.linspace(0, SUPPLY, 1801)
    columns = [step(x, 0.80, 0.005), step(x, 0.86, 0.005, rising=False),
               np.full_like(x, SUPPLY)]
    outputs = np.column_stack([columns[i] for i in order])
    vil, vih, driven = measure.input_thresholds(x, outputs, SUPPLY)
    assert vil == pytest.approx(0.80 - EDGE * 0.005, abs=2e-4)
    assert vih == pytest.approx(0.86 + EDGE * 0.005, abs=2e-4)
    # the output that stays high is not driven
    assert sorted(driven) == sorted(order.index(i) for i in (0, 1))


def test_thresholds_same_on_a_falling_sweep():
    x = np.linspace(0, SUPPLY, 1801)
    outputs = np.column_stack([step(x, 0.80, 0.005), step(x, 0.84, 0.02, rising=False)])
    up = measure.input_thresholds(x, outputs, SUPPLY)
    down = measure.input_thresholds(x[::-1], outputs[::-1], SUPPLY)
    assert down[0] == pytest.approx(up[0], abs=1e-9)
    assert down[1] == pytest.approx(up[1], abs=1e-9)


def test_thresholds_follow_the_band():
    x = np.linspace(0, SUPPLY, 1801)
    outputs = step(x, 0.85, 0.01)[:, None]
    vil, vih, _ = measure.input_thresholds(x, outputs, SUPPLY, band=0.2)
    assert vil == pytest.approx(0.85 - math.atanh(0.6) * 0.01, abs=2e-4)
    assert vih == pytest.approx(0.85 + math.atanh(0.6) * 0.01, abs=2e-4)


def test_thresholds_fail_when_nothing_switches():
    x = np.linspace(0, SUPPLY, 101)
    with pytest.raises(MeasureError):
        measure.input_thresholds(x, np.full((101, 2), SUPPLY), SUPPLY)


def test_thresholds_fail_on_a_sweep_short_of_the_rails():
    x = np.linspace(0.2, SUPPLY, 101)
    with pytest.raises(MeasureError):
        measure.input_thresholds(x, step(x, 0.85, 0.01)[:, None], SUPPLY)


def test_thresholds_fail_on_mismatched_lengths():
    x = np.linspace(0, SUPPLY, 101)
    with pytest.raises(MeasureError):
        measure.input_thresholds(x, step(x, 0.85, 0.01)[:-1, None], SUPPLY)


# SWEEP FILES

def write_sweep(path, scale, vectors):
    columns = []
    for vector in vectors:
        columns += [scale, vector]
    np.savetxt(path, np.column_stack(columns))


def test_read_sweep_round_trip_falling(tmp_path):
    scale = np.linspace(SUPPLY, 0, 50)
    write_sweep(tmp_path / "th.txt", scale, [scale, np.full(50, SUPPLY), scale * 2])
    data = measure.read_sweep(tmp_path / "th.txt", 3)
    assert data.shape == (50, 3)
    assert np.allclose(data[:, 0], scale)
    assert np.allclose(data[:, 2], scale * 2)


def test_read_sweep_fails_on_a_turning_sweep(tmp_path):
    scale = np.concatenate([np.linspace(0, 1, 20), np.linspace(0.95, 0, 20)])
    write_sweep(tmp_path / "th.txt", scale, [scale, scale])
    with pytest.raises(MeasureError):
        measure.read_sweep(tmp_path / "th.txt", 2)


def test_read_sweep_fails_on_a_wrong_column_count(tmp_path):
    scale = np.linspace(0, 1, 20)
    write_sweep(tmp_path / "th.txt", scale, [scale, scale])
    with pytest.raises(MeasureError):
        measure.read_sweep(tmp_path / "th.txt", 3)


@pytest.mark.parametrize("name", ["threshold_garbled.txt", "empty.txt", "missing.txt"])
def test_read_sweep_fails_on_bad_files(name):
    with pytest.raises(MeasureError):
        measure.read_sweep(CASES / name, 2)
