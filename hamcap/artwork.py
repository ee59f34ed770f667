"""Drawing parts for the core layout: devices from the kit's PCells, ties,
rings, isolated p-wells, placement and wiring, all on a net-tagged canvas.

Coordinates are um. Every MOS is drawn the same way: the PCell, each
source/drain stripe lifted to a Metal2 stripe, a Metal3 band across the
device for each stripe net, and a Metal3 bar over a row of poly heads for
each gate net (top or bottom). Routing is Metal4 trunks and Metal3 tracks
with vias dropped wherever two shapes of one net cross.
"""

import dataclasses
import json
import math
import os
import subprocess
from collections import defaultdict
from pathlib import Path

import gdstk

GRID = 0.005

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0),
    "Metal2": (10, 0), "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "NWell": (31, 0), "nBuLay": (32, 0), "ThickGateOx": (44, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "MIM": (36, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2", ("Metal3", "Metal4"): "Via3",
        ("Metal4", "Metal5"): "Via4"}
SPACE = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21, "Metal5": 0.21}
WIDE_SPACE = 0.24  # Mn.e and M1.e: a line wider than 0.39 um (0.3 um on Metal1)

PCELLS = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV", "sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos",
          "cap_cmim": "cmim", "rppd": "rppd", "rhigh": "rhigh", "rsil": "rsil", "isolbox": "isolbox"}

# MOS dressing, from the edge of the active area (y = 0 and y = finger)
STRIPE = 0.29        # Metal1 and Metal2 over each source/drain stripe
BAND_EDGE = 0.06     # bands from 0.06 um above the active edge
BAND_GAP = 0.24
HEAD = (0.14, 0.48)  # poly head beyond the active edge
HEAD_CONT = (0.25, 0.41)
GATE_M1 = (0.20, 0.46)
GATE_BAR = (0.18, 0.48)
PAD = (-1.1, -0.5)   # pads below a device too short for bands


def snap(value):
    return round(math.floor(value / GRID + 0.5) * GRID, 4)


def um(value):
    """A length in um from SI metres, on the grid."""
    return snap(value * 1e6)


def si(value_um):
    """A PCell parameter string such as '10u', on a 10 nm grid."""
    return f"{round(value_um, 3):g}u"


class LayoutError(RuntimeError):
    pass


@dataclasses.dataclass
class Rect:
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float
    net: str = None
    route: bool = False

    def moved(self, dx, dy):
        return dataclasses.replace(self, x0=snap(self.x0 + dx), y0=snap(self.y0 + dy),
                                   x1=snap(self.x1 + dx), y1=snap(self.y1 + dy))

    def overlap(self, other):
        x0, y0 = max(self.x0, other.x0), max(self.y0, other.y0)
        x1, y1 = min(self.x1, other.x1), min(self.y1, other.y1)
        return (x0, y0, x1, y1) if x0 < x1 and y0 < y1 else None

    def gap(self, other):
        dx = max(other.x0 - self.x1, self.x0 - other.x1, 0)
        dy = max(other.y0 - self.y1, self.y0 - other.y1, 0)
        return math.hypot(dx, dy) if dx and dy else max(dx, dy)

    @property
    def width(self):
        return min(self.x1 - self.x0, self.y1 - self.y0)


def via_grid(layer, x0, y0, x1, y1, size=0.19, space=0.22):
    """Vias filling a box, centred, at the kit's pitch; 0.29 um apart in arrays over 3 by 3."""
    counts = []
    for low, high in ((x0, x1), (y0, y1)):
        counts.append(max(0, int((high - low + space) / (size + space) + 1e-9)))
    if counts[0] > 3 and counts[1] > 3:
        space = 0.29
        counts = [max(0, int((high - low + space) / (size + space) + 1e-9)) for low, high in ((x0, x1), (y0, y1))]
    rects = []
    left = snap(x0 + (x1 - x0 - counts[0] * size - (counts[0] - 1) * space) / 2)
    bottom = snap(y0 + (y1 - y0 - counts[1] * size - (counts[1] - 1) * space) / 2)
    for i in range(counts[0]):
        for j in range(counts[1]):
            x, y = round(left + i * (size + space), 4), round(bottom + j * (size + space), 4)
            rects.append(Rect(layer, x, y, round(x + size, 4), round(y + size, 4)))
    return rects


# Kit PCells

class PCellLibrary:
    """Collects the PCell variants that a drawing needs and has KLayout write them once."""

    def __init__(self):
        self.requests = {}

    def request(self, pcell, **params):
        key = pcell + "_" + "_".join(f"{k}{v}" for k, v in sorted(params.items()))
        key = key.replace(".", "p").replace("-", "m")
        self.requests[key] = {"name": key, "pcell": pcell, "params": {k: str(v) for k, v in params.items()}}
        return key

    def build(self, folder):
        if set(self.requests) <= set(getattr(self, "cells", {})):
            return self.cells
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        requests, gds = folder / "pcells.json", folder / "pcells.gds"
        requests.write_text(json.dumps(list(self.requests.values()), indent=1))
        root = Path(__file__).resolve().parent.parent
        if os.environ.get("PYTHON_EXE"):
            command = [os.environ["PYTHON_EXE"], "-m", "hamcap.pcells", str(requests.resolve()), str(gds.resolve())]
        else:
            command = ["klayout", "-zz", "-r", str(root / "hamcap" / "pcells.py"),
                       "-rd", f"requests={requests.resolve()}", "-rd", f"out={gds.resolve()}"]
        subprocess.run(command, check=True, cwd=root)
        library = gdstk.read_gds(str(gds))
        self.cells = {cell.name: cell for cell in library.cells}
        return self.cells


