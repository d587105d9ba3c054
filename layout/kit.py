"""What the layout scripts share: the kit's layers and via stacks, the call to the kit's
own device generators (Magic's sky130 procedures), and the reading of the cells they write.

Each block's script under layout/ places and wires its own devices; nothing here places
a block or routes a net.
"""

import os
import pathlib
import subprocess
import sys

import gdstk

BUILD = pathlib.Path("build/layout")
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

def snap(value):
    return round(round(value / GRID) * GRID, 3)


# MAGIC
def magic_cells(prefix, devices, rings):
    """Device cells and tap rings from the kit's generators, written as GDS.

    devices: name -> (device, parameters); rings: name -> (kind, width, height).
    Each cell is named PREFIX_NAME and drawn in its own folder under build/layout.
    """
    build = BUILD / prefix
    build.mkdir(parents=True, exist_ok=True)
    names = list(devices) + list(rings)
    # magic would draw over a cell left from an earlier run
    for name in names:
        for old in (build / f"{prefix}_{name}.mag", build / f"{prefix}_{name}.gds"):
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
        lines.append(f"device {prefix}_{name} {kind} {{{params}{extra} guard 0}}")
    for name, (kind, width, height) in rings.items():
        lines.append(f"ring {prefix}_{name} {kind} {width} {height}")
    lines.append("quit -noprompt")
    (build / "cells.tcl").write_text("\n".join(lines) + "\n")
    rc = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/magic/sky130A.magicrc")
    with open(build / "magic.log", "w") as log:
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, "cells.tcl"],
                              cwd=build, stdout=log, stderr=subprocess.STDOUT, timeout=600)
    if done.returncode != 0:
        sys.exit(f"magic failed, see {build / 'magic.log'}")
    cells = {}
    for name in names:
        path = build / f"{prefix}_{name}.gds"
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
        # the last contact keeps metal 1's 0.03 enclosure (m1.4) inside x1
        count = int((x1 - x0 - 0.26) / 0.5)
        for index in range(count + 1):
            self.square(MCON, x0 + 0.085 + 0.06 + index * 0.5, y, 0.085)

    def mcon_column(self, x, y0, y1):
        self.rect(M1, x - 0.145, y0, x + 0.145, y1)
        count = int((y1 - y0 - 0.26) / 0.5)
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

    def frame(self, mos, x):
        """The device cell's reference centred on x, and its boxes moved into the row."""
        origin = (snap(x - (mos.dx0 + mos.dx1) / 2), snap(self.y0 - mos.dy0))
        shift = lambda b: (b[0] + origin[0], b[1] + origin[1], b[2] + origin[0], b[3] + origin[1])
        return gdstk.Reference(mos.cell, origin), shift

    def place(self, kind, x, nets):
        """nets: (left strip, right strip, gate)"""
        mos = Mos(self.cells[kind])
        reference, shift = self.frame(mos, x)
        self.draw.cell.add(reference)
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


def write_gds(top, path):
    """The top cell and every cell under it, to build/gds/NAME.gds."""
    path = pathlib.Path(path)
    library = gdstk.Library(top.name, unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    print(f"wrote {path}")
