# lna_core: drawn core of the 24 GHz LNA, from the kit's PCells (run by make layout)
import os

import pya

# device sizes, keyed by schematic instance
SIZES = {
    "match_in.Cin": ("21.5u", "21.5u"),
    "stage1.Q1a": 10,
    "stage1.Q1b": 10,
    "stage1.Q2a": 10,
    "stage1.Q2b": 10,
    "stage1.Cb2": ("30u", "30u"),
    "stage1.Rb2": ("0.5u", "5u"),
    "stage1.Cs1a": ("58u", "58u"),
    "stage1.Cs1b": ("58u", "58u"),
    "stage1.Rs1": ("10u", "0.5u"),
    "stage1.Rc1": ("1u", "0.8u"),
    "stage1.Qc1a": 1,
    "stage1.Qc1b": 1,
    "stage2.Cc": ("15.6u", "15.6u"),
    "stage2.Q3": 10,
    "stage2.Q4": 10,
    "stage2.Cb4": ("30u", "30u"),
    "stage2.Rb4": ("0.5u", "5u"),
    "stage2.Cs2a": ("58u", "58u"),
    "stage2.Cs2b": ("58u", "58u"),
    "stage2.Rs2": ("23u", "0.5u"),
    "stage2.Rs": ("10u", "0.9u"),
    "stage2.Qc3a": 1,
    "stage2.Qc3b": 1,
    "stage2.Rc2": ("1u", "8u"),
    "mirror1.Qr": 1,
    "mirror1.Qr2": 1,
    "mirror1.Rr": ("0.5u", "190u"),
    "mirror1.Re": ("100u", "0.5u"),
    "mirror1.Rb1": ("0.5u", "19u"),
    "mirror1.Cr": ("30u", "30u"),
    "mirror2.Qr": 1,
    "mirror2.Rr": ("0.5u", "190u"),
    "mirror2.Re": ("1u", "0.96u"),
    "mirror2.Rb3": ("0.5u", "19u"),
    "mirror2.Cr": ("30u", "30u"),
    "match_out.Cout": ("5.5u", "5.5u"),
    "match_out.Cp2": ("3.3u", "3.3u"),
    "match_out.Ro": ("0.5u", "3.6u"),
    "Rtop": ("1u", "24u"),
    "Qdiode": 1,
    "Rbottom": ("1u", "60u"),
    "Cvcb": ("10u", "10u"),
    "Cbulk1": ("73u", "73u"),
    "Cbulk2": ("73u", "73u"),
    "Cbulk3": ("73u", "73u"),
    "Cbulk4": ("73u", "73u"),
    "Cbulk5": ("73u", "73u"),
    "Cbulk6": ("73u", "73u"),
    "Cbulk7": ("73u", "73u"),
    "Cbulk8": ("73u", "73u"),
    "Rdamp": ("50u", "0.5u"),
}

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("lna_core")

METALS = ["M1", "M2", "M3", "M4", "M5", "TM1", "TM2"]
DRAWING = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0),
           "TM1": (126, 0), "TM2": (134, 0)}
PIN = {name: (layer, 2) for name, (layer, _) in DRAWING.items()}
LEF_NAMES = {"M1": "Metal1", "M2": "Metal2", "M3": "Metal3", "M4": "Metal4", "M5": "Metal5",
             "TM1": "TopMetal1", "TM2": "TopMetal2"}

# LEF direction and use of each port
PORTS = {
    "RFIN": ("INPUT", "SIGNAL"),
    "RFOUT": ("OUTPUT", "SIGNAL"),
    "VCC": ("INOUT", "POWER"),
    "GND": ("INOUT", "GROUND"),
    "IB1": ("INPUT", "SIGNAL"),
    "IB2": ("INPUT", "SIGNAL"),
    "BX": ("INOUT", "SIGNAL"),
    "B1": ("INOUT", "SIGNAL"),
    "E1": ("INOUT", "SIGNAL"),
    "C1": ("INOUT", "SIGNAL"),
    "S1": ("INOUT", "SIGNAL"),
    "E3": ("INOUT", "SIGNAL"),
    "C2": ("INOUT", "SIGNAL"),
    "S2": ("INOUT", "SIGNAL"),
}
pins = []

# via between METALS[i] and METALS[i + 1]: layer, size, space, enclosure
VIAS = [((19, 0), 0.19, 0.29, 0.06), ((29, 0), 0.19, 0.29, 0.06),
        ((49, 0), 0.19, 0.29, 0.06), ((66, 0), 0.19, 0.29, 0.06),
        ((125, 0), 0.42, 0.42, 0.42), ((133, 0), 0.9, 1.06, 0.5)]

