"""The model's equations, its error shares, and its command bench's readers."""

from dataclasses import replace
from math import pi, sqrt

import pytest

from shadowband import model, modelbench
from shadowband.measure import MeasureError, block_noise, figures_in

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def f0(design, code=0):
    return model.bandpass(design, code)["f0"]


def scaled(ota, factor):
    return replace(ota, gm=ota.gm * factor)


# THE IDEAL BIQUAD

@pytest.mark.parametrize("code", model.CODES)
def test_ideal_parameters_give_the_ideal_biquad(code):
    design = model.ideal()
    found = model.bandpass(design, code)
    c1, c2 = 1.94e-12, 1.92e-12       # 1.44 pF MIM and the 0.5 pF next stage; 1.92 pF MIM
    g = design.g1.gm
    assert design.gx.gm == pytest.approx(3 * g)
    w0 = sqrt(g * (g + design.gain[code] * 3 * g) / (c1 * c2))
    assert found["f0"] == pytest.approx(w0 / (2 * pi), rel=1e-4)
    assert found["f0"] == pytest.approx(model.ideal_f0(code, g, c1, c2, 1.1 / 3), rel=1e-4)
    assert found["q"] == pytest.approx(w0 * c1 / 81e-6, rel=2e-3)
    assert found["peak_db"] == pytest.approx(0.0, abs=1e-3)      # gin / gd = 1


def test_ideal_sits_on_the_plan_centre_at_code_0():
    assert f0(model.ideal(), 0) == pytest.approx(12.4e6, rel=1e-3)


def test_ideal_steps_as_the_square_root_of_one_plus_the_loop_factor():
    design = model.ideal()
    # L = G*gx/g2 = 1.1 at code 0, 8.8 at code 3
    assert f0(design, 3) / f0(design, 0) == pytest.approx(sqrt(9.8 / 2.1), rel=1e-4)


def test_copies_add_gm_and_capacitance():
    cell = model.Ota(gm=100e-6, go=1e-6, cin=9e-15, cout=1.3e-15, noise=1e-23)
    three = model.copies(cell, 3)
    assert (three.gm, three.go, three.cin, three.cout, three.noise) == pytest.approx(
        (300e-6, 3e-6, 27e-15, 3.9e-15, 3e-23))


# FACTOR-OF-2 CATCH

def test_doubled_c1_lowers_f0_by_the_square_root_of_two():
    design = model.ideal()
    doubled = replace(design, c1_mim=2 * design.c1() - design.c_load)
    assert doubled.c1() == pytest.approx(2 * design.c1())
    assert f0(design) / f0(doubled) == pytest.approx(sqrt(2), rel=1e-3)


def test_halved_integrator_gm_lowers_f0_by_the_square_root_of_two():
    design = model.ideal()
    halved = replace(design, g1=scaled(design.g1, 0.5))
    assert f0(design) / f0(halved) == pytest.approx(sqrt(2), rel=1e-3)


# THE CAPACITORS AT THE CORNER

FIGURES = {
    "ota_int": dict(gm_us=139.0, gm_rout=90.0, phase_20mhz_deg=2.0, cin_ff=9.0, cout_ff=1.3, in_pa=3.8),
    "ota_gd": dict(gm_us=81.0, gm_rout=85.0, phase_20mhz_deg=2.0, cin_ff=5.0, cout_ff=0.9, in_pa=3.0),
    "fbamp": dict(g_c0=0.30, g_c1=0.60, g_c2=1.20, g_c3=2.35, vf_pole_mhz=1300.0,
                  phase_20mhz_deg=-1.9, cin_v1_ff=16.0, vf_noise_c0_nv=15.0,
                  vf_noise_c1_nv=19.0, vf_noise_c2_nv=25.0, vf_noise_c3_nv=33.0),
}
CAPS = dict(c_mim_area_ff_um2=2.0, c_mim_edge_ff_um=0.19, c_gate_ff=45.0,
            rz_body_ohm_um=56.0, rz_heads_ohm=68.0)
