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
    sources and drains up and the gate down, and flip mirrors all of it.
    A diode joins its drain strips to the gate pad on Metal1 and has no gate
    pin. A gate taken through leaves on the side of the sources and drains,
    across the channel between two strips."""

    def __init__(self, drawing, name, kind, w, l, ng, x, y, source, drain, gate, flip=False, gate_x=None,
                 diode=False, through=False):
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

        # diode: drain strips down to the gate pad
        if diode:
            for strip in strips[1::2]:
                self.box("metal1", strip.left, -0.57, strip.right, strip.bottom, gate)
                pad_left, pad_right = min(pad_left, strip.left), max(pad_right, strip.right)
        self.box("metal1", pad_left, -0.57, pad_right, -0.31, gate)
        drawing.devices.append(self)
        if diode:
            return

        if gate_x is None:
            gx = (pad_left + pad_right) / 2
        else:
            gx = min(max(gate_x, self.gate_span[0]), self.gate_span[1])
        self.box("via1", gx - 0.095, -0.44 - 0.095, gx + 0.095, -0.44 + 0.095, None)
        self.box("metal2", gx - 0.1, -0.44 - 0.145, gx + 0.1, -0.44 + 0.145, gate)
        self.pin(gate, gx, -0.44, "up" if through else "down")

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
# MIM capacitors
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


def mim_capacitor(drawing, x, y, side, top, bottom):
    """A square cap_cmim with its lower left MIM corner at x, y. Returns the
    MIM as a box."""
    cell = drawing.pcell("cmim", {"w": f"{side:g}u", "l": f"{side:g}u"})
    drawing.place(cell, db.DTrans(db.DVector(x, y)))
    drawing.owned.append(("metal5", db.DBox(x - 0.6, y - 0.6, x + side + 0.6, y + side + 0.6), bottom))
    drawing.owned.append(("topmetal1", db.DBox(x + 0.09, y + 0.09, x + side - 0.09, y + side - 0.09), top))
    return db.DBox(x, y, x + side, y + side)


def top_exit(drawing, mim, x, y, net):
    """The top plate taken sideways on TopMetal1 to a via stack down to
    Metal4 at x, y. Its pad keeps the 1.64 um TopMetal1 space to a
    neighbouring top plate when x lies 1.77 um or more beyond that
    neighbour's Metal5."""
    if x > mim.right:
        drawing.rect("topmetal1", mim.right - 1.0, y - 0.82, x, y + 0.82, net)
    else:
        drawing.rect("topmetal1", x, y - 0.82, mim.left + 1.0, y + 0.82, net)
    drawing.stack(x, y, "metal4", "topmetal1", net)


# ----------------------------------------------------------------------------
# Device rows
# ----------------------------------------------------------------------------
class Row:
    """MOS devices standing on y, with a tie strip 1 um below them. A row of
    pmos devices lies in one NWell on its tie's net."""

    def __init__(self, drawing, y, pmos=False, tie="vssa"):
        self.drawing, self.y, self.pmos, self.tie = drawing, y, pmos, tie
        self.devices, self.pins = [], []

    def mos(self, name, w, l, ng, x, source, drain, gate, flip=False, gate_x=None, diode=False, through=False):
        kind = "pmos" if self.pmos else "nmos"
        device = Mos(self.drawing, name, kind, w, l, ng, x, self.y, source, drain, gate, flip, gate_x, diode,
                     through)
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

    def finish(self, ties, reach=0.0):
        """The tie strip under the row, reaching further west by reach, with
        Metal2 pins at the x positions in ties."""
        x1, x2 = self.left - 0.3 - reach, self.right + 0.3
        self.pins += tie_strip(self.drawing, x1, x2, self.y - 1.30, self.tie, not self.pmos, ties)
        if self.pmos:
            self.drawing.rect("nwell", x1 - 0.31, self.y - 1.61, x2 + 0.31, self.top + 0.35)

    def up(self):
        return [pin for pin in self.pins if pin.direction == "up"]

    def down(self):
        return [pin for pin in self.pins if pin.direction == "down"]