# floorplan, in um from the south-west corner
WIDTH = 331.0
HEIGHT = 346.0
DEVICE_ROW = 36.0
SOUTH_BUS = (7.0, 10.0)
VCB_BUS = (50.0, 51.5)
CAP_BUS = (95.0, 97.0)
ROW_A = 174.0
LANE = 181.0
VCC_BUS = (184.0, 189.0)
ROW_B = 191.0
ROW_C = 269.0


def microns(text):
    return float(text.rstrip("u"))


def rect(metal, x1, y1, x2, y2, layer=None):
    layer = layer or DRAWING[metal]
    box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(layout.layer(*layer)).insert(box)


def via_array(index, x1, y1, x2, y2):
    layer, size, space, margin = VIAS[index]
    pitch = size + space
    columns = max(1, int((x2 - x1 - 2 * margin + space) / pitch + 1e-6))
    rows = max(1, int((y2 - y1 - 2 * margin + space) / pitch + 1e-6))
    left = round(((x1 + x2) - (columns * pitch - space)) / 2, 3)
    bottom = round(((y1 + y2) - (rows * pitch - space)) / 2, 3)
    for column in range(columns):
        for row in range(rows):
            x = left + column * pitch
            y = bottom + row * pitch
            rect(None, x, y, x + size, y + size, layer)


def stack(lower, upper, x1, y1, x2, y2):
    x1, x2 = min(x1, x2), max(x1, x2)
    y1, y2 = min(y1, y2), max(y1, y2)
    low, high = METALS.index(lower), METALS.index(upper)
    for index in range(low, high + 1):
        rect(METALS[index], x1, y1, x2, y2)
    for index in range(low, high):
        via_array(index, x1, y1, x2, y2)


def pin(metal, name, x1, y1, x2, y2):
    pins.append((name, metal, pya.DBox(x1, y1, x2, y2)))
    rect(metal, x1, y1, x2, y2)
    rect(metal, x1, y1, x2, y2, PIN[metal])
    text = pya.DText(name, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2))
    top.shapes(layout.layer(*PIN[metal])).insert(text)


def place(cell, x, y, rotation=0):
    transform = pya.DCplxTrans(1, rotation, False, x, y)
    top.insert(pya.DCellInstArray(cell.cell_index(), transform))
    return transform


def npn(name, x, y, flipped=False):
    """Place an npn13G2 with its first emitter at (x, y); flipped is R180."""
    count = SIZES[name]
    cell = layout.create_cell("npn13G2", "SG13_dev", {"Nx": count})
    transform = place(cell, x, y, 180 if flipped else 0)
    last = (count - 1) * 1.85
    collector_top = 1.46 if count > 1 else 1.25
    local = {
        "C": pya.DBox(-0.925, 1.02, last + 0.925, collector_top),
        "B": pya.DBox(-0.975, -1.26, last + 0.975, -1.02),
        "E": pya.DBox(-0.925, -0.785, last + 0.925, 0.77),
    }
    return {terminal: transform * box for terminal, box in local.items()}


def mim(name, x, y, anchor="ll"):
    """Place a cmim by one fixed corner (ll, lr, ul, ur) so that a resized MIM grows away from its wires."""
    width, length = SIZES[name]
    w, l = microns(width), microns(length)
    left = x - w if anchor[1] == "r" else x
    bottom = y - l if anchor[0] == "u" else y
    cell = layout.create_cell("cmim", "SG13_dev", {"w": width, "l": length})
    place(cell, left, bottom)
    return pya.DBox(left, bottom, left + w, bottom + l)


def rppd(name, x, y):
    """Place an rppd with its body's lower left at (x, y); returns its two contact boxes."""
    width, length = SIZES[name]
    w, l = microns(width), microns(length)
    cell = layout.create_cell("rppd", "SG13_dev", {"w": width, "l": length, "b": 0})
    place(cell, x, y)
    return (pya.DBox(x + 0.02, y - 0.43, x + w - 0.02, y - 0.13),
            pya.DBox(x + 0.02, y + l + 0.13, x + w - 0.02, y + l + 0.43))


