# pb_bias: reference mirror, mode inverter and cascode biases
from collections import defaultdict

from parts import Drawing, box

RAIL = 1.5
VSS_Y = 0.0
NMOS_Y = 2.0
PMOS_Y = 17.6
VDD_Y = 23.0

# Metal2 tracks between the rows, bottom to top. A stub from below must not
# reach a higher track than a stub from above at the same x.
TRACKS = {
    "IREF": 11.4, "ECO": 12.0, "PCS1": 12.6, "NB": 13.2, "PC": 13.8,
    "PB": 14.4, "NC": 15.0, "NCS1": 15.6, "MODEB": 16.2, "MODE": 16.8,
}
PORTS = ["IREF", "MODE", "MODEB", "NB", "PB", "NC", "PC"]


def draw_bias(cell, origin=(0.0, 0.0)):
    # name, PCell, w, l, x, rotation (90 source down, 270 source up), gate side
    devices = [
        ("XMJ", "nmosHV", 1, 0.45, 1.0, 90, "left"),
        ("XMS1", "nmosHV", 2, 0.45, 3.4, 90, "left"),
        ("XMI1", "nmosHV", 0.5, 0.45, 6.8, 90, "left"),
        ("DN1", "nmosHV", 1, 8, 8.5, 90, "left"),
        ("XMD2a", "nmosHV", 0.5, 8, 10.7, 90, "left"),
        ("XMD1a", "nmosHV", 0.5, 8, 12.9, 90, "left"),
        ("XMB1a", "nmosHV", 1, 8, 15.1, 90, "left"),
        ("XMR1", "nmosHV", 1, 8, 17.3, 90, "left"),
        ("XMR3", "nmosHV", 1, 8, 19.5, 90, "left"),
        ("XMR4", "nmosHV", 1, 8, 21.7, 90, "left"),
        ("XMR5", "nmosHV", 1, 8, 23.9, 90, "left"),
        ("XMR2", "nmosHV", 1, 8, 26.1, 90, "left"),
        ("XMB1b", "nmosHV", 1, 8, 28.3, 90, "left"),
        ("XMD1b", "nmosHV", 0.5, 8, 30.5, 90, "left"),
        ("XMD2b", "nmosHV", 0.5, 8, 32.7, 90, "left"),
        ("DN2", "nmosHV", 1, 8, 34.9, 90, "right"),
        ("XMC8", "nmosHV", 0.6, 8, 37.4, 90, "left"),
        ("XMC7", "nmosHV", 0.6, 8, 39.6, 270, "left"),
        ("XMC6", "nmosHV", 0.6, 8, 41.8, 90, "left"),
        ("XMC5", "nmosHV", 0.6, 8, 44.0, 270, "left"),
        ("XMC4", "nmosHV", 0.6, 8, 46.2, 90, "left"),
        ("XMC3", "nmosHV", 0.6, 8, 48.4, 270, "left"),
        ("XMKC", "nmosHV", 1, 0.45, 50.8, 90, "left"),
        ("XMI2", "pmosHV", 1, 0.4, 2.0, 270, "left"),
        ("DP1", "pmosHV", 1, 4, 5.2, 270, "left"),
        ("XMC1a", "pmosHV", 0.5, 4, 7.4, 270, "left"),
        ("XMC2a", "pmosHV", 0.5, 4, 9.6, 270, "left"),
        ("XMB2a", "pmosHV", 1, 4, 11.8, 270, "left"),
        ("XMB2b", "pmosHV", 1, 4, 14.0, 270, "left"),
        ("XMC2b", "pmosHV", 0.5, 4, 16.2, 270, "left"),
        ("XMC1b", "pmosHV", 0.5, 4, 18.4, 270, "left"),
        ("DP2", "pmosHV", 1, 4, 20.6, 270, "right"),
        ("XMD6", "pmosHV", 0.41, 4, 23.0, 270, "left"),
        ("XMD5", "pmosHV", 0.41, 4, 25.2, 90, "left"),
        ("XMD4", "pmosHV", 0.41, 4, 27.4, 270, "left"),
        ("XMD3", "pmosHV", 0.41, 4, 29.6, 90, "left"),
    ]

    d = Drawing(cell, origin)
    m = {}
    gate = {}
    for name, kind, w, l, x, rot, side in devices:
        y = NMOS_Y if kind == "nmosHV" else PMOS_Y
        m[name] = d.mos(name, kind, x, y, w, l, rot=rot)
        gate[name] = d.gate_contact(m[name], side)[0]

    pmos = [m[row[0]].activ for row in devices if row[1] == "pmosHV"]
    width = max(device.activ.right for device in m.values()) + 1.0
    vss = VSS_Y + RAIL / 2
    vdd = VDD_Y + RAIL / 2
    taps = defaultdict(list)

    def to_track(name, net):
        side = "top" if m[name].activ.top < TRACKS[net] else "bottom"
        taps[net].append(d.stub(m[name], side, TRACKS[net], "Metal2"))

    def gate_to(name, net):
        taps[net].append(d.lane(gate[name].x, gate[name].y, TRACKS[net], "Metal2"))

    def gate_line(first, last):
        d.wire("Metal1", [(gate[first].x, gate[first].y), (gate[last].x, gate[last].y)])

    # rails and wells
    # The ties stay outside ThickGateOx, since inside it an ntap1 needs 0.62 um of
    # NWell around it (NW.e1) and every tie 0.27 um of ThickGateOx (TGO.a).
    well = box(min(a.left for a in pmos) - 0.62, PMOS_Y - 0.62, max(a.right for a in pmos) + 0.62, VDD_Y + 1.49)
    d.rect("Metal1", box(0, VSS_Y, width, VSS_Y + RAIL))
    d.rect("Metal1", box(0, VDD_Y, width, VDD_Y + RAIL))
    d.ties("ptap1", 0.5, VSS_Y + 0.25, width - 1.0)
    d.ties("ntap1", well.left + 0.24, VDD_Y + 0.25, well.width() - 0.48)
    d.rect("NWell", well)
    d.rect("ThickGateOx", box(0, NMOS_Y - 0.4, width, max(a.top for a in pmos) + 0.62))

    # sources on the rails
    for name in ["XMI1", "XMD2a", "XMB1a", "XMR1", "XMR3", "XMR4", "XMR5", "XMR2",
                 "XMB1b", "XMD2b", "XMC8", "XMKC", "DN1", "DN2"]:
        d.stub(m[name], "bottom", vss)
    for name in ["XMI2", "XMC2a", "XMB2a", "XMB2b", "XMC2b", "XMD6", "DP1", "DP2"]:
        d.stub(m[name], "top", vdd)

    # dummies
    d.to_lane(m["DN1"], "top", "left", vss)
    d.to_lane(m["DN2"], "top", "right", vss)
    d.to_lane(m["DP1"], "bottom", "left", vdd)
    d.to_lane(m["DP2"], "bottom", "right", vdd)

    # NB switch, mode switch and inverter
    to_track("XMJ", "IREF")
    taps["NB"].append(d.to_lane(m["XMJ"], "bottom", "right", TRACKS["NB"], "Metal2"))
    d.lane(gate["XMJ"].x, gate["XMJ"].y, vdd)
    to_track("XMS1", "IREF")
    taps["ECO"].append(d.to_lane(m["XMS1"], "bottom", "right", TRACKS["ECO"], "Metal2"))
    gate_to("XMS1", "MODEB")
    to_track("XMI1", "MODEB")
    gate_to("XMI1", "MODE")
    to_track("XMI2", "MODEB")
    gate_to("XMI2", "MODE")

    # NB mirror
    gate_line("XMD2a", "XMD2b")
    gate_to("XMD2a", "NB")
    for name in ["XMR1", "XMR2"]:
        to_track(name, "IREF")
    for name in ["XMR3", "XMR4", "XMR5"]:
        to_track(name, "ECO")
    for name in ["XMB1a", "XMB1b"]:
        to_track(name, "PB")
    for name in ["XMD1a", "XMD1b"]:
        to_track(name, "PC")
    for name in ["XMD2a", "XMD2b"]:
        to_track(name, "PCS1")
    d.jog(m["XMD2a"], "top", m["XMD1a"], "bottom")
    d.jog(m["XMD2b"], "top", m["XMD1b"], "bottom")

    # PB mirror with the NC source
    gate_line("XMC1a", "XMC1b")
    gate_to("XMB2a", "PB")
    for name in ["XMB2a", "XMB2b"]:
        to_track(name, "PB")
    for name in ["XMC1a", "XMC1b"]:
        to_track(name, "NC")
    for name in ["XMC2a", "XMC2b"]:
        to_track(name, "NCS1")
    d.jog(m["XMC2a"], "bottom", m["XMC1a"], "top")
    d.jog(m["XMC2b"], "bottom", m["XMC1b"], "top")

    # NC stack, its two lowest devices shorted in fast mode
    gate_line("XMC8", "XMC3")
    gate_to("XMC4", "NC")
    d.jumper(m["XMC8"], m["XMC7"], "top")
    d.jumper(m["XMC7"], m["XMC6"], "bottom")
    d.jog(m["XMKC"], "top", m["XMC6"], "bottom")
    gate_to("XMKC", "MODE")
    d.jumper(m["XMC6"], m["XMC5"], "top")
    d.jumper(m["XMC5"], m["XMC4"], "bottom")
    d.jumper(m["XMC4"], m["XMC3"], "top")
    d.to_lane(m["XMC3"], "bottom", "left", gate["XMC3"].y)

    # PC stack
    gate_line("XMD6", "XMD3")
    gate_to("XMD4", "PC")
    d.jumper(m["XMD6"], m["XMD5"], "bottom")
    d.jumper(m["XMD5"], m["XMD4"], "top")
    d.jumper(m["XMD4"], m["XMD3"], "bottom")
    d.to_lane(m["XMD3"], "top", "left", gate["XMD3"].y)

    # tracks from their first tap to their last
    for net, y in TRACKS.items():
        d.wire("Metal2", [(min(taps[net]), y), (max(taps[net]), y)])

    ports = {net: ("Metal2", d.at(min(taps[net]), TRACKS[net])) for net in PORTS}
    ports["VSS"] = ("Metal1", d.at(0.5, vss))
    ports["VDD"] = ("Metal1", d.at(0.5, vdd))
    return ports
