"""The budget of f0 at code 0 in TUNE = 1 (shadowband/crossings.py) on made-up corners."""

import math
from pathlib import Path

import pytest

from shadowband import crossings, model


def point(scale=1.0, process=1.0, k=8.29, pn=-1.1, l0=1.1, gm=116.7, f0=12.35, f0_model=12.2):
    """A corner's figures: every MIM part times `scale`, every transistor part times `process`."""
    return dict(
        cs=dict(mim=0.713 * scale, gate=0.103 * process, switch_gate=0.017 * process,
                junction=0.019 * process, rest=0.028),
        c1=dict(mim=1.40 * scale, devices=0.08 * process, fixed=0.62),
        c2=dict(mim=1.95 * scale, fixed=0.11),
        l0=l0, k_sampled=k, dv_mv=9.25, pn_mv=pn, gm_us=gm, gm_err_pct=3.6,
        f0_model_mhz=f0_model, f0_mhz=f0, f0_iref_mhz=12.1, drift_mv=0.5,
    )


def total(terms):
    return sum(terms.values())


def test_the_terms_add_up_to_the_log_of_f0_against_the_centre():
    reference = point()
    moved = point(scale=0.89, process=0.95, k=8.2, pn=-2.0, l0=1.01, gm=110.0, f0=11.8, f0_model=11.7)
    for here in (reference, moved):
        terms = crossings.budget_terms(here, reference)
        assert total(terms) == pytest.approx(100 * math.log(here["f0_mhz"] * 1e6 / model.CENTRE0), abs=1e-9)


def test_at_the_reference_corner_no_capacitor_part_moves():
    reference = point()
    terms = crossings.budget_terms(reference, reference)
    moved = [key for key in terms if key.startswith(("cs_", "c1_", "c2_")) and abs(terms[key]) > 1e-12]
    assert moved == []
    cs = sum(reference["cs"].values())
    ratio = cs / math.sqrt(sum(reference["c1"].values()) * sum(reference["c2"].values()))
    assert terms["centre"] == pytest.approx(100 * math.log(ratio / crossings.centred_ratio()))


def test_a_fixed_part_takes_no_term_and_the_parts_add_to_the_capacitor():
    reference, moved = point(), point(scale=1.115, process=1.04)
    terms = crossings.budget_terms(moved, reference)
    assert terms["c1_fixed"] == 0.0 and terms["c2_fixed"] == 0.0 and terms["cs_rest"] == 0.0
    cs = sum(terms[key] for key in terms if key.startswith("cs_"))
    assert cs == pytest.approx(100 * math.log(sum(moved["cs"].values()) / sum(reference["cs"].values())))
    c1 = sum(terms[key] for key in terms if key.startswith("c1_"))
    assert c1 == pytest.approx(-50 * math.log(sum(moved["c1"].values()) / sum(reference["c1"].values())))


def test_capacitors_that_all_move_alike_cancel():
    reference = point()
    moved = point()
    for cap in ("cs", "c1", "c2"):
        moved[cap] = {part: value * 1.1 for part, value in reference[cap].items()}
    terms = crossings.budget_terms(moved, reference)
    assert sum(terms[key] for key in terms if key.startswith(("cs_", "c1_", "c2_"))) == pytest.approx(0, abs=1e-9)


def test_loop_terms_against_their_plan_values():
    terms = crossings.budget_terms(point(k=8.0, pn=0.0, l0=1.1), point())
    assert terms["k"] == 0.0 and terms["offset"] == 0.0 and terms["l0"] == 0.0
    # a negative p - n lowers the locked gm by about its share of 2*K*dV
    terms = crossings.budget_terms(point(k=8.0, pn=-1.48), point())
    assert terms["offset"] == pytest.approx(100 * math.log(1 - 1.48 / (2 * 8.0 * 9.25)))
    # L0 enters through sqrt(1 + L0)
    terms = crossings.budget_terms(point(l0=1.2), point())
    assert terms["l0"] == pytest.approx(100 * math.log(math.sqrt(2.2 / 2.1)))


def test_the_centred_ratio_puts_f0_on_12_4_mhz():
    ratio = crossings.centred_ratio()
    f0 = crossings.K_COUNT * crossings.FCLK * ratio * math.sqrt(1 + model.LOOP0) / (2 * math.pi)
    assert f0 == pytest.approx(12.4e6)


def test_the_rows_need_the_reference_corner():
    with pytest.raises(KeyError):
        crossings.budget_rows({"ss_hot": point()}, ["ss_hot"])


def test_the_rows_hold_every_corner_and_close():
    points = {"tt": point(), "ss_lowrc_hot": point(scale=0.89, process=0.95, f0=11.8)}
    rows, sums, error = crossings.budget_rows(points, ["tt", "ss_lowrc_hot"])
    assert all(len(values) == 2 for _, values in rows)
    assert error[1] == pytest.approx(100 * (11.8 / 12.4 - 1))
    assert sums[1] == pytest.approx(100 * math.log(11.8 / 12.4))


def test_a_missing_figure_fails(tmp_path):
    runs = tmp_path / "runs"
    for bench, lines in (("tune", ["cs_pf = 0.88", "k_sampled = 8.29"]),
                         ("cs_parts", ["cs_mim_pf = 0.713"]),
                         ("tuned_ac", ["f0_c0_mhz = 12.35"])):
        folder = runs / bench / "tt"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("\n".join(lines) + "\n")
    with pytest.raises(KeyError, match="no k_loaded"):
        crossings.corner_point(runs, {"name": "tt", "temp": 27})


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        crossings.corner_point(tmp_path / "runs", {"name": "tt", "temp": 27})


def test_the_commands_name_no_single_corner(tmp_path):
    (tmp_path / "tuned_ac.cmd").write_text(
        "signoff sim crossings/crossings.toml tuned_ac --corner tt --samples 0 --at full=0 -j 1"
        " --out /x/sim/tuned_ac.tt\n"
        "signoff sim crossings/crossings.toml tuned_ac --corner ss_cold --samples 0 --at full=0 -j 1"
        " --out /x/sim/tuned_ac.ss_cold\n")
    assert crossings._command(Path(tmp_path), "tuned_ac") == (
        "signoff sim crossings/crossings.toml tuned_ac --corner CORNER --samples 0 --at full=0 -j 1"
        " --out /x/sim/tuned_ac.CORNER")


def test_the_groups_hold_every_term_but_the_centring_once():
    keys = [key for _, group in crossings.GROUPS for key in group]
    terms = crossings.budget_terms(point(), point())
    assert sorted(keys) == sorted(set(terms) - {"centre"})


def test_the_moves_add_up_to_f0_s_move():
    points = {"tt": point(), "ss_lowrc_hot": point(scale=0.89, process=0.95, k=8.2, l0=1.01, f0=11.8)}
    moves = crossings.group_moves(points, "ss_lowrc_hot")
    assert sum(moves.values()) == pytest.approx(100 * math.log(11.8 / 12.35))
