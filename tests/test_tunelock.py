"""The table of tune's locked control (benches/tune_lock.spice) from a make tune-lock run."""

import pytest

from shadowband import tunelock

CORNERS = (("tt", 1.8, 27), ("ss_cold", 1.62, -40), ("ss_hot", 1.62, 85), ("ff_hot", 1.98, 85), ("ff_cold", 1.98, -40))


def limits(tmp_path, corners=CORNERS, lock_max=15):
    """A configuration as the project's: corners in an included file, the row lock_tune its own."""
    (tmp_path / "signoff").mkdir(exist_ok=True)
    text = 'kind = "analog"\n'
    for name, vdd, temp in corners:
        text += f'[[corner]]\nname = "{name}"\nprocess = "tt"\nvdd = {vdd}\ntemp = {temp}\n'
    (tmp_path / "signoff" / "macro.limits.toml").write_text(text)
    config = tmp_path / "signoff" / "macro.toml"
    row = f'[[spec]]\nname = "lock_tune"\nfigure = "tune.lock_us"\nmax = {lock_max}\n' if lock_max is not None else ""
    config.write_text('include = "signoff/macro.limits.toml"\n' + row)
    return config


CLOCKS = (14400000.0, 16000000.0, 17600000.0)


def run(tmp_path, figures=None, skip=(), clocks=CLOCKS):
    folder = tmp_path / "lock"
    (folder / "run").mkdir(parents=True)
    (folder / "revision").write_text("abc1234\n")
    (folder / "command").write_text("signoff sim signoff/shadowband.toml tune --samples 0\n")
    for index, (name, _, _) in enumerate(CORNERS):
        if name in skip:
            continue
        # signoff's name for a run under --at fclk=...
        for clock in clocks:
            corner = folder / "run" / "spec" / "tune" / f"{name}_fclk_{clock}"
            corner.mkdir(parents=True)
            found = {"vctl_v": 0.8 + 0.01 * index + 1e-9 * (clock - 16e6), "p_v": 0.88, "n_v": 0.89, "lock_us": 3.5,
                     "final_after_tau": 8.0}
            found.update((figures or {}).get(name, {}))
            corner.joinpath("run.log").write_text("".join(f"{key} = {value}\n" for key, value in found.items() if value is not None))
    return folder


def test_one_group_a_corner_with_its_supply_and_temperature(tmp_path):
    out = tmp_path / "tune_lock.spice"
    assert tunelock.main([str(run(tmp_path)), str(limits(tmp_path)), str(out)]) == 0
    text = out.read_text()
    assert "abc1234" in text and "generated" in text
    # three groups a corner, at 14.4, 16 and 17.6 MHz in that order
    assert "vlk2v lk2v 0 dc 0.8\n" in text
    assert "vlk1v lk1v 0 dc 0.7984\n" in text
    assert "vlk1f lk1f 0 dc 1.44e+07\n" in text
    assert "vlk9s lk9s 0 dc 1.62\nvlk9t lk9t 0 dc 85\nvlk9f lk9f 0 dc 1.76e+07\n" in text
    assert "vlk15t lk15t 0 dc -40\n" in text
    assert "vlk5p lk5p 0 dc 0.88\nvlk5n lk5n 0 dc 0.89\n" in text
    assert text.count(" dc ") == 90


def test_a_clock_without_a_run_fails(tmp_path, capsys):
    out = tmp_path / "tune_lock.spice"
    folder = run(tmp_path, clocks=(14400000.0, 16000000.0))
    assert tunelock.main([str(folder), str(limits(tmp_path)), str(out)]) == 1
    assert "1.76e+07" in capsys.readouterr().err
    assert not out.exists()


def test_a_corner_without_a_run_fails(tmp_path, capsys):
    out = tmp_path / "tune_lock.spice"
    assert tunelock.main([str(run(tmp_path, skip=("ss_hot",))), str(limits(tmp_path)), str(out)]) == 1
    assert "ss_hot" in capsys.readouterr().err
    assert not out.exists()


def test_a_run_without_p_or_n_fails(tmp_path, capsys):
    folder = run(tmp_path, figures={"ff_cold": {"n_v": None}})
    assert tunelock.main([str(folder), str(limits(tmp_path)), str(tmp_path / "out.spice")]) == 1
    assert "n_v" in capsys.readouterr().err


