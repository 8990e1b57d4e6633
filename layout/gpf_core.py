# ============================================================================
# gpf_core.py    Drawing of gpf_core from the kit's PCells
# ============================================================================
import sys

import klayout.db as db


# ----------------------------------------------------------------------------
# Layers and rules
# ----------------------------------------------------------------------------
LAYER = {
    "activ":     (1, 0),
    "poly":      (5, 0),
    "cont":      (6, 0),
    "psd":       (14, 0),
    "nwell":     (31, 0),
    "metal1":    (8, 0),
    "via1":      (19, 0),
    "metal2":    (10, 0),
    "via2":      (29, 0),
    "metal3":    (30, 0),
    "via3":      (49, 0),
    "metal4":    (50, 0),
    "via4":      (66, 0),
    "metal5":    (67, 0),
    "topvia1":   (125, 0),
    "topmetal1": (126, 0),
    "mim":       (36, 0),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1"]
CUT_ABOVE = {"metal1": "via1", "metal2": "via2", "metal3": "via3", "metal4": "via4", "metal5": "topvia1"}
SPACE = {"poly": 0.18, "metal1": 0.18, "metal2": 0.21, "metal3": 0.21, "metal4": 0.21, "metal5": 0.21,
         "topmetal1": 1.64}

GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


class Pin:
    """A terminal brought to Metal2: a Via1 at (x, y) whose line leaves up or down."""

    def __init__(self, net, x, y, direction, device):
        self.net, self.x, self.y, self.direction, self.device = net, x, y, direction, device

    def __repr__(self):
        return f"{self.device}.{self.net}@({self.x:.3f},{self.y:.3f}){self.direction}"


# ----------------------------------------------------------------------------
# Drawing with nets
# ----------------------------------------------------------------------------
class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*value) for key, value in LAYER.items()}
        self.owned = []      # (layer, DBox, net) for the spacing check
        self.devices = []
        self.variants = {}

    # shapes
    def rect(self, layer, x1, y1, x2, y2, net=None):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.layers[layer]).insert(box)
        if net is not None:
            self.owned.append((layer, box, net))
        return box

    def hline(self, layer, x1, x2, y, width, net, ends=None):
        ends = width / 2 if ends is None else ends
        return self.rect(layer, min(x1, x2) - ends, y - width / 2, max(x1, x2) + ends, y + width / 2, net)

    def vline(self, layer, x, y1, y2, width, net, ends=None):
        ends = width / 2 if ends is None else ends
        return self.rect(layer, x - width / 2, min(y1, y2) - ends, x + width / 2, max(y1, y2) + ends, net)

    def label(self, metal, x, y, text):
        number = LAYER[metal][0]
        self.top.shapes(self.layout.layer(number, 25)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    # vias
    def cut(self, lower, x, y, net):
        name = CUT_ABOVE[lower]
        half = 0.21 if name == "topvia1" else 0.095
        self.rect(name, x - half, y - half, x + half, y + half)

    def stack(self, x, y, lower, upper, net, pad=0.40):
        """Vias from lower to upper metal at one point, with a pad on every metal between."""
        first, last = METALS.index(lower), METALS.index(upper)
        for index in range(first, last + 1):
            metal = METALS[index]
            if metal == "topmetal1":
                size = 1.64
            elif metal == "metal5" and last == METALS.index("topmetal1"):
                size = 0.62
            else:
                size = pad
            self.rect(metal, x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)
            if index < last:
                self.cut(metal, x, y, net)

    # instances
    def pcell(self, kind, params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.variants:
            cell = self.layout.create_cell(kind, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"the kit's PCell {kind} is missing: set KLAYOUT_PATH to the kit's klayout folder")
            self.variants[key] = cell
        return self.variants[key]

    def place(self, cell, trans):
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))

    def shapes_of(self, cell, layer):
        region = db.Region(cell.begin_shapes_rec(self.layers[layer]))
        return sorted((polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.merged().each()),
                      key=lambda box: (box.left, box.bottom))

    # checks
    def spacing_faults(self):
        """Shapes of different nets closer than the layer's spacing, or touching."""
        faults = []
        dbu = self.layout.dbu
        for layer, space in SPACE.items():
            nets = {}
            for owned_layer, box, net in self.owned:
                if owned_layer == layer:
                    nets.setdefault(net, db.Region()).insert(box.to_itype(dbu))
            merged = {net: region.merged() for net, region in nets.items()}
            names = sorted(merged)
            for i, first in enumerate(names):
                grown = merged[first].sized(int(round(space / dbu)) - 1)
                for second in names[i + 1:]:
                    touching = grown & merged[second]
                    if not touching.is_empty():
                        where = touching.bbox().to_dtype(dbu)
                        faults.append(f"{layer}: {first} and {second} at {where}")
        return faults


