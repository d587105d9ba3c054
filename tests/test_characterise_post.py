"""The characterisation benches' post scripts, on run folders written here with known
answers, and on folders with a file missing."""

import math

import numpy as np
import pytest

from shadowband import post
from shadowband.measure import figures_in

SUPPLY = 1.8


def biquad(freq, f0, q, gain=1.0):
    s = 2j * np.pi * freq
    w0 = 2 * np.pi * f0
    return gain * (w0 / q) * s / (s * s + (w0 / q) * s + w0 * w0)


def write_ac(path, freq, response):
    np.savetxt(path, np.column_stack([freq, response.real, response.imag]))


def run(folder, *args, capsys=None):
    status = post.main(["--dir", str(folder), *args])
    printed = capsys.readouterr().out if capsys else ""
    return status, figures_in(printed)


# SUPPLY TO OUTPUT

F0 = [12.3e6, 13.7e6, 16.0e6, 19.7e6]


def psrr_folder(folder):
    freq = np.logspace(6, 8, 401)
    for code, f0 in enumerate(F0):
        write_ac(folder / f"sig_c{code}.txt", freq, biquad(freq, f0, 2.0 + code))
        # the supply's path: half the signal's response at 1 MHz plus a flat -6 dB, so that
        # at the centre it reads 1.5 times the signal's peak
        write_ac(folder / f"sup_c{code}.txt", freq, biquad(freq, f0, 2.0 + code) + 0.5)


def test_psrr_known_answers(tmp_path, capsys):
    psrr_folder(tmp_path)
    status, figures = run(tmp_path, "psrr", capsys=capsys)
    assert status == 0
    for code, f0 in enumerate(F0):
        q = 2.0 + code
        assert figures[f"f0_c{code}_mhz"] == pytest.approx(f0 / 1e6, rel=2e-3)
        assert figures[f"peak_c{code}_db"] == pytest.approx(0.0, abs=0.01)
        assert figures[f"psrr_f0_c{code}_db"] == pytest.approx(20 * math.log10(1.5), abs=0.02)
        x = 1e6 / f0
        expected = 20 * math.log10(abs(0.5 + (1j * x / q) / (1 - x * x + 1j * x / q)))
        assert figures[f"psrr_1mhz_c{code}_db"] == pytest.approx(expected, abs=0.01)
        assert figures[f"psrr_f0_over_peak_c{code}_db"] == pytest.approx(3.52, abs=0.02)


def test_psrr_fails_without_a_supply_run(tmp_path, capsys):
    psrr_folder(tmp_path)
    (tmp_path / "sup_c2.txt").unlink()
    status, _ = run(tmp_path, "psrr", capsys=capsys)
    assert status == 1


# DISTORTION

def write_tone(path, freq, first, second, third, periods=40):
    time = np.linspace(0, periods / freq, periods * 256 + 1)
    w = 2 * np.pi * freq
    value = SUPPLY / 2 + first * np.sin(w * time) + second * np.sin(2 * w * time) + \
        third * np.sin(3 * w * time + 0.5)
    np.savetxt(path, np.column_stack([time, value]))


def test_distortion_known_answers_and_worst(tmp_path, capsys):
    # HD2 -50, -48, -46, -52 dBc; HD3 -60, -56, -62, -58 dBc: worst HD2 at code 2, HD3 at 1
    hd2 = [-50, -48, -46, -52]
    hd3 = [-60, -56, -62, -58]
    for code, f0 in enumerate(F0):
        (tmp_path / f"tone_freq_c{code}.txt").write_text(f"{f0}\n")
        first = 0.05
        write_tone(tmp_path / f"tone_c{code}.txt", f0, first, first * 10 ** (hd2[code] / 20),
                   first * 10 ** (hd3[code] / 20))
    status, figures = run(tmp_path, "distortion", "--amplitude", "0.025", capsys=capsys)
    assert status == 0
    for code in range(4):
        assert figures[f"gain_c{code}_db"] == pytest.approx(6.0206, abs=0.01)
        assert figures[f"hd2_c{code}_dbc"] == pytest.approx(hd2[code], abs=0.05)
        assert figures[f"hd3_c{code}_dbc"] == pytest.approx(hd3[code], abs=0.05)
    assert figures["hd2_max_dbc"] == pytest.approx(-46, abs=0.05)
    assert figures["hd2_max_code"] == 2
    assert figures["hd3_max_dbc"] == pytest.approx(-56, abs=0.05)
    assert figures["hd3_max_code"] == 1


