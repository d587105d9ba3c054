"""shadow_core: both integrators with their common-centroid pairs, C1, C2 and Rz.

The kit's Magic generators write the device cells (layout/kit.py); this script places and
wires them. Run from the project's root: python layout/shadow_core.py
"""

import gdstk

from kit import (LVTN, M1, M2, M3, M4, M5, NSDM, PSDM, TRACK, Drawing, Row, boxes,
                 magic_cells, snap, widen, write_gds)

OUT = "build/gds/shadow_core.gds"

# DEVICES
# sizes as in spice/ota_int.spice and spice/shadow_core.spice
MIM_SIDE = 15.5  # 0.49 pF unit: extraction adds 28 fF at its edges, so f0 lands at 12.4 MHz
DEVICES = {
    "pair": ("sky130_fd_pr__nfet_01v8_lvt", "w 2 l 0.5"),
    "mirror_n": ("sky130_fd_pr__nfet_01v8_lvt", "w 0.45 l 0.5"),
    "tail": ("sky130_fd_pr__nfet_01v8", "w 7 l 1"),
    "mirror_p": ("sky130_fd_pr__pfet_01v8", "w 1.6 l 0.5"),
    "mim": ("sky130_fd_pr__cap_mim_m3_1", f"w {MIM_SIDE} l {MIM_SIDE}"),
    "rz": ("sky130_fd_pr__res_high_po_5p73", "l 11"),
}


