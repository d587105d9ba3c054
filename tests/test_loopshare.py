"""The loop's mismatch contributions (shadowband.loopshare): the kit's threshold mismatch by
bin, the groups found in a netlist, the deck's variant, and the table from a run's output.
The inputs are tests/cases/loopshare_*, written for these tests (made-up kit figures); one
test reads the kit under $PDK_ROOT for the devices the bench moves."""

import math
import os
from pathlib import Path

import pytest

from shadowband import loopshare
from shadowband.loopshare import BenchError, Missing

CASES = Path(__file__).parent / "cases"
NFET, LVT, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8"


# THE KIT

def test_a_device_takes_the_parameter_of_its_own_bin():
    kit = loopshare.Kit(CASES / "loopshare_kit", "tt")
    sigma, slope, _ = kit.sigma(NFET, 4, 1)
    assert slope == "sky130_fd_pr__nfet_01v8__vth0_slope"
    assert sigma == pytest.approx(4.0e-3 / 2)
    sigma, slope, _ = kit.sigma(NFET, 2, 6)
    assert slope == "sky130_fd_pr__nfet_01v8__vth0_slope1"
    assert sigma == pytest.approx(8.0e-3 / math.sqrt(12))


def test_a_device_on_a_bins_edge_is_in_the_bin_above():
    # as ngspice picks it: lmin <= L < lmax
    _, slope, _ = loopshare.Kit(CASES / "loopshare_kit", "tt").sigma(NFET, 2, 4)
    assert slope.endswith("vth0_slope1")


def test_a_device_outside_every_bin_fails():
    with pytest.raises(BenchError, match="0 bins"):
        loopshare.Kit(CASES / "loopshare_kit", "tt").sigma(NFET, 2, 10)


def test_a_bin_without_a_mismatch_term_fails():
    with pytest.raises(BenchError, match="no mismatch term"):
        loopshare.Kit(CASES / "loopshare_kit", "tt").sigma(PFET, 2, 1)


def test_a_missing_kit_file_fails():
    with pytest.raises(BenchError, match="no such file"):
        loopshare.Kit(CASES / "loopshare_kit", "ss").sigma(NFET, 4, 1)
    with pytest.raises(BenchError, match="not a device"):
        loopshare.Kit(CASES / "loopshare_kit", "tt").sigma("nokit_nfet", 4, 1)


def test_the_installed_kit_gives_the_devices_their_parameters():
    # the kit on this machine, for sizes the bench moves: the servo's pair (lvt w 8 l 4) sits
    # in a bin of its own parameter; the replica's pfet mirrors at L 0.5 in the bin above it
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    kit = loopshare.Kit(Path(root) / loopshare.KIT_FOLDER, "tt")
    cases = [(NFET, 7, 1, "sky130_fd_pr__nfet_01v8__vth0_slope", 3.356e-3),
             (LVT, 2, 0.5, "sky130_fd_pr__nfet_01v8_lvt__vth0_slope", 5.456e-3),
             (LVT, 8, 4, "sky130_fd_pr__nfet_01v8_lvt__vth0_slope2", 7.456e-3),
             (PFET, 1.6, 0.5, "sky130_fd_pr__pfet_01v8__vth0_slope", 5.856e-3)]
    for model, w, l, slope, value in cases:
        sigma, found, _ = kit.sigma(model, w, l)
        assert found == slope
        assert sigma == pytest.approx(value / math.sqrt(w * l))


# THE NETLIST

def netlist_and_deck():
    return CASES / "loopshare_netlist.spice", (CASES / "loopshare_deck.sp").read_text()


def test_devices_are_found_by_instance_path():
    netlist, deck = netlist_and_deck()
    top, cells = loopshare.top_level(deck), loopshare.cells_of(deck, netlist)
    device = loopshare.resolve("xdut.xrep.xmt1", top, cells)
    assert (device.model, device.w, device.l) == (NFET, 7, 1)
    assert device.instance() == "m.xdut.xrep.xmt1.msky130_fd_pr__nfet_01v8"
    assert loopshare.resolve("xvd", top, cells).w == 10