# Groups: a few PCells and shapes in local coordinates, placed as one

@dataclasses.dataclass
class Group:
    name: str
    rects: list = dataclasses.field(default_factory=list)
    cells: list = dataclasses.field(default_factory=list)   # (pcell key, x, y, rotation)
    devices: list = dataclasses.field(default_factory=list)  # (netlist device, fingers, finger um, l um)
    bulk: str = None
    kind: str = ""
    box: tuple = (0, 0, 0, 0)

    def add(self, layer, x0, y0, x1, y1, net=None):
        self.rects.append(Rect(layer, snap(x0), snap(y0), snap(x1), snap(y1), net))

    def pins(self, net):
        return [rect for rect in self.rects if rect.net == net and rect.layer == "Metal3"]

    @property
    def width(self):
        return self.box[2] - self.box[0]

    @property
    def height(self):
        return self.box[3] - self.box[1]


def _stripes_and_gates(cell, finger):
    stripes = sorted({round((p.bounding_box()[0][0] + p.bounding_box()[1][0]) / 2, 4)
                      for p in cell.polygons if (p.layer, p.datatype) == LAYERS["Metal1"]
                      and abs(p.bounding_box()[1][1] - p.bounding_box()[0][1] - finger) < 1e-3})
    gates = sorted({(round(p.bounding_box()[0][0], 4), round(p.bounding_box()[1][0], 4))
                    for p in cell.polygons if (p.layer, p.datatype) == LAYERS["GatPoly"]})
    return stripes, gates


def mos(library, devices, gates=None, stripes=None, bands=None, sides=None, reach=0.0, lean=False):
    """One row of fingers for one device, or several devices interleaved in one active area.

    devices: netlist devices of one model, finger width and length.
    gates: the device index of each gate, left to right (default: all of the one device).
    stripes: the net of each source/drain stripe (default: source, drain, source, ...).
    bands: stripe nets from bottom to top (default: source below drain).
    sides: 'top' or 'bottom' for each device's gate bar (default: top, then bottom).
    reach: how far bands and gate bars run past the outer stripes, to make room for risers.
    lean: stripes rise to Metal2 only under their own band, for less capacitance between terminals."""
    first = devices[0]
    finger = um(first.params["w"] / first.params.get("ng", 1))
    length = um(first.params["l"])
    for device in devices:
        if device.model != first.model or um(device.params["l"]) != length \
                or abs(um(device.params["w"] / device.params.get("ng", 1)) - finger) > 1e-3:
            raise LayoutError(f"{device.name} cannot share fingers with {first.name}")
    if gates is None:
        gates = [0] * int(first.params.get("ng", 1))
    terminals = [device.terminals for device in devices]
    if stripes is None:
        stripes = [terminals[0]["s"] if i % 2 == 0 else terminals[0]["d"] for i in range(len(gates) + 1)]
    for i, owner in enumerate(gates):
        if {stripes[i], stripes[i + 1]} != {terminals[owner]["s"], terminals[owner]["d"]} \
                and not (stripes[i] == stripes[i + 1] == terminals[owner]["s"] == terminals[owner]["d"]):
            raise LayoutError(f"gate {i} of {devices[owner].name} sits between {stripes[i]} and {stripes[i + 1]}")
    bands = bands or list(dict.fromkeys(stripes))
    sides = sides or ["top", "bottom"][:len(devices)]

    key = library.request(PCELLS[first.model], w=si(finger * len(gates)), l=si(length), ng=len(gates))
    group = Group("+".join(device.name for device in devices), kind=first.model)
    group.cells.append((key, 0, 0, 0))
    group.bulk = terminals[0]["b"]
    for i, device in enumerate(devices):
        group.devices.append((device, gates.count(i), finger, length))
    group.layout = dict(finger=finger, stripes=stripes, gates=gates, bands=bands, sides=sides,
                        terminals=terminals, key=key, reach=reach, lean=lean)
    return group


