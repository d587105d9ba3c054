import pytest

from shadowband import spread

LINES = "f0_c0_mhz = {f0}\nratio_c3_c0 = {ratio}\nq_max = {q}\nvout_c0_v = {vout}\n"


def write_samples(folder, values):
    for index, (f0, ratio, q, vout) in enumerate(values, start=1):
        run = folder / f"tt_sample_{index}"
        run.mkdir(parents=True)
        (run / "run.log").write_text("Circuit: shadowband ac\n" + LINES.format(f0=f0, ratio=ratio, q=q, vout=vout))


def test_known_spread_in_either_order(tmp_path):
    values = [(12.0, 1.5, 3.0, 0.90), (14.0, 1.7, 3.4, 0.92), (10.0, 1.6, 3.2, 0.88)]
    for order, folder in ((values, tmp_path / "a"), (values[::-1], tmp_path / "b")):
        write_samples(folder, order)
        count, result = spread.spread(folder)
        assert count == 3
        mean, sigma, least, greatest = result["f0_c0_mhz"]
        assert mean == pytest.approx(12.0)
        assert sigma == pytest.approx(2.0)
        assert (least, greatest) == (10.0, 14.0)
        assert result["vout_c0_v"][2:] == (0.88, 0.92)


def test_sample_ten_is_not_read_as_one(tmp_path):
    write_samples(tmp_path, [(float(index), 1.5, 3.0, 0.9) for index in range(1, 11)])
    _, result = spread.spread(tmp_path)
    assert result["f0_c0_mhz"][3] == 10.0


def test_missing_figure_fails(tmp_path):
    write_samples(tmp_path, [(12.0, 1.5, 3.0, 0.9), (12.5, 1.6, 3.1, 0.91)])
    log = tmp_path / "tt_sample_2" / "run.log"
    log.write_text(log.read_text().replace("q_max = 3.1\n", "q_max = nan\n"))
    with pytest.raises(KeyError):
        spread.spread(tmp_path)


def test_no_samples_or_no_log_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        spread.spread(tmp_path)
    (tmp_path / "tt_sample_1").mkdir()
    (tmp_path / "tt_sample_2").mkdir()
    with pytest.raises(FileNotFoundError):
        spread.spread(tmp_path)
    assert spread.main([str(tmp_path)]) == 1
