"""Layout of pi, the phase interpolator with its DAC, drawn from the kit's PCells."""

import os
import sys
from pathlib import Path

KLAYOUT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
os.environ.setdefault("KLAYOUT_PATH", str(KLAYOUT))
sys.path += [str(KLAYOUT / "python"), str(KLAYOUT / "python" / "pycell4klayout-api" / "source" / "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "gds" / "pi.gds"

GATPOLY, CONT, NWELL = (5, 0), (6, 0), (31, 0)
M1, V1, M2, V2, M3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
METALS = [M1, M2, M3]
CUTS = {M1: V1, M2: V2}

# rows of the floorplan, bottom to top, in um
VDD_RAIL = (0.0, 1.0)
PMOS_Y, NMOS_Y = 1.6, 3.8
VSS_RAIL = (5.0, 6.2)
SOURCE_TOP = 11.6                      # top of the tail sources' active, under the VBN line
SWITCH_BAR = (12.31, 12.63)            # steering switches' shared source, node X
SWITCH_Y = 13.03
NQ_BUS, NI_BUS = (20.2, 21.2), (21.7, 22.7)
POLARITY_BAR = (22.9, 23.3)
POLARITY_Y = 23.7
TIE_RAIL = (34.7, 35.7)
POLB_TRACK, POL_TRACK = (36.1, 36.5), (36.8, 37.2)
E_BUS, EX_BUS = (37.7, 38.7), (39.2, 40.2)
P_BUS, N_BUS = (40.8, 41.3), (41.7, 42.2)
NPN_Y = 46.35
NPN_RAIL = (55.8, 57.0)
OUTN_BUS, OUTP_BUS = (57.6, 58.6), (59.1, 60.1)
LOAD_Y, COMMON_Y = 61.1, 64.4
EDGE = 63.0

# DAC columns left to right. The thermometer cells alternate about the two fixed half cells,
# so the cells steered to Q at any code keep their centroid near the array's centre.
COLUMN = 4.0
COLUMNS = (["POLI", "MBEIX", "MBEI", "DUMMY"] + [f"C{k}" for k in range(13, 0, -2)] + ["FI", "FQ"]
           + [f"C{k}" for k in range(0, 15, 2)] + ["DUMMY", "MBEQ", "MBEQX", "POLQ"])
# tail widths of the 15 cells and every other size as in the schematic
SOURCE_WIDTH = [9.08, 8.66, 8.23, 7.88, 7.63, 7.46, 7.38, 7.34, 7.38, 7.46, 7.63, 7.88, 8.23, 8.66, 9.08]

# npn slots from the centre outward; each kind's two devices share a centroid
NPN_PITCH, NPN_FIRST = 7.6, 4.6
SLOTS = ["P1", "N1", "XP1", "XN1", "XN2", "XP2", "N2", "P2"]

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("pi")


def layer(spec):
    return layout.layer(*spec)


def snap(value):
    return round(value / 0.005) * 0.005


def box(spec, x1, y1, x2, y2):
    top.shapes(layer(spec)).insert(db.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                                           snap(max(x1, x2)), snap(max(y1, y2))))


def label(spec, text, x, y):
    top.shapes(layout.layer(spec[0], 25)).insert(db.DText(text, snap(x), snap(y)))


def via(lower, x, y, columns=1, rows=1):
    """Cuts from lower to the metal above, centred on (x, y), with both metals enclosing them."""
    upper = METALS[METALS.index(lower) + 1]
    x, y = snap(x), snap(y)
    width, height = 0.19 + 0.41 * (columns - 1), 0.19 + 0.41 * (rows - 1)
    for i in range(columns):
        for j in range(rows):
            cx, cy = x - width / 2 + 0.095 + 0.41 * i, y - height / 2 + 0.095 + 0.41 * j
            box(CUTS[lower], cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)
    for metal in (lower, upper):
        box(metal, x - width / 2 - 0.06, y - height / 2 - 0.06, x + width / 2 + 0.06, y + height / 2 + 0.06)


def stack(x, y, lower, upper, columns=1, rows=1):
    for metal in METALS[METALS.index(lower):METALS.index(upper)]:
        via(metal, x, y, columns, rows)


def vertical(spec, x, y1, y2, width=0.3):
    box(spec, x - width / 2, y1, x + width / 2, y2)


def centre(span):
    return (span[0] + span[1]) / 2


def pcell(name, **parameters):
    return layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in parameters.items()})