def test_distortion_fails_without_a_tone(tmp_path, capsys):
    for code, f0 in enumerate(F0):
        (tmp_path / f"tone_freq_c{code}.txt").write_text(f"{f0}\n")
        if code != 3:
            write_tone(tmp_path / f"tone_c{code}.txt", f0, 0.05, 0.0005, 0.00005)
    status, _ = run(tmp_path, "distortion", capsys=capsys)
    assert status == 1


def test_distortion_amp_known_answers(tmp_path, capsys):
    f0 = 12.3e6
    freq = np.logspace(6, 8, 401)
    write_ac(tmp_path / "amp_ac.txt", freq, biquad(freq, f0, 2.0))
    (tmp_path / "amp_freq.txt").write_text(f"{f0}\n")
    # the fundamental compresses: gain -0.5 dB at 100 mVpp, -2 dB at 300
    for mvpp, drop in ((100, 0.5), (300, 2.0)):
        first = mvpp / 2000 * 10 ** (-drop / 20)
        write_tone(tmp_path / f"amp_{mvpp}mvpp.txt", f0, first, first / 100, first / 1000)
    status, figures = run(tmp_path, "distortion_amp", "--mvpp", "100", "300", capsys=capsys)
    assert status == 0
    assert figures["gain_ac_db"] == pytest.approx(0.0, abs=0.01)
    assert figures["drop_100mvpp_db"] == pytest.approx(0.5, abs=0.02)
    assert figures["drop_300mvpp_db"] == pytest.approx(2.0, abs=0.02)
    assert figures["gain_300mvpp_db"] == pytest.approx(-2.0, abs=0.02)
    assert figures["hd2_300mvpp_dbc"] == pytest.approx(-40.0, abs=0.05)
    assert figures["hd3_300mvpp_dbc"] == pytest.approx(-60.0, abs=0.05)


def test_distortion_amp_fails_on_an_amplitude_not_run(tmp_path, capsys):
    f0 = 12.3e6
    freq = np.logspace(6, 8, 401)
    write_ac(tmp_path / "amp_ac.txt", freq, biquad(freq, f0, 2.0))
    (tmp_path / "amp_freq.txt").write_text(f"{f0}\n")
    write_tone(tmp_path / "amp_100mvpp.txt", f0, 0.05, 0.0005, 0.00005)
    status, _ = run(tmp_path, "distortion_amp", "--mvpp", "100", "400", capsys=capsys)
    assert status == 1


# THRESHOLDS

def step(x, centre, rising=True, width=0.005):
    level = SUPPLY / 2 * (1 + np.tanh((x - centre) / width))
    return level if rising else SUPPLY - level


def write_thresholds(folder, centres, skip=None):
    """Sweep files in which each pin's driven outputs switch at centres[pin][sweep]."""
    x = np.linspace(0, SUPPLY, 901)
    for pin, holds in post.SWEEPS.items():
        for hold in holds:
            for direction in ("up", "down"):
                label = f"{hold}_{direction}"
                if (pin, label) == skip:
                    continue
                centre = centres[pin][label]
                outputs = {name: np.zeros_like(x) for name in post.OUTPUTS}
                outputs["pdbo"] = np.full_like(x, SUPPLY)
                if pin == "pd":
                    outputs["pdo"] = step(x, centre)
                    outputs["pdbo"] = step(x, centre, rising=False)
                else:
                    outputs["en1"] = step(x, centre)
                    outputs["enb1"] = step(x, centre, rising=False)
                columns = [x, np.full_like(x, SUPPLY)] + [outputs[name] for name in post.OUTPUTS]
                order = slice(None) if direction == "up" else slice(None, None, -1)
                scale = x[order]
                interleaved = []
                for column in columns:
                    interleaved += [scale, column[order]]
                np.savetxt(folder / f"th_{pin}_{label}.txt", np.column_stack(interleaved))