PARTS = dict(c1_units=[(15.5, 15.5)] * 3, c2_units=[(15.5, 15.5)] * 4, rz_l=8.0,
             c1_wire=118e-15, c2_wire=44e-15, cz_wire=112e-15, gx_copies=3)
UNIT_FF = 2.0 * 15.5 * 15.5 + 0.19 * 4 * 15.5


def corner_design(density=1.0):
    caps = dict(CAPS, c_mim_area_ff_um2=CAPS["c_mim_area_ff_um2"] * density,
                c_mim_edge_ff_um=CAPS["c_mim_edge_ff_um"] * density)
    return modelbench.design_from(FIGURES, caps, PARTS, 27.0)


@pytest.mark.parametrize("density", [1.115, 0.885])
def test_mim_density_moves_f0_by_about_its_square_root(density):
    nominal, moved = corner_design(), corner_design(density)
    # C2 moves with the density; C1 only in its MIM part, beside the fixed load
    c1_ratio = moved.c1() / nominal.c1()
    c2_ratio = moved.c2() / nominal.c2()
    assert c2_ratio == pytest.approx(density, rel=0.01)
    expected = 1 / sqrt(c1_ratio * c2_ratio)
    ratio = f0(moved) / f0(nominal)
    assert ratio == pytest.approx(expected, rel=0.005)
    # between the square root of the density (one capacitor moved) and the density
    # itself (both moved whole): the fixed load and wiring hold part of C1 and C2
    assert min(1 / density, 1 / sqrt(density)) < ratio < max(1 / density, 1 / sqrt(density))


def test_design_takes_the_wiring_and_the_units_count():
    design = corner_design()
    assert design.c1_mim == pytest.approx(3 * UNIT_FF * 1e-15)
    assert design.c2() == pytest.approx(4 * UNIT_FF * 1e-15 + 112e-15)
    assert design.c1_wire == pytest.approx(118e-15)
    assert design.rz == pytest.approx(68 + 56 * 8)
    assert design.gx.gm == pytest.approx(3 * design.g2.gm)
    assert design.gain == (0.30, 0.60, 1.20, 2.35)


def test_three_gx_copies_raise_f0_as_the_loop_factor():
    # with G and the capacitors fixed, gx of 3 cells against 1 gives sqrt(1 + 3G) against
    # sqrt(1 + G) at code 0, less the small losses and parasitics of the copies
    three = corner_design()
    one = replace(three, gx=three.g2)
    assert f0(three) / f0(one) == pytest.approx(sqrt(1.9 / 1.3), rel=0.02)


# ERROR SHARES

def test_shares_add_up_to_the_whole():
    design = corner_design()
    for code in model.CODES:
        whole, shares = model.error_shares(design, code)
        assert set(shares) == set(model.GROUPS)
        assert sum(shares.values()) == pytest.approx(whole, abs=1e-9)
        expected = 100 * (f0(design, code) / f0(model.ideal(), code) - 1)
        assert whole == pytest.approx(expected, abs=1e-9)


def only(group, factor):
    """The ideal design with one cause moved by a factor (or added, for the zero ones)."""
    base = model.ideal()
    if group == "gm":
        return replace(base, g1=scaled(base.g1, factor), g2=scaled(base.g2, factor),
                       gx=scaled(base.gx, factor), gd=scaled(base.gd, factor),
                       gin=scaled(base.gin, factor))
    if group == "gain":
        return replace(base, gain=tuple(value * factor for value in base.gain))
    if group == "caps":
        return replace(base, c1_mim=base.c1_mim * factor, c2_mim=base.c2_mim * factor)
    if group == "parasitics":
        return replace(base, c1_wire=100e-15 * factor, cz_wire=100e-15 * factor)
    if group == "rout":
        go = 1.5e-6 * factor
        return replace(base, g1=replace(base.g1, go=go), g2=replace(base.g2, go=go),
                       gx=replace(base.gx, go=go), gd=replace(base.gd, go=go))
    raise KeyError(group)


