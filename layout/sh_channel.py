#!/usr/bin/env python3
# sh_channel layout: one sample-and-hold channel in klayout.db shapes
import sys

import klayout.db as db

# OTA devices: name, type, drain, gate, source, body, w, l (as in cells/sh_ota.spice)
OTA = [
    ("xbd", "plvt", "vbp", "vbp", "vdd", "vdd", 24, 1),
    ("xbn1", "plvt", "nb", "vbp", "vdd", "vdd", 16, 1),
    ("xbn2", "nlvt", "nb", "nb", "vss", "vss", 2, 1),
    ("xbp1", "nlvt", "vbpc", "nb", "vss", "vss", 2, 1),
    ("xbp2", "plvt", "vbpc", "vbpc", "vdd", "vdd", 1, 0.6),
    ("xbc1", "plvt", "vbnc", "vbp", "vdd", "vdd", 16, 1),
    ("xbc2", "nlvt", "vbnc", "vbnc", "vss", "vss", 1, 0.9),
    ("xt", "plvt", "tail", "vbp", "vdd", "vdd", 144, 1),
    ("xip", "plvt", "xa", "inp", "tail", "tail", 80, 0.35),
    ("xin", "plvt", "xb", "inn", "tail", "tail", 80, 0.35),
    ("xda", "nlvt", "xa", "da", "vss", "vss", 10, 0.3),
    ("xdb", "nlvt", "xb", "db", "vss", "vss", 10, 0.3),
    ("xca", "nlvt", "da", "vbnc", "xa", "vss", 20, 0.15),
    ("xcb", "nlvt", "db", "vbnc", "xb", "vss", 20, 0.15),
    ("xia", "plvt", "da", "vbp", "vdd", "vdd", 32, 1),
    ("xib", "plvt", "db", "vbp", "vdd", "vdd", 32, 1),
    ("xka", "nlvt", "xa", "nb", "vss", "vss", 4, 1),
    ("xkb", "nlvt", "xb", "nb", "vss", "vss", 4, 1),
    ("xfa", "nlvt", "fa", "da", "vss", "vss", 22.5, 0.3),
    ("xfb", "nlvt", "fb", "db", "vss", "vss", 22.5, 0.3),
    ("xga", "nlvt", "pa", "vbnc", "fa", "vss", 36, 0.3),
    ("xgb", "nlvt", "pb", "vbnc", "fb", "vss", 36, 0.3),
    ("xpa", "plvt", "ca", "pa", "vdd", "vdd", 81, 0.35),
    ("xpb", "plvt", "cb", "pb", "vdd", "vdd", 81, 0.35),
    ("xha", "plvt", "pa", "vbpc", "ca", "vdd", 75, 0.5),
    ("xhb", "plvt", "pb", "vbpc", "cb", "vdd", 75, 0.5),
    ("xsp", "nlvt", "sp", "da", "vss", "vss", 20, 0.3),
    ("xsn", "nlvt", "sn", "db", "vss", "vss", 20, 0.3),
    ("xcp", "nlvt", "sp", "cmc", "vss", "vss", 12, 0.5),
    ("xcn", "nlvt", "sn", "cmc", "vss", "vss", 12, 0.5),
    ("xkp", "nlvt", "outp", "vbnc", "sp", "vss", 48, 0.3),
    ("xkn", "nlvt", "outn", "vbnc", "sn", "vss", 48, 0.3),
    ("xup", "plvt", "up", "pb", "vdd", "vdd", 108, 0.35),
    ("xun", "plvt", "un", "pa", "vdd", "vdd", 108, 0.35),
    ("xqp", "plvt", "outp", "vbpc", "up", "vdd", 100, 0.5),
    ("xqn", "plvt", "outn", "vbpc", "un", "vdd", 100, 0.5),
    ("xzu1", "plvt", "vbp", "en", "vdd", "vdd", 1, 0.35),
    ("xzu2", "plvt", "vbpc", "en", "vdd", "vdd", 1, 0.35),
    ("xzu3", "plvt", "up", "en", "vdd", "vdd", 1, 0.35),
    ("xzu4", "plvt", "un", "en", "vdd", "vdd", 1, 0.35),
    ("xzu5", "plvt", "pa", "en", "vdd", "vdd", 1, 0.35),
    ("xzu6", "plvt", "pb", "en", "vdd", "vdd", 1, 0.35),
    ("xzu7", "plvt", "ca", "en", "vdd", "vdd", 1, 0.35),
    ("xzu8", "plvt", "cb", "en", "vdd", "vdd", 1, 0.35),
    ("xzd1", "nlvt", "nb", "enb", "vss", "vss", 0.42, 0.15),
    ("xzd2", "nlvt", "vbnc", "enb", "vss", "vss", 0.42, 0.15),
    ("xzd3", "nlvt", "tail", "enb", "vss", "vss", 0.42, 0.15),
    ("xzd4", "nlvt", "da", "enb", "vss", "vss", 0.42, 0.15),
    ("xzd5", "nlvt", "db", "enb", "vss", "vss", 0.42, 0.15),
    ("xzd10", "nlvt", "xa", "enb", "vss", "vss", 0.42, 0.15),
    ("xzd11", "nlvt", "xb", "enb", "vss", "vss", 0.42, 0.15),
    ("xzd12", "nlvt", "fa", "enb", "vss", "vss", 0.42, 0.15),
    ("xzd13", "nlvt", "fb", "enb", "vss", "vss", 0.42, 0.15),
    ("xzd6", "nlvt", "sp", "enb", "vss", "vss", 0.42, 0.15),
    ("xzd7", "nlvt", "sn", "enb", "vss", "vss", 0.42, 0.15),
    ("xzd8", "nlvt", "outp", "enb", "vss", "vss", 1, 0.15),
    ("xzd9", "nlvt", "outn", "enb", "vss", "vss", 1, 0.15),
]
# OTA capacitors: name, top plate, bottom plate, side (um)
OTA_CAPS = [
    ("xcop", "outp", "vss", 14),
    ("xcon", "outn", "vss", 14),
]
OTA_PORTS = "vdd vss inp inn outp outn cmc vbp en enb"