def shapes(cell, spec):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*spec)))
    return sorted((item.bbox().to_dtype(layout.dbu) for item in region.each()), key=lambda b: (b.left, b.bottom))


class Mos:
    """A MOS PCell with its active's lower left corner at (x, y), fingers upright."""

    def __init__(self, kind, w, l, ng, x, y):
        cell = pcell(kind, w=f"{w}u", l=f"{l}u", ng=ng)
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
        self.finger = w / ng
        self.bottom, self.top = y, y + self.finger
        self.strips = [x + b.center().x for b in shapes(cell, M1) if b.height() > self.finger - 0.01]
        self.gates = [(x + b.left, x + b.right) for b in shapes(cell, GATPOLY)]

    def gate_bar(self, left=None, right=None):
        """Poly bar over the fingers' ends with contacts, under Metal1 that may reach out to left or right."""
        x1, x2 = self.gates[0][0], self.gates[-1][1]
        if x2 - x1 < 0.31:
            middle = (x1 + x2) / 2
            x1, x2 = middle - 0.155, middle + 0.155
        box(GATPOLY, x1, self.top + 0.18, x2, self.top + 0.50)
        x = x1 + 0.07
        while x + 0.16 <= x2 - 0.07 + 1e-6:
            box(CONT, x, self.top + 0.26, x + 0.16, self.top + 0.42)
            x += 0.36
        box(M1, x1 if left is None else min(x1, left), self.top + 0.21,
            x2 if right is None else max(x2, right), self.top + 0.47)
        return self.top + 0.34

    def tie(self, strips, bar, x1=None, x2=None):
        """Strips run down to a Metal1 bar spanning them."""
        for x in strips:
            box(M1, x - 0.08, bar[1], x + 0.08, self.bottom)
        box(M1, strips[0] - 0.08 if x1 is None else x1, bar[0], strips[-1] + 0.08 if x2 is None else x2, bar[1])

    def drains(self, strips):
        """Via1 on each strip at mid height under one Metal2 bar; returns its height."""
        y = (self.bottom + self.top) / 2
        for x in strips:
            via(M1, x, y)
        box(M2, strips[0] - 0.155, y - 0.155, strips[-1] + 0.155, y + 0.155)
        return y


def taps(rail, x1, x2, step):
    """Substrate ties along a Metal1 rail."""
    cell = pcell("ptap1", w="1u", l="1u")
    x = x1 + 0.5
    while x + 1.0 <= x2 - 0.5:
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, rail[0] + (rail[1] - rail[0] - 1.0) / 2)))
        x += step
    box(M1, x1, rail[0], x2, rail[1])


def inverter(cx, lane_in, lane_out):
    """pmos under nmos with one gate, input from the left lane and output to the right lane."""
    pmos = Mos("pmos", 1, 0.13, 1, cx + 0.9, PMOS_Y)
    nmos = Mos("nmos", 0.5, 0.13, 1, cx + 0.9, NMOS_Y)
    gate_x = pmos.gates[0]
    box(GATPOLY, gate_x[0], pmos.top + 0.18, gate_x[1], nmos.bottom - 0.18)
    box(GATPOLY, cx + 0.53, 3.05, gate_x[1], 3.35)
    box(CONT, cx + 0.6, 3.12, cx + 0.76, 3.28)
    box(M1, lane_in - 0.155, 3.07, cx + 0.81, 3.33)
    via(M1, lane_in, 3.2)
    box(M1, pmos.strips[0] - 0.08, VDD_RAIL[1], pmos.strips[0] + 0.08, pmos.bottom)
    box(M1, nmos.strips[0] - 0.08, nmos.top, nmos.strips[0] + 0.08, VSS_RAIL[0])
    box(M1, nmos.strips[1] - 0.08, pmos.top, nmos.strips[1] + 0.08, nmos.bottom)
    box(M1, nmos.strips[1] - 0.08, 3.07, lane_out + 0.155, 3.33)
    via(M1, lane_out, 3.2)