def standby_clamp(upper, lower, collector):
    """Two diode-connected HBTs in series from a cascode midpoint to the south ground bus.

    The upper diode's base and collector join the midpoint through the CE device's
    collector Metal1 below, and the lower one's emitter drops to the bus on Metal3.
    """
    for device in (upper, lower):
        left = device["B"].left - 2.0
        rect("M1", left, device["B"].bottom, device["B"].right, device["B"].top)
        rect("M1", left, device["C"].bottom, device["C"].right, device["C"].top)
        rect("M1", left, device["B"].bottom, left + 0.8, device["C"].top)
    left = upper["B"].left - 2.0
    rect("M1", left, collector.top - 0.4, left + 0.8, upper["B"].bottom)
    # The PCell brings each emitter up to Metal2 itself.
    x, y = on_grid(upper["E"].center().x), on_grid(upper["E"].center().y)
    link = lower["B"].left - 2.0
    rect("M2", x - 0.5, y - 0.3, link + 0.8, y + 0.3)
    via_array(0, link, y - 0.3, link + 0.8, y + 0.3)
    x, y = on_grid(lower["E"].center().x), on_grid(lower["E"].center().y)
    rect("M2", x - 0.7, y - 0.6, x + 0.7, y + 0.6)
    via_array(1, x - 0.7, y - 0.6, x + 0.7, y + 0.6)
    rect("M3", x - 0.7, SOUTH_BUS[0], x + 0.7, y + 0.6)


def on_grid(value):
    return round(value * 200) / 200


def ptap(x, y):
    cell = layout.create_cell("ptap1", "SG13_dev", {"w": "2u", "l": "2u"})
    place(cell, x, y)
    stack("M1", "M3", x + 0.2, y + 0.2, x + 1.8, y + 1.8)


def ground_tongue(plate, bus_y):
    """Metal5 from the middle of a MIM's bottom plate to the Metal5 ground bus at bus_y."""
    x1, x2 = plate.center().x - 4, plate.center().x + 4
    if plate.top < bus_y:
        rect("M5", x1, plate.top - 1, x2, bus_y)
    else:
        rect("M5", x1, plate.bottom + 1, x2, bus_y)


# ground: Metal3 bus along the south, Metal5 bus under the capacitor rows, Metal4 trunks between them
rect("M3", 11, SOUTH_BUS[0], 329, SOUTH_BUS[1])
rect("M5", 0, CAP_BUS[0], 329, CAP_BUS[1])
for left in (11.0, 326.0):
    rect("M4", left, SOUTH_BUS[0], left + 3, CAP_BUS[1])
    stack("M3", "M4", left, SOUTH_BUS[0], left + 3, SOUTH_BUS[1])
    stack("M4", "M5", left, CAP_BUS[0], left + 3, CAP_BUS[1])
pin("M5", "GND", 0, CAP_BUS[0], 3, CAP_BUS[1])
for left in (30.0, 88.0, 146.0, 214.0, 300.0):
    ptap(left, 7.5)

# input match: RFIN on TopMetal1 to the top plate, BX from the bottom plate
cin = mim("match_in.Cin", 16, 54)
rect("TM1", 0, 66, cin.left + 3, 70)
pin("TM1", "RFIN", 0, 66, 2, 70)
rect("M5", 0, 56, cin.left + 1, 60)
stack("M5", "TM2", 0, 56, 4, 60)
pin("TM2", "BX", 0, 56, 3, 60)

# mirror 1 reference, beside Q1
# Both Rr are drawn straight, because a bent rppd that no PCell drew reads longer in LVS.
qr1 = npn("mirror1.Qr", 17.5, DEVICE_ROW)
qr1b = npn("mirror1.Qr2", 10, DEVICE_ROW)
references = (qr1, qr1b)
rr1_bottom, rr1_top = rppd("mirror1.Rr", 5.0, 48.0)
rb1_bottom, rb1_top = rppd("mirror1.Rb1", 24.0, 26.0)
re1_bottom, re1_top = rppd("mirror1.Re", 14.0, 20.0)

# IB1: collectors, Rr, Rb1, Cr and the pin
for device in references:
    middle = device["C"].center().x
    rect("M1", middle - 0.5, device["C"].top - 0.1, middle + 0.5, 46)
rect("M1", 0, 45, 28, 46)
rect("M1", 5.0, 45, 5.5, rr1_bottom.top)
rect("M1", rb1_top.left, rb1_top.bottom, rb1_top.right, 45.5)
stack("M1", "M3", 0, 44.5, 2.5, 46.5)
pin("M3", "IB1", 0, 44.5, 2, 46.5)
stack("M1", "TM1", 25, 44, 28, 47)
cr1 = mim("mirror1.Cr", 47, 54)
rect("TM1", 25, 44, 49.5, 47)
rect("TM1", 47.5, 44, 49.5, cr1.bottom + 3)
ground_tongue(cr1, CAP_BUS[1])

