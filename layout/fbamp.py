"""fbamp: the feedback amplifier, eight gm_unit cells in one row, R2, and the
constant-gm reference's Rb drawn beside R2.

The code steps are ratios of like units, so the eight units share one row at one pitch,
their groups placed common-centroid; each unit's pair is one A B B A quad of its halves
between its two tail fingers; the pfet mirrors of all units sit in one n-well. G goes as
R2/Rb, so R2 and Rb's four segments are one row of w 1 bodies in one direction; R2*C_VF
sets the VF pole near 0.9 GHz, so VF is one narrow bus between the rows, with one drop a
unit. The kit's Magic generators write the device cells (layout/kit.py); this script
places and wires them. Run from the project's root: python layout/fbamp.py
"""

import gdstk

from kit import (LVTN, M1, M2, M3, M4, NSDM, PSDM, TRACK, Drawing, Row, boxes,
                 magic_cells, snap, widen, write_gds)

OUT = "build/gds/fbamp.gds"

# GROUPS: the enable pair of each placed unit, left to right (groups 3 2 3 1 0 3 2 3:
# the 4-unit and 2-unit groups share the row's centre, 1 and 0 sit beside it)
UNIT_ENABLES = [("en3", "enb3"), ("en2", "enb2"), ("en3", "enb3"), ("en1", "enb1"), ("en0", "enb0"), ("en3", "enb3"), ("en2", "enb2"), ("en3", "enb3")]
R2_W, R2_L = 1, 8.1  # spice/fbamp.spice xr2: 3.0 kOhm at tt
RB_W, RB_L = 1, 8.92  # each of Rb's four segments, spice/fbamp.spice xrb1..xrb4

# DEVICES
# sizes as in spice/gm_unit.spice; the res_high_po bodies are drawn by the kit's
# fixed-width procedure given w 1, which Magic extracts as the generic res_high_po
DEVICES = {
    "pair": ("sky130_fd_pr__nfet_01v8_lvt", "w 1 l 0.5"),
    "tail": ("sky130_fd_pr__nfet_01v8", "w 10 l 1"),
    "switch": ("sky130_fd_pr__nfet_01v8", "w 0.42 l 0.15"),
    "load": ("sky130_fd_pr__pfet_01v8", "w 3.5 l 0.5"),
    "r2": ("sky130_fd_pr__res_high_po_0p35", f"w {R2_W} l {R2_L}"),
    "rb": ("sky130_fd_pr__res_high_po_0p35", f"w {RB_W} l {RB_L}"),
}

# UNIT GEOMETRY (x from the unit's first tail finger)
PITCH = 16.2  # unit to unit
PAIR_X = (2.7, 4.3, 5.9, 7.5)  # the quad A B B A
TAIL_X = (0.0, 10.2)  # the tail's two fingers, one each side of the quad
SWITCH_X = (12.4, 14.0)  # xm6 (VBNU), xm7 (VSS)
EDGE = 2.2  # tail to switch: each tail finger has a switch-sized neighbour on each side
# metal 3 columns, one x per net, 0.9 apart or more
COLUMN = {"ng": 1.4, "nd": 2.3, "v1": 3.3, "vf": 5.1, "vcm": 6.9, "vss": 8.6, "vdd": 10.2,
          "vbnu": 11.3, "en": 13.2, "enb": 14.9}

# ROWS (y from the nfet row's diffusion baseline). The nfet row hangs from its baseline,
# sources and drains up, so that the drain tracks face the pfet row and VF's columns span
# only the gap between the rows, not the 10 um tail fingers
STRIP_TRACKS = {"ns": 0.6, "nd": 1.1, "vf": 1.6, "ng": 2.1, "vbnu": 2.6}  # strip tracks, metal 2
GATE_TRACKS = {"en": -1.4, "v1": -1.9, "enb": -1.9, "vcm": -2.4, "ng": -10.9}  # gate tracks, under the row
NRING = (-11.7, 3.4)  # p-tap ring, bottom and top sides
PRING_Y0 = NRING[1] + 2.2  # n-well ring's bottom side
PY0 = PRING_Y0 + 2.1  # pfet row's diffusion baseline
PBELOW = {"nd": PY0 - 0.6, "vf": PY0 - 1.1}
Y_VF = NRING[1] + 1.4  # VF's bus, between the rings, 1 um clear of VSS's bus on the p-tap ring
# buses below the p-tap ring on metal 4, v1 nearest; VSS's on the ring's upper side
BUSES = ["v1", "vcm", "vbnu", "en0", "enb0", "en1", "enb1", "en2", "enb2", "en3", "enb3"]
Y_BUS = {net: NRING[0] - 1.2 - 0.8 * index for index, net in enumerate(BUSES)}