# for each cause: the sign of its share when the cause grows, and the factors that span
# both directions around a middle value
DIRECTIONS = {
    "gm": (+1, 0.9, 1.1),          # more transconductance, higher f0
    "gain": (+1, 0.8, 1.2),        # more feedback gain, higher f0
    "caps": (-1, 0.885, 1.115),    # more capacitance, lower f0
    "parasitics": (-1, 0.5, 2.0),  # more parasitic capacitance, lower f0
    "rout": (+1, 0.5, 2.0),        # more output conductance adds (gd+go1)*go2 to w0^2
}


@pytest.mark.parametrize("group", sorted(DIRECTIONS))
def test_each_share_moves_the_right_way_alone(group):
    sign, low, high = DIRECTIONS[group]
    results = {}
    for factor in (low, 1.0, high):
        whole, shares = model.error_shares(only(group, factor), 0)
        others = [value for name, value in shares.items() if name != group]
        assert max(abs(value) for value in others) < 1e-9, "a cause that did not move took a share"
        assert shares[group] == pytest.approx(whole, abs=1e-9)
        results[factor] = shares[group]
    # both directions: the share rises with the cause (for sign +1) from low to high
    assert sign * (results[high] - results[1.0]) > 0
    assert sign * (results[1.0] - results[low]) > 0
    if group in ("gm", "gain", "caps"):
        # at its ideal value the cause takes nothing, and the two sides have opposite signs
        assert results[1.0] == pytest.approx(0.0, abs=1e-9)
        assert sign * results[high] > 0 > sign * results[low]


def test_delay_alone_takes_the_whole_error():
    base = model.ideal()
    delayed = replace(base, g1=replace(base.g1, tau=0.3e-9), g2=replace(base.g2, tau=0.3e-9),
                      rz=300.0)
    whole, shares = model.error_shares(delayed, 3)
    assert shares["delay"] == pytest.approx(whole, abs=1e-9)
    assert abs(whole) > 0


# NOISE

def test_noise_of_the_ideal_biquad_from_one_current():
    """A white current into node 1 of the ideal biquad: its integral over all
    frequencies is i^2 / (4 C1 gd) (the band-pass's noise bandwidth times its peak)."""
    base = model.ideal()
    current = 1e-23
    design = replace(base, gd=replace(base.gd, noise=current))
    freq = __import__("numpy").logspace(3, 11, 20001)
    total, shares = model.noise_rms(design, 0, freq)
    assert shares["damp"] ** 2 == pytest.approx(current / (4 * design.c1() * 81e-6), rel=0.01)
    assert shares["core"] == 0.0


# READERS: a missing or garbled block-bench file fails

def test_missing_figure_fails():
    figures = dict(FIGURES["ota_int"])
    del figures["gm_rout"]
    with pytest.raises(modelbench.BenchError, match="gm_rout"):
        modelbench.ota(figures, "ota_int")


def test_garbled_log_fails():
    text = (CASES / "garbled_ota_int.log").read_text()
    figures = modelbench.read_figures(text, "ota_int")
    with pytest.raises(modelbench.BenchError):
        modelbench.ota(figures, "ota_int")


def test_log_with_no_figure_fails():
    with pytest.raises(modelbench.BenchError, match="no figure"):
        modelbench.read_figures("ngspice went wrong\n", "ota_gd")


def test_missing_noise_listing_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        block_noise(tmp_path / "ota_int_noise.txt", "xdut")


def test_garbled_noise_listing_fails():
    with pytest.raises(MeasureError):
        block_noise(CASES / "block_noise_garbled.txt", "xdut")


def test_noise_listing_that_does_not_add_up_fails():
    with pytest.raises(MeasureError, match="do not add up"):
        block_noise(CASES / "block_noise_short.txt", "xdut")