# RB1: Rr's far end back down to both bases
rect("M1", 5.0, rr1_top.bottom, 9.5, rr1_top.top + 0.6)
stack("M1", "M3", 7.5, rr1_top.bottom - 0.5, 9.5, rr1_top.top + 1.0)
rect("M3", 8, 29, 9, rr1_top.top)
stack("M1", "M3", 7.5, 28, 9.5, 30)
rect("M1", 8, 28.5, qr1["B"].right, 29.5)
for device in references:
    middle = device["B"].center().x
    rect("M1", middle - 0.95, 28.5, middle - 0.3, device["B"].bottom + 0.1)

# ER1: emitter bars down to Re, Re to ground
rect("M2", qr1b["E"].center().x - 0.1, re1_top.bottom, qr1["E"].center().x + 0.8, re1_top.top + 1.0)
for device in references:
    middle = device["E"].center().x
    rect("M2", middle - 0.1, re1_top.bottom, middle + 0.8, device["E"].top - 0.1)
stack("M1", "M2", 16.2, re1_top.bottom, 17.4, re1_top.top + 1.0)
for left in (re1_bottom.left, re1_bottom.right - 3):
    rect("M1", left, SOUTH_BUS[0], left + 3, re1_bottom.top)
    stack("M1", "M3", left, SOUTH_BUS[0], left + 3, SOUTH_BUS[1])

# stage 1: Q1a and Q1b in one row, Q2a and Q2b flipped so that C1 leaves south and CB north
q1a = npn("stage1.Q1a", 30, DEVICE_ROW)
q1b = npn("stage1.Q1b", 55, DEVICE_ROW)
q2a = npn("stage1.Q2a", 100, DEVICE_ROW, flipped=True)
q2b = npn("stage1.Q2b", 125, DEVICE_ROW, flipped=True)

# B1: base strips, Rb1 and the pin
rect("M1", 25.5, 34.0, q1b["B"].right, q1a["B"].top)
rect("M1", rb1_bottom.left, 25.2, 26.5, 25.9)
rect("M1", 25.5, 25.2, 26.5, 34.5)
rect("M1", q1b["B"].right - 1, 29, 78.5, 34.5)
stack("M1", "TM2", 75.5, 29, 78.5, 32)
rect("TM2", 75.5, 0, 78.5, 32)
pin("TM2", "B1", 75, 0, 79, 4)

# E1: emitter bars to the pin, 3 um of Metal2 each
for device in (q1a, q1b):
    middle = device["E"].center().x
    rect("M2", middle - 1.5, 27.5, middle + 1.5, device["E"].top)
rect("M2", q1a["E"].center().x - 1.5, 27.5, q1b["E"].center().x + 1.5, 30.5)
stack("M2", "TM2", 47.5, 26.5, 52.5, 31.5)
rect("TM2", 48, 0, 52, 31.5)
pin("TM2", "E1", 48, 0, 52, 4)

# X1: Q1 collectors to the Q2 emitters on Metal2
for device in (q1a, q1b):
    rect("M1", device["C"].left, device["C"].bottom, device["C"].right, 38.9)
    via_array(0, device["C"].left + 0.3, 37.6, device["C"].right - 0.3, 38.7)
rect("M2", q1a["C"].left, 37.6, q2b["E"].right, 38.7)
for device in (q2a, q2b):
    for offset in (2.0, 9.0, 16.0):
        rect("M2", device["E"].left + offset, device["E"].top - 0.1, device["E"].left + offset + 1, 38.7)

# standby clamp on X1, north of Q1a
qc1a = npn("stage1.Qc1a", 34, 44.5)
qc1b = npn("stage1.Qc1b", 42, 44.5)
standby_clamp(qc1a, qc1b, q1a["C"])

# CB1: Q2 bases and Rb2
for device in (q2a, q2b):
    for offset in (0.5, 5.5, 12.5, 17.5):
        rect("M1", device["B"].left + offset, device["B"].bottom, device["B"].left + offset + 0.6, 42)
rect("M1", q2a["B"].left, 41, 130.5, 42)
rb2_bottom, rb2_top = rppd("stage1.Rb2", 130.0, 42.5)
rect("M1", rb2_bottom.left, 41, rb2_bottom.right, rb2_bottom.top)

