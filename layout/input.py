# pb_input: input pairs, folded stacked mirror and class-AB control
from collections import defaultdict

from parts import GATE_TAB, Drawing, box, um

RAIL = 1.5
PITCH = 0.6
FINGER_GAP = 0.3
GROUP_GAP = 1.0
TAB_GAP = 1.2
LANE_GAP = 1.4
GATE_LINE = 0.42

# mirror degeneration: rhigh pieces, the gap at the middle for the VSS lane, switch width
RES_PITCH = 1.5
CENTRE_GAP = 2.1
SWITCH_W = 2.0
DEGENERATION_WIDTH = 2 * 0.6 + 6 * RES_PITCH + CENTRE_GAP + 0.9

# Vertical Metal1 lanes beside the devices join the tracks of one net across the
# rows, from the outer edge inwards. Nets that share a lane never overlap in y.
# Bias and supply nets run between X1 and X2, Z1 and Z2, and GAP and GAN. Each of
# these pairs then couples by 3.1 fF at most in extraction, against 9 to 15 fF side by side.
# An empty lane or track ("" or []) keeps W1, the bottom mirror's gate, and Y1, which
# follows it through the floating source, off the quiet nets beside them. Their wiring
# capacitance sets the phase-margin dip where the NMOS pair turns on.
LEFT_LANES = [["INN"], ["INP"], ["NB", "PB"], ["X1"], ["TN", "TP"], ["X2"], ["VSS", "VDD"]]
RIGHT_LANES = [["Z1"], ["ABN"], ["Z2"], ["ABP"], [], ["W1"], [], ["NC", "PC"]]

# Metal2 tracks between the control rows, bottom to top
MIDDLE = ["INP", "INN", "NB", "Z1", "NC", "Z2", "GAN", "ABN", "",
          "W1", "Y1", "", "PC", "GAP", "X2", "ABP", "X1", "PB"]
PORTS = ["INP", "INN", "NB", "PB", "NC", "PC", "GAP", "GAN"]

# The hold-off nets share the two lowest middle tracks with the INP and INN port stubs,
# from HOLD_START on. Tracks of their own would make the block taller than pb_comp.
HOLD_TRACKS = {"HOLD": "INP", "HOLDB": "INN"}
HOLD_START = 2.7