class HangingRow(Row):
    """MOSFETs hung from one baseline, gates down, sources and drains up."""

    def frame(self, mos, x):
        # reflected about the baseline: the origin sits at the baseline plus the device's
        # lower diffusion edge
        origin = (snap(x - (mos.dx0 + mos.dx1) / 2), snap(self.y0 + mos.dy0))
        shift = lambda b: (b[0] + origin[0], origin[1] - b[3], b[2] + origin[0], origin[1] - b[1])
        return gdstk.Reference(mos.cell, origin, x_reflection=True), shift

    def strip_down(self, device, side, y):
        x0, _, x1, y1 = device[side]
        self.draw.rect(M1, x0, y1, x1, y)

    def strip_to_track(self, device, side, y):
        x0, _, x1, y1 = device[side]
        self.draw.rect(M1, x0, y1, x1, y + 0.16)
        self.draw.via1((x0 + x1) / 2, y)

    def gate_to_track(self, device, y):
        x0, bottom, x1, _ = device["gate"]
        xc = (x0 + x1) / 2
        self.draw.rect(M1, xc - 0.16, bottom + 0.1, xc + 0.16, y)
        self.draw.via1(xc, y)

    def tie_gate_to(self, device, side):
        gx0, gy0, gx1, gy1 = device["gate"]
        sx0, sy0, sx1, sy1 = device[side]
        self.draw.rect(M1, sx0, gy0, sx1, sy0 + 0.1)
        self.draw.rect(M1, min(gx0, sx0), gy0, max(gx1, sx1), gy1)


def drop(draw, x, y_from, y_to):
    """A metal 3 vertical from a metal 2 track at y_from to a metal 4 bus at y_to."""
    draw.via2(x, y_from)
    draw.vline(M3, x, min(y_from, y_to) - 0.25, max(y_from, y_to) + 0.25, 0.3)
    draw.via3(x, y_to)