# C1: Q2 collectors to the pin and to Cc's top plate
rect("M1", q2a["C"].left, 33.9, q2b["C"].right, q2a["C"].top)
rect("M1", q2b["C"].right - 1, 32.2, 132, 34)
stack("M1", "TM2", 129.5, 32.2, 132, 34.7)
rect("TM2", 129, 0, 132, 34)
pin("TM2", "C1", 128.5, 0, 132.5, 4)
cc = mim("stage2.Cc", 138, 11)
rect("TM1", 129, 31, 140.5, 33.5)
rect("TM1", 138.5, cc.bottom + 3, 140.5, 33.5)

# Rc1: beside the C1 pin, S1 end back to its strap on Metal2
rc1_bottom, rc1_top = rppd("stage1.Rc1", 133.5, 29.5)
rect("M1", 132, 32.2, rc1_top.right, 34)
rect("M1", rc1_top.left, rc1_top.bottom, rc1_top.right, 34)
rect("M1", rc1_bottom.left, 2, rc1_bottom.right, rc1_bottom.top)
stack("M1", "M2", rc1_bottom.left, 2, rc1_bottom.right, 4)
rect("M2", rc1_bottom.left, 2, 163.5, 4)
stack("M2", "TM2", 159.5, 1, 163.5, 5)

# CB1 decoupling, Cb2
cb2 = mim("stage1.Cb2", 100, 54)
stack("M1", "TM1", 110, 41, 113, 44)
rect("TM1", 110, 41, 113, cb2.bottom + 3)
ground_tongue(cb2, CAP_BUS[1])

# VCB bus on Metal2
rect("M2", 129.5, VCB_BUS[0], 306, VCB_BUS[1])
rect("M1", rb2_top.left, rb2_top.bottom, rb2_top.right, VCB_BUS[1])
stack("M1", "M2", 129.5, VCB_BUS[0], 131, VCB_BUS[1])

# mirror 2 reference, beside Q3
qr2 = npn("mirror2.Qr", 172, DEVICE_ROW)
rr2_bottom, rr2_top = rppd("mirror2.Rr", 171.75, 48.0)
rb3_bottom, rb3_top = rppd("mirror2.Rb3", 177.5, 26.0)
re2_bottom, re2_top = rppd("mirror2.Re", 165.0, 20.0)

# IB2: collector, Rr, Rb3, Cr and the pin on the north edge
rect("M1", 171.5, qr2["C"].top - 0.1, 172.5, rr2_bottom.top)
rect("M1", 168.6, 45, 183, 46)
rect("M1", rb3_top.left, rb3_top.bottom, rb3_top.right, 45.5)
stack("M1", "M4", 168.6, 44.3, 170.8, 46.5)
rect("M4", 169.7, 44.3, 170.7, HEIGHT)
pin("M4", "IB2", 169.7, HEIGHT - 2, 170.7, HEIGHT)
stack("M1", "TM1", 180, 44, 183, 47)
cr2 = mim("mirror2.Cr", 180, 54)
rect("TM1", 180, 44, 183, cr2.bottom + 3)
ground_tongue(cr2, CAP_BUS[1])

# RB2: Rr's far end back down to the base
rect("M1", rr2_top.left, rr2_top.bottom, 174.5, rr2_top.top + 0.6)
stack("M1", "M3", 172.5, rr2_top.bottom - 0.5, 174.5, rr2_top.top + 1.0)
rect("M3", 173, 29, 174, rr2_top.top)
stack("M1", "M3", 172.5, 28, 174.5, 30)
rect("M1", 171.5, 28, 174.5, 29)
rect("M1", 171.5, 28, 172.5, qr2["B"].bottom + 0.1)

# ER2: emitter bar down to Re, Re to ground
rect("M2", 170.3, re2_top.bottom, 171.3, qr2["E"].top - 0.1)
rect("M1", re2_top.left, re2_top.bottom, 171.3, re2_top.top)
stack("M1", "M2", 168.8, re2_top.bottom, 171.3, re2_top.top + 1.0)
rect("M1", re2_bottom.left, SOUTH_BUS[0], re2_bottom.left + 2, re2_bottom.top)
stack("M1", "M3", re2_bottom.left, SOUTH_BUS[0], re2_bottom.left + 3, SOUTH_BUS[1])

# stage 2: Q3 beside its reference, Q4 flipped like Q2
q3 = npn("stage2.Q3", 183, DEVICE_ROW)
q4 = npn("stage2.Q4", 228, DEVICE_ROW, flipped=True)

