"""bias: the VBN reference, the constant-gm VBNU reference with its start-up, the VBNU
diode, the VCM and VCMR dividers and their MIM decoupling.

Three transistor rows and the resistor array stand side by side over a channel of metal 4
buses, one a net; the 10 pF MIMs lie under the channel, the three smaller ones over the
rows. Each row's nets run on metal 2 tracks (sources and drains below the row, gates above)
to metal 3 drops at the row's right end; the MIMs reach their buses on metal 5. Sizes as in spice/bias.spice.
Run from the project's root: python layout/bias.py
"""

import gdstk

from kit import (M1, M2, M3, M4, M5, NSDM, PSDM, TRACK, Drawing, Mos, Row, boxes, magic_cells,
                 snap, widen, write_gds)

OUT = "build/gds/bias.gds"

# DEVICES
NLVT, NFET, PFET = ("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__nfet_01v8",
                    "sky130_fd_pr__pfet_01v8")
DEVICES = {
    "lv1": (NLVT, "w 1 l 0.5"),      # xg1a/b, xg2_1..32, xst2, xm7a/b and their dummies
    "lv34": (NLVT, "w 3.4 l 0.5"),   # xm2, xmd2
    "lv4": (NLVT, "w 4 l 0.5"),      # xsw, xswt, xswd
    "lv8": (NLVT, "w 8 l 0.5"),      # xgca/b
    "n10": (NFET, "w 10 l 1"),       # xm1, xm8, xmd1
    "n1": (NFET, "w 1 l 0.5"),       # pull-downs xpd1..4, xgpd
    "n2s": (NFET, "w 2 l 0.15"),     # xgs
    "n042": (NFET, "w 0.42 l 0.5"),  # xst3
    "n042l": (NFET, "w 0.42 l 1"),   # xst4
    "n4q": (NFET, "w 4 l 0.25"),     # xsn1
    "n2q": (NFET, "w 2 l 0.25"),     # xsn2
    "p10": (PFET, "w 10 l 1"),       # xgp1a/b, xgp2a/b, xgp3a/b
    "p1": (PFET, "w 1 l 0.5"),       # xgpu
    "p15": (PFET, "w 0.42 l 15"),    # xst1
    "p16": (PFET, "w 16 l 0.25"),    # xsp1
    "p8": (PFET, "w 8 l 0.25"),      # xsp2
    # the generic res_high_po: the 0p35 procedure drawn at w 1, extracted as w 1 l 75.75
    "res": ("sky130_fd_pr__res_high_po_0p35", "w 1 l 75.75"),
    "mim35": ("sky130_fd_pr__cap_mim_m3_1", "w 35.2 l 35.2"),
    "mim31": ("sky130_fd_pr__cap_mim_m3_1", "w 31.5 l 31.5"),
    "mim22": ("sky130_fd_pr__cap_mim_m3_1", "w 22.2 l 22.2"),
}

V, P = "vss", "vdd"
DN = ("vss", "vss", "vss")  # an nfet dummy: every terminal on vss, left out of the schematic
DP = ("vdd", "vdd", "vdd")  # a pfet dummy: every terminal on vdd, the well's own net

# ROWS: (kind, (left strip, right strip, gate)); a number is a gap in um
# A: the VBN reference and the VBNU diode side by side, each copy beside its reference:
# xm1 beside xm8 (the tails' copies of IREF and of the constant-gm current go through like
# devices), the cascode replicas xm7a xm2 xm7b centred on each other; then the iref switch,
# ITUNE's two switches and its dump diode (a replica of xm2 over xm1), the pull-downs and
# the dividers' nfet switches
ROW_A = [("n10", DN), ("n10", (V, "xn", "vbn")), ("n10", ("xu", V, "vbnu")), ("n10", DN), 0.6,
         ("lv1", DN), ("lv1", ("vbnu", "xu", "vcm")), ("lv34", ("xn", "vbn", "vcm")),
         ("lv1", ("xu", "vbnu", "vcm")), ("lv1", DN), ("lv4", ("vbn", "iref", "seli")),
         ("lv4", ("itune", "vbn", "selt")), ("lv4", ("itd", "itune", "seli")),
         ("lv34", ("xd", "itd", "vcm")), ("n10", (V, "xd", "itd")), 0.6,
         ("n1", ("vbn", V, "pd")), ("n1", (V, "vbnu", "pd")), ("n1", ("vcmr", V, "pd")),
         ("n1", (V, "vcm", "pd")), ("n4q", ("tb", V, "pdb")), ("n2q", (V, "td", "pdb"))]
