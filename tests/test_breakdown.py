"""doc/power_breakdown.rst's writer, on run folders written here."""

from pathlib import Path

import pytest

from shadowband import breakdown
from shadowband.characterise import Missing

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold"]
COMMAND = ("signoff sim characterise/characterise.toml power_breakdown --schematic "
           "--corner tt,ss_cold,ss_hot,ff_hot,ff_cold --samples 0 -j 2 --out build/breakdown/run")


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    # the corners come from the configuration, whose includes are paths from the root
    monkeypatch.chdir(ROOT)


def make_runs(folder, drop=None, extracted=None):
    (folder / "revision").write_text("1a2b3c4\n")
    (folder / "command").write_text(COMMAND + "\n")
    for index, corner in enumerate(CORNERS):
        run = folder / "run" / "spec" / "power_breakdown" / corner
        run.mkdir(parents=True)
        values = {name: 0.001 * (index + 1) * (position + 1)
                  for position, (name, _) in enumerate(breakdown.BRANCHES)}
        if drop == corner:
            del values["ipd_logic_ua"]
        run.joinpath("run.log").write_text("".join(f"{k} = {v}\n" for k, v in values.items()))
        cell = "* bias, extracted by Magic" if extracted == corner else "* bias"
        run.joinpath("cells.spice").write_text(f"* The cells of bench power_breakdown\n{cell}\n")


def test_writes_the_table_with_its_run(tmp_path):
    make_runs(tmp_path)
    target = tmp_path / "out.rst"
    breakdown.write(tmp_path, target)
    text = target.read_text()
    assert COMMAND in text and "revision ``1a2b3c4``" in text
    for corner in CORNERS:
        assert f"   * - {corner}\n" in text
    # ff_hot's total (the fourth corner, first branch) in nA
    assert "   * - ff_hot\n     - 4.00\n" in text


def test_a_missing_figure_fails(tmp_path):
    make_runs(tmp_path, drop="ss_hot")
    with pytest.raises(Missing, match="ipd_logic_ua"):
        breakdown.write(tmp_path, tmp_path / "out.rst")


def test_an_extracted_run_fails(tmp_path):
    make_runs(tmp_path, extracted="tt")
    with pytest.raises(Missing, match="not a schematic run"):
        breakdown.write(tmp_path, tmp_path / "out.rst")


def test_a_missing_command_fails(tmp_path):
    make_runs(tmp_path)
    (tmp_path / "command").unlink()
    assert breakdown.main([str(tmp_path), str(tmp_path / "out.rst")]) == 1
    assert not (tmp_path / "out.rst").exists()