def dress(library, group):
    """Draw a MOS group's wiring once the PCell geometry is known."""
    spec = group.layout
    cell = library.cells[spec["key"]]
    finger, stripes, gates, bands, sides = (spec[k] for k in ("finger", "stripes", "gates", "bands", "sides"))
    xs, polys = _stripes_and_gates(cell, finger)
    if len(xs) != len(stripes) or len(polys) != len(gates):
        raise LayoutError(f"{group.name}: the PCell has {len(xs)} stripes and {len(polys)} gates")

    height = (finger - 2 * BAND_EDGE - BAND_GAP * (len(bands) - 1)) / len(bands)
    half = STRIPE / 2
    left, right = xs[0] - half - spec["reach"], xs[-1] + half + spec["reach"]
    if height < 0.3:
        if "bottom" in sides[:len(set(gates))]:
            raise LayoutError(f"{group.name}: {finger} um fingers are too short for {len(bands)} bands")
        # pads below the device, one for each stripe
        for x, net in zip(xs, stripes):
            group.add("Metal1", x - half, PAD[1], x + half, finger - 0.05, net)
            for layer in ("Metal1", "Metal2", "Metal3"):
                group.add(layer, x - 0.3, PAD[0], x + 0.3, PAD[1], net)
            for via in ("Via1", "Via2"):
                group.add(via, x - 0.095, sum(PAD) / 2 - 0.095, x + 0.095, sum(PAD) / 2 + 0.095)
        _gate_bars(group, spec, polys, finger, left, right)
        (bx0, by0), (bx1, by1) = cell.bounding_box()
        group.box = (snap(min(bx0, xs[0] - 0.3, left)), PAD[0], snap(max(bx1, xs[-1] + 0.3, right)), snap(finger + GATE_BAR[1]))
        return

    # stripes to Metal2
    # A lean stripe keeps the PCell's narrow Metal1 and rises to Metal2 only
    # under its own band, so that neighbouring stripes of the other terminal
    # see each other on one layer and over half the finger.
    for x, net in zip(xs, stripes):
        low, high = 0.05, finger - 0.05
        if spec["lean"]:
            low = BAND_EDGE + bands.index(net) * (height + BAND_GAP)
            high = low + height
        group.add("Metal1", x - half, low, x + half, high, net)
        group.add("Metal2", x - half, low, x + half, high, net)
        group.rects += via_grid("Via1", x - half + 0.05, low + 0.05, x + half - 0.05, high - 0.05)

    # one Metal3 band for each stripe net
    for i, net in enumerate(bands):
        bottom = BAND_EDGE + i * (height + BAND_GAP)
        group.add("Metal3", left, bottom, right, bottom + height, net)
        for x, stripe_net in zip(xs, stripes):
            if stripe_net == net:
                group.rects += via_grid("Via2", x - half + 0.05, bottom + 0.05, x + half - 0.05, bottom + height - 0.05)

    _gate_bars(group, spec, polys, finger, left, right)
    (bx0, by0), (bx1, by1) = cell.bounding_box()
    used = {sides[index] for index in set(gates)}
    top = finger + GATE_BAR[1] if "top" in used else by1
    bottom = -GATE_BAR[1] if "bottom" in used else by0
    group.box = (snap(min(bx0, left)), snap(min(by0, bottom)), snap(max(bx1, right)), snap(max(by1, top)))


def _gate_bars(group, spec, polys, finger, left, right):
    """Poly heads and gate bars, on the side that each device's gates face."""
    gates, sides = spec["gates"], spec["sides"]
    for index, side in enumerate(sides):
        mine = [poly for poly, owner in zip(polys, gates) if owner == index]
        if not mine:
            continue
        net = spec["terminals"][index]["g"]

        def span(pair):
            low, high = pair
            return (finger + low, finger + high) if side == "top" else (-high, -low)
        for x0, x1 in mine:
            centre = (x0 + x1) / 2
            head = max((x1 - x0) / 2, 0.15)
            group.add("GatPoly", centre - head, span(HEAD)[0], centre + head, span(HEAD)[1])
            group.add("Cont", centre - 0.08, span(HEAD_CONT)[0], centre + 0.08, span(HEAD_CONT)[1])
            middle = sum(span(GATE_BAR)) / 2
            for via in ("Via1", "Via2"):
                group.add(via, centre - 0.095, middle - 0.095, centre + 0.095, middle + 0.095)
        bar_left = min(left, mine[0][0]) if len(mine) > 1 else (mine[0][0] + mine[0][1]) / 2 - 0.25
        bar_right = max(right, mine[-1][1]) if len(mine) > 1 else (mine[0][0] + mine[0][1]) / 2 + 0.25
        group.add("Metal1", bar_left, span(GATE_M1)[0], bar_right, span(GATE_M1)[1], net)
        group.add("Metal2", bar_left, span(GATE_BAR)[0], bar_right, span(GATE_BAR)[1], net)
        group.add("Metal3", left, span(GATE_BAR)[0], right, span(GATE_BAR)[1], net)


def cap(library, device, units=1, column=0, flip=False, width=None):
    """One of units equal parts of a cap_cmim, both plates brought down to
    Metal3 pads: the bottom plate's under its left edge, the top plate's
    beside its right edge, or the other way round when flipped. column moves
    both pads 2.3 um inwards, so that the risers of two interleaved
    capacitors pass each other. width reshapes each part to that width at
    the same area."""
    area = um(device.params["w"]) * um(device.params["l"])
    width = snap(width) if width else um(device.params["w"])
    # an even number of grid steps keeps the plate's middle, and so the
    # TopVia1 on it, on the grid (TV1.a)
    length = round(round(area / units / width / (2 * GRID)) * 2 * GRID, 4)
    key = library.request("cmim", w=si(width), l=si(length))
    top, bottom = device.terminals["plus"], device.terminals["minus"]
    group = Group(device.name, kind="cap_cmim", cells=[(key, 0, 0, 0)])
    group.devices.append((device, 1, width, length))
    middle, shift = length / 2, 2.3 * column
    if length < 2.4:
        raise LayoutError(f"{device.name}: plates under 2.4 um leave no room for the pads")

    # top plate out on TopMetal1 to a Metal5 landing clear of the bottom plate
    pad = (width + 1.3 + shift, middle - 0.9, width + 2.8 + shift, middle + 0.9)
    under = (-0.55 + shift, middle - 0.9, 1.0 + shift, middle + 0.9)
    if flip:
        pad = (-pad[2] + width, pad[1], -pad[0] + width, pad[3])
        under = (width - under[2], under[1], width - under[0], under[3])
        group.add("TopMetal1", pad[0], middle - 0.9, 1.5, middle + 0.9, top)
        group.add("TopVia1", pad[2] - 0.96, middle - 0.21, pad[2] - 0.54, middle + 0.21)
    else:
        group.add("TopMetal1", width - 1.5, middle - 0.9, pad[2], middle + 0.9, top)
        group.add("TopVia1", pad[0] + 0.54, middle - 0.21, pad[0] + 0.96, middle + 0.21)
    group.add("Metal5", *pad, top)
    pads = [(pad, top), (under, bottom)]
    for (x0, y0, x1, y1), net in pads:
        for layer in ("Metal4", "Metal3"):
            group.add(layer, x0, y0, x1, y1, net)
        for via in ("Via4", "Via3"):
            group.rects += via_grid(via, x0 + 0.05, y0 + 0.05, x1 - 0.05, y1 - 0.05, space=0.29)
    group.box = (-0.6, -0.6, snap(width + 2.8 + 2.3), snap(length + 0.6))
    if flip:
        group.box = (snap(-2.8 - 2.3), -0.6, snap(width + 0.6), snap(length + 0.6))
    return group