def draw_input(cell, origin=(0.0, 0.0)):
    # finger rows: PCell, w, l, pattern of the two sides A and B and dummies D
    nmos_pair = ("nmosHV", 10, 1, "DABBAABBAD")
    nmos_switch = ("nmosHV", 10, 4, "DABBAD")
    pmos_pair = ("pmosHV", 8, 1, "DABBAABBAD")
    pmos_switch = ("pmosHV", 8, 4, "DABBAD")

    # upright rows: name, PCell, w, l, rotation (90 source down, 270 source up), gate side
    tails = [
        ("DT1", "nmosHV", 2, 8, 90, "left"),
        ("XMTN1", "nmosHV", 2, 8, 90, "left"),
        ("XMS8", "nmosHV", 2, 8, 90, "left"),
        ("XMS4", "nmosHV", 2, 8, 270, "left"),
        ("XMTN2", "nmosHV", 2, 8, 90, "left"),
        ("DT2", "nmosHV", 2, 8, 90, "right"),
    ]
    mirror = [
        ("DM1", "nmosHV", 0.5, 4, 90, "left"),
        ("XMM1a", "nmosHV", 0.5, 4, 90, "left"),
        ("XMM2a", "nmosHV", 0.5, 4, 90, "left"),
        ("XMM2b", "nmosHV", 0.5, 4, 90, "left"),
        ("XMM1b", "nmosHV", 0.5, 4, 90, "left"),
        ("DM2", "nmosHV", 0.5, 4, 90, "right"),
    ]
    nmos_bias = [
        ("XMS3", "nmosHV", 3.4, 1.2, 90, "right"),
        ("XMS2", "nmosHV", 2, 2, 270, "right"),
    ]
    nmos_control = [
        ("XMF2", "nmosHV", 2, 1, 270, "left"),
        ("XMF3", "nmosHV", 2, 1, 90, "right"),
        ("XMC3", "nmosHV", 2, 1, 270, "right"),
        ("XMC4", "nmosHV", 2, 1, 270, "right"),
        ("XMA2", "nmosHV", 2, 1, 270, "left"),
        ("XMA3", "nmosHV", 2, 1, 90, "right"),
        ("XMA4", "nmosHV", 0.5, 0.45, 90, "right"),
    ]
    pmos_control = [
        ("XMA1", "pmosHV", 2, 1, 90, "left"),
        ("XMC2", "pmosHV", 4, 1, 90, "left"),
        ("XMF1", "pmosHV", 2, 1, 90, "left"),
        ("XMC1", "pmosHV", 4, 1, 90, "left"),
        ("XMA5", "pmosHV", 0.5, 0.4, 270, "right"),
    ]
    sources = [
        ("DP1", "pmosHV", 2, 4, 270, "left"),
        ("XMT1", "pmosHV", 2, 4, 270, "left"),
        ("XMT3", "pmosHV", 2, 4, 270, "left"),
        ("XMTP1", "pmosHV", 2, 4, 270, "left"),
        ("XMS7", "pmosHV", 2, 4, 270, "left"),
        ("XMS1", "pmosHV", 2, 4, 90, "left"),
        ("XMTP2", "pmosHV", 2, 4, 270, "left"),
        ("XMT4", "pmosHV", 2, 4, 270, "left"),
        ("XMT2", "pmosHV", 2, 4, 270, "left"),
        ("DP2", "pmosHV", 2, 4, 270, "right"),
    ]
    pmos_bias = [
        ("XMS5", "pmosHV", 2, 2, 90, "left"),
        ("XMS6", "pmosHV", 8.5, 1.2, 270, "left"),
    ]

    d = Drawing(cell, origin)
    m = {}
    gate = {}
    taps = defaultdict(list)
    lane = {net: PITCH * (i + 1) for i, nets in enumerate(LEFT_LANES) for net in nets}

    def upright(table, x, y, gap, align="left"):
        if align == "right":
            x -= sum(row[2] for row in table) + gap * (len(table) - 1)
        for name, kind, w, l, rot, side in table:
            m[name] = d.mos(name, kind, x, y, w, l, rot=rot)
            gate[name] = d.gate_contact(m[name], side)[0]
            x = m[name].activ.right + gap
        return max(m[row[0]].activ.top for row in table)

    # Fingers keep the PCell's own orientation (width along y), so their strips
    # run upright under the Metal2 tracks that cross the row.
    def fingers(prefix, row, x, y):
        kind, w, l, pattern = row
        placed = []
        for i, side in enumerate(pattern):
            device = d.mos(f"{prefix}{i}", kind, x, y, w, l, rot=0)
            placed.append((side, device))
            x = device.activ.right + FINGER_GAP
        return placed

    def tap(net, x, y):
        d.via(x, y)
        taps[(net, y)].append(x)

    def stub(name, side, net, y):
        tap(net, d.stub(m[name], side, y), y)

    def out_lane(name, side, lane_side, net, y):
        tap(net, d.to_lane(m[name], side, lane_side, y), y)

    def gate_to(name, net, y):
        tap(net, d.lane(gate[name].x, gate[name].y, y), y)

    def apart(last, first):
        if m[last].activ.right + 2 * GATE_TAB + 1.0 > m[first].activ.left:
            raise RuntimeError(f"pb_input: {last} runs into {first}")

    def gate_line(first, last):
        d.wire("Metal1", [(gate[first].x, gate[first].y), (gate[last].x, gate[last].y)])

    def wire_fingers(group, source, drains, rail, gates, tracks):
        """Sources, drains and dummies onto the tracks over the row, gates onto lines above or below."""
        lines = defaultdict(list)
        for i, (side, device) in enumerate(group):
            strips = device.strips
            if side == "D":
                for strip in strips:
                    tap(rail, strip.center().x, tracks[rail])
                pad = d.gate_contact(device, "top")[0]
                outer = strips[0] if i == 0 else strips[-1]
                corner = outer.center().x
                d.wire("Metal1", [(pad.x, pad.y), (corner, pad.y), (corner, device.activ.top - 0.13)])
                continue
            tap(source, strips[0].center().x, tracks[source])
            tap(drains[side], strips[-1].center().x, tracks[drains[side]])
            net, edge = gates[side]
            lines[net].append(d.gate_contact(device, edge)[0])
        for net, pads in lines.items():
            d.wire("Metal1", [(pads[0].x, pads[0].y), (pads[-1].x, pads[-1].y)])
            pad = pads[0] if lane[net] < pads[0].x else pads[-1]
            tap(net, pad.x, pad.y)

    # NMOS rows: tails and mirror on VSS, then the pair with its tail switches
    x0 = lane["VSS"] + 1.2
    tail_y = RAIL + 0.5
    tail_top = upright(tails, x0, tail_y, TAB_GAP)
    tail_top = max(tail_top, upright(nmos_bias, m["DT2"].activ.right + 2.0, tail_y, TAB_GAP))
    tail_tracks = {net: tail_top + 0.7 + PITCH * i
                   for i, net in enumerate(["W1", "TN", "Z1", "NB", "ABN", "Z2"])}
    npair_y = max(tail_tracks.values()) + 0.7 + GATE_LINE
    npair = fingers("MN", nmos_pair, x0, npair_y)
    nswitch = fingers("MWN", nmos_switch, npair[-1][1].activ.right + GROUP_GAP, npair_y)
    npair_top = max(device.activ.top for _, device in npair + nswitch)
    over_npair = {"TN": npair_y + 0.6, "X1": npair_top - 3.0, "VSS": npair_top - 1.8, "X2": npair_top - 0.6}

    # the finger rows set the lanes, and the mirror's degeneration lies beyond them
    # Placed inside the lanes, it lengthened the W1, Z1 and Z2 tracks by 14 um and cost
    # 5 degrees of economy phase margin at ss_cold on the extracted buffer.
    x1 = nswitch[-1][1].activ.right + 0.3
    lanes_edge = x1 + 1.2 + PITCH * len(RIGHT_LANES)
    degeneration_x = lanes_edge + 1.2
    width = degeneration_x + DEGENERATION_WIDTH + 0.6
    for i, nets in enumerate(RIGHT_LANES):
        for net in nets:
            lane[net] = lanes_edge - PITCH * (i + 1)
    upright(mirror, x1 - 0.6, tail_y, TAB_GAP, align="right")
    apart("XMS2", "DM1")

    # control rows on either side of the middle tracks, the PMOS one just past the
    # NMOS one, so that GAP and GAN stay short
    ptap_y = npair_top + 0.9
    ncontrol_y = ptap_y + 1.7
    ncontrol_top = upright(nmos_control, x0, ncontrol_y, LANE_GAP)
    middle = {net: ncontrol_top + 0.7 + PITCH * i for i, net in enumerate(MIDDLE) if net}
    pcontrol_y = middle[MIDDLE[-1]] + 0.8
    pcontrol_x = m["XMA3"].activ.right + 2 * GATE_TAB + 1.0
    pcontrol_top = upright(pmos_control, pcontrol_x, pcontrol_y, LANE_GAP)

    # PMOS rows: the pair with its tail switches, then the sources on VDD
    ntap_y = pcontrol_top + 0.9
    ppair_y = ntap_y + 1.9
    ppair = fingers("MP", pmos_pair, x0, ppair_y)
    pswitch = fingers("MWP", pmos_switch, ppair[-1][1].activ.right + GROUP_GAP, ppair_y)
    if pswitch[-1][1].activ.right > x1 - 0.3:
        raise RuntimeError("pb_input: the PMOS finger row is wider than the NMOS one")
    ppair_top = max(device.activ.top for _, device in ppair + pswitch)
    over_ppair = {"TP": ppair_y + 0.6, "Z1": ppair_top - 3.0, "VDD": ppair_top - 1.8, "Z2": ppair_top - 0.6}
    source_tracks = {net: ppair_top + GATE_LINE + 0.7 + PITCH * i
                     for i, net in enumerate(["X1", "TP", "X2", "ABP", "PB"])}
    source_y = max(source_tracks.values()) + 0.7
    source_top = upright(sources, x0, source_y, TAB_GAP)
    source_top = max(source_top, upright(pmos_bias, m["DP2"].activ.right + 2.0, source_y, TAB_GAP))
    if m["XMS6"].activ.right > x1 - 0.3:
        raise RuntimeError("pb_input: XMS6 runs past the finger rows")
    vdd_y = source_top + 0.72
    height = vdd_y + RAIL
    vss = RAIL / 2
    vdd = vdd_y + RAIL / 2

    # rails, ties, wells and thick oxide
    # The inner tie rows keep every NMOS within 20 um of a substrate tie (LU.b).
    # Each ThickGateOx box stays 0.27 um off the ties (TGO.a).
    d.rect("Metal1", box(0, 0, width, RAIL))
    d.rect("Metal1", box(0, vdd_y, width, height))
    d.ties("ptap1", 0.5, 0.25, width - 1.0)
    d.ties("ptap1", lane["VSS"] - 0.2, ptap_y, x1 + 0.7 - lane["VSS"])
    well = box(lane["VDD"] - 0.5, pcontrol_y - 0.62, x1 + 0.8, vdd_y + 1.49)
    d.rect("NWell", well)
    d.ties("ntap1", lane["VDD"] - 0.2, ntap_y, x1 + 0.7 - lane["VDD"])
    d.ties("ntap1", well.left + 0.24, vdd_y + 0.25, well.width() - 0.48)
    d.rect("ThickGateOx", box(0, tail_y - 0.4, width, ptap_y - 0.27))
    d.rect("ThickGateOx", box(0, ptap_y + 1.27, width, ntap_y - 0.27))
    d.rect("ThickGateOx", box(0, ntap_y + 1.27, width, source_top + 0.62))
    ptap = ptap_y + 0.5
    ntap = ntap_y + 0.5

    # tails and class-AB sinks on NB
    for name in ["DT1", "XMTN1", "XMS8", "XMTN2", "DT2"]:
        d.stub(m[name], "bottom", vss)
    d.to_lane(m["DT1"], "top", "left", vss)
    d.to_lane(m["DT2"], "top", "right", vss)
    gate_line("XMTN1", "XMTN2")
    gate_to("XMTN1", "NB", tail_tracks["NB"])
    stub("XMTN1", "top", "TN", tail_tracks["TN"])
    stub("XMTN2", "top", "TN", tail_tracks["TN"])
    # XMS4 hangs upside down from XMS8, so its drain faces the rail and leaves on Metal2.
    d.jumper(m["XMS8"], m["XMS4"], "top")
    drain = m["XMS4"].strip("bottom").center()
    tap("ABP", drain.x, drain.y)

    # class-AB bias diodes on the NMOS side
    d.stub(m["XMS3"], "bottom", vss)
    diode = d.to_lane(m["XMS3"], "top", "right", gate["XMS3"].y)
    s3_top, s2_top = m["XMS3"].strip("top").center(), m["XMS2"].strip("top").center()
    d.wire("Metal1", [(diode, s3_top.y), (diode, s2_top.y), (s2_top.x, s2_top.y)])
    out_lane("XMS2", "bottom", "right", "ABN", tail_tracks["ABN"])

    # bottom mirror, its sources on S1 and S2
    for name in ["DM1", "DM2"]:
        d.stub(m[name], "bottom", vss)
    d.jumper(m["XMM2a"], m["XMM2b"], "bottom")
    d.to_lane(m["DM1"], "top", "left", vss)
    d.to_lane(m["DM2"], "top", "right", vss)
    gate_line("XMM1a", "XMM1b")
    gate_to("XMM1a", "W1", tail_tracks["W1"])
    for name in ["XMM1a", "XMM1b"]:
        stub(name, "top", "Z1", tail_tracks["Z1"])
    for name in ["XMM2a", "XMM2b"]:
        stub(name, "top", "Z2", tail_tracks["Z2"])
    mode_track = draw_degeneration(d, m, degeneration_x, tail_y, vss, tail_tracks["W1"] - 0.53)

    # NMOS pair and tail switches
    wire_fingers(npair, "TN", {"A": "X1", "B": "X2"}, "VSS",
                 {"A": ("INN", "top"), "B": ("INP", "bottom")}, over_npair)
    wire_fingers(nswitch, "TN", {"A": "X1", "B": "X2"}, "VSS",
                 {"A": ("NC", "top"), "B": ("NC", "top")}, over_npair)

    # floating source copy, cascodes and control, NMOS side
    stub("XMF2", "top", "W1", middle["W1"])
    gate_to("XMF2", "ABN", middle["ABN"])
    d.jumper(m["XMF2"], m["XMF3"], "bottom")
    stub("XMF3", "top", "Y1", middle["Y1"])
    gate_to("XMF3", "PC", middle["PC"])
    stub("XMC3", "top", "Z1", middle["Z1"])
    out_lane("XMC3", "bottom", "left", "W1", middle["W1"])
    gate_to("XMC3", "NC", middle["NC"])
    stub("XMC4", "top", "Z2", middle["Z2"])
    out_lane("XMC4", "bottom", "left", "GAN", middle["GAN"])
    gate_to("XMC4", "NC", middle["NC"])
    stub("XMA2", "top", "GAN", middle["GAN"])
    gate_to("XMA2", "ABN", middle["ABN"])
    d.jumper(m["XMA2"], m["XMA3"], "bottom")
    stub("XMA3", "top", "GAP", middle["GAP"])
    gate_to("XMA3", "PC", middle["PC"])

    # cascodes, floating source and control, PMOS side
    for name, source, drain, control in [("XMC1", "X1", "Y1", "PC"), ("XMC2", "X2", "GAP", "PC"),
                                         ("XMF1", "Y1", "W1", "ABP"), ("XMA1", "GAP", "GAN", "ABP")]:
        stub(name, "bottom", source, middle[source])
        out_lane(name, "top", "right", drain, middle[drain])
        gate_to(name, control, middle[control])

    # hold-off switches on ABN and ABP, sources on the tie rows
    hold = {net: middle[track] for net, track in HOLD_TRACKS.items()}
    d.stub(m["XMA4"], "bottom", ptap)
    stub("XMA4", "top", "ABN", middle["ABN"])
    gate_to("XMA4", "HOLD", hold["HOLD"])
    d.stub(m["XMA5"], "top", ntap)
    stub("XMA5", "bottom", "ABP", middle["ABP"])
    gate_to("XMA5", "HOLDB", hold["HOLDB"])
    for net, y in hold.items():
        taps[(net, y)].append(HOLD_START)

    # PMOS pair and tail switches
    wire_fingers(ppair, "TP", {"A": "Z1", "B": "Z2"}, "VDD",
                 {"A": ("INN", "top"), "B": ("INP", "bottom")}, over_ppair)
    wire_fingers(pswitch, "TP", {"A": "Z1", "B": "Z2"}, "VDD",
                 {"A": ("PC", "bottom"), "B": ("PC", "bottom")}, over_ppair)

    # top current sources, PMOS tails and class-AB sources on PB
    for name in ["DP1", "XMT1", "XMT3", "XMTP1", "XMS7", "XMTP2", "XMT4", "XMT2", "DP2"]:
        d.stub(m[name], "top", vdd)
    d.to_lane(m["DP1"], "bottom", "left", vdd)
    d.to_lane(m["DP2"], "bottom", "right", vdd)
    gate_line("XMT1", "XMT2")
    gate_to("XMT1", "PB", source_tracks["PB"])
    for name, net in [("XMT1", "X1"), ("XMT2", "X1"), ("XMT3", "X2"), ("XMT4", "X2"),
                      ("XMTP1", "TP"), ("XMTP2", "TP")]:
        stub(name, "bottom", net, source_tracks[net])
    # XMS1 stands on XMS7, so its drain faces the rail and leaves on Metal2.
    d.jumper(m["XMS7"], m["XMS1"], "bottom")
    drain = m["XMS1"].strip("top").center()
    tap("ABN", drain.x, drain.y)

    # class-AB bias diodes on the PMOS side
    out_lane("XMS5", "top", "left", "ABP", source_tracks["ABP"])
    d.jumper(m["XMS5"], m["XMS6"], "bottom")
    d.to_lane(m["XMS6"], "bottom", "left", gate["XMS6"].y)
    d.stub(m["XMS6"], "top", vdd)

    # tracks from their first tap to their last, and out to their lanes
    # A port with one tap gets a short stub of track, for its label and the top level.
    spans = d.join_taps(taps, lane, [(net, middle[net]) for net in PORTS], lanes_edge)
    spans["VSS"] += [vss, ptap]
    spans["VDD"] += [ntap, vdd]
    for net, ys in spans.items():
        d.wire("Metal1", [(lane[net], min(ys)), (lane[net], max(ys))])
    for nets in LEFT_LANES + RIGHT_LANES:
        ranges = sorted((min(spans[net]), max(spans[net])) for net in nets if net in spans)
        if any(a[1] + PITCH > b[0] for a, b in zip(ranges, ranges[1:])):
            raise RuntimeError(f"pb_input: lanes of {nets} overlap")

    ports = {net: ("Metal2", d.at(min(taps[(net, middle[net])] + [lane.get(net, width)]), middle[net]))
             for net in PORTS}
    for net, y in hold.items():
        ports[net] = ("Metal2", d.at(HOLD_START, y))
    ports["MODE"] = ("Metal2", d.at(*mode_track))
    ports["VSS"] = ("Metal1", d.at(0.5, vss))
    ports["VDD"] = ("Metal1", d.at(0.5, vdd))
    return ports