# B: the constant-gm reference: the two xg1 among the 32 xg2 (8 + 1 + 16 + 1 + 8, a dummy at
# each end), so both sets share one centroid, since gm(xg1)*Rb is set by their ratio; the
# start-up's sensing device xst2 (xg1's device) beside them, the cascode's two halves, the
# return switch, the pull-down and the start-up
G1, G2 = ("lv1", ("rbb", "vgu", "vgu")), ("lv1", ("rbt", "d2", "vgu"))
ROW_B = ([("lv1", DN)] + [G2] * 8 + [G1] + [G2] * 16 + [G1] + [G2] * 8 +
         [("lv1", DN), ("lv1", ("su", V, "vgu")), ("lv8", ("d2", "pgu", "vc")),
          ("lv8", ("pgu", "d2", "vc")), 0.6,
          ("n2s", ("rbb", V, "pdb")), ("n1", ("vgu", V, "pd")), ("n042", ("su", V, "pd")),
          ("n042l", (V, "pgu", "su"))])
# C: the pfet mirror centred on itself, 3a 1a 2a 2b 1b 3b with a dummy at each end (the
# VBNU copy's two halves about the diode's and its 1:1 copy's), then the pull-up, the
# start-up's injector source and the dividers' pfet switches, all in one n-well
ROW_C = [("p10", DP), ("p10", (P, "vbnu", "pgu")), ("p10", ("pgu", P, "pgu")),
         ("p10", (P, "vc", "pgu")), ("p10", ("vc", P, "pgu")), ("p10", (P, "pgu", "pgu")),
         ("p10", ("vbnu", P, "pgu")), ("p10", DP), 0.6,
         ("p1", ("pgu", P, "pdb")), ("p15", (P, "su", "pd")), ("p16", ("ta", P, "pd")),
         ("p8", (P, "tc", "pd"))]
LOCAL = {"xn", "xu", "d2", "xd"}  # nets within one row: a track and a label, no bus

# RESISTORS: one array, every body straight and side by side in one direction (the dividers'
# ratios are ratios of like bodies), a dummy at each end; each chain snakes, joined
# alternately at the far end and at the bus end. (bus-end net, far-end net) per body
CHAINS = [[("ta", "r1"), ("vcmr", "r1"), ("vcmr", "r3"), ("tb", "r3")],
          [("tc", "r5"), ("r6", "r5"), ("r6", "r7"), ("vcm", "r7"), ("vcm", "r9"),
           ("r10", "r9"), ("r10", "r11"), ("td", "r11")],
          [("vc", "gr"), ("vgu", "gr")]]
RES_PITCH = 2.5  # rpm 1.1 apart, over its 0.84 spacing

# MIM ARRAY under the channel, lines from the channel down: (kind, top plate, bottom plate);
# the two with their bottom plate on vdd (xc3c, xc3d) share one plate
MIMS = [[("mim35", "vbnu", V), ("mim35", "vbnu", V), ("mim35", "vbnu", V), ("mim35", "vbnu", V)],
        [("mim35", "vcmr", V), ("mim35", "vcmr", V), ("mim35", "vcmr", P), ("mim35", "vcmr", P)]]
# the smaller three over the rows, bottom plates down onto the rings below them: xc1 and
# xc4a on the p-tap rings of rows A and B, xc4b on row C's n-well ring; (kind, top, bottom,
# x from the row's ring's left edge, row)
OVER = [("mim31", "vbn", V, 0.21, "a"), ("mim22", "vcm", V, -6.17, "b"),
        ("mim22", "vcm", P, 6.08, "c")]
MIM_GAP = 3.4
# vbn and vcm at the top, reached from the MIMs over the rows; vbnu and vcmr at the bottom,
# reached from the array under the channel, so the two sets of metal 5 never overlap; vbnu,
# which dips in a hop, between pdb and pd, which are driven
SIGNALS = ["vbn", "iref", "itune", "itd", "selt", "seli", "vcm", "ta", "tc", "tb", "td", "rbt", "rbb", "vgu", "vc", "su", "pgu",
           "pdb", "vbnu", "pd", "vcmr"]
