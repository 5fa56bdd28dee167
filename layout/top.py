# punbuf top level: block placement, supply grid and the nets between blocks
import pya

from parts import CUT, LAYERS, Drawing, box, snap

MIM = (36, 0)
TRACK_END = 0.5
ROW_GAP = 3.0

# The boost end of pb_out lies under the MIM capacitors of pb_comp, where no
# strap can cross, so its VDD strap runs in a margin left of both blocks.
MARGIN = 2.5

STRAP = 2.0
CUT_PITCH = CUT + 0.22
ARRAY_PITCH = CUT + 0.29
CUT_INSET = 0.06

# The supply straps are wider than 0.39 um, so they keep 0.24 um and more
# from other Metal3 (the wide-metal rule), against 0.21 um between wires.
CLEAR = 0.22
WIDE_CLEAR = 0.1
RISER_HALF = 0.19
MIM_CLEAR = 0.6


class Block:
    """A drawn block as placed: its frame and its port tracks in the top cell's um."""

    def __init__(self, name, frame, ports, cell, trans):
        self.name = name
        self.frame = frame
        self.ports = ports
        self.cell = cell
        self.trans = trans

    @property
    def left(self):
        return self.frame.left

    @property
    def right(self):
        return self.frame.right

    def track(self, net):
        return self.ports[net][1].y

    def rail(self, net):
        """The block's Metal1 rail of VDD or VSS, as a box."""
        y = self.track(net)
        return box(self.left, y - 0.75, self.right, y + 0.75)

    def shapes(self, layer):
        index = self.cell.layout().layer(*layer)
        found = pya.Region(self.cell.begin_shapes_rec(index)).merged()
        dbu = self.cell.layout().dbu
        return [self.trans * p.bbox().to_dtype(dbu) for p in found.each()]


def draw_block(top, draw, name):
    """A block drawn in a cell of its own, not placed yet."""
    cell = top.layout().create_cell(name)
    return cell, draw(cell, (0.0, 0.0))


def place(top, drawn, x, y, flip=False):
    """A drawn block with its lower left corner at (x, y).

    flip mirrors it top to bottom, so that its VSS rail lies on top.
    """
    cell, ports = drawn
    frame = cell.dbbox()
    if flip:
        trans = pya.DTrans(pya.DTrans.M0, x - frame.left, y + frame.top)
    else:
        trans = pya.DTrans(x - frame.left, y - frame.bottom)
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    placed = {net: (layer, trans * point) for net, (layer, point) in ports.items()}
    return Block(cell.name, trans * frame, placed, cell, trans)


def cut_array(d, layer, b):
    """Cuts filling a box, with the wider pitch in y once the array is beyond 3 by 3."""
    def count(span, pitch):
        return max(1, int((span - 2 * CUT_INSET - CUT) / pitch + 1e-6) + 1)

    columns = count(b.width(), CUT_PITCH)
    rows = count(b.height(), CUT_PITCH)
    row_pitch = CUT_PITCH if min(columns, rows) <= 3 else ARRAY_PITCH
    rows = count(b.height(), row_pitch)
    for i in range(columns):
        for j in range(rows):
            x = snap(b.center().x + (i - (columns - 1) / 2) * CUT_PITCH)
            y = snap(b.center().y + (j - (rows - 1) / 2) * row_pitch)
            d.rect(layer, box(x, y, x, y).enlarged(CUT / 2, CUT / 2))


def stack(d, b, bottom, top):
    """Metal boxes from one metal up to another, joined by cut arrays."""
    metals = ["Metal1", "Metal2", "Metal3", "Metal4"]
    cuts = ["Via1", "Via2", "Via3"]
    low, high = metals.index(bottom), metals.index(top)
    for level in range(low, high + 1):
        d.rect(metals[level], b)
    for level in range(low, high):
        cut_array(d, cuts[level], b)


class Space:
    """Metal3 and Metal4 taken so far, to keep new risers and links clear of it."""

    def __init__(self):
        self.taken = {"Metal3": [], "Metal4": []}

    def take(self, layer, b):
        self.taken[layer].append(b)

    def free(self, layer, b):
        grown = b.enlarged(CLEAR, CLEAR)
        return not any(grown.overlaps(other) for other in self.taken[layer])

    def pick_x(self, low, high, y0, y1, near, half=RISER_HALF):
        """The free x between low and high nearest to near, for a column from y0 to y1."""
        steps = int((high - low) / 0.05 + 1e-6)
        for x in sorted((snap(low + k * 0.05) for k in range(steps + 1)), key=lambda x: abs(x - near)):
            if self.free("Metal3", box(x - half, y0 - half, x + half, y1 + half)):
                return x
        raise RuntimeError(f"punbuf: no free Metal3 column between x {low:.2f} and {high:.2f}")


