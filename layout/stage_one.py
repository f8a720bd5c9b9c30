import os
import sys

KLAYOUT = os.environ.get("KLAYOUT_PATH") or os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path += [os.path.join(KLAYOUT, "python"), os.path.join(KLAYOUT, "python/pycell4klayout-api/source/python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]
PINS = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2), "Metal5": (67, 2),
        "TopMetal1": (126, 2)}
SPACE = {"Metal1": 0.18, "GatPoly": 0.18, "TopMetal1": 1.64}
SCRATCH = pya.Layout()


# DRAWING HELPERS

class Drawing:
    """One top cell. Every wire is tagged with its net so that check() finds shorts and spacing slips early."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.nets = {}
        self.tags = {}

    def box(self, layer, x1, y1, x2, y2, net=None, trans=pya.DTrans(), draw=True):
        shape = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)).transformed(trans)
        if draw:
            self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(shape)
        if net is not None:
            self.nets.setdefault((layer, net), pya.Region()).insert(shape.to_itype(self.layout.dbu))
        return shape

    def via(self, x, y, first, last, net):
        """Stacked vias between two metals (1 is Metal1), with landing pads."""
        low, high = min(first, last), max(first, last)
        for level in range(low, high + 1):
            half = 0.145 if level in (low, high) else 0.195
            self.box(METALS[level - 1], x - half, y - half, x + half, y + half, net)
            if level < high:
                self.box(VIAS[level - 1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def wire(self, layer, points, net, width=0.2):
        half = width / 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half, net)

    def label(self, metal, box, text):
        layer = self.layout.layer(*PINS[metal])
        self.cell.shapes(layer).insert(box)
        self.cell.shapes(layer).insert(pya.DText(text, pya.DTrans(box.center().x, box.center().y)))

    def pin(self, net, box, kind, tag):
        self.tags[tag] = (net, box, kind)

    def at(self, tag, position=None):
        """A via point on a pin: along a bar at its centre plus position, on a strip at height position."""
        net, box, kind = self.tags[tag]
        if kind == "h":
            return box.center().x + (position or 0.0), box.center().y
        low, high = box.bottom + 0.145, box.top - 0.145
        return box.center().x, min(max(box.center().y if position is None else position, low), high)

    def link(self, net, layer, points, start=1, end=1, width=0.2):
        """A wire on one metal through points (pin tags or coordinates), with via stacks at its two ends."""
        points = [self.at(*point) if isinstance(point[0], str) else point for point in points]
        self.via(*points[0], start, layer, net)
        self.wire(METALS[layer - 1], points, net, width)
        self.via(*points[-1], layer, end, net)
        return points

    def lane(self, net, y, pins, reach=(), layers=(2, 3), tall=False):
        """A horizontal wire at y on the upper metal, reached from each pin by a vertical on the lower one.
        A short vertical is widened for the minimum area, or with tall made narrow and 0.5 um long instead."""
        low, high = layers
        xs = list(reach)
        for pin in pins:
            x, at = self.at(*pin) if isinstance(pin[0], str) else pin
            xs.append(x)
            self.via(x, at, 1, low, net)
            if abs(at - y) >= 0.5:
                self.wire(METALS[low - 1], [(x, at), (x, y)], net)
            elif tall:
                bottom = min(at, y) - 0.145
                self.box(METALS[low - 1], x - 0.145, bottom, x + 0.145, max(max(at, y) + 0.145, bottom + 0.5), net)
            else:
                self.wire(METALS[low - 1], [(x, at), (x, y)], net, 0.39)
            self.via(x, y, low, high, net)
        self.wire(METALS[high - 1], [(min(xs), y), (max(xs), y)], net)

    def strap(self, net, tags, height=None):
        """Metal1 across pins that share a range of heights, over that range or from its bottom by height."""
        boxes = [self.tags[tag][1] for tag in tags]
        left, right = min(box.left for box in boxes), max(box.right for box in boxes)
        bottom, top = max(box.bottom for box in boxes), min(box.top for box in boxes)
        return self.box("Metal1", left, bottom, right, top if height is None else bottom + height, net)

    def port(self, net, x, y, metal):
        self.label(metal, pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1), net)

    def check(self):
        """Raise on wires of two nets that touch or sit closer than the layer's space."""
        dbu = self.layout.dbu
        for layer in sorted({layer for layer, _ in self.nets}):
            nets = sorted(net for other, net in self.nets if other == layer)
            space = int(round(SPACE.get(layer, 0.21) / dbu))
            for i, net in enumerate(nets):
                region = self.nets[(layer, net)]
                for other in nets[i + 1:]:
                    near = region.interacting(self.nets[(layer, other)]).bbox()
                    if near.empty():
                        near = region.separation_check(self.nets[(layer, other)], space).bbox()
                    if not near.empty():
                        where = near.to_dtype(dbu)
                        raise RuntimeError(f"{self.cell.name}: {net} and {other} too close on {layer} near {where}")


# TRANSISTORS AND ROWS

def shapes(cell, layer):
    found = {shape.dbbox() for shape in cell.each_shape(cell.layout().layer(*LAYERS[layer]))
             if shape.is_box() or shape.is_polygon()}
    return sorted(found, key=lambda box: (box.left, box.bottom))


def strip_nets(s, d, ng):
    """Net of each source or drain strip: alternating s and d, or a list given strip by strip."""
    return list(s) if isinstance(s, (list, tuple)) else [s if i % 2 == 0 else d for i in range(ng + 1)]


def bars(nets, rail):
    """Nets whose strips are joined by a bar, and whether a bar sits between the device and its gate strap."""
    joined = [net for net in dict.fromkeys(nets) if net != rail and nets.count(net) > 1]
    upper = len(joined) == 2 or (len(joined) == 1 and rail in nets)
    return joined, upper


class Row:
    """Transistors side by side. In row coordinates the supply rail is at the bottom and the gate straps at the
    top; a flipped row is mirrored so that its rail is at the top."""

    def __init__(self, kind, rail=None, flip=False, space=0.0, drop=0.0):
        self.kind, self.rail, self.flip, self.space, self.drop = kind, rail, flip, space, drop
        self.devices = []

    def add(self, name, x, w, l, ng, s, g, d, mirror=False, gap=0.5):
        """A device at x, or gap after the last one when x is None."""
        if x is None:
            last = self.devices[-1]
            x = last[1] + self.width(*last[2:5]) + gap
        self.devices.append((name, x, w, l, ng, s, g, d, mirror))

    def symmetric(self, center, sides, gap=0.5):
        """Center devices, then pairs placed outward; the left one of each pair is mirrored."""
        x = 0.0
        if center:
            total = sum(self.width(*spec[1:4]) for spec in center) + gap * (len(center) - 1)
            x = -total / 2
            for name, w, l, ng, s, g, d in center:
                self.add(name, x, w, l, ng, s, g, d)
                x += self.width(w, l, ng) + gap
            x = total / 2 + gap
        else:
            x = gap / 2
        for left, right, *turn in sides:
            width = self.width(*right[1:4])
            self.add(right[0], x, *right[1:], mirror=bool(turn))
            self.add(left[0], -x - width, *left[1:], mirror=not turn)
            x += width + gap

    def width(self, w, l, ng):
        probe = SCRATCH.create_cell("nmos", "SG13_dev", {"w": f"{w:.3f}u", "l": f"{l:.3f}u", "ng": str(ng)})
        return probe.dbbox_per_layer(SCRATCH.layer(*LAYERS["Activ"])).width()

    def extent(self):
        top = 0.0
        for name, x, w, l, ng, s, g, d, mirror in self.devices:
            joined, upper = bars(strip_nets(s, d, ng), self.rail)
            top = max(top, max(w / ng, 0.3) + (0.65 if upper else 0.18) + (0.37 if isinstance(g, list) else 0.3))
        return (-1.15 - self.drop if self.rail else -0.47), top

    def draw(self, drawing, y, span):
        self.trans = pya.DTrans(0, self.flip, 0, y)
        bottom, top = self.extent()
        self.low, self.high = (y - top, y - bottom) if self.flip else (y + bottom, y + top)
        for device in self.devices:
            self.mos(drawing, *device)
        self.finish(drawing, *span)

    def mos(self, drawing, name, x, w, l, ng, s, g, d, mirror):
        params = {"w": f"{w:.3f}u", "l": f"{l:.3f}u", "ng": str(ng)}
        cell = drawing.layout.create_cell("nmos" if self.kind == "n" else "pmos", "SG13_dev", params)
        active = cell.dbbox_per_layer(drawing.layout.layer(*LAYERS["Activ"]))
        place = pya.DTrans(x, 0) if not mirror else pya.DTrans(x + active.width(), 0) * pya.DTrans(pya.DTrans.M90)
        trans = self.trans * place
        drawing.cell.insert(pya.DCellInstArray(cell.cell_index(), trans))

        strips = shapes(cell, "Metal1")
        gates = [box for box in shapes(cell, "GatPoly") if box.bottom < active.top and box.top > active.bottom]
        top = max(active.top, max(box.top for box in strips))
        nets = strip_nets(s, d, ng)
        for box, net in zip(strips, nets):
            drawing.box("Metal1", box.left, box.bottom, box.right, box.top, net, trans, draw=False)

        # strips to rail and bars
        joined, upper = bars(nets, self.rail)
        for net in dict.fromkeys(nets):
            members = [box for box, other in zip(strips, nets) if other == net]
            terminal = f"{name}.{'s' if net == nets[0] else 'd'}" if len(set(nets)) <= 2 else f"{name}.{nets.index(net)}"
            if net == self.rail:
                for box in members:
                    drawing.box("Metal1", box.left, -0.65 - self.drop, box.right, box.bottom, net, trans)
            elif net in joined:
                high = upper and (net == joined[-1])
                y1, y2 = (top + 0.18, top + 0.47) if high else (-0.47, -0.18)
                for box in members:
                    drawing.box("Metal1", box.left, min(box.bottom, y1), box.right, max(box.top, y2), net, trans)
                bar = drawing.box("Metal1", members[0].left, y1, members[-1].right, y2, net, trans)
                drawing.pin(net, bar, "h", terminal)
            else:
                drawing.pin(net, members[0].transformed(trans), "v", terminal)

        # gate strap, or one contact a finger when the fingers are separate gates
        gy = top + (0.65 if upper else 0.18)
        centers = [box.center().x for box in gates]
        for index, box in enumerate(gates):
            drawing.box("GatPoly", box.left, box.top, box.right, gy, g[index] if isinstance(g, list) else g, trans)
        if isinstance(g, list):
            for index, cx in enumerate(centers):
                drawing.box("GatPoly", cx - 0.15, gy - 0.01, cx + 0.15, gy + 0.30, g[index], trans)
                drawing.box("Cont", cx - 0.08, gy + 0.065, cx + 0.08, gy + 0.225, None, trans)
                pad = drawing.box("Metal1", cx - 0.13, gy, cx + 0.13, gy + 0.36, g[index], trans)
                drawing.pin(g[index], pad, "h", f"{name}.g{index}")
            return
        drawing.box("GatPoly", centers[0] - 0.15, gy - 0.01, centers[-1] + 0.15, gy + 0.30, g, trans)
        for cx in centers:
            drawing.box("Cont", cx - 0.08, gy + 0.065, cx + 0.08, gy + 0.225, None, trans)
        x1, x2 = centers[0] - 0.13, centers[-1] + 0.13
        if x2 - x1 < 0.6:
            x1, x2 = (x1 + x2) / 2 - 0.3, (x1 + x2) / 2 + 0.3
        drawing.pin(g, drawing.box("Metal1", x1, gy, x2, gy + 0.29, g, trans), "h", f"{name}.g")

    def finish(self, drawing, x1, x2):
        """Rail with its substrate or well taps, and the row's well and implant."""
        trans = self.trans
        if self.rail is not None:
            trans = trans * pya.DTrans(pya.DVector(0, -self.drop))
            rail = drawing.box("Metal1", x1, -1.15, x2, -0.65, self.rail, trans)
            drawing.box("Activ", x1 + 0.1, -1.05, x2 - 0.1, -0.75, None, trans)
            count = int((x2 - x1 - 0.4) / 0.5)
            start = (x1 + x2) / 2 - (count - 1) * 0.25
            for index in range(count):
                cx = start + 0.5 * index
                drawing.box("Cont", cx - 0.08, -0.98, cx + 0.08, -0.82, None, trans)
            if self.kind == "n":
                drawing.box("pSD", x1 - 0.08, -1.23, x2 + 0.08, -0.57, None, trans)
            self.rail_box = rail
        if self.kind == "p":
            left = min(device[1] for device in self.devices)
            right = max(device[1] + self.width(*device[2:5]) for device in self.devices)
            atop = max(max(device[2] / device[4], 0.3) for device in self.devices)
            drawing.box("NWell", x1 - 0.3, -1.35 - self.drop if self.rail else -0.5, x2 + 0.3, atop + 0.41, None,
                        self.trans)
            drawing.box("pSD", left - 0.18, -0.3, right + 0.18, atop + 0.3, None, self.trans)


