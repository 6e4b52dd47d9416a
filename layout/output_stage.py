import atexit
import os
import shutil
import sys
import tempfile

kit = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout"
sys.path += [kit + "/python", kit + "/python/pycell4klayout-api/source/python"]

# give each run a temporary folder of its own, because the kit's PCell library writes and deletes
# fixed file names there at import, and two builds at once made one of them fail
tempfile.tempdir = tempfile.mkdtemp(prefix="output_stage_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

import pya
import sg13g2_pycell_lib  # noqa: F401, registers the SG13_dev library


METAL1, METAL2, METAL3, METAL4, METAL5 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0)
VIA1, VIA2, VIA3, VIA4 = (19, 0), (29, 0), (49, 0), (66, 0)
TOPVIA1, TOPMETAL1, TOPVIA2, TOPMETAL2 = (125, 0), (126, 0), (133, 0), (134, 0)
CONTACT, POLY, NWELL, THICKOX = (6, 0), (5, 0), (31, 0), (44, 0)
METAL5_PIN, METAL5_TEXT = (67, 2), (67, 25)

VIA = 0.19
UNIT_GAP = 2.0
TRACK_PITCH = 1.0
TRUNK_PITCH = 1.0
SEGMENT_GAP = 6.0
ROW_GAP = 2.0


class Unit:
    """A run of fingers of one device, drawn as one kit cell."""

    def __init__(self, kind, width, length, fingers, gate, source, drain):
        self.kind = kind
        self.width = width
        self.length = length
        self.fingers = fingers
        self.gate = gate
        self.source = source
        self.drain = drain


def nmos(width, length, fingers, gate, source, drain):
    return Unit("nmosHV", width, length, fingers, gate, source, drain)


def pmos(width, length, fingers, gate, source, drain):
    return Unit("pmosHV", width, length, fingers, gate, source, drain)


def mirror(units):
    return units + list(reversed(units))


def split(device, halves):
    """The same device cut into runs of the given finger counts."""
    return [Unit(device.kind, device.width, device.length, count, device.gate, device.source, device.drain)
            for count in halves]


def interdigitate(a, b, units_each, fingers, dummy):
    """ABBA runs of a and b with one dummy finger at each end."""
    pattern = []
    for index in range(units_each):
        pattern += [a, b] if index % 2 == 0 else [b, a]
    runs = split(dummy, [1]) + [Unit(d.kind, d.width, d.length, fingers, d.gate, d.source, d.drain) for d in pattern]
    return runs + split(dummy, [1])