@pytest.mark.parametrize("path, message", [
    ("xdut.xrep.xmt3", "no instance xdut.xrep.xmt3"),
    ("xdut.xrep2.xmt1", "no instance xdut.xrep2"),
    ("xdut.xrsn", "not one of the kit's devices"),
    ("xdut.xsn", "m=2"),
    ("xdut.xrep", "not one of the kit's devices"),
])
def test_a_device_not_in_the_netlist_fails(path, message):
    netlist, deck = netlist_and_deck()
    with pytest.raises(BenchError, match=message):
        loopshare.resolve(path, loopshare.top_level(deck), loopshare.cells_of(deck, netlist))


def test_a_group_on_a_slaves_probe_fails():
    with pytest.raises(BenchError, match="slave"):
        loopshare.check_groups([("probe", "a probe's tails", ["xpa.xmt1"], [])])


def test_a_device_in_two_groups_fails():
    with pytest.raises(BenchError, match="named twice"):
        loopshare.check_groups([("a", "a", ["xdut.xsa"], []), ("b", "b", ["xdut.xsb"], ["xdut.xsa"])])


def test_the_projects_groups_pass_their_own_check():
    loopshare.check_groups()


def test_a_groups_sigma_is_its_two_sides_difference():
    netlist, deck = netlist_and_deck()
    kit = loopshare.Kit(CASES / "loopshare_kit", "tt")
    groups = [("tails", "tails", ["xdut.xrep.xmt1", "xdut.xrep.xmt2"], []),
              ("servo", "servo pair", ["xdut.xsa"], ["xdut.xsb"])]
    tails, servo = loopshare.plan(deck, netlist, kit, groups)
    # two like devices in parallel: one device's sigma over sqrt(2)
    assert tails.sigma == pytest.approx(4.0e-3 / math.sqrt(7) / math.sqrt(2))
    # w 8 l 4 against w 2 l 4 (bin of vth0_slope1)
    assert servo.sigma == pytest.approx(math.hypot(8.0e-3 / math.sqrt(32), 8.0e-3 / math.sqrt(8)))
    assert [device.path for device in servo.moved] == ["xdut.xsa"]


def test_parallel_devices_are_weighted_by_w_over_l():
    devices = [loopshare.Device("a", NFET, 3, 1), loopshare.Device("b", NFET, 1, 1)]
    assert loopshare.side_sigma(devices, [1.0, 2.0]) == pytest.approx(math.sqrt(0.75 ** 2 + (0.25 * 2) ** 2))


# THE DECKS

def test_the_variant_sets_delvto_before_the_first_analysis_and_reads_it_back():
    _, deck = netlist_and_deck()
    devices = [loopshare.Device("xdut.xrep.xmt1", NFET, 7, 1), loopshare.Device("xdut.xrep.xm6", PFET, 1.6, 0.5)]
    text = loopshare.variant(deck, devices, 0.002, "group test").splitlines()
    start = text.index(".control")
    assert text[start + 2] == "alter @m.xdut.xrep.xmt1.msky130_fd_pr__nfet_01v8[delvto]=0.002"
    assert text[start + 3] == "alter @m.xdut.xrep.xm6.msky130_fd_pr__pfet_01v8[delvto]=-0.002"
    assert text.index("tran 0.1n 1u") > start + 3
    end = text.index(".endc")
    assert text[end - 1] == 'echo "delvto_set_1 = $&lsdv1"'


def test_a_deck_with_two_control_blocks_fails():
    _, deck = netlist_and_deck()
    with pytest.raises(BenchError, match="2 .control"):
        loopshare.variant(deck + ".control\n.endc\n", [], 0.001, "t")


def test_the_check_deck_lowers_each_gate_drive_by_the_shift():
    text = loopshare.check_deck("header.spice", [(NFET, 7, 1, 0.001), (PFET, 1.6, 0.5, 0.009)])
    assert "vs0 gs0 g0 -0.001\n" in text       # nfet: gate lower
    assert "vs1 gs1 g1 0.009\n" in text        # pfet: gate higher
    assert "alter @m.xdv0.msky130_fd_pr__nfet_01v8[delvto]=0.001\n" in text
    assert "alter @m.xdv1.msky130_fd_pr__pfet_01v8[delvto]=-0.009\n" in text
    assert "xdv1 ddv1 g1 vdd vdd sky130_fd_pr__pfet_01v8" in text