def draw_top(top, blocks):
    d = Drawing(top)
    space = Space()
    drawn = {name: draw_block(top, draw, name) for name, draw in blocks.items()}
    width_of = {name: cell.dbbox().width() for name, (cell, ports) in drawn.items()}
    width = MARGIN + max(width_of["pb_out"] + ROW_GAP + width_of["pb_bias"],
                         width_of["pb_comp"] + ROW_GAP + width_of["pb_input"])

    # lower row upside down, so that its VSS rail meets the upper row's
    height_of = {name: cell.dbbox().height() for name, (cell, ports) in drawn.items()}
    lower = max(height_of["pb_out"], height_of["pb_bias"])
    out = place(top, drawn["pb_out"], MARGIN, lower - height_of["pb_out"], flip=True)
    bias = place(top, drawn["pb_bias"], width - width_of["pb_bias"], lower - height_of["pb_bias"], flip=True)
    inputs = place(top, drawn["pb_input"], width - width_of["pb_input"], lower)
    comp = place(top, drawn["pb_comp"], MARGIN, lower)
    for a, b in [(out, bias), (comp, inputs)]:
        for net in ["VDD", "VSS"]:
            if abs(a.track(net) - b.track(net)) > 0.2:
                raise RuntimeError(f"punbuf: the {net} rails of {a.name} and {b.name} do not line up")

    # keep-outs: the blocks' own Metal3 and Metal4, and MIM with its margin
    for block in [out, bias, comp, inputs]:
        for layer in ["Metal3", "Metal4"]:
            for b in block.shapes(LAYERS[layer]):
                space.take(layer, b)
        for b in block.shapes(MIM):
            for layer in ["Metal3", "Metal4"]:
                space.take(layer, b.enlarged(MIM_CLEAR, MIM_CLEAR))

    # rails across the gaps between blocks
    def common(a, b, net):
        first, second = a.rail(net), b.rail(net)
        return box(a.right, max(first.bottom, second.bottom), b.left, min(first.top, second.top))

    vdd_low = common(out, bias, "VDD")
    vdd_high = inputs.rail("VDD")
    for net in ["VDD", "VSS"]:
        d.rect("Metal1", common(out, bias, net))
        d.rect("Metal1", common(comp, inputs, net))

    def strap(x, low_rail=vdd_low, high_rail=vdd_high):
        column = box(x - STRAP / 2, low_rail.bottom + 0.1, x + STRAP / 2, high_rail.top - 0.1)
        if not space.free("Metal3", column.enlarged(WIDE_CLEAR, WIDE_CLEAR)):
            raise RuntimeError(f"punbuf: the VDD strap at x {x:.2f} runs into other metal")
        d.rect("Metal3", column)
        space.take("Metal3", column.enlarged(WIDE_CLEAR, WIDE_CLEAR))
        for rail in [low_rail, high_rail]:
            pad = box(column.left, rail.bottom + 0.1, column.right, rail.top - 0.1)
            # pb_out has Metal2 over its rails along the boost pair, with Via1 arrays of its own.
            bottom = "Metal2" if _has_cuts([out, bias, comp, inputs], pad) else "Metal1"
            stack(d, pad, bottom, "Metal3")

    # VDD straps from the lower row's rail to the upper row's, near the given x
    for near in [(comp.right + inputs.left) / 2, (out.right + bias.left) / 2, width - 0.5 - STRAP / 2]:
        half = STRAP / 2 + WIDE_CLEAR
        strap(space.pick_x(STRAP, width - STRAP, vdd_low.bottom, vdd_high.top, near, half))

    # boost end of pb_out, fed from the margin
    for block in [out, comp]:
        rail = block.rail("VDD")
        d.rect("Metal1", box(0.0, rail.bottom, block.left, rail.top))
    strap(MARGIN / 2, out.rail("VDD"), comp.rail("VDD"))

    # nets between blocks
    def riser(net, group, extra=(), prefer="low"):
        low = max(b.left for b in group) + TRACK_END
        high = min(b.right for b in group) - TRACK_END
        ys = [b.track(net) for b in group] + list(extra)
        if max(ys) - min(ys) < 0.4:
            # A lone Via2 under a Via3 leaves a Metal3 pad below the minimum area (M3.d).
            ys += [min(ys) - 0.2, max(ys) + 0.2]
        x = space.pick_x(low, high, min(ys), max(ys), low if prefer == "low" else high)
        d.wire("Metal3", [(x, min(ys)), (x, max(ys))])
        space.take("Metal3", box(x - RISER_HALF, min(ys) - RISER_HALF, x + RISER_HALF, max(ys) + RISER_HALF))
        for b in group:
            d.via(x, b.track(net), "Metal2", "Metal3")
        return x

    def link(y, xs):
        span = box(min(xs) - RISER_HALF, y - RISER_HALF, max(xs) + RISER_HALF, y + RISER_HALF)
        if not space.free("Metal4", span):
            raise RuntimeError(f"punbuf: Metal4 at y {y:.2f} runs into other metal")
        space.take("Metal4", span)
        d.wire("Metal4", [(min(xs), y), (max(xs), y)])
        for x in xs:
            d.via(x, y, "Metal3", "Metal4")

    # bias to the input stage, and NB and PB on to the comparators
    for net in ["NB", "PB"]:
        y = comp.track(net)
        link(y, [riser(net, [bias, inputs], [y]), riser(net, [comp], [y], prefer="high")])
    for net in ["NC", "PC"]:
        riser(net, [bias, inputs])

    # class-AB gates, input stage to the output stage
    for net in ["GAP", "GAN"]:
        riser(net, [out, inputs], prefer="high")

    # mode, bias to the output stage
    for net in ["MODE", "MODEB"]:
        y = bias.track(net)
        x = riser(net, [out], [y], prefer="high")
        link(y, [x, riser(net, [bias], [y])])

    # comparators to the output stage
    for net in ["GAP", "GAN"]:
        riser(net, [out, comp], prefer="high")
    for net in ["GBP", "GBN", "COL"]:
        riser(net, [out, comp])

    # labels, each once on a piece of its net
    labels = {
        "VDD": inputs.ports["VDD"], "VSS": inputs.ports["VSS"],
        "IREF": bias.ports["IREF"], "MODE": bias.ports["MODE"],
        "INP": inputs.ports["INP"], "INN": inputs.ports["INN"],
        "OUT": out.ports["OUT"], "COL": out.ports["COL"],
        "GAP": out.ports["GAP"], "GAN": out.ports["GAN"],
        "GBP": out.ports["GBP"], "GBN": out.ports["GBN"],
    }
    return labels


def _has_cuts(blocks, pad):
    return any(cut.overlaps(pad) for block in blocks for cut in block.shapes(LAYERS["Via1"]))