def stack(drawing, rows, span, y=0.0, gap=0.3):
    """Rows from the bottom up. A flipped row followed by a plain row on the same rail shares that rail."""
    previous = None
    for row in rows:
        bottom, top = row.extent()
        y += row.space
        if previous is not None and previous.flip and not row.flip and previous.rail and row.rail == previous.rail:
            origin = previous.trans.disp.y + 1.8 + previous.drop + row.drop
        elif row.flip:
            origin = y + top
        else:
            origin = y - bottom
        row.draw(drawing, origin, span)
        y = row.high + gap
        previous = row
    return y


# COMPARATOR

def comparator(layout):
    drawing = Drawing(layout, "comparator")
    span = (-9.8, 9.8)

    sides = {"INP": "INN", "DIP": "DIN", "OUTP": "OUTN", "SP": "SN", "DP": "DN", "FPX": "FNX"}
    sides |= {value: key for key, value in sides.items()}

    def mirrored(names, w, l, ng, s, g, d, *turn):
        """A device of one side and its twin, with the nets of the two sides exchanged."""
        twin = [names[1], w, l, ng] + [sides.get(net, net) for net in (s, g, d)]
        return [names[0], w, l, ng, s, g, d], twin, *turn

    latch_n = Row("n", rail="VSS")
    latch_n.symmetric([["MT", 8, 0.13, 4, "VSS", "CLKC", "TAIL"]], [
        mirrored(("FPNA", "FNNA"), 0.6, 0.18, 1, "VSS", "OUTP", "SP"),
        mirrored(("FPNE", "FNNE"), 0.3, 0.13, 1, "VSS", "EDGE", "SP", True),
        mirrored(("QPNS", "QNNS"), 2, 0.13, 2, "VSS", "SP", "DN"),
        mirrored(("QPNO", "QNNO"), 0.5, 0.13, 1, "VSS", "DP", "DN", True),
    ], gap=0.9)
    pair = Row("n")
    pair.symmetric([], [[["MINA", 2.5, 0.2, 2, "TAIL", "INN", "DIN"], ["MINB", 2.5, 0.2, 2, "TAIL", "INN", "DIN"]],
                        [["MIPA", 2.5, 0.2, 2, "TAIL", "INP", "DIP"], ["MIPB", 2.5, 0.2, 2, "TAIL", "INP", "DIP"]]])
    cross_n = Row("n")
    cross_n.symmetric([], [mirrored(("MNP", "MNN"), 2, 0.22, 2, "DIP", "OUTN", "OUTP")])
    cross_p = Row("p", rail="VDD", flip=True)
    cross_p.symmetric([], [
        mirrored(("MPP", "MPN"), 1.8, 0.13, 2, "VDD", "OUTN", "OUTP"),
        mirrored(("MRP", "MRN"), 0.4, 0.13, 1, "VDD", "CLKC", "OUTP"),
        mirrored(("MRDP", "MRDN"), 0.5, 0.13, 1, "VDD", "CLKC", "DIP"),
    ], gap=0.7)
    latch_p = Row("p", rail="VDD")
    latch_p.symmetric([["MI5P", 1, 0.13, 1, "VDD", "TC5", "TC5B"]], [
        mirrored(("FPPA", "FNPA"), 1.2, 0.13, 1, "VDD", "OUTP", "FPX"),
        mirrored(("FPPE", "FNPE"), 1.8, 0.13, 1, "FPX", "EDGE", "SP"),
        mirrored(("QNP", "QPP"), 1.2, 0.13, 1, "VDD", "DN", "DP"),
    ], gap=0.9)
    # The TRIM half of the trim bank is the mirror image of the FIXED half, with P and N exchanged.
    trim_p = Row("p")
    trim_p.symmetric([], [[["MSYP", 3, 0.13, 2, "DIP", "TC5", "TRIM"], ["MSFN", 3, 0.13, 2, "DIN", "TC5", "FIXED"]],
                          [["MSFP", 3, 0.13, 2, "DIP", "TC5B", "FIXED"], ["MSYN", 3, 0.13, 2, "DIN", "TC5B", "TRIM"]]])

    rows = [latch_n, pair, cross_n, cross_p, latch_p, trim_p]
    top = stack(drawing, rows, span)
    drawing.box("NWell", span[0] - 0.3, latch_p.high - 0.5, span[1] + 0.3, trim_p.low + 0.5)

    # Every bit of the trim bank is one single-finger capacitor over its one bit switch, so that each extracts to
    # two devices. The FIXED half repeats the TRIM half in mirror image, bit by bit, with its switches held open.
    bits = [(bit, 0.3 * 2 ** bit, 0.15 * 2 ** bit) for bit in range(4, -1, -1)]
    switches = Row("n", rail="VSS", flip=True)
    switches.symmetric([["MI5N", 1, 0.13, 1, "VSS", "TC5", "TC5B"]], [])
    capacitors = Row("n")
    for sign, suffix, gate in ((-1, "", "TRIM"), (1, "F", "FIXED")):
        x = 1.6
        for bit, cap_width, switch_width in bits:
            column = max(capacitors.width(cap_width, 0.45, 1), switches.width(switch_width, 0.13, 1))
            center = sign * (x + column / 2)
            island = f"U{bit}{suffix}"
            capacitors.add(f"MC{bit}{suffix}", center - capacitors.width(cap_width, 0.45, 1) / 2, cap_width, 0.45, 1,
                           island, gate, island)
            switches.add(f"MB{bit}{suffix}", center - switches.width(switch_width, 0.13, 1) / 2, switch_width, 0.13,
                         1, "VSS", "VSS" if suffix else f"TC{bit}", island, mirror=sign < 0)
            x += column + 0.5
    stack(drawing, [switches, capacitors], span, y=top)
    link, strap, via = drawing.link, drawing.strap, drawing.via

    # input pair and tail
    strap("TAIL", ["MIPA.s", "MINA.s", "MINB.s", "MIPB.s"])
    link("TAIL", 2, [("MT.d", -0.52), (-0.52, 4.545)])
    strap("INN", ["MINA.g", "MINB.g"])
    for tag, sign in (("MIPA.g", -1), ("MIPB.g", 1)):
        bar = drawing.tags[tag][1]
        drawing.box("Metal1", bar.left if sign > 0 else -4.05, bar.bottom, 4.05 if sign > 0 else bar.right, bar.top,
                    "INP")
    link("INP", 3, [(-3.9, 6.445), (3.9, 6.445)])
    drawing.lane("DIN", 5.02, [("MINA.d", 5.02), ("MINB.d", 5.02)], reach=[-2.94, 2.94], tall=True)
    drawing.lane("DIP", 5.6, [("MIPA.d", 5.6), ("MIPB.d", 5.6)])

    # integrating nodes
    for side, net, sign in (("P", "DIP", -1), ("N", "DIN", 1)):
        link(net, 4, [(2.0 * sign, 5.6 if net == "DIP" else 5.02), (2.0 * sign, 15.055)], start=3)
        strap(net, [f"MSY{side}.s", f"MSF{side}.s"])
        link(net, 3, [(f"MN{side}.s", 0.5 * sign), (2.0 * sign, 7.045)], end=4)
        link(net, 3, [(f"MRD{side}.d", 10.385), (2.0 * sign, 10.385)], end=4)

    # StrongARM outputs
    for side, net, other, sign in (("P", "OUTP", "OUTN", -1), ("N", "OUTN", "OUTP", 1)):
        link(net, 2, [(f"MN{side}.d", 8.0), (1.0 * sign, 10.33), (f"MR{side}.d", 10.33)])
        via(1.0 * sign, 9.78, 1, 2, net)
        drawing.box("Metal1", 0.3 * sign, 8.55, 0.75 * sign, 9.45, other)
        link(net, 4, [(f"F{side}NA.g",), (2.5 * sign, 13.855)], end=3)
        link(net, 3, [(2.5 * sign, 8.0), (1.0 * sign, 8.0)], start=4, end=2)
        link(net, 3, [(2.5 * sign, 13.855), (f"F{side}PA.g",)], start=4)
    link("OUTN", 3, [(-0.45, 8.7), (1.0, 8.7)], end=2)
    link("OUTP", 3, [(0.45, 9.2), (-1.0, 9.2)], end=2)

    # clock, kept on the axis so that both sides see it alike
    rail_y = cross_p.rail_box.center().y
    link("CLKC", 4, [("MT.g",), (0.0, rail_y)], end=3)
    drawing.lane("CLKC", rail_y, [("MRP.g", -0.8), ("MRN.g", 0.8)])
    strap("CLKC", ["MRDP.g", "MRP.g"])
    strap("CLKC", ["MRDN.g", "MRN.g"])

    # set and reset nodes, edge gates and output latch
    for side, net, sign in (("P", "SP", -1), ("N", "SN", 1)):
        strap(net, [f"F{side}NE.d", f"F{side}NA.d"], 0.3)
        drawing.lane(net, 2.4, [(3.4 * sign, 1.3), (f"Q{side}NS.g", 0.25 * sign)])
        link(net, 4, [(3.675 * sign, 2.4), (f"F{side}PE.d", 13.23)], start=3)
        strap("FPX" if side == "P" else "FNX", [f"F{side}PA.d", f"F{side}PE.s"], 0.3)
        link("EDGE", 4, [(f"F{side}NE.g",), (4.235 * sign, 14.455)], end=3)
    drawing.lane("EDGE", 14.455, [("FPPE.g",), ("FNPE.g",)], reach=[-4.235, 4.235])
    drawing.lane("DN", 0.75, [("QPNO.d", 1.3), ("QPNS.d", 1.3), ("QNNO.g", 0.25)], reach=[5.385])
    drawing.lane("DP", 0.25, [("QPNO.g", -0.25), ("QNNS.d", 1.3), ("QNNO.d", 1.3)], reach=[-5.385])
    link("DN", 4, [(5.385, 0.75), (5.385, 14.4)], start=3, end=5)
    link("DN", 5, [(5.385, 14.4), (-4.86, 14.4)], start=4, end=4)
    link("DN", 4, [(-4.86, 14.4), ("QNP.g", 0.27)], start=5)
    via(5.385, 12.93, 1, 4, "DN")
    link("DP", 4, [(-5.385, 0.25), (-5.385, 14.9)], start=3, end=5)
    link("DP", 5, [(-5.385, 14.9), (4.86, 14.9)], start=4, end=4)
    link("DP", 4, [(4.86, 14.9), ("QPP.g", -0.27)], start=5)
    via(-5.385, 12.93, 1, 4, "DP")

    # trim switches and their select
    drawing.lane("TRIM", 16.55, [("MSYN.d", 16.55), ("MSYP.d", 16.55)], reach=[-1.0])
    drawing.lane("FIXED", 16.05, [("MSFN.d", 16.05), ("MSFP.d", 16.05)], reach=[1.0])
    strap("TC5", ["MSYP.g", "MSFN.g"])
    link("TC5", 2, [("MI5P.g", -0.25), ("MI5N.g", -0.25)])
    via(-0.25, 17.205, 1, 2, "TC5")
    drawing.lane("TC5B", 17.7, [("MSYN.g",), ("MSFP.g",)])
    link("TC5B", 2, [("MI5P.d", 13.185), ("MI5N.d",)])
    via(0.255, 17.7, 2, 3, "TC5B")

    # trim bank
    lane_y = max(drawing.at(f"{name}.g")[1] for name in ("MC4", "MC4F")) + 0.6
    for half, x, y, suffix in (("TRIM", -1.0, 16.55, ""), ("FIXED", 1.0, 16.05, "F")):
        link(half, 4, [(x, y), (x, lane_y)], start=3, end=3)
        drawing.lane(half, lane_y, [(f"MC{bit}{suffix}.g",) for bit in range(5)], reach=[x])
        for bit in range(5):
            strip = drawing.tags[f"MB{bit}{suffix}.d"][1]
            x, top = strip.center().x, max(strip.top, strip.bottom + 0.32)  # Metal1 area on a short strip
            drawing.box("Metal1", x - 0.145, strip.bottom, x + 0.145, top, f"U{bit}{suffix}")
            link(f"U{bit}{suffix}", 2, [(x, top - 0.145), (x, drawing.at(f"MC{bit}{suffix}.s")[1])])

    # supplies
    rail = {row: row.rail_box.center().y for row in (latch_n, switches)}
    for bit in range(5):
        pad, drain = drawing.tags[f"MB{bit}F.g"][1], drawing.tags[f"MB{bit}F.d"][1]
        x = 2 * pad.center().x - drain.center().x  # over the source strip, clear of the island riser
        drawing.box("Metal1", min(pad.left, x - 0.145), pad.bottom, max(pad.right, x + 0.145), pad.top, "VSS")
        link("VSS", 2, [(x, pad.center().y), (x, rail[switches])])
    for x in (span[0] + 0.2, span[1] - 0.2):
        link("VSS", 2, [(x, rail[latch_n]), (x, rail[switches])])

    # ports
    port = drawing.port
    for net, x, y, metal in (("INP", 0.0, 6.445, "Metal3"), ("INN", 0.0, 6.445, "Metal1"), ("CLKC", -1.5, cross_p.rail_box.center().y, "Metal3"),
                             ("EDGE", 0.0, 14.455, "Metal3"), ("DP", 0.0, 14.9, "Metal5"), ("DN", 0.0, 14.4, "Metal5"),
                             ("TC5", -0.7, 17.205, "Metal1"), ("VDD", 0.0, latch_p.rail_box.center().y, "Metal1"),
                             ("VSS", 0.0, latch_n.rail_box.center().y, "Metal1")):
        port(net, x, y, metal)
    for bit in range(5):
        port(f"TC{bit}", *drawing.at(f"MB{bit}.g"), "Metal1")
    drawing.check()
    return drawing


