import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from shadowband import logic
from shadowband.logic import LogicError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
FAULTS = Path(__file__).parent / "faults"
LIBERTY = Path("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")


# THE TWO VIEWS' PORTS

def rtl_ports(text):
    header = re.search(r"^module\s+ctrl\s*\((.*?)\);", text, re.MULTILINE | re.DOTALL).group(1)
    return re.findall(r"(?:input|output)\s+logic\s+(\w+)", header)


def spice_ports(text, cell):
    text = re.sub(r"\n\+", " ", text)
    line = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    return line.group(1).split()


def test_rtl_and_transistor_netlist_have_the_same_ports():
    rtl = rtl_ports((ROOT / "rtl" / "ctrl.sv").read_text())
    spice = spice_ports((ROOT / "spice" / "ctrl.spice").read_text(), "ctrl")
    assert spice[-2:] == ["vdd", "vss"]
    assert rtl == spice[:-2]
    assert rtl == ["pd", "code0", "code1", "clk", "tune", "mclk", "en0", "en1", "en2", "en3",
                   "enb0", "enb1", "enb2", "enb3", "pdo", "pdbo", "ck", "chp", "chpb", "seli",
                   "selt"]


# READING THE FIGURES

def test_figures_read():
    text = "mismatch at 40 ns: en2 = 0, expected 1\nchecks = 12\nfailures = 3\n"
    assert logic.parse_figures(text, ["failures", "checks"]) == {"failures": 3, "checks": 12}


@pytest.mark.parametrize("case", ["logic_figures_missing.txt", "logic_figures_garbled.txt",
                                  "logic_figures_repeated.txt", "empty.txt"])
def test_figures_missing_garbled_or_repeated_fail(case):
    with pytest.raises(LogicError):
        logic.parse_figures((CASES / case).read_text(), ["failures", "checks"])


# THE BENCHES ON THE RTL

def test_rtl_runs_both_benches(tmp_path):
    figures = logic.run(tmp_path)
    assert list(figures) == ["failures", "checks", "unknown_outputs", "reset_samples"]
    assert figures["checks"] > 1000 and figures["reset_samples"] > 1000
    assert (tmp_path / "ctrl_tb.log").is_file() and (tmp_path / "ctrl_reset_tb.log").is_file()


def test_planted_decoder_slip_is_counted(tmp_path):
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(ROOT / "rtl" / "ctrl.sv", copy / "rtl" / "ctrl.sv")
    subprocess.run(["patch", "-s", "-p1", "-i", str(FAULTS / "decoder_slip.patch")],
                   cwd=copy, check=True)
    out = logic.run_bench(logic.BENCH, "ctrl_tb", tmp_path, [], [copy / "rtl" / "ctrl.sv"])
    assert logic.parse_figures(out, ["failures", "checks"])["failures"] > 0


# A BENCH THAT CANNOT RUN OR BE READ FAILS

@pytest.mark.parametrize("case, says", [("logic_silent_tb.sv", "no figure line for failures"),
                                        ("logic_garbled_tb.sv", "unreadable figure line"),
                                        ("logic_unchecked_tb.sv", "made no check"),
                                        ("logic_fatal_tb.sv", "vvp failed")])
def test_bad_bench_output_fails(case, says, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(logic, "BENCH", CASES / case)
    assert logic.main(["--dir", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "failures =" not in captured.out
    assert says in captured.err


@pytest.mark.parametrize("case, says", [("logic_broken_netlist.v", "iverilog failed"),
                                        ("logic_power_netlist.v", "power pins"),
                                        ("no_such_netlist.v", "no netlist")])
def test_netlist_that_cannot_compile_fails(case, says, tmp_path, capsys):
    assert logic.main(["--netlist", str(CASES / case), "--dir", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "failures =" not in captured.out
    assert says in captured.err


def test_netlist_without_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(LogicError):
        logic.run(tmp_path, netlist=ROOT / "rtl" / "ctrl.sv")


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(LogicError, match="not installed"):
        logic.run(tmp_path)


# THE SAME BENCHES ON A GATE-LEVEL NETLIST

def test_yosys_netlist_runs_both_benches(tmp_path):
    pdk = os.environ["PDK_ROOT"]
    liberty = Path(pdk) / LIBERTY
    netlist = tmp_path / "ctrl_gates.v"
    script = (f"read_slang {ROOT / 'rtl' / 'ctrl.sv'}; synth -top ctrl; "
              f"dfflibmap -liberty {liberty}; abc -liberty {liberty}; opt_clean -purge; "
              f"write_verilog -noattr {netlist}")
    env = dict(os.environ, TMPDIR="/tmp", TERM=os.environ.get("TERM", "xterm"))
    subprocess.run(["yosys", "-q", "-p", script], check=True, env=env, timeout=300)
    assert "sky130_fd_sc_hd__" in netlist.read_text()
    figures = logic.run(tmp_path / "run", netlist=netlist, pdk_root=pdk)
    assert figures["checks"] > 1000 and figures["reset_samples"] > 1000