# ============================================================================
# gpf_core
# ============================================================================
draw = Drawing("gpf_core")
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
# Bias: MOS resistors, cascode-gate diode and the feedback tail
# ----------------------------------------------------------------------------
row5 = Row(draw, next_row(ch4))
row5.mos("XMrn", 0.15, 40, 1, 0.0, "nbias", "vnb", "vdda")
row5.mos("XMnc", 1, 37, 1, 41.74, "vssa", "vcraw", "vcraw", diode=True)
row5.finish([10.0, 50.0])
ch4.drops(row5.down())

ch5 = channel_over(row5.top, ["nbias", "vnb", "vcraw", "vssa", "vdda"])
ch5.drops(row5.up())
row6 = Row(draw, next_row(ch5))
row6.mos("XMrp", 0.15, 40, 1, 0.0, "pbias", "ibias", "vdda")
row6.mos("XMrc", 0.15, 40, 1, 41.74, "vcasn", "vcraw", "vdda")
row6.finish([10.0, 50.0])
ch5.drops(row6.down())

# tail mirror side by side, ktail at the inner end of XMkt
ch6 = channel_over(row6.top, ["pbias", "ibias", "vcasn", "vcraw", "vssa", "ifeedback"])
ch6.drops(row6.up())
row7 = Row(draw, next_row(ch6))
row7.mos("XMkd", 0.15, 40, 1, 0.0, "vssa", "ifeedback", "ifeedback")
row7.mos("XMkt", 0.15, 53, 1, 41.74, "ktail", "vssa", "ifeedback")
row7.finish([10.0, 50.0])
ch6.drops(row7.down())

ch7 = channel_over(row7.top, ["ifeedback", "ktail", "nbias", "vssa", "amp", "vref"])
ch7.drops(row7.up())

# ----------------------------------------------------------------------------
# Feedback: return-path tails and pair, Krummenacher pair, start-up clamp
# ----------------------------------------------------------------------------
# XMk3 sits at the east end of the return path, under the pmos devices on kf.
row8 = Row(draw, next_row(ch7))
row8.mos("XMkt3", 0.2, 10, 1, 14.0, "vssa", "kr", "nbias")
row8.mos("XMkt2", 0.2, 10, 1, 25.74, "vssa", "ktail2", "nbias")
row8.mos("XMk4", 1, 2, 1, 37.5, "vdda", "ktail2", "vref")
row8.mos("XMk3", 1, 2, 1, 41.2, "ktail2", "kf", "amp")
row8.mos("XMk1a", 5, 5, 1, 45.5, "ktail", "kmir", "amp")
row8.mos("XMk2a", 5, 5, 1, 52.2, "ktail", "in", "vref")
row8.mos("XMk2b", 5, 5, 1, 58.9, "in", "ktail", "vref")
row8.mos("XMk1b", 5, 5, 1, 65.6, "ktail", "kmir", "amp")
row8.mos("XMsu", 0.3, 2, 1, 72.3, "vdda", "in", "amp")
row8.finish([16.5, 34.0, 50.5])
ch7.drops(row8.down())

# kf and the input lie at opposite ends of the channel and never share an x
ch8 = channel_over(row8.top, ["ktail", "ktail2", "kr", "kf", "vssa", "kmir", None, None, "in", None, None,
                             "vdda"])
ch8.drops(row8.up())

# ktail up from the tail to the pair
KTAIL_X = 44.6
for channel in (ch7, ch8):
    channel.spine("ktail", KTAIL_X)
draw.vline("metal4", KTAIL_X, ch7.track("ktail"), ch8.track("ktail"), 0.2, "ktail", ends=0.145)

