# pb_out: class-AB pair on OUT, boost pair on COL and the Rc string
import math

from collections import defaultdict

from parts import CUT, Drawing, box, snap, um

RAIL = 1.5
VSS_Y = 0.0
NMOS_Y = 2.0
PMOS_Y = 14.0
VDD_Y = 22.9

# Metal2 between the rows, bottom to top. The bus under the boost NMOS and the
# COL track carry the boost current, so they are wide and joined by Metal1
# straps across the signal tracks. RM shares the bus height beside the boost.
# The static MODE and MODEB tracks lie between the boost gates and the class-AB
# gates, because neighbouring tracks couple about 12 fF over the block's width.
BUS = (5.5, 6.5)
RM = (5.6, 6.4)
TRACKS = {"OUT": 7.1, "GBN": 7.7, "MODE": 8.3, "GAN": 8.9, "GAP": 9.5, "MODEB": 10.1, "GBP": 10.7}
COL = (11.3, 13.3)

LEFT = 1.2
GAP = 1.2
SHORTEST = 0.6
STRIP = 0.26
STRAP = 0.8
STRAP_GAP = 0.4
STRAP_END = 0.15
CUT_PITCH = CUT + 0.22
CUT_INSET = 0.05

RES_Y = 2.2
RES_PITCH = 2.0
RES_LONGEST = 20.0


def cuts(d, b):
    """Via1 cuts filling a box that Metal1 and Metal2 both cover."""
    def count(span, pitch):
        return max(1, int((span - 2 * CUT_INSET + pitch - CUT) / pitch + 1e-6))

    columns = count(b.width(), CUT_PITCH)
    rows = count(b.height(), CUT_PITCH)
    # Arrays beyond 3 by 3 need 0.29 um between cuts in one direction (V1.b1).
    row_pitch = CUT_PITCH if min(columns, rows) <= 3 else CUT + 0.29
    rows = count(b.height(), row_pitch)
    for i in range(columns):
        for j in range(rows):
            x = snap(b.center().x + (i - (columns - 1) / 2) * CUT_PITCH)
            y = snap(b.center().y + (j - (rows - 1) / 2) * row_pitch)
            d.rect("Via1", box(x, y, x, y).enlarged(CUT / 2, CUT / 2))


def lane_cuts(d, x, low, high):
    """A column of Via1 cuts on a Metal1 lane at x, with the lane carried through it."""
    d.rect("Metal1", box(x - STRIP / 2, low, x + STRIP / 2, high))
    cuts(d, box(x, low, x, high))


def widen(d, device):
    # The PCell's strips are 0.16 um wide, too narrow to enclose a Via1.
    for s in device.strips:
        y = s.center().y
        d.rect("Metal1", box(s.left, y - STRIP / 2, s.right, y + STRIP / 2))


def strap(d, device, strips, x, width, reach=None):
    """Metal2 across the device at x with Via1 on the given strips, out to height reach."""
    ys = [device.strips[i].center().y for i in strips]
    low, high = min(ys) - STRAP_END, max(ys) + STRAP_END
    if reach is not None:
        low, high = min(low, reach), max(high, reach)
    d.rect("Metal2", box(x - width / 2, low, x + width / 2, high))
    for y in ys:
        cuts(d, box(x - width / 2, y, x + width / 2, y))


def straps(device, count=None):
    """The x of count straps spread evenly over the device's width, as many as fit by default."""
    a = device.activ
    if count is None:
        count = int((a.width() + STRAP_GAP) / (STRAP + STRAP_GAP))
    span = count * STRAP + (count - 1) * STRAP_GAP
    first = a.left + (a.width() - span) / 2 + STRAP / 2
    return [snap(first + k * (STRAP + STRAP_GAP)) for k in range(count)]


def comb(d, device, strips, side, reach):
    """The given strips out to the device's lane on one side, and the lane to height reach."""
    x = d.lane_x(device, side)
    ys = []
    for i in strips:
        s = device.strips[i]
        y = s.center().y
        d.wire("Metal1", [(s.right if side == "right" else s.left, y), (x, y)])
        ys.append(y)
    d.wire("Metal1", [(x, min(ys + [reach])), (x, max(ys + [reach]))])
    return x


def gate_lane(d, device, side, reach):
    """Gate contacts joined by a lane, out to a via on the track at height reach."""
    pads = d.gate_contact(device, side)
    x = pads[0].x
    ys = [p.y for p in pads] + [reach]
    d.wire("Metal1", [(x, min(ys)), (x, max(ys))])
    d.via(x, reach)
    return x