def source(cx, width, length, ng):
    """A tail source or bleeder under the VBN line, source strips down to the VSS rail."""
    device = Mos("nmos", width, length, ng, cx + 0.8, SOURCE_TOP - width / ng)
    device.gate_bar()
    device.tie(device.strips[0::2], (VSS_RAIL[1] - 0.3, VSS_RAIL[1]))
    return device


def dac_column(cx, k):
    """Cell k: tail source, the switch to Q (on TH) and to I (on its inverse), and the inverter."""
    lane_th, lane_thb = cx + 0.15, cx + 3.35
    tail = source(cx, SOURCE_WIDTH[k], 0.5, 2)
    to_q = Mos("nmos", 6, 0.13, 1, cx + 0.8, SWITCH_Y)
    to_i = Mos("nmos", 6, 0.13, 1, cx + 2.0, SWITCH_Y)
    gate = to_q.gate_bar(left=lane_th - 0.155)
    via(M1, lane_th, gate)
    to_i.gate_bar(right=lane_thb + 0.155)
    via(M1, lane_thb, gate)
    to_q.tie([to_q.strips[0]], SWITCH_BAR, x2=to_i.strips[0] + 0.08)
    to_i.tie([to_i.strips[0]], SWITCH_BAR)

    # node X down to the tail's drain
    drain = tail.drains([tail.strips[1]])
    via(M1, tail.strips[1], centre(SWITCH_BAR))
    vertical(M2, tail.strips[1], drain, centre(SWITCH_BAR))

    # switch drains up to NQ and NI
    for device, bus in ((to_q, NQ_BUS), (to_i, NI_BUS)):
        y = device.drains([device.strips[1]])
        vertical(M2, device.strips[1], y, centre(bus))
        via(M2, device.strips[1], centre(bus))

    vertical(M2, lane_th, -1.0, gate)
    vertical(M2, lane_thb, 3.2, gate)
    inverter(cx, lane_th, lane_thb)
    label(M2, f"TH{k}", lane_th, -0.7)


def emitter_drops(sign):
    """x spans of the npn emitters' Metal2 drops on one side."""
    return [(sign * (NPN_FIRST + slot * NPN_PITCH) - 0.8, sign * (NPN_FIRST + slot * NPN_PITCH) + 0.8)
            for slot in range(len(SLOTS))]


def riser(x, y1, bus, columns=1):
    vertical(M2, x, y1, centre(bus))
    via(M2, x, centre(bus), columns=columns, rows=2 if bus[1] - bus[0] >= 1.0 else 1)