DROP = 0.9  # metal 3 drops apart: a via2 pad, the 0.3 um spacing and the next drop


def row(draw, cells, x0, items, supply, drops):
    """One row with its ring. Appends (net, x, y_top) to drops; returns the ring's box."""
    rw = Row(draw, cells, 0.0)
    x = x0
    for item in items:
        if not isinstance(item, tuple):
            x += item
            continue
        kind, nets = item
        mos = Mos(cells[kind])
        half = (mos.dx1 - mos.dx0) / 2
        rw.place(kind, x + half, nets)
        x += 2 * half + 0.6
    devs = rw.devices
    below, above = [], []
    for d in devs:
        for net in d["nets"][:2]:
            if net != supply and net not in below:
                below.append(net)
        if d["nets"][2] != supply and d["nets"][2] not in above:
            above.append(d["nets"][2])
    # local nets nearest the row
    below.sort(key=lambda n: n not in LOCAL)
    ntop = max(d["gate"][3] for d in devs)
    yb = {net: -0.6 - 0.5 * i for i, net in enumerate(below)}
    ya = {net: ntop + 0.5 + 0.5 * i for i, net in enumerate(above)}
    ring_y0 = min(yb.values()) - 0.8
    spans = {}
    for d in devs:
        rw.wire_strips(d, supply, ring_y0, yb, spans)
        if d["nets"][2] == supply:
            rw.tie_gate_to(d, "left")
        else:
            rw.gate_to_track(d, ya[d["nets"][2]])
    gspans = {}
    for d in devs:
        if d["nets"][2] != supply:
            widen(gspans, d["nets"][2], (d["gate"][0] + d["gate"][2]) / 2)
    # drops at the row's right end, one a net, through the tracks below to the channel
    dx1 = max(d["diff"][2] for d in devs)
    xd = dx1 + 1.2
    for net in below + [n for n in above if n not in below]:
        if net in LOCAL:
            continue
        ys = []
        if net in yb:
            widen(spans, net, xd)
            ys.append(yb[net])
        if net in ya:
            widen(gspans, net, xd)
            ys.append(ya[net])
        for y in ys:
            draw.via2(xd, y)
        drops.append((net, xd, max(ys)))
        xd += DROP
    for tracks, reach in ((yb, spans), (ya, gspans)):
        for net, y in tracks.items():
            lo, hi = reach[net]
            draw.hline(M2, lo - 0.16, hi + 0.16, y, TRACK)
    for net in LOCAL:
        if net in yb:
            draw.label(M2, net, spans[net][0], yb[net])
    # implant cover over the whole row (the cells' own would stand too close)
    dx0 = min(d["diff"][0] for d in devs)
    dy1 = max(d["diff"][3] for d in devs)
    draw.rect(NSDM if supply == V else PSDM, dx0 - 0.125, -0.125, dx1 + 0.125, dy1 + 0.125)
    ring = (dx0 - 2.0, ring_y0, xd + 0.4, max(ya.values()) + 0.8)
    # ring contacted on metal 1 along the bottom, dropped to its supply at its left end
    draw.mcon_row(ring[0] + 0.3, ring[2] - 0.3, ring_y0)
    draw.mcon_row(ring[0] + 0.3, ring[2] - 0.3, ring[3])
    for dx in (0.6, 1.4):
        draw.stack(ring[0] + dx, ring_y0, 3)
        drops.append((supply, ring[0] + dx, ring_y0))
    return ring