CMFB = [
    ("xr1", "nlvt", "rpl", "phi1", "vgref", "vss", 0.42, 0.15),
    ("xr2", "nlvt", "rpr", "phi1", "vgref", "vss", 0.42, 0.15),
    ("xr3", "nlvt", "rnl", "phi1", "vgref", "vss", 0.42, 0.15),
    ("xr4", "nlvt", "rnr", "phi1", "vgref", "vss", 0.42, 0.15),
    ("xr5", "nlvt", "rpl", "phi2", "vgp", "vss", 0.42, 0.15),
    ("xr6", "nlvt", "rpr", "phi2", "cms", "vss", 0.42, 0.15),
    ("xr7", "nlvt", "rnl", "phi2", "vgn", "vss", 0.42, 0.15),
    ("xr8", "nlvt", "rnr", "phi2", "cms", "vss", 0.42, 0.15),
    ("xt", "plvt", "ct", "vbp", "vdd", "vdd", 32, 1),
    ("xs", "plvt", "vss", "cms", "ct", "vdd", 8, 0.35),
    ("xr", "plvt", "xc", "vgref", "ct", "vdd", 8, 0.35),
    ("xm1", "nlvt", "xc", "cmc", "vss", "vss", 1, 0.5),
    ("xmc", "nlvt", "cmc", "vbx", "xc", "vss", 4, 0.15),
    ("xmb", "plvt", "cmc", "vbp", "vdd", "vdd", 8, 1),
    ("xm2", "nlvt", "xc", "nf", "vss", "vss", 2, 1),
    ("xf1", "plvt", "nf", "vbp", "vdd", "vdd", 8, 1),
    ("xf2", "nlvt", "nf", "nf", "vss", "vss", 1, 1),
    ("xx1", "plvt", "vbx", "vbp", "vdd", "vdd", 8, 1),
    ("xx2", "nlvt", "vbx", "vbx", "vss", "vss", 0.5, 0.9),
    ("xz1", "nlvt", "cmc", "enb", "vss", "vss", 0.42, 0.15),
    ("xz2", "nlvt", "cms", "enb", "vss", "vss", 0.42, 0.15),
    ("xz3", "nlvt", "ct", "enb", "vss", "vss", 0.42, 0.15),
    ("xz4", "nlvt", "nf", "enb", "vss", "vss", 0.42, 0.15),
    ("xz6", "nlvt", "vbx", "enb", "vss", "vss", 0.42, 0.15),
    ("xz5", "nlvt", "xc", "enb", "vss", "vss", 0.42, 0.15),
]
CMFB_CAPS = [
    ("xcsp", "vgp", "cms", 4.85),
    ("xcsn", "vgn", "cms", 4.85),
    ("xcrp", "rpl", "rpr", 4.85),
    ("xcrn", "rnl", "rnr", 4.85),
]
CMFB_PORTS = "vdd vss vgp vgn vgref cmc cms vbp phi1 phi2 en enb"