CENTRES = {
    "pd": {"code3_up": 0.84, "code3_down": 0.83},
    "code0": {"code1lo_up": 0.86, "code1lo_down": 0.85, "code1hi_up": 0.80, "code1hi_down": 0.81},
    "code1": {"code0lo_up": 0.84, "code0lo_down": 0.86, "code0hi_up": 0.79, "code0hi_down": 0.80},
}
EDGE = math.atanh(0.8) * 0.005


def test_thresholds_worst_over_sweeps(tmp_path, capsys):
    write_thresholds(tmp_path, CENTRES)
    status, figures = run(tmp_path, "thresholds", capsys=capsys)
    assert status == 0
    assert figures["vil_pd_v"] == pytest.approx(0.83 - EDGE, abs=5e-4)
    assert figures["vih_pd_v"] == pytest.approx(0.84 + EDGE, abs=5e-4)
    assert figures["vil_code0_v"] == pytest.approx(0.80 - EDGE, abs=5e-4)
    assert figures["vih_code0_v"] == pytest.approx(0.86 + EDGE, abs=5e-4)
    assert figures["vil_code1_v"] == pytest.approx(0.79 - EDGE, abs=5e-4)
    assert figures["vih_code1_v"] == pytest.approx(0.86 + EDGE, abs=5e-4)
    assert figures["vil_code1_code0lo_down_v"] == pytest.approx(0.86 - EDGE, abs=5e-4)
    # the largest difference between a sweep up and down, VIL or VIH
    assert figures["updown_pd_mv"] == pytest.approx(10.0, abs=0.5)
    assert figures["updown_code0_mv"] == pytest.approx(10.0, abs=0.5)
    assert figures["updown_code1_mv"] == pytest.approx(20.0, abs=0.5)


def test_thresholds_fail_outside_the_slow_stretch(tmp_path, capsys):
    centres = {pin: dict(values) for pin, values in CENTRES.items()}
    centres["code0"]["code1hi_down"] = 0.40
    write_thresholds(tmp_path, centres)
    status, _ = run(tmp_path, "thresholds", capsys=capsys)
    assert status == 1
    write_thresholds(tmp_path, CENTRES)
    status, _ = run(tmp_path, "thresholds", "--window", "0.25", "0.45", capsys=capsys)
    assert status == 1


def test_thresholds_fail_without_a_sweep(tmp_path, capsys):
    write_thresholds(tmp_path, CENTRES, skip=("code1", "code0hi_down"))
    status, _ = run(tmp_path, "thresholds", capsys=capsys)
    assert status == 1


# A DRAWN BLOCK'S NARROWED AC DECK

def test_ac_codes_0_and_3_known_ratio(tmp_path, capsys):
    freq = np.logspace(6, 8, 401)
    for code, f0 in ((0, 12.3e6), (3, 25.1e6)):
        write_ac(tmp_path / f"ac_c{code}.txt", freq, biquad(freq, f0, 2.0 + code))
    status, figures = run(tmp_path, "ac", "--codes", "0", "3", capsys=capsys)
    assert status == 0
    assert figures["ratio_c3_c0"] == pytest.approx(25.1 / 12.3, rel=2e-3)
    assert figures["f0_c0_mhz"] == pytest.approx(12.3, rel=2e-3)
    assert "q_max" not in figures


def test_ac_code_0_alone_fails_without_its_file(tmp_path, capsys):
    freq = np.logspace(6, 8, 401)
    write_ac(tmp_path / "ac_c3.txt", freq, biquad(freq, 25e6, 4.0))
    status, figures = run(tmp_path, "ac", "--codes", "0", capsys=capsys)
    assert status != 0
    assert "f0_c0_mhz" not in figures


# THE TUNED DECK'S AC PART (make tuned's samples: full = 0)

