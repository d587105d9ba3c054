from argparse import Namespace

import numpy as np
import pytest

from shadowband import post
from shadowband.measure import MeasureError

VDD = 1.8


def edge(time, t_edge, rise, up):
    frac = np.clip((time - t_edge) / rise, 0.0, 1.0)
    return VDD * (frac if up else 1.0 - frac)


def write_enables(folder, en, enb, time):
    # wrdata's layout: each vector as a time column and a value column
    columns = [time, np.full_like(time, VDD)]
    for wave in en + enb:
        columns += [time, wave]
    np.savetxt(folder / "hop_en.txt", np.column_stack(columns))


def args():
    return Namespace(t_wake=1e-6, t_hops=[2e-6, 3e-6], hop_window=0.5e-6, hop_lead=0.1e-6,
                     edge_step=0.05e-9)


def fine_time(edges, spacing=1e-12):
    """A coarse axis with 1 ps steps for 4 ns about each edge."""
    return np.unique(np.concatenate([np.linspace(0, 4e-6, 4001)]
                                    + [np.arange(t - 2e-9, t + 2e-9, spacing) for t in edges]))


def test_overlap_figures_for_the_switching_pairs(tmp_path, capsys):
    # wake: pair 0 switches cleanly; hop 0: pair 1's EN rises 0.3 ns before its ENB
    # falls (overlap 0.3 ns); hop 1: pair 2 switches cleanly 50 ns before the hop's time
    time = fine_time((1e-6, 2e-6, 2.95e-6))
    en = [edge(time, 1.0002e-6, 0.1e-9, True), edge(time, 1.9997e-6, 0.1e-9, True),
          edge(time, 2.9502e-6, 0.1e-9, True), np.zeros_like(time)]
    enb = [edge(time, 1e-6, 0.1e-9, False), edge(time, 2e-6, 0.1e-9, False),
           edge(time, 2.95e-6, 0.1e-9, False), np.full_like(time, VDD)]
    write_enables(tmp_path, en, enb, time)
    post.overlaps(tmp_path, args())
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(lines) == {"wake_en0_overlap_ns", "wake_en0_dead_ns", "hop0_en1_overlap_ns",
                          "hop0_en1_dead_ns", "hop1_en2_overlap_ns", "hop1_en2_dead_ns",
                          "overlap_max_ns"}
    assert float(lines["wake_en0_overlap_ns"]) == pytest.approx(0.0, abs=1e-6)
    assert float(lines["wake_en0_dead_ns"]) == pytest.approx(0.2, rel=1e-3)
    assert float(lines["hop0_en1_dead_ns"]) == pytest.approx(0.0, abs=1e-6)
    assert float(lines["hop0_en1_overlap_ns"]) == pytest.approx(0.3, rel=1e-3)
    assert float(lines["overlap_max_ns"]) == pytest.approx(0.3, rel=1e-3)


def test_an_unresolved_crossing_fails(tmp_path):
    # EN 0.3 ns before ENB, both inside one 1 ns step: no overlap can be seen there
    time = np.linspace(0, 4e-6, 4001)
    en = [edge(time, 0.9997e-6, 0.1e-9, True)] + [np.zeros_like(time)] * 3
    enb = [edge(time, 1e-6, 0.1e-9, False)] + [np.full_like(time, VDD)] * 3
    write_enables(tmp_path, en, enb, time)
    with pytest.raises(MeasureError, match="not resolved"):
        post.overlaps(tmp_path, args())


def test_a_hop_where_no_pair_switches_fails(tmp_path):
    time = fine_time((1e-6,))
    en = [edge(time, 1.0002e-6, 0.1e-9, True)] + [np.zeros_like(time)] * 3
    enb = [edge(time, 1e-6, 0.1e-9, False)] + [np.full_like(time, VDD)] * 3
    write_enables(tmp_path, en, enb, time)
    with pytest.raises(MeasureError, match="no enable pair switches"):
        post.overlaps(tmp_path, args())


def test_missing_enables_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        post.overlaps(tmp_path, args())


def test_windows_open_before_each_hop_and_close_where_the_next_opens():
    windows = post.event_windows(Namespace(t_wake=1e-6, t_hops=[6e-6, 10.5e-6, 11e-6],
                                           hop_window=0.5e-6, hop_lead=0.1e-6))
    assert [w[0] for w in windows] == ["wake", "hop0", "hop1", "hop2"]
    assert windows[1][1:] == pytest.approx((5.9e-6, 6.5e-6))
    assert windows[2][1:] == pytest.approx((10.4e-6, 10.9e-6))
    assert windows[3][1:] == pytest.approx((10.9e-6, 11.5e-6))


def test_mean_level_weighs_time_not_samples():
    # 0 V for 0.9 us in two samples, then 1 V for 0.1 us in many: the average is 0.1 V
    time = np.concatenate([[0.0, 0.9e-6], np.linspace(0.9e-6 + 1e-12, 1e-6, 1000)])
    value = np.concatenate([[0.0, 0.0], np.ones(1000)])
    assert post.mean_level(time, value) == pytest.approx(0.1, rel=1e-3)