CHANNEL = [
    ("xiv1", "n", "runb", "run", "vss", "vss", 0.42, 0.15),
    ("xiv2", "p", "runb", "run", "vdd", "vdd", 1, 0.15),
    ("xibn", "nlvt", "ib", "run", "vbp", "vss", 4, 0.15),
    ("xibp", "plvt", "ib", "runb", "vbp", "vdd", 8, 0.35),
    ("xibd", "p", "ib", "run", "vdd", "vdd", 0.42, 0.15),
    ("xvr1", "nlvt", "vr", "run", "vrl", "vss", 20, 0.15),
    ("xvr2", "nlvt", "vrl", "runb", "vss", "vss", 1, 0.15),
    ("xvg1", "nlvt", "vg", "run", "vgl", "vss", 2, 0.15),
    ("xvg2", "nlvt", "vgl", "runb", "vss", "vss", 1, 0.15),
    ("xs1p", "nlvt", "vxp", "s1", "vss", "vss", 24, 0.15),
    ("xs1n", "nlvt", "vxn", "s1", "vss", "vss", 24, 0.15),
    ("xsrp", "nlvt", "ap", "phi1e", "vrl", "vss", 12, 0.15),
    ("xsrn", "nlvt", "an", "phi1e", "vrl", "vss", 12, 0.15),
    ("xsap", "nlvt", "ap", "phi2", "vgp", "vss", 6, 0.15),
    ("xsan", "nlvt", "an", "phi2", "vgn", "vss", 6, 0.15),
    ("xsbp1", "nlvt", "bp", "phi1", "vgn", "vss", 3, 0.15),
    ("xsbn1", "nlvt", "bn", "phi1", "vgp", "vss", 3, 0.15),
    ("xsbp2", "nlvt", "bp", "phi2", "vxn", "vss", 6, 0.15),
    ("xsbn2", "nlvt", "bn", "phi2", "vxp", "vss", 6, 0.15),
    ("xsop", "nlvt", "outp", "phi1", "vgp", "vss", 32, 0.15),
    ("xson", "nlvt", "outn", "phi1", "vgn", "vss", 32, 0.15),
]
CHANNEL_CAPS = [
    ("xc1p", "vxp", "ap", 15.65),
    ("xc1n", "vxn", "an", 15.65),
    ("xc2p", "bp", "vgp", 15.65),
    ("xc2n", "bn", "vgn", 15.65),
    ("xc3p", "vgp", "outp", 15.65),
    ("xc3n", "vgn", "outn", 15.65),
]
# input resistors: name, ends, width, body length
RESISTORS = [
    ("xrp", "inp", "vxp", 2, 11.1),
    ("xrn", "inn", "vxn", 2, 11.1),
]
PORTS = "vdd vss inp inn outp outn vr vg ib phi1 phi1e phi2 s1 run"
XOTA = "vdd vss vgn vgp outp outn cmc vbp run runb"
XCM = "vdd vss vgp vgn vgl cmc cms vbp phi1 phi2 run runb"