# B3: base strips, Rb3 and Cc's bottom plate
rect("M1", 178.8, 34.0, q3["B"].right, q3["B"].top)
rect("M1", rb3_bottom.left, 25.2, 179.8, 25.9)
rect("M1", 178.8, 25.2, 179.8, 34.5)
stack("M1", "M5", 178.8, 25.2, 181.8, 28.2)
rect("M5", cc.left + 2, 15, 181.8, 17)
rect("M5", 179.8, 15, 181.8, 28.2)

# EQ: emitter bar down to the ballast Rs; E3: Rs to the pin
# Every piece is as small as it carries, since each fF here detunes Le2.
rs_bottom, rs_top = rppd("stage2.Rs", 186.0, 27.0)
rect("M2", 189.5, rs_top.bottom, 192.5, q3["E"].top)
rect("M1", 189.5, rs_top.bottom, 192.5, rs_top.top + 0.9)
via_array(0, 189.5, rs_top.bottom, 192.5, rs_top.top + 0.9)
rect("M1", 189, 24.2, 193, rs_bottom.top)
stack("M1", "TM2", 189, 24.2, 193, rs_bottom.bottom)
rect("TM2", 189, 0, 193, rs_bottom.bottom)
pin("TM2", "E3", 189, 0, 193, 4)

# X3: Q3 collector to the Q4 emitter
rect("M1", q3["C"].left, q3["C"].bottom, q3["C"].right, 38.9)
via_array(0, q3["C"].left + 0.3, 37.6, q3["C"].right - 0.3, 38.7)
rect("M2", q3["C"].left, 37.6, q4["E"].right, 38.7)
for offset in (2.0, 9.0, 16.0):
    rect("M2", q4["E"].left + offset, q4["E"].top - 0.1, q4["E"].left + offset + 1, 38.7)

# standby clamp on X3, north of Q3
qc3a = npn("stage2.Qc3a", 190, 44.5)
qc3b = npn("stage2.Qc3b", 198, 44.5)
standby_clamp(qc3a, qc3b, q3["C"])

# CB2: Q4 base to Cb4 and Rb4
for offset in (0.5, 5.5, 12.5, 17.5):
    rect("M1", q4["B"].left + offset, q4["B"].bottom, q4["B"].left + offset + 0.6, 42)
rect("M1", q4["B"].left, 41, 233.5, 42)
rb4_bottom, rb4_top = rppd("stage2.Rb4", 233.0, 42.5)
rect("M1", rb4_bottom.left, 41, rb4_bottom.right, rb4_bottom.top)
rect("M1", rb4_top.left, rb4_top.bottom, rb4_top.right, VCB_BUS[1])
stack("M1", "M2", 232.5, VCB_BUS[0], 234, VCB_BUS[1])
cb4 = mim("stage2.Cb4", 222, 54)
stack("M1", "TM1", 222, 41, 225, 44)
rect("TM1", 222, 41, 225, cb4.bottom + 3)
ground_tongue(cb4, CAP_BUS[1])

# C2: Q4 collector to the pin, Cp2 and Cout
rect("M1", q4["C"].left, 33.9, q4["C"].right, q4["C"].top)
rect("M1", q4["C"].right - 1, 32.2, 235, 34)
stack("M1", "TM2", 232.5, 32.2, 235, 34.7)
rect("TM2", 232, 0, 235, 34)
pin("TM2", "C2", 231.5, 0, 235.5, 4)
cp2 = mim("match_out.Cp2", 240, 14)
cout = mim("match_out.Cout", 257, 14)
rect("TM1", 232, 31, 259.5, 33.5)
rect("TM1", cp2.left + 0.5, cp2.center().y, cp2.right - 0.5, 33.5)
rect("TM1", 257.5, cout.bottom + 2, 259.5, 33.5)
rect("M5", cp2.left + 0.5, SOUTH_BUS[0], cp2.right - 0.5, cp2.center().y)
stack("M3", "M5", 240.5, SOUTH_BUS[0], 244.5, SOUTH_BUS[1])

# Rc2: beside the C2 pin, S2 end back to its strap on Metal2
rc2_bottom, rc2_top = rppd("stage2.Rc2", 236.5, 23.87)
rect("M1", 235, 32.2, rc2_top.right, 34)
rect("M1", rc2_top.left, rc2_top.bottom, rc2_top.right, 34)
rect("M1", rc2_bottom.left, 2, rc2_bottom.right, rc2_bottom.top)
stack("M1", "M2", rc2_bottom.left, 2, rc2_bottom.right, 4)
rect("M2", 178, 2, rc2_bottom.right, 4)
stack("M2", "TM2", 178, 1, 182, 5)