# RESISTORS AND CAPACITORS

def resistor(drawing, name, x, y, w, l, a, b):
    """A kit rppd bar standing upright, its lower contact on net a and its upper one on net b."""
    cell = drawing.layout.create_cell("rppd", "SG13_dev", {"w": f"{w:.3f}u", "l": f"{l:.3f}u", "b": "0"})
    trans = pya.DTrans(x, y)
    drawing.cell.insert(pya.DCellInstArray(cell.cell_index(), trans))
    heads = shapes(cell, "Metal1")
    for box, net, end in zip(heads, (a, b), "ab"):
        drawing.pin(net, drawing.box("Metal1", box.left, box.bottom, box.right, box.top, net, trans, draw=False),
                    "h", f"{name}.{end}")


def capacitor(drawing, name, x, y, w, l, top, bottom, side=1):
    """A kit cmim with its top plate brought out on TopMetal1 to one side and down to a Metal4 pad there,
    or with side 0 left on TopMetal1."""
    cell = drawing.layout.create_cell("cmim", "SG13_dev", {"w": f"{w:.3f}u", "l": f"{l:.3f}u"})
    drawing.cell.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    plate = drawing.box("Metal5", x - 0.6, y - 0.6, x + w + 0.6, y + l + 0.6, bottom, draw=False)
    drawing.pin(bottom, plate, "h", f"{name}.b")
    drawing.box("TopMetal1", x + 0.2, y + 0.2, x + w - 0.2, y + l - 0.2)
    if not side:
        return plate
    cy = y + l / 2
    edge = x + w + 0.6 if side > 0 else x - 0.6
    island = edge + 1.6 * side
    inner = x + w / 2
    drawing.box("TopMetal1", min(inner, island + 0.82 * side), cy - 0.82, max(inner, island + 0.82 * side), cy + 0.82)
    drawing.box("TopVia1", island - 0.21, cy - 0.21, island + 0.21, cy + 0.21)
    drawing.box("Metal5", island - 0.5, cy - 0.5, island + 0.5, cy + 0.5, top)
    drawing.box("Via4", island - 0.095, cy - 0.095, island + 0.095, cy + 0.095)
    drawing.pin(top, drawing.box("Metal4", island - 0.3, cy - 0.3, island + 0.3, cy + 0.3, top), "h", f"{name}.t")
    return plate