def draw_degeneration(d, m, x, y, vss, mode_y):
    """The mirror's source resistors and their fast-mode switches, beyond the right-hand lanes.

    Each side is four rhigh pieces in series, S1 in the left four and S2 in the right
    four in mirror image, with VSS between them. The switches sit above the pieces, and
    the MODE track joins their gates at mode_y. Returns the left end of that track.
    """
    pieces = []
    for i in range(8):
        px = x + RES_PITCH * i + (CENTRE_GAP - RES_PITCH if i >= 4 else 0.0)
        pieces.append(d.pcell(f"XRM{i}", "rhigh", px, y, 0, w=um(0.5), l=um(3.5)))
    bottom = [p.strip("bottom").center() for p in pieces]
    top = [p.strip("top").center() for p in pieces]

    def join(a, b):
        d.wire("Metal1", [(a.x, a.y), (b.x, b.y)])

    # series chains: S1 into piece 0, S2 into piece 7, VSS out of pieces 3 and 4
    for first, second, ends in [(0, 1, top), (1, 2, bottom), (2, 3, top),
                                (7, 6, top), (6, 5, bottom), (5, 4, top)]:
        join(ends[first], ends[second])
    join(bottom[3], bottom[4])
    centre = (bottom[3].x + bottom[4].x) / 2

    # switches, gates toward the middle, sources on a VSS lane in the middle
    switch_y = max(p.activ.top for p in pieces) + 0.6
    left = d.mos("XMK1", "nmosHV", centre - 1.2 - SWITCH_W, switch_y, SWITCH_W, 1.0)
    right = d.mos("XMK2", "nmosHV", centre + 1.2, switch_y, SWITCH_W, 1.0)
    source_y = left.strip("bottom").center().y
    d.wire("Metal1", [(centre, vss), (centre, source_y)])
    for switch in [left, right]:
        source = switch.strip("bottom").center()
        d.wire("Metal1", [(source.x, source.y), (centre, source.y)])
    gates = [d.gate_contact(left, "right")[0], d.gate_contact(right, "left")[0]]
    for gate in gates:
        d.lane(gate.x, gate.y, mode_y, "Metal2")
    d.wire("Metal2", [(gates[0].x, mode_y), (gates[1].x, mode_y)])

    # S1 and S2 lanes outside the pieces, from the first piece up to the switch drain
    s1_x = pieces[0].activ.left - 0.6
    s2_x = pieces[7].activ.right + 0.6
    for lane_x, piece, switch in [(s1_x, bottom[0], left), (s2_x, bottom[7], right)]:
        drain = switch.strip("top").center()
        d.wire("Metal1", [(piece.x, piece.y), (lane_x, piece.y), (lane_x, drain.y), (drain.x, drain.y)])

    # S1 and S2 on Metal2 above the mirror's source strips, clear of the ABP track along them
    strips = {name: m[name].strip("bottom").center() for name in ["XMM1a", "XMM1b", "XMM2a", "XMM2b"]}
    s1_y = strips["XMM1a"].y + 0.9
    s2_y = strips["XMM1a"].y + 1.5
    for name in ["XMM1a", "XMM1b"]:
        d.lane(strips[name].x, strips[name].y, s1_y, "Metal2")
    d.via(s1_x, s1_y)
    d.wire("Metal2", [(strips["XMM1a"].x, s1_y), (s1_x, s1_y)])
    s2_start = (strips["XMM2a"].x + strips["XMM2b"].x) / 2
    d.lane(s2_start, strips["XMM2a"].y, s2_y, "Metal2")
    d.via(s2_x, s2_y)
    d.wire("Metal2", [(s2_start, s2_y), (s2_x, s2_y)])
    return gates[0].x, mode_y