# INTEGRATOR
def integrator(cells, name):
    """One ota_int: inp inn out vbn vdd vss. Returns the cell and its exits."""
    cell = gdstk.Cell(name)
    draw = Drawing(cell)
    exits = {}

    # NFET ROW: tail fingers split around the common-centroid pair, then the output mirror
    nrow = Row(draw, cells, 0.0)
    x = 0.0
    tails = []
    tails.append(nrow.place("tail", x, ("vss", "tail", "vbn")))
    x += 2.7
    pair = []
    for kind, nets in (("pair", ("vss", "vss", "vss")),
                       ("pair", ("tail", "d1", "inp")), ("pair", ("tail", "d2", "inn")),
                       ("pair", ("tail", "d2", "inn")), ("pair", ("tail", "d1", "inp")),
                       ("pair", ("vss", "vss", "vss"))):
        pair.append(nrow.place(kind, x, nets))
        x += 1.6
    x += 1.1
    tails.append(nrow.place("tail", x, ("vss", "tail", "vbn")))
    x += 2.5
    mirror = []
    for nets in (("vss", "vss", "vss"), ("vss", "dn", "dn"), ("vss", "out", "dn"), ("vss", "vss", "vss")):
        mirror.append(nrow.place("mirror_n", x, nets))
        x += 1.6
    nx0 = min(d["diff"][0] for d in nrow.devices)
    nx1 = max(d["diff"][2] for d in nrow.devices)
    ntop = max(d["gate"][3] for d in nrow.devices)

    # tracks below the nfet row, gate tracks above
    below = {"tail": -0.6, "d1": -1.1, "d2": -1.6, "dn": -2.1, "out": -2.6}
    above = {"inp": ntop + 0.5, "inn": ntop + 1.0, "vbn": ntop + 1.5}
    nring_y0 = -3.4
    nring_y1 = above["vbn"] + 0.8
    ring_x0 = nx0 - 1.0
    ring_x1 = nx1 + 1.0

    spans = {}
    for device in nrow.devices:
        gate = device["nets"][2]
        if device is mirror[1]:
            nrow.tie_gate_to(device, "right")
        nrow.wire_strips(device, "vss", nring_y0, below, spans)
        if gate == "vss":
            nrow.tie_gate_to(device, "left")
        elif gate in above:
            nrow.gate_to_track(device, above[gate])
            widen(spans, gate, (device["gate"][0] + device["gate"][2]) / 2)
    # mirror gates: one bar from the diode over to its copy
    g1, g2 = mirror[1]["gate"], mirror[2]["gate"]
    draw.rect(M1, g1[0], g1[1], g2[2], g1[3])

    # PFET ROW in its own well: each diode beside its copy
    py0 = nring_y1 + 1.8 + 2.6
    prow = Row(draw, cells, py0)
    px = (pair[2]["x"] + pair[3]["x"]) / 2 - 2.5 * 1.6
    prow_devices = []
    for nets in (("vdd", "vdd", "vdd"), ("vdd", "d1", "d1"), ("vdd", "out", "d1"),
                 ("vdd", "dn", "d2"), ("vdd", "d2", "d2"), ("vdd", "vdd", "vdd")):
        prow_devices.append(prow.place("mirror_p", px, nets))
        px += 1.6
    _, m3, m6, m5, m4, _ = prow_devices
    pbelow = {"d1": py0 - 0.6, "d2": py0 - 1.1, "dn": py0 - 1.6, "out": py0 - 2.1}
    pring_y0 = py0 - 2.6
    ptop = max(d["gate"][3] for d in prow_devices)
    pring_y1 = ptop + 0.9
    pspans = {}
    for device in prow_devices:
        prow.wire_strips(device, "vdd", pring_y0, pbelow, pspans)
        if device["nets"][2] == "vdd":
            prow.tie_gate_to(device, "left")
    # diodes: gate bar over the diode's drain and on to its copy's gate
    for diode in (m3, m4):
        prow.tie_gate_to(diode, "right")
    draw.rect(M1, m3["gate"][0], m3["gate"][1], m6["gate"][2], m3["gate"][3])
    draw.rect(M1, m5["gate"][0], m5["gate"][1], m4["right"][2], m5["gate"][3])

    # VERTICALS on metal 3 between the rows
    columns = {"d1": m3["x"] - 0.8, "out": m6["x"] + 0.8, "dn": m5["x"] + 0.8, "d2": m4["x"] + 0.8}
    for net, xv in columns.items():
        widen(spans, net, xv)
        widen(pspans, net, xv)
        draw.via2(xv, below[net])
        draw.via2(xv, pbelow[net])
        draw.vline(M3, xv, below[net], pbelow[net], 0.3)
    exits["out"] = (columns["out"], below["out"], pbelow["out"])

    # TRACKS
    for tracks, reach in ((below, spans), (pbelow, pspans)):
        for net, y in tracks.items():
            lo, hi = reach[net]
            draw.hline(M2, lo - 0.16, hi + 0.16, y, TRACK)
    for net, y in above.items():
        lo, hi = spans[net]
        draw.hline(M2, lo - 0.16, ring_x1 + 1.2, y, TRACK)
        exits[net] = (ring_x1 + 1.2, y)

    # IMPLANT AND THRESHOLD COVER over whole rows
    draw.rect(NSDM, nx0 - 0.125, 0 - 0.125, nx1 + 0.125, max(d["diff"][3] for d in nrow.devices) + 0.125)
    lv = [d for d in nrow.devices if d["kind"] != "tail"]
    for group in (lv[:6], lv[6:]):
        gx0 = min(d["diff"][0] for d in group)
        gx1 = max(d["diff"][2] for d in group)
        gy1 = max(d["gate"][1] for d in group)
        draw.rect(LVTN, gx0 - 0.1, -0.18, gx1 + 0.1, gy1 - 0.05)
    px0 = min(d["diff"][0] for d in prow_devices)
    px1 = max(d["diff"][2] for d in prow_devices)
    draw.rect(PSDM, px0 - 0.125, py0 - 0.125, px1 + 0.125, py0 + 1.6 + 0.125)

    # RINGS from the kit's generators, contacted on metal 1 along the bottom
    rings = {"ptap": (ring_x0, nring_y0, ring_x1, nring_y1), "ntap": (px0 - 1.0, pring_y0, px1 + 1.0, pring_y1)}
    exits["rings"] = rings
    draw.mcon_row(ring_x0 + 0.3, ring_x1 - 0.3, nring_y0)
    draw.mcon_row(px0 - 1.0 + 0.3, px1 + 1.0 - 0.3, pring_y0)
    exits["vss"] = (ring_x0 + 0.6, nring_y0)
    exits["vdd"] = (px0 - 1.0 + 0.6, pring_y0)
    exits["bbox"] = (ring_x0 - 0.3, nring_y0 - 0.3, ring_x1 + 1.5, pring_y1 + 0.3)
    return cell, exits


# CAPACITOR ARRAY
# C1 three units down the middle column, C2 four in the corners, dummies left and right:
# both centroids at the array's centre
PATTERN = ["C2 C1 C2",
           "D  C1 D ",
           "C2 C1 C2"]