def resistors(draw, cells, x0, drops):
    """The resistor array from x0, its bus-end pads at y = 0. Returns its right edge."""
    res = cells["res"]
    pads = sorted(boxes(res, M1), key=lambda b: b[1])
    (_, by0), _ = res.bounding_box()
    bodies = [None] + [body for chain in CHAINS for body in chain] + [None]
    ends = {}
    for i, body in enumerate(bodies):
        at = (snap(x0 + 0.7 + i * RES_PITCH), snap(-by0))
        draw.cell.add(gdstk.Reference(res, at))
        low = [v + at[k % 2] for k, v in enumerate(pads[0])]
        high = [v + at[k % 2] for k, v in enumerate(pads[1])]
        ends[i] = (low, high)
        xc = at[0]
        if body is None:
            # dummy: both ends on vss, shorted along its body
            draw.rect(M1, low[0], low[1], low[2], high[3])
            draw.stack(xc, (low[1] + low[3]) / 2, 3)
            drops.append((V, xc, (low[1] + low[3]) / 2))
    # joins: a body's end to the next body's end on the same net, on metal 1
    for i in range(len(bodies) - 1):
        for end in (0, 1):
            if bodies[i] and bodies[i + 1] and bodies[i][end] == bodies[i + 1][end]:
                a, b = ends[i][end], ends[i + 1][end]
                ym = (a[1] + a[3]) / 2
                draw.rect(M1, a[0], ym - 0.4, b[2], ym + 0.4)
    # bus-end nets to the channel, once each
    done = set()
    for i, body in enumerate(bodies):
        if body is None or body[0] not in SIGNALS or body[0] in done:
            continue
        done.add(body[0])
        low = ends[i][0]
        xc, yc = (low[0] + low[2]) / 2, (low[1] + low[3]) / 2
        draw.stack(xc, yc, 3)
        drops.append((body[0], xc, yc))
    return x0 + 0.7 + (len(bodies) - 1) * RES_PITCH + 0.7


def mims(draw, cells, x0, y_top, bus_y, lowest):
    """The MIM array, its top line's upper edge at y_top. Returns (net, x) of its metal 5."""
    unit = cells["mim35"]
    (cx0, cy0), (cx1, cy1) = unit.bounding_box()
    pitch_x, pitch_y = (cx1 - cx0) + MIM_GAP, (cy1 - cy0) + MIM_GAP
    fives = []
    plates = {V: [], P: []}
    for line, caps in enumerate(MIMS):
        for column, cap in enumerate(caps):
            if cap is None:
                continue
            kind, top, bottom = cap
            cell = cells[kind]
            (bx0, by0), (bx1, by1) = cell.bounding_box()
            # each unit in the upper left of its slot, so the lines' gaps stay straight
            at = (snap(x0 + column * pitch_x - bx0), snap(y_top - line * pitch_y - by1))
            draw.cell.add(gdstk.Reference(cell, at))
            m3 = (at[0] + bx0, at[1] + by0, at[0] + bx1, at[1] + by1)
            plates[bottom].append(m3)
            plate = [b for b in boxes(cell, M4) if b[0] < 0][0]
            px0, py1 = at[0] + plate[0], at[1] + plate[3]
            # top plate: a metal 4 tab up into the gap above, via 4, metal 5 to its bus;
            # each line's tabs at their own offset, so the metal 5 verticals never meet
            xt = px0 + 3.0 + 4.0 * line
            yt = m3[3] + MIM_GAP / 2
            draw.vline(M4, xt, py1 - 1.0, yt, 1.4)
            draw.via4(xt, yt)
            fives.append((top, xt, yt))
            if bottom == P and column == 3:
                # the vdd plate: off its bottom-plate strip into the same gap
                strip = [b for b in boxes(cell, M4) if b[0] > 0][0]
                xs = at[0] + (strip[0] + strip[2]) / 2
                draw.vline(M4, xs, at[1] + strip[3] - 1.0, yt, 0.6)
                draw.via4(xs, yt)
                fives.append((P, xs, yt))
    # bottom plates: each group joined on metal 3 across its gaps
    for net, group in plates.items():
        for a in group:
            for b in group:
                same_line = abs(a[3] - b[3]) < 0.01 and 0 < b[0] - a[2] < MIM_GAP + 0.1
                same_column = abs(a[0] - b[0]) < 0.01 and 0 < a[1] - b[3] < MIM_GAP + 0.1
                if same_line:
                    draw.rect(M3, a[2] - 1.0, max(a[1], b[1]), b[0] + 1.0, min(a[3], b[3]))
                if same_column:
                    draw.rect(M3, a[0], b[3] - 1.0, min(a[2], b[2]), a[1] + 1.0)
    # the vss plate up to the vss bus, the lowest, on metal 3 beside the tabs
    for a in plates[V]:
        if abs(a[3] - y_top) < 0.01:
            for xs in (a[0] + 1.0, a[2] - 8.0):
                draw.vline(M3, xs, a[3] - 1.0, lowest + 0.25, 1.0)
                draw.via3(xs, lowest)
    for net, x, y in fives:
        draw.vline(M5, x, y, bus_y[net], 1.6)
        draw.via4(x, bus_y[net])
    return fives