# LINEARIZED AMPLIFIER

def amp_lin(layout):
    size = {  # (w, l) in um, from cells/amp_lin.spice
        "M": (1.9, 0.2), "MC": (4, 0.13), "MT": (1.5, 0.3), "MA": (2, 0.13), "R": (1, 2), "TN": (0.5, 0.13),
        "TP": (0.5, 0.13), "CS": (2.1, 2.1), "PD": (0.5, 0.13), "ND": (0.5, 0.13), "P": (6, 0.13),
        "V0": (0.15, 0.25), "V1": (0.3, 0.25), "V2": (0.3, 0.44), "V3": (0.45, 0.57), "V4": (0.6, 0.82),
        "V5": (1, 0.97), "VB": (1, 1.33),
    }
    drawing = Drawing(layout, "amp_lin")
    span = (-8.6, 8.6)

    # pairs: input pair and auxiliary pair in one common-centroid row, halves mirrored about the tail
    pair = Row("n", rail="VSS")
    w, l = size["M"]
    wa, la = size["MA"]
    pair.symmetric([["MT", *size["MT"], 1, "VSS", "VREFP", "X"]], [
        [["MA2A", wa / 2, la, 1, "VSS", "G2", "X"], ["MA2B", wa / 2, la, 1, "VSS", "G2", "X"], True],
        [["M2A", w / 2, l, 1, "S2", "INN", "D2"], ["M2B", w / 2, l, 1, "S2", "INN", "D2"], True],
        [["M1A", w / 2, l, 1, "S1", "INP", "D1"], ["M1B", w / 2, l, 1, "S1", "INP", "D1"], True],
        [["MA1A", wa / 2, la, 1, "VSS", "G1", "X"], ["MA1B", wa / 2, la, 1, "VSS", "G1", "X"], True],
    ], gap=0.8)
    cascode = Row("n")
    cascode.symmetric([], [[["MC1", size["MC"][0], size["MC"][1], 2, "D1", "CLKA", "OUTP"],
                            ["MC2", size["MC"][0], size["MC"][1], 2, "D2", "CLKA", "OUTN"]]], gap=1.6)
    precharge = Row("p", rail="VDD", flip=True)
    precharge.symmetric([["PD", *size["PD"], 1, "VREFP", "CLKX", "PLATE"]], [
        [["TP1", *size["TP"], 1, "INP", "CLKX", "G1"], ["TP2", *size["TP"], 1, "INN", "CLKX", "G2"]],
        [["P1", size["P"][0], size["P"][1], 2, "VDD", "PRE_B", "OUTP"],
         ["P2", size["P"][0], size["P"][1], 2, "VDD", "PRE_B", "OUTN"]],
    ], gap=1.2)
    shift = Row("n", rail="VSS", space=0.4)
    shift.symmetric([["ND", *size["ND"], 1, "VREFN", "CLKX", "PLATE"]], [
        [["TN1", *size["TN"], 1, "INP", "CLKXB", "G1"], ["TN2", *size["TN"], 1, "INN", "CLKXB", "G2"]],
    ], gap=1.2)
    shift.add("VB", 4.0, *size["VB"], 1, "VSS", "OUTN", "VSS")
    trim = Row("n")
    trim.add("V0", -7.0, *size["V0"], 1, "TA0", "OUTP", "TA0")
    for bit in range(1, 6):
        trim.add(f"V{bit}", None, *size[f"V{bit}"], 1, f"TA{bit}", "OUTP", f"TA{bit}", gap=0.9)
    stack(drawing, [pair, cascode, precharge, shift, trim], span)
    resistor(drawing, "R1", -6.0, cascode.low + 0.4, *size["R"], "S1", "X")
    resistor(drawing, "R2", 5.0, cascode.low + 0.4, *size["R"], "S2", "X")
    top = trim.high + 1.5
    capacitor(drawing, "CS1", -4.0, top, *size["CS"], "G1", "PLATE", side=-1)
    capacitor(drawing, "CS2", 1.9, top, *size["CS"], "G2", "PLATE", side=1)
    link, lane, strap, via, box = drawing.link, drawing.lane, drawing.strap, drawing.via, drawing.box

    # pair row
    lane("X", 0.25, [(f"{name}.d", 1.295) for name in ("MA1A", "MA2A", "MT", "MA2B", "MA1B")])
    lane("S1", 0.75, [("M1A.s", 1.295), ("M1B.s", 1.295), ("R1.a", 0.19)])
    lane("D1", 1.3, [("M1A.d", 1.3), ("M1B.d", 1.3), ("MC1.s", -0.5)])
    lane("D2", 1.8, [("M2A.d", 1.8), ("M2B.d", 1.8), ("MC2.s", 0.5)])
    lane("S2", 2.95, [("M2A.s", 1.955), ("M2B.s", 1.955), ("R2.a", -0.19)])
    lane("INN", 3.45, [("M2A.g", 0.24), ("M2B.g", -0.24)])
    lane("INP", 3.95, [("M1A.g", 0.25), ("M1B.g", -0.25)])
    lane("G2", 4.45, [("MA2A.g", 0.245), ("MA2B.g", -0.245)], reach=[2.95])
    lane("G1", 4.95, [("MA1A.g",), ("MA1B.g",)])
    for sign, resistor_end in ((-1, "R1.b"), (1, "R2.b")):
        link("X", 4, [(5.8 * sign, 0.25), (resistor_end, 0.3 * sign)], start=3)

    # level shift and plate
    for sign, net, gate, source, drain, inverse in ((-1, "INP", "G1", "TP1", "TN1", "CS1"),
                                                     (1, "INN", "G2", "TP2", "TN2", "CS2")):
        top_y = 3.95 if net == "INP" else 3.45
        link(net, 4, [(1.755 * sign, top_y), (f"{drain}.s", 0.0)], start=3)
        via(1.755 * sign, 9.91, 1, 4, net)
        for device, y in ((source, 10.45), (drain, drawing.tags[f"{drain}.d"][1].bottom - 0.46)):
            strip = drawing.tags[f"{device}.d"][1]
            edge = strip.left if sign > 0 else strip.right
            box("Metal1", edge, min(y, strip.bottom), 3.1 * sign, max(y, strip.top), gate)
            via(2.95 * sign, y - 0.15 if y > strip.top else y + 0.2, 1, 4, gate)
        cap_y = drawing.at(f"{inverse}.t")[1]
        link(gate, 4, [(2.95 * sign, 4.95 if gate == "G1" else 4.45), (2.95 * sign, cap_y), (f"{inverse}.t",)],
             start=3, end=4)
    cap_y = drawing.at("CS1.b")[1]
    for device, y in (("PD", 10.45), ("ND", drawing.tags["ND.d"][1].bottom - 0.46)):
        strip = drawing.tags[f"{device}.d"][1]
        box("Metal1", strip.left, min(y, strip.bottom), 0.85, max(y, strip.top), "PLATE")
        via(0.7, y - 0.15 if y > strip.top else y + 0.2, 1, 4, "PLATE")
    strip = drawing.tags["ND.s"][1]
    box("Metal1", strip.center().x - 0.145, strip.bottom, strip.center().x + 0.145, strip.top, "VREFN")
    link("PLATE", 4, [(0.7, 10.3), (0.7, cap_y)], start=4, end=5)
    box("Metal5", -1.4, cap_y - 0.64, 1.4, cap_y + 0.64, "PLATE")

    # outputs
    for sign, net, cascode_drain, load in ((-1, "OUTP", "MC1.d", "P1.d"), (1, "OUTN", "MC2.d", "P2.d")):
        link(net, 3, [(cascode_drain, 5.755), (4.275 * sign, 5.755)], end=4)
        via(4.275 * sign, 8.66, 1, 4, net)
    link("OUTP", 4, [(-4.275, 5.755), (-4.275, 17.0)], start=4, end=3)
    lane("OUTP", 17.0, [(f"V{bit}.g", 0.37 if bit == 1 else 0.0) for bit in range(6)])
    gate_y = drawing.at("VB.g")[1]
    link("OUTN", 4, [(4.275, 5.755), (4.275, gate_y)], start=4, end=3)
    link("OUTN", 3, [(4.275, gate_y), ("VB.g", -0.2)], start=3)

    # clocks and supplies
    strap("CLKA", ["MC1.g", "MC2.g"])
    strap("CLKX", ["TP1.g", "PD.g", "TP2.g"])
    bar = drawing.tags["ND.g"][1]
    box("Metal1", bar.left - 0.75, bar.bottom, bar.right, bar.top, "CLKX")
    link("CLKX", 2, [(-0.9, 9.335), (-0.9, bar.center().y)])
    link("CLKXB", 3, [("TN1.g",), ("TN2.g",)])
    link("PRE_B", 3, [("P1.g",), ("P2.g",)])
    link("VREFP", 2, [("MT.g", -0.255), ("PD.s", 9.805)])
    for x in (span[0] + 0.2, span[1] - 0.2):
        link("VSS", 2, [(x, pair.rail_box.center().y), (x, shift.rail_box.center().y)])

    # ports
    for net, x, y, metal in (("INP", 0.0, 3.95, "Metal3"), ("INN", 0.0, 3.45, "Metal3"),
                             ("OUTP", -3.0, 5.755, "Metal3"), ("OUTN", 3.0, 5.755, "Metal3"),
                             ("CLKA", 0.0, 6.225, "Metal1"), ("CLKX", -1.0, 9.335, "Metal1"),
                             ("CLKXB", 0.0, drawing.at("TN1.g")[1], "Metal3"), ("PRE_B", 0.0, 6.835, "Metal3"),
                             ("VREFP", 0.0, 2.975, "Metal1"), ("VREFN", *drawing.at("ND.s"), "Metal1"),
                             ("VDD", 0.0, precharge.rail_box.center().y, "Metal1"),
                             ("VSS", 0.0, pair.rail_box.center().y, "Metal1")):
        drawing.port(net, x, y, metal)
    for bit in range(6):
        drawing.port(f"TA{bit}", *drawing.at(f"V{bit}.s"), "Metal1")
    drawing.check()
    return drawing