# ----------------------------------------------------------------------------
# MOS transistor with its gate bar and Metal2 pins
# ----------------------------------------------------------------------------
class Mos:
    """A kit nmos or pmos whose strips alternate between source and drain.
    The gate bar lies below the channel. Every terminal leaves on Metal2,
    sources and drains up and the gate down, and flip mirrors all of it."""

    def __init__(self, drawing, name, kind, w, l, ng, x, y, source, drain, gate, flip=False, gate_x=None):
        self.drawing, self.name = drawing, name
        params = {"w": f"{w:g}u", "l": f"{l:g}u", "ng": ng}
        cell = drawing.pcell(kind, params)
        activ = drawing.shapes_of(cell, "activ")
        bottom = min(box.bottom for box in activ)
        left = min(box.left for box in activ)
        self.width = max(box.right for box in activ) - left
        self.height = max(box.top for box in activ) - bottom
        self.flip = flip
        if flip:
            y += self.height
        self.trans = db.DTrans(db.DTrans.M0 if flip else db.DTrans.R0, db.DVector(x, y)) * db.DTrans(
            db.DVector(-left, -bottom))
        self.origin = (x, y)
        drawing.place(cell, self.trans)
        self.local = db.DTrans(db.DVector(-left, -bottom))
        strips = [self.local * box for box in drawing.shapes_of(cell, "metal1")]
        fingers = [self.local * box for box in drawing.shapes_of(cell, "poly")]
        self.pins = []

        # source and drain strips
        for index, strip in enumerate(strips):
            net = source if index % 2 == 0 else drain
            self.own("metal1", strip, net)
            cx = strip.center().x
            # the pad holds the 0.09 um2 minimum area of Metal1 on narrow devices
            vy = strip.top - 0.225 if strip.height() >= 0.45 else strip.center().y
            self.box("metal1", cx - 0.105, vy - 0.225, cx + 0.105, vy + 0.225, net)
            self.box("via1", cx - 0.095, vy - 0.095, cx + 0.095, vy + 0.095, None)
            self.box("metal2", cx - 0.1, vy - 0.145, cx + 0.1, vy + 0.145, net)
            self.pin(net, cx, vy, "up")

        # gate bar below the channel
        for finger in fingers:
            self.own("poly", finger, gate)
        bar_top, bar_bottom = -0.28, -0.60
        xa = min(finger.left for finger in fingers)
        xb = max(finger.right for finger in fingers)
        if xb - xa < 0.30:
            middle = (xa + xb) / 2
            xa, xb = middle - 0.15, middle + 0.15
        for finger in fingers:
            if finger.bottom > bar_top:
                self.box("poly", finger.left, bar_top, finger.right, finger.bottom, gate)
        self.box("poly", xa, bar_bottom, xb, bar_top, gate)
        centres = [finger.center().x for finger in fingers] if min(f.width() for f in fingers) >= 0.30 else [
            (xa + xb) / 2]
        for cx in centres:
            self.box("cont", cx - 0.08, -0.52, cx + 0.08, -0.36, None)
        pad_left = min(min(centres) - 0.13, (xa + xb) / 2 - 0.2)
        pad_right = max(max(centres) + 0.13, (xa + xb) / 2 + 0.2)
        self.gate_span = (pad_left + 0.145, pad_right - 0.145)
        self.box("metal1", pad_left, -0.57, pad_right, -0.31, gate)
        if gate_x is None:
            gx = (pad_left + pad_right) / 2
        else:
            gx = min(max(gate_x, self.gate_span[0]), self.gate_span[1])
        self.box("via1", gx - 0.095, -0.44 - 0.095, gx + 0.095, -0.44 + 0.095, None)
        self.box("metal2", gx - 0.1, -0.44 - 0.145, gx + 0.1, -0.44 + 0.145, gate)
        self.pin(gate, gx, -0.44, "down")
        drawing.devices.append(self)

    def box(self, layer, x1, y1, x2, y2, net):
        box = self.to_global(db.DBox(x1, y1, x2, y2))
        return self.drawing.rect(layer, box.left, box.bottom, box.right, box.top, net)

    def own(self, layer, local_box, net):
        box = self.to_global(local_box)
        self.drawing.owned.append((layer, db.DBox(snap(box.left), snap(box.bottom), snap(box.right), snap(box.top)),
                                   net))

    def to_global(self, local_box):
        # local coordinates have the active area's lower left corner at 0, 0
        flip = db.DTrans(db.DTrans.M0 if self.flip else db.DTrans.R0, db.DVector(*self.origin))
        return flip * local_box

    def pin(self, net, x, y, direction):
        point = self.to_global(db.DBox(x, y, x, y)).center()
        if self.flip:
            direction = "down" if direction == "up" else "up"
        self.pins.append(Pin(net, point.x, point.y, direction, self.name))

    @property
    def right(self):
        return self.origin[0] + self.width