def dac():
    """The DAC row with its polarity inverters and emitter bleeders; returns the columns' lane x."""
    lanes = []
    for index, name in enumerate(COLUMNS):
        cx = -len(COLUMNS) * COLUMN / 2 + index * COLUMN
        lanes.append(cx + 0.15)
        if name.startswith("C"):
            dac_column(cx, int(name[1:]))
        elif name in ("FI", "FQ"):
            half = source(cx, 4.0, 0.5, 1)
            riser(half.strips[1], half.drains([half.strips[1]]), NI_BUS if name == "FI" else NQ_BUS)
        elif name == "DUMMY":
            dummy = Mos("nmos", SOURCE_WIDTH[0], 0.5, 2, cx + 0.8, SOURCE_TOP - SOURCE_WIDTH[0] / 2)
            dummy.gate_bar(left=cx + 0.3)
            dummy.tie(dummy.strips, (VSS_RAIL[1] - 0.3, VSS_RAIL[1]))
            box(M1, cx + 0.3, VSS_RAIL[1], cx + 0.55, SOURCE_TOP + 0.47)
        elif name.startswith("MBE"):
            bleeder = source(cx, 1.0, 2.0, 1)
            bus = {"MBEI": E_BUS, "MBEIX": EX_BUS, "MBEQ": E_BUS, "MBEQX": EX_BUS}[name]
            x = bleeder.strips[1]
            drain = bleeder.drains([x])

            # under an emitter drop of its own node the riser joins that drop and needs no via
            if any(left < x - 0.155 and x + 0.155 < right for left, right in emitter_drops(1 if cx > 0 else -1)):
                vertical(M2, x, drain, centre(bus))
            else:
                riser(x, drain, bus)
        else:
            inverter(cx, cx + 0.15, cx + 3.35)
            vertical(M2, cx + 0.15, -1.0, centre(POL_TRACK))
            via(M2, cx + 0.15, centre(POL_TRACK))
            vertical(M2, cx + 3.35, 3.2, centre(POLB_TRACK))
            via(M2, cx + 3.35, centre(POLB_TRACK))
            label(M2, name, cx + 0.15, -0.7)

    for bus in (NQ_BUS, NI_BUS):
        box(M3, -len(COLUMNS) * COLUMN / 2, bus[0], len(COLUMNS) * COLUMN / 2, bus[1])

    # VBN line over the sources' gate bars, broken over the dummies, whose gates sit on VSS,
    # and bridged over them in Metal3
    ends = [lanes[1] + 0.65]
    for index, name in enumerate(COLUMNS):
        if name == "DUMMY":
            cx = lanes[index] - 0.15
            ends += [cx - 0.5, cx + COLUMN + 0.5]
            for x in (cx - 1.3, cx + COLUMN + 0.7):
                stack(x, SOURCE_TOP + 0.34, M1, M3)
                box(M2, x - 0.155, SOURCE_TOP + 0.09, x + 0.155, SOURCE_TOP + 0.59)
            box(M3, cx - 1.455, SOURCE_TOP + 0.185, cx + COLUMN + 0.855, SOURCE_TOP + 0.495)
    ends.append(lanes[-2] + 0.65 + 2.68)
    for left, right in zip(ends[0::2], ends[1::2]):
        box(M1, left, SOURCE_TOP + 0.21, right, SOURCE_TOP + 0.47)
    label(M1, "VBN", ends[2] + 0.5, SOURCE_TOP + 0.34)
    taps(VSS_RAIL, -EDGE, EDGE, 6.0)
    label(M1, "VSS", -EDGE + 0.5, centre(VSS_RAIL))
    box(M1, -len(COLUMNS) * COLUMN / 2, VDD_RAIL[0], len(COLUMNS) * COLUMN / 2, VDD_RAIL[1])
    box(NWELL, -len(COLUMNS) * COLUMN / 2, VDD_RAIL[0] - 0.4, len(COLUMNS) * COLUMN / 2, PMOS_Y + 1.35)
    well_tap = pcell("ntap1", w="1u", l="1u")
    for index in range(0, len(COLUMNS), 3):
        x = -len(COLUMNS) * COLUMN / 2 + index * COLUMN + 2.2
        top.insert(db.DCellInstArray(well_tap.cell_index(), db.DTrans(x, VDD_RAIL[0])))
    label(M1, "VDD", -len(COLUMNS) * COLUMN / 2 + 0.5, centre(VDD_RAIL))
    return lanes


def polarity_switch(x, drain_bus, source_bus, gate_track, lanes, outward):
    """160u polarity switch: drains up to an emitter bus, sources down to NI or NQ, gate to its track."""
    switch = Mos("nmos", 160, 0.13, 16, x, POLARITY_Y)
    end = switch.gates[0][0] - 0.8 if outward < 0 else switch.gates[-1][1] + 0.8
    gate = switch.gate_bar(left=end - 0.155, right=end + 0.155)
    via(M1, end, gate)
    riser(end, gate, gate_track)
    switch.tie(switch.strips[0::2], POLARITY_BAR)
    drain = switch.drains(switch.strips[1::2])

    # risers keep clear of the emitter drops that come down from the npn row
    for strip in switch.strips[1::2]:
        if all(strip + 0.5 < left or strip - 0.5 > right for left, right in emitter_drops(outward)):
            riser(strip, drain, drain_bus)
    for lane in lanes:
        if switch.strips[0] + 0.2 < lane < switch.strips[-1] - 0.2:
            via(M1, lane, centre(POLARITY_BAR))
            vertical(M2, lane, centre(source_bus), centre(POLARITY_BAR))
            via(M2, lane, centre(source_bus), rows=2)


