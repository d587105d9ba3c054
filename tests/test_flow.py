"""The flow bench's parsing: shadowband.flow on the project's cases and stand-in tools.

The stand-in make and sta are short scripts written here; they run no flow. The real flow
runs in the flow bench itself (signoff sim signoff/shadowband.toml flow).
"""

import json
import sys
from pathlib import Path

import pytest

from shadowband import flow

CASES = Path(__file__).parent / "cases"
CLEAN_ROUTE = json.dumps({"detailedroute__route__drc_errors": 0})

FAKE_MAKE = """#!{python}
# stand-in for the project's make: flow-corners prints two corners, flow-orfs writes a
# finished flow into the work folder unless FAKE_FLOW says otherwise
import os, sys
from pathlib import Path
target = sys.argv[-1]
work = Path(os.environ["FAKE_WORK"])
mode = os.environ.get("FAKE_FLOW", "ok")
if target == "flow-corners":
    print("CORNERS: slow fast")
    print("SLOW_LIB_FILES: /lib/flow_sta_slow.lib")
    print("FAST_LIB_FILES: /lib/flow_sta_fast.lib")
    sys.exit(0)
if target != "flow-orfs":
    sys.exit(f"fake make: unknown target {{target}}")
if mode == "fail":
    print("[ERROR GPL-0305] stand-in failure")
    sys.exit(2)
if mode == "silent":
    sys.exit(0)
results = work / "results/sky130hd/ctrl/base"
results.mkdir(parents=True)
# the RTL stands in for the routed netlist, so the logic benches have a ctrl to run
netlist = Path({rtl!r}).read_text()
if mode == "dead":
    netlist = netlist.replace("assign pdo = pd;", "assign pdo = 1'b0;")
(results / "6_final.v").write_text(netlist)
(results / "6_final.spef").write_text("*SPEF stand-in")
(work / "ctrl.v").write_text(netlist)
(work / "logs/sky130hd/ctrl/base").mkdir(parents=True)
(work / "logs/sky130hd/ctrl/base/5_2_route.json").write_text({route!r})
(work / "reports/sky130hd/ctrl/base").mkdir(parents=True)
(work / "reports/sky130hd/ctrl/base/5_route_drc.rpt").write_text("")
"""

FAKE_STA = """#!{python}
# stand-in for OpenSTA: prints the case named by the corner's Liberty file
import os, sys
from pathlib import Path
name = Path(os.environ["FLOW_STA_LIB"]).stem
print(Path({cases!r}, name + ".txt").read_text())
"""


@pytest.fixture
def tools(tmp_path, monkeypatch):
    work = tmp_path / "work"
    make = tmp_path / "make"
    make.write_text(FAKE_MAKE.format(python=sys.executable, route=CLEAN_ROUTE,
                                     rtl=str(Path(__file__).parent.parent / "rtl" / "ctrl.sv")))
    sta = tmp_path / "sta"
    sta.write_text(FAKE_STA.format(python=sys.executable, cases=str(CASES)))
    for script in (make, sta):
        script.chmod(0o755)
    monkeypatch.setenv("FAKE_WORK", str(work))
    return ["--work", str(work), "--make", str(make), "--sta", str(sta)]


def figures(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


def test_sta_corner_read():
    assert flow.parse_sta((CASES / "flow_sta_slow.txt").read_text()) == (5.87, 0.7906)


@pytest.mark.parametrize("case", ["flow_sta_garbled.txt", "flow_sta_no_paths.txt",
                                  "flow_sta_unannotated.txt", "empty.txt"])
def test_sta_case_fails(case):
    with pytest.raises(flow.FlowError):
        flow.parse_sta((CASES / case).read_text())


def test_sta_warning_fails():
    text = (CASES / "flow_sta_slow.txt").read_text()
    with pytest.raises(flow.FlowError):
        flow.parse_sta(text + "Warning: flow/ctrl/constraint.sdc line 9, port 'cod0' not found.\n")


def test_sta_repeated_slack_line_fails():
    text = (CASES / "flow_sta_slow.txt").read_text()
    text = text.replace("worst slack min 0.7906", "worst slack max 0.7906")
    with pytest.raises(flow.FlowError):
        flow.parse_sta(text)


def test_route_count_matches_report():
    metrics = json.dumps({"detailedroute__route__drc_errors": 2})
    assert flow.parse_route(metrics, (CASES / "flow_drc_two.rpt").read_text()) == 2
    assert flow.parse_route(CLEAN_ROUTE, "") == 0


@pytest.mark.parametrize("metrics, report", [
    (json.dumps({"detailedroute__route__drc_errors": 0}), (CASES / "flow_drc_two.rpt").read_text()),
    (json.dumps({"detailedroute__route__wirelength": 410}), ""),
    (json.dumps({"detailedroute__route__drc_errors": "N/A"}), ""),
    ('{"detailedroute__route__drc_errors": 0', ""),
])
def test_route_unreadable_fails(metrics, report):
    with pytest.raises(flow.FlowError):
        flow.parse_route(metrics, report)


def test_corner_libs():
    text = "CORNERS: slow fast\nSLOW_LIB_FILES: /a/ss.lib\nFAST_LIB_FILES: /a/ff.lib\n"
    assert flow.parse_corner_libs(text) == {"slow": ["/a/ss.lib"], "fast": ["/a/ff.lib"]}
    with pytest.raises(flow.FlowError):
        flow.parse_corner_libs("CORNERS: slow fast\nSLOW_LIB_FILES: /a/ss.lib\n")
    with pytest.raises(flow.FlowError):
        flow.parse_corner_libs(text + "make: *** No rule to make target\n")


def test_run_prints_worst_of_both_corners(tools, capsys):
    assert flow.main(["run", *tools]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["setup_slack_ns"] == "5.8700"
    assert printed["hold_slack_ns"] == "0.4130"
    assert printed["route_violations"] == "0"
    assert printed["netlist_failures"] == "0"
    assert printed["netlist_unknown_outputs"] == "0"
    assert float(printed["wall_s"]) >= 0


def test_routed_netlist_runs_the_logic_benches(tools, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_FLOW", "dead")
    assert flow.main(["run", *tools]) == 0
    printed = figures(capsys.readouterr().out)
    assert int(printed["netlist_failures"]) > 0


@pytest.mark.parametrize("mode", ["fail", "silent"])
def test_failed_flow_prints_no_figure(tools, monkeypatch, capsys, mode):
    monkeypatch.setenv("FAKE_FLOW", mode)
    assert flow.main(["run", *tools]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "flow: error:" in err


def test_missing_report_fails(tools, capsys):
    assert flow.main(["run", *tools]) == 0
    capsys.readouterr()
    work = Path(tools[1])
    (work / "reports/sky130hd/ctrl/base/5_route_drc.rpt").unlink()
    assert flow.main(["report", *tools]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "missing report" in err


def test_report_without_a_flow_fails(tools, capsys):
    assert flow.main(["report", *tools]) == 1
    assert capsys.readouterr().out == ""


def test_missing_sta_fails(tools, tmp_path, capsys):
    tools[-1] = str(tmp_path / "no_sta_here")
    assert flow.main(["run", *tools]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "not found" in err