# ----------------------------------------------------------------------------
# Input device, slow mirror and the pmos devices of the return path
# ----------------------------------------------------------------------------
# The gates of XMkp6 and XMkp4 are taken down across the devices, so kr and
# kf stay in the routing channel below. XMkp4 drains into the input beside
# XMkp2.
row9 = Row(draw, next_row(ch8), pmos=True, tie="vdda")
row9.mos("XMkp1", 0.15, 12, 1, 20.3, "vdda", "kmir", "kmir", flip=True)
row9.mos("XMkp5", 1.5, 1, 5, 34.06, "vdda", "kr", "kr", flip=True, diode=True)
row9.mos("XMkp6", 1.2, 1, 4, 42.2, "vdda", "kf", "kr", flip=True, through=True, gate_x=0.84)
row9.mos("XMkp3", 0.3, 1, 2, 48.8, "vdda", "kf", "kf", flip=True, diode=True)
kp4 = row9.mos("XMkp4", 0.15, 1, 1, 53.26, "vdda", "in", "kf", flip=True, through=True)
row9.mos("XMkp2", 0.15, 12, 1, 56.0, "in", "vdda", "kmir", flip=True)
row9.mos("XM1", 40, 0.35, 8, 70.0, "vdda", "fold", "in")
row9.finish([27.0])

# the drain of XMkp4 steps east before it drops, away from its own gate drop on kf
drain = next(pin for pin in kp4.pins if pin.net == "in")
draw.hline("metal2", drain.x, drain.x + 0.75, drain.y, 0.29, "in", ends=0.1)
drain.x += 0.75
ch8.drops(row9.down())

ch9 = channel_over(row9.top, ["fold", "vdda", "kmir", None, "pbias", "ibias"])
ch9.drops(row9.up())

# ----------------------------------------------------------------------------
# pmos bias: reference, mirror copies, loads and the pbias resistor
# ----------------------------------------------------------------------------
row10 = Row(draw, next_row(ch9), pmos=True, tie="vdda")
row10.mos("XMrpp", 0.15, 40, 1, 0.0, "pbias", "ibias", "vssa", flip=True)
row10.mos("XMpb", 1, 8, 1, 41.74, "vdda", "ibias", "ibias")
row10.mos("XMpn", 1, 8, 1, 51.44, "vdda", "vnb", "pbias")
row10.mos("XMpc", 1, 8, 1, 61.14, "vdda", "vcraw", "pbias")
row10.mos("XM4a", 1, 8, 1, 70.84, "amp", "vdda", "pbias")
row10.mos("XM4b", 1, 8, 1, 80.54, "amp", "vdda", "pbias")
row10.finish([20.0, 50.5, 86.0])
ch9.drops(row10.down())

ch10 = channel_over(row10.top, ["vdda", "vssa", "ibias", "vnb", "vcraw", None, "amp"])
ch10.drops(row10.up())

# ----------------------------------------------------------------------------
# MIM array: Cf (nine units), Cinj and a ring of dummies
# ----------------------------------------------------------------------------
# Ten identical cap_cmim units in two rows of five face a TopMetal1 in bus
# at the height of the in track. Each unit has a 1.64 um TopMetal1 plate, a
# short strap of the same width to the bus and a via on the far margin of its
# bottom plate, so Cf and Cinj see the same overlap of the top plate on
# Metal5. The dummy rows keep GAP from the top plates, because TopMetal1
# couples strongly sideways. amp and plate leave on Metal4 under the bottom
# plates, and amp crosses the in track once, west of the array.
PITCH     = 3.28
ARRAY_X   = 81.0
HALF      = MIM_TOP / 2
PLATE     = 1.22      # half side of a unit's Metal5 bottom plate
STRAP     = 1.22      # from a unit's centre to the near edge of the in bus
MARGIN    = 0.92      # bottom-plate vias, on the side away from the bus
GAP       = 4.92      # TopMetal1 space between the in net and the dummies
in_bus    = ch8.track("in")
ROW_A     = in_bus + HALF + STRAP
ROW_B     = in_bus - HALF - STRAP
ROW_NORTH = ROW_A + HALF + GAP + HALF
ROW_SOUTH = ROW_B - HALF - GAP - HALF

column_x = [ARRAY_X + PITCH * index for index in range(7)]
unit_nets = {"cf": ("in", "amp"), "cinj": ("in", "plate")}
rows = ((ROW_A, ROW_NORTH, ["cf"] * 5), (ROW_B, ROW_SOUTH, ["cf"] * 4 + ["cinj"]))
cinj_x = column_x[5]
east = column_x[-1] + 2.2
buses = (ROW_SOUTH - STRAP - HALF, ROW_NORTH + STRAP + HALF)