# Placement: rows of blocks from the bottom up, each with an optional left
# edge. A block is its devices, the finger order (letters A, B for the
# devices) and the finger width.
ROWS = [
    ("p", [("xota.xip xota.xin", "ABBA" * 8, 5)]),
    ("p", [
        ("xota.xt", "", 6), ("xiv2", "", 1), ("xibp", "", 4), ("xibd", "", 0.42),
    ]),
    ("p", [
        ("xota.xup xota.xun", "ABBA" * 12, 4.5), ("xota.xia xota.xib", "ABBA" * 4, 4), ("xota.xbd", "", 6),
        ("xota.xbn1", "", 4), ("xota.xbc1", "", 4), ("xota.xbp2", "", 1),
        ("xota.xzu1", "", 1), ("xota.xzu2", "", 1), ("xota.xzu3", "", 1), ("xota.xzu4", "", 1),
        ("xota.xzu5", "", 1), ("xota.xzu6", "", 1), ("xota.xzu7", "", 1), ("xota.xzu8", "", 1),
    ]),
    ("p", [
        ("xota.xqp", "", 5), ("xota.xha", "", 5), ("xota.xpa xota.xpb", "ABBA" * 9, 4.5),
        ("xota.xhb", "", 5), ("xota.xqn", "", 5),
    ]),
    ("n", [
        ("xota.xga", "", 4.5), ("xota.xca", "", 5), ("xota.xda xota.xdb", "ABBA" * 2, 2.5),
        ("xota.xka xota.xkb", "ABBA", 2), ("xota.xfa xota.xfb", "ABBA" * 4 + "AB", 2.5),
        ("xota.xcb", "", 5), ("xota.xgb", "", 4.5),
    ]),
    ("n", [
        ("xota.xkp", "", 6), ("xota.xsp xota.xsn", "ABBA" * 4, 2.5), ("xota.xcp xota.xcn", "ABBA" * 6, 1),
        ("xota.xkn", "", 6),
        ("xota.xbn2", "", 2), ("xota.xbp1", "", 2), ("xota.xbc2", "", 1),
        ("xota.xzd1", "", 0.42), ("xota.xzd2", "", 0.42), ("xota.xzd3", "", 0.42), ("xota.xzd4", "", 0.42),
        ("xota.xzd5", "", 0.42), ("xota.xzd10", "", 0.42), ("xota.xzd11", "", 0.42), ("xota.xzd12", "", 0.42),
        ("xota.xzd13", "", 0.42), ("xota.xzd6", "", 0.42), ("xota.xzd7", "", 0.42), ("xota.xzd8", "", 1),
        ("xota.xzd9", "", 1),
    ]),
    ("r", ["xrp", "xrn"]),
    ("n", [
        ("xsop", "", 4), ("xsbp1", "", 3), ("xsbp2", "", 3), ("xsap", "", 3), ("xsrp", "", 6), ("xs1p", "", 6),
        ("xs1n", "", 6), ("xsrn", "", 6), ("xsan", "", 3), ("xsbn2", "", 3), ("xsbn1", "", 3), ("xson", "", 4),
    ]),
    ("n", [
        ("xcm.xr1", "", 0.42), ("xcm.xr2", "", 0.42), ("xcm.xr3", "", 0.42), ("xcm.xr4", "", 0.42),
        ("xcm.xr5", "", 0.42), ("xcm.xr6", "", 0.42), ("xcm.xr7", "", 0.42), ("xcm.xr8", "", 0.42),
        ("xcm.xm1", "", 1), ("xcm.xmc", "", 4), ("xcm.xm2", "", 2), ("xcm.xf2", "", 1), ("xcm.xx2", "", 0.5),
        ("xcm.xz1", "", 0.42), ("xcm.xz2", "", 0.42), ("xcm.xz3", "", 0.42), ("xcm.xz4", "", 0.42),
        ("xcm.xz6", "", 0.42), ("xcm.xz5", "", 0.42),
        ("xiv1", "", 0.42), ("xibn", "", 4),
        ("xvr1", "", 5), ("xvr2", "", 1), ("xvg1", "", 2), ("xvg2", "", 1),
    ]),
    ("p", [
        ("xcm.xt", "", 4), ("xcm.xs xcm.xr", "ABBA", 4), ("xcm.xmb", "", 4), ("xcm.xf1", "", 4),
        ("xcm.xx1", "", 4),
    ], 60),
]
# Capacitor array: columns from the left, each with the side its wires leave
# by, and units from the bottom; "d" is a dummy. The p units fill the outer
# columns and the n units the inner ones (ABBA), and the two units of every
# capacitor lie point-symmetric about the centre.
ARRAY = [
    ("left", "d d d d d"),
    ("left", "d xc1p xc2p xc3p d"),
    ("right", "d xc1n xc2n xc3n d"),
    ("left", "d xc3n xc2n xc1n d"),
    ("right", "d xc3p xc2p xc1p d"),
    ("right", "d d d d d"),
]
UNIT = 11.03
# Lanes in a gap, from the left
LANES = "outp vgp bp ap vxp vxn an bn vgn outn"
# Tracks under the array from the bottom; "-" is a vss shield
ARRAY_TRACKS = "xcm_rnr xcm_rnl xcm_rpr xcm_rpl cms vss outn - vgn - bn - an - vxn - vxp - ap - bp - vgp - outp"
SMALL_CAPS = [["xota.xcop", "xota.xcon"], ["xcm.xcsp", "xcm.xcsn", "xcm.xcrp", "xcm.xcrn"]]

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20), "rpm": (86, 20),
    "polyres": (66, 13), "met4_label": (71, 5), "met4_pin": (71, 16), "boundary": (235, 4),
}
GRID = 0.005
TRACK = 0.9
LANE = 0.8
TRUNK = 1.6


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("sh_channel")
        self.index = {name: self.layout.layer(*number) for name, number in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.top.shapes(self.index[layer]).insert(
            db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))

    def square(self, layer, x, y, side):
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def label(self, net, x, y):
        self.top.shapes(self.index["met4_label"]).insert(db.DText(net, db.DTrans(snap(x), snap(y))))

    def via1(self, x, y):
        self.square("via1", x, y, 0.15)
        self.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.box("met2", x - 0.15, y - 0.16, x + 0.15, y + 0.16)

    def via2(self, x, y):
        self.square("via2", x, y, 0.2)
        self.box("met2", x - 0.15, y - 0.2, x + 0.15, y + 0.2)
        self.box("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def via3(self, x, y):
        self.square("via3", x, y, 0.2)
        self.box("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.box("met4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def li_to_met1(self, x, y):
        self.square("mcon", x, y, 0.17)
        self.box("li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
        self.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


# Netlist

def flatten():
    devices, caps = {}, {}
    for prefix, table, cap_table, ports, connections in (
            ("xota.", OTA, OTA_CAPS, OTA_PORTS, XOTA),
            ("xcm.", CMFB, CMFB_CAPS, CMFB_PORTS, XCM),
            ("", CHANNEL, CHANNEL_CAPS, None, None)):
        rename = dict(zip(ports.split(), connections.split())) if ports else {}

        def net(name):
            if not prefix:
                return name
            return rename.get(name, prefix[:-1] + "_" + name)

        for name, kind, drain, gate, source, body, width, length in table:
            devices[prefix + name] = dict(kind=kind, d=net(drain), g=net(gate), s=net(source),
                                          b=net(body), w=width, l=length)
        for name, top, bottom, side in cap_table:
            caps[prefix + name] = dict(top=net(top), bottom=net(bottom), side=side)
    return devices, caps


# MOSFET block

def finger_plan(devices, names, order, finger):
    """Column nets and the device of each finger, with diffusion breaks as None."""
    letters = "AB"
    if not order:
        order = "A" * round(devices[names[0]]["w"] / finger)
    for letter, name in zip(letters, names):
        count = order.count(letter)
        if abs(count * finger - devices[name]["w"]) > 1e-6:
            sys.exit(f"{name}: {count} fingers of {finger} um do not make w = {devices[name]['w']}")
    columns, fingers = [], []
    for letter in order:
        device = devices[names[letters.index(letter)]]
        if not columns:
            columns.append(device["s"])
        left = columns[-1]
        if left not in (device["s"], device["d"]):
            fingers.append(None)
            columns.append(device["s"])
            left = device["s"]
        right = device["d"] if left == device["s"] else device["s"]
        fingers.append(names[letters.index(letter)])
        columns.append(right)
    return columns, fingers


def draw_block(art, devices, names, order, finger, x0, y0):
    """Draw one block of fingers; return its width, height and terminals."""
    columns, fingers = finger_plan(devices, names, order, finger)
    kind = devices[names[0]]["kind"]
    length = devices[names[0]]["l"]
    gates = []
    for name in names:
        if devices[name]["l"] != length or devices[name]["kind"] != kind:
            sys.exit(f"{names}: one block needs one device type and length")
        if devices[name]["g"] not in gates:
            gates.append(devices[name]["g"])
    buses = []
    for net in columns:
        if net not in buses:
            buses.append(net)

    # x positions of the columns
    x_gate = [x0 + 0.3 + 0.6 * index for index in range(len(gates))][::-1]
    x = x_gate[0] + 0.7
    column_x, finger_x = [x], []
    for owner in fingers:
        if owner is None:
            x += 0.29 + 0.27 + 0.29
            finger_x.append(None)
        else:
            finger_x.append(x + 0.145)
            x += length + 0.29
        column_x.append(x)
    yd0 = y0 + 1.1
    yd1 = yd0 + finger

    # diffusion segments and implants
    start = column_x[0]
    segments = []
    for index, owner in enumerate(fingers):
        if owner is None:
            segments.append((start, column_x[index]))
            start = column_x[index + 1]
    segments.append((start, column_x[-1]))
    implant = "nsdm" if kind[0] == "n" else "psdm"
    for left, right in segments:
        art.box("diff", left - 0.145, yd0, right + 0.145, yd1)
        art.box(implant, left - 0.27, yd0 - 0.125, right + 0.27, yd1 + 0.125)
    if kind.endswith("lvt"):
        art.box("lvtn", column_x[0] - 0.33, yd0 - 0.36, column_x[-1] + 0.33, yd1 + 0.36)

    # gates: the first gate net from a bar above the diffusion, a second from below
    bars = [(yd1 + 0.35, yd1 + 0.8), (yd0 - 0.8, yd0 - 0.35)]
    terminals = []
    for index, net in enumerate(gates):
        low, high = bars[index]
        xs = [finger_x[i] for i, owner in enumerate(fingers) if owner and devices[owner]["g"] == net]
        for xf in xs:
            if index == 0:
                art.box("poly", xf, yd0 - 0.13, xf + length, high)
            else:
                art.box("poly", xf, low, xf + length, yd1 + 0.13)
        bar_end = max(xs) + length
        art.box("poly", x_gate[index] - 0.2, low, bar_end, high)
        art.box("npc", x_gate[index] - 0.3, low - 0.05, bar_end + 0.1, high + 0.05)
        middle = (low + high) / 2
        art.box("li", x_gate[index] - 0.2, middle - 0.17, bar_end, middle + 0.17)
        position = x_gate[index]
        while position + 0.085 <= bar_end - 0.05:
            art.square("licon", position, middle, 0.17)
            position += 0.5
        art.li_to_met1(x_gate[index], middle)
        art.via1(x_gate[index], middle)
        terminals.append((x_gate[index], middle, net))

    # source and drain columns up to their buses
    count = max(1, int((finger - 0.12 + 0.17) / 0.34 + 1e-9))
    span = count * 0.34 - 0.17
    first = (yd0 + yd1) / 2 - span / 2 + 0.085
    mcount = max(1, int((span + 0.19) / 0.36 + 1e-9))
    mspan = mcount * 0.36 - 0.19
    mfirst = (yd0 + yd1) / 2 - mspan / 2 + 0.085
    bus_y = {net: yd1 + 1.3 + 0.6 * index for index, net in enumerate(buses)}
    for xc, net in zip(column_x, columns):
        for k in range(count):
            art.square("licon", xc, first + 0.34 * k, 0.17)
        art.box("li", xc - 0.085, first - 0.185, xc + 0.085, first + 0.34 * (count - 1) + 0.185)
        for k in range(mcount):
            art.square("mcon", xc, mfirst + 0.36 * k, 0.17)
        art.box("met1", xc - 0.145, mfirst - 0.145, xc + 0.145, bus_y[net] + 0.16)
        art.via1(xc, bus_y[net])
    right = column_x[-1]
    for index, net in enumerate(buses):
        x_end = right + 0.6 * (len(buses) - index)
        xs = [xc for xc, column_net in zip(column_x, columns) if column_net == net]
        art.box("met2", min(xs) - 0.15, bus_y[net] - 0.15, x_end + 0.15, bus_y[net] + 0.15)
        terminals.append((x_end, bus_y[net], net))
    width = right + 0.6 * len(buses) + 0.5 - x0
    height = bus_y[buses[-1]] + 0.3 - y0
    return width, height, terminals


# Poly resistor, drawn along x

def draw_resistor(art, x0, y0, width, body):
    head = 2.08
    y1, y2 = y0 + 1.5, y0 + 1.5 + width
    x1, x2 = x0 + 1.0, x0 + 1.0 + body + 2 * head
    art.box("poly", x1, y1, x2, y2)
    art.box("polyres", x1 + head, y1, x2 - head, y2)
    art.box("rpm", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
    art.box("npc", x1 - 0.095, y1 - 0.095, x2 + 0.095, y2 + 0.095)
    art.box("psdm", x1 - 0.775, y1 - 0.775, x2 + 0.775, y2 + 0.775)
    terminals = []
    for inner, outer in ((x1 + head, x1), (x2 - head, x2)):
        direction = 1 if outer > inner else -1
        slot_end = inner + direction * 2.0
        count = int((width - 0.7) / 0.5) + 1
        pitch = (width - 0.89) / (count - 1) if count > 1 else 0
        for k in range(count):
            yc = y1 + 0.445 + pitch * k if count > 1 else (y1 + y2) / 2
            art.box("licon", inner, yc - 0.095, slot_end, yc + 0.095)
        art.box("li", inner - direction * 0.08, y1, outer, y2)
        art.box("met1", inner - direction * 0.055, y1 + 0.05, outer - direction * 0.03, y2 - 0.05)
        xm = min(inner, outer) + 0.2
        while xm + 0.085 <= max(inner, outer) - 0.2:
            ym = y1 + 0.3
            while ym + 0.085 <= y2 - 0.2:
                art.square("mcon", xm, ym, 0.17)
                ym += 0.4
            xm += 0.4
        xv = (inner + outer) / 2
        art.via1(xv, y2 - 0.3)
        terminals.append((xv, y2 - 0.3))
    return x2 + 1.0 - x0, y2 + 1.0 - y0, terminals


# MIM unit: top plate on met4, bottom plate on met3

def draw_mim(art, x, y, side, dummy, exit="right", tab_y=None):
    art.box("capm", x, y, x + side, y + side)
    art.box("met3", x - 0.2, y - 0.2, x + side + 0.2, y + side + 0.2)
    art.box("met4", x + 0.195, y + 0.195, x + side - 0.195, y + side - 0.195)
    vx = x + 0.4
    while vx + 0.1 <= x + side - 0.4:
        vy = y + 0.4
        while vy + 0.1 <= y + side - 0.4:
            art.square("via3", vx + 0.1, vy + 0.1, 0.2)
            vy += 1.0
        vx += 1.0
    # The top plate leaves by a met4 tab to a met3 pad 1.4 um clear of the plate
    if tab_y is None:
        tab_y = y + side / 2
    direction = 1 if exit == "right" else -1
    edge = x + side if exit == "right" else x
    pad_x = edge + 1.8 * direction
    art.box("met4", edge - 0.5 * direction, tab_y - 0.25, pad_x + 0.25 * direction, tab_y + 0.25)
    art.via3(pad_x, tab_y)
    if dummy:
        art.box("met3", edge, tab_y - 0.25, pad_x + 0.2 * direction, tab_y + 0.25)
    return pad_x, tab_y


def draw_array(art, caps, x0, y0):
    """Draw the unit array from the lower left corner of its first capm; return stubs, right edge and top."""
    columns = [(exit, names.split()) for exit, names in ARRAY]
    count = {}
    for _, names in columns:
        for name in names:
            count[name] = count.get(name, 0) + 1
    for name in count:
        if name != "d" and abs(count[name] * UNIT ** 2 / caps[name]["side"] ** 2 - 1) > 0.01:
            sys.exit(f"{name}: {count[name]} units of {UNIT} um do not make its area")

    # lanes of each gap, one for every net whose units leave into it
    gaps = [[] for _ in range(len(columns) + 1)]
    for index, (exit, names) in enumerate(columns):
        for name in names:
            if name != "d":
                gaps[index + (exit == "right")] += [caps[name]["top"], caps[name]["bottom"]]
    order = LANES.split()
    gaps = [sorted(set(nets), key=order.index) for nets in gaps]
    # a vss shield lane between every two signal lanes
    gaps = [[lane for net in nets for lane in ("-", net)][1:] for nets in gaps]

    # column and lane positions; a pad reaches 2.05 um out from its capm, a plate 0.2 um
    column_x, lane_x = [], []
    x = x0
    for index, (exit, names) in enumerate(columns):
        if index:
            owned = column_x[-1] + UNIT + (2.05 if columns[index - 1][0] == "right" else 0.2)
            lanes = {}
            for number, net in enumerate(gaps[index]):
                lanes[net if net != "-" else number] = owned + 1.35 + LANE * number
            lane_x.append(lanes)
            owned = max(lanes.values()) + 1.35 if lanes else owned + 1.6
            x = owned + (2.05 if exit == "left" else 0.2)
        else:
            lane_x.append({})
        column_x.append(x)
    lane_x.append({})

    # every capacitor's units must share the centre of the array
    pitch = UNIT + 2.0
    centre = ((column_x[0] + column_x[-1] + UNIT) / 2, (len(columns[0][1]) - 1) * pitch / 2)
    for name in count:
        places = [(column_x[index], row * pitch) for index, (_, names) in enumerate(columns)
                  for row, unit in enumerate(names) if unit == name]
        middle = (sum(x for x, _ in places) / len(places) + UNIT / 2, sum(y for _, y in places) / len(places))
        if name != "d" and max(abs(middle[0] - centre[0]), abs(middle[1] - centre[1])) > 0.01:
            sys.exit(f"{name}: its units are not centred on the array")

    stubs = []
    for index, (exit, names) in enumerate(columns):
        x = column_x[index]
        lanes = lane_x[index + (exit == "right")]
        direction = 1 if exit == "right" else -1
        edge = x + UNIT + 0.2 if exit == "right" else x - 0.2
        for row, name in enumerate(names):
            y = y0 + row * pitch
            middle = y + UNIT / 2
            if name == "d":
                draw_mim(art, x, y, UNIT, True, exit)
                # dummies join their dummy neighbours, and the bottom row goes down to vss
                if index + 1 < len(columns) and columns[index + 1][1][row] == "d":
                    art.box("met3", x + UNIT, middle - 0.5, column_x[index + 1], middle + 0.5)
                if row + 1 < len(names) and names[row + 1] == "d":
                    art.box("met3", x + 1.0, y + UNIT, x + UNIT - 1.0, y + pitch)
                if row == 0:
                    art.box("met3", x + UNIT / 2 - 0.2, y - 0.55, x + UNIT / 2 + 0.2, y)
                    art.via2(x + UNIT / 2, y - 0.35)
                    stubs.append((x + UNIT / 2, y - 0.35, "vss"))
                continue

            # Units that leave into the same gap from both sides keep their
            # straps on different heights.
            step = 1.5 if exit == "right" else 4.0
            top, bottom = caps[name]["top"], caps[name]["bottom"]
            pad_x, tab_y = draw_mim(art, x, y, UNIT, False, exit, middle + step)
            art.box("met3", pad_x, tab_y - 0.25, lanes[top], tab_y + 0.25)
            art.via2(lanes[top], tab_y)
            stubs.append((lanes[top], tab_y, top))
            art.box("met3", edge - 0.2 * direction, middle - step - 0.25, lanes[bottom], middle - step + 0.25)
            art.via2(lanes[bottom], middle - step)
            stubs.append((lanes[bottom], middle - step, bottom))

    # shield lanes run down from as high as either neighbour
    for lanes in lane_x:
        order = sorted(lanes.items(), key=lambda item: item[1])
        for number, (net, x) in enumerate(order):
            if isinstance(net, int):
                tops = [sy for sx, sy, _ in stubs if sx in (order[number - 1][1], order[number + 1][1])]
                stubs.append((x, max(tops), "vss"))
    right = column_x[-1] + UNIT + 2.05
    return stubs, right, y0 + (len(columns[0][1]) - 1) * pitch + UNIT


def channel_tracks(stubs, base):
    nets = []
    for _, _, net in stubs:
        if net not in nets:
            nets.append(net)
    return {net: base + 0.8 + TRACK * index for index, net in enumerate(nets)}, \
        base + 0.8 + TRACK * len(nets) + 0.4


def main(path):
    art = Drawing()
    devices, caps = flatten()
    channels = []       # (stubs as (x, y, net), track y of each net)
    drawn = set()
    y = 0.0
    right_max = 0.0

    # transistor and resistor rows, each with a channel above
    for row_index, (kind, blocks, *start) in enumerate(ROWS):
        x = start[0] if start else 1.2
        row_top = 0.0
        stubs = []
        if kind == "r":
            for name in blocks:
                _, first, second, width, body = next(r for r in RESISTORS if r[0] == name)
                w, h, ends = draw_resistor(art, x, y + 0.8, width, body)
                stubs += [(ends[0][0], ends[0][1], first), (ends[1][0], ends[1][1], second)]
                drawn.add(name)
                x += w
                row_top = max(row_top, h + 0.8)
            tap_net = "vss"
        else:
            tap_net = None
            for names, order, finger in blocks:
                names = names.split()
                for name in names:
                    tap_net = tap_net or devices[name]["b"]
                    if devices[name]["b"] != tap_net or devices[name]["kind"][0] != kind:
                        sys.exit(f"{name} does not belong in row {row_index}")
                    drawn.add(name)
                w, h, terminals = draw_block(art, devices, names, order, finger, x, y + 0.8)
                stubs += terminals
                x += w + 0.4
                row_top = max(row_top, h + 0.8)
        right = x
        right_max = max(right_max, right)
        if kind != "r":
            tallest = max(finger for _, _, finger in blocks)
            art.box("nsdm" if kind == "n" else "psdm", start[0] if start else 1.2, y + 1.775,
                    right, y + 2.025 + tallest)

        # body tap along the bottom of the row
        art.box("tap", 0.3, y + 0.1, right, y + 0.51)
        art.box("nsdm" if kind == "p" else "psdm", 0.175, y - 0.025, right + 0.125, y + 0.635)
        xt = 0.5
        while xt + 0.085 <= right - 0.2:
            art.square("licon", xt, y + 0.305, 0.17)
            art.square("mcon", xt, y + 0.305, 0.17)
            xt += 0.5
        art.box("li", 0.3, y + 0.135, right, y + 0.475)
        art.box("met1", 0.3, y + 0.145, right, y + 0.465)
        art.via1(0.6, y + 0.305)
        stubs.append((0.6, y + 0.305, tap_net))
        if kind == "p":
            art.box("nwell", 0.0, y - 0.2, right + 0.3, y + row_top - 0.3)

        tracks, y = channel_tracks(stubs, y + row_top)
        channels.append((stubs, tracks))

    missing = set(devices) - drawn
    if missing:
        sys.exit("not placed: " + " ".join(sorted(missing)))

    # unit array and the small capacitors, each on met2 lanes into a channel below
    names = ARRAY_TRACKS.split()
    for column in SMALL_CAPS:
        for name in column:
            for net in (caps[name]["top"], caps[name]["bottom"]):
                if net not in names:
                    sys.exit(f"{net} has no track under the array")
    base = y
    tracks = {net: base + 0.8 + TRACK * index for index, net in enumerate(names) if net != "-"}
    shields = [base + 0.8 + TRACK * index for index, net in enumerate(names) if net == "-"]
    y_array = base + 0.8 + TRACK * len(names) + 1.8
    stubs, x, top = draw_array(art, caps, 3.0, y_array)
    if shields:
        stubs += [(1.0, shields[0], "vss"), (1.0, shields[-1], "vss")]
    x += 1.5
    for column in SMALL_CAPS:
        side = max(caps[name]["side"] for name in column)
        real = 0
        pad_right = x + side + 2.05
        for row, name in enumerate(column):
            unit_side = caps[name]["side"]
            uy = y_array + row * (side + 2.0)
            pad_x, tab_y = draw_mim(art, x, uy, unit_side, False)
            # via2 may not sit under capm, so the bottom plate has a tab below it
            bottom_x = x + 0.6 + 0.6 * row
            art.box("met3", bottom_x - 0.2, uy - 0.55, bottom_x + 0.2, uy)
            art.via2(bottom_x, uy - 0.35)
            stubs.append((bottom_x, uy - 0.35, caps[name]["bottom"]))
            lane = pad_x + 0.6 + 0.6 * real
            real += 1
            art.box("met3", pad_x - 0.25, tab_y - 0.25, lane + 0.2, tab_y + 0.25)
            art.via2(lane, tab_y)
            stubs.append((lane, tab_y, caps[name]["top"]))
            pad_right = max(pad_right, lane + 0.2)
            top = max(top, uy + unit_side)
        x = pad_right + 1.5
    right_max = max(right_max, x)
    channels.append((stubs, tracks))

    # stubs, tracks and trunks
    seen = {}
    for index, (stubs, tracks) in enumerate(channels):
        for net in tracks:
            seen.setdefault(net, set()).add(index)
    ports = PORTS.split()
    trunk_nets = [net for net in seen if len(seen[net]) > 1 or net in ports]
    for net in ports:
        if net not in seen:
            sys.exit(f"port {net} has no connection")
    # Each trunk sits near the middle of its own stubs, on the first free slot,
    # which keeps the long vertical wires short and apart.
    spans = {}
    for index, (stubs, tracks) in enumerate(channels):
        for sx, sy, net in stubs:
            if net in trunk_nets:
                xs, ys = spans.setdefault(net, ([], []))
                xs.append(sx)
                ys.append(tracks[net])
    # The capacitor nets keep a free slot between their trunks, because 150 um
    # of neighbouring met4 adds several fF across C1 and C3.
    apart = {net for _, top, bottom, _ in CHANNEL_CAPS for net in (top, bottom)}
    trunk_x, taken = {}, []
    for net in sorted(trunk_nets, key=lambda net: -(max(spans[net][1]) - min(spans[net][1]))):
        xs, ys = spans[net]
        low, high = min(ys) - 1.0, max(ys) + 1.0
        want = round(sorted(xs)[len(xs) // 2] / TRUNK) * TRUNK
        for step in range(2000):
            slot = want + TRUNK * ((step + 1) // 2) * (1 if step % 2 else -1)
            if all(abs(slot - x) >= TRUNK * (1 + (net in apart and other in apart)) - 1e-6 or high < y1 or low > y2
                   for x, y1, y2, other in taken):
                break
        trunk_x[net] = slot
        taken.append((slot, low, high, net))
    trunk_span, track_extent = {}, {}
    for stubs, tracks in channels:
        extent = {}
        for sx, sy, net in stubs:
            ty = tracks[net]
            art.box("met2", sx - 0.15, min(sy, ty) - 0.2, sx + 0.15, max(sy, ty) + 0.2)
            art.via2(sx, ty)
            low, high = extent.get(net, (sx, sx))
            extent[net] = (min(low, sx), max(high, sx))
        for net, (low, high) in extent.items():
            ty = tracks[net]
            if net in trunk_x:
                low, high = min(low, trunk_x[net]), max(high, trunk_x[net])
                art.via3(trunk_x[net], ty)
                span = trunk_span.get(net, (ty, ty))
                trunk_span[net] = (min(span[0], ty), max(span[1], ty))
            high = max(high, low + 0.4)
            art.box("met3", low - 0.2, ty - 0.2, high + 0.2, ty + 0.2)
            track_extent[round(ty, 3)] = (low, high)

    # shields reach from the vss strap at the left as far as either neighbour
    for ty in shields:
        ends = [track_extent[round(ty + step, 3)][1] for step in (-TRACK, TRACK)
                if round(ty + step, 3) in track_extent]
        art.box("met3", 0.8, ty - 0.2, max(ends) + 0.2, ty + 0.2)
        art.via2(1.0, ty)
    for net, (low, high) in trunk_span.items():
        xt = trunk_x[net]
        high = max(high, low + 0.6)
        art.box("met4", xt - 0.2, low - 0.2, xt + 0.2, high + 0.2)
        if net in ports:
            art.label(net, xt, high)

    art.layout.write(path)
    left = min(0.0, min(trunk_x.values()) - 0.4)
    print(f"sh_channel: {right_max - left:.1f} x {top:.1f} um")


if __name__ == "__main__":
    main(sys.argv[1])