def resistor(library, device):
    """An rppd, rhigh or rsil bar with its two end contacts lifted to Metal3 pads."""
    width, length = um(device.params["w"]), um(device.params["l"])
    key = library.request(PCELLS[device.model], w=si(width), l=si(length), b=0)
    group = Group(device.name, kind=device.model, cells=[(key, 0, 0, 0)])
    group.devices.append((device, 1, width, length))
    for (y0, y1), net in (((-0.43, -0.13), device.terminals["minus"]), ((length + 0.13, length + 0.43), device.terminals["plus"])):
        for via in ("Via1", "Via2"):
            group.add(via, width / 2 - 0.095, (y0 + y1) / 2 - 0.095, width / 2 + 0.095, (y0 + y1) / 2 + 0.095)
        # the pads reach outwards for the kit's least Metal2 and Metal3 area
        y0, y1 = (y0 - 0.2, y1) if y0 < 0 else (y0, y1 + 0.2)
        for layer in ("Metal2", "Metal3"):
            group.add(layer, 0.02, y0, width - 0.02, y1, net)
    group.box = (-0.2, -0.63, snap(width + 0.2), snap(length + 0.63))
    return group


def tie(library, kind, width, height, net):
    """A substrate (ptap1) or well (ntap1) tie lifted to a Metal3 pin of the same size.

    The PCell's own Metal1 depends on the tie's orientation, so the stack sits
    0.2 um inside the tie, where every orientation has Metal1."""
    key = library.request(kind, w=si(width), l=si(height))
    group = Group(f"{kind}:{net}", kind=kind)
    group.cells.append((key, 0, 0, 0))
    for layer in ("Metal1", "Metal2", "Metal3"):
        group.add(layer, 0.2, 0.2, width - 0.2, height - 0.2, net)
    group.rects += via_grid("Via1", 0.25, 0.25, width - 0.25, height - 0.25)
    group.rects += via_grid("Via2", 0.25, 0.25, width - 0.25, height - 0.25)
    margin = 0.24 if kind == "ntap1" else 0.03
    group.box = (-margin, -margin, snap(width + margin), snap(height + margin))
    return group


def isolbox(library, length, width, isosub, nwell, device=None, turned=False):
    """The kit's isolated p-well with its contacted n-ring; the inside starts at (0, 0).

    length runs along x and width along y, as in the PCell, or the other way
    round when the box is turned a quarter left."""
    key = library.request("isolbox", w=si(width), l=si(length), cont_ring="O")
    group = Group(device.name if device else f"isolbox:{isosub}", kind="isolbox")
    across, up = (width, length) if turned else (length, width)
    group.cells.append((key, snap(width - 2.1), 0, math.pi / 2) if turned else (key, 0, 0, 0))
    if device:
        group.devices.append((device, 1, width, length))
    group.box = (-1.05, -1.05, snap(across - 1.05), snap(up - 1.05))
    group.inside = (0, 0, snap(across - 2.1), snap(up - 2.1))
    group.isosub, group.ring_net = isosub, nwell
    # The ring's own Metal1 is too narrow for a via, so a wider strip is
    # added on its outer side.
    for layer in ("Metal1", "Metal2", "Metal3"):
        group.add(layer, -0.68, -1.0, across - 1.42, -0.4, group.ring_net)
    group.rects += via_grid("Via1", -0.63, -0.95, across - 1.47, -0.45)
    group.rects += via_grid("Via2", -0.63, -0.95, across - 1.47, -0.45)
    return group


# The canvas

def common_centroid(fingers):
    """Gate order for two devices of as many fingers each, interleaved about
    one centre: ABBA, ABBAABBA, ..."""
    if fingers % 2:
        raise LayoutError("common-centroid pairs need an even number of fingers each")
    return ([0, 1, 1, 0] * fingers)[:2 * fingers]