def over_rows(draw, cells, rings, bus_y):
    """The MIMs over the rows, bottoms aligned. Returns (net, x, y) of their metal 5."""
    y0 = max(r[3] for r in rings.values()) + 4.0
    fives, plates = [], []
    for kind, top, bottom, x, ring in OVER:
        cell = cells[kind]
        (bx0, by0), (bx1, by1) = cell.bounding_box()
        at = (snap(rings[ring][0] + x - bx0), snap(y0 - by0))
        draw.cell.add(gdstk.Reference(cell, at))
        m3 = (at[0] + bx0, at[1] + by0, at[0] + bx1, at[1] + by1)
        plates.append((m3, bottom))
        plate = [b for b in boxes(cell, M4) if b[0] < 0][0]
        # top plate: a metal 4 tab down into the gap over the rows, metal 5 to its bus
        xt = at[0] + plate[0] + 3.0
        yt = y0 - 1.7
        draw.vline(M4, xt, yt, at[1] + plate[1] + 1.0, 1.4)
        draw.via4(xt, yt)
        fives.append((top, xt, yt))
        # bottom plate: metal 3 down onto its ring, contacted there
        xs = m3[0] + 8.0
        ry1 = rings[ring][3]
        draw.vline(M3, xs, ry1, m3[1] + 1.0, 1.0)
        for dx in (-0.4, 0.4):
            draw.stack(xs + dx, ry1, 3)
    (a, _), (b, _) = plates[0], plates[1]
    draw.rect(M3, a[2] - 1.0, a[1], b[0] + 1.0, min(a[3], b[3]))
    for net, x, y in fives:
        draw.vline(M5, x, bus_y[net], y, 1.6)
        draw.via4(x, bus_y[net])
    return fives


# TOP
def main():
    cells = magic_cells("bias", DEVICES, {})
    top = gdstk.Cell("bias")
    draw = Drawing(top)

    drops = []
    rings = {}
    x = 1.0
    for name, items, supply in (("a", ROW_A, V), ("b", ROW_B, V), ("c", ROW_C, P)):
        rings[name] = row(draw, cells, x + 2.0, items, supply, drops)
        x = rings[name][2] + 2.5
    x_res1 = resistors(draw, cells, x, drops)

    # RINGS from the kit's generators
    specs = {}
    for name, (x0, y0, x1, y1) in rings.items():
        specs[f"ring_{name}"] = ("nwell" if name == "c" else "subconn_guard", snap(x1 - x0), snap(y1 - y0))
    ring_cells = magic_cells("bias", {}, specs)
    for name, (x0, y0, _, _) in rings.items():
        top.add(gdstk.Reference(ring_cells[f"ring_{name}"], (snap(x0), snap(y0))))

    # CHANNEL: one metal 4 bus a net under the rows, vdd and then vss lowest
    y = min(r[1] for r in rings.values()) - 1.5
    bus_y = {}
    for net in SIGNALS:
        bus_y[net] = y
        y -= 1.2
    bus_y[P] = y - 0.3
    bus_y[V] = y - 1.8
    y_mim = bus_y[V] - 0.5 - MIM_GAP
    fives = mims(draw, cells, 1.0, y_mim, bus_y, bus_y[V])
    fives += over_rows(draw, cells, rings, bus_y)

    reach = {}
    for net, xd, yd in drops:
        draw.vline(M3, xd, bus_y[net] - 0.25, yd + 0.25, 0.3)
        draw.via3(xd, bus_y[net])
        widen(reach, net, xd)
    for net, xd, _ in fives:
        widen(reach, net, xd)
    x_end = max(x_res1, max(hi for _, hi in reach.values()) + 1.0)
    for net, yb in bus_y.items():
        if net in (P, V):
            draw.hline(M4, 0.0, x_end, yb, 1.0)
            draw.label(M4, net, 0.5, yb)
        else:
            lo, hi = reach[net]
            draw.hline(M4, lo - 0.8, hi + 0.8, yb, 0.5)
            draw.label(M4, net, lo - 0.5, yb)

    write_gds(top, OUT)


if __name__ == "__main__":
    main()