def test_a_run_that_did_not_lock_fails(tmp_path, capsys):
    folder = run(tmp_path, figures={"tt": {"lock_us": 16.2}})
    assert tunelock.main([str(folder), str(limits(tmp_path)), str(tmp_path / "out.spice")]) == 1
    assert "lock 16.2 us, not within 15 us" in capsys.readouterr().err


def test_the_lock_bound_is_the_row_lock_tune(tmp_path, capsys):
    folder = run(tmp_path, figures={"tt": {"lock_us": 9.5}})
    out = tmp_path / "out.spice"
    assert tunelock.main([str(folder), str(limits(tmp_path, lock_max=9)), str(out)]) == 1
    assert "not within 9 us (row lock_tune)" in capsys.readouterr().err
    assert tunelock.main([str(folder), str(limits(tmp_path, lock_max=10)), str(out)]) == 0


def test_a_configuration_without_the_row_lock_tune_fails(tmp_path, capsys):
    assert tunelock.main([str(run(tmp_path)), str(limits(tmp_path, lock_max=None)), str(tmp_path / "out.spice")]) == 1
    assert "no single row lock_tune" in capsys.readouterr().err


def test_two_corners_the_deck_cannot_tell_apart_fail(tmp_path, capsys):
    twins = CORNERS[:4] + (("fs_hot", 1.62, 85),)
    assert tunelock.main([str(run(tmp_path)), str(limits(tmp_path, twins)), str(tmp_path / "out.spice")]) == 1
    assert "share a supply and a temperature" in capsys.readouterr().err


@pytest.mark.parametrize("count", [4, 6])
def test_a_corner_count_the_deck_does_not_read_fails(tmp_path, capsys, count):
    extra = (("sf_hot", 1.7, 100),)
    corners = (CORNERS + extra)[:count]
    assert tunelock.main([str(run(tmp_path)), str(limits(tmp_path, corners)), str(tmp_path / "out.spice")]) == 1
    assert "the benches read 5" in capsys.readouterr().err


def test_the_committed_table_holds_every_locked_corner():
    # the benches find a corner's group by its supply, temperature and clock; a corner
    # without one would lock from a wake, slower, and its table entry would be silently
    # missing. Groups run corner by corner, each at 14.4, 16 and 17.6 MHz
    from pathlib import Path

    root = Path(__file__).resolve().parent.parent
    table = (root / "benches" / "tune_lock.spice").read_text()
    values = {}
    for line in table.splitlines():
        if line.startswith("vlk"):
            name, _, _, _, value = line.split()
            values[name] = float(value)
    index = 0
    for _, vdd, temp in tunelock.corners(root / "signoff" / "shadowband.toml"):
        for clock in tunelock.CLOCKS:
            index += 1
            assert values[f"vlk{index}s"] == pytest.approx(vdd)
            assert values[f"vlk{index}t"] == pytest.approx(temp)
            assert values[f"vlk{index}f"] == pytest.approx(clock)
            assert 0.15 < values[f"vlk{index}v"] < vdd - 0.15
    assert index == tunelock.GROUPS
    assert "generated by python -m shadowband.tunelock" in table


def test_at_the_clocks_ends_a_lock_past_the_bound_that_settled_is_written(tmp_path):
    # the row lock_tune bounds the lock at 16 MHz; at 14.4 and 17.6 MHz the run must have
    # settled inside its record
    folder = run(tmp_path)
    log = folder / "run" / "spec" / "tune" / "ss_hot_fclk_17600000.0" / "run.log"
    log.write_text(log.read_text().replace("lock_us = 3.5", "lock_us = 16.3").replace("final_after_tau = 8.0", "final_after_tau = 1.4"))
    out = tmp_path / "out.spice"
    assert tunelock.main([str(folder), str(limits(tmp_path)), str(out)]) == 0
    assert "* ss_hot at 17.6 MHz: locked in 16.3 us" in out.read_text()


def test_at_the_clocks_ends_an_unsettled_run_fails(tmp_path, capsys):
    folder = run(tmp_path, figures={"ff_cold": {"final_after_tau": -0.5}})
    assert tunelock.main([str(folder), str(limits(tmp_path)), str(tmp_path / "out.spice")]) == 1
    assert "not settled" in capsys.readouterr().err
