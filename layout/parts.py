# Drawing primitives for the punbuf layout, on the kit's SG13_dev PCells
from collections import defaultdict

import pya

LIBRARY = "SG13_dev"

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Via3": (49, 0),
    "Via4": (66, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]

# Wire widths stay under the wide-metal thresholds (0.3 um on Metal1, 0.39 um
# above), so only the minimum spacing applies beside them.
WIDTH = {"Metal1": 0.26, "Metal2": 0.29, "Metal3": 0.29, "Metal4": 0.29, "Metal5": 0.29}

GRID = 0.005
CUT = 0.19
PAD = 0.29
PAD_INNER = 0.38
GATE_TAB = 0.42


def um(value):
    return f"{value:g}u"


def snap(value):
    return round(value / GRID) * GRID


def box(x0, y0, x1, y1):
    return pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


class Device:
    """A kit PCell as placed, with its shapes in the drawing's own um.

    The Metal1 strips keep the PCell's order, so on a MOS device strips[0::2] are the
    sources and strips[1::2] the drains. On rsil they are the two end pads.
    """

    def __init__(self, name, variant, trans):
        self.name = name
        self.variant = variant
        self.trans = trans
        layout = variant.layout()
        activ = variant.dbbox(layout.layer(*LAYERS["Activ"]))
        self.activ = trans * (variant.dbbox() if activ.empty() else activ)
        self.strips = self.boxes("Metal1")
        self.gates = self.boxes("GatPoly")

    def boxes(self, layer):
        index = self.variant.layout().layer(*LAYERS[layer])
        found = []
        shapes = self.variant.begin_shapes_rec(index)
        while not shapes.at_end():
            if not shapes.shape().is_text():
                found.append(shapes.shape().dbbox().transformed(shapes.dtrans()))
            shapes.next()
        return [self.trans * b for b in sorted(found, key=lambda b: (b.left, b.bottom))]

    def strip(self, side):
        """The outermost strip on one side: top, bottom, left or right."""
        key = {"bottom": lambda b: b.center().y, "top": lambda b: -b.center().y,
               "left": lambda b: b.center().x, "right": lambda b: -b.center().x}[side]
        return min(self.strips, key=key)