def test_noise_listing_keeps_the_block_alone():
    # two devices under xdut of 3 and 4 units, the bench's resistor of 12 units
    assert block_noise(CASES / "block_noise.txt", "xdut") == pytest.approx(5.0)


def test_netlist_without_mim_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt shadowband VDD VSS VIN VOUT IREF PD CODE0 CODE1\n"
                       "X1 v2 nz VSS sky130_fd_pr__res_high_po_5p73 l=8\n.ends\n")
    with pytest.raises(modelbench.BenchError, match="MIM"):
        modelbench.core_parts([netlist, CASES / "ota_int_halves.spice"])


def test_netlist_without_the_macro_fails():
    with pytest.raises(modelbench.BenchError, match="no .subckt shadowband"):
        modelbench.core_parts([CASES / "core_netlist.spice"])


def test_hierarchical_netlist_adds_the_core_and_the_loads_between_blocks():
    parts = modelbench.core_parts([CASES / "core_netlist.spice", CASES / "macro_netlist.spice"])
    assert parts["c1_units"] == [(15.0, 15.0)] * 3
    assert parts["c2_units"] == [(15.0, 15.0)] * 4
    assert parts["rz_l"] == 4.0
    # node 1: the core's 4.5 fF to nz and 80 fF, and the macro's 20 fF route
    assert parts["c1_wire"] == pytest.approx(4.5e-15 + 80e-15 + 20e-15)
    assert parts["c2_wire"] == pytest.approx(12e-15 + 8e-15)
    assert parts["cz_wire"] == pytest.approx(4.5e-15 + 100e-15)
    assert parts["gx_copies"] == 3


def test_flat_netlist_without_estimated_loads_is_read_by_net_name():
    parts = modelbench.core_parts([CASES / "flat_macro.spice"])
    assert parts["c1_units"] == [(12.0, 12.0)] * 4
    assert parts["c2_units"] == [(12.0, 12.0)] * 6
    assert parts["rz_l"] == 6.0
    assert parts["c1_wire"] == pytest.approx(30e-15 + 2e-15)
    assert parts["c2_wire"] == pytest.approx(9e-15)
    assert parts["cz_wire"] == pytest.approx(50e-15 + 2e-15)
    assert parts["gx_copies"] == 2


def test_gates_on_vf_that_are_no_whole_cell_fail(tmp_path):
    text = (CASES / "flat_macro.spice").read_text().replace(
        "XG4 n4 vf t2 VSS", "XG4 n4 vcmr t2 VSS")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    with pytest.raises(modelbench.BenchError, match="not a whole number"):
        modelbench.core_parts([netlist])


def test_garbled_netlist_value_fails(tmp_path):
    text = (CASES / "flat_macro.spice").read_text().replace("30f", "thirty")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    with pytest.raises(modelbench.BenchError, match="unreadable"):
        modelbench.core_parts([netlist])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(modelbench.BenchError, match="no such file"):
        modelbench.core_parts([tmp_path / "cells.spice"])


# THE MODEL'S BUDGET TEST

def write_run(folder, gain0, corner):
    path = folder / corner
    path.mkdir()
    lines = [f"{name} = {value}" for name, value in FIGURES["fbamp"].items() if name != "g_c0"]
    (path / "run.log").write_text("\n".join(lines + [f"g_c0 = {gain0}"]) + "\n")
    (path / "post.log").write_text("")
    return path


CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold"]


def test_budget_passes_inside(tmp_path, capsys):
    folders = [write_run(tmp_path, 0.37, corner) for corner in CORNERS]
    assert modelbench.check_budget(folders, CORNERS) == 0


@pytest.mark.parametrize("gain0", [0.30, 0.42])
def test_budget_fails_at_one_corner_either_side(tmp_path, capsys, gain0):
    folders = [write_run(tmp_path, gain0 if corner == "ff_hot" else 0.37, corner)
               for corner in CORNERS]
    assert modelbench.check_budget(folders, CORNERS) == 1
    assert "outside the budget at ff_hot" in capsys.readouterr().out