def rows():
    # ea_p input pair
    xp1 = nmos(15, 1.2, 2, "FB", "TAILP", "pload1")
    xp2 = nmos(15, 1.2, 2, "IN", "TAILP", "pload2")
    ea_p = [("VSS", interdigitate(xp1, xp2, 8, 2, nmos(15, 1.2, 1, "VSS", "VSS", "VSS")))]

    # ea_n input pair, in a well on its tail
    xn1 = pmos(30, 1.2, 2, "FB", "TAILN", "nload1")
    xn2 = pmos(30, 1.2, 2, "IN", "TAILN", "nload2")
    ea_n = [("TAILN", interdigitate(xn1, xn2, 6, 2, pmos(30, 1.2, 1, "TAILN", "TAILN", "TAILN")))]

    # n loads with every copy, the array spread about the diodes' centroid
    def nload(gate, drain, count):
        return nmos(1, 3, count, gate, "VSS", drain)
    left = [nload("nload1", "nbit4", 8), nload("nload1", "nbit3", 4), nload("nload1", "nbit2", 2),
            nload("nload1", "nbit1", 1), nload("nload1", "nfixed", 11), nload("nload2", "ncascode6", 8),
            nload("nload1", "ncascode9", 7), nload("nload1", "nload1", 11), nload("nload2", "nload2", 11)]
    right = [nload("nload2", "nload2", 11), nload("nload1", "nload1", 11), nload("nload1", "ncascode9", 7),
             nload("nload2", "ncascode6", 8), nload("nload1", "nfixed", 11), nload("nload1", "nbit1", 1),
             nload("nload1", "nbit2", 2), nload("nload1", "nbit3", 4), nload("nload1", "nbit4", 8)]
    middle = [nload("nload1", "nmirrorcas", 1), nload("nload1", "pbias", 1), nload("nload1", "pload1", 1),
              nload("nload2", "pload1", 1), nload("nload1", "nfixed", 1), nload("nload1", "nbit0", 1),
              nload("nload1", "pload2", 1), nload("nload2", "pload2", 1), nload("nload2", "pbias", 1),
              nload("nload2", "nmirrorcas", 1)]
    n_loads = [("VSS", left + middle + right)]

    # p loads with every copy
    def pload(gate, drain, count):
        return pmos(1, 2, count, gate, "VDD", drain)
    half = [pload("pload1", "pgate", 10), pload("pload2", "pcascode6", 3), pload("pload1", "pload1", 11),
            pload("pload2", "pload2", 11), pload("pload1", "pcascode9", 1)]
    p_loads = [("VDD", half + [pload("pload1", "nbias", 1), pload("pload1", "nload1", 1),
                               pload("pload2", "nload1", 1), pload("pload1", "nload2", 1),
                               pload("pload2", "nload2", 1), pload("pload2", "nbias", 1)]
                + list(reversed(half)))]

    # n-side stack and p-side stack feed, with the cascodes and their bias
    xp8 = nmos(4, 6, 4, "pmirror", "VSS", "pm8")
    xp7 = nmos(4, 6, 4, "pmirror", "VSS", "pm7")
    xn12 = nmos(2.5, 3, 2, "nstack", "ngate", "ncascode")
    xn10 = nmos(2.5, 3, 2, "nstack", "nmid", "nstack")
    xp8c = nmos(4, 1, 2, "nbiasmid", "pm8", "pstack")
    n_stack = [("VSS", [xp8c, xp8, xp7, xp8, xp8c, nmos(4, 1, 2, "nbiasmid", "pm7", "pmirror"), xn12, xn10, xn12,
                        nmos(4, 1, 1, "nbias", "ncascode6", "nmirror"),
                        nmos(4, 1, 1, "nbias", "ncascode9", "nstack"),
                        nmos(5, 0.5, 2, "READY", "ncascode", "VDD"),
                        nmos(0.5, 1, 1, "nbias", "nbiasmid", "nbias"),
                        nmos(1, 6, 1, "nbiasmid", "VSS", "nbiasmid")])]

    # p-side stack and n-side stack feed, each stack device in a well on its own source
    xn8 = pmos(4, 4, 4, "nmirror", "VDD", "nm8")
    xn7 = pmos(4, 4, 4, "nmirror", "VDD", "nm7")
    xn8c = pmos(4, 1, 4, "nmirrorcas", "nm8", "nstack")
    p_stack = [("VDD", [xn8c, xn8, xn7, xn8, xn8c, pmos(4, 1, 4, "nmirrorcas", "nm7", "nmirror"),
                        pmos(1, 4, 1, "nmirrorcas", "VDD", "nmirrorcas"),
                        pmos(4, 1, 1, "pbias", "pcascode6", "pmirror"),
                        pmos(4, 1, 1, "pbias", "pcascode9", "pstack"),
                        pmos(5, 0.5, 2, "READYB", "pcascode", "VSS"),
                        pmos(1.3, 1, 1, "pbias", "pbiasmid", "pbias"),
                        pmos(1, 2, 2, "pbiasmid", "VDD", "pbiasmid")]),
               ("pgate", [pmos(5, 3, 2, "pstack", "pgate", "pcascode")]),
               ("pmid", [pmos(5, 3, 2, "pstack", "pmid", "pstack")]),
               ("pgate", [pmos(5, 3, 2, "pstack", "pgate", "pcascode")])]

    # n output device with its sense copy and M11 at the centroid
    x32 = nmos(12.5, 1.6, 20, "ngate", "VSSO", "OUT")
    x32s = nmos(12.5, 1.6, 1, "ngate", "VSS", "SENSE")
    dummy_n = nmos(12.5, 1.6, 1, "VSS", "VSS", "VSS")
    n_output = [("VSS", [dummy_n, x32, x32s, nmos(12.5, 1.6, 2, "nmid", "VSS", "nmid"), x32s, x32, dummy_n])]

    # p output device with M11P at the centroid
    x31 = pmos(4.5, 0.6, 40, "pgate", "VDD", "OUT")
    dummy_p = pmos(4.5, 0.6, 1, "VDD", "VDD", "VDD")
    p_output = [("VDD", [dummy_p, x31, pmos(4.5, 0.6, 2, "pmid", "VDD", "pmid"), x31, dummy_p])]

    # trim switches, nulling, ready clamp
    n_small = [("VSS", [nmos(4, 0.45, 1, "VDD", "nfixed", "ngate"),
                        nmos(0.5, 0.45, 1, "TN0", "nbit0", "ngate"),
                        nmos(0.5, 0.45, 1, "TN1", "nbit1", "ngate"),
                        nmos(1, 0.45, 1, "TN2", "nbit2", "ngate"),
                        nmos(2, 0.45, 1, "TN3", "nbit3", "ngate"),
                        nmos(4, 0.45, 1, "TN4", "nbit4", "ngate"),
                        nmos(1, 0.5, 1, "VDD", "ngate", "ncomp"),
                        nmos(0.5, 0.45, 1, "READY", "VSS", "READYB"),
                        nmos(0.5, 2, 1, "READYB", "VSS", "ngate")])]
    p_small = [("VDD", [pmos(2, 0.5, 1, "VSS", "pgate", "pcomp"),
                        pmos(1, 0.45, 1, "READY", "VDD", "READYB"),
                        pmos(1, 2, 1, "READY", "VDD", "pgate")]
                + [pmos(1, 0.45, 1, "TP%d" % bit, "VDD", "VDD") for bit in range(5)])]

    return [ea_p, p_loads, ea_n, n_loads, n_stack, p_stack, n_output, p_output, n_small, p_small]