# GATE COLUMNS

def connect_columns(drawing, names):
    """Metal1 from each gate contact of an n device NAMEN to the same finger of the p device NAMEP above it."""
    for name in names:
        index = 0
        while f"{name}N.g{index}" in drawing.tags:
            net, low, _ = drawing.tags[f"{name}N.g{index}"]
            high = drawing.tags[f"{name}P.g{index}"][1]
            drawing.box("Metal1", low.left, min(low.top, high.top), low.right, max(low.bottom, high.bottom), net)
            index += 1


def gate_rows(columns, x, space):
    """An NMOS and a PMOS row of gate columns, from x to the right, one column a gate."""
    logic_n, logic_p = Row("n", rail="VSS"), Row("p", rail="VDD", flip=True, space=space, drop=0.1)
    for name, n_strips, p_strips, gates, (wn, wp) in columns:
        ng = len(gates)
        logic_n.add(f"{name}N", x, wn * ng, 0.13, ng, n_strips, list(gates), None)
        logic_p.add(f"{name}P", x, wp * ng, 0.13, ng, p_strips, list(gates), None)
        x += logic_n.width(wn * ng, 0.13, ng) + 0.9
    return logic_n, logic_p


def gate_logic(drawing, columns, lane_y, ports, lifted, top):
    """Inputs on Metal2 lanes across the gate columns, each output on Metal3 from its n strip to its p strip, or up
    to height top for the nets in lifted. Returns the outputs as (x, low y, high y)."""
    inputs, outputs = {}, {}
    for name, n_strips, p_strips, gates, _ in columns:
        for index, net in enumerate(gates):
            inputs.setdefault(net, []).append(drawing.tags[f"{name}N.g{index}"][1].center().x)
        net = n_strips[0] if n_strips[0] not in ("VSS", "VDD") else n_strips[1]
        low = drawing.tags[next(tag for tag in drawing.tags if tag.startswith(f"{name}N.") and
                                drawing.tags[tag][0] == net)]
        high = drawing.tags[next(tag for tag in drawing.tags if tag.startswith(f"{name}P.") and
                                 drawing.tags[tag][0] == net)]
        x = (low if low[2] == "v" else high)[1].center().x
        y_low = low[1].center().y if low[2] == "h" else low[1].bottom + 0.145
        y_high = high[1].center().y if high[2] == "h" else high[1].top - 0.145
        outputs[net] = (x, y_low, y_high)
        for pin, extra in ((low, -0.1), (high, 0.1)):
            if pin[2] == "v":
                drawing.box("Metal1", x - 0.145, pin[1].bottom + min(extra, 0), x + 0.145, pin[1].top + max(extra, 0),
                            net)
    for net, xs in inputs.items():
        y = lane_y[net]
        reach = [min(xs) - 0.7] if net in ports else []
        if net in outputs:
            reach.append(outputs[net][0])
        for x in xs:
            drawing.via(x, y, 1, 2, net)
        drawing.wire("Metal2", [(min(xs + reach), y), (max(xs + reach), y)], net)
        if net in ports:
            drawing.port(net, min(xs + reach) + 0.1, y, "Metal2")
    for net, (x, y_low, y_high) in outputs.items():
        end = top if net in lifted else y_high
        drawing.link(net, 3, [(x, y_low), (x, end)], end=1 if net in lifted else 3)
        drawing.via(x, y_high, 1, 3, net)
        if net in lane_y:
            drawing.via(x, lane_y[net], 2, 3, net)
    return outputs


# RESIDUE DAC OF STAGE ONE

