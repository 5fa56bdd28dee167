# pb_comp: current comparators, boost gate drivers, slope leads and hold
from collections import defaultdict

from parts import GATE_TAB, Drawing, box, snap, um

RAIL = 1.5
# pb_input's height, so that the two blocks' rails line up
HEIGHT = 65.08
PITCH = 0.6
TAB_GAP = 1.2
LANE_GAP = 1.4
FINGER_GAP = 0.3
MARGIN = 1.0

TOP_VIA = (125, 0)
TOP_METAL = (126, 0)
TOP_TAB = 1.64
ISLAND = 1.0

# Vertical Metal1 lanes at the block's sides, outermost first. The left ones join
# the tracks under the inner substrate ties to the middle, the right ones join
# the middle to the tracks over the hold-off pull-up.
LEFT_LANES = ["HOLD", "NB", "CP", "SP", "HP", "VSS"]
RIGHT_LANES = ["VDD", "HOLDB", "HN", "SN", "CN", "PB"]

# Metal2 tracks, bottom to top: over the sinks, in the middle and over the hold-off
# pull-up. A stub from below must not reach a higher middle track than a stub from
# above at the same x, which the check at the end enforces. COL and GAP lie between
# static nets, because neighbouring tracks couple 10 to 20 fF over the block. HOLDB
# and PB part CN from SN, which coupled 22 fF side by side.
LOWER = ["CP", "SP", "HOLD", "HP", "NB"]
MIDDLE = ["HN", "GAN", "VSS", "COL", "NB", "VDD", "GAP", "PB", "SP", "CP",
          "GBP", "GBN", "HOLD", "HP", "CN", "HOLDB", "SN"]
UPPER = ["VSS", "HOLD", "CN", "PB", "SN", "HN", "HOLDB"]
PORTS = ["NB", "PB", "GAP", "GAN", "GBP", "GBN", "COL", "HOLD", "HOLDB"]


REPLICA_SHIFT = 2.5