# ----------------------------------------------------------------------------
# Routing channel: Metal3 tracks fed by Metal2 drops
# ----------------------------------------------------------------------------
class Channel:
    def __init__(self, drawing, y, nets, pitch=0.5, width=0.2):
        self.drawing, self.y, self.pitch, self.width = drawing, y, pitch, width
        # None leaves a track empty, to keep quiet distance around a net
        self.tracks = {net: y + index * pitch for index, net in enumerate(nets) if net is not None}
        self.spans = {}
        self.top = y + (len(nets) - 1) * pitch

    def track(self, net):
        if net not in self.tracks:
            raise KeyError(f"channel at y={self.y:.2f} has no track for {net}")
        return self.tracks[net]

    def reach(self, net, x):
        low, high = self.spans.get(net, (x, x))
        self.spans[net] = (min(low, x), max(high, x))

    def drop(self, pin):
        """Metal2 from a pin to its net's track, with a Via2 there."""
        ty = self.track(pin.net)
        draw = self.drawing
        draw.vline("metal2", pin.x, pin.y, ty, 0.2, pin.net, ends=0.145)
        draw.cut("metal2", pin.x, ty, pin.net)
        self.reach(pin.net, pin.x)

    def drops(self, pins):
        for pin in pins:
            self.drop(pin)

    def spine(self, net, x):
        """A Via3 onto the track, for a Metal4 line that joins channels."""
        ty = self.track(net)
        self.drawing.cut("metal3", x, ty, net)
        self.reach(net, x)
        return ty

    def finish(self):
        for net, (low, high) in self.spans.items():
            if high - low < 0.5:
                low, high = (low + high) / 2 - 0.25, (low + high) / 2 + 0.25
            self.drawing.hline("metal3", low, high, self.tracks[net], self.width, net, ends=0.145)


# ----------------------------------------------------------------------------
# Substrate and well ties
# ----------------------------------------------------------------------------
def tie_strip(drawing, x1, x2, y, net, substrate=True, pins=(), direction="down"):
    """A row of contacts on a 0.3 um Activ strip at y to y + 0.3, with Metal2
    pins at the x positions given."""
    drawing.rect("activ", x1, y, x2, y + 0.3)
    if substrate:
        drawing.rect("psd", x1 - 0.03, y - 0.03, x2 + 0.03, y + 0.33)
    drawing.rect("metal1", x1 + 0.02, y + 0.02, x2 - 0.02, y + 0.28, net)
    count = max(1, int((x2 - x1 - 0.3) / 0.6) + 1)
    start = (x1 + x2) / 2 - (count - 1) * 0.3
    for index in range(count):
        cx = start + index * 0.6
        drawing.rect("cont", cx - 0.08, y + 0.07, cx + 0.08, y + 0.23)
    made = []
    for px in pins:
        drawing.rect("metal1", px - 0.145, y + 0.005, px + 0.145, y + 0.295, net)
        drawing.cut("metal1", px, y + 0.15, net)
        drawing.rect("metal2", px - 0.1, y + 0.005, px + 0.1, y + 0.295, net)
        made.append(Pin(net, px, y + 0.15, direction, "tie"))
    return made


# ----------------------------------------------------------------------------
# MIM unit and poly resistor
# ----------------------------------------------------------------------------
MIM_SIDE = 1.24
MIM_TOP = 1.64      # TopMetal1 plate, widened to the minimum width


def mim_unit(drawing, x, y, top, bottom):
    """A cap_cmim unit centred on x, y, with its top plate widened."""
    cell = drawing.pcell("cmim", {"w": f"{MIM_SIDE}u", "l": f"{MIM_SIDE}u"})
    drawing.place(cell, db.DTrans(db.DVector(x - MIM_SIDE / 2, y - MIM_SIDE / 2)))
    half = MIM_TOP / 2
    drawing.rect("topmetal1", x - half, y - half, x + half, y + half, top)
    drawing.owned.append(("metal5", db.DBox(x - MIM_SIDE / 2 - 0.6, y - MIM_SIDE / 2 - 0.6,
                                            x + MIM_SIDE / 2 + 0.6, y + MIM_SIDE / 2 + 0.6), bottom))


def mim_capacitor(drawing, x, y, width, length, top, bottom, exit_x):
    """A cap_cmim of width by length with its lower left MIM corner at x, y.
    Its top plate leaves east on TopMetal1 to a TopVia1 at exit_x, and the
    centre height of that exit is returned. The LVS compares MIM area, so the
    aspect can follow the free space."""
    cell = drawing.pcell("cmim", {"w": f"{width:g}u", "l": f"{length:g}u"})
    drawing.place(cell, db.DTrans(db.DVector(x, y)))
    drawing.owned.append(("metal5", db.DBox(x - 0.6, y - 0.6, x + width + 0.6, y + length + 0.6), bottom))
    middle = y + length / 2
    drawing.rect("topmetal1", x + width - 1.0, middle - 0.82, exit_x + 0.6, middle + 0.82, top)
    drawing.stack(exit_x, middle, "metal4", "topmetal1", top)
    return middle


