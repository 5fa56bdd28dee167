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

    def span(self, net):
        """The x range of the block's own Metal2 track of a port, in the top cell's um."""
        layer, point = self.ports[net]
        layout = self.cell.layout()
        dbu = layout.dbu
        local = self.trans.inverted() * point
        metal = pya.Region(self.cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()
        probe = pya.Region(pya.DBox(local.x - 0.01, local.y - 0.01, local.x + 0.01, local.y + 0.01).to_itype(dbu))
        band = pya.Region(pya.DBox(-1e4, local.y - 0.1, 1e4, local.y + 0.1).to_itype(dbu))
        track = self.trans * (metal.interacting(probe) & band).bbox().to_dtype(dbu)
        return track.left, track.right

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

    def pick_x(self, low, high, y0, y1, near, half=RISER_HALF, spans=(), reach=None):
        """The free x between low and high for a column from y0 to y1.

        It takes the least track to add to reach the spans, then the x nearest to near.
        With reach (y, x), a Metal4 run from the column's top to x at height y must be free too.
        """
        def cost(x):
            return sum(max(a - x, x - b, 0.0) for a, b in spans), abs(x - near)

        steps = int((high - low) / 0.05 + 1e-6)
        for x in sorted((snap(low + k * 0.05) for k in range(steps + 1)), key=cost):
            if not self.free("Metal3", box(x - half, y0 - half, x + half, y1 + half)):
                continue
            if reach and not self.free("Metal4", box(x, reach[0], reach[1], reach[0]).enlarged(half, half)):
                continue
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

    # keep-outs: the blocks' own Metal3 and Metal4, and Metal4 near MIM
    # Metal3 may pass under the MIM capacitors, two levels below their plates.
    for block in [out, bias, comp, inputs]:
        for layer in ["Metal3", "Metal4"]:
            for b in block.shapes(LAYERS[layer]):
                space.take(layer, b)
        for b in block.shapes(MIM):
            space.take("Metal4", b.enlarged(MIM_CLEAR, MIM_CLEAR))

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

    # The input stage's GAP, GAN, HOLD and HOLDB ends, where their Metal4 runs come down,
    # are kept free of the VDD straps.
    def end_pad(net):
        y = inputs.track(net)
        end = inputs.span(net)[0]
        return box(end, y, end, y).enlarged(RISER_HALF, RISER_HALF)

    kept = {net: end_pad(net) for net in ["GAP", "GAN", "HOLD", "HOLDB"]}
    for pad in kept.values():
        space.take("Metal3", pad)

    # VDD straps from the lower row's rail to the upper row's, near the given x
    # The second keeps near pb_out.
    for near in [(comp.right + inputs.left) / 2, out.right + ROW_GAP, width - 0.5 - STRAP / 2]:
        half = STRAP / 2 + WIDE_CLEAR
        strap(space.pick_x(STRAP, width - STRAP, vdd_low.bottom, vdd_high.top, near, half))

    # boost end of pb_out, fed from the margin
    for block in [out, comp]:
        rail = block.rail("VDD")
        d.rect("Metal1", box(0.0, rail.bottom, block.left, rail.top))
    strap(MARGIN / 2, out.rail("VDD"), comp.rail("VDD"))

    # nets between blocks
    def extend(block, net, x):
        """The block's track of a net carried along its height to x."""
        y = block.track(net)
        left, right = block.span(net)
        if x < left or x > right:
            d.wire("Metal2", [(x, y), (min(max(x, left), right), y)])

    def riser(net, group, extra=(), near=None, reach=None):
        low = max(b.left for b in group) + TRACK_END
        high = min(b.right for b in group) - TRACK_END
        ys = [b.track(net) for b in group] + list(extra)
        if max(ys) - min(ys) < 0.4:
            # A lone Via2 under a Via3 leaves a Metal3 pad below the minimum area (M3.d).
            ys += [min(ys) - 0.2, max(ys) + 0.2]
        spans = [b.span(net) for b in group]
        if near is None:
            near = (low + high) / 2
        x = space.pick_x(low, high, min(ys), max(ys), near, spans=spans, reach=reach)
        column(x, min(ys), max(ys))
        for b in group:
            extend(b, net, x)
            d.via(x, b.track(net), "Metal2", "Metal3")
        return x

    def column(x, y0, y1):
        d.wire("Metal3", [(x, y0), (x, y1)])
        space.take("Metal3", box(x - RISER_HALF, y0 - RISER_HALF, x + RISER_HALF, y1 + RISER_HALF))

    def link(y, xs):
        span = box(min(xs) - RISER_HALF, y - RISER_HALF, max(xs) + RISER_HALF, y + RISER_HALF)
        if not space.free("Metal4", span):
            raise RuntimeError(f"punbuf: Metal4 at y {y:.2f} runs into other metal")
        space.take("Metal4", span)
        d.wire("Metal4", [(min(xs), y), (max(xs), y)])
        for x in xs:
            d.via(x, y, "Metal3", "Metal4")

    def bridge(net, source, target):
        """Metal3 from the source block's track up to the target's height, Metal4 on to its track's near end.

        The source block lies left of the target, and the Metal4 drops to the target's Metal2 by a via stack.
        """
        y0, y1 = source.track(net), target.track(net)
        end = target.span(net)[0]
        x = space.pick_x(source.left + TRACK_END, source.right - TRACK_END, min(y0, y1), max(y0, y1),
                         source.right, spans=[source.span(net)], reach=(y1, end))
        column(x, min(y0, y1), max(y0, y1))
        extend(source, net, x)
        d.via(x, y0, "Metal2", "Metal3")
        pad = box(end, y1, end, y1).enlarged(RISER_HALF, RISER_HALF)
        if net in kept:
            space.taken["Metal3"].remove(kept.pop(net))
        run = box(x, y1, end, y1).enlarged(RISER_HALF, RISER_HALF)
        if not space.free("Metal3", pad) or not space.free("Metal4", run):
            raise RuntimeError(f"punbuf: no room for the {net} run at y {y1:.2f}")
        space.take("Metal3", pad)
        space.take("Metal4", run)
        d.wire("Metal4", [(x, y1), (end, y1)])
        d.via(x, y1, "Metal3", "Metal4")
        d.via(end, y1, "Metal2", "Metal4")

    # bias to the input stage, and NB and PB on to the comparators
    for net in ["NB", "PB"]:
        y = comp.track(net)
        x = riser(net, [bias, inputs], [y])
        link(y, [x, riser(net, [comp], [y], near=comp.right, reach=(y, x))])
    for net in ["NC", "PC", "MODE"]:
        riser(net, [bias, inputs])

    # mode, bias to the output stage
    for net in ["MODE", "MODEB"]:
        y = bias.track(net)
        x = riser(net, [bias], [y], near=bias.left)
        link(y, [x, riser(net, [out], [y], near=out.right, reach=(y, x))])

    # Class-AB gates: up from the output pair to the comparators, then across to the
    # input stage. The two nets rise apart, since side by side they couple 3 fF.
    riser("GAP", [out, comp], near=out.left)
    riser("GAN", [out, comp], near=out.right)
    for net in ["GAP", "GAN"]:
        bridge(net, comp, inputs)

    # hold-off state, comparators to the input stage
    for net in ["HOLD", "HOLDB"]:
        bridge(net, comp, inputs)

    # comparators to the output stage, the boost gates apart
    riser("GBN", [out, comp], near=out.left)
    riser("GBP", [out, comp], near=out.right)
    riser("COL", [out, comp], near=out.left)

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
