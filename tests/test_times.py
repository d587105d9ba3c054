"""Bench times: deck runs and command-bench runs."""
import os

import pytest

from shadowband import times


def touch(path, mtime):
    path.write_text("")
    os.utime(path, (mtime, mtime))


def test_deck_run(tmp_path):
    touch(tmp_path / "run.log.cmd", 100.0)
    touch(tmp_path / "run.log", 130.0)
    touch(tmp_path / "post.log", 135.0)
    assert times.run_seconds(tmp_path) == pytest.approx(35.0)


def test_command_run(tmp_path):
    touch(tmp_path / "command.log.cmd", 100.0)
    touch(tmp_path / "command.log", 150.0)
    assert times.run_seconds(tmp_path) == pytest.approx(50.0)


def test_run_without_log_fails(tmp_path):
    touch(tmp_path / "command.log.cmd", 100.0)
    with pytest.raises(FileNotFoundError):
        times.run_seconds(tmp_path)