def rppd_segment(drawing, x, y, length, first, second):
    """A straight rppd of 0.5 um width lying along x from x to x + length.
    Returns the Metal1 head centres (first end, second end)."""
    cell = drawing.pcell("rppd", {"w": "0.5u", "l": f"{length:g}u", "b": 0})
    # the PCell runs along y from 0 to length, centred on x = 0.25; turned left it runs along -x
    drawing.place(cell, db.DTrans(db.DTrans.R270, db.DVector(x, y + 0.25)))
    heads = ((x - 0.28, y), (x + length + 0.28, y))
    for (hx, hy), net in zip(heads, (first, second)):
        if net is not None:
            drawing.owned.append(("metal1", db.DBox(hx - 0.15, hy - 0.23, hx + 0.15, hy + 0.23), net))
    return heads


# ----------------------------------------------------------------------------
# Device rows
# ----------------------------------------------------------------------------
class Row:
    """MOS devices standing on y, with a tie strip 1 um below them. A row of
    pmos devices lies in one NWell on its tie's net."""

    def __init__(self, drawing, y, pmos=False, tie="vssa"):
        self.drawing, self.y, self.pmos, self.tie = drawing, y, pmos, tie
        self.devices, self.pins = [], []

    def mos(self, name, w, l, ng, x, source, drain, gate, flip=False, gate_x=None):
        kind = "pmos" if self.pmos else "nmos"
        device = Mos(self.drawing, name, kind, w, l, ng, x, self.y, source, drain, gate, flip, gate_x)
        self.devices.append(device)
        self.pins += device.pins
        return device

    @property
    def left(self):
        return min(device.origin[0] for device in self.devices)

    @property
    def right(self):
        return max(device.right for device in self.devices)

    @property
    def top(self):
        return max(self.y + device.height + (0.6 if device.flip else 0.0) for device in self.devices)

    def finish(self, ties):
        """The tie strip under the row, with Metal2 pins at the x positions in ties."""
        x1, x2 = self.left - 0.3, self.right + 0.3
        self.pins += tie_strip(self.drawing, x1, x2, self.y - 1.30, self.tie, not self.pmos, ties)
        if self.pmos:
            self.drawing.rect("nwell", x1 - 0.31, self.y - 1.61, x2 + 0.31, self.top + 0.35)

    def up(self):
        return [pin for pin in self.pins if pin.direction == "up"]

    def down(self):
        return [pin for pin in self.pins if pin.direction == "down"]


def resistor_row(drawing, x, y, length, count, first, second, pitch=1.5):
    """count straight rppd segments in series, stacked upwards from y and
    joined at alternate ends on Metal1. The terminals leave as Metal2 pins
    going up, the first one from a Metal1 stub west of the lowest head. The
    LVS merges the segments into one resistor of their summed length."""
    heads = [rppd_segment(drawing, x, y + index * pitch, length, None, None) for index in range(count)]
    nets = [first] + [f"{first}_{index}" for index in range(1, count)] + [second]
    for index, (west, east) in enumerate(heads):
        drawing.owned.append(("metal1", db.DBox(west[0] - 0.15, west[1] - 0.23, west[0] + 0.15, west[1] + 0.23),
                              nets[index] if index % 2 == 0 else nets[index + 1]))
        drawing.owned.append(("metal1", db.DBox(east[0] - 0.15, east[1] - 0.23, east[0] + 0.15, east[1] + 0.23),
                              nets[index + 1] if index % 2 == 0 else nets[index]))
    for index in range(count - 1):
        side = 1 if index % 2 == 0 else 0
        hx = heads[index][side][0]
        drawing.rect("metal1", hx - 0.15, heads[index][side][1], hx + 0.15, heads[index + 1][side][1],
                     nets[index + 1])
    pins = []
    west_x, west_y = heads[0][0]
    stub = west_x - 1.0
    drawing.rect("metal1", stub - 0.145, west_y - 0.15, west_x, west_y + 0.15, first)
    drawing.cut("metal1", stub, west_y, first)
    drawing.rect("metal2", stub - 0.1, west_y - 0.145, stub + 0.1, west_y + 0.145, first)
    pins.append(Pin(first, stub, west_y, "up", "resistor"))
    last = heads[-1][0] if (count - 1) % 2 == 1 else heads[-1][1]
    drawing.rect("metal1", last[0] - 0.145, last[1] - 0.15, last[0] + 0.145, last[1] + 0.15, second)
    drawing.cut("metal1", last[0], last[1], second)
    drawing.rect("metal2", last[0] - 0.1, last[1] - 0.145, last[0] + 0.1, last[1] + 0.145, second)
    pins.append(Pin(second, last[0], last[1], "up", "resistor"))
    return pins, y + (count - 1) * pitch + 0.5


# ============================================================================
# gpf_core
# ============================================================================
draw = Drawing("gpf_core")
GAP = 1.0
channels = []


def channel_over(top, nets):
    channel = Channel(draw, top + 0.6, nets)
    channels.append(channel)
    return channel


def next_row(channel):
    return channel.top + 1.75


# ----------------------------------------------------------------------------
# Input device and fold: the fold sink XM2 in four rows, its copies, the cascode
# ----------------------------------------------------------------------------
ch0 = Channel(draw, 0.0, ["vssa", "nbias"])
channels.append(ch0)