def test_budget_fails_with_r2_a_decade_low(tmp_path, capsys):
    folders = [write_run(tmp_path, 0.037, corner) for corner in CORNERS]
    assert modelbench.check_budget(folders, CORNERS) == 1
    assert "outside the budget" in capsys.readouterr().out


def test_budget_fails_with_a_corner_missing(tmp_path):
    folders = [write_run(tmp_path, 0.37, corner) for corner in CORNERS[:4]]
    with pytest.raises(modelbench.BenchError, match="expected"):
        modelbench.check_budget(folders, CORNERS)


def test_budget_fails_with_a_log_missing(tmp_path):
    folders = [write_run(tmp_path, 0.37, corner) for corner in CORNERS]
    (folders[0] / "post.log").unlink()
    with pytest.raises(modelbench.BenchError, match="no such file"):
        modelbench.check_budget(folders, CORNERS)


# R2 IN THE NETLIST THAT RAN

def run_folder(tmp_path, cells, deck):
    (tmp_path / "cells.spice").write_text(cells)
    (tmp_path / "run.sp").write_text(deck)
    return tmp_path


def test_r2_of_an_extracted_fbamp_is_found_by_its_nets(tmp_path):
    folder = run_folder(tmp_path, (CASES / "run_cells.spice").read_text(),
                        (CASES / "run_deck.sp").read_text())
    assert modelbench.r2_instance(modelbench.run_cells(folder)) == "xfb.x7"


def test_r2_of_the_schematic_fbamp_is_its_own_name(tmp_path):
    cells = (CASES / "run_cells.spice").read_text()
    cells = cells[cells.index(".subckt ctrl_inv"):]
    folder = run_folder(tmp_path, cells, (CASES / "run_deck.sp").read_text())
    assert modelbench.r2_instance(modelbench.run_cells(folder)) == "xfb.xr2"


def test_two_resistors_between_vf_and_vcmr_fail(tmp_path):
    cells = (CASES / "run_cells.spice").read_text().replace("X6 rb1 rbb", "X6 vf vcmr")
    folder = run_folder(tmp_path, cells, (CASES / "run_deck.sp").read_text())
    with pytest.raises(modelbench.BenchError, match="expected one"):
        modelbench.r2_instance(modelbench.run_cells(folder))


# A SUBCELL WRITTEN UNDER TWO BLOCKS

def test_a_subcell_written_twice_alike_is_read_once(tmp_path):
    cells = (CASES / "run_cells.spice").read_text()
    inverter = cells[cells.index(".subckt ctrl_inv"):cells.index(".ends ctrl_inv") + len(".ends ctrl_inv")]
    folder = run_folder(tmp_path, cells + "\n" + inverter + "\n", (CASES / "run_deck.sp").read_text())
    found = modelbench.run_cells(folder)
    assert len(found["ctrl_inv"][1]) == 2
    assert modelbench.r2_instance(found) == "xfb.x7"


def test_a_subcell_written_twice_differently_fails(tmp_path):
    cells = (CASES / "run_cells.spice").read_text()
    inverter = cells[cells.index(".subckt ctrl_inv"):cells.index(".ends ctrl_inv") + len(".ends ctrl_inv")]
    folder = run_folder(tmp_path, cells + "\n" + inverter.replace("w=0.84", "w=1.68") + "\n",
                        (CASES / "run_deck.sp").read_text())
    with pytest.raises(modelbench.BenchError, match="defined twice, differently"):
        modelbench.run_cells(folder)


# TUNE = 1: THE MODEL AT THE LOCKED GM