# outer dummy rows, strapped outwards to their buses
for y, side in ((ROW_SOUTH, -1), (ROW_NORTH, 1)):
    for x in column_x:
        mim_unit(draw, x, y, "vssa", "vssa")
        draw.rect("topmetal1", x - HALF, y + side * HALF, x + HALF, y + side * STRAP, "vssa")
    for left, right in zip(column_x, column_x[1:]):
        draw.rect("metal5", left + PLATE, y - 0.25, right - PLATE, y + 0.25, "vssa")
for y in buses:
    draw.rect("topmetal1", column_x[0] - HALF, y - HALF, east + HALF, y + HALF, "vssa")
    draw.stack(east, y, "metal5", "topmetal1", "vssa")

# active rows, each with a dummy at both ends tied to the outer row beyond it
for y, outer, roles in rows:
    side = 1 if outer > y else -1
    for x in (column_x[0], column_x[-1]):
        mim_unit(draw, x, y, "vssa", "vssa")
        draw.rect("topmetal1", x - HALF, y + side * HALF, x + HALF, outer - side * HALF, "vssa")
        draw.rect("metal5", x - 0.25, y + side * PLATE, x + 0.25, outer - side * PLATE, "vssa")
    for x, role in zip(column_x[1:-1], roles):
        top, bottom = unit_nets[role]
        mim_unit(draw, x, y, top, bottom)
        draw.rect("topmetal1", x - HALF, y - side * HALF, x + HALF, y - side * STRAP, top)
        draw.stack(x, y + side * MARGIN, "metal4", "metal5", bottom)

# east column of the dummies, on vssa
for y in (ROW_SOUTH, ROW_B, ROW_A, ROW_NORTH):
    draw.rect("metal5", column_x[-1] + 1.0, y - 0.25, east + 0.31, y + 0.25, "vssa")
draw.rect("metal5", east - 0.31, buses[0], east + 0.31, buses[1], "vssa")

# in bus, down under the first column to the end of the in track
draw.rect("topmetal1", column_x[1] - HALF, in_bus - HALF, column_x[5] + HALF, in_bus + HALF, "in")
draw.stack(column_x[1], in_bus, "metal3", "topmetal1", "in")
ch8.reach("in", column_x[1])

# amp: bottom plates of the Cf units joined on Metal4, then up to the top channel
amp_x = column_x[0] - 2.2
draw.hline("metal4", amp_x, column_x[5], ROW_A + MARGIN, 0.3, "amp")
draw.hline("metal4", amp_x, column_x[4], ROW_B - MARGIN, 0.3, "amp")
draw.vline("metal4", amp_x, ROW_B - MARGIN, ch10.track("amp"), 0.2, "amp", ends=0.145)
draw.cut("metal3", amp_x, ch10.track("amp"), "amp")
ch10.reach("amp", amp_x)

# plate of Cinj, east under the last dummy and down past the array
plate_x, plate_y = column_x[-1] + 1.6, ROW_B - MARGIN
draw.hline("metal4", cinj_x, plate_x, plate_y, 0.3, "plate")

# ----------------------------------------------------------------------------
# Bias filter capacitors XCp, XCn and XCc over the fold sink
# ----------------------------------------------------------------------------
# Three 0.7 pF MIMs in a row. XCp is tied west to the vdda and pbias spines.
# The top plates of XCn and XCc come down in the gap west of each onto the
# nbias and vcasn tracks below, and their bottom plates onto vssa.
FILTER_SIDE = 21.6
FILTER_Y    = 1.6
FILTER_GAP  = 2.4      # between the Metal5 plates, room for a TopMetal1 pad
filter_x = [0.6 + (FILTER_SIDE + 1.2 + FILTER_GAP) * index for index in range(3)]
xcp = mim_capacitor(draw, filter_x[0], FILTER_Y, FILTER_SIDE, "vdda", "pbias")
xcn = mim_capacitor(draw, filter_x[1], FILTER_Y, FILTER_SIDE, "nbias", "vssa")
xcc = mim_capacitor(draw, filter_x[2], FILTER_Y, FILTER_SIDE, "vcasn", "vssa")

