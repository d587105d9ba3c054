"""ota_damp: the damping OTA, one ota_gd cell wired as a grounded resistor 1/gd from
node 1 to VCM (inp on vcm, inn and out on v1).

ota_gd is the integrator's circuit at its own sizes (spice/ota_gd.spice): the same rows
(the A B B A quad of halves with a dummy at each end, the tail in two fingers around it,
the nfet output mirror beside it; the pfet diodes beside their mirrors in one n-well),
so its cell is drawn by the core's own integrator() with ota_gd's devices. The summer
imports ota_gd() for gin, so the one cell is drawn in one place.
Run from the project's root: python layout/ota_damp.py
"""

import gdstk

from kit import M2, M3, M4, TRACK, Drawing, magic_cells, snap, write_gds
from shadow_core import integrator

OUT = "build/gds/ota_damp.gds"

# DEVICES
# sizes as in spice/ota_gd.spice; the tail's 10.5 um in two fingers of 5.25 um, one each
# side of the quad, as the integrator's
GD_DEVICES = {
    "pair": ("sky130_fd_pr__nfet_01v8_lvt", "w 1.17 l 0.5"),
    "mirror_n": ("sky130_fd_pr__nfet_01v8_lvt", "w 0.42 l 0.5"),
    "tail": ("sky130_fd_pr__nfet_01v8", "w 5.25 l 1"),
    "mirror_p": ("sky130_fd_pr__pfet_01v8", "w 0.93 l 0.5"),
}

GATE_X = {"inp": 1.0, "inn": 2.0, "vbn": 3.0}  # gate exits: metal 3 verticals beyond the ring


def with_rings(prefix, tag, cells, name):
    """One OTA cell from integrator() with its p-tap and n-well rings (the kit's generators).

    cells holds the device cells under integrator()'s names; tag names the ring cells.
    """
    ota, exits = integrator(cells, name)
    specs = {}
    for ring, (x0, y0, x1, y1) in exits["rings"].items():
        kind = "subconn_guard" if ring == "ptap" else "nwell"
        specs[f"{tag}_{ring}"] = (kind, snap(x1 - x0), snap(y1 - y0))
    drawn = magic_cells(prefix, {}, specs)
    for ring, (x0, y0, _, _) in exits["rings"].items():
        ota.add(gdstk.Reference(drawn[f"{tag}_{ring}"], (snap(x0), snap(y0))))
    return ota, exits


def ota_gd(prefix, cells, name):
    """One ota_gd cell: inp inn out vbn vdd vss, its exits as integrator()'s."""
    return with_rings(prefix, "gd", cells, name)


def wire_ota(draw, at, exits, nets, buses):
    """An OTA cell's exits to its buses: gates and output down on metal 3, supplies too.

    at: the cell's origin in the top cell; nets: exit -> net; buses: net -> y (metal 4).
    vdd's bus is above the cell, every other bus below it.
    """
    def drop(x, y_from, y_bus):
        draw.vline(M3, x, min(y_from, y_bus) - 0.25, max(y_from, y_bus) + 0.25, 0.3)
        draw.via3(x, y_bus)

    ax, ay = at
    for gate in ("inp", "inn", "vbn"):
        ex, ey = exits[gate]
        gx, gy = ax + ex - 1.2 + GATE_X[gate], ay + ey
        draw.hline(M2, ax + ex - 1.3 - 0.185, gx + 0.185, gy, TRACK)
        draw.via2(gx, gy)
        drop(gx, gy, buses[nets[gate]])
    xo, y_low, _ = exits["out"]
    drop(ax + xo, ay + y_low, buses[nets["out"]])
    vx, vy = exits["vdd"]
    draw.stack(ax + vx, ay + vy, 3)
    drop(ax + vx, ay + vy, buses["vdd"])
    sx, sy = exits["vss"]
    draw.stack(ax + sx, ay + sy, 3)
    drop(ax + sx, ay + sy, buses["vss"])
    return {gate: ax + exits[gate][0] - 1.2 + GATE_X[gate] for gate in GATE_X} | {
        "out": ax + xo, "vdd": ax + vx, "vss": ax + sx}


# TOP
def main():
    cells = magic_cells("damp", GD_DEVICES, {})
    ota, exits = ota_gd("damp", cells, "damp_ota_gd")

    top = gdstk.Cell("ota_damp")
    draw = Drawing(top)
    ox0, oy0, ox1, oy1 = exits["bbox"]
    at = (snap(-ox0), snap(-oy0))
    top.add(gdstk.Reference(ota, at))

    # BUSES on metal 4: vdd above the cell; v1 nearest the cell below it, then vcm, vbn, vss
    y_vdd = at[1] + oy1 + 1.0
    y_v1 = at[1] + oy0 - 1.0
    buses = {"vdd": y_vdd, "v1": y_v1, "vcm": y_v1 - 1.2, "vbn": y_v1 - 2.4, "vss": y_v1 - 3.8}
    xs = wire_ota(draw, at, exits, {"inp": "vcm", "inn": "v1", "out": "v1", "vbn": "vbn"}, buses)
    x0, x1 = 0.0, max(xs.values()) + 0.5
    for net, y in buses.items():
        width = 1.0 if net in ("vdd", "vss") else 0.5
        draw.hline(M4, x0, x1, y, width)
        draw.label(M4, net, x0 + 0.5, y)

    write_gds(top, OUT)


if __name__ == "__main__":
    main()