# RFOUT: Cout's bottom plate to the east edge, Ro to ground
rect("M5", cout.left + 1, 15, 272, 17)
stack("M1", "TM2", 268, 14, 272, 18)
rect("TM2", 268, 14.75, WIDTH, 17.25)
pin("TM2", "RFOUT", WIDTH - 3, 14.75, WIDTH, 17.25)
ro_bottom, ro_top = rppd("match_out.Ro", 275.0, 12.0)
rect("M1", 268, ro_top.bottom, ro_top.right, ro_top.top)
rect("M1", 274.5, SOUTH_BUS[0], 276.5, ro_bottom.top)
stack("M1", "M3", 274, SOUTH_BUS[0], 277, SOUTH_BUS[1])

# cascode bias: Rtop from VCC, diode, Rbottom to ground, Cvcb
cvcb = mim("Cvcb", 264, 54)
stack("M2", "TM1", 265, VCB_BUS[0], 268, 52.8)
rect("TM1", 265, VCB_BUS[0], 268, cvcb.bottom + 3)
ground_tongue(cvcb, CAP_BUS[1])
qdiode = npn("Qdiode", 305, 46)
rect("M1", 302, qdiode["B"].bottom, 302.8, VCB_BUS[1])
rect("M1", 302, qdiode["B"].bottom, qdiode["B"].right, qdiode["B"].top)
rect("M1", 302, qdiode["C"].bottom, qdiode["C"].right, qdiode["C"].top)
rect("M1", 304.5, qdiode["C"].top - 0.1, 305.5, VCB_BUS[1])
stack("M1", "M2", 302, VCB_BUS[0], 306, VCB_BUS[1])
rbottom_bottom, rbottom_top = rppd("Rbottom", 320.0, 44.0)
rect("M2", qdiode["E"].left, 45.3, 321.2, 46.7)
rect("M2", 319.8, 41.5, 321.2, 46.7)
stack("M1", "M2", 319.8, 41.5, 321.2, rbottom_bottom.top)
stack("M1", "M5", 319, rbottom_top.bottom, 322, CAP_BUS[1])
rtop_bottom, rtop_top = rppd("Rtop", 293.0, 56.0)
rect("M1", rtop_bottom.left, VCB_BUS[0], rtop_bottom.right, rtop_bottom.top)
stack("M1", "M2", 292.5, VCB_BUS[0], 294.5, VCB_BUS[1])
stack("M1", "TM2", 292, rtop_top.bottom, 296, rtop_top.bottom + 4)
rect("TM2", 292, rtop_top.bottom, 296, VCC_BUS[1])

# bypass row: Cs1a, Cs1b, Cs2a, Cs2b hang from ROW_A
cs1a = mim("stage1.Cs1a", 16, ROW_A, "ul")
cs1b = mim("stage1.Cs1b", 169, ROW_A, "ur")
cs2a = mim("stage2.Cs2a", 175, ROW_A, "ul")
cs2b = mim("stage2.Cs2b", 328, ROW_A, "ur")
for plate in (cs1a, cs1b, cs2a, cs2b):
    ground_tongue(plate, CAP_BUS[0])

# S1 and S2: plates joined in the lane above, strapped down to their pins on TopMetal2
# The lane bars keep 2 um off the plates, since a closer bar forms a TopMetal1 notch (TM1.b).
rect("TM1", 20, 176, 165, 178)
rect("TM1", 20, ROW_A - 3, 23, 178)
rect("TM1", 162, ROW_A - 3, 165, 178)
rect("TM1", 160, cs1b.bottom + 3, 163, 96)
stack("TM1", "TM2", 159.5, 96, 163.5, 99.5)
rect("TM2", 159.5, 0, 163.5, 99.5)
pin("TM2", "S1", 159.5, 0, 163.5, 4)
rect("TM1", 179, 176, 324, 178)
rect("TM1", 179, ROW_A - 3, 182, 178)
rect("TM1", 321, ROW_A - 3, 324, 178)
rect("TM1", 178.5, cs2a.bottom + 3, 181.5, 96)
stack("TM1", "TM2", 178, 96, 182, 99.5)
rect("TM2", 178, 0, 182, 99.5)
pin("TM2", "S2", 178, 0, 182, 4)