row1 = Row(draw, next_row(ch0))
row1.mos("XM2a", 7, 10, 7, 0.0, "vssa", "fold", "nbias")
row1.mos("XMs1", 1, 10, 1, 74.0, "vssa", "out", "nbias")
row1.finish([36.0, 80.0])
ch0.drops(row1.down())

ch1 = channel_over(row1.top, ["out", "fold", "vssa", "nbias"])
ch1.drops(row1.up())
row2 = Row(draw, next_row(ch1))
row2.mos("XM2b", 7, 10, 7, 0.0, "vssa", "fold", "nbias")
row2.mos("XMs2", 1, 10, 1, 74.0, "vssa", "ref", "nbias")
row2.finish([36.0, 80.0])
ch1.drops(row2.down())

ch2 = channel_over(row2.top, ["ref", "fold", "vssa", "nbias", "vnb", "vcasn"])
ch2.drops(row2.up())
row3 = Row(draw, next_row(ch2))
row3.mos("XM2c", 6, 10, 6, 0.0, "vssa", "fold", "nbias")
row3.mos("XMnb", 1, 10, 1, 63.6, "vssa", "vnb", "vnb")
row3.mos("XM3", 4, 0.5, 1, 75.3, "fold", "amp", "vcasn")
row3.finish([36.0, 70.0])
ch2.drops(row3.down())

ch3 = channel_over(row3.top, ["vnb", None, "fold", "vssa", "amp", "nbias", "vth"])
ch3.drops(row3.up())

# followers interdigitated, XMf1 outside and XMf2 inside, beside the last sink row
row4 = Row(draw, next_row(ch3))
row4.mos("XM2d", 6, 10, 6, 0.0, "vssa", "fold", "nbias")
row4.mos("XMf1a", 5, 4, 1, 63.6, "out", "vdda", "amp")
row4.mos("XMf2a", 5, 4, 1, 69.3, "ref", "vdda", "vth")
row4.mos("XMf2b", 5, 4, 1, 75.0, "ref", "vdda", "vth")
row4.mos("XMf1b", 5, 4, 1, 80.7, "out", "vdda", "amp")
row4.finish([36.0, 73.0])
ch3.drops(row4.down())

ch4 = channel_over(row4.top, ["fold", "vssa", "out", "vdda", "ref"])
ch4.drops(row4.up())

# ----------------------------------------------------------------------------
# Bias and filters: fold-bias resistor and MOS resistors
# ----------------------------------------------------------------------------
resistor_pins, resistor_top = resistor_row(draw, 1.0, next_row(ch4) - 1.0, 72.0, 4, "vcraw", "vnb")
ch5 = channel_over(resistor_top, ["vcraw", "vnb", "vssa", "vdda"])
ch5.drops(resistor_pins)

row6 = Row(draw, next_row(ch5))
row6.mos("XMrp", 0.15, 40, 1, 0.0, "pbias", "ibias", "vdda")
row6.mos("XMrc", 0.15, 40, 1, 41.74, "vcasn", "vcraw", "vdda")
row6.finish([10.0, 50.0])
ch5.drops(row6.down())

ch6 = channel_over(row6.top, ["pbias", "ibias", "vcasn", "vcraw", "vssa", "vdda", "ifeedback"])
ch6.drops(row6.up())
row7 = Row(draw, next_row(ch6))
row7.mos("XMrn", 0.15, 40, 1, 0.0, "nbias", "vnb", "vdda")
row7.mos("XMkd", 0.15, 40, 1, 41.74, "vssa", "ifeedback", "ifeedback")
row7.finish([10.0, 50.0])
ch6.drops(row7.down())

ch7 = channel_over(row7.top, ["ifeedback", "nbias", "vnb", "vssa", "amp", "vref"])
ch7.drops(row7.up())

# ----------------------------------------------------------------------------
# Feedback: tail, Krummenacher pair (common centroid) and start-up clamp
# ----------------------------------------------------------------------------
row8 = Row(draw, next_row(ch7))
row8.mos("XMkt", 0.15, 40, 1, 0.0, "vssa", "ktail", "ifeedback")
row8.mos("XMk1a", 5, 5, 1, 45.5, "ktail", "kmir", "amp")
row8.mos("XMk2a", 5, 5, 1, 52.2, "ktail", "in", "vref")
row8.mos("XMk2b", 5, 5, 1, 58.9, "ktail", "in", "vref")
row8.mos("XMk1b", 5, 5, 1, 65.6, "ktail", "kmir", "amp")
row8.mos("XMsu", 0.3, 2, 1, 72.3, "in", "vdda", "amp")
row8.finish([10.0, 30.0, 50.5])
ch7.drops(row8.down())

ch8 = channel_over(row8.top, ["ktail", "vssa", "kmir", None, "in", None, "vdda"])
ch8.drops(row8.up())

