"""make tuned's table of the model in TUNE = 1: it reads the model bench's figures at every corner."""

import pytest

from shadowband import tuned

FIGURES = dict(f0_err_pct=0.94, tune_gm_us=116.68, tune_g_target_us=112.61,
               tune_gm_over_target_pct=3.6, tune_target_f0_err_pct=4.33, tune_f0_err_pct=0.85,
               model_tune_f0_c0_mhz=12.25, model_tune_f0_c1_mhz=15.07, model_tune_f0_c2_mhz=19.48,
               model_tune_f0_c3_mhz=26.02, tune_f0_c0_mhz=12.35, tune_f0_c1_mhz=15.18,
               tune_f0_c2_mhz=19.57, tune_f0_c3_mhz=25.99)


def write_runs(folder, figures=FIGURES, corners=tuned.CORNERS):
    for corner in corners:
        run = folder / corner
        run.mkdir(parents=True)
        (run / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
    return folder


def test_model_rows_in_the_tables_order(tmp_path):
    rows = tuned.model(write_runs(tmp_path))
    assert [row[0] for row in rows] == list(tuned.CORNERS)
    corner, target, gm, err, err_target, err0, *f0 = rows[0]
    assert (target, gm, err, err_target, err0) == pytest.approx((112.61, 116.68, 0.85, 4.33, 0.94))
    assert f0 == pytest.approx([12.25, 15.07, 19.48, 26.02, 12.35, 15.18, 19.57, 25.99])


@pytest.mark.parametrize("name", ["tune_gm_us", "tune_target_f0_err_pct", "tune_f0_c3_mhz"])
def test_a_missing_model_figure_fails(tmp_path, name):
    figures = {key: value for key, value in FIGURES.items() if key != name}
    with pytest.raises(KeyError, match=name):
        tuned.model(write_runs(tmp_path, figures))


def test_a_missing_corner_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="ff_cold"):
        tuned.model(write_runs(tmp_path, corners=tuned.CORNERS[:4]))