def capacitors(draw, cells, x0, y0):
    """The 3 x 3 MIM array from its lower left corner. Returns its outline and exits."""
    mim = cells["mim"]
    (cx0, cy0, cx1, cy1), = boxes(mim, (89, 44))
    plates = [b for b in boxes(mim, M4) if b[0] < cx1]
    (tx0, ty0, tx1, ty1), = plates
    strip, = [b for b in boxes(mim, M4) if b[0] >= cx1]
    pitch_x = (cx1 - cx0) + 3.0
    pitch_y = (cy1 - cy0) + 1.4
    (bx0, by0), (bx1, by1) = mim.bounding_box()
    centres = {}
    for row, line in enumerate(reversed(PATTERN)):
        for column, kind in enumerate(line.split()):
            ox = snap(x0 - bx0 + column * pitch_x)
            oy = snap(y0 - by0 + row * pitch_y)
            draw.cell.add(gdstk.Reference(mim, (ox, oy)))
            plate = (ox + tx0, oy + ty0, ox + tx1, oy + ty1)
            centres[column, row] = ((plate[0] + plate[2]) / 2, (plate[1] + plate[3]) / 2, plate, kind)
            if kind == "D":
                # dummy: top plate tied to its own bottom-plate contact
                draw.rect(M4, plate[2] - 0.5, oy - 2.0, ox + strip[2], oy + 2.0)
    ax1 = x0 + (bx1 - bx0) + 2 * pitch_x
    ay1 = y0 + (by1 - by0) + 2 * pitch_y
    # one bottom plate under the whole array, on VSS
    draw.rect(M3, x0, y0, ax1, ay1)

    # C1: the middle column joined on metal 4 and carried up to node 1
    xc = centres[1, 0][0]
    draw.vline(M4, xc, centres[1, 0][1], ay1 + 0.5, 2.0)
    # C2: the corners joined on metal 5 by tabs off the array's edges, since the top
    # plates are covered in their own contacts
    y_low, y_high = y0 - 0.9, ay1 + 0.9
    for column in (0, 2):
        for row, y in ((0, y_low), (2, y_high)):
            x, _, plate, _ = centres[column, row]
            draw.vline(M4, x, min(y, plate[1] + 1.0), max(y, plate[3] - 1.0), 1.4)
            draw.via4(x, y)
    for y in (y_low, y_high):
        draw.hline(M5, centres[0, 0][0] - 0.8, centres[2, 0][0] + 0.8, y, 1.6)
    draw.vline(M5, centres[0, 0][0], y_low - 0.8, y_high + 0.8, 1.6)
    return (x0, y0, ax1, ay1), {"c1": xc, "c2": (xc, y_low)}