# ----------------------------------------------------------------------------
# Input device, slow mirror, pmos bias and the MOS filter capacitors
# ----------------------------------------------------------------------------
row9 = Row(draw, next_row(ch8), pmos=True, tie="vdda")
row9.mos("XMrpp", 0.15, 40, 1, 0.0, "pbias", "ibias", "vssa")
row9.mos("XMkp1", 0.15, 12, 1, 42.5, "vdda", "kmir", "kmir", flip=True)
row9.mos("XMkp2", 0.15, 12, 1, 56.0, "vdda", "in", "kmir", flip=True)
row9.mos("XM1", 40, 0.35, 8, 70.0, "vdda", "fold", "in")
row9.finish([30.0])
ch8.drops(row9.down())

ch9 = channel_over(row9.top, ["fold", "vdda", "kmir", None, "pbias", "ibias", "vcasn", "nbias"])
ch9.drops(row9.up())
row10 = Row(draw, next_row(ch9), pmos=True, tie="vdda")
row10.mos("XMpb", 1, 8, 1, 0.0, "vdda", "ibias", "ibias")
row10.mos("XMpn", 1, 8, 1, 9.7, "vdda", "vcraw", "pbias")
row10.mos("XM4a", 1, 8, 1, 19.4, "vdda", "amp", "pbias")
row10.mos("XM4b", 1, 8, 1, 29.1, "vdda", "amp", "pbias")
row10.mos("XMcp", 10, 10, 1, 39.0, "vdda", "vdda", "pbias")
row10.mos("XMcc", 10, 10, 1, 50.7, "vdda", "vdda", "vcasn")
row10.mos("XMcn", 10, 10, 1, 62.4, "vdda", "vdda", "nbias")
row10.finish([38.5, 61.9])
ch9.drops(row10.down())

ch10 = channel_over(row10.top, ["vdda", "ibias", "vcraw", None, "amp"])
ch10.drops(row10.up())

# ----------------------------------------------------------------------------
# MIM array: Cf (ten units), Cinj and a ring of dummies
# ----------------------------------------------------------------------------
# Every unit is the same cap_cmim with a 1.64 um TopMetal1 plate and a strap
# of the same width, so Cf and Cinj see the same overlap of the top plate on
# Metal5. The bottom plates of the inner row carry in and lie between
# dummies on vssa. A dummy sits between the Cf units and Cinj, so the amp bus
# does not end next to the Cinj top plate.
PITCH_X   = 3.28
ARRAY_X   = 81.0
ROW_IN    = ch8.track("in") + 0.92
BUS       = 2.46      # strap length above the inner row's centre
ROW_SOUTH = ROW_IN - 5.52
ROW_NORTH = ROW_IN + BUS + 4.10
PLATE     = 1.22      # half side of a unit's Metal5 bottom plate
HALF      = MIM_TOP / 2

inner = ["dummy"] + ["cf"] * 10 + ["dummy", "cinj", "dummy"]
column_x = [ARRAY_X + PITCH_X * index for index in range(len(inner))]
unit_nets = {"dummy": ("vssa", "vssa"), "cf": ("amp", "in"), "cinj": ("in", "plate")}
cinj_x = column_x[inner.index("cinj")]
gap_x = cinj_x - PITCH_X / 2
bus_y = ROW_IN + BUS + 0.82

for x in column_x:
    for y in (ROW_SOUTH, ROW_NORTH):
        mim_unit(draw, x, y, "vssa", "vssa")
        draw.rect("topmetal1", x - HALF, y + HALF, x + HALF, y + 1.42, "vssa")
for x, role in zip(column_x, inner):
    top, bottom = unit_nets[role]
    mim_unit(draw, x, ROW_IN, top, bottom)
    if role == "dummy":
        draw.rect("topmetal1", x - HALF, ROW_SOUTH + 3.06, x + HALF, ROW_IN - HALF, "vssa")
        draw.rect("metal5", x - 0.25, ROW_SOUTH + PLATE, x + 0.25, ROW_IN - PLATE, "vssa")
    else:
        draw.rect("topmetal1", x - HALF, ROW_IN + HALF, x + HALF, ROW_IN + BUS, top)

# dummy buses, tied to their plates east of the array
east = column_x[-1] + 2.2
for y in (ROW_SOUTH, ROW_NORTH):
    draw.rect("topmetal1", column_x[0] - HALF, y + 1.42, east + 0.7, y + 3.06, "vssa")
    draw.stack(east, y + 2.24, "metal5", "topmetal1", "vssa")
    draw.rect("metal5", column_x[-1] + 1.0, y - 0.25, east + 0.31, y + 2.55, "vssa")
    for left, right in zip(column_x, column_x[1:]):
        draw.rect("metal5", left + PLATE, y - 0.25, right - PLATE, y + 0.25, "vssa")
draw.rect("metal5", east - 0.31, ROW_SOUTH - 0.25, east + 0.31, ROW_NORTH + 2.55, "vssa")

