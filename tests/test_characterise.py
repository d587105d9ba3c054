"""doc/characterisation.rst's writer, on run folders written here."""

from pathlib import Path

import pytest

from shadowband import characterise

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold"]
AMPLITUDES = [50, 100, 150, 200, 300, 400]


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    # the configuration's includes are paths from the project's root
    monkeypatch.chdir(ROOT)


def psrr_figures(corner):
    lines = {}
    for code in range(4):
        lines[f"f0_c{code}_mhz"] = 12.0 + code
        lines[f"peak_c{code}_db"] = 0.1 * code
        lines[f"psrr_1mhz_c{code}_db"] = -6.0 - 0.1 * code
        lines[f"psrr_f0_c{code}_db"] = 1.5 + code
        lines[f"psrr_f0_over_peak_c{code}_db"] = 1.5 + 0.9 * code
    return lines


def distortion_figures(corner):
    lines = {}
    for code in range(4):
        lines[f"tone_c{code}_mhz"] = 12.0 + code
        lines[f"gain_c{code}_db"] = 0.2 * code
        lines[f"hd2_c{code}_dbc"] = -52.0 + 2 * code
        lines[f"hd3_c{code}_dbc"] = -63.0 + 2 * code
    lines["hd2_max_dbc"] = -46.0
    lines["hd3_max_dbc"] = -57.0 if corner != "ss_cold" else -51.25
    return lines


def amp_figures(corner):
    lines = {"tone_mhz": 12.36, "gain_ac_db": -0.13}
    for a in AMPLITUDES:
        lines[f"gain_{a}mvpp_db"] = -0.13 - a / 200
        lines[f"drop_{a}mvpp_db"] = a / 200
        lines[f"hd2_{a}mvpp_dbc"] = -52.0 + a / 20
        lines[f"hd3_{a}mvpp_dbc"] = -63.0 + a / 13
    return lines


def threshold_figures(corner):
    lines = {}
    for index, pin in enumerate(("pd", "code0", "code1")):
        lines[f"vil_{pin}_v"] = 0.80 + 0.01 * index
        lines[f"vih_{pin}_v"] = 0.86 + 0.01 * index
        lines[f"updown_{pin}_mv"] = 0.25 * (index + 1)
    return lines


BENCHES = {"psrr": (CORNERS, psrr_figures), "distortion": (CORNERS, distortion_figures),
           "distortion_amp": (["tt"], amp_figures), "thresholds": (CORNERS, threshold_figures)}


def make_runs(folder, drop=None, plain_core=None, revision="1a2b3c4"):
    if revision is not None:
        (folder / "revision").write_text(revision + "\n")
    for bench, (corners, figures) in BENCHES.items():
        (folder / f"{bench}.cmd").write_text(
            f"signoff sim characterise/characterise.toml {bench} --corner {','.join(corners)} "
            f"--samples 0 -j 2 --out build/characterise/{bench}\n")
        for corner in corners:
            run = folder / bench / "spec" / bench / corner
            run.mkdir(parents=True)
            values = figures(corner)
            if drop and drop[:2] == (bench, corner):
                del values[drop[2]]
            run.joinpath("run.log").write_text(
                "Circuit: * run\n" + "".join(f"{name} = {value}\n" for name, value in values.items()))
            core = "* shadow_core" if (bench, corner) == plain_core else characterise.EXTRACTED
            run.joinpath("cells.spice").write_text(f"* The cells of bench {bench}\n{core}\n")


def test_writes_every_table_with_its_run(tmp_path):
    make_runs(tmp_path)
    target = tmp_path / "characterisation.rst"
    characterise.write(tmp_path, target)
    text = target.read_text()
    for bench in BENCHES:
        assert f"signoff sim characterise/characterise.toml {bench} " in text
    assert text.count("revision ``1a2b3c4``") == 4
    # the worst HD3 of ss_cold, and a threshold, as printed
    assert "     - -51.2" in text or "     - -51.3" in text
    assert "     - 0.810" in text
    # the largest up-against-down difference of the three pins
    assert "     - 0.75\n" in text
    for corner in CORNERS:
        assert f"   * - {corner}" in text
    for a in AMPLITUDES:
        assert f"   * - {a}\n" in text
    # supply over signal at the centre, least and greatest over corners and codes
    assert "+1.5 to +4.2 dB" in text


def test_amplitudes_come_from_the_configuration():
    assert characterise.amplitudes() == AMPLITUDES


def test_corners_are_the_locked_ones():
    assert characterise.corners() == CORNERS


@pytest.mark.parametrize("drop", [("psrr", "ff_cold", "psrr_f0_c3_db"),
                                  ("thresholds", "ss_hot", "vih_code1_v"),
                                  ("thresholds", "ff_cold", "updown_code0_mv"),
                                  ("distortion_amp", "tt", "hd3_400mvpp_dbc")])
def test_a_missing_figure_fails(tmp_path, drop):
    make_runs(tmp_path, drop=drop)
    with pytest.raises(characterise.Missing, match=drop[2]):
        characterise.write(tmp_path, tmp_path / "out.rst")


def test_a_missing_run_fails(tmp_path):
    make_runs(tmp_path)
    run = tmp_path / "distortion" / "spec" / "distortion" / "ss_hot"
    for path in run.iterdir():
        path.unlink()
    run.rmdir()
    with pytest.raises(characterise.Missing, match="ss_hot"):
        characterise.write(tmp_path, tmp_path / "out.rst")


def test_a_run_on_the_cores_schematic_fails(tmp_path):
    make_runs(tmp_path, plain_core=("thresholds", "tt"))
    with pytest.raises(characterise.Missing, match="extracted"):
        characterise.write(tmp_path, tmp_path / "out.rst")


def test_a_missing_revision_fails(tmp_path):
    make_runs(tmp_path, revision=None)
    with pytest.raises(characterise.Missing, match="revision"):
        characterise.write(tmp_path, tmp_path / "out.rst")


def test_a_missing_command_fails(tmp_path):
    make_runs(tmp_path)
    (tmp_path / "psrr.cmd").unlink()
    with pytest.raises(characterise.Missing, match="command"):
        characterise.write(tmp_path, tmp_path / "out.rst")


def test_main_fails_on_a_missing_run(tmp_path, capsys):
    assert characterise.main([str(tmp_path / "nothing"), str(tmp_path / "out.rst")]) == 1
    assert not (tmp_path / "out.rst").exists()


def test_each_stamp_names_the_extracted_blocks(tmp_path):
    make_runs(tmp_path)
    for run in (tmp_path / "psrr" / "spec" / "psrr").iterdir():
        netlist = run / "cells.spice"
        netlist.write_text(netlist.read_text() + "* fbamp, extracted by Magic\n")
    target = tmp_path / "characterisation.rst"
    characterise.write(tmp_path, target)
    text = target.read_text()
    assert text.count("``cells.spice``): fbamp, shadow_core;") == 1
    assert text.count("``cells.spice``): shadow_core;") == 3


def test_runs_that_extract_different_blocks_fail(tmp_path):
    make_runs(tmp_path)
    netlist = tmp_path / "psrr" / "spec" / "psrr" / "ss_hot" / "cells.spice"
    netlist.write_text(netlist.read_text() + "* bias, extracted by Magic\n")
    with pytest.raises(characterise.Missing, match="one set of extracted blocks"):
        characterise.write(tmp_path, tmp_path / "out.rst")