def draw_out(cell, origin=(0.0, 0.0)):
    # name, PCell, w, l, fingers, pieces
    devices = {
        "XMPB": ("pmosHV", 320, 0.4, 32, 4),
        "XMNB": ("nmosHV", 120, 0.45, 12, 4),
        "XMPO": ("pmosHV", 8, 0.6, 8, 1),
        "XMNO": ("nmosHV", 3, 0.6, 3, 1),
        "XMPF": ("pmosHV", 22, 0.4, 2, 1),
        "XMNF": ("nmosHV", 8, 0.45, 1, 1),
        "XMGP": ("pmosHV", 40, 0.4, 4, 1),
        "XMGN": ("nmosHV", 20, 0.45, 2, 1),
    }
    # name, w, l; each is cut into equal straight pieces in series
    resistors = [("XRF", 1, 92), ("XRE", 1, 135)]

    d = Drawing(cell, origin)
    taps = defaultdict(list)

    def finger(name):
        kind, w, l, ng, pieces = devices[name]
        return w / ng

    def place(name, x, y, pitch=0.0):
        kind, w, l, ng, pieces = devices[name]
        if ng % pieces:
            raise ValueError(f"{name}: {ng} fingers do not split into {pieces} pieces")
        made = []
        for k in range(pieces):
            device = d.mos(f"{name}{k}", kind, x + k * pitch, y, w / pieces, l, ng // pieces)
            widen(d, device)
            made.append(device)
        return made

    # rows
    pitch = max(finger("XMPB"), finger("XMNB")) + GAP
    boost_p = place("XMPB", LEFT, PMOS_Y, pitch)
    boost_n = place("XMNB", LEFT, NMOS_Y, pitch)
    x = LEFT + len(boost_p) * pitch
    [out_p] = place("XMPO", x, PMOS_Y)
    [out_n] = place("XMNO", x, NMOS_Y)
    x = max(out_p.activ.right, out_n.activ.right) + 1.4
    [frac_p] = place("XMPF", x, PMOS_Y)
    [frac_n] = place("XMNF", x, NMOS_Y)
    x = max(frac_p.activ.right, frac_n.activ.right) + 1.4
    [gate_p] = place("XMGP", x, PMOS_Y)
    # XMGN sits 0.6 um right of XMGP, so that the two right-hand lanes pass each other.
    [gate_n] = place("XMGN", x + 0.6, NMOS_Y)
    pmos = boost_p + [out_p, frac_p, gate_p]
    nmos = boost_n + [out_n, frac_n, gate_n]
    boost_left = LEFT
    boost_right = boost_p[-1].activ.right

    # Rc string
    chain = []
    for name, w, l in resistors:
        count = math.ceil(l / RES_LONGEST - 1e-9)
        chain += [(name, w, snap(l / count))] * count
    res_x = gate_n.activ.right + 2.5
    pieces = []
    for k, (name, w, l) in enumerate(chain):
        pieces.append(d.pcell(f"{name}{k}", "rsil", res_x + k * RES_PITCH - 0.18, RES_Y - 0.53, 0, w=um(w), l=um(l)))
    width = snap(res_x + len(chain) * RES_PITCH + 0.5)

    # rails, wells and ties
    well = box(min(a.activ.left for a in pmos) - 0.62, PMOS_Y - 0.62,
               max(a.activ.right for a in pmos) + 0.62, VDD_Y + 1.49)
    d.rect("Metal1", box(0, VSS_Y, width, VSS_Y + RAIL))
    d.rect("Metal1", box(0, VDD_Y, width, VDD_Y + RAIL))
    d.ties("ptap1", 0.5, VSS_Y + 0.25, width - 1.0)
    d.ties("ntap1", well.left + 0.24, VDD_Y + 0.25, well.width() - 0.48)
    d.rect("NWell", well)
    d.rect("ThickGateOx", box(0, NMOS_Y - 0.4, max(a.activ.right for a in pmos + nmos) + 0.62,
                              max(a.activ.top for a in pmos) + 0.62))

    # Metal2 over the rails along the boost devices
    for y in [VSS_Y, VDD_Y]:
        over = box(boost_left, y, boost_right, y + RAIL)
        d.rect("Metal2", over)
        cuts(d, over.enlarged(-0.1, -0.1))
    vss = VSS_Y + RAIL / 2
    vdd = VDD_Y + RAIL / 2

    # boost PMOS: sources up to VDD, drains down into COL
    for device in boost_p:
        for k, x in enumerate(straps(device)):
            if k % 2 == 0:
                strap(d, device, range(0, len(device.strips), 2), x, STRAP, vdd)
            else:
                strap(d, device, range(1, len(device.strips), 2), x, STRAP, sum(COL) / 2)
        taps["GBP"].append(gate_lane(d, device, "left", TRACKS["GBP"]))

    # boost NMOS: sources down to VSS, drains up into the bus
    for device in boost_n:
        for k, x in enumerate(straps(device)):
            if k % 2 == 0:
                strap(d, device, range(0, len(device.strips), 2), x, STRAP, vss)
            else:
                strap(d, device, range(1, len(device.strips), 2), x, STRAP, sum(BUS) / 2)
        taps["GBN"].append(gate_lane(d, device, "left", TRACKS["GBN"]))

    # boost drains: the bus to the COL track, one wide Metal1 strap a column
    d.rect("Metal2", box(boost_left, BUS[0], boost_right, BUS[1]))
    for device in boost_n:
        centre = device.activ.center().x
        d.rect("Metal1", box(centre - 1.0, BUS[0], centre + 1.0, COL[1]))
        cuts(d, box(centre - 1.0, BUS[0], centre + 1.0, BUS[1]))
        cuts(d, box(centre - 1.0, COL[0], centre + 1.0, COL[1]))

    # class-AB pair
    for device, rail, reach in [(out_p, VDD_Y, VDD_Y + RAIL - 0.1), (out_n, VSS_Y, VSS_Y + 0.1)]:
        x = device.activ.center().x
        strap(d, device, range(0, len(device.strips), 2), x, 0.29, reach)
        cuts(d, box(x - 0.145, rail + 0.1, x + 0.145, rail + RAIL - 0.1))
        x = comb(d, device, range(1, len(device.strips), 2), "right", TRACKS["OUT"])
        d.via(x, TRACKS["OUT"])
        taps["OUT"].append(x)
    taps["GAP"].append(gate_lane(d, out_p, "left", TRACKS["GAP"]))
    taps["GAN"].append(gate_lane(d, out_n, "left", TRACKS["GAN"]))

    # boost fraction on OUT, drawn as the class-AB pair
    for device, rail, reach in [(frac_p, VDD_Y, VDD_Y + RAIL - 0.1), (frac_n, VSS_Y, VSS_Y + 0.1)]:
        x = device.activ.center().x
        strap(d, device, range(0, len(device.strips), 2), x, 0.29, reach)
        cuts(d, box(x - 0.145, rail + 0.1, x + 0.145, rail + RAIL - 0.1))
        x = comb(d, device, range(1, len(device.strips), 2), "right", TRACKS["OUT"])
        d.via(x, TRACKS["OUT"])
        taps["OUT"].append(x)
    taps["GBP"].append(gate_lane(d, frac_p, "left", TRACKS["GBP"]))
    taps["GBN"].append(gate_lane(d, frac_n, "left", TRACKS["GBN"]))

    # transmission gate: COL on the sources, RM on the drains
    for x in straps(gate_p, 4):
        strap(d, gate_p, range(0, len(gate_p.strips), 2), x, STRAP, sum(COL) / 2)
    x = comb(d, gate_p, range(1, len(gate_p.strips), 2), "right", sum(RM) / 2)
    d.via(x, sum(RM) / 2)
    taps["MODEB"].append(gate_lane(d, gate_p, "left", TRACKS["MODEB"]))
    rm_left = min(straps(gate_n, 4)) - STRAP / 2
    for x in straps(gate_n, 4):
        strap(d, gate_n, range(1, len(gate_n.strips), 2), x, STRAP, sum(RM) / 2)
    x = comb(d, gate_n, range(0, len(gate_n.strips), 2), "right", sum(COL) / 2)
    lane_cuts(d, x, COL[0] + 0.1, COL[1] - 0.1)
    taps["MODE"].append(gate_lane(d, gate_n, "left", TRACKS["MODE"]))

    # Rc joints: piece k runs up when k is even, so it ends on its top pad
    def start(k):
        return pieces[k].strips[1 if k % 2 else 0].center()

    def end(k):
        return pieces[k].strips[0 if k % 2 else 1].center()

    for k in range(len(pieces) - 1):
        a, b = end(k), start(k + 1)
        d.wire("Metal1", [(a.x, a.y), (b.x, a.y), (b.x, b.y)])

    # Rc ends: OUT at the first piece, RM between the segments, COL at the last piece
    a = start(0)
    x = a.x - RES_PITCH / 2
    d.wire("Metal1", [(a.x, a.y), (x, a.y), (x, TRACKS["OUT"])])
    d.via(x, TRACKS["OUT"])
    taps["OUT"].append(x)
    split = [row[0] for row in chain].index(resistors[1][0])
    a = end(split - 1)
    x = a.x + RES_PITCH / 2
    d.wire("Metal1", [(x, a.y), (x, sum(RM) / 2)])
    d.via(x, sum(RM) / 2)
    d.rect("Metal2", box(rm_left, RM[0], x + 0.145, RM[1]))
    a = end(len(pieces) - 1)
    x = a.x + RES_PITCH / 2
    d.wire("Metal1", [(a.x, a.y), (x, a.y), (x, sum(COL) / 2)])
    lane_cuts(d, x, COL[0] + 0.1, COL[1] - 0.1)

    # tracks from their first tap to their last, with a short stub for a lone tap
    for net, y in TRACKS.items():
        xs = taps[net] + [min(taps[net]) + SHORTEST]
        d.wire("Metal2", [(min(xs), y), (max(xs), y)])
    d.rect("Metal2", box(0.3, COL[0], width - 0.3, COL[1]))

    ports = {net: ("Metal2", d.at(min(taps[net]), y)) for net, y in TRACKS.items()}
    ports["COL"] = ("Metal2", d.at(0.5, sum(COL) / 2))
    ports["VSS"] = ("Metal1", d.at(0.5, vss))
    ports["VDD"] = ("Metal1", d.at(0.5, vdd))
    return ports