def unit(draw, nrow, prow, x0, enables):
    """One gm_unit at x0: its devices, tracks and columns; its drops to the buses."""
    en, enb = enables
    spans, pspans = {}, {}
    tails = [nrow.place("tail", x0 + TAIL_X[0], ("vss", "ns", "ng")),
             nrow.place("tail", x0 + TAIL_X[1], ("ns", "vss", "ng"))]
    # A B B A mirrored about the quad's centre, so each side has a half each way round
    # and VF's two drains face each other: xm1 (V1, drain nd), xm2 (VCM, drain vf)
    pair = [nrow.place("pair", x0 + x, nets) for x, nets in
            zip(PAIR_X, (("ns", "nd", "v1"), ("ns", "vf", "vcm"), ("vf", "ns", "vcm"), ("nd", "ns", "v1")))]
    switches = [nrow.place("switch", x0 + SWITCH_X[0], ("vbnu", "ng", "en")),
                nrow.place("switch", x0 + SWITCH_X[1], ("ng", "vss", "enb"))]
    for device in tails + pair + switches:
        nrow.wire_strips(device, "vss", NRING[1], STRIP_TRACKS, spans)
        gate = device["nets"][2]
        nrow.gate_to_track(device, GATE_TRACKS[gate])
        widen(spans, "g" + gate, (device["gate"][0] + device["gate"][2]) / 2)
    # LVTN over the quad alone
    gx0 = min(d["diff"][0] for d in pair)
    gx1 = max(d["diff"][2] for d in pair)
    draw.rect(LVTN, gx0 - 0.1, 0.18, gx1 + 0.1, min(d["gate"][3] for d in pair) + 0.05)

    # pfet mirrors above the quad, mirrored as it is, the diodes outside: xm3a xm4a xm4b xm3b
    loads = [prow.place("load", x0 + x, nets) for x, nets in
             zip(PAIR_X, (("vdd", "nd", "nd"), ("vdd", "vf", "nd"), ("vf", "vdd", "nd"), ("nd", "vdd", "nd")))]
    for device in loads:
        prow.wire_strips(device, "vdd", PRING_Y0, PBELOW, pspans)
    m3a, _, _, m3b = loads
    prow.tie_gate_to(m3a, "right")
    prow.tie_gate_to(m3b, "left")
    draw.rect(M1, m3a["gate"][0], m3a["gate"][1], m3b["gate"][2], m3a["gate"][3])

    # columns: nd and vf from the nfet row's tracks up to the pfet row's, vf onto its bus;
    # ng from its strip track down to the tails' gate track
    x = {net: x0 + dx for net, dx in COLUMN.items()}
    for net in ("nd", "vf"):
        widen(spans, net, x[net])
        widen(pspans, net, x[net])
        draw.via2(x[net], STRIP_TRACKS[net])
        draw.via2(x[net], PBELOW[net])
        draw.vline(M3, x[net], STRIP_TRACKS[net], PBELOW[net], 0.3)
    draw.via3(x["vf"], Y_VF)
    widen(spans, "ng", x["ng"])
    widen(spans, "gng", x["ng"])
    draw.via2(x["ng"], STRIP_TRACKS["ng"])
    draw.via2(x["ng"], GATE_TRACKS["ng"])
    draw.vline(M3, x["ng"], STRIP_TRACKS["ng"], GATE_TRACKS["ng"], 0.3)

    # drops to the buses: the gates, and VBNU from its strip track
    for net, bus in (("v1", "v1"), ("vcm", "vcm"), ("en", en), ("enb", enb)):
        widen(spans, "g" + net, x[net])
        drop(draw, x[net], GATE_TRACKS[net], Y_BUS[bus])
    widen(spans, "vbnu", x["vbnu"])
    drop(draw, x["vbnu"], STRIP_TRACKS["vbnu"], Y_BUS["vbnu"])

    # supplies: vss stacked from the p-tap ring's contact row to its bus over it; vdd from
    # the n-well ring's contact row up on metal 3 to its bus above
    draw.stack(x["vss"], NRING[1], 4)
    draw.stack(x["vdd"], PRING_Y0, 3)

    # TRACKS
    for net, y in STRIP_TRACKS.items():
        lo, hi = spans[net]
        draw.hline(M2, lo - 0.16, hi + 0.16, y, TRACK)
    for net, y in GATE_TRACKS.items():
        lo, hi = spans["g" + net]
        draw.hline(M2, lo - 0.16, hi + 0.16, y, TRACK)
    for net, y in PBELOW.items():
        lo, hi = pspans[net]
        draw.hline(M2, lo - 0.16, hi + 0.16, y, TRACK)
    return loads, x


# RESISTORS: Rb x2, R2, Rb x2 between two dummies, one direction, placed by their
# outlines: w 1 bodies sit 1.48 apart (the kit's own pitch for a row of these bodies)
RES_ROW = ["dummy", "rb1", "rb2", "r2", "rb3", "rb4", "dummy"]
RES_PITCH = 1.48
# series links of Rb: (segment, segment, end); R2 sits between rb2 and rb3, so that link
# runs on metal 2 over R2's upper head
RB_LINKS = [("rb1", "rb2", "bottom"), ("rb2", "rb3", "top"), ("rb3", "rb4", "bottom")]