class Drawing:
    """A cell and an origin; every coordinate given to it is relative to the origin."""

    def __init__(self, cell, origin=(0.0, 0.0)):
        self.cell = cell
        self.layout = cell.layout()
        self.origin = pya.DVector(*origin)

    def at(self, x, y):
        """A point of this drawing in the cell's own um."""
        return pya.DPoint(x, y) + self.origin

    def rect(self, layer, b, datatype=None):
        number, default = LAYERS[layer]
        b = b.moved(self.origin)
        index = self.layout.layer(number, default if datatype is None else datatype)
        self.cell.shapes(index).insert(box(snap(b.left), snap(b.bottom), snap(b.right), snap(b.top)))

    # kit devices

    def pcell(self, name, kind, x, y, rot=0, mirror=False, **params):
        """A kit PCell turned by rot degrees, with its Activ (or its box) starting at (x, y)."""
        variant = self.layout.create_cell(kind, LIBRARY, params)
        if variant is None:
            raise ValueError(f"{LIBRARY} has no PCell {kind}")
        turn = pya.DTrans(rot // 90, mirror, 0.0, 0.0)
        activ = variant.dbbox(self.layout.layer(*LAYERS["Activ"]))
        frame = turn * (variant.dbbox() if activ.empty() else activ)
        trans = pya.DTrans(snap(x - frame.left), snap(y - frame.bottom)) * turn
        self.cell.insert(pya.DCellInstArray(variant.cell_index(), pya.DTrans(self.origin) * trans))
        return Device(name, variant, trans)

    def mos(self, name, kind, x, y, w, l, ng=1, rot=90):
        """A MOS device with its Activ's lower left corner at (x, y).

        rot=90 stands it upright (width along x, fingers across) with its source strip
        at the bottom; rot=270 puts the source on top.
        """
        return self.pcell(name, kind, x, y, rot, w=um(w), l=um(l), ng=str(ng))

    def gate_contact(self, device, side="left"):
        """A poly tab with one contact beyond every gate finger; returns the Metal1 pad centres."""
        pads = []
        a = device.activ
        sign = -1 if side in ("left", "bottom") else 1
        for g in device.gates:
            if side in ("left", "right"):
                end = g.left if side == "left" else g.right
                centre = pya.DPoint((a.left if side == "left" else a.right) + sign * GATE_TAB, g.center().y)
                self.rect("GatPoly", box(end - sign * 0.05, centre.y - 0.15, centre.x + sign * 0.15, centre.y + 0.15))
            else:
                end = g.bottom if side == "bottom" else g.top
                centre = pya.DPoint(g.center().x, (a.bottom if side == "bottom" else a.top) + sign * GATE_TAB)
                self.rect("GatPoly", box(centre.x - 0.15, end - sign * 0.05, centre.x + 0.15, centre.y + sign * 0.15))
            self.rect("Cont", box(centre.x, centre.y, centre.x, centre.y).enlarged(0.08, 0.08))
            self.rect("Metal1", box(centre.x, centre.y, centre.x, centre.y).enlarged(0.13, 0.13))
            pads.append(centre)
        return pads

    def ties(self, kind, x, y, length, vertical=False):
        """A 1 um wide strip of ptap1 or ntap1 from (x, y), along x unless vertical.

        ntap1 draws nBuLay around its Activ, and NBL.a wants that 1 um wide at least.
        """
        rot = 0 if vertical else 90
        return self.pcell(kind, kind, x, y, rot, w=um(1.0), l=um(length))

    # wiring

    def wire(self, layer, points, width=None):
        """A Manhattan wire through the points, its square ends reaching past each point."""
        half = (WIDTH[layer] if width is None else width) / 2
        points = [(snap(x), snap(y)) for x, y in points]
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if x0 != x1 and y0 != y1:
                raise ValueError(f"diagonal wire segment {(x0, y0)} {(x1, y1)}")
            self.rect(layer, box(x0, y0, x1, y1).enlarged(half, half))

    def via(self, x, y, bottom="Metal1", top="Metal2"):
        """A single-cut via stack at (x, y) from one metal to another.

        Its end pads are 0.29 um square, below the minimum metal area, so land it on a wire.
        """
        low, high = METALS.index(bottom), METALS.index(top)
        for level in range(low, high + 1):
            size = PAD_INNER if low < level < high else PAD
            self.rect(METALS[level], box(x, y, x, y).enlarged(size / 2, size / 2))
        for level in range(low, high):
            self.rect(CUTS[level], box(x, y, x, y).enlarged(CUT / 2, CUT / 2))

    def label(self, net, layer, x, y):
        """A port: pin box (datatype 2) and text (datatype 25) on the metal at (x, y)."""
        self.rect(layer, box(x, y, x, y).enlarged(0.1, 0.1), datatype=2)
        centre = self.at(x, y)
        self.cell.shapes(self.layout.layer(LAYERS[layer][0], 25)).insert(pya.DText(net, pya.DTrans(centre.x, centre.y)))

    # wiring of upright devices

    def lane_x(self, device, side):
        """The x of a vertical Metal1 lane beside a device, in line with its gate pads."""
        return device.activ.left - GATE_TAB if side == "left" else device.activ.right + GATE_TAB

    def lane(self, x, y0, y1, via=None):
        """Vertical Metal1 at x, ending at y1 in a via up to the named metal if given."""
        self.wire("Metal1", [(x, y0), (x, y1)])
        if via:
            self.via(x, y1, "Metal1", via)
        return x

    def stub(self, device, side, y, via=None):
        """Metal1 from the middle of the device's top or bottom strip to height y."""
        strip = device.strip(side).center()
        return self.lane(strip.x, strip.y, y, via)

    def to_lane(self, device, side, lane_side, y, via=None):
        """The top or bottom strip out sideways to the device's lane, then along it to height y."""
        strip = device.strip(side).center()
        x = self.lane_x(device, lane_side)
        self.wire("Metal1", [(strip.x, strip.y), (x, strip.y)])
        return self.lane(x, strip.y, y, via)

    def jumper(self, first, second, side):
        """Metal1 between the top (or bottom) strips of two neighbours."""
        a, b = first.strip(side).center(), second.strip(side).center()
        self.wire("Metal1", [(a.x, a.y), (b.x, b.y)])

    def jog(self, first, first_side, second, second_side, x=None):
        """Metal2 from a strip of one device to a strip of another, turning at x.

        By default it turns in the middle of the gap between them.
        """
        a, b = first.strip(first_side).center(), second.strip(second_side).center()
        if x is None:
            left, right = sorted([first.activ, second.activ], key=lambda r: r.left)
            x = (left.right + right.left) / 2
        self.via(a.x, a.y)
        self.via(b.x, b.y)
        self.wire("Metal2", [(a.x, a.y), (x, a.y), (x, b.y), (b.x, b.y)])


    def join_taps(self, taps, lanes, ports, width, shortest=0.6):
        """Metal2 tracks through their taps, each net's lane joined with a via.

        A port track with a single tap is stretched to the shortest length that
        still carries a label. Returns the track heights that each lane meets.
        """
        for key in ports:
            taps.setdefault(key, [])
        spans = defaultdict(list)
        for (net, y), xs in taps.items():
            if net in lanes:
                xs = xs + [lanes[net]]
                self.via(lanes[net], y)
                spans[net].append(y)
            if (net, y) in ports and max(xs) - min(xs) < shortest:
                xs = xs + [min(xs) + shortest if min(xs) < width / 2 else max(xs) - shortest]
            self.wire("Metal2", [(min(xs), y), (max(xs), y)])
        return spans

def finish(cell):
    """Flatten the kit's PCells into the cell and drop their texts and pin shapes.

    The PCells mark their own terminals (sub!, well, pin shapes), which Magic would
    read as net names in the flat cell. Label the ports after this.
    """
    layout = cell.layout()
    cell.flatten(-1, True)
    for index in layout.layer_indexes():
        shapes = cell.shapes(index)
        if layout.get_info(index).datatype == 2:
            shapes.clear()
            continue
        for s in [s for s in shapes.each() if s.is_text()]:
            shapes.erase(s)
