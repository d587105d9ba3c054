import os
import pathlib
import subprocess
import sys

import gdstk

BUILD = pathlib.Path("build/layout")
OUT = pathlib.Path("build/gds/shadow_core.gds")
GRID = 0.005

# KIT LAYERS
LI, MCON = (67, 20), (67, 44)
M1, VIA1 = (68, 20), (68, 44)
M2, VIA2 = (69, 20), (69, 44)
M3, VIA3 = (70, 20), (70, 44)
M4, VIA4 = (71, 20), (71, 44)
M5 = (72, 20)
LABEL = {M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5), M5: (72, 5)}
NSDM, PSDM, LVTN = (93, 44), (94, 20), (125, 44)
DIFF = (65, 20)

# DEVICES
# sizes as in spice/ota_int.spice and spice/shadow_core.spice
MIM_SIDE = 15.5  # 0.49 pF unit: extraction adds 28 fF at its edges, so f0 lands at 12.4 MHz
DEVICES = {
    "pair": ("sky130_fd_pr__nfet_01v8_lvt", "w 2 l 0.5"),
    "mirror_n": ("sky130_fd_pr__nfet_01v8_lvt", "w 0.45 l 0.5"),
    "tail": ("sky130_fd_pr__nfet_01v8", "w 7 l 1"),
    "mirror_p": ("sky130_fd_pr__pfet_01v8", "w 1.6 l 0.5"),
    "mim": ("sky130_fd_pr__cap_mim_m3_1", f"w {MIM_SIDE} l {MIM_SIDE}"),
    "rz": ("sky130_fd_pr__res_high_po_5p73", "l 8"),
}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# MAGIC
def magic_cells(devices, rings):
    """Device cells and tap rings from the kit's generators, written as GDS."""
    BUILD.mkdir(parents=True, exist_ok=True)
    names = list(devices) + list(rings)
    # magic would draw over a cell left from an earlier run
    for name in names:
        for old in (BUILD / f"core_{name}.mag", BUILD / f"core_{name}.gds"):
            old.unlink(missing_ok=True)
    lines = [
        "proc device {name kind params} {",
        "    load $name -silent",
        "    box values 0 0 0 0",
        "    set p [dict merge [sky130::${kind}_defaults] $params]",
        "    sky130::${kind}_draw $p",
        "    save $name",
        "    gds write $name.gds",
        "}",
        "proc ring {name kind w h} {",
        "    load $name -silent",
        "    box values 0 0 ${w}um ${h}um",
        "    sky130::${kind}_draw",
        "    save $name",
        "    gds write $name.gds",
        "}",
    ]
    for name, (kind, params) in devices.items():
        extra = "" if kind.startswith("sky130_fd_pr__cap") or "res" in kind else " nf 1 botc 0"
        lines.append(f"device core_{name} {kind} {{{params}{extra} guard 0}}")
    for name, (kind, width, height) in rings.items():
        lines.append(f"ring core_{name} {kind} {width} {height}")
    lines.append("quit -noprompt")
    (BUILD / "cells.tcl").write_text("\n".join(lines) + "\n")
    rc = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/magic/sky130A.magicrc")
    with open(BUILD / "magic.log", "w") as log:
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, "cells.tcl"],
                              cwd=BUILD, stdout=log, stderr=subprocess.STDOUT, timeout=600)
    if done.returncode != 0:
        sys.exit(f"magic failed, see {BUILD / 'magic.log'}")
    cells = {}
    for name in names:
        path = BUILD / f"core_{name}.gds"
        if not path.exists():
            sys.exit(f"magic wrote no {path}")
        library = gdstk.read_gds(str(path))
        cells[name] = library.top_level()[0]
    return cells


def boxes(cell, layer):
    found = []
    for polygon in cell.get_polygons(depth=None):
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((x0, y0, x1, y1))
    return found


class Mos:
    """Where a generated MOSFET cell keeps its diffusion, strips and gate pad."""

    def __init__(self, cell):
        self.cell = cell
        (self.dx0, self.dy0, self.dx1, self.dy1), = boxes(cell, DIFF)
        metal = boxes(cell, M1)
        strips = sorted((b for b in metal if b[1] < self.dy1), key=lambda b: b[0])
        self.left, self.right = strips[0], strips[-1]
        self.gate = max(metal, key=lambda b: b[3])


