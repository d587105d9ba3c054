"""doc/tuned.rst's tables from a make tuned run: the mismatch samples, the clock's range and the model in TUNE = 1."""

import pytest

from shadowband import tuned


def sample(folder, index, tuned_f0, iref_f0):
    run = folder / f"tt_full_0.0_sample_{index}"
    run.mkdir(parents=True)
    run.joinpath("post.log").write_text(
        f"f0_c0_mhz = {tuned_f0}\nf0_c0_iref_mhz = {iref_f0}\n"
        f"f0_c0_over_iref = {tuned_f0 / iref_f0}\nratio_c3_c0 = 2.1\n")


def test_the_loop_share_is_the_spread_of_the_ratio_on_the_same_draws(tmp_path):
    for index in range(1, 31):
        # untuned alternates +-2 %, tuned follows it half way
        step = 1 if index % 2 else -1
        sample(tmp_path, index, 12.4 * (1 + 0.01 * step), 12.0 * (1 + 0.02 * step))
    rows, correlation = tuned.mismatch(tmp_path)
    by_name = {row[0]: row for row in rows}
    assert rows[0][3] == pytest.approx(1.0, rel=0.05)
    assert rows[1][3] == pytest.approx(2.0, rel=0.05)
    # the ratio moves by about 1 % either way
    assert by_name["their ratio: the loop's share"][3] == pytest.approx(1.0, rel=0.05)
    assert correlation == pytest.approx(1.0)


def test_a_sample_without_f0_on_iref_fails(tmp_path):
    for index in range(1, 31):
        sample(tmp_path, index, 12.4, 12.0)
    (tmp_path / "tt_full_0.0_sample_7" / "post.log").write_text("f0_c0_mhz = 12.4\nratio_c3_c0 = 2.1\n")
    with pytest.raises(KeyError, match="f0_c0_iref_mhz"):
        tuned.mismatch(tmp_path)


def test_fewer_than_30_samples_fail(tmp_path):
    for index in range(1, 30):
        sample(tmp_path, index, 12.4, 12.0)
    with pytest.raises(FileNotFoundError, match="29 mismatch samples"):
        tuned.mismatch(tmp_path)


def clock_runs(folder, skip=None):
    for corner in tuned.CORNERS:
        for clock in tuned.FCLK:
            if (corner, clock) == skip:
                continue
            run = folder / f"{corner}_fclk_{clock}_full_0.0"
            run.mkdir(parents=True)
            f0 = 12.4 * clock / 16e6 * (1.02 if corner == "ss_hot" else 1.0)
            run.joinpath("post.log").write_text("".join(f"f0_c{code}_mhz = {f0 * (1 + 0.3 * code)}\n" for code in range(4)))


def test_the_clock_range_reads_every_corner_against_its_own_clock(tmp_path):
    clock_runs(tmp_path)
    rows = tuned.fclk(tmp_path)
    assert len(rows) == 15
    errors = {(row[0], row[1]): row[6] for row in rows}
    assert errors[("tt", 17.6)] == pytest.approx(0.0, abs=1e-9)
    assert errors[("ss_hot", 14.4)] == pytest.approx(2.0)


def test_a_missing_corner_and_clock_fails(tmp_path):
    clock_runs(tmp_path, skip=("ff_cold", 17.6e6))
    with pytest.raises(FileNotFoundError, match="ff_cold, fclk = 1.76e"):
        tuned.fclk(tmp_path)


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
