"""Layout of one comparator slice with its trim array, written to build/gds/slice.gds."""

import os
import sys
from collections import Counter

PDK_PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [PDK_PYTHON, os.path.join(PDK_PYTHON, "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# Devices: (name, kind, w, l, fingers, drain, gate, source) in um, sizes as in cells/.
# Pairs are split into devices of one or two fingers so that their halves interleave.


def inverter(name, output, input_net, width=0.5):
    """NMOS of the width given and a PMOS twice as wide, split in two fingers from 2 um up so that
    no PMOS finger is taller than its NMOS."""
    return [(name + "_n", "nmos", width, 0.13, 1, output, input_net, "vss"),
            (name + "_p", "pmos", 2 * width, 0.13, 2 if width >= 1 else 1, output, input_net, "vdd")]


def mirrored(device):
    """The same transistor with drain and source strips exchanged, as seen in a mirror."""
    name, kind, w, l, fingers, drain, gate, source = device
    if fingers % 2 == 0:
        return device  # source, drain, source: its own mirror image
    return name, kind, w, l, fingers, source, gate, drain


def interleave(prefix, pattern, w, l, halves, tail, fingers=1):
    """Devices of a pair in the order given, the right half mirrored; halves maps a and b to
    (drain, gate)."""
    units = [("%s_%s%d" % (prefix, side, index), "nmos", w, l, fingers, *halves[side], tail)
             for index, side in enumerate(pattern)]
    return units[:len(units) // 2] + [mirrored(unit) for unit in units[len(units) // 2:]]


CAL_INVERTERS = inverter("cal_inverse", "calb", "cal") + inverter("cal_true", "calt", "calb")
TRIM_INVERTERS = sum([inverter("trim%d_inverse" % bit, "bit%dn" % bit, "trim%d" % bit)
                      + inverter("trim%d_true" % bit, "bit%d" % bit, "bit%dn" % bit) for bit in range(4)], [])
TRIM_INVERTERS += inverter("trim_cal_inverse", "trim_caln", "cal") + inverter("trim_cal_true", "trim_calt", "trim_caln")


def kind_of(devices, kind):
    return [device for device in devices if device[1] == kind]


# input switch and its replica, each pair of PMOS in its own well on the preamp side
SWITCH = [("series", "pmos", 12, 0.13, 4, "vin", "calt", "inp"),
          ("shunt", "pmos", 12, 0.13, 4, "tap", "calb", "inp")]
REPLICA = [("replica_series", "pmos", 12, 0.13, 4, "tap", "vss", "inn"),
           ("replica_shunt", "pmos", 12, 0.13, 4, "tap", "vdd", "inn")]

# Each half of a pair is two devices of two fingers about a shared drain, so that each output has
# two drain strips to wire rather than four.
PREAMP = ([("pre_tail", "nmos", 8, 1, 2, "pre_tail", "vbias", "vss")]
          + interleave("pre", "abba", 8, 0.22, {"a": ("outn", "inp"), "b": ("outp", "inn")}, "pre_tail", 2))
# loads: (name, w, l, left end, right end)
LOADS = [("pre_r1", 2, 38, "outn", "vdd"), ("pre_r2", 2, 38, "outp", "vdd")]

# StrongARM and its output buffers, mirrored about the input pair
ARM_CORE = (interleave("arm", "abba", 4, 0.2, {"a": ("nodea", "outp"), "b": ("nodeb", "outn")}, "arm_tail", 2))
# The cross-coupled pair stands at both ends of the input pair, so that soutp and soutn span only the
# pair; the clocked tail and its current limit stand apart at the row's end.
ARM_NMOS = ([("arm_m5", "nmos", 4, 0.13, 2, "soutn", "soutp", "nodea")] + ARM_CORE
            + [("arm_m6", "nmos", 4, 0.13, 2, "soutp", "soutn", "nodeb")])
ARM_TAIL = [("arm_clock", "nmos", 8, 0.13, 4, "arm_tail", "clk", "arm_source"),
            # twelve fingers where the schematic has six, so that the row is no taller than before
            ("arm_limit", "nmos", 36, 0.5, 12, "arm_source", "vbias", "vss")]
ARM_PMOS_LEFT = [("arm_m11", "pmos", 1, 0.13, 1, "nodea", "clk", "vdd"),
                 ("arm_m9", "pmos", 1, 0.13, 1, "soutn", "clk", "vdd"),
                 ("arm_m7", "pmos", 4, 0.13, 2, "soutn", "soutp", "vdd")]
ARM_PMOS_RIGHT = [mirrored(("arm_m8", "pmos", 4, 0.13, 2, "soutp", "soutn", "vdd")),
                  mirrored(("arm_m10", "pmos", 1, 0.13, 1, "soutp", "clk", "vdd")),
                  mirrored(("arm_m12", "pmos", 1, 0.13, 1, "nodeb", "clk", "vdd"))]
BUFFERS_LEFT = inverter("buffer_n2", "setn", "soutn1", 2) + inverter("buffer_n1", "soutn1", "soutn", 1)
BUFFERS_RIGHT = [mirrored(device) for device in
                 inverter("buffer_p1", "soutp1", "soutp", 1) + inverter("buffer_p2", "setp", "soutp1", 2)]

LATCH = [("set_na", "nmos", 3.2, 0.13, 2, "q", "setn", "set_s"),
         ("set_nb", "nmos", 3.2, 0.13, 2, "set_s", "q_n", "vss"),
         ("reset_na", "nmos", 3.2, 0.13, 2, "q_n", "setp", "reset_s"),
         ("reset_nb", "nmos", 3.2, 0.13, 2, "reset_s", "q", "vss"),
         ("set_pa", "pmos", 2.4, 0.13, 2, "q", "setn", "vdd"),
         ("set_pb", "pmos", 2.4, 0.13, 2, "q", "q_n", "vdd"),
         ("reset_pa", "pmos", 2.4, 0.13, 2, "q_n", "setp", "vdd"),
         ("reset_pb", "pmos", 2.4, 0.13, 2, "q_n", "q", "vdd"),
         ("out_n", "nmos", 2, 0.13, 1, "t", "q_n", "vss"),
         ("out_p", "pmos", 4, 0.13, 1, "t", "q_n", "vdd")]

# trim switches; the node a dummy's switch is held off
TRIM_SWITCHES = ([("switch_a%d" % bit, "nmos", 0.5 * 2 ** bit, 0.13, 1, "a%d" % bit, "bit%d" % bit, "vss")
                  for bit in range(4)]
                 + [("switch_b%d" % bit, "nmos", 0.5 * 2 ** bit, 0.13, 1, "b%d" % bit, "bit%dn" % bit, "vss")
                    for bit in range(4)]
                 + [("switch_half", "nmos", 0.5, 0.13, 1, "bh", "trim_calt", "vss"),
                    ("switch_dummy", "nmos", 0.5, 0.13, 1, "ah", "vss", "vss")])

# Trim units, 1.2 um square, in rows of one node each
TRIM_UNIT = 1.2
TRIM_PITCH = 1.8
TRIM_ROW_PITCH = 5.5
# Fixed load on each node, one MIM of this side beyond the node's row. None is drawn, because the
# extracted wiring of the nodes already sets the step.
FIXED_LOAD = 0
# The units of one bit lie side by side on one Metal5 bottom plate, and the groups stand this far
# apart, edge to edge, so that each gap carries the drops of two groups to their switches.
TRIM_GROUPS = ["3", "2", "1", "0", "h"]
TRIM_GAP = 3.4
# nodes and dummies, from the switches up; the middle dummy row keeps the two nodes' top-plate bars apart
TRIM_ROWS = ["vss", "nodea", "vss", "nodeb", "vss"]
PLATE_MARGIN = 0.6
# left edge of the array, with room for the first node b drop and its switch
ARRAY_X = 3.0


def trim_groups():
    """Unit centres and the Metal5 plate's extent of each group, and the drop of each bottom-plate net.

    A node a group drops in the gap to its right, a node b group in the gap to its left, so that the
    long drops of the far row pass the near row between plates and never below one."""
    units, plates, drops = {}, {}, {}
    x = 0.0
    for group in TRIM_GROUPS:
        count = 2 ** int(group) if group != "h" else 1
        left = x + TRIM_UNIT / 2 + PLATE_MARGIN
        units[group] = [snap(left + column * TRIM_PITCH) for column in range(count)]
        right = units[group][-1] + TRIM_UNIT / 2 + PLATE_MARGIN
        plates[group] = (x, snap(right))
        drops["a" + group] = snap(right + 0.65)
        drops["b" + group] = snap(x - 0.65)
        x = snap(right + TRIM_GAP)
    return units, plates, drops

PORTS = ["vin", "tap", "clk", "vbias", "cal", "trim0", "trim1", "trim2", "trim3", "t", "vdd", "vss"]

# Layers (GDS layer, datatype)
ACTIV, GATPOLY, CONT, METAL1, METAL2, METAL3, METAL4, METAL5 = (1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0)
VIA1, VIA2, VIA3, VIA4, TOPVIA1, TOPMETAL1 = (19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (126, 0)
MIM, VMIM, NWELL = (36, 0), (129, 0), (31, 0)
VIA_BELOW = {METAL2: VIA1, METAL3: VIA2, METAL4: VIA3, METAL5: VIA4}
METALS = [METAL1, METAL2, METAL3, METAL4, METAL5]

# Routing pitches
VIA = 0.19
WIRE = 0.2
TRACK = 0.24
TRACK_PITCH = 0.6
COLUMN = 0.3
COLUMN_PITCH = 0.8
DEVICE_GAP = 0.6
GROUP_GAP = 2.0
# latch-up: every active area within 20 um of a tap (LU.a, LU.b)
TAP_DISTANCE = 12.0
CHANNEL_MARGIN = 0.8
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


PAIRS = [("inp", "inn"), ("outp", "outn"), ("nodea", "nodeb"), ("soutp", "soutn"), ("soutp1", "soutn1"),
         ("setp", "setn")]
PARTNER = dict(PAIRS + [(second, first) for first, second in PAIRS])


# nets whose capacitance sets the decision time, given the tracks next to their devices
CRITICAL = {"inp", "inn", "outp", "outn", "nodea", "nodeb", "soutp", "soutn"}
# Metal4 columns that keep three pitches from any other, because a clock edge coupled into one side
# of the StrongARM moves its threshold
QUIET = CRITICAL | {"clk"}


def track_order(near, far=None, top_near=False):
    """Tracks of a channel, listed from its lower edge up. The critical nets run nearest the devices,
    then the nets with many pins, so that their verticals stay short. The clock and the nets reached
    from the far side (the trim array's) run farthest away.

    The two nets of a pair run one empty track apart, with two empty tracks on either side (None). Any
    other net then lies about as far from one as from the other, and the pair's own coupling, which a
    decision drives in antiphase, stays small."""
    far = far or {}
    nets = sorted(set(near) | set(far), key=lambda net: (net == "clk", net in far and net not in near,
                                                         net not in CRITICAL, -near.get(net, 0), net))
    order = []
    for net in nets:
        if PARTNER.get(net) in nets:
            if net not in order:
                order += [None, None, net, None, PARTNER[net], None, None]
        else:
            order.append(net)
    order = [net for index, net in enumerate(order) if net or index < 2 or order[index - 1] or order[index - 2]]
    return order[::-1] if top_near else order


class Slice:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("slice")
        self.library = db.Library.library_by_name("SG13_dev")
        self.variants = {}
        self.pins = []        # (net, x, y, layer of the vertical, channel)
        self.channels = []    # (y of the first track, nets)
        self.where = {}
        self.direct = set()   # nets wired straight from pin to pin, outside the channels

    # shapes

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                                              snap(max(x1, x2)), snap(max(y1, y2))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, lower, x, y):
        upper = METALS[METALS.index(lower) + 1]
        self.square(VIA_BELOW[upper], x, y, VIA)

    def label(self, layer, net, x, y):
        index = self.layout.layer(layer[0], 25)
        self.top.shapes(index).insert(db.DText(net, db.DTrans(snap(x), snap(y))))

    def variant(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            declaration = self.library.layout().pcell_declaration(name)
            variant = self.layout.add_pcell_variant(self.library, declaration.id(), params)
            self.variants[key] = self.layout.cell(self.layout.convert_cell_to_static(variant))
        return self.variants[key]

    def pcell(self, name, params, x, y, rotation=0):
        cell = self.variant(name, params)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, False, snap(x), snap(y))))
        return cell

    def boxes_of(self, cell, layer):
        index = self.layout.layer(*layer)
        return sorted({(box.left, box.bottom, box.right, box.top)
                       for box in (shape.dbbox() for shape in cell.shapes(index).each())})

    # devices

    def strips(self, kind, w, l, fingers):
        """x of a transistor's Metal1 strips from its left edge, source first."""
        cell = self.variant(kind, {"w": "%gu" % w, "l": "%gu" % l, "ng": fingers})
        return sorted({snap((box[0] + box[2]) / 2) for box in self.boxes_of(cell, METAL1)})

    def mos(self, kind, w, l, fingers, drain, gate, source, x, y, channel):
        """One transistor with its active area's lower left corner at (x, y); returns its right edge."""
        cell = self.pcell(kind, {"w": "%gu" % w, "l": "%gu" % l, "ng": fingers}, x, y)
        strips = self.strips(kind, w, l, fingers)
        height = w / fingers
        for index, centre in enumerate(strips):
            net = source if index % 2 == 0 else drain
            self.square(METAL1, x + centre, y + height - 0.145, 0.29)
            self.via(METAL1, x + centre, y + height - 0.145)
            self.pins.append((net, x + centre, y + height - 0.145, METAL2, channel + 1))

        # gate fingers joined by a poly bar below the active area, contacted at its middle
        gates = self.boxes_of(cell, GATPOLY)
        left, right = min(box[0] for box in gates), max(box[2] for box in gates)
        centre = snap((left + right) / 2)
        self.box(GATPOLY, x + min(left, centre - 0.15), y - 0.65, x + max(right, centre + 0.15), y - 0.18)
        self.square(CONT, x + centre, y - 0.45, 0.16)
        self.box(METAL1, x + centre - 0.145, y - 0.63, x + centre + 0.145, y - 0.27)
        self.via(METAL1, x + centre, y - 0.45)
        self.pins.append((gate, x + centre, y - 0.45, METAL2, channel))
        return x + cell.dbbox().right

    def tap(self, well, net, x, y, channel):
        """A substrate tap (the kit's ptap1) or, in an n-well, a 1 um n+ tap drawn here.

        The kit's ntap1 brings its own nBuLay, which beside the buried layer generated under a wide
        well leaves slivers under 1 um (NBL.a), so the n-well tap is drawn without it."""
        if well:
            self.box(ACTIV, x, y, x + 1, y + 1)
            for column in (0.25, 0.75):
                for row in (0.25, 0.75):
                    self.square(CONT, x + column, y + row, 0.16)
            self.box(METAL1, x + 0.1, y + 0.1, x + 0.9, y + 0.9)
            size = 1.0
        else:
            size = 0.78
            self.pcell("ptap1", {"w": "%gu" % size, "l": "%gu" % size}, x, y)
        self.via(METAL1, x + size / 2, y + size / 2)
        self.pins.append((net, x + size / 2, y + size / 2, METAL2, channel + 1))
        return x + size

    def loads(self, y):
        """The preamp's rppd loads, lying side by side below the preamp, both ends taken up to one channel.

        Returns the index of that channel and the y above it."""
        channel = len(self.channels)
        self.channels.append((y, []))
        base = y + CHANNEL_MARGIN
        for index, (name, w, l, left, right) in enumerate(LOADS):
            x = 1.0 + index * 1.0
            bottom = base + index * (w + 1.0)
            self.pcell("rppd", {"w": "%gu" % w, "l": "%gu" % l, "b": 0, "ps": "0.18u"}, x, bottom + w, rotation=3)
            for net, pin_x in ((left, x - 0.28), (right, x + l + 0.28)):
                self.via(METAL1, pin_x, bottom + w / 2)
                self.pins.append((net, pin_x, bottom + w / 2, METAL2, channel + 1))
        nets = track_order(Counter(net for _, _, _, left, right in LOADS for net in (left, right)))
        above = snap(base + len(LOADS) * (LOADS[0][1] + 1.0) + CHANNEL_MARGIN)
        self.channels.append((above, nets))
        return channel + 1, above + TRACK_PITCH * len(nets) + CHANNEL_MARGIN

    # rows

    def row(self, groups, y, extra_above=(), x=0, targets=None):
        """A row of device groups between a channel of gate nets below and one of drain and source nets
        above. A group is (well, devices): PMOS share an n-well tied to the net named, NMOS take a
        substrate tap. A device named in targets is moved right until its drain strip lies at the x
        given. Returns the index of the upper channel and the y above it."""
        targets = targets or {}
        devices = [device for _, group in groups for device in group]
        gates, strips = Counter(), Counter()
        for _, _, _, _, fingers, drain, gate, source in devices:
            gates[gate] += 1
            strips[source] += fingers // 2 + 1
            strips[drain] += (fingers + 1) // 2
        for well, _ in groups:
            strips[well or "vss"] += 2
        for net in self.direct:
            gates.pop(net, None)
            strips.pop(net, None)
        extra_above = {net: count for net, count in dict(extra_above).items() if net not in self.direct}
        channel = len(self.channels)
        self.channels.append((snap(y + CHANNEL_MARGIN), track_order(gates, top_near=True)))
        base = snap(y + 2 * CHANNEL_MARGIN + TRACK_PITCH * len(self.channels[channel][1]) + 0.65)
        tallest = max(w / fingers for _, _, w, _, fingers, *_ in devices)
        self.channels.append((snap(base + tallest + CHANNEL_MARGIN + 0.3), track_order(strips, extra_above)))
        above = self.channels[-1][1]

        for well, group in groups:
            start = x
            x = self.tap(well, well or "vss", x, base, channel) + DEVICE_GAP
            last_tap = x
            for name, kind, w, l, fingers, drain, gate, source in group:
                if name in targets:
                    start = max(x, snap(targets[name] - self.strips(kind, w, l, fingers)[1]))
                    if start - last_tap > TAP_DISTANCE:
                        last_tap = self.tap(well, well or "vss", max(x, start - 0.78 - DEVICE_GAP), base, channel) + DEVICE_GAP
                        start = max(start, last_tap)
                    x = start
                elif x - last_tap > TAP_DISTANCE:
                    x = last_tap = self.tap(well, well or "vss", x, base, channel) + DEVICE_GAP
                self.where[name] = x
                x = self.mos(kind, w, l, fingers, drain, gate, source, x, base, channel) + DEVICE_GAP
            x = self.tap(well, well or "vss", x, base, channel) + DEVICE_GAP
            if well:
                height = max(w / fingers for _, _, w, _, fingers, *_ in group)
                self.box(NWELL, start - 0.4, base - 0.4, x - DEVICE_GAP + 0.4, base + max(height, 1) + 0.4)
            x += GROUP_GAP
        return channel + 1, self.channels[channel + 1][0] + TRACK_PITCH * len(above) + CHANNEL_MARGIN

    def trim_array(self, y, channel):
        """Trim units above the channel given: a row per node, dummy rows at both ends and between the
        nodes, and each node's fixed load beyond its row."""
        half = TRIM_UNIT / 2
        units, plates, drops = trim_groups()
        right = plates[TRIM_GROUPS[-1]][1]
        fixed_x = right + 2.1 + FIXED_LOAD / 2
        end = fixed_x + FIXED_LOAD / 2 + 0.6 if FIXED_LOAD else right + 1.3
        node_rows = []
        for row, top_net in enumerate(TRIM_ROWS):
            cy = y + 1.5 + row * TRIM_ROW_PITCH
            pad_x = end + 2.9 + row * 1.0
            for group in TRIM_GROUPS:
                for cx in units[group]:
                    self.box(MIM, ARRAY_X + cx - half, cy - half, ARRAY_X + cx + half, cy + half)
                    self.square(VMIM, ARRAY_X + cx, cy, 0.42)
                left, right_edge = plates[group]
                self.box(METAL5, ARRAY_X + left, cy - half - PLATE_MARGIN, ARRAY_X + right_edge, cy + half + PLATE_MARGIN)
                if top_net == "vss":
                    continue
                net = top_net[-1] + group
                drop = ARRAY_X + drops[net]
                beyond = 0.3 if net[0] == "a" else -0.3
                self.box(METAL5, drop + beyond, cy - 0.4, ARRAY_X + (right_edge if net[0] == "a" else left), cy + 0.4)
                self.via(METAL4, drop, cy)
                self.pins.append((net, drop, cy, METAL4, channel))

            # A dummy row's plates are joined across the gaps and tied to vss at the row's end.
            if top_net == "vss":
                self.box(METAL5, ARRAY_X + plates[TRIM_GROUPS[0]][0], cy - 0.25, ARRAY_X + pad_x, cy + 0.25)

            # fixed load on each node beyond its row
            elif FIXED_LOAD:
                self.box(MIM, ARRAY_X + fixed_x - FIXED_LOAD / 2, cy - FIXED_LOAD / 2,
                         ARRAY_X + fixed_x + FIXED_LOAD / 2, cy + FIXED_LOAD / 2)
                self.square(VMIM, ARRAY_X + fixed_x, cy, 0.42)
                node_rows.append(cy)

            # top plate bar, brought down to Metal4 beyond the row's end
            self.box(TOPMETAL1, ARRAY_X + units[TRIM_GROUPS[0]][0] - half - 0.22, cy - 0.82, ARRAY_X + pad_x + 0.8, cy + 0.82)
            self.box(METAL5, ARRAY_X + pad_x - 0.8, cy - 0.4, ARRAY_X + pad_x + 0.8, cy + 0.4)
            self.square(TOPVIA1, ARRAY_X + pad_x - 0.35, cy, 0.42)
            self.via(METAL4, ARRAY_X + pad_x + 0.4, cy)
            self.pins.append((top_net, ARRAY_X + pad_x + 0.4, cy, METAL4, channel))

        # the fixed loads share one bottom plate on vss, joined to the middle dummy row
        if FIXED_LOAD:
            margin = FIXED_LOAD / 2 + 0.6
            self.box(METAL5, ARRAY_X + fixed_x - margin, min(node_rows) - margin,
                     ARRAY_X + fixed_x + margin, max(node_rows) + margin)
        return y + 1.5 + len(TRIM_ROWS) * TRIM_ROW_PITCH

    # wiring

    def wire_direct(self):
        """A net of one device pin and one Metal4 drop about above it: a via stack at the pin and the
        drop taken straight down to it across the channel."""
        self.direct_verticals = []
        for net in sorted(self.direct):
            (_, x, low, _, _), (_, drop_x, high, _, _) = sorted(
                (pin for pin in self.pins if pin[0] == net), key=lambda pin: pin[3] == METAL4)
            self.box(METAL2, x - 0.145, low - 0.3, x + 0.145, low + 0.3)
            self.via(METAL2, x, low)
            self.box(METAL3, min(x, drop_x) - 0.145, low - 0.3, max(x, drop_x) + 0.145, low + 0.3)
            self.via(METAL3, drop_x, low)
            self.box(METAL4, drop_x - WIRE / 2, low - 0.3, drop_x + WIRE / 2, high + 0.145)
            self.direct_verticals.append((drop_x, low, high, False))

    def wire(self):
        """Tracks in each channel, verticals from every pin to its track, and a Metal4 column near its
        pins for each net that spans channels or leaves the cell."""
        self.wire_direct()
        pins = [pin for pin in self.pins if pin[0] not in self.direct]
        channels_of = {}
        for net, _, _, _, channel in pins:
            channels_of.setdefault(net, set()).add(channel)
        track_y = {}
        for channel, (y, nets) in enumerate(self.channels):
            for index, net in enumerate(nets):
                track_y[channel, net] = snap(y + index * TRACK_PITCH)

        # Metal4 already taken by the trim array's verticals
        taken = [(x, *sorted((y, track_y[channel, net])), False) for net, x, y, layer, channel in pins
                 if layer == METAL4] + self.direct_verticals
        column_x, column_span = {}, {}
        for net in sorted(channels_of, key=lambda net: (net not in QUIET, -len(channels_of[net]), net)):
            if len(channels_of[net]) == 1 and net not in PORTS:
                continue
            ys = [track_y[channel, net] for channel in channels_of[net]]
            low, high = min(ys), max(max(ys), min(ys) + 1.0)
            xs = sorted(x for pin_net, x, *_ in pins if pin_net == net)
            x = snap(xs[len(xs) // 2])
            for step in range(400):
                trial = snap(x + (step + 1) // 2 * COLUMN_PITCH * (1 if step % 2 else -1))
                if all(abs(trial - other) >= COLUMN_PITCH * (3 if quiet or net in QUIET else 1)
                       or high + 0.5 < bottom or low - 0.5 > top for other, bottom, top, quiet in taken):
                    break
            taken.append((trial, low, high, net in QUIET))
            column_x[net], column_span[net] = trial, (low, high)

        for channel, (y, nets) in enumerate(self.channels):
            for net in filter(None, nets):
                xs = [x for pin_net, x, _, _, pin_channel in pins if pin_net == net and pin_channel == channel]
                if net in column_x:
                    xs.append(column_x[net])
                ty = track_y[channel, net]
                right = max(max(xs), min(xs) + 0.4)  # Metal3 minimum area
                self.box(METAL3, min(xs) - 0.145, ty - TRACK / 2, right + 0.145, ty + TRACK / 2)
                if net in column_x:
                    self.via(METAL3, column_x[net], ty)

        for net, x, y, layer, channel in pins:
            ty = track_y[channel, net]
            low, high = sorted((y, ty))
            self.box(layer, x - WIRE / 2, low - 0.145, x + WIRE / 2, high + 0.145)
            self.via(METAL2 if layer == METAL2 else METAL3, x, ty)

        for net, x in column_x.items():
            low, high = column_span[net]
            self.box(METAL4, x - COLUMN / 2, low - 0.145, x + COLUMN / 2, high + 0.145)
            if net in PORTS:
                self.label(METAL4, net, x, high)

    def write(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        self.layout.write(path, options)


def draw():
    layout = Slice()
    _, y = layout.loads(0)
    _, y = layout.row([("inp", SWITCH), ("inn", REPLICA), (None, PREAMP),
                       (None, kind_of(CAL_INVERTERS + LATCH, "nmos")), ("vdd", kind_of(CAL_INVERTERS + LATCH, "pmos"))], y)
    # StrongARM row shifted so that its pair lies over the preamp's pair
    _, y = layout.row([(None, kind_of(BUFFERS_LEFT, "nmos")), ("vdd", kind_of(BUFFERS_LEFT, "pmos") + ARM_PMOS_LEFT),
                       (None, ARM_NMOS), ("vdd", ARM_PMOS_RIGHT + kind_of(BUFFERS_RIGHT, "pmos")),
                       (None, kind_of(BUFFERS_RIGHT, "nmos")), (None, ARM_TAIL)], y, x=layout.where["pre_tail"] - 23)
    # each trim switch right below the drop of its units
    _, _, drops = trim_groups()
    bottom = {"switch_a%d" % bit: "a%d" % bit for bit in range(4)}
    bottom.update({"switch_b%d" % bit: "b%d" % bit for bit in range(4)})
    bottom.update(switch_half="bh", switch_dummy="ah")
    targets = {name: ARRAY_X + drops[net] for name, net in bottom.items()}
    switches = sorted(TRIM_SWITCHES, key=lambda device: targets[device[0]])
    trim_nets = Counter(list(bottom.values()) + TRIM_ROWS)
    layout.direct = set(bottom.values())
    channel, y = layout.row([(None, switches), (None, kind_of(TRIM_INVERTERS, "nmos")),
                             ("vdd", kind_of(TRIM_INVERTERS, "pmos"))], y, extra_above=trim_nets, targets=targets)
    # The array is lowered until the node a row lies just above the switches, over their channel, so
    # that the bottom-plate drops stay short.
    layout.trim_array(layout.channels[channel][0] - 1.5 - TRIM_ROW_PITCH + 1.0, channel)
    layout.wire()
    return layout


def picture(gds, png, width=900):
    """A picture of the drawn slice in the kit's layer colours."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    view.save_image(png, width, round(width * box.height() / box.width()))


if __name__ == "__main__":
    if sys.argv[1:2] == ["--picture"]:
        picture(sys.argv[2], sys.argv[3])
    else:
        draw().write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/slice.gds")