def pin(group, net, index=0, layer="Metal3"):
    """The index-th shape of a net in a placed group, lowest first."""
    shapes = sorted((rect for rect in group.rects if rect.net == net and rect.layer == layer), key=lambda r: (r.y0, r.x0))
    if not shapes:
        raise LayoutError(f"{group.name} has no {layer} shape of {net}")
    return shapes[index]


def slots(groups, count, pitch=0.64, width=0.4, spread=True):
    """Centres of count risers over the x-range that the bands of all the
    placed groups share; spread evenly, or packed from the left."""
    bands = [max((rect for rect in group.rects if rect.layer == "Metal3"), key=lambda r: r.x1 - r.x0) for group in groups]
    left, right = max(band.x0 for band in bands), min(band.x1 for band in bands)
    span = right - left - width
    step = span / (count - 1) if count > 1 and spread else pitch
    if count > 1 and (step < pitch - 1e-6 or step * (count - 1) > span + 1e-6):
        raise LayoutError(f"{groups[0].name}: no room for {count} risers")
    return [snap(left + width / 2 + i * step) for i in range(count)]


class Floorplan:
    def __init__(self, name, ports, devices, build="build/layout"):
        self.name = name
        self.ports = ports
        self.netlist = {device.name: device for device in devices}
        self.library = PCellLibrary()
        self.build = Path(build)
        self.groups = []      # (group, x, y)
        self.rects = []
        self.labels = []
        self.wells = []       # (net, Rect)
        self.isolated = []    # (isosub net, Rect)
        self.blocks = {}      # name: box, for the record
        self.rings = []       # placed isolboxes
        self.clearance = {}   # net: space its risers keep from other nets'
        self.enlarged = {}    # isolbox: (w, l) drawn, where the schematic's cannot hold its devices

    # devices from the netlist

    def device(self, name):
        if name not in self.netlist:
            raise LayoutError(f"{self.name} has no device {name}")
        return self.netlist[name]

    def mos(self, *names, **options):
        return mos(self.library, [self.device(name) for name in names], **options)

    def tie(self, kind, width, height, net):
        return tie(self.library, kind, width, height, net)

    def passive(self, name, units=1, column=0, flip=False, width=None):
        """A MIM capacitor (or one of its units) or a poly resistor of the netlist."""
        device = self.device(name)
        if device.model == "cap_cmim":
            return cap(self.library, device, units, column, flip, width)
        return resistor(self.library, device)

    def isolbox(self, name, turned=False, size=None):
        """An isolated p-well of the netlist, turned a quarter left if asked.
        size (w, l) draws it larger than the schematic, and is recorded."""
        device = self.device(name)
        if device.model != "isolbox":
            raise LayoutError(f"{name} is no isolbox")
        width, length = um(device.params["w"]), um(device.params["l"])
        if size and size != (width, length):
            if size[0] < width or size[1] < length:
                raise LayoutError(f"{name}: drawn {size}, smaller than the schematic's {(width, length)}")
            self.enlarged[name] = size
            width, length = size
        return isolbox(self.library, length, width, device.terminals["isosub"], device.terminals["nwell"], device, turned)

    def realise(self, groups):
        """Have KLayout draw every PCell requested so far, then dress the MOS groups."""
        self.library.build(self.build)
        for group in groups:
            if getattr(group, "layout", None):
                dress(self.library, group)

    # placement

    def place(self, group, x, y):
        """Put a group with its box's lower left corner at (x, y)."""
        dx, dy = snap(x - group.box[0]), snap(y - group.box[1])
        self.groups.append((group, dx, dy))
        self.rects += [rect.moved(dx, dy) for rect in group.rects]
        placed = dataclasses.replace(group, rects=[rect.moved(dx, dy) for rect in group.rects],
                                     box=(snap(group.box[0] + dx), snap(group.box[1] + dy),
                                          snap(group.box[2] + dx), snap(group.box[3] + dy)))
        placed.origin = (dx, dy)
        if group.kind == "isolbox":
            inside = group.inside
            placed.inside = (inside[0] + dx, inside[1] + dy, inside[2] + dx, inside[3] + dy)
            self.isolated.append((group.isosub, Rect("iso", *placed.inside)))
            placed.isosub, placed.ring_net = group.isosub, group.ring_net
            self.rings.append(placed)
        return placed

    def put(self, group, x, y):
        """Put a group with its own origin (a MOS: the lower left corner of its active area) at (x, y)."""
        return self.place(group, x + group.box[0], y + group.box[1])

    def row(self, groups, x, y, gap, align="bottom"):
        """Groups side by side from x, their boxes gap apart; returns them placed."""
        placed = []
        height = max(group.height for group in groups)
        for group in groups:
            offset = {"bottom": 0, "top": height - group.height, "centre": (height - group.height) / 2}[align]
            placed.append(self.place(group, x, y + offset))
            x = placed[-1].box[2] + gap
        return placed

    # wells

    def well(self, net, x0, y0, x1, y1):
        rect = Rect("NWell", snap(x0), snap(y0), snap(x1), snap(y1), net)
        self.rects.append(rect)
        self.wells.append((net, rect))
        return rect

    def ring(self, kind, box, width, net, gap=0.0):
        """Four ties around a box, abutting at the corners, with a continuous
        Metal1 to Metal3 frame over them; returns the outer box."""
        x0, y0, x1, y1 = (snap(v) for v in (box[0] - gap - width, box[1] - gap - width,
                                              box[2] + gap + width, box[3] + gap + width))
        sides = ((snap(x1 - x0), width, x0, y0), (snap(x1 - x0), width, x0, y1 - width),
                 (width, snap(y1 - y0 - 2 * width), x0, y0 + width),
                 (width, snap(y1 - y0 - 2 * width), x1 - width, y0 + width))
        for w, h, x, y in sides:
            key = self.library.request(kind, w=si(w), l=si(h))
            group = Group(f"{kind}:{net}", kind=kind, cells=[(key, 0, 0, 0)])
            self.groups.append((group, snap(x), snap(y)))
        frames = ((x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
                  (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1))
        # Metal1 fills the corners, where the PCells' own Metal1 leaves a notch
        for fx0, fy0, fx1, fy1 in frames:
            for layer, inset in (("Metal1", 0.08), ("Metal2", 0.2), ("Metal3", 0.2)):
                self.rects.append(Rect(layer, snap(fx0 + inset), snap(fy0 + inset), snap(fx1 - inset), snap(fy1 - inset), net))
        for fx0, fy0, fx1, fy1 in frames[:2]:
            for via in ("Via1", "Via2"):
                self.rects += via_grid(via, fx0 + 0.25, fy0 + 0.25, fx1 - 0.25, fy1 - 0.25)
        for fx0, fy0, fx1, fy1 in frames[2:]:
            for via in ("Via1", "Via2"):
                self.rects += via_grid(via, fx0 + 0.25, fy0 + width + 0.25, fx1 - 0.25, fy1 - width - 0.25)
        return (x0, y0, x1, y1)

    # wiring

    def wire(self, net, layer, x0, y0, x1, y1):
        rect = Rect(layer, snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)), net, True)
        self.rects.append(rect)
        return rect

    def trunk(self, net, x, y0, y1, width=0.4, layer="Metal4"):
        """A vertical wire centred on x."""
        return self.wire(net, layer, x - width / 2, y0, x + width / 2, y1)

    def track(self, net, y, x0, x1, width=0.4, layer="Metal3"):
        """A horizontal wire centred on y."""
        return self.wire(net, layer, x0, y - width / 2, x1, y + width / 2)

    def riser(self, net, x, width=0.4, low=-1e9, high=1e9, layer="Metal4"):
        """A vertical wire at x joining every shape of the net on the metal below that it
        crosses between low and high."""
        below = METALS[METALS.index(layer) - 1]
        hits = [rect for rect in self.rects if rect.net == net and rect.layer == below
                and rect.x0 <= x - width / 2 + 1e-6 and rect.x1 >= x + width / 2 - 1e-6
                and rect.y0 >= low - 1e-6 and rect.y1 <= high + 1e-6]
        if len(hits) < 2:
            raise LayoutError(f"riser of {net} at x = {x} finds {len(hits)} shape(s) to join")
        return self.trunk(net, x, min(rect.y0 for rect in hits), max(rect.y1 for rect in hits), width, layer)

    def spacing(self, net, other):
        """Space between risers of two nets: the kit's, or more where either net asks for it."""
        if net == other:
            return WIDE_SPACE
        return max(WIDE_SPACE, self.clearance.get(net, 0.0), self.clearance.get(other, 0.0))

    def layer_rects(self, layer):
        """Every shape on a layer so far; the index grows with self.rects, which is only appended to."""
        if not hasattr(self, "_index"):
            self._index, self._indexed = defaultdict(list), 0
        if self._indexed > len(self.rects):
            self._index, self._indexed = defaultdict(list), 0
        for rect in self.rects[self._indexed:]:
            self._index[rect.layer].append(rect)
        self._indexed = len(self.rects)
        return self._index[layer]

    def free_x(self, net, x0, x1, y0, y1, prefer=None, width=0.4, layer="Metal4"):
        """The x nearest prefer (default the middle) in x0..x1 at which a
        vertical wire from y0 to y1 keeps clear of every other net's shapes."""
        low, high = x0 + width / 2, x1 - width / 2
        centre = (x0 + x1) / 2 if prefer is None else prefer
        blocked = []
        for other in self.layer_rects(layer):
            if other.y1 <= y0 - 1 or other.y0 >= y1 + 1 or other.x1 < x0 - 2 or other.x0 > x1 + 2:
                continue
            space = self.spacing(net, other.net) - 1e-6
            dy = max(other.y0 - y1, y0 - other.y1, 0)
            if dy >= space:
                continue
            reach = space if dy == 0 else math.sqrt(space * space - dy * dy)
            if other.net == net and dy == 0:
                # either overlapping or clear, since a narrower gap is a notch
                blocked.append((other.x0 - width / 2 - reach, other.x0 - width / 2))
                blocked.append((other.x1 + width / 2, other.x1 + width / 2 + reach))
            else:
                blocked.append((other.x0 - width / 2 - reach, other.x1 + width / 2 + reach))
        blocked.sort()
        free, start = [], low
        for a, b in blocked:
            if b <= start:
                continue
            if a > start:
                free.append((start, min(a, high)))
            start = max(start, b)
            if start >= high:
                break
        if start <= high:
            free.append((start, high))
        best = None
        for a, b in free:
            a, b = math.ceil((a - 1e-9) / GRID - 1e-6) * GRID, math.floor((b + 1e-9) / GRID + 1e-6) * GRID
            if a > b + 1e-9:
                continue
            x = snap(min(max(centre, a), b))
            if best is None or abs(x - centre) < abs(best - centre):
                best = x
        if best is None:
            raise LayoutError(f"no room for a {layer} wire of {net} between x = {x0:.2f} and {x1:.2f}, y = {y0:.2f} to {y1:.2f}")
        return best

    def join(self, net, shapes, track=None, prefer=None, width=0.4):
        """Join Metal3 shapes of one net: by one Metal4 riser where they all
        share an x, or by a riser from each to a Metal3 track at y = track.
        Returns the risers' x."""
        if track is None:
            x0, x1 = max(shape.x0 for shape in shapes), min(shape.x1 for shape in shapes)
            y0, y1 = min(shape.y0 for shape in shapes), max(shape.y1 for shape in shapes)
            x = self.free_x(net, x0, x1, y0, y1, prefer, width)
            self.trunk(net, x, y0, y1, width)
            return [x]
        places = []
        for shape in shapes:
            y0, y1 = min(shape.y0, track - width / 2), max(shape.y1, track + width / 2)
            x = self.free_x(net, shape.x0, shape.x1, y0, y1, prefer, width)
            self.trunk(net, x, y0, y1, width)
            places.append(x)
        self.track(net, track, min(places) - width / 2, max(places) + width / 2, width)
        return places

    def label(self, net, layer, x, y):
        self.labels.append((net, layer, snap(x), snap(y)))

    def stitch(self):
        """Vias wherever a routed shape crosses a shape of its own net on the next metal.

        Overlaps of several routes on one pin would give overlapping arrays, so
        a via that comes too close to one already placed is left out."""
        by_layer = defaultdict(list)
        for rect in self.rects:
            if rect.net and rect.layer in METALS:
                by_layer[rect.layer].append(rect)
        for (lower, upper), via in VIAS.items():
            if lower in ("Metal1", "Metal2"):
                continue
            placed = defaultdict(list)
            for rect in self.rects:
                if rect.layer == via:
                    placed[(int(rect.x0 // 2), int(rect.y0 // 2))].append(rect)
            bins = defaultdict(list)
            for b in by_layer[upper]:
                for column in range(int(b.x0 // 10), int(b.x1 // 10) + 1):
                    bins[column].append(b)
            for a in by_layer[lower]:
                candidates = {id(b): b for column in range(int(a.x0 // 10), int(a.x1 // 10) + 1) for b in bins[column]}
                for b in candidates.values():
                    if a.net == b.net and (a.route or b.route) and (box := a.overlap(b)):
                        x0, y0, x1, y1 = box
                        for candidate in via_grid(via, x0 + 0.05, y0 + 0.05, x1 - 0.05, y1 - 0.05, space=0.29):
                            cell = (int(candidate.x0 // 2), int(candidate.y0 // 2))
                            near = [other for i in (-1, 0, 1) for j in (-1, 0, 1)
                                    for other in placed[(cell[0] + i, cell[1] + j)]]
                            if all(candidate.gap(other) >= 0.29 - 1e-6 for other in near):
                                placed[cell].append(candidate)
                                self.rects.append(candidate)

    def fill_gaps(self, layer, space):
        """Join PCell shapes of one layer that come closer than the kit's spacing,
        by the box around each such pair."""
        shapes = []
        for group, dx, dy in self.groups:
            for key, x, y, rotation in group.cells:
                for polygon in self.library.cells[key].polygons:
                    if (polygon.layer, polygon.datatype) == LAYERS[layer]:
                        (a, b), (c, d) = polygon.copy().rotate(rotation).bounding_box()
                        shapes.append(Rect(layer, snap(a + x + dx), snap(b + y + dy), snap(c + x + dx), snap(d + y + dy)))
        # pairs are joined by their hull until no two shapes come too close
        for _ in range(len(shapes)):
            shapes.sort(key=lambda rect: rect.x0)
            hulls, used = [], set()
            for i, a in enumerate(shapes):
                if i in used:
                    continue
                for j in range(i + 1, len(shapes)):
                    b = shapes[j]
                    if b.x0 > a.x1 + space:
                        break
                    if j not in used and 0 < a.gap(b) < space and not a.overlap(b):
                        hulls.append(Rect(layer, min(a.x0, b.x0), min(a.y0, b.y0), max(a.x1, b.x1), max(a.y1, b.y1)))
                        used.update((i, j))
                        break
            if not hulls:
                break
            self.rects += hulls
            shapes = [shape for i, shape in enumerate(shapes) if i not in used] + hulls

    # checks

    def check_nets(self):
        """No two nets touch on one metal, and none come closer than the kit's spacing."""
        problems = []
        by_layer = defaultdict(list)
        for rect in self.rects:
            if rect.net and rect.layer in METALS:
                by_layer[rect.layer].append(rect)
        for layer, rects in by_layer.items():
            rects.sort(key=lambda rect: rect.x0)
            for i, a in enumerate(rects):
                for b in rects[i + 1:]:
                    if b.x0 > a.x1 + 1:
                        break
                    if a.net == b.net:
                        continue
                    need = WIDE_SPACE if max(a.width, b.width) > 0.39 else SPACE[layer]
                    if a.gap(b) < need - 1e-6:
                        problems.append(f"{layer}: {a.net} and {b.net} {a.gap(b):.3f} um apart at ({a.x0:.2f}, {a.y0:.2f})")
        return problems

    def check_schematic(self):
        """Every device of the schematic drawn exactly once, at its size, in a well of its bulk net."""
        problems = []
        drawn = defaultdict(list)
        for group, dx, dy in self.groups:
            box = (group.box[0] + dx, group.box[1] + dy, group.box[2] + dx, group.box[3] + dy)
            for device, count, finger, length in group.devices:
                drawn[device.name].append((count, finger, length, box))
        for name, device in self.netlist.items():
            pieces = drawn.get(name, [])
            if device.model == "cap_cmim" and pieces:
                area = sum(finger * length for _, finger, length, _ in pieces)
                if abs(area / (um(device.params["w"]) * um(device.params["l"])) - 1) > 0.005:
                    problems.append(f"{name}: {area:.2f} um2 drawn in {len(pieces)} units")
                continue
            if len(pieces) != 1:
                problems.append(f"{name} is drawn {len(pieces)} times")
                continue
            count, finger, length, box = pieces[0]
            if device.model in ("isolbox", "rppd", "rhigh", "rsil"):
                size = self.enlarged.get(name, (um(device.params["w"]), um(device.params["l"])))
                if size != (finger, length):
                    problems.append(f"{name}: drawn {finger} by {length} um, schematic {size}")
                continue
            ng = int(device.params.get("ng", 1))
            if count != ng or abs(count * finger - um(device.params["w"])) > 0.01 or length != um(device.params["l"]):
                problems.append(f"{name}: drawn {count} x {finger}/{length} um, schematic ng={ng} "
                                f"w={um(device.params['w'])} l={um(device.params['l'])}")
            bulk = device.terminals.get("b")
            centre = Rect("", *box)
            if device.model.endswith("pmos"):
                if not any(net == bulk and _inside(centre, rect) for net, rect in self.wells):
                    problems.append(f"{name}: no n-well of {bulk} around it")
            elif device.model.endswith("nmos"):
                isolated = [net for net, rect in self.isolated if _inside(centre, rect)]
                if (isolated and isolated != [bulk]) or (not isolated and bulk != "VSS"):
                    problems.append(f"{name}: bulk {bulk} but drawn on {isolated or 'the substrate'}")
        for name in drawn:
            if name not in self.netlist:
                problems.append(f"{name} is drawn but not in the schematic")

        # Magic extracts nothing for an isolbox, so LVS passes a ring that
        # nothing joins; each ring must at least carry a route of its net.
        for placed in self.rings:
            strip = next(rect for rect in placed.rects if rect.layer == "Metal3" and rect.net == placed.ring_net)
            if not any(rect.route and rect.net == placed.ring_net and rect.layer in ("Metal3", "Metal4")
                       and rect.overlap(strip) for rect in self.rects):
                problems.append(f"the ring of {placed.name} carries no route of {placed.ring_net}")
        return problems

    def check_ports(self):
        labelled = {net for net, *_ in self.labels}
        return [f"port {port} has no label" for port in self.ports if port not in labelled]

    # output

    def write(self, path):
        problems = self.check_schematic() + self.check_nets() + self.check_ports()
        if problems:
            raise LayoutError(f"{self.name}:\n  " + "\n  ".join(problems))
        self.library.build(self.build)
        self.fill_gaps("ThickGateOx", 0.86)
        self.fill_gaps("pSD", 0.31)
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        top = gdstk.Cell(self.name)
        used = {}
        for group, dx, dy in self.groups:
            for key, x, y, rotation in group.cells:
                if key not in used:
                    used[key] = self.library.cells[key].copy(key)
                    library.add(used[key])
                top.add(gdstk.Reference(used[key], (snap(x + dx), snap(y + dy)), rotation=rotation))
        merged = defaultdict(list)
        for rect in self.rects:
            if rect.layer in LAYERS:
                merged[rect.layer].append(gdstk.rectangle((rect.x0, rect.y0), (rect.x1, rect.y1)))
        for layer, shapes in merged.items():
            number, datatype = LAYERS[layer]
            if layer.startswith("Via") or layer == "Cont":
                for shape in shapes:
                    shape.layer, shape.datatype = number, datatype
                    top.add(shape)
            else:
                top.add(*gdstk.boolean(shapes, [], "or", layer=number, datatype=datatype))
        for net, layer, x, y in self.labels:
            number, _ = LAYERS[layer]
            top.add(gdstk.Label(net, (x, y), layer=number, texttype=25))
        library.add(top)
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        library.write_gds(str(path))
        return top

    def area(self):
        xs = [g.box[0] + dx for g, dx, dy in self.groups] + [r.x0 for r in self.rects]
        xe = [g.box[2] + dx for g, dx, dy in self.groups] + [r.x1 for r in self.rects]
        ys = [g.box[1] + dy for g, dx, dy in self.groups] + [r.y0 for r in self.rects]
        ye = [g.box[3] + dy for g, dx, dy in self.groups] + [r.y1 for r in self.rects]
        return (min(xs), min(ys), max(xe), max(ye))


def _inside(inner, outer):
    return inner.x0 >= outer.x0 - 1e-6 and inner.y0 >= outer.y0 - 1e-6 \
        and inner.x1 <= outer.x1 + 1e-6 and inner.y1 <= outer.y1 + 1e-6