def test_a_run_that_did_not_lock_fails():
    figures = dict(gm_us=116, itune_ua=10, pn_mv=-1, lock_us=6.5, final_after_tau=7)
    assert loopshare.tune_figures(dict(figures), "base", "log", 15)["gm_us"] == 116
    with pytest.raises(BenchError, match="not within 15 us"):
        loopshare.tune_figures(dict(figures, lock_us=16), "base", "log", 15)
    with pytest.raises(BenchError, match="fewer than 5"):
        loopshare.tune_figures(dict(figures, final_after_tau=3), "base", "log", 15)
    with pytest.raises(BenchError, match="no itune_ua"):
        loopshare.tune_figures({k: v for k, v in figures.items() if k != "itune_ua"}, "base", "log", 15)


# THE TABLE

def log_text():
    return (CASES / "loopshare_log.txt").read_text()


def test_the_log_gives_each_group_its_figures():
    groups, figures = loopshare.read_log(log_text())
    assert [group["name"] for group in groups] == ["rep_tails", "servo_pair", "vbnt_diode"]
    assert groups[1]["moved"] == ["xdut.xsa"] and groups[1]["against"] == ["xdut.xsb"]
    assert groups[0]["against"] == []
    assert groups[1]["gm_pct"] == pytest.approx(-1.3799)
    assert groups[1]["kit"] == ["sky130_fd_pr__nfet_01v8_lvt W 8 L 4 um, sky130_fd_pr__nfet_01v8_lvt__vth0_slope2: "
                                "1.32 mV a device"]
    assert figures["f0_share_pct"] == pytest.approx(1.7417)


def test_an_unparsed_line_fails():
    with pytest.raises(Missing, match="line 10: not a figure"):
        loopshare.read_log((CASES / "loopshare_log_garbled.txt").read_text())


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("itune_pct_servo_pair = -1.9128\n", ""), "no itune_pct_servo_pair"),
    (lambda text: text.replace("f0_share_pct = 1.7417\n", ""), "no f0_share_pct"),
    (lambda text: text.replace("gm_rss_pct = 1.7417", "gm_rss_pct = 1.5"), "root sum of squares"),
    (lambda text: text + "gm_pct_servo_mirror = 1\n", "no group servo_mirror"),
    (lambda text: text + "gm_us = 117\n", "gm_us twice"),
    (lambda text: text.replace("1.32 mV", "1.32"), "unreadable kit entry"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("group")), "no group"),
])
def test_a_log_short_of_a_figure_or_inconsistent_fails(edit, message):
    with pytest.raises(Missing, match=message):
        loopshare.read_log(edit(log_text()))


def make_run(folder, revision="1a2b3c4\n", command="signoff sim characterise/characterise.toml loop_share "
             "--corner tt --samples 0 -j 1 --out build/loop_share/run\n"):
    run = folder / "run" / "spec" / "loop_share" / "tt"
    run.mkdir(parents=True)
    (run / "command.log").write_text(log_text())
    (run / "cells.spice").write_text("* bias, extracted by Magic\n.subckt bias a b\n.ends\n")
    if revision is not None:
        (folder / "revision").write_text(revision)
    (folder / "command").write_text(command)
    return folder


def test_the_table_names_its_run_and_holds_every_group(tmp_path):
    out = tmp_path / "loop_share.rst"
    assert loopshare.main(["table", str(make_run(tmp_path / "share")), str(out)]) == 0
    text = out.read_text()
    assert "revision 1a2b3c4" in text
    assert "``signoff sim characterise/characterise.toml loop_share --corner tt" in text
    assert "bias as its extraction" in text
    for row in ["   * - the replica's tails\n     - xdut.xrep.xmt1 xdut.xrep.xmt2\n     - 0.897\n     - +1.063\n",
                "   * - the servo's pair\n     - xdut.xsa against xdut.xsb\n     - 1.86\n     - -1.380\n",
                "   * - root sum of squares\n     - \n     - \n     - 1.742\n     - 2.422\n"]:
        assert row in text
    assert "1.74%, over the budget of 1.5%" in text


def test_a_run_without_its_revision_or_log_fails(tmp_path, capsys):
    out = tmp_path / "loop_share.rst"
    assert loopshare.main(["table", str(make_run(tmp_path / "a", revision=None)), str(out)]) == 1
    assert "no revision" in capsys.readouterr().err
    assert loopshare.main(["table", str(tmp_path / "nothing"), str(out)]) == 1
    assert not out.exists()


def test_the_bench_outside_signoff_fails(monkeypatch, capsys):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_PROCESS"):
        monkeypatch.delenv(key, raising=False)
    assert loopshare.main([]) == 1
    assert "signoff's command bench" in capsys.readouterr().err