# XCp, top plate to vdda and bottom plate to pbias on the west spines
VDDA_STRAP, PBIAS_STRAP = 20.0, 6.0
top_exit(draw, xcp, -1.6, VDDA_STRAP, "vdda")
draw.rect("metal5", -4.91, PBIAS_STRAP - 0.31, xcp.left, PBIAS_STRAP + 0.31, "pbias")
draw.stack(-4.6, PBIAS_STRAP, "metal4", "metal5", "pbias")

# XCn and XCc
for mim, net, channel in ((xcn, "nbias", ch2), (xcc, "vcasn", ch2)):
    x = mim.left - 0.6 - FILTER_GAP + 1.8
    top_exit(draw, mim, x, channel.track(net), net)
    draw.cut("metal3", x, channel.track(net), net)
    channel.reach(net, x)
    middle = mim.center().x
    draw.stack(middle, mim.bottom - 0.3, "metal4", "metal5", "vssa")
    draw.vline("metal4", middle, mim.bottom - 0.3, ch0.track("vssa"), 0.2, "vssa", ends=0.145)
    draw.cut("metal3", middle, ch0.track("vssa"), "vssa")
    ch0.reach("vssa", middle)

# ----------------------------------------------------------------------------
# Slow mirror capacitor XCkm, 250 fF, over the west ends of the pmos rows
# ----------------------------------------------------------------------------
CKM_SIDE = 12.9
ckm_y = ch10.top + 0.145 - 0.6 - CKM_SIDE
xckm = mim_capacitor(draw, 0.9, ckm_y, CKM_SIDE, "vdda", "kmir")
ckm_mid = xckm.center().y
ckm_via = xckm.right + 0.6 + 1.2
top_exit(draw, xckm, ckm_via, ckm_mid, "vdda")
draw.vline("metal4", ckm_via, ckm_mid, ch9.track("vdda"), 0.2, "vdda", ends=0.145)
draw.cut("metal3", ckm_via, ch9.track("vdda"), "vdda")
ch9.reach("vdda", ckm_via)

# ----------------------------------------------------------------------------
# Injector: plate switches and their non-overlapping drive
# ----------------------------------------------------------------------------
# Four short rows east of the fold sink, under the array, each channel
# holding the nets of the rows on both sides. XMlow and XMhigh sit at the
# east ends, under the plate line from Cinj.
INJECTOR_X   = 94.0
INJECTOR_GAP = 0.8
INJECTOR = [
    (False, "vssa", [("XMnstb",    0.3, 0.13, "vssa",     "strobe_b",  "strobe"),
                     ("XMnlow1",   0.3, 0.13, "vssa",     "gate_low",  "strobe_b"),
                     ("XMnlow2",   0.3, 0.13, "vssa",     "gate_low",  "high_late"),
                     ("XMdlow1n",  0.3, 1.0,  "vssa",     "low_dly",   "gate_low"),
                     ("XMdlow2n",  0.3, 1.0,  "vssa",     "low_late",  "low_dly"),
                     ("XMlow",     0.5, 0.13, "vlow",     "plate",     "gate_low")]),
    (False, "vssa", [("XMnhigh1",  0.3, 0.13, "vssa",     "gate_high", "strobe"),
                     ("XMnhigh2",  0.3, 0.13, "vssa",     "gate_high", "low_late"),
                     ("XMdhigh1n", 0.3, 1.0,  "vssa",     "high_dly",  "gate_high"),
                     ("XMdhigh2n", 0.3, 1.0,  "vssa",     "high_late", "high_dly"),
                     ("XMhigh",    0.5, 0.13, "vhigh",    "plate",     "gate_high")]),
    (True,  "vddd", [("XMpstb",    0.6, 0.13, "vddd",     "strobe_b",  "strobe"),
                     ("XMplow1",   0.6, 0.13, "vddd",     "low_mid",   "strobe_b"),
                     ("XMplow2",   0.6, 0.13, "low_mid",  "gate_low",  "high_late"),
                     ("XMdlow1p",  0.3, 1.0,  "vddd",     "low_dly",   "gate_low"),
                     ("XMdlow2p",  0.3, 1.0,  "vddd",     "low_late",  "low_dly")]),
    (True,  "vddd", [("XMphigh1",  0.6, 0.13, "vddd",     "high_mid",  "strobe"),
                     ("XMphigh2",  0.6, 0.13, "high_mid", "gate_high", "low_late"),
                     ("XMdhigh1p", 0.3, 1.0,  "vddd",     "high_dly",  "gate_high"),
                     ("XMdhigh2p", 0.3, 1.0,  "vddd",     "high_late", "high_dly")]),
]