def test_tuned_takes_the_locked_gm_for_every_integrator_cell():
    design = corner_design()
    locked = model.tuned(design, 120e-6)
    ratio = 120.0 / 139.0
    assert (locked.g1.gm, locked.g2.gm, locked.gx.gm) == pytest.approx((120e-6, 120e-6, 360e-6))
    # gd and gin on the same VBN follow by the same ratio, each go with its gm
    assert (locked.gd.gm, locked.gin.gm) == pytest.approx((81e-6 * ratio, 81e-6 * ratio))
    assert locked.g1.go == pytest.approx(design.g1.go * ratio)
    assert locked.gd.go == pytest.approx(design.gd.go * ratio)
    # G, the capacitors, the pins and the delays keep their values
    assert locked.gain == design.gain
    assert (locked.c1(), locked.c2(), locked.cp2()) == pytest.approx((design.c1(), design.c2(), design.cp2()))
    assert (locked.g1.tau, locked.g1.cin, locked.gx.cout) == (design.g1.tau, design.g1.cin, design.gx.cout)


@pytest.mark.parametrize("factor", [0.93, 1.036, 1.074])
@pytest.mark.parametrize("code", model.CODES)
def test_ideal_f0_follows_the_locked_gm(factor, code):
    # with no loss, no parasitic and no delay, every gm scaled alike scales f0 alike
    design = model.ideal()
    locked = model.tuned(design, design.g1.gm * factor)
    assert f0(locked, code) / f0(design, code) == pytest.approx(factor, rel=1e-3)


def report_figures(capsys, design, g_locked, g_target, measured):
    worst = modelbench.report_tuned(design, g_locked, g_target, measured)
    return worst, figures_in(capsys.readouterr().out)