CAPACITORS = [("ncomp", "OUT", 65.2, 3), ("pcomp", "OUT", 56.6, 2)]
PORTS = ["VDD", "VSS", "VSSO", "IN", "FB", "OUT", "SENSE", "TAILN", "TAILP", "TN4", "TN3", "TN2", "TN1", "TN0",
         "TP4", "TP3", "TP2", "TP1", "TP0", "READY"]


def snap(value):
    return round(value / 0.005) * 0.005


class Drawing:

    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("output_stage")
        self.variants = {}
        self.landings = []
        self.trunk_extent = {}
        self.offset = 0.0

    def layer(self, pair):
        return self.layout.layer(pair[0], pair[1])

    def box(self, pair, x0, y0, x1, y1):
        y0, y1 = y0 + self.offset, y1 + self.offset
        box = pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.top.shapes(self.layer(pair)).insert(box)

    def square(self, pair, x, y, size):
        self.box(pair, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def array(self, pair, x, y, count, size, pitch):
        start = -(count - 1) * pitch / 2
        for column in range(count):
            for row in range(count):
                self.square(pair, x + start + column * pitch, y + start + row * pitch, size)

    def cell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.variants[key]

    def place(self, cell, x, y):
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(snap(x), snap(y + self.offset)))))

    def shapes(self, cell, pair):
        return sorted((shape.dbbox() for shape in cell.shapes(self.layer(pair)).each()), key=lambda box: box.left)

    # a landing is a stub of some layer that a track of its net must reach at x
    def land(self, net, x, stub):
        layer, bottom = stub
        self.landings.append((net, x, (layer, bottom + self.offset)))

    def via1_stack(self, x, y, upto):
        self.square(VIA1, x, y, VIA)
        self.square(METAL2, x, y, 0.4)
        if upto >= 3:
            self.square(VIA2, x, y, VIA)
            self.square(METAL3, x, y, 0.4)

    def unit(self, unit, x):
        params = {"w": "%gu" % (unit.width * unit.fingers), "l": "%gu" % unit.length, "ng": str(unit.fingers)}
        cell = self.cell(unit.kind, params)
        self.place(cell, x, 0)
        active = max(self.shapes(cell, (1, 0)), key=lambda box: box.area())
        stripes = [box for box in self.shapes(cell, METAL1) if box.height() >= unit.width - 0.001]
        fingers = [box for box in self.shapes(cell, POLY)]
        width, right = unit.width, x + active.right

        # gate strap above the fingers
        bar = width + 0.30
        for finger in fingers:
            self.box(POLY, x + finger.left, width, x + finger.right, bar + 0.05)
        gate_right = x + fingers[-1].right
        self.box(POLY, x - 0.75, bar, gate_right, bar + 0.36)
        self.box(METAL1, x - 0.75, bar + 0.05, gate_right, bar + 0.31)
        contact = x - 0.65
        while contact + 0.16 <= gate_right - 0.07:
            self.box(CONTACT, contact, bar + 0.10, contact + 0.16, bar + 0.26)
            contact += 0.36
        self.square(VIA1, x - 0.45, bar + 0.18, VIA)
        self.box(METAL2, x - 0.55, bar + 0.03, x - 0.35, bar + 0.33)
        self.land(unit.gate, x - 0.45, (METAL2, bar + 0.03))

        # drains on metal2 at mid finger
        middle = width / 2
        drains = stripes[1::2]
        for stripe in drains:
            centre = x + stripe.center().x
            self.square(METAL1, centre, middle, 0.29)
            self.square(VIA1, centre, middle, VIA)
        self.box(METAL2, x + drains[0].center().x - 0.2, middle - 0.2, x + drains[-1].center().x + 0.2, middle + 0.2)
        tap = x + drains[len(drains) // 2].center().x
        self.box(METAL2, tap - 0.15, middle - 0.2, tap + 0.15, middle + 0.2)
        self.land(unit.drain, tap, (METAL2, middle - 0.2))

        # sources down to a metal1 bar, out on metal3 beside the device
        for stripe in stripes[0::2]:
            self.box(METAL1, x + stripe.left, -0.40, x + stripe.right, 0.05)
        self.box(METAL1, x + stripes[0].left, -0.85, right + 0.75, -0.35)
        self.via1_stack(right + 0.55, -0.6, 3)
        self.land(unit.source, right + 0.55, (METAL3, -0.8))
        return right + 0.75, width + 0.66

    def row(self, segments, origin, body_kind):
        x = origin
        tops = []
        for body, units in segments:
            start = x
            for unit in units:
                x += 0.75
                right, top = self.unit(unit, x)
                tops.append(top)
                x = right + UNIT_GAP - 0.75
            end = x - UNIT_GAP + 0.75
            self.body(body, body_kind, start, end, max(tops))
            x = end + SEGMENT_GAP
        return x, max(tops)

    def body(self, net, kind, start, end, top):
        self.box(THICKOX, start - 1.2, -0.7, end + 1.0, top + 0.5)
        if kind == "nmos":
            self.place(self.cell("ptap1", {"w": "%gu" % snap(end - start + 2.0), "l": "0.5u"}), start - 2.0, -2.35)
            tap_y = -2.1
        else:
            self.place(self.cell("ntap1", {"w": "%gu" % snap(end - start + 2.0), "l": "1u"}), start - 2.0, -3.0)
            tap_y = -2.5
            ceiling = top + 0.8
            if top > 16.0:
                self.place(self.cell("ntap1", {"w": "%gu" % snap(end - start + 2.0), "l": "1u"}), start - 2.0, top + 1.0)
                self.via1_stack(start - 1.5, top + 1.5, 3)
                ceiling = top + 2.5
            self.box(NWELL, start - 2.4, -3.5, end + 1.2, ceiling)
        self.via1_stack(start - 1.5, tap_y, 3)
        self.land(net, start - 1.5, (METAL3, tap_y - 0.2))

    def channel(self, top, trunks):
        """Tracks on metal4 above a row, one a net, each running left to its trunk."""
        nets = []
        for net, _, _ in self.landings:
            if net not in nets:
                nets.append(net)
        track = {net: top + 1.2 + index * TRACK_PITCH for index, net in enumerate(nets)}
        for net, x, (layer, bottom) in self.landings:
            y = track[net]
            if layer == METAL2:
                self.box(METAL2, x - 0.1, bottom, x + 0.1, y + 0.2)
                self.square(VIA2, x, y, VIA)
                self.square(METAL3, x, y, 0.4)
            else:
                self.box(METAL3, x - 0.15, bottom, x + 0.15, y + 0.2)
            self.square(VIA3, x, y, VIA)
        for net in nets:
            y = track[net]
            reach = max(x for name, x, _ in self.landings if name == net)
            self.box(METAL4, trunks[net] - 0.3, y - 0.2, reach + 0.3, y + 0.2)
            self.square(VIA4, trunks[net], y, VIA)
            self.extend(net, y)
        self.landings = []
        return top + 1.2 + len(nets) * TRACK_PITCH

    def extend(self, net, y):
        low, high = self.trunk_extent.get(net, (y, y))
        self.trunk_extent[net] = (min(low, y), max(high, y))


def nets_of(all_rows):
    names = list(PORTS)
    for plate, bottom, _, _ in CAPACITORS:
        for net in (plate, bottom):
            if net not in names:
                names.append(net)
    for segments in all_rows:
        for body, units in segments:
            for net in [body] + [n for unit in units for n in (unit.gate, unit.source, unit.drain)]:
                if net not in names:
                    names.append(net)
    return names


def main(path):
    drawing = Drawing()
    all_rows = rows()
    names = nets_of(all_rows)
    trunks = {net: index * TRUNK_PITCH for index, net in enumerate(names)}
    origin = len(names) * TRUNK_PITCH + 6.0

    # capacitors below the rows, bottom plates out on the left, top plates up through topmetal2
    y = 0.0
    for plate, bottom, size, count in CAPACITORS:
        cell = drawing.cell("cmim", {"w": "%gu" % size, "l": "%gu" % size})
        for index in range(count):
            left = origin + index * (size + 3.0)
            drawing.place(cell, left, y)
            drawing.array(TOPVIA2, left + size / 2, y + size / 2, 6, 0.9, 1.96)
            if index:
                drawing.box(METAL5, left - 3.0, y - 0.6, left, y + size + 0.6)
        right = origin + count * (size + 3.0) - 3.0
        centre = y + size / 2

        drawing.box(METAL5, origin - 4.0, y, origin - 0.5, y + 4.0)
        drawing.array(VIA4, origin - 2.25, y + 2.0, 4, VIA, 0.6)
        drawing.box(METAL4, trunks[bottom] - 0.3, y + 1.0, origin - 0.5, y + 3.0)
        drawing.square(VIA4, trunks[bottom], y + 2.0, VIA)
        drawing.extend(bottom, y + 2.0)

        landing = right + 4.0 + 5.85
        drawing.box(TOPMETAL2, origin + size / 2 - 5.85, centre - 5.85, landing + 5.85, centre + 5.85)
        drawing.box(TOPMETAL1, landing - 5.85, centre - 5.85, landing + 5.85, centre + 5.85)
        drawing.array(TOPVIA2, landing, centre, 6, 0.9, 1.96)
        drawing.array(TOPVIA1, landing, centre, 6, 0.42, 0.9)
        drawing.box(METAL5, landing - 3.0, centre - 3.0, landing + 3.0, centre + 3.0)
        drawing.array(VIA4, landing, centre, 4, VIA, 0.6)
        drawing.box(METAL4, trunks[plate] - 0.3, centre - 1.0, landing + 1.5, centre + 1.0)
        drawing.square(VIA4, trunks[plate], centre, VIA)
        drawing.extend(plate, centre)
        y += size + 8.0

    # device rows, each with its channel above
    y += 6.0
    for segments in reversed(all_rows):
        kind = segments[0][1][0].kind[:4]
        drawing.offset = y + 3.5
        _, top = drawing.row(segments, origin, kind)
        drawing.offset = 0.0
        y = drawing.channel(y + 3.5 + top, trunks) + ROW_GAP

    # trunks on metal5, with the ports labelled at their top
    for net in names:
        low, high = drawing.trunk_extent[net]
        x = trunks[net]
        drawing.box(METAL5, x - 0.25, low - 0.3, x + 0.25, high + 2.0)
        if net in PORTS:
            drawing.box(METAL5_PIN, x - 0.25, high + 1.0, x + 0.25, high + 2.0)
            drawing.top.shapes(drawing.layer(METAL5_TEXT)).insert(pya.DText(net, pya.DTrans(pya.DVector(x, high + 1.5))))

    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    drawing.layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/output_stage.gds")