# TOP
def main():
    cells = magic_cells("core", DEVICES, {})
    ota, exits = integrator(cells, "core_integrator")

    # rings around the rows just placed
    specs = {}
    for name, (x0, y0, x1, y1) in exits["rings"].items():
        kind = "subconn_guard" if name == "ptap" else "nwell"
        specs[name] = (kind, snap(x1 - x0), snap(y1 - y0))
    cells.update(magic_cells("core", {}, specs))
    for name, (x0, y0, x1, y1) in exits["rings"].items():
        ota.add(gdstk.Reference(cells[name], (snap(x0), snap(y0))))

    top = gdstk.Cell("shadow_core")
    draw = Drawing(top)
    ox0, oy0, ox1, oy1 = exits["bbox"]
    gate_x = {"inp": 1.0, "inn": 2.0, "vbn": 3.0}  # gate exits: verticals beyond the ring

    # ARRAY between the integrators, Rz under its centre
    ota_width = ox1 - ox0 + 3.5
    ax0 = ota_width + 1.5
    ay0 = 22.0
    (ax0, ay0, ax1, ay1), caps = capacitors(draw, cells, ax0, ay0)
    middle = (ay0 + ay1) / 2
    left = (snap(-ox0), snap(middle - (oy0 + oy1) / 2))
    right = (snap(ax1 + 1.5 + ota_width + ox0), left[1])
    top.add(gdstk.Reference(ota, left))
    top.add(gdstk.Reference(ota, right, rotation=3.141592653589793, x_reflection=True))

    def place(at, point, mirrored):
        x, y = point
        return (at[0] - x, at[1] + y) if mirrored else (at[0] + x, at[1] + y)

    # BUSES on metal 4
    y_v1, y_vdd = ay1 + 2.6, ay1 + 5.0
    rz = cells["rz"]
    (rx0, ry0), (rx1, ry1) = rz.bounding_box()
    rz_at = (snap(caps["c1"] - (rx0 + rx1) / 2), snap(ay0 - 3.0 - ry1))
    y_v2 = rz_at[1] + ry0 - 2.2
    y_vcm, y_vbn, y_vss = y_v2 - 1.5, y_v2 - 3.0, y_v2 - 5.0
    bus_x0, bus_x1 = left[0] + ox0, right[0] - ox0
    for y, width in ((y_v1, 0.5), (y_vdd, 1.5), (y_v2, 0.5), (y_vcm, 0.5), (y_vbn, 0.5), (y_vss, 1.5)):
        draw.hline(M4, bus_x0, bus_x1, y, width)

    def drop(x, y_from, y_bus, bus_via=True):
        """A metal 3 vertical from an exit at y_from to a bus, with its via."""
        draw.vline(M3, x, min(y_from, y_bus) - 0.25, max(y_from, y_bus) + 0.25, 0.3)
        if bus_via:
            draw.via3(x, y_bus)

    # integrator 1: inp vcm, inn v2, out v1; integrator 2 mirrored: inp v1, inn vcm, out v2
    buses = {"vcm": y_vcm, "v2": y_v2, "v1": y_v1, "vbn": y_vbn}
    for at, mirrored, nets in ((left, False, {"inp": "vcm", "inn": "v2", "vbn": "vbn", "out": "v1"}),
                               (right, True, {"inp": "v1", "inn": "vcm", "vbn": "vbn", "out": "v2"})):
        for gate in ("inp", "inn", "vbn"):
            ex, ey = exits[gate]
            gx, gy = place(at, (ex + gate_x[gate] - 1.2, ey), mirrored)
            sx, _ = place(at, (ex - 1.3, ey), mirrored)
            draw.hline(M2, min(sx, gx) - 0.185, max(sx, gx) + 0.185, gy, TRACK)
            draw.via2(gx, gy)
            drop(gx, gy, buses[nets[gate]])
        xo, y_low, y_high = exits["out"]
        px, py_low = place(at, (xo, y_low), mirrored)
        _, py_high = place(at, (xo, y_high), mirrored)
        bus = buses[nets["out"]]
        drop(px, py_high if bus > py_high else py_low, bus)
        # supplies: ring contacts stacked up to metal 3, then to their buses
        vx, vy = place(at, exits["vdd"], mirrored)
        draw.stack(vx, vy, 3)
        drop(vx, vy, y_vdd)
        sx, sy = place(at, exits["vss"], mirrored)
        draw.stack(sx, sy, 3)
        drop(sx, sy, y_vss)

    # C1 up to node 1
    draw.vline(M4, caps["c1"], ay1, y_v1, 2.0)

    # RZ from C2's metal 5 down to node 2
    top.add(gdstk.Reference(rz, rz_at))
    top_pad = [b for b in boxes(rz, M1) if b[1] > 0][0]
    bottom_pad = [b for b in boxes(rz, M1) if b[1] < 0][0]
    xr = rz_at[0] + (top_pad[0] + top_pad[2]) / 2
    # metal 3 keeps 1.34 um from the MIM plates
    y_top = caps["c2"][1] - 1.0
    y_bottom = rz_at[1] + ry0 - 0.9
    draw.rect(M1, xr - 2.0, rz_at[1] + top_pad[1], xr + 2.0, y_top + 0.2)
    draw.rect(M1, xr - 2.0, y_bottom - 0.2, xr + 2.0, rz_at[1] + bottom_pad[3])
    for dx in (-1.2, 0.0, 1.2):
        draw.stack(xr + dx, y_bottom, 4)
        draw.stack(xr + dx, y_top, 4)
    draw.hline(M4, xr - 1.5, xr + 1.5, y_top, 0.5)
    draw.vline(M4, xr, y_top, caps["c2"][1], 1.2)
    draw.via4(xr, caps["c2"][1])
    draw.hline(M4, xr - 1.5, xr + 1.5, y_bottom, 0.5)
    draw.vline(M4, xr, y_v2, y_bottom, 1.0)

    # bottom plate down to VSS, clear of Rz
    for x in (ax0 + 4.0, ax1 - 4.0):
        draw.vline(M3, x, y_vss - 0.25, ay0 + 0.5, 2.0)
        for dy in (-0.4, 0.0, 0.4):
            draw.via3(x, y_vss + dy)

    # PORTS
    for name, y in (("v1", y_v1), ("vdd", y_vdd), ("v2", y_v2), ("vcm", y_vcm), ("vbn", y_vbn), ("vss", y_vss)):
        draw.label(M4, name, bus_x0 + 0.5, y)

    write_gds(top, OUT)


if __name__ == "__main__":
    main()