# DRAWING
class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, half):
        self.rect(layer, x - half, y - half, x + half, y + half)

    def via1(self, x, y):
        self.square(VIA1, x, y, 0.075)
        self.square(M1, x, y, 0.16)
        self.square(M2, x, y, 0.16)

    def via2(self, x, y):
        self.square(VIA2, x, y, 0.1)
        self.rect(M2, x - 0.185, y - 0.16, x + 0.185, y + 0.16)
        self.square(M3, x, y, 0.25)

    def via3(self, x, y):
        self.square(VIA3, x, y, 0.1)
        self.square(M3, x, y, 0.25)
        self.square(M4, x, y, 0.25)

    def via4(self, x, y):
        self.square(VIA4, x, y, 0.4)
        self.square(M4, x, y, 0.6)
        self.square(M5, x, y, 0.8)

    def stack(self, x, y, top):
        """Vias from metal 1 up to the named metal at one point."""
        self.via1(x, y)
        if top >= 3:
            self.via2(x, y)
        if top >= 4:
            self.via3(x, y)

    def mcon_row(self, x0, x1, y):
        """Metal 1 on a ring side's local interconnect, contacted along its length."""
        self.rect(M1, x0, y - 0.145, x1, y + 0.145)
        count = int((x1 - x0 - 0.17) / 0.5)
        for index in range(count + 1):
            self.square(MCON, x0 + 0.085 + 0.06 + index * 0.5, y, 0.085)

    def mcon_column(self, x, y0, y1):
        self.rect(M1, x - 0.145, y0, x + 0.145, y1)
        count = int((y1 - y0 - 0.17) / 0.5)
        for index in range(count + 1):
            self.square(MCON, x, y0 + 0.085 + 0.06 + index * 0.5, 0.085)

    def hline(self, layer, x0, x1, y, width):
        self.rect(layer, x0, y - width / 2, x1, y + width / 2)

    def vline(self, layer, x, y0, y1, width):
        self.rect(layer, x - width / 2, y0, x + width / 2, y1)

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


TRACK = 0.32  # metal 2 track width; tracks sit 0.5 apart


def widen(spans, net, x):
    """Grow a net's track to reach x."""
    lo, hi = spans.get(net, (x, x))
    spans[net] = (min(lo, x), max(hi, x))


class Row:
    """MOSFETs side by side on one baseline, gates up, sources and drains down."""

    def __init__(self, draw, cells, y0):
        self.draw = draw
        self.cells = cells
        self.y0 = y0
        self.devices = []

    def place(self, kind, x, nets):
        """nets: (left strip, right strip, gate)"""
        mos = Mos(self.cells[kind])
        origin = (snap(x - (mos.dx0 + mos.dx1) / 2), snap(self.y0 - mos.dy0))
        self.draw.cell.add(gdstk.Reference(mos.cell, origin))
        shift = lambda b: (b[0] + origin[0], b[1] + origin[1], b[2] + origin[0], b[3] + origin[1])
        device = {
            "x": x, "kind": kind, "nets": nets,
            "left": shift(mos.left), "right": shift(mos.right), "gate": shift(mos.gate),
            "diff": shift((mos.dx0, mos.dy0, mos.dx1, mos.dy1)),
        }
        self.devices.append(device)
        return device

    def strip_down(self, device, side, y):
        """A source or drain strip carried down on metal 1 to y."""
        x0, y0, x1, _ = device[side]
        self.draw.rect(M1, x0, y, x1, y0)

    def strip_to_track(self, device, side, y):
        x0, y0, x1, _ = device[side]
        self.draw.rect(M1, x0, y - 0.16, x1, y0)
        self.draw.via1((x0 + x1) / 2, y)

    def gate_to_track(self, device, y):
        x0, _, x1, top = device["gate"]
        xc = (x0 + x1) / 2
        self.draw.rect(M1, xc - 0.16, top - 0.1, xc + 0.16, y)
        self.draw.via1(xc, y)

    def wire_strips(self, device, supply, ring_y, tracks, spans):
        """Sources and drains: the supply's down to the ring, the others to their tracks."""
        for side, net in zip(("left", "right"), device["nets"][:2]):
            if net == supply:
                self.strip_down(device, side, ring_y)
            else:
                self.strip_to_track(device, side, tracks[net])
                widen(spans, net, (device[side][0] + device[side][2]) / 2)

    def tie_gate_to(self, device, side):
        """Gate pad joined on metal 1 to one strip (diodes and dummies)."""
        gx0, gy0, gx1, gy1 = device["gate"]
        sx0, sy0, sx1, sy1 = device[side]
        self.draw.rect(M1, sx0, sy1 - 0.1, sx1, gy1)
        self.draw.rect(M1, min(gx0, sx0), gy0, max(gx1, sx1), gy1)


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
    cells = magic_cells(DEVICES, {})
    ota, exits = integrator(cells, "core_integrator")

    # rings around the rows just placed
    specs = {}
    for name, (x0, y0, x1, y1) in exits["rings"].items():
        kind = "subconn_guard" if name == "ptap" else "nwell"
        specs[name] = (kind, snap(x1 - x0), snap(y1 - y0))
    cells.update(magic_cells({}, specs))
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

    library = gdstk.Library("shadow_core", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    OUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(OUT))
    print(f"wrote {OUT}")


if __name__ == "__main__":
    main()