def res_dac1(layout):
    size = {  # w in um (all l = 0.13 um), and cap_cmim sides, from cells/res_dac1.spice
        "IE": (0.5, 0.75), "LATCH": (0.5, 0.5), "STATIC": (0.3, 0.3), "NAND3": (0.75, 0.5), "NOR3": (0.4, 1.2),
        "DRIVER": (1, 4), "ZS": 1, "HALF": 4.56, "FIXED": 1.75, "DEC": 18.2,
    }
    drawing = Drawing(layout, "res_dac1")
    link, lane, strap, via, box = drawing.link, drawing.lane, drawing.strap, drawing.via, drawing.box

    # LOGIC
    # Each column is an n device under a p device with the same fingers, so that their gates meet in Metal1.
    columns = [  # name, n strips, p strips, gates, (n w, p w) a finger
        ("IE", ["VSS", "EDGEN"], ["VDD", "EDGEN"], ["EDGE"], size["IE"]),
        ("LA", ["EN", "N1", "VSS"], ["EN", "VDD", "EN"], ["EDGEN", "ENB"], size["LATCH"]),
        ("LB", ["ENB", "N2", "VSS"], ["ENB", "VDD", "ENB"], ["PRE_B", "EN"], size["LATCH"]),
        ("IH", ["VSS", "HOLDN"], ["VDD", "HOLDN"], ["HOLD"], size["STATIC"]),
        ("IP", ["VSS", "POLN"], ["VDD", "POLN"], ["POL"], size["STATIC"]),
        ("IZ", ["VSS", "ZERON"], ["VDD", "ZERON"], ["ZERO"], size["STATIC"]),
        ("GPU", ["XPU", "PU1", "PU2", "VSS"], ["XPU", "VDD", "XPU", "VDD"], ["EN", "DN", "HOLDN"], size["NAND3"]),
        ("GNU", ["XNU", "NU1", "NU2", "VSS"], ["XNU", "VDD", "XNU", "VDD"], ["EN", "DP", "HOLDN"], size["NAND3"]),
        ("GPT", ["XPT", "PT1", "PT2", "VSS"], ["XPT", "VDD", "XPT", "VDD"], ["EN", "TEST", "POLN"], size["NAND3"]),
        ("GNT", ["XNT", "NT1", "NT2", "VSS"], ["XNT", "VDD", "XNT", "VDD"], ["EN", "TEST", "POL"], size["NAND3"]),
        ("GPD", ["XPD", "VSS", "XPD", "VSS"], ["XPD", "PD2", "PD1", "VDD"], ["HOLD", "DN", "ENB"], size["NOR3"]),
        ("GND", ["XND", "VSS", "XND", "VSS"], ["XND", "ND2", "ND1", "VDD"], ["HOLD", "DP", "ENB"], size["NOR3"]),
    ]
    drivers = [(f"D{half}", f"X{half}", f"B{half}") for half in ("PU", "PD", "PT", "NU", "ND", "NT")]
    logic_n, logic_p = gate_rows(columns, -15.0, 4.9)
    driver_p, driver_n = Row("p", rail="VDD", drop=0.1), Row("n", rail="VSS", flip=True, space=1.5, drop=0.1)
    place = {device[0][:-1]: device[1] for device in logic_n.devices}
    wn, wp = size["DRIVER"]
    for (name, gate, out), column in zip(drivers, ("GPU", "GPD", "GPT", "GNU", "GND", "GNT")):
        driver_p.add(f"{name}P", place[column], wp, 0.13, 2, ["VREFP", out, "VREFP"], [gate, gate], None)
        driver_n.add(f"{name}N", place[column], wn, 0.13, 2, ["VREFN", out, "VREFN"], [gate, gate], None)
    driver_p.add("ZS", place["IZ"] - 1.0, size["ZS"], 0.13, 1, ["TOPP", "TOPN"], ["ZERON"], None)
    span = (-16.5, 18.5)
    stack(drawing, [logic_n, logic_p, driver_p, driver_n], span)
    connect_columns(drawing, [column[0] for column in columns] + [driver[0] for driver in drivers])
    lane_y = {net: 3.0 + 0.5 * index for net, index in {
        "EDGE": 0, "PRE_B": 0, "ZERO": 0, "TEST": 0, "EDGEN": 1, "HOLDN": 1, "ENB": 2, "EN": 3, "HOLD": 4, "POL": 5,
        "POLN": 6, "DN": 7, "DP": 8}.items()}
    top_gap = driver_p.high + 0.75
    outputs = gate_logic(drawing, columns, lane_y, {"EDGE", "PRE_B", "ZERO", "TEST", "HOLD", "POL", "DN", "DP"},
                         {net for net in ("XPU", "XPD", "XPT", "XNU", "XND", "XNT", "ZERON")}, top_gap)

    def gate(tag):
        return drawing.tags[tag][1].center().x

    for net, (x, _, _) in outputs.items():
        if net.startswith("X") or net == "ZERON":
            last = gate("ZS.g0") if net == "ZERON" else gate(next(f"{name}P.g1" for name, gate_net, _ in drivers
                                                                  if gate_net == net))
            box("Metal1", min(x, last) - 0.145, top_gap - 0.145, max(x, last) + 0.145, top_gap + 0.145, net)
    for tag in ("LAN.1", "LBN.1"):
        net, strip, _ = drawing.tags[tag]
        box("Metal1", strip.center().x - 0.1, strip.bottom, strip.center().x + 0.1, strip.top, net)
    pad = drawing.tags["ZS.g0"][1]
    box("Metal1", pad.left, pad.top, pad.right, top_gap, "ZERON")

    # drivers and references
    # CAPACITORS
    # Four unit capacitors make each half. Columns are P N N P and rows U T D D T U, so every half of either
    # side has its centroid at the middle of the array, and a column of dummies stands at each end.
    unit = size["HALF"] / 2
    pitch = unit + 1.42
    x0, y0 = -4.5, driver_n.high + 4.6
    sides, halves = "PNNP", "UTDDTU"
    mim = {(row, column): (x0 + (column + 1) * pitch + 0.6, y0 + row * pitch + 0.6)
           for row in range(6) for column in range(-1, 5)}
    top_y, bottom_y = y0 + 6 * pitch - 0.22 - 0.6, y0 + 0.6
    for (row, column), (x, y) in mim.items():
        drawing.cell.insert(pya.DCellInstArray(layout.create_cell("cmim", "SG13_dev", {
            "w": f"{unit:.3f}u", "l": f"{unit:.3f}u"}).cell_index(), pya.DTrans(x, y)))
        if column in (-1, 4):
            box("Metal5", x - 0.6, y - 0.6 - (0.22 if row else 0), x + unit + 0.6, y + unit + 0.6, "VSS")
            continue
        net = f"B{sides[column]}{halves[row]}"
        box("Metal5", x - 0.6, y - 0.6, x + unit + 0.6, y + unit + 0.6, net)
        lane_y = y + unit + 0.3 if sides[column] == "P" else y - 0.3
        box("Via4", x + unit / 2 - 0.095, lane_y - 0.095, x + unit / 2 + 0.095, lane_y + 0.095)
    for row in range(6):
        for side in "PN":
            net = f"B{side}{halves[row]}"
            y = mim[(row, 0)][1] + (unit + 0.3 if side == "P" else -0.3)
            drawing.wire("Metal4", [(x0 - 0.4, y), (x0 + 6 * pitch + 0.4, y)], net)
    for column in range(-1, 5):
        x = mim[(0, column)][0] + unit / 2
        if column in (-1, 4):
            box("TopMetal1", x - 0.82, bottom_y, x + 0.82, top_y)
            outer = -1 if column < 0 else 1
            edge = x + outer * (unit / 2 + 0.6)
            box("Metal5", min(edge, edge + 1.2 * outer), bottom_y, max(edge, edge + 1.2 * outer), top_y, "VSS")
            box("TopMetal1", min(x, edge + 1.35 * outer), bottom_y, max(x, edge + 1.35 * outer), bottom_y + 1.64)
            box("TopVia1", edge + 0.6 * outer - 0.21, bottom_y + 0.61, edge + 0.6 * outer + 0.21, bottom_y + 1.03)
        elif sides[column] == "P":
            box("TopMetal1", x - 0.82, bottom_y, x + 0.82, top_y + 3.28)
        else:
            box("TopMetal1", x - 0.82, bottom_y - 3.28, x + 0.82, top_y)
    # Fixed parts at the right-hand corners, their bottom plates joined to the dummies' VSS.
    corner_x = mim[(0, 4)][0] + (unit - size["FIXED"]) / 2
    for net, y in (("TOPP", top_y + 1.6), ("TOPN", bottom_y - 3.35)):
        cell = layout.create_cell("cmim", "SG13_dev", {"w": f"{size['FIXED']:.3f}u", "l": f"{size['FIXED']:.3f}u"})
        drawing.cell.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(corner_x, y)))
        box("Metal5", corner_x - 0.6, y - 0.6, corner_x + size["FIXED"] + 0.6, y + size["FIXED"] + 0.6, "VSS")
        box("Metal5", mim[(0, 4)][0] - 0.6, min(y, top_y), mim[(0, 4)][0] + unit + 1.8, max(y, bottom_y), "VSS")

    # top plates, brought down to the input short beside the drivers
    short_p, short_n = drawing.tags["ZS.s"][1], drawing.tags["ZS.d"][1]
    left = short_p.center().x - 0.82
    right = mim[(0, 4)][0] + unit / 2 + 0.82
    box("TopMetal1", left, top_y + 1.64, right, top_y + 3.28)
    box("TopMetal1", left, bottom_y - 3.28, right, bottom_y - 1.64)
    for net, strip, y, low in (("TOPP", short_p, top_y + 2.46, short_p.bottom + 0.145),
                               ("TOPN", short_n, bottom_y - 2.46, short_n.top - 0.145)):
        x = strip.center().x
        box("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
        box("Metal5", x - 0.4, y - 0.4, x + 0.4, y + 0.4, net)
        via(x, y, 3, 5, net)
        link(net, 3, [(x, y), (x, low)], start=3)
        drawing.label("TopMetal1", pya.DBox(x + 1.0, y - 0.2, x + 1.4, y + 0.2), net)

    # dummies and fixed parts to VSS at the rail under the array
    rail_y = driver_n.rail_box.center().y
    box("Metal5", x0 - 2.8, bottom_y - 1.0, x0 + 0.5, bottom_y - 0.5, "VSS")
    for x in (x0 - 2.5, mim[(0, 4)][0] + unit + 0.3):
        box("Metal5", x - 0.3, rail_y, x + 0.3, bottom_y - 0.5, "VSS")
        via(x, rail_y, 1, 5, "VSS")

    # reference decoupling under the logic, reached on Metal4 at the left-hand edge
    dec = size["DEC"]
    capacitor(drawing, "DEC", -14.0, logic_n.low - dec - 1.6, dec, dec, "VREFP", "VREFN", side=-1)
    island_x, island_y = drawing.at("DEC.t")
    for net, row, x in (("VREFP", driver_p, island_x), ("VREFN", driver_n, -13.9)):
        bars = [drawing.tags[f"{name}{row is driver_p and 'P' or 'N'}.s"][1] for name, _, _ in drivers]
        y = bars[0].center().y
        tap = (outputs["ZERON"][0] + outputs["XPU"][0]) / 2
        for bar in bars:
            via(bar.center().x, y, 1, 2, net)
        drawing.wire("Metal2", [(tap, y), (max(bar.center().x for bar in bars), y)], net)
        if net == "VREFP":
            link(net, 4, [(tap, y), (x, y), (x, island_y)], start=2, end=4)
        else:
            link(net, 4, [(tap, y), (x, y)], start=2, end=5)
            drawing.wire("Metal5", [(x, y), (x, logic_n.low - 1.6 - 0.3)], net)
        drawing.port(net, bars[0].center().x, y, "Metal1")

    # supplies
    for x in (span[0] + 0.2, span[1] - 0.2):
        link("VSS", 2, [(x, logic_n.rail_box.center().y), (x, driver_n.rail_box.center().y)])
    drawing.port("VDD", 0.0, logic_p.rail_box.center().y, "Metal1")
    drawing.port("VSS", 0.0, logic_n.rail_box.center().y, "Metal1")

    # bottom plates from the drivers
    for name, _, out in drivers:
        low, high = drawing.tags[f"{name}P.d"][1], drawing.tags[f"{name}N.d"][1]
        x = low.center().x
        rows = [row for row in range(6) if halves[row] == out[2]]
        heights = [mim[(row, 0)][1] + (unit + 0.3 if out[1] == "P" else -0.3) for row in rows]
        link(out, 3, [(x, low.top - 0.145), (x, max(heights))], end=4)
        via(x, high.bottom + 0.145, 1, 3, out)
        via(x, min(heights), 3, 4, out)
    drawing.check()
    return drawing


# SAMPLER

def sampler(layout):
    size = {  # w in um (l = 0.13 um unless given), and cap_cmim sides, from cells/sampler.spice
        "IZ": (0.3, 0.3), "PH": (2, 1), "IC": (0.5, 0.75), "IT": (1, 2), "SHA": (0.3, 0.3), "SHB": (0.3, 1),
        "SB": (0.5, 1), "IP": (0.3, 0.3), "NAND3": (0.75, 0.5), "TF": (0.4, 0.8), "DRIVER": (0.5, 2),
        "SW": 5, "IN": 2, "LINK": 0.5, "DISCHARGE": 1, "CASCODE": 3, "GATE": (5, 0.5), "ZSN": 1, "ZSP": 3,
        "LIFT": 1, "RECHARGE": 3, "BOOST": 2, "MAIN": 7.75, "STEP": 3.58, "PUMP": 8,
    }
    drawing = Drawing(layout, "sampler")
    link, lane, via, box = drawing.link, drawing.lane, drawing.via, drawing.box

    # LOGIC
    # The two NOR PMOS differ in width, so the NOR is two columns joined at SH1 and SHORT.
    columns = [  # name, n strips, p strips, gates, (n w, p w) a finger
        ("TP", ["XPT", "TP1", "TP2", "VSS"], ["XPT", "VDD", "XPT", "VDD"], ["TEST", "POLN", "CLKSN"], size["NAND3"]),
        ("TFA", ["VSS", "XPF"], ["VDD", "XPF"], ["XNT"], size["TF"]),
        ("SHA", ["VSS", "SHORT"], ["VDD", "SH1"], ["ZERON"], size["SHA"]),
        ("SHB", ["VSS", "SHORT"], ["SH1", "SHORT"], ["CLKSN"], size["SHB"]),
        ("IZ", ["VSS", "ZERON"], ["VDD", "ZERON"], ["ZERO"], size["IZ"]),
        ("PH", ["PHB", "PH1", "VSS"], ["PHB", "VDD", "PHB"], ["CLKS", "ZERON"], size["PH"]),
        ("IT", ["VSS", "PHT"], ["VDD", "PHT"], ["PHB"], size["IT"]),
        ("IC", ["VSS", "CLKSN"], ["VDD", "CLKSN"], ["CLKS"], size["IC"]),
        ("SB", ["VSS", "SHORTB"], ["VDD", "SHORTB"], ["SHORT"], size["SB"]),
        ("IP", ["VSS", "POLN"], ["VDD", "POLN"], ["POL"], size["IP"]),
        ("TFB", ["XNF", "VSS"], ["XNF", "VDD"], ["XPT"], size["TF"]),
        ("TN", ["XNT", "TN1", "TN2", "VSS"], ["XNT", "VDD", "XNT", "VDD"], ["TEST", "POL", "CLKSN"], size["NAND3"]),
    ]
    probe = Row("n")
    total = sum(probe.width(wn * len(gates), 0.13, len(gates)) for _, _, _, gates, (wn, _) in columns)
    logic_n, logic_p = gate_rows(columns, -(total + 0.9 * (len(columns) - 1)) / 2, 4.9)
    place = {device[0][:-1]: device[1] for device in logic_n.devices}

    # Test plate drivers over the gates that feed them, the N side the mirror of the P side. Each output strip sits
    # away from the output column of its gate, which runs up beside it.
    drivers = [("DPT", "XPT", "BPT", "TP", False), ("DPF", "XPF", "BPF", "TFA", False),
               ("DNF", "XNF", "BNF", "TFB", True), ("DNT", "XNT", "BNT", "TN", True)]
    driver_p, driver_n = Row("p", rail="VDD", drop=0.1), Row("n", rail="VSS", flip=True, space=1.5, drop=0.1)
    wn, wp = size["DRIVER"]
    for name, gate, out, column, turn in drivers:
        x = -place["TP" if column == "TN" else "TFA"] - probe.width(wp, 0.13, 1) if turn else place[column]
        order = (lambda reference: [reference, out] if column in ("TP", "TN") else [out, reference])
        driver_p.add(f"{name}P", x, wp, 0.13, 1, order("VREFP"), [gate], None, mirror=turn)
        driver_n.add(f"{name}N", x, wn, 0.13, 1, order("VREFN"), [gate], None, mirror=turn)

    # BOOTSTRAPPED SWITCHES
    switches = Row("n", rail="VSS", drop=0.1)
    switches.symmetric([["ZSN", size["ZSN"], 0.13, 1, "VSP", "SHORT", "VSN"]], [
        [["MSP", *size["GATE"], 1, "VSS", "VSP", "VSS"], ["MSN", *size["GATE"], 1, "VSS", "VSN", "VSS"]],
        [["SWP", size["SW"], 0.13, 1, "VSP", "GP", "VINP"], ["SWN", size["SW"], 0.13, 1, "VSN", "GN", "VINN"]],
        [["INP", size["IN"], 0.13, 1, "VINP", "GP", "BOTP"], ["INN", size["IN"], 0.13, 1, "VINN", "GN", "BOTN"]],
        [["LKP", 2 * size["LINK"], 0.13, 2, ["BOTP", "LINKP", "BOTP"], ["PHT", "GP"], None],
         ["LKN", 2 * size["LINK"], 0.13, 2, ["BOTN", "LINKN", "BOTN"], ["PHT", "GN"], None]],
        [["BDP", 2 * size["DISCHARGE"], 0.13, 2, ["BOTP", "VSS", "GMP"], "PHB", None],
         ["BDN", 2 * size["DISCHARGE"], 0.13, 2, ["BOTN", "VSS", "GMN"], "PHB", None]],
        [["GCP", size["CASCODE"], 0.13, 1, "GMP", "VDD", "GP"], ["GCN", size["CASCODE"], 0.13, 1, "GMN", "VDD", "GN"]],
    ])
    span = (-12.4, 12.4)
    stack(drawing, [logic_n, logic_p, driver_p, driver_n, switches], span)
    connect_columns(drawing, [column[0] for column in columns] + [driver[0] for driver in drivers])

    # Input short PMOS and LINK pull-ups in a VDD well, and a boost well on each side tied to its top plate
    lanes = {net: switches.high + 0.55 + 0.5 * index for index, net in enumerate(
        ("PHB", "SHORT", "SHORTB", "GATE", "PHT", "VDD", "LINK"))}
    origin = max(lanes.values()) + 0.55 + size["ZSP"] + 0.67
    upper = Row("p", rail="VDD", flip=True)
    upper.symmetric([["ZSP", size["ZSP"], 0.13, 1, "VSP", "SHORTB", "VSN"]], [
        [["LUP", size["LIFT"], 0.13, 1, "LINKP", "PHT", "VDD"], ["LUN", size["LIFT"], 0.13, 1, "LINKN", "PHT", "VDD"]]])
    upper.draw(drawing, origin, (-2.6, 2.6))
    pumps = {}
    for sign, side in ((-1, "P"), (1, "N")):
        row = Row("p", rail=f"TOP{side}", flip=True)
        for name, w, x, strips, gate in (("GT", size["BOOST"], 6.6, [f"TOP{side}", f"G{side}"], f"LINK{side}"),
                                         ("TR", size["RECHARGE"], 8.85, ["VDD", f"TOP{side}"], f"G{side}")):
            row.add(f"{name}{side}", x if sign > 0 else -x - probe.width(w, 0.13, 1), w, 0.13, 1, strips, gate, None,
                    mirror=sign < 0)
        row.draw(drawing, origin, (5.6, 11.3) if sign > 0 else (-11.3, -5.6))
        pumps[side] = row

    # logic
    # The static POLN and the NAND outputs lie between quiet lanes. Beside TEST, POLN was kicked 0.39 V past the rails
    # by each TEST edge, which put 1.71 V across the POL inverter and XTP6 at ss_cold_high.
    lane_y = {net: logic_n.high + 0.55 + 0.5 * index for net, index in {
        "ZERO": 0, "PHB": 0, "POL": 0, "XPT": 1, "ZERON": 2, "POLN": 3, "SHORT": 4, "XNT": 5, "CLKS": 6, "TEST": 7,
        "CLKSN": 8}.items()}
    top_gap = (drawing.tags["DPTP.g0"][1].top + drawing.tags["DPTN.g0"][1].bottom) / 2
    outputs = gate_logic(drawing, [column for column in columns if column[0] != "SHA"], lane_y,
                         {"ZERO", "CLKS", "TEST", "POL"}, {"XPT", "XPF", "XNF", "XNT"}, top_gap)
    gate_x = drawing.at("SHAN.g0")[0]
    via(gate_x, lane_y["ZERON"], 1, 2, "ZERON")
    drawing.wire("Metal2", [(gate_x, lane_y["ZERON"]), (outputs["ZERON"][0], lane_y["ZERON"])], "ZERON")
    low, high = drawing.tags["SHAN.d"][1], drawing.tags["SHAP.d"][1]
    x, y = low.center().x, outputs["SHORT"][1]
    box("Metal1", x - 0.145, low.bottom - 0.1, x + 0.145, low.top, "SHORT")
    via(x, y, 1, 2, "SHORT")
    drawing.wire("Metal2", [(x, y), (outputs["SHORT"][0], y)], "SHORT")
    box("Metal1", high.right, high.bottom, drawing.tags["SHBP.s"][1].left, high.top, "SH1")
    for name, gate, out, column, turn in drivers:
        x = outputs[gate][0]
        pad = drawing.tags[f"{name}P.g0"][1].center().x
        box("Metal1", min(x, pad) - 0.145, top_gap - 0.145, max(x, pad) + 0.145, top_gap + 0.145, gate)

    # references and test plate outputs
    # The short NMOS strips leave no room beside the output vias, so VREFN is taken off their rail ends.
    def terminal(device, net):
        return next(shape for tag, (other, shape, _) in drawing.tags.items()
                    if tag.startswith(f"{device}.") and other == net)

    for net, row in (("VREFP", "P"), ("VREFN", "N")):
        strips = [terminal(f"{name}{row}", net) for name, _, _, _, _ in drivers]
        y = strips[0].center().y if row == "P" else strips[0].top + 0.23
        for strip in strips:
            at = strip.center().y if row == "P" else strip.top + 0.23
            box("Metal1", strip.left, strip.bottom, strip.right, max(strip.top, at), net)
            via(strip.center().x, at, 1, 2, net)
            drawing.wire("Metal2", [(strip.center().x, at), (strip.center().x, y)], net)
        drawing.wire("Metal2", [(strips[0].center().x, y), (strips[-1].center().x, y)], net)
        drawing.port(net, strips[0].center().x, strips[0].center().y if row == "P" else y, "Metal1")
    for name, gate, out, column, turn in drivers:
        low, high = terminal(f"{name}P", out), terminal(f"{name}N", out)
        link(out, 3, [(low.center().x, low.top - 0.145), (high.center().x, high.bottom + 0.145)])
        via(high.center().x, high.bottom + 0.145, 3, 4, out)

    # switch row, each side the mirror of the other
    def join(net, first, second, bottom, top):
        """Metal1 across the gap between two facing boxes."""
        left, right = sorted((first, second), key=lambda shape: shape.center().x)
        box("Metal1", left.right, bottom, right.left, top, net)

    for sign, side in ((-1, "P"), (1, "N")):
        tag = lambda name: drawing.tags[name][1]
        bottom = tag(f"SW{side}.d").bottom
        join(f"VIN{side}", tag(f"SW{side}.d"), tag(f"IN{side}.s"), bottom, bottom + 1.5)
        bar = tag(f"LK{side}.s")
        strip = tag(f"IN{side}.d")
        box("Metal1", strip.left, bar.bottom, strip.right, strip.bottom, f"BOT{side}")
        join(f"BOT{side}", strip, bar, bar.bottom, bar.top)
        outer = pya.DBox(bar.right - 0.16, bottom, bar.right, bottom + 0.5) if sign > 0 else \
            pya.DBox(bar.left, bottom, bar.left + 0.16, bottom + 0.5)
        join(f"BOT{side}", outer, tag(f"BD{side}.0"), bottom, bottom + 0.5)
        join(f"GM{side}", tag(f"BD{side}.2"), tag(f"GC{side}.s"), bottom, bottom + 1.0)

        center = tag(f"ZSN.{'s' if side == 'P' else 'd'}").center().x
        spine = tag(f"SW{side}.s").center().x
        low = bottom + 0.5
        link(f"VS{side}", 2, [(center, low), (spine, low)])
        via(spine, low, 2, 4, f"VS{side}")
        link(f"VS{side}", 3, [(f"MS{side}.g",), (spine, drawing.at(f"MS{side}.g")[1])], end=4)

    # lanes between the switch row and the rows above
    for net in ("PHB", "PHT", "SHORT", "SHORTB"):
        x, _, high = outputs[net]
        link(net, 4, [(x, high), (x, lanes[net])], start=3, end=3)
    lane("PHB", lanes["PHB"], [("BDP.g",), ("BDN.g",)], reach=[outputs["PHB"][0]])
    lane("SHORT", lanes["SHORT"], [("ZSN.g", -0.15)], reach=[outputs["SHORT"][0]])
    lane("SHORTB", lanes["SHORTB"], [("ZSP.g", 0.15)], reach=[outputs["SHORTB"][0]])
    lane("PHT", lanes["PHT"], [(f"{name}{side}.g{index}", -0.25 * sign) for sign, side in ((-1, "P"), (1, "N"))
                               for name, index in (("LK", "0"),)] +
         [(f"LU{side}.g", 0.25 * sign) for sign, side in ((-1, "P"), (1, "N"))], reach=[outputs["PHT"][0]])
    rail = upper.rail_box.center().y
    for sign, side in ((-1, "P"), (1, "N")):
        top = drawing.tags[f"GC{side}.d"][1].top
        lane(f"G{side}", lanes["GATE"], [(f"SW{side}.g",), (f"IN{side}.g",), (f"LK{side}.g1", 0.25 * sign),
                                         (f"GC{side}.d", top), (f"TR{side}.g", 0.25 * sign), (f"GT{side}.d", 0.0)])
        strip = drawing.tags[f"LK{side}.d"][1]
        link(f"LINK{side}", 4, [(strip.center().x, strip.bottom + 0.145), (strip.center().x, lanes["LINK"])], end=3)
        lane(f"LINK{side}", lanes["LINK"], [(f"GT{side}.g", -0.25 * sign), (f"LU{side}.s", 0.0)],
             reach=[strip.center().x])
        lane("VDD", lanes["VDD"], [(f"GC{side}.g", -0.25 * sign), (f"TR{side}.s", 0.0)], reach=[0.0])
        middle = drawing.tags[f"ZSP.{'s' if side == 'P' else 'd'}"][1].center()
        spine = drawing.tags[f"SW{side}.s"][1].center().x
        link(f"VS{side}", 2, [(middle.x, middle.y), (0.5 * sign, middle.y)], end=3)
        link(f"VS{side}", 3, [(0.5 * sign, middle.y), (spine, middle.y)], start=3, end=4)
    link("VDD", 4, [(0.0, logic_p.rail_box.center().y), (0.0, rail)], start=1, end=1)
    via(0.0, lanes["VDD"], 3, 4, "VDD")

    # CAPACITORS
    # Main and test capacitors of a side share one TopMetal1 top plate, brought down to the switch row on Metal4.
    # The boost capacitors sit above them.
    main, step, pump = size["MAIN"], size["STEP"], size["PUMP"]
    jog = upper.high + 0.6
    island = upper.high + 1.6
    base = upper.high + 3.0
    folded = base + step + 1.5
    boost = folded + step + 1.44
    e_rail = switches.rail_box.center().y
    for sign, side in ((-1, "P"), (1, "N")):
        corner = lambda inner, width: inner * sign if sign > 0 else -inner - width
        capacitor(drawing, f"CS{side}", corner(1.0, main), base, main, main, f"VS{side}", "VSS", side=0)
        capacitor(drawing, f"CT{side}", corner(10.25, step), base, step, step, f"VS{side}", f"B{side}T", side=0)
        capacitor(drawing, f"CF{side}", corner(10.25, step), folded, step, step, f"VS{side}", f"B{side}F", side=0)
        capacitor(drawing, f"CB{side}", corner(0.75, pump), boost, pump, pump, f"TOP{side}", f"BOT{side}",
                  side=sign)
        for low, high in ((base, base + step), (folded, min(base + main, folded + step))):
            box("TopMetal1", 8.0 * sign, low + 0.2, 10.9 * sign, high - 0.2)

        # top plates down to the switch row
        spine = drawing.tags[f"SW{side}.s"][1].center().x
        box("TopMetal1", spine - 0.82, island - 0.82, spine + 0.82, base + 1.0)
        box("TopVia1", spine - 0.21, island - 0.21, spine + 0.21, island + 0.21)
        box("Metal5", spine - 0.5, island - 0.5, spine + 0.5, island + 0.5, f"VS{side}")
        link(f"VS{side}", 4, [(spine, island), (spine, drawing.tags[f"SW{side}.s"][1].bottom + 0.5)], start=5, end=4)
        drawing.port(f"VS{side}", spine, lanes["GATE"], "Metal4")

        # bottom plates
        plate = lambda name: drawing.tags[f"{name}.b"][1].bottom + 0.3
        link("VSS", 4, [(5.3 * sign, plate(f"CS{side}")), (5.3 * sign, e_rail)], start=5, end=1)
        test = terminal(f"D{side}TN", f"B{side}T").center().x
        link(f"B{side}T", 4, [(test, terminal(f"D{side}TN", f"B{side}T").bottom + 0.145), (test, plate(f"CT{side}"))],
             start=4, end=5)
        fall = terminal(f"D{side}FN", f"B{side}F").center().x
        link(f"B{side}F", 4, [(fall, terminal(f"D{side}FN", f"B{side}F").bottom + 0.145), (fall, jog)], start=4, end=3)
        link(f"B{side}F", 3, [(fall, jog), (12.5 * sign, jog)], start=3, end=4)
        link(f"B{side}F", 4, [(12.5 * sign, jog), (12.5 * sign, plate(f"CF{side}"))], start=4, end=5)
        bottom = drawing.tags[f"BD{side}.0"][1]
        link(f"BOT{side}", 4, [(bottom.center().x, bottom.bottom + 0.5), (bottom.center().x, plate(f"CB{side}"))],
             start=1, end=5)
        x, y = drawing.at(f"CB{side}.t")
        link(f"TOP{side}", 4, [(x, y), (x, pumps[side].rail_box.center().y)], start=4, end=1)

    # ports and supplies
    for side in "PN":
        strip = drawing.tags[f"SW{side}.d"][1]
        other = drawing.tags[f"IN{side}.s"][1]
        drawing.port(f"VIN{side}", (strip.center().x + other.center().x) / 2, strip.bottom + 0.75, "Metal1")
    for x in (span[0] + 0.2, span[1] - 0.2):
        link("VSS", 2, [(x, logic_n.rail_box.center().y), (x, e_rail)])
    drawing.port("VDD", 0.0, logic_p.rail_box.center().y, "Metal1")
    drawing.port("VSS", 0.0, logic_n.rail_box.center().y, "Metal1")
    drawing.check()
    return drawing


# OUTPUT

CELLS = {"comparator": comparator, "amp_lin": amp_lin, "res_dac1": res_dac1, "sampler": sampler}


def picture(gds, png):
    """A small picture of a GDS with the kit's layer colours."""
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(KLAYOUT, "tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 640, 640)


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/layout"
    pictures = sys.argv[3] if len(sys.argv) > 3 and sys.argv[2] == "--pictures" else None
    os.makedirs(folder, exist_ok=True)
    for name, build in CELLS.items():
        layout = pya.Layout()
        layout.dbu = 0.001
        drawing = build(layout)
        gds = os.path.join(folder, f"{name}.gds")
        layout.write(gds)
        print(f"{name}: {drawing.cell.dbbox().width():.2f} x {drawing.cell.dbbox().height():.2f} um")
        if pictures:
            picture(gds, os.path.join(pictures, f"layout_{name}.png"))


if __name__ == "__main__":
    main()