def ordered(*groups):
    nets = []
    for group in groups:
        nets += [net for net in group if net not in nets]
    return nets


injector_channels = []
injector_rows = []
below = []
for pmos, tie, devices in INJECTOR:
    gates = [gate for *_, gate in devices]
    bottom = injector_rows[-1].top + 0.6 if injector_rows else 1.0
    channel = Channel(draw, bottom, ordered([tie], below, gates))
    injector_channels.append(channel)
    if injector_rows:
        channel.drops(injector_rows[-1].up())
    row = Row(draw, next_row(channel), pmos=pmos, tie=tie)
    x = INJECTOR_X
    for name, w, l, source, drain, gate in devices:
        x = row.mos(name, w, l, 1, x, source, drain, gate).right + INJECTOR_GAP
    row.finish([INJECTOR_X - 0.6], reach=0.6)
    channel.drops(row.down())
    injector_rows.append(row)
    below = [net for *_, source, drain, gate in devices for net in (source, drain)]
channel = Channel(draw, injector_rows[-1].top + 0.6, ordered(below))
channel.drops(injector_rows[-1].up())
injector_channels.append(channel)


def injector_channel(net, highest=False):
    holding = [channel for channel in injector_channels if net in channel.tracks]
    return max(holding, key=lambda channel: channel.y) if highest else holding[0]


# plate from Cinj, through both plate tracks
plate_channels = [channel for channel in injector_channels if "plate" in channel.tracks]
for channel in plate_channels:
    channel.spine("plate", plate_x)
draw.vline("metal4", plate_x, plate_y, plate_channels[0].track("plate"), 0.2, "plate", ends=0.145)

# the dummies' vssa from the east of the array
vssa_channel = injector_channel("vssa", highest=True)
draw.stack(east, ROW_SOUTH, "metal4", "metal5", "vssa")
draw.vline("metal4", east, ROW_SOUTH, vssa_channel.spine("vssa", east), 0.2, "vssa", ends=0.145)
for net in ("vhigh", "vlow"):
    injector_channel(net).reach(net, east)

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

# vdda and pbias on down to XCp
draw.vline("metal4", spine_x["vdda"], VDDA_STRAP, spans["vdda"][0], 0.2, "vdda", ends=0.145)
draw.vline("metal4", spine_x["pbias"], PBIAS_STRAP, spans["pbias"][0], 0.2, "pbias", ends=0.145)

# kmir on to the bottom plate of XCkm
draw.vline("metal4", spine_x["kmir"], spans["kmir"][1], ckm_mid, 0.2, "kmir", ends=0.145)
draw.stack(spine_x["kmir"], ckm_mid, "metal4", "metal5", "kmir")
draw.hline("metal5", spine_x["kmir"], xckm.left - 0.6, ckm_mid, 0.4, "kmir")

# injector spines, vssa and vddd on the west, and its vssa down to the lowest channel
shared = ordered(*[channel.tracks for channel in injector_channels])
INJECTOR_SPINES = ["vssa", "vddd"] + [net for net in shared if net not in ("vssa", "vddd", "plate") and
                                       sum(net in channel.tracks for channel in injector_channels) > 1]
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
for net, channel in (("vref", ch7), ("vth", ch3), ("in", ch8), ("strobe", injector_channel("strobe"))):
    draw.label("metal3", channel.spans[net][0], channel.track(net), net)
for net in ("vhigh", "vlow"):
    draw.label("metal3", east, injector_channel(net).track(net), net)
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
