"""Draws a solved cell with klayout.db on the kit's layers."""

import klayout.db as kdb

from . import template as tp
from .grid import METAL2_CAP, METAL2_HALF, ROWS, STRIP_CAP, VIA_PAD
from .rules import value
from .schematic import SUPPLIES

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal1.text": (8, 25),
    "Via1": (19, 0), "Metal2": (10, 0), "prBoundary": (189, 0),
}

CONTACT_HALF = value("Cnt.a") // 2
GATE_HALF = value("Gat.a") // 2
WIRE_HALF = value("M1.a") // 2
CUT_HALF = value("V1.a") // 2
ACTIV_BEYOND_CONTACT = CONTACT_HALF + value("Cnt.c")


def box(left, bottom, right, top):
    return kdb.Box(left, bottom, right, top)


class Drawing:
    def __init__(self, cell, solution):
        self.cell = cell
        self.solution = solution
        self.width = solution.sites * tp.SITE_WIDTH
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(cell.name)
        self.index = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}
        self.metal1 = {}
        self.metal2 = {}
        self.devices = {device.name: device for device in cell.devices}

    def add(self, layer, shape):
        self.top.shapes(self.index[layer]).insert(shape)

    def wire(self, net, shape, layer="Metal1"):
        target = self.metal1 if layer == "Metal1" else self.metal2
        target.setdefault(net, kdb.Region()).insert(shape)

    def draw(self):
        self.frame()
        self.devices_and_contacts()
        self.poly_band()
        self.routing()
        self.nets_and_pins()
        return self.layout

    def frame(self):
        width = self.width
        self.add("prBoundary", box(0, 0, width, tp.ROW_HEIGHT))
        self.wire("VSS", box(0, -tp.RAIL_HALF, width, tp.RAIL_HALF))
        self.wire("VDD", box(0, tp.ROW_HEIGHT - tp.RAIL_HALF, width, tp.ROW_HEIGHT + tp.RAIL_HALF))
        self.add("Activ", box(0, tp.SUB_BAR[0], width, tp.SUB_BAR[1]))
        self.add("Activ", box(0, tp.WELL_BAR[0], width, tp.WELL_BAR[1]))

        # pSD overhangs the cell side so that the bars and PMOS keep their enclosure at a row end
        overhang = tp.PSD_OVERHANG
        self.add("pSD", box(-overhang, tp.SUB_BAR_PSD[0], width + overhang, tp.SUB_BAR_PSD[1]))
        self.add("pSD", box(-overhang, tp.P_PSD[0], width + overhang, tp.P_PSD[1]))
        self.add("NWell", box(-tp.NWELL_OVERHANG, tp.NWELL[0], width + tp.NWELL_OVERHANG, tp.NWELL[1]))
        for x in tp.tie_columns(width):
            for y in (0, tp.ROW_HEIGHT):
                self.add("Cont", box(x - CONTACT_HALF, y - CONTACT_HALF, x + CONTACT_HALF, y + CONTACT_HALF))

    def devices_and_contacts(self):
        solution = self.solution
        plain_left = {right: left for left, right, contacted in solution.shares if not contacted}
        plain_right = {left: right for left, right, contacted in solution.shares if not contacted}
        for name, (gate, _) in solution.devices.items():
            device = self.devices[name]
            x = 40 + tp.X_STEP * gate
            reach = tp.CONTACT_OFFSET + ACTIV_BEYOND_CONTACT
            left = 40 + tp.X_STEP * solution.devices[plain_left[name]][0] if name in plain_left else x - reach
            right = 40 + tp.X_STEP * solution.devices[plain_right[name]][0] if name in plain_right else x + reach
            bottom, top = tp.activ_span(device.kind, device.width)
            self.add("Activ", box(left, bottom, right, top))
            cap = value("Gat.c")
            if device.kind == "n":
                self.add("GatPoly", box(x - GATE_HALF, bottom - cap, x + GATE_HALF, tp.GATE_CONTACT_Y))
            else:
                self.add("GatPoly", box(x - GATE_HALF, tp.GATE_CONTACT_Y, x + GATE_HALF, top + cap))
        for kind, column, net, rows in solution.contacts:
            x = tp.X_STEP * column
            ys = [ROWS[row] for row in rows]
            for y in ys:
                self.add("Cont", box(x - CONTACT_HALF, y - CONTACT_HALF, x + CONTACT_HALF, y + CONTACT_HALF))
            self.wire(net, box(x - WIRE_HALF, min(ys) - STRIP_CAP, x + WIRE_HALF, max(ys) + STRIP_CAP))

    def poly_band(self):
        band = self.solution.band
        for h in sorted(band):
            if band.get(h - 1) == band[h]:
                continue
            end = h
            while band.get(end + 1) == band[h]:
                end += 1
            self.add("GatPoly", box(40 * h - GATE_HALF, tp.POLY_BAND[0], 40 * end + GATE_HALF, tp.POLY_BAND[1]))
        for column, _ in self.solution.gate_contacts:
            x = tp.X_STEP * column
            y = tp.GATE_CONTACT_Y
            self.add("Cont", box(x - CONTACT_HALF, y - CONTACT_HALF, x + CONTACT_HALF, y + CONTACT_HALF))

    def routing(self):
        solution = self.solution
        for (column, row), net in solution.nodes.items():
            x, y = tp.X_STEP * column, ROWS[row]
            self.wire(net, box(x - WIRE_HALF, y - WIRE_HALF, x + WIRE_HALF, y + WIRE_HALF))
        for column, row, net in solution.horizontal:
            x, y = tp.X_STEP * column, ROWS[row]
            self.wire(net, box(x - WIRE_HALF, y - WIRE_HALF, x + tp.X_STEP + WIRE_HALF, y + WIRE_HALF))
        for column, row, net in solution.vertical:
            x = tp.X_STEP * column
            self.wire(net, box(x - WIRE_HALF, ROWS[row] - WIRE_HALF, x + WIRE_HALF, ROWS[row + 1] + WIRE_HALF))
        for column, net in solution.rail_edges:
            x = tp.X_STEP * column
            if net == "VSS":
                self.wire(net, box(x - WIRE_HALF, 0, x + WIRE_HALF, ROWS[0] + WIRE_HALF))
            else:
                self.wire(net, box(x - WIRE_HALF, ROWS[-1] - WIRE_HALF, x + WIRE_HALF, tp.ROW_HEIGHT))
        for column, row, net in solution.access:
            x, y = tp.X_STEP * column, ROWS[row]
            self.wire(net, box(x - VIA_PAD[0], y - VIA_PAD[1], x + VIA_PAD[0], y + VIA_PAD[1]))
        for column, row, net in solution.vias:
            x, y = tp.X_STEP * column, ROWS[row]
            self.add("Via1", box(x - CUT_HALF, y - CUT_HALF, x + CUT_HALF, y + CUT_HALF))
            self.wire(net, box(x - VIA_PAD[0], y - VIA_PAD[1], x + VIA_PAD[0], y + VIA_PAD[1]))
        for (column, row), net in solution.metal2.items():
            x, y = tp.X_STEP * column, ROWS[row]
            self.wire(net, box(x - METAL2_HALF, y - METAL2_CAP, x + METAL2_HALF, y + METAL2_CAP), "Metal2")
        for column, row, net in solution.metal2_edges:
            x = tp.X_STEP * column
            self.wire(net, box(x - METAL2_HALF, ROWS[row] - METAL2_CAP, x + METAL2_HALF, ROWS[row + 1] + METAL2_CAP), "Metal2")
        for column, row, net in solution.metal2_across:
            x, y = tp.X_STEP * column, ROWS[row]
            self.wire(net, box(x, y - METAL2_HALF, x + tp.METAL2_PITCH, y + METAL2_HALF), "Metal2")

    def nets_and_pins(self):
        shorts = kdb.Region()
        nets = sorted(self.metal1)
        for i, net in enumerate(nets):
            for other in nets[i + 1:]:
                shorts += self.metal1[net].merged() & self.metal1[other].merged()
        if not shorts.is_empty():
            raise ValueError(f"{self.cell.name}: Metal1 of two nets overlaps at {shorts.bbox()}")
        for net in nets:
            region = self.metal1[net].merged()
            self.add_region("Metal1", region)
            if net in self.cell.ports:
                self.add_region("Metal1.pin", region)
        for net, region in sorted(self.metal2.items()):
            self.add_region("Metal2", region.merged())
        for net in self.cell.ports:
            self.add("Metal1.text", kdb.Text(net, self.label_point(net)))

    def label_point(self, net):
        if net == "VSS":
            return kdb.Trans(self.width // 2, 0)
        if net == "VDD":
            return kdb.Trans(self.width // 2, tp.ROW_HEIGHT)
        points = sorted((column, row) for column, row, other in self.solution.access if other == net)
        if not points:
            raise ValueError(f"{self.cell.name}: pin {net} has no access point to label")
        column, row = points[0]
        return kdb.Trans(tp.X_STEP * column, ROWS[row])

    def add_region(self, layer, region):
        for polygon in region.each():
            self.add(layer, polygon)


def draw(cell, solution):
    for net in cell.ports:
        if net not in SUPPLIES and not any(other == net for _, _, other in solution.access):
            raise ValueError(f"{cell.name}: pin {net} has no access point")
    return Drawing(cell, solution).draw()