# amp bus over the ten Cf units, taken down west of the array
amp_x = column_x[0] - 2.2
draw.rect("topmetal1", column_x[0] - 2.9, ROW_IN + BUS, column_x[10] + HALF, ROW_IN + BUS + 1.64, "amp")
draw.stack(amp_x, bus_y, "metal4", "topmetal1", "amp")

# in: bottom plates joined on Metal4 under their south margins, since
# Metal5 bridges would pass between the amp plates
for x in column_x[1:11]:
    draw.stack(x, ROW_IN - 0.92, "metal4", "metal5", "in")
draw.hline("metal4", column_x[1] - 0.92, gap_x, ROW_IN - 0.92, 0.3, "in")
in_exit = (column_x[1] - 0.92, ROW_IN - 0.92)
draw.stack(*in_exit, "metal3", "metal5", "in")
ch8.reach("in", in_exit[0])

# Cinj top plate down its own strap, then through the gap west of Cinj
draw.rect("topmetal1", cinj_x - HALF, ROW_IN + BUS, cinj_x + HALF, ROW_IN + BUS + 1.64, "in")
draw.stack(cinj_x, bus_y, "metal4", "topmetal1", "in")
draw.hline("metal4", gap_x, cinj_x, bus_y, 0.3, "in")
draw.vline("metal4", gap_x, ROW_IN - 0.92, bus_y, 0.3, "in")

# plate of Cinj, taken down under the south dummies
plate_exit = (cinj_x, ROW_IN - 0.92)
draw.stack(*plate_exit, "metal4", "metal5", "plate")

# amp down to the top channel
draw.vline("metal4", amp_x, ROW_IN + BUS + 0.82, ch10.track("amp"), 0.2, "amp", ends=0.145)
draw.cut("metal3", amp_x, ch10.track("amp"), "amp")
ch10.reach("amp", amp_x)

# ----------------------------------------------------------------------------
# Slow mirror capacitor XCkm, 100 um2, over the pmos bias devices
# ----------------------------------------------------------------------------
ckm_x, ckm_via = 0.9, 19.0
ckm_mid = mim_capacitor(draw, ckm_x, 71.6, 16.0, 6.25, "vdda", "kmir", ckm_via)
draw.vline("metal4", ckm_via, ckm_mid, ch10.track("vdda"), 0.2, "vdda", ends=0.145)
draw.cut("metal3", ckm_via, ch10.track("vdda"), "vdda")
ch10.reach("vdda", ckm_via)

# ----------------------------------------------------------------------------
# Injector: plate switches and their non-overlapping drive
# ----------------------------------------------------------------------------
injector_channels = []


def injector_channel(top, nets):
    channel = Channel(draw, top + 0.6, nets)
    injector_channels.append(channel)
    return channel


DRIVE = ["vssa", "strobe", "strobe_b", "gate_high", "gate_low", "low_late", "high_late", "high_dly", "low_dly"]
chi0 = Channel(draw, 27.5, DRIVE)
injector_channels.append(chi0)

rowi1 = Row(draw, next_row(chi0))
x = 94.0
for name, w, l, source, drain, gate in (
        ("XMdlow2n",  0.3, 1.0,  "vssa",  "low_late",  "low_dly"),
        ("XMdlow1n",  0.3, 1.0,  "vssa",  "low_dly",   "gate_low"),
        ("XMnlow2",   0.3, 0.13, "vssa",  "gate_low",  "high_late"),
        ("XMnlow1",   0.3, 0.13, "vssa",  "gate_low",  "strobe_b"),
        ("XMnstb",    0.3, 0.13, "vssa",  "strobe_b",  "strobe"),
        ("XMnhigh1",  0.3, 0.13, "vssa",  "gate_high", "strobe"),
        ("XMnhigh2",  0.3, 0.13, "vssa",  "gate_high", "low_late"),
        ("XMdhigh1n", 0.3, 1.0,  "vssa",  "high_dly",  "gate_high"),
        ("XMdhigh2n", 0.3, 1.0,  "vssa",  "high_late", "high_dly"),
        ("XMlow",     0.5, 0.13, "vlow",  "plate",     "gate_low"),
        ("XMhigh",    0.5, 0.13, "vhigh", "plate",     "gate_high")):
    x = rowi1.mos(name, w, l, 1, x, source, drain, gate).right + 1.4
rowi1.finish([93.9])
chi0.drops(rowi1.down())

chi1 = injector_channel(rowi1.top, ["vhigh", "vlow", "plate", "vssa", "gate_high", "gate_low", "strobe_b",
                                    "high_dly", "high_late", "low_dly", "low_late", "strobe", "vddd"])
chi1.drops(rowi1.up())