def resistors(draw, cells, x0, yc, y_vss):
    """The resistor row from x0, bodies centred on yc. Returns R2's x and its pads."""
    pads = {}
    xs = {}
    width = {kind: cells[kind].bounding_box()[1][0] - cells[kind].bounding_box()[0][0]
             for kind in ("r2", "rb")}
    gap = RES_PITCH - width["rb"]
    x, before = x0, None
    for index, name in enumerate(RES_ROW):
        kind = "r2" if name == "r2" else "rb"
        cell = cells[kind]
        if before:
            x += (width[before] + width[kind]) / 2 + gap
        before = kind
        draw.cell.add(gdstk.Reference(cell, (snap(x), snap(yc))))
        heads = sorted(boxes(cell, M1), key=lambda b: b[1])
        pads[index] = [(b[0] + x, b[1] + yc, b[2] + x, b[3] + yc) for b in heads]  # bottom, top
        xs[index] = x
    # one p+ implant and one poly-resistor mark over the whole row, as the generator
    # draws for a row of its own
    for layer in ((86, 20), PSDM):
        found = {kind: boxes(cells[kind], layer) for kind in ("r2", "rb")}
        first, last = ("r2" if RES_ROW[i] == "r2" else "rb" for i in (0, len(RES_ROW) - 1))
        y0 = min(b[1] for kind in found for b in found[kind])
        y1 = max(b[3] for kind in found for b in found[kind])
        draw.rect(layer, xs[0] + min(b[0] for b in found[first]), yc + y0,
                  xs[len(RES_ROW) - 1] + max(b[2] for b in found[last]), yc + y1)

    index_of = {name: index for index, name in enumerate(RES_ROW) if name != "dummy"}
    for a, b, end in RB_LINKS:
        pa = pads[index_of[a]][0 if end == "bottom" else 1]
        pb = pads[index_of[b]][0 if end == "bottom" else 1]
        if index_of[b] - index_of[a] == 1:
            draw.rect(M1, pa[0], pa[1], pb[2], pa[1] + 0.6)
        else:
            # over R2's head on metal 2, low on the Rb heads, clear of R2's stack
            y = pa[1] + 0.3
            draw.via1(xs[index_of[a]], y)
            draw.via1(xs[index_of[b]], y)
            draw.hline(M2, xs[index_of[a]], xs[index_of[b]], y, TRACK)
    # dummies: both heads and the body under one metal 1 strip, down to VSS's bus
    for index in (0, len(RES_ROW) - 1):
        bottom, top = pads[index]
        draw.rect(M1, bottom[0], bottom[1], bottom[2], max(top[3], y_vss + 0.16))
        draw.stack(xs[index], y_vss, 4)
    # ports on the heads: rbt at rb1's top, rbb at rb4's top
    for net, name in (("rbt", "rb1"), ("rbb", "rb4")):
        _, top = pads[index_of[name]]
        draw.label(M1, net, xs[index_of[name]], top[3] - 0.3)
    bottom, top = pads[index_of["r2"]]
    draw.label(M1, "vcmr", xs[index_of["r2"]], bottom[1] + 0.3)
    return xs[index_of["r2"]], top, xs[len(RES_ROW) - 1]