# supply lane: Rs1, Rs2, Rdamp and the VCC bus on TopMetal2
rect("TM2", 0, VCC_BUS[0], 329, VCC_BUS[1])
pin("TM2", "VCC", 0, VCC_BUS[0], 3, VCC_BUS[1])
for name, left in (("stage1.Rs1", 60.0), ("stage2.Rs2", 200.0)):
    low, high = rppd(name, left, LANE)
    right = left + microns(SIZES[name][0])
    rect("M1", left, 177, left + 3.5, low.top)
    stack("M1", "TM1", left, 176, left + 3.5, 179.0)
    rect("M1", right - 3.5, high.bottom, right, VCC_BUS[1])
    stack("M1", "TM2", right - 3.5, VCC_BUS[0], right, VCC_BUS[1])
damp_low, damp_high = rppd("Rdamp", 100.0, LANE)
stack("M1", "M5", 100.5, 177, 106.5, damp_low.top)
rect("M5", 100.5, ROW_A, max(cs1b.left + 3, 106.5), 177)
stack("M1", "M5", 100.5, damp_high.bottom, 106.5, 186)
rect("M5", 100.5, 185, 106.5, ROW_B + 1)

# bulk rows: Cbulk1..8, top plates on VCC, bottom plates on DAMP
columns = (16.0, 94.0, 175.0, 253.0)
row_b = [mim("Cbulk%d" % (index + 1), left, ROW_B) for index, left in enumerate(columns)]
row_c = [mim("Cbulk%d" % (index + 5), left, ROW_C) for index, left in enumerate(columns)]
for lower, upper in zip(row_b, row_c):
    middle = lower.left + 10
    rect("TM1", middle, lower.top - 3, middle + 4, upper.bottom + 3)
    rect("M5", middle + 20, lower.top - 1, middle + 30, upper.bottom + 1)
    rect("TM1", middle, 186, middle + 4, lower.bottom + 3)
    stack("TM1", "TM2", middle, 186, middle + 4, VCC_BUS[1])
for row in (row_b, row_c):
    for left_plate, right_plate in zip(row, row[1:]):
        middle = left_plate.center().y
        rect("M5", left_plate.right - 1, middle - 5, right_plate.left + 1, middle + 5)

layout.write("build/gds/lna_core.gds")


# LEF abstract
# Every metal that the core uses is obstructed over the whole block but for
# the pins, because no wire of the level above may cross the RF core.
def lef_rect(box):
    return "RECT %.3f %.3f %.3f %.3f ;" % (box.left, box.bottom, box.right, box.top)


def write_lef(path):
    block = pya.DBox(0, 0, WIDTH, HEIGHT)
    if not top.dbbox().inside(block):
        raise RuntimeError("drawn core %s is larger than the block %s" % (top.dbbox(), block))
    if sorted(name for name, _, _ in pins) != sorted(PORTS):
        raise RuntimeError("drawn pins %s are not the ports %s" % (sorted(name for name, _, _ in pins), sorted(PORTS)))
    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             "MACRO lna_core", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", "  FOREIGN lna_core 0 0 ;",
             "  SIZE %.3f BY %.3f ;" % (WIDTH, HEIGHT), "  SYMMETRY X Y ;"]
    for name, metal, box in pins:
        direction, use = PORTS[name]
        lines += ["  PIN %s" % name, "    DIRECTION %s ;" % direction, "    USE %s ;" % use,
                  "    PORT", "      LAYER %s ;" % LEF_NAMES[metal], "        " + lef_rect(box),
                  "    END", "  END %s" % name]

    lines.append("  OBS")
    unit = layout.dbu
    for metal in METALS:
        drawn = pya.Region(top.begin_shapes_rec(layout.layer(*DRAWING[metal])))
        if drawn.is_empty():
            continue
        free = pya.Region(block.to_itype(unit))
        for _, pin_metal, box in pins:
            if pin_metal == metal:
                free -= pya.Region(box.to_itype(unit))
        lines.append("    LAYER %s ;" % LEF_NAMES[metal])
        for piece in free.decompose_trapezoids_to_region(pya.Polygon.TD_htrapezoids).each():
            if not piece.is_box():
                raise RuntimeError("obstruction on %s is not a rectangle: %s" % (metal, piece))
            lines.append("      " + lef_rect(piece.bbox().to_dtype(unit)))
    lines += ["  END", "END lna_core", "", "END LIBRARY"]

    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as lef:
        lef.write("\n".join(lines) + "\n")


write_lef("build/lef/lna_core.lef")