def test_report_tuned_at_the_locked_gm(capsys):
    design = corner_design()
    g_target = 112.6e-6
    g_locked = g_target * 1.036           # the loop locks 3.6 % over K*fclk*Cs (tt)
    measured = model.predict(model.tuned(design, g_locked))
    worst, figures = report_figures(capsys, design, g_locked, g_target, measured)
    assert worst == pytest.approx(0.0, abs=1e-9)
    assert figures["tune_f0_err_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["tune_gm_us"] == pytest.approx(116.65, rel=1e-4)
    assert figures["tune_g_target_us"] == pytest.approx(112.6)
    assert figures["tune_gm_over_target_pct"] == pytest.approx(3.6, rel=1e-3)
    # at K*fclk*Cs the model reads low by about the locked gm's offset
    assert figures["tune_target_f0_err_pct"] == pytest.approx(100 * (1 - 1 / 1.036), rel=0.1)
    for code in model.CODES:
        assert figures[f"model_tune_f0_c{code}_mhz"] == pytest.approx(figures[f"tune_f0_c{code}_mhz"])


def test_report_tuned_gives_the_worst_code(capsys):
    design = corner_design()
    measured = model.predict(model.tuned(design, 115e-6))
    measured[2] = dict(measured[2], f0=measured[2]["f0"] * 1.06)
    worst, figures = report_figures(capsys, design, 115e-6, 111e-6, measured)
    assert worst == pytest.approx(100 * (1 - 1 / 1.06), rel=1e-6)
    assert figures["tune_f0_err_c2_pct"] == pytest.approx(-worst, rel=1e-4)
    assert figures["tune_f0_err_pct"] == pytest.approx(worst, rel=1e-4)
    assert figures["tune_f0_err_c0_pct"] == pytest.approx(0.0, abs=1e-6)


# TUNE = 1: NO FIGURE FROM A LOOP THAT DID NOT LOCK

def tune_figures(**changed):
    """tune's bench's printed figures at tt (tests/cases/tune_locked.log), some changed."""
    figures = modelbench.read_figures((CASES / "tune_locked.log").read_text(), "tune")
    figures.update(changed)
    return figures


def test_locked_gm_reads_tunes_bench():
    g_locked, g_target = modelbench.locked_gm(tune_figures(), 1.8)
    assert g_locked == pytest.approx(116.677e-6)
    assert g_target == pytest.approx(112.615e-6)


def test_a_lock_under_five_time_constants_before_the_window_gives_the_gm():
    # ss_hot: the lock at 9.39 us, 1.85 time constants of 2.5 us before the window opens
    figures = tune_figures(lock_us=9.38704, tau_us=2.49573, final_after_tau=1.84834)
    assert modelbench.locked_gm(figures, 1.62)[0] == pytest.approx(116.677e-6)


@pytest.mark.parametrize("changed", [
    dict(final_after_tau=-1.5),         # ITUNE outside 1 % of its final value in the window
    dict(final_after_tau=0.0),
    dict(lock_us=0.0),
    dict(tau_us=-0.3),                  # ITUNE left 10 % after it left 1 %: no settling read
    dict(vctl_v=1.72),                  # the servo at the upper rail
    dict(vctl_v=0.05),                  # at the lower rail
])
def test_an_unlocked_tune_bench_gives_no_gm(changed):
    with pytest.raises(modelbench.BenchError, match="not locked"):
        modelbench.locked_gm(tune_figures(**changed), 1.8)


def test_the_rail_test_follows_the_corners_supply():
    # 1.55 V sits inside 1.98 V's rails, not inside 1.62 V's
    assert modelbench.locked_gm(tune_figures(vctl_v=1.55), 1.98)[0] == pytest.approx(116.677e-6)
    with pytest.raises(modelbench.BenchError, match="not locked"):
        modelbench.locked_gm(tune_figures(vctl_v=1.55), 1.62)


@pytest.mark.parametrize("name", ["gm_us", "g_target_us", "lock_us", "tau_us", "final_after_tau", "vctl_v"])
def test_a_missing_tune_figure_fails(name):
    figures = tune_figures()
    del figures[name]
    with pytest.raises(modelbench.BenchError, match=name):
        modelbench.locked_gm(figures, 1.8)


def test_a_tune_figure_not_a_number_fails():
    with pytest.raises(modelbench.BenchError, match="not a number"):
        modelbench.locked_gm(tune_figures(gm_us=float("nan")), 1.8)


def tuned_figures(**changed):
    figures = modelbench.read_figures((CASES / "tuned_locked.log").read_text(), "tuned")
    figures.update(changed)
    return figures


def test_tuned_lock_reads_the_held_control():
    assert modelbench.tuned_lock(tuned_figures(), 1.8) == pytest.approx(0.880584)


@pytest.mark.parametrize("changed", [dict(vctl_drift_mv=1.5), dict(vctl_lock_v=1.7),
                                     dict(vctl_lock_v=0.1)])
def test_an_unlocked_tuned_deck_gives_no_figure(changed):
    with pytest.raises(modelbench.BenchError, match="not locked"):
        modelbench.tuned_lock(tuned_figures(**changed), 1.8)


def test_a_tuned_deck_without_its_lock_test_fails():
    figures = tuned_figures()
    del figures["vctl_drift_mv"]
    with pytest.raises(modelbench.BenchError, match="vctl_drift_mv"):
        modelbench.tuned_lock(figures, 1.8)


# A DECK'S PARAMETER SET BY THE MODEL BENCH

def test_the_tuned_deck_runs_with_full_0(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".temp 27\n")
    netlist.write_text("* no cells\n")
    text = modelbench.assemble("benches/tuned.sp", header, netlist, {"full": 0})
    assert ".param full = 0" in text.splitlines()
    assert not any(line.replace(" ", "").lower() == ".paramfull=1" for line in text.splitlines())


def test_set_params_keeps_other_lines():
    lines = [".param fullness = 1", ".param full = 1", "vfull fullflag 0 dc {full}"]
    assert modelbench.set_params(lines, {"full": 0}) == [
        ".param fullness = 1", ".param full = 0", "vfull fullflag 0 dc {full}"]


@pytest.mark.parametrize("lines", [[".param fullness = 1"], [".param full = 1", ".PARAM full=2"]])
def test_a_parameter_not_set_once_fails(lines):
    with pytest.raises(modelbench.BenchError, match="no single .param line for full"):
        modelbench.set_params(lines, {"full": 0}, "tuned.sp")