# TOP
def main():
    cells = magic_cells("fbamp", DEVICES, {})
    top = gdstk.Cell("fbamp")
    draw = Drawing(top)
    nrow = HangingRow(draw, cells, 0.0)
    prow = Row(draw, cells, PY0)

    # dummies at the row's ends: a switch-sized one before the first tail, a tail-sized
    # one after the last switch, so that every finger sees the same neighbours
    first = nrow.place("switch", -EDGE, ("vss", "vss", "vss"))
    units = []
    for index, enables in enumerate(UNIT_ENABLES):
        units.append(unit(draw, nrow, prow, index * PITCH, enables))
    last = nrow.place("tail", (len(UNIT_ENABLES) - 1) * PITCH + SWITCH_X[1] + EDGE, ("vss", "vss", "vss"))
    pfirst = prow.place("load", PAIR_X[0] - 1.6, ("vdd", "vdd", "vdd"))
    plast = prow.place("load", (len(UNIT_ENABLES) - 1) * PITCH + PAIR_X[-1] + 1.6, ("vdd", "vdd", "vdd"))
    for device in (first, last):
        nrow.wire_strips(device, "vss", NRING[1], STRIP_TRACKS, {})
        nrow.tie_gate_to(device, "left")
    for device in (pfirst, plast):
        prow.wire_strips(device, "vdd", PRING_Y0, PBELOW, {})
        prow.tie_gate_to(device, "left")

    # IMPLANTS over whole rows; p+ over each unit's four loads (and an end dummy)
    nx0 = min(d["diff"][0] for d in nrow.devices)
    nx1 = max(d["diff"][2] for d in nrow.devices)
    ny0 = min(d["diff"][1] for d in nrow.devices)
    draw.rect(NSDM, nx0 - 0.125, ny0 - 0.125, nx1 + 0.125, 0.125)
    groups = [loads for loads, _ in units]
    groups[0] = [pfirst] + groups[0]
    groups[-1] = groups[-1] + [plast]
    for group in groups:
        draw.rect(PSDM, group[0]["diff"][0] - 0.125, PY0 - 0.125, group[-1]["diff"][2] + 0.125,
                  max(d["diff"][3] for d in group) + 0.125)

    # RINGS from the kit's generators: one p-tap ring round the nfet row, one n-well with
    # its n-tap ring round every pfet mirror; contacted on metal 1 along their bottoms
    rx0, rx1 = nx0 - 1.0, nx1 + 1.0
    ptop = max(d["gate"][3] for d in prow.devices)
    pring_y1 = ptop + 0.9
    rings = {"ptap": ("subconn_guard", rx0, NRING[0], rx1, NRING[1]),
             "nwell": ("nwell", rx0, PRING_Y0, rx1, pring_y1)}
    drawn = magic_cells("fbamp", {}, {name: (kind, snap(x1 - x0), snap(y1 - y0))
                                       for name, (kind, x0, y0, x1, y1) in rings.items()})
    for name, (_, x0, y0, _, _) in rings.items():
        top.add(gdstk.Reference(drawn[name], (snap(x0), snap(y0))))
    draw.mcon_row(rx0 + 0.3, rx1 - 0.3, NRING[1])
    draw.mcon_row(rx0 + 0.3, rx1 - 0.3, PRING_Y0)

    # RESISTORS to the right of the rings, R2's upper head just under VF's bus
    r2_cell = cells["r2"]
    r2_top = max(b[3] for b in boxes(r2_cell, M1))
    yc = snap(Y_VF - 1.1 - r2_top)
    res_x0 = rx1 + 2.5
    xr2, r2_head, x_last = resistors(draw, cells, res_x0, yc, NRING[1])
    block_x1 = x_last + 1.2

    # BUSES on metal 4
    y_vdd = pring_y1 + 1.0
    for _, x in units:
        draw.vline(M3, x["vdd"], PRING_Y0, y_vdd, 0.3)
        draw.via3(x["vdd"], y_vdd)
    x_left = rx0
    for net, y in Y_BUS.items():
        draw.hline(M4, x_left, rx1, y, 0.3)
        draw.label(M4, net, x_left + 0.5, y)
    draw.hline(M4, x_left, block_x1, NRING[1] - 0.1, 0.6)
    draw.label(M4, "vss", x_left + 0.5, NRING[1])
    draw.hline(M4, x_left, rx1, y_vdd, 1.0)
    draw.label(M4, "vdd", x_left + 0.5, y_vdd)
    # VF: from the first unit's column to R2's head, 0.3 wide; R2's head comes up on
    # metal 3 under VSS's bus
    x_vf0 = units[0][1]["vf"]
    draw.hline(M4, x_vf0 - 0.25, xr2 + 0.25, Y_VF, 0.3)
    y_head = r2_head[3] - 0.4
    draw.stack(xr2, y_head, 3)
    draw.vline(M3, xr2, y_head, Y_VF, 0.3)
    draw.via3(xr2, Y_VF)
    draw.label(M4, "vf", x_vf0, Y_VF)

    write_gds(top, OUT)


if __name__ == "__main__":
    main()