def draw_comp(cell, origin=(0.0, 0.0)):
    # threshold, lead and hold sinks on NB: name, drain net on the lower tracks, rotation, gate side
    sinks = [
        ("DS1", "VSS", 90, "left"),
        ("XMTP1", "CP", 90, "left"),
        ("XMOP1", "SP", 90, "left"),
        ("XMHS1", "HOLD", 90, "left"),
        ("XMOP2", "SP", 90, "left"),
        ("XMHS2", "HOLD", 90, "left"),
        ("XMUN", "HP", 90, "left"),
        ("XMTP2", "CP", 270, "left"),
        ("XMTP3", "TPS", 90, "left"),
        ("XMHS3", "HOLD", 90, "left"),
        ("XMOP3", "SP", 90, "left"),
        ("DS2", "VSS", 90, "right"),
    ]
    sink = ("nmosHV", 2, 8)

    # PB sources: name, drain net on the upper tracks, gate side
    sources = [
        ("DP1", "VDD", "left"),
        ("XMTN1", "CN", "left"),
        ("XMON1", "SN", "left"),
        ("XMTN2", "CN", "left"),
        ("XMTN3", "CN", "left"),
        ("XMUP", "HN", "left"),
        ("XMON2", "SN", "left"),
        ("XMON3", "SN", "left"),
        ("XMTN4", "CN", "left"),
        ("DP2", "VDD", "right"),
    ]
    source = ("pmosHV", 2, 4)

    # single devices on a rail: name, PCell, w, l, drain net, gate net
    nmos_singles = [
        ("XMHN", "nmosHV", 8, 0.45, "GBN", "GBN"),
        ("XMQP", "nmosHV", 8, 0.45, "HN", "CP"),
        ("XMIP", "nmosHV", 2, 0.45, "CP", "HP"),
        ("XMHI1", "nmosHV", 0.5, 0.45, "HOLDB", "HOLD"),
        ("XMXP", "nmosHV", 1, 0.45, "CP", "HOLD"),
        ("XMXB", "nmosHV", 0.5, 0.45, "GAN", "HOLD"),
        ("XMRN", "nmosHV", 2, 1.2, "CN", "GAN"),
    ]
    pmos_upper = [
        ("XMIN", "pmosHV", 4, 0.4, "CN", "HN"),
        ("XMXN", "pmosHV", 2, 0.4, "CN", "HOLDB"),
    ]
    pmos_singles = [
        ("XMHP", "pmosHV", 8, 0.4, "GBP", "GBP"),
        ("XMQN", "pmosHV", 10, 0.4, "HP", "CN"),
        ("XMRP", "pmosHV", 1, 0.6, "CP", "GAP"),
        ("XMHI2", "pmosHV", 1, 0.4, "HOLDB", "HOLD"),
        ("XMXA", "pmosHV", 0.5, 0.4, "GAP", "HOLDB"),
    ]

    # mirror finger rows: PCell, unit w, l, pattern, drain of A and B, gate net
    lead_p = ("nmosHV", 1, 0.45, "D" + "B" * 6 + "A" + "B" * 6 + "D", {"A": "SP", "B": "CP"}, "SP")
    driver_p = ("nmosHV", 4, 0.45, "DBBABBD", {"A": "CP", "B": "GBP"}, "CP")
    lead_n = ("pmosHV", 3, 0.4, "D" + "B" * 6 + "A" + "B" * 6 + "D", {"A": "SN", "B": "CN"}, "SN")
    driver_n = ("pmosHV", 10, 0.4, "DBBABBD", {"A": "CN", "B": "GBN"}, "CN")

    # capacitors: name, size, top plate net, bottom plate net
    lead_caps = [("XCDP", 25.8, "COL", "SP"), ("XCDN", 25.8, "SN", "COL")]
    hold_caps = [("XCHN", 12, "HN", "VSS"), ("XCHP", 12, "HP", "VSS")]

    d = Drawing(cell, origin)
    layout = cell.layout()
    m = {}
    gate = {}
    taps = defaultdict(list)
    verticals = []

    def shape(layer, b):
        b = b.moved(d.origin)
        layout_box = box(snap(b.left), snap(b.bottom), snap(b.right), snap(b.top))
        cell.shapes(layout.layer(*layer)).insert(layout_box)

    def vline(x, y0, y1, net):
        d.wire("Metal1", [(x, y0), (x, y1)])
        verticals.append((snap(x), min(y0, y1), max(y0, y1), net))

    def tap(net, band, x):
        y = band[net]
        d.via(x, y)
        taps[(net, y)].append(x)

    def stub(device, side, net, band):
        strip = device.strip(side).center()
        vline(strip.x, strip.y, band[net], net)
        tap(net, band, strip.x)

    def gate_to(name, net, band):
        pad = gate[name]
        vline(pad.x, pad.y, band[net], net)
        tap(net, band, pad.x)

    def out_lane(device, side, lane_side, net, band):
        strip = device.strip(side).center()
        x = d.lane_x(device, lane_side)
        d.wire("Metal1", [(strip.x, strip.y), (x, strip.y)])
        vline(x, strip.y, band[net], net)
        tap(net, band, x)

    def to_rail(device, side, y, net):
        strip = device.strip(side).center()
        vline(strip.x, strip.y, y, net)

    def upright(table, x, y, rot):
        for name, kind, w, l, *_ in table:
            m[name] = d.mos(name, kind, x, y, w, l, rot=rot)
            gate[name] = d.gate_contact(m[name], "left")[0]
            x = m[name].activ.right + TAB_GAP
        return x

    def gate_line(first, last):
        d.wire("Metal1", [(gate[first].x, gate[first].y), (gate[last].x, gate[last].y)])

    # Finger rows keep the PCell's own orientation, so each finger has its source
    # strip on the left and its drain strip on the right. The gates of the active
    # fingers join in a poly line on the side facing the middle tracks, which the
    # drain stubs cross in Metal1; the line ends in one contact past the row.
    def fingers(prefix, row, x, y, rail_y, rail_net, middle_side):
        kind, w, l, pattern, drains, gate_net = row
        placed = []
        for i, letter in enumerate(pattern):
            device = d.mos(f"{prefix}{i}", kind, x, y, w, l, rot=0)
            placed.append((letter, device))
            x = device.activ.right + FINGER_GAP
        up = middle_side == "top"
        a = placed[0][1].activ
        edge = a.top if up else a.bottom
        sign = 1 if up else -1
        line = sorted([edge + sign * 0.45, edge + sign * 0.75])
        actives = [device for letter, device in placed if letter != "D"]
        for letter, device in placed:
            first, last = device.strips[0], device.strips[-1]
            if letter == "D":
                d.gate_contact(device, "bottom" if up else "top")
                inner = device.activ.bottom + 0.2 if up else device.activ.top - 0.2
                d.rect("Metal1", box(first.left, rail_y, last.right, inner))
                continue
            to_rail(device, "left", rail_y, rail_net)
            strip = last.center()
            vline(strip.x, strip.y, middle[drains[letter]], drains[letter])
            tap(drains[letter], middle, strip.x)
            g = device.gates[0]
            d.rect("GatPoly", box(g.left, edge - sign * 0.1, g.right, line[1 if up else 0] - sign * 0.1))
        contact_x = placed[-1][1].activ.right + 0.5
        d.rect("GatPoly", box(actives[0].gates[0].left, line[0], contact_x + 0.15, line[1]))
        mid = (line[0] + line[1]) / 2
        d.rect("Cont", box(contact_x - 0.08, mid - 0.08, contact_x + 0.08, mid + 0.08))
        d.rect("Metal1", box(contact_x - 0.13, mid - 0.13, contact_x + 0.13, mid + 0.13))
        vline(contact_x, mid, middle[gate_net], gate_net)
        tap(gate_net, middle, contact_x)
        return placed, contact_x + 0.13

    # lanes and the left edge of the rows
    lane = {net: PITCH * (i + 1) for i, net in enumerate(LEFT_LANES)}
    x0 = lane["VSS"] + MARGIN

    # NMOS rows: sinks and single devices on VSS
    sink_y = RAIL + 0.5
    x = x0
    for name, net, rot, side in sinks:
        kind, w, l = sink
        m[name] = d.mos(name, kind, x, sink_y, w, l, rot=rot)
        gate[name] = d.gate_contact(m[name], side)[0]
        x = m[name].activ.right + TAB_GAP
    sinks_right = x - TAB_GAP
    x = upright(nmos_singles[:-1], sinks_right + LANE_GAP, sink_y, 90)
    # The replica stands apart, so its lanes pass between those of the PMOS rows above, also
    # with the wider pull-up replica of the comparator_threshold fault. The shift was found by trial.
    upright(nmos_singles[-1:], x + REPLICA_SHIFT, sink_y, 90)
    sink_top = max(m[row[0]].activ.top for row in sinks)
    lower = {net: sink_top + 0.7 + PITCH * i for i, net in enumerate(LOWER)}

    # inner substrate ties, then the mirror rows under the middle tracks
    ptap_y = max(lower.values()) + 0.7
    lead_y = ptap_y + 1.0 + 0.27 + 0.52
    middle_y = lead_y + driver_p[1] + 0.75 + 0.7
    middle = {net: middle_y + PITCH * i for i, net in enumerate(MIDDLE)}
    middle_top = max(middle.values())
    ptap_mid = ptap_y + 0.5
    lead_p_row, end = fingers("XMSP", lead_p, x0, lead_y, ptap_mid, "VSS", "top")
    driver_p_row, end = fingers("XMDP", driver_p, end + 1.0, lead_y, ptap_mid, "VSS", "top")
    ptap_end = end + 0.5
    if ptap_end + 1.0 > sinks_right + LANE_GAP:
        raise RuntimeError("pb_comp: the NMOS mirror rows run into the single devices")

    # PMOS mirror rows over the middle tracks
    mirror_n_y = middle_top + 1.0
    ntap_y = mirror_n_y + max(lead_n[1], driver_n[1]) + 0.62 + 0.27
    ntap_mid = ntap_y + 0.5
    lead_n_row, end = fingers("XMSN", lead_n, x0, mirror_n_y, ntap_mid, "VDD", "bottom")
    driver_n_row, end = fingers("XMDN", driver_n, end + 1.0, mirror_n_y, ntap_mid, "VDD", "bottom")
    ntap_end = end + 0.5

    # hold-off pull-up: two long devices along the block, gates joined in poly
    hold_y = ntap_y + 1.0 + 0.27 + 0.62
    m["XMHK2"] = d.mos("XMHK2", "pmosHV", x0, hold_y, 0.15, 40, rot=0)
    m["XMHK1"] = d.pcell("XMHK1", "pmosHV", x0, hold_y + 1.5, 180, w=um(0.15), l=um(40), ng="1")
    hold_top = m["XMHK1"].activ.top
    upper_y = hold_top + GATE_TAB + 0.13 + 0.6
    upper = {net: upper_y + PITCH * i for i, net in enumerate(UPPER)}

    # PMOS rows: PB sources and single devices from VDD
    source_y = max(upper.values()) + 0.7
    x = x0
    for name, net, side in sources:
        kind, w, l = source
        m[name] = d.mos(name, kind, x, source_y, w, l, rot=270)
        gate[name] = d.gate_contact(m[name], side)[0]
        x = m[name].activ.right + TAB_GAP
    x = upright(pmos_upper, x - TAB_GAP + LANE_GAP, source_y, 270)
    if x < m["XMHK2"].activ.right + 0.8:
        x = m["XMHK2"].activ.right + 0.8
    # The wider hold discharge XMQP moved the NMOS singles' lanes under those of the PMOS
    # singles, so the PMOS singles stand 3.6 um further right. The shift was found by trial.
    right_x = upright(pmos_singles, x + 3.6, source_y, 270) - TAB_GAP
    source_top = max(dev.activ.top for dev in m.values() if dev.activ.bottom >= source_y - 0.01)
    vdd_y = HEIGHT - RAIL
    if source_top + 0.62 + 0.27 > vdd_y + 0.25:
        raise RuntimeError("pb_comp: the PMOS rows run into the VDD rail")

    # The clamp followers sit over the wide XMHN, clear of its two lanes.
    hn = m["XMHN"].activ
    m["XMKP"] = d.mos("XMKP", "nmosHV", hn.left + 0.8, sink_y + 4.0, 1, 0.45, rot=270)
    gate["XMKP"] = d.gate_contact(m["XMKP"], "left")[0]
    m["XMKN"] = d.mos("XMKN", "pmosHV", hn.left + 5.2, sink_y + 5.0, 1, 0.4, rot=90)
    gate["XMKN"] = d.gate_contact(m["XMKN"], "left")[0]

    width = snap(right_x + MARGIN + PITCH * len(RIGHT_LANES))
    for i, net in enumerate(RIGHT_LANES):
        lane[net] = width - PITCH * (i + 1)
    vss = RAIL / 2
    vdd = vdd_y + RAIL / 2

    # rails, ties, wells and thick oxide
    d.rect("Metal1", box(0, 0, width, RAIL))
    d.rect("Metal1", box(0, vdd_y, width, HEIGHT))
    d.ties("ptap1", 0.5, 0.25, width - 1.0)
    d.ties("ptap1", lane["VSS"] - 0.2, ptap_y, ptap_end - lane["VSS"] + 0.2)
    d.ties("ntap1", x0 - 0.2, ntap_y, ntap_end - x0 + 0.2)
    well = box(0.3, mirror_n_y - 0.62, width - 0.3, vdd_y + 1.49)
    d.rect("NWell", well)
    d.ties("ntap1", well.left + 0.24, vdd_y + 0.25, well.width() - 0.48)
    d.rect("ThickGateOx", box(0, sink_y - 0.4, width, ptap_y - 0.27))
    d.rect("ThickGateOx", box(0, ptap_y + 1.27, width, ntap_y - 0.27))
    d.rect("ThickGateOx", box(0, ntap_y + 1.27, width, source_top + 0.62))

    # XMKN sits in its own well on GAN, tied by a short ntap under it.
    kn = m["XMKN"].activ
    kn_tap = d.ties("ntap1", kn.left - 0.3, kn.bottom - 1.9, kn.width() + 0.6)
    d.rect("NWell", box(kn.left - 0.92, kn_tap.activ.bottom - 0.62, kn.right + 0.92, kn.top + 0.62))

    # sinks
    for name, net, rot, side in sinks:
        if name != "XMTP2":
            to_rail(m[name], "bottom", vss, "VSS")
    d.to_lane(m["DS1"], "top", "left", vss)
    d.to_lane(m["DS2"], "top", "right", vss)
    gate_line("XMTP1", "XMOP3")
    gate_to("XMTP1", "NB", lower)
    for name, net, rot, side in sinks:
        if net in lower and name != "XMTP2":
            stub(m[name], "top", net, lower)
    d.jumper(m["XMTP2"], m["XMTP3"], "top")
    # XMTP2 hangs from XMTP3, so its drain faces the rail and rises on Metal2 to the lowest track.
    drain = m["XMTP2"].strip("bottom").center()
    d.via(drain.x, drain.y)
    d.wire("Metal2", [(drain.x, drain.y), (drain.x, lower["CP"])])
    taps[("CP", lower["CP"])].append(drain.x)

    # single NMOS devices
    for name, kind, w, l, drain_net, gate_net in nmos_singles:
        to_rail(m[name], "bottom", vss, "VSS")
        stub(m[name], "top", drain_net, middle)
        gate_to(name, gate_net, middle)

    # clamp followers
    stub(m["XMKP"], "top", "GAP", middle)
    out_lane(m["XMKP"], "bottom", "right", "VDD", middle)
    gate_to("XMKP", "PB", middle)
    strip = m["XMKN"].strip("bottom").center()
    d.wire("Metal1", [(strip.x, strip.y), (strip.x, kn_tap.activ.center().y)])
    out_lane(m["XMKN"], "bottom", "right", "GAN", middle)
    stub(m["XMKN"], "top", "VSS", middle)
    gate_to("XMKN", "NB", middle)

    # hold-off pull-up
    hk2, hk1 = m["XMHK2"], m["XMHK1"]
    to_rail(hk2, "left", ntap_mid, "VDD")
    a, b = hk2.strip("right").center(), hk1.strip("right").center()
    d.wire("Metal1", [(a.x, a.y), (a.x, b.y), (b.x, b.y)])
    stub(hk1, "left", "HOLD", upper)
    g2, g1 = hk2.gates[0], hk1.gates[0]
    bridge = (g2.left + g2.right) / 2
    d.rect("GatPoly", box(bridge - 0.5, g2.top - 0.05, bridge + 0.5, g1.bottom + 0.05))
    pad = d.gate_contact(hk1, "top")[0]
    vline(pad.x, pad.y, upper["VSS"], "VSS")
    tap("VSS", upper, pad.x)

    # PB sources
    for name, net, side in sources:
        to_rail(m[name], "top", vdd, "VDD")
    d.to_lane(m["DP1"], "bottom", "left", vdd)
    d.to_lane(m["DP2"], "bottom", "right", vdd)
    gate_line("XMTN1", "XMTN4")
    gate_to("XMTN1", "PB", upper)
    for name, net, side in sources:
        if net in upper:
            stub(m[name], "bottom", net, upper)
    for name, kind, w, l, drain_net, gate_net in pmos_upper:
        to_rail(m[name], "top", vdd, "VDD")
        stub(m[name], "bottom", drain_net, upper)
        gate_to(name, gate_net, upper)

    # single PMOS devices
    for name, kind, w, l, drain_net, gate_net in pmos_singles:
        to_rail(m[name], "top", vdd, "VDD")
        stub(m[name], "bottom", drain_net, middle)
        gate_to(name, gate_net, middle)

    # The inner well ties reach VDD over a Metal2 strap to the VDD lane, since the
    # well alone would leave the mirror sources open.
    strap_x = ntap_end - 0.5
    d.via(strap_x, ntap_mid)
    d.via(lane["VDD"], ntap_mid)
    d.wire("Metal2", [(strap_x, ntap_mid), (lane["VDD"], ntap_mid)])

    # capacitors on Metal5 and TopMetal1, over the devices
    def cap(name, size, x, y):
        d.pcell(name, "cmim", x - 0.6, y - 0.6, 0, w=um(size), l=um(size))
        mim = box(x, y, x + size, y + size)
        # The PCell insets TopMetal1 on large plates, and a tab that crossed the MIM
        # edge from there would break MIM.e, so the top plate is drawn over it whole.
        shape(TOP_METAL, mim.enlarged(0.04, 0.04))
        return mim

    def stack(net, x, y):
        d.via(x, y, "Metal2", "Metal5")
        taps[(net, y)].append(x)

    def top_tab(mim, net, side):
        y = middle[net]
        if side in ("left", "right"):
            sign = -1 if side == "left" else 1
            edge = mim.left if side == "left" else mim.right
            x = edge + sign * (0.6 + 0.21 + ISLAND / 2 + 0.05)
            shape(TOP_METAL, box(edge, y - TOP_TAB / 2, x + sign * 0.63, y + TOP_TAB / 2))
        else:
            sign = 1 if side == "top" else -1
            edge = mim.top if side == "top" else mim.bottom
            x = mim.left + 2.0
            shape(TOP_METAL, box(x - TOP_TAB / 2, edge, x + TOP_TAB / 2, y + sign * 0.63))
        d.rect("Metal5", box(x - ISLAND / 2, y - ISLAND / 2, x + ISLAND / 2, y + ISLAND / 2))
        shape(TOP_VIA, box(x - 0.21, y - 0.21, x + 0.21, y + 0.21))
        stack(net, x, y)

    # lead capacitors across the middle tracks, bottom plates tapped in their left rings
    (first, size, first_top, first_bottom), (second, _, second_top, second_bottom) = lead_caps
    cap_bottom = (middle[MIDDLE[0]] + middle_top) / 2 - size / 2
    left_cap = cap(first, size, x0 - 2.2, cap_bottom)
    right_cap = cap(second, size, left_cap.right + 1.8, cap_bottom)
    top_tab(left_cap, first_top, "left")
    stack(first_bottom, left_cap.left - 0.3, middle[first_bottom])
    top_tab(right_cap, second_top, "right")
    stack(second_bottom, right_cap.left - 0.3, middle[second_bottom])

    # hold capacitors under and over the middle tracks, bottom plates joined by a Metal5 strap
    (low, size, low_top, ground), (high, _, high_top, _) = hold_caps
    hold_x = right_cap.right + 3.7
    low_cap = cap(low, size, hold_x, middle[low_top] - 1.31 - size)
    high_cap = cap(high, size, hold_x, middle[high_top] + 1.31)
    if low_cap.right + 0.6 > width or low_cap.bottom - 0.6 < 0 or high_cap.top + 0.6 > HEIGHT:
        raise RuntimeError("pb_comp: the capacitors run past the block")
    top_tab(low_cap, low_top, "top")
    top_tab(high_cap, high_top, "bottom")
    strap = hold_x + 5.0
    d.rect("Metal5", box(strap - 0.3, low_cap.top, strap + 0.3, high_cap.bottom))
    stack(ground, strap, middle[ground])

    # tracks from their first tap to their last, and out to their lanes
    # A port with one tap gets a short stub of track, for its label and the top level.
    spans = d.join_taps(taps, lane, [(net, middle[net]) for net in PORTS], width)
    spans["VSS"] += [vss, ptap_mid]
    spans["VDD"] += [vdd, ntap_mid]
    for net, ys in spans.items():
        vline(lane[net], min(ys), max(ys), net)
    d.wire("Metal1", [(lane["VSS"], ptap_mid), (lane["VSS"] + 0.5, ptap_mid)])

    # Metal1 verticals of two nets must not meet
    meetings = []
    for i, (xa, a0, a1, na) in enumerate(verticals):
        for xb, b0, b1, nb in verticals[i + 1:]:
            if na != nb and abs(xa - xb) < 0.44 and a0 < b1 + 0.44 and b0 < a1 + 0.44:
                meetings.append(f"{na} at x {xa:.2f} y {a0:.2f}..{a1:.2f} meets {nb} at x {xb:.2f} y {b0:.2f}..{b1:.2f}")
    if meetings:
        raise RuntimeError("pb_comp: Metal1 lanes meet: " + "; ".join(meetings))

    ports = {net: ("Metal2", d.at(min(taps[(net, middle[net])] + [lane.get(net, width)]), middle[net]))
             for net in PORTS}
    ports["VSS"] = ("Metal1", d.at(0.5, vss))
    ports["VDD"] = ("Metal1", d.at(0.5, vdd))
    return ports
