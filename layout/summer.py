"""summer: the summing input OTAs. gx, three ota_int cells (VF against VCMR into node 2),
and gin, one ota_gd cell (VIN against VCM into node 1).

gx/g2 = 3 is a count of like cells, so each gx cell is the core's own integrator() at the
core's sizes, side by side in one row with its output facing the node 2 bus; gin is
ota_damp's ota_gd() cell, beside them. Run from the project's root: python layout/summer.py
"""

import gdstk

from kit import M4, Drawing, magic_cells, snap, write_gds
from ota_damp import GD_DEVICES, ota_gd, wire_ota, with_rings
from shadow_core import DEVICES

OUT = "build/gds/summer.gds"

# DEVICES: the integrator's as in the core; ota_gd's under gd_
INT_KINDS = ("pair", "mirror_n", "tail", "mirror_p")
GAP = 4.0  # ring to ring: room for a cell's three gate verticals (1, 2 and 3 um out)


def main():
    devices = {kind: DEVICES[kind] for kind in INT_KINDS}
    devices.update({f"gd_{kind}": spec for kind, spec in GD_DEVICES.items()})
    cells = magic_cells("summer", devices, {})
    gd_cells = {kind: cells[f"gd_{kind}"] for kind in GD_DEVICES}
    gx, gx_exits = with_rings("summer", "gx", cells, "summer_gx")
    gin, gin_exits = ota_gd("summer", gd_cells, "summer_gin")

    top = gdstk.Cell("summer")
    draw = Drawing(top)

    # ROW: gx1 gx2 gx3 gin, rings on one baseline, GAP apart
    placed = []
    x = 0.0
    oy0 = gx_exits["bbox"][1]  # both cells' p-tap rings start at the same height
    for name, cell, exits in (("gx1", gx, gx_exits), ("gx2", gx, gx_exits), ("gx3", gx, gx_exits),
                              ("gin", gin, gin_exits)):
        ring_x0, _, ring_x1, _ = exits["rings"]["ptap"]
        at = (snap(x - ring_x0 + 0.3), snap(-oy0))
        top.add(gdstk.Reference(cell, at))
        placed.append((name, at, exits))
        x = at[0] + ring_x1 + GAP - 0.3
    block_x1 = x - GAP + 3.8
    top_y = max(at[1] + exits["bbox"][3] for _, at, exits in placed)

    # BUSES on metal 4: vdd above the row; below it, nearest first, vf (vin under gin),
    # narrow, with the shortest drops and one neighbour, since VF's wiring adds to the
    # feedback amplifier's VF pole; then node 2 (node 1), vcmr (vcm), vbn, vss
    y_sig = -1.0  # the cells' outlines start at y = 0
    tracks = {"sig": y_sig, "out": y_sig - 2.0, "ref": y_sig - 3.2, "vbn": y_sig - 4.4,
              "vss": y_sig - 5.8, "vdd": top_y + 1.0}
    gx_nets = {"inp": "vf", "inn": "vcmr", "out": "v2", "vbn": "vbn"}
    gin_nets = {"inp": "vin", "inn": "vcm", "out": "v1", "vbn": "vbn"}
    track_of = {"v2": "out", "v1": "out", "vcmr": "ref", "vcm": "ref", "vf": "sig", "vin": "sig",
                "vbn": "vbn", "vss": "vss", "vdd": "vdd"}
    drops = {}
    for name, at, exits in placed:
        nets = gin_nets if name == "gin" else gx_nets
        buses = {net: tracks[track_of[net]] for net in list(nets.values()) + ["vdd", "vss"]}
        xs = wire_ota(draw, at, exits, nets, buses)
        for exit_name, xd in xs.items():
            net = nets.get(exit_name, exit_name)
            drops.setdefault(net, []).append(xd)

    # gx's nets run from the block's left edge, gin's to its right edge; vf only spans its
    # three drops
    for net in ("v2", "vcmr"):
        y = tracks[track_of[net]]
        draw.hline(M4, 0.0, max(drops[net]) + 0.5, y, 0.5)
        draw.label(M4, net, 0.5, y)
    y = tracks["sig"]
    draw.hline(M4, min(drops["vf"]) - 0.25, max(drops["vf"]) + 0.25, y, 0.3)
    draw.label(M4, "vf", min(drops["vf"]), y)
    for net in ("v1", "vcm", "vin"):
        y = tracks[track_of[net]]
        draw.hline(M4, min(drops[net]) - 0.5, block_x1, y, 0.5)
        draw.label(M4, net, block_x1 - 0.5, y)
    for net in ("vbn", "vss", "vdd"):
        y = tracks[net]
        draw.hline(M4, 0.0, block_x1, y, 0.5 if net == "vbn" else 1.0)
        draw.label(M4, net, 0.5, y)

    write_gds(top, OUT)


if __name__ == "__main__":
    main()