def npn(x, mirror, collector_bus, base_bus, emitter_bus):
    """npn13G2 with Nx=4 turned upright: collector up to its output bus, base and emitter down."""
    cell = pcell("npn13G2", Nx=4)
    trans = db.DTrans(1, mirror, x, NPN_Y)
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    base, collector = [trans * b for b in sorted(shapes(cell, (8, 2)), key=lambda b: b.bottom)]
    emitter = trans * max(shapes(cell, M2), key=lambda b: b.area())
    outward = 1 if base.center().x > x else -1

    via(M1, collector.center().x, collector.top - 0.3)
    riser(collector.center().x, collector.top - 0.3, collector_bus)

    base_x = base.center().x + 0.06 * outward
    via(M1, base_x, base.bottom + 0.3)
    riser(base_x, base.bottom + 0.3, base_bus)

    box(M2, emitter.left, centre(emitter_bus), emitter.right, emitter.bottom)
    via(M2, emitter.center().x, centre(emitter_bus), columns=3, rows=2)


def core():
    """Both interpolating halves, mirrored about the output axis, and the load resistors."""
    for side, sign in (("I", -1), ("Q", 1)):
        p, n = f"{side}P", f"{side}N"
        for slot, name in enumerate(SLOTS):
            kind = name.rstrip("12")
            output = OUTN_BUS if kind in ("P", "XN") else OUTP_BUS
            base = P_BUS if kind.endswith("P") else N_BUS
            emitter = EX_BUS if kind.startswith("X") else E_BUS
            npn(sign * (NPN_FIRST + slot * NPN_PITCH), sign > 0, output, base, emitter)
        width = NPN_FIRST + 7 * NPN_PITCH + 1.0
        for bus in (E_BUS, EX_BUS, POLB_TRACK, POL_TRACK):
            box(M3, sign * 1.0, bus[0], sign * width, bus[1])
        for bus, name in ((P_BUS, p), (N_BUS, n)):
            box(M3, sign * 1.0, bus[0], sign * (EDGE + 1.0), bus[1])
            label(M3, name, sign * (EDGE + 0.5), centre(bus))
    taps(NPN_RAIL, -EDGE, EDGE, 6.0)
    taps(TIE_RAIL, -EDGE, EDGE, 6.0)
    for bus, name in ((OUTN_BUS, "OUTN"), (OUTP_BUS, "OUTP")):
        box(M3, -(NPN_FIRST + 7 * NPN_PITCH + 2.0), bus[0], NPN_FIRST + 7 * NPN_PITCH + 2.0, bus[1])
        label(M3, name, 0.0, centre(bus))

    # loads: one common resistor from VCC to LOAD, one from LOAD to each output
    load = pcell("rppd", w="4u", l="1.58u")
    common = pcell("rppd", w="10u", l="4.73u")
    for x, bus in ((-4.6, OUTP_BUS), (0.6, OUTN_BUS)):
        top.insert(db.DCellInstArray(load.cell_index(), db.DTrans(x, LOAD_Y)))
        for offset in (0.8, 2.0, 3.2):
            via(M1, x + offset, LOAD_Y - 0.28)
            riser(x + offset, LOAD_Y - 0.28, bus)
    top.insert(db.DCellInstArray(common.cell_index(), db.DTrans(-5.0, COMMON_Y)))
    box(M1, -4.58, LOAD_Y + 1.71, 4.58, COMMON_Y - 0.13)
    box(M1, -6.0, COMMON_Y + 4.86, 6.0, COMMON_Y + 5.9)
    label(M1, "VCC", 0.0, COMMON_Y + 5.5)


def supplies():
    """VSS straps at both edges join the three tie rails."""
    for sign in (-1, 1):
        x = sign * (EDGE - 0.5)
        vertical(M2, x, VSS_RAIL[0], NPN_RAIL[1], width=0.8)
        for rail in (VSS_RAIL, TIE_RAIL, NPN_RAIL):
            via(M1, x, centre(rail), rows=2)


def main():
    lanes = dac()
    for sign, (inner, outer) in ((-1, ("I", "IX")), (1, ("Q", "QX"))):
        source_bus = NI_BUS if sign < 0 else NQ_BUS
        for offset, bus, track in ((13.54, E_BUS, POLB_TRACK), (25.54, EX_BUS, POL_TRACK)):
            x = offset if sign > 0 else -offset - 8.46
            polarity_switch(x, bus, source_bus, track, lanes, sign)
    core()
    supplies()
    OUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUT))


if __name__ == "__main__":
    main()