rowi2 = Row(draw, next_row(chi1), pmos=True, tie="vddd")
x = 95.1
for name, w, l, source, drain, gate in (
        ("XMdlow2p",  0.3, 1.0,  "vddd",     "low_late",  "low_dly"),
        ("XMdlow1p",  0.3, 1.0,  "vddd",     "low_dly",   "gate_low"),
        ("XMplow2",   0.6, 0.13, "low_mid",  "gate_low",  "high_late"),
        ("XMplow1",   0.6, 0.13, "vddd",     "low_mid",   "strobe_b"),
        ("XMpstb",    0.6, 0.13, "vddd",     "strobe_b",  "strobe"),
        ("XMphigh1",  0.6, 0.13, "vddd",     "high_mid",  "strobe"),
        ("XMphigh2",  0.6, 0.13, "high_mid", "gate_high", "low_late"),
        ("XMdhigh1p", 0.3, 1.0,  "vddd",     "high_dly",  "gate_high"),
        ("XMdhigh2p", 0.3, 1.0,  "vddd",     "high_late", "high_dly")):
    x = rowi2.mos(name, w, l, 1, x, source, drain, gate).right + 1.4
rowi2.finish([95.0])
chi1.drops(rowi2.down())

chi2 = injector_channel(rowi2.top, ["vddd", "strobe_b", "high_mid", "low_mid", "gate_high", "gate_low",
                                    "high_dly", "high_late", "low_dly", "low_late"])
chi2.drops(rowi2.up())

# plate from Cinj, and the dummies' vssa from the east of the array
draw.vline("metal4", plate_exit[0], plate_exit[1], chi1.track("plate"), 0.2, "plate", ends=0.145)
draw.cut("metal3", plate_exit[0], chi1.track("plate"), "plate")
chi1.reach("plate", plate_exit[0])
draw.stack(east, ROW_SOUTH, "metal4", "metal5", "vssa")
draw.vline("metal4", east, ROW_SOUTH, chi1.track("vssa"), 0.2, "vssa", ends=0.145)
draw.cut("metal3", east, chi1.track("vssa"), "vssa")
chi1.reach("vssa", east)
for net in ("vhigh", "vlow"):
    chi1.reach(net, east)

# ----------------------------------------------------------------------------
# Spines between channels
# ----------------------------------------------------------------------------
SPINES = ["vssa", "vdda", "nbias", "vnb", "vcasn", "vcraw", "pbias", "ibias",
          "ifeedback", "kmir"]
spine_x = {net: -1.0 - 0.6 * index for index, net in enumerate(SPINES)}
spine_x["amp"] = 41.6

# fold joins west of the input pair's in track, so its ch9 track stays short
spine_x["fold"] = 56.5

# out and ref join next to their followers, away from fold and from each other
spine_x["out"] = 85.0
spine_x["ref"] = 86.4


def spine(net, x):
    ends = [channel.spine(net, x) for channel in channels if net in channel.tracks]
    draw.vline("metal4", x, min(ends), max(ends), 0.2, net, ends=0.145)
    return min(ends), max(ends)


spans = {net: spine(net, x) for net, x in spine_x.items()}

# kmir on to the bottom plate of XCkm
draw.vline("metal4", spine_x["kmir"], spans["kmir"][1], ckm_mid, 0.2, "kmir", ends=0.145)
draw.stack(spine_x["kmir"], ckm_mid, "metal4", "metal5", "kmir")
draw.hline("metal5", spine_x["kmir"], ckm_x, ckm_mid, 0.4, "kmir")

# injector spines, and its vssa down to the lowest channel
INJECTOR_SPINES = ["vssa", "strobe", "strobe_b", "gate_high", "gate_low", "low_late", "high_late", "high_dly",
                   "low_dly", "vddd"]
injector_x = {net: 87.0 + 0.6 * index for index, net in enumerate(INJECTOR_SPINES)}
injector_spans = {}
for net, x in injector_x.items():
    ends = [channel.spine(net, x) for channel in injector_channels if net in channel.tracks]
    if net == "vssa":
        ends.append(ch0.spine("vssa", x))
    draw.vline("metal4", x, min(ends), max(ends), 0.2, net, ends=0.145)
    injector_spans[net] = (min(ends), max(ends))

for channel in channels + injector_channels:
    channel.finish()

# ----------------------------------------------------------------------------
# Port labels, on metal of the top cell
# ----------------------------------------------------------------------------
for net in ("vssa", "vdda", "out", "ref", "ibias", "ifeedback"):
    draw.label("metal4", spine_x[net], spans[net][0], net)
for net, channel in (("vref", ch7), ("vth", ch3), ("in", ch8), ("strobe", chi0)):
    draw.label("metal3", channel.spans[net][0], channel.track(net), net)
for net in ("vhigh", "vlow"):
    draw.label("metal3", east, chi1.track(net), net)
draw.label("metal4", injector_x["vddd"], injector_spans["vddd"][0], "vddd")

# ----------------------------------------------------------------------------
# Own check and output
# ----------------------------------------------------------------------------
# Shapes are drawn with their nets, so a short or a spacing error between two
# nets is caught here before the kit's decks run.
faults = draw.spacing_faults()
if faults:
    print("\n".join(faults))
    sys.exit(1)
output = globals().get("output", "build/gds/gpf_core.gds")
draw.layout.write(output)