def test_tuned_reads_every_code_of_the_held_loop(tmp_path, capsys):
    time = np.linspace(0, 13e-6, 2601)
    # the output settles from 0.5 V to 0.9 V with a 0.3 us time constant after the wake
    vout = 0.9 - 0.4 * np.exp(-np.maximum(time - 0.5e-6, 0) / 0.3e-6)
    zeros = np.zeros_like(time)
    np.savetxt(tmp_path / "tuned_wake.txt", np.column_stack([time, vout, time, zeros, time, zeros]))
    freq = np.logspace(6, 8, 401)
    for code, f0 in enumerate(F0):
        write_ac(tmp_path / f"ac_tune_c{code}.txt", freq, biquad(freq, f0, 2.0 + code))
    # code 0 on IREF, the same draws: 3% under the tuned f0
    write_ac(tmp_path / "ac_iref_c0.txt", freq, biquad(freq, F0[0] / 1.03, 2.0))
    (tmp_path / "run.log").write_text("steps and hd3 tone left out: full = 0, the ac runs alone\n")
    status, figures = run(tmp_path, "tuned", "--t-wake", "0.5e-6", capsys=capsys)
    assert status == 0
    assert figures["ratio_c3_c0"] == pytest.approx(F0[3] / F0[0], rel=2e-3)
    assert figures["f0_c0_over_iref"] == pytest.approx(1.03, rel=2e-3)
    assert figures["q_max"] == pytest.approx(5.0, rel=1e-2)
    # within 1 mV of 0.9 V: ln(400) time constants after the wake
    assert figures["wake_us"] == pytest.approx(0.3 * math.log(400), rel=2e-2)


def test_tuned_fails_without_code_0_on_iref(tmp_path, capsys):
    time = np.linspace(0, 13e-6, 2601)
    vout = 0.9 - 0.4 * np.exp(-np.maximum(time - 0.5e-6, 0) / 0.3e-6)
    zeros = np.zeros_like(time)
    np.savetxt(tmp_path / "tuned_wake.txt", np.column_stack([time, vout, time, zeros, time, zeros]))
    freq = np.logspace(6, 8, 401)
    for code, f0 in enumerate(F0):
        write_ac(tmp_path / f"ac_tune_c{code}.txt", freq, biquad(freq, f0, 2.0 + code))
    (tmp_path / "run.log").write_text("steps and hd3 tone left out: full = 0, the ac runs alone\n")
    status, figures = run(tmp_path, "tuned", "--t-wake", "0.5e-6", capsys=capsys)
    assert status != 0
    assert "f0_c0_over_iref" not in figures


def test_tuned_without_the_wake_under_wake_0(tmp_path, capsys):
    freq = np.logspace(6, 8, 401)
    for code, f0 in enumerate(F0):
        write_ac(tmp_path / f"ac_tune_c{code}.txt", freq, biquad(freq, f0, 2.0 + code))
    write_ac(tmp_path / "ac_iref_c0.txt", freq, biquad(freq, F0[0], 2.0))
    (tmp_path / "run.log").write_text("wake left out: wake = 0, the lock from the table alone\n"
                                      "steps and hd3 tone left out: full = 0, the ac runs alone\n")
    status, figures = run(tmp_path, "tuned", "--t-wake", "0.5e-6", capsys=capsys)
    assert status == 0
    assert "wake_us" not in figures
    assert "f0_c0_mhz" in figures


def test_tuned_fails_without_the_wake_unless_the_deck_says_so(tmp_path, capsys):
    freq = np.logspace(6, 8, 401)
    for code, f0 in enumerate(F0):
        write_ac(tmp_path / f"ac_tune_c{code}.txt", freq, biquad(freq, f0, 2.0 + code))
    write_ac(tmp_path / "ac_iref_c0.txt", freq, biquad(freq, F0[0], 2.0))
    (tmp_path / "run.log").write_text("steps and hd3 tone left out: full = 0, the ac runs alone\n")
    status, figures = run(tmp_path, "tuned", "--t-wake", "0.5e-6", capsys=capsys)
    assert status != 0
