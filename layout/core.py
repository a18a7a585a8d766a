import os
import sys

import klayout.db as db

# device sizes as in spice/ota.sp, shaper.sp, replica.sp and core.sp: (w um, l um, fingers)
OTA = {
    "att": (2, 2, 1),
    "load": (20, 1, 2),
    "tail_att": (16, 4, 2),
    "core": (3, 2.4, 1),
    "tail_core": (16, 4, 2),
    "diode": (8, 1.2, 2),
    "source": (8, 1.2, 2),
    "casc_p": (16, 1, 2),
    "casc_n": (32, 2, 4),
    "sink": (2.4, 2.4, 1),
    "bias_n": (2, 4, 1),
    "bias_p": (0.6, 4, 1),
    "bias_diode": (0.5, 8, 1),
}
REPLICA = {
    "inv_n": (0.5, 0.13, 1),
    "inv_p": (1, 0.13, 1),
    "nor_n": (0.5, 0.13, 1),
    "nor_p": (2, 0.13, 1),
    "nor3_p": (3, 0.13, 1),
    "switch_n": (1, 0.13, 1),
    "switch_p": (2, 0.13, 1),
    "wide_n": (4, 0.13, 2),
    "wide_p": (8, 0.13, 4),
    "buf_diode": (4, 2, 1),
    "buf_ref": (2, 2, 1),
    "buf_ref_diode": (2, 2, 1),
    "buf_tail": (2, 2, 1),
    "buf_in": (8, 2, 1),
    "buf_load": (2, 2, 1),
    "buf_drive": (30, 2, 6),
    "buf_sink": (15, 2, 1),
}
TAIL_DIODE = (16, 4, 2)
UNIT = 20
SECTION_UNITS = 2
UNITS = {"c_hp": 14 * SECTION_UNITS, "c_lp1": 10 * SECTION_UNITS, "c_out": 5 * SECTION_UNITS, "c_rep": 10}
MILLER_CAP = 48
RETURN_CAP = 28
ZERO_RESISTOR = (1, 10)

# layers
ACTIV, POLY, CONT, NWELL = (1, 0), (5, 0), (6, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
TEXT = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25), 5: (67, 25), 6: (126, 25)}

PITCH = 0.6
WIDE_PITCH = 1.2
CHANNEL_PITCH = 1.5
TRACK = 0.3
MARGIN = 1.0
GAP = 1.0
TAP_SPACING = 25.0


def load_kit():
    python = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
    sys.path[:0] = [python, python + "/pycell4klayout-api/source/python"]
    import sg13g2_pycell_lib
    sg13g2_pycell_lib.PyCellLib()


def um(value):
    return int(round(value * 1000))


def text_um(value):
    return f"{value:g}u"


class Drawing:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def label(self, level, name, x, y):
        self.cell.shapes(self.layout.layer(*TEXT[level])).insert(db.Text(name, um(x), um(y)))

    def via(self, level, x, y):
        """one cut between metal level and level + 1, with both metals around it"""
        if level == 5:
            self.box(VIA[5], x - 0.21, y - 0.21, x + 0.21, y + 0.21)
            self.box(METAL[5], x - 0.31, y - 0.31, x + 0.31, y + 0.31)
            self.box(METAL[6], x - 0.82, y - 0.82, x + 0.82, y + 0.82)
            return
        self.box(VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for metal in (level, level + 1):
            self.box(METAL[metal], x - 0.145, y - 0.145, x + 0.145, y + 0.145)

    def stack(self, low, high, x, y):
        for level in range(low, high):
            self.via(level, x, y)

    def place(self, child, x, y):
        self.cell.insert(db.CellInstArray(child.cell_index(), db.Trans(um(x), um(y))))


class Device:
    """one drawn transistor, tap or resistor, with the nets on its terminals"""

    def __init__(self, kind, size=None, d=None, g=None, s=None, half=False):
        self.kind, self.d, self.g, self.s = kind, d, g, s
        if kind in ("nmos", "pmos"):
            w, l, fingers = size
            if half:
                w, fingers = w / 2, max(1, fingers // 2)
            self.w, self.l, self.fingers = w, l, fingers
        elif kind == "rppd":
            self.w, self.l = size

    def make(self, layout):
        if self.kind in ("nmos", "pmos"):
            params = {"w": text_um(self.w), "l": text_um(self.l), "ng": self.fingers}
        elif self.kind == "rppd":
            params = {"w": text_um(self.w), "l": text_um(self.l), "b": 0}
        else:
            params = {"w": "1u", "l": "1u"}
        return layout.create_cell(self.kind, "SG13_dev", params)

    @property
    def finger(self):
        return self.w / self.fingers

    @property
    def width(self):
        if self.kind in ("nmos", "pmos"):
            return self.fingers * (self.l + 0.38) + 0.3
        return 1.0

    @property
    def height(self):
        if self.kind in ("nmos", "pmos"):
            return self.finger + 0.5
        if self.kind == "rppd":
            return self.l + 1.0
        return 1.0

    def below(self):
        """(x offset, net) of each terminal taken down to the tracks under the row"""
        if self.kind in ("nmos", "pmos"):
            pitch = self.l + 0.38
            return [(k * pitch + 0.15, self.s if k % 2 == 0 else self.d) for k in range(self.fingers + 1)]
        return [(0.5, self.d)]

    def above(self):
        """(x offset, net) of each terminal taken up to the tracks over the row"""
        if self.kind in ("nmos", "pmos"):
            return [(0.25, self.g)]
        if self.kind == "rppd":
            return [(0.5, self.g)]
        return []


class Block:
    """rows of devices, each with its source and drain tracks below and gate tracks above, joined by spines at the left"""

    def __init__(self, layout, name, ports, quiet=None):
        self.layout = layout
        self.quiet = quiet or {}
        self.cell = layout.create_cell(name)
        self.draw = Drawing(layout, self.cell)
        self.ports = ports
        self.rows = []
        self.tracks = {}
        self.track_ends = {}

    def row(self, devices):
        """taps at both ends and often enough that no device lies 20 um from one"""
        tap = "ntap1" if any(device.kind == "pmos" for device in devices) else "ptap1"
        net = "vdd" if tap == "ntap1" else "vss"
        placed, run = [Device(tap, d=net)], 0.0
        for device in devices:
            if run + device.width > TAP_SPACING and device.kind != "rppd":
                placed.append(Device(tap, d=net))
                run = 0.0
            placed.append(device)
            run += device.width + GAP
        self.rows.append(placed + [Device(tap, d=net)])

    def build(self):
        draw = self.draw
        y = 0.0
        spans = []
        for devices in self.rows:
            below = self.guarded(dict.fromkeys(net for device in devices for _, net in device.below()))
            above = self.guarded(dict.fromkeys(net for device in devices for _, net in device.above()))
            below_y = [(net, y + PITCH * (i + 0.5)) for i, net in enumerate(below)]
            base = y + PITCH * len(below) + MARGIN
            top = base + max(device.height for device in devices)
            above_y = [(net, top + MARGIN + PITCH * (i + 0.5)) for i, net in enumerate(above)]
            y = top + MARGIN + PITCH * len(above) + MARGIN

            x = 0.0
            for device in devices:
                self.device(device, x, base, dict(reversed(below_y)), dict(reversed(above_y)))
                x += device.width + GAP
            spans.append((devices, base, top, x - GAP))
            for net, track in below_y + above_y:
                self.tracks.setdefault(net, []).append(track)
                if net in self.quiet.values():
                    self.reach(net, track, x - GAP)

        # spines at the left, one a net, with ground spines beside the quiet ones
        internal = [net for net in self.tracks if net not in self.ports and (len(self.tracks[net]) > 1 or net in self.quiet)]
        order = list(self.ports) + self.guarded(internal)
        self.spines = [(-1.0 - PITCH * i, net) for i, net in enumerate(reversed(order))]
        self.spine = {net: x for x, net in reversed(self.spines)}
        self.top = y
        self.left = min(self.spine.values()) - 1.0
        self.right = max(end for *_, end in spans) + 1.0
        for devices, base, top, end in spans:
            if any(device.kind in ("pmos", "ntap1") for device in devices):
                draw.box(NWELL, -0.6, base - 0.6, end + 0.6, top + 0.2)

        for x, net in self.spines:
            tracks = self.tracks[net]
            high = self.top if net in self.ports else max(tracks) + TRACK / 2
            draw.box(METAL[3], x - TRACK / 2, min(tracks) - TRACK / 2, x + TRACK / 2, max(high, min(tracks) + 0.5))
            for track in tracks:
                draw.via(2, x, track)
        for net, ends in self.track_ends.items():
            spines = [x for x, one in self.spines if one == net]
            for track, (start, end) in ends.items():
                draw.box(METAL[2], min(spines + [start]) - TRACK / 2, track - TRACK / 2, end + TRACK / 2, track + TRACK / 2)
        return self

    def guarded(self, nets):
        """a track of the quiet net's own reference on each side of it"""
        order = []
        for net in nets:
            guard = self.quiet.get(net)
            for one in ([guard, net, guard] if guard else [net]):
                if not order or one != order[-1]:
                    order.append(one)
        return order

    def reach(self, net, track, x):
        ends = self.track_ends.setdefault(net, {})
        start, end = ends.get(track, (x, x))
        ends[track] = (min(start, x), max(end, x))

    def device(self, device, x, base, below_y, above_y):
        draw = self.draw
        cell = device.make(self.layout)
        if device.kind in ("nmos", "pmos"):
            self.draw.place(cell, x, base)
            self.gate(device, x, base)
            for offset, net in device.below():
                self.drop(x + offset, base, below_y[net], net, 0.16)
            for offset, net in device.above():
                top = base + device.finger + 0.2
                draw.box(METAL[1], x + offset - 0.1, top, x + offset + 0.1, above_y[net])
                draw.via(1, x + offset, above_y[net])
                self.reach(net, above_y[net], x + offset)
        elif device.kind == "rppd":
            draw.place(cell, x, base + 0.43)
            self.drop(x + 0.5, base + 0.43 - 0.13, below_y[device.d], device.d, 0.3)
            top = base + 0.43 + device.l + 0.13
            draw.box(METAL[1], x + 0.35, top, x + 0.65, above_y[device.g])
            draw.via(1, x + 0.5, above_y[device.g])
            self.reach(device.g, above_y[device.g], x + 0.5)
        else:
            draw.place(cell, x, base)
            self.drop(x + 0.5, base + 0.5, below_y[device.d], device.d, 0.3)

    def drop(self, x, start, track, net, width):
        self.draw.box(METAL[1], x - width / 2, start, x + width / 2, track)
        self.draw.via(1, x, track)
        self.reach(net, track, x)

    def gate(self, device, x, base):
        """poly bar over the gate ends, contacted along its length, with metal 1 over it"""
        draw = self.draw
        pitch = device.l + 0.38
        first, last = x + 0.34, x + 0.34 + (device.fingers - 1) * pitch + device.l
        left, right = min(first, (first + last) / 2 - 0.15), max(last, (first + last) / 2 + 0.15)
        top = base + device.finger
        draw.box(POLY, left, top + 0.18, right, top + 0.48)
        count = max(1, int((right - left - 0.14 - 0.16) / 0.38) + 1)
        start = (left + right) / 2 - (count - 1) * 0.38 / 2
        for k in range(count):
            cx = start + k * 0.38
            draw.box(CONT, cx - 0.08, top + 0.25, cx + 0.08, top + 0.41)
        draw.box(METAL[1], min(left, start - 0.13), top + 0.2, max(right, start + (count - 1) * 0.38 + 0.13), top + 0.46)
        draw.box(METAL[1], x + 0.15, top + 0.2, x + 0.35, top + 0.46)


def centred(*devices):
    """matched devices split in halves and mirrored about one centre (ABBA)"""
    return [make() for make in devices] + [make() for make in reversed(devices)]


def ota_block(layout):
    block = Block(layout, "ota", ["vdd", "vss", "vtn", "out", "inn", "inp"],
                  quiet={"inp": "vss", "inn": "vss", "out": "vss", "a1": "vdd", "a2": "vdd", "left": "vdd", "right": "vdd",
                         "source_out": "vdd", "source_mirror": "vdd", "sink_diode": "vss", "sink_out": "vss", "mirror": "vss",
                         "vcp": "vdd", "vcn": "vss"})

    def half(kind, key, d, g, s):
        return lambda: Device(kind, OTA[key], d, g, s, half=True)

    def whole(kind, key, d, g, s):
        return Device(kind, OTA[key], d, g, s)

    # tails, mirrors of the core's diode
    block.row(centred(half("nmos", "tail_att", "tail_att", "vtn", "vss"), half("nmos", "tail_core", "tail_core", "vtn", "vss"))
              + [whole("nmos", "bias_n", "vcp", "vtn", "vss"), whole("nmos", "bias_diode", "vcn", "vcn", "vss")])

    # attenuator and core pairs
    block.row(centred(half("nmos", "att", "a1", "inp", "tail_att"), half("nmos", "att", "a2", "inn", "tail_att"))
              + centred(half("nmos", "core", "left", "a1", "tail_core"), half("nmos", "core", "right", "a2", "tail_core")))

    # output sinks and their cascodes
    block.row(centred(half("nmos", "casc_n", "mirror", "vcn", "sink_diode"), half("nmos", "casc_n", "out", "vcn", "sink_out"))
              + centred(half("nmos", "sink", "sink_diode", "mirror", "vss"), half("nmos", "sink", "sink_out", "mirror", "vss")))

    # attenuator loads, core diodes and output sources
    block.row(centred(half("pmos", "load", "a1", "a1", "vdd"), half("pmos", "load", "a2", "a2", "vdd"))
              + centred(half("pmos", "diode", "left", "left", "vdd"), half("pmos", "diode", "right", "right", "vdd"),
                        half("pmos", "source", "source_out", "right", "vdd"), half("pmos", "source", "source_mirror", "left", "vdd")))

    # output cascodes and cascode bias
    block.row(centred(half("pmos", "casc_p", "out", "vcp", "source_out"), half("pmos", "casc_p", "mirror", "vcp", "source_mirror"))
              + [whole("pmos", "bias_p", "vcp", "vcp", "vdd"), whole("pmos", "bias_p", "vcn", "vcp", "vdd")])
    return block.build()


def nmos(key, d, g, s, half=False):
    return Device("nmos", REPLICA[key], d, g, s, half)


def pmos(key, d, g, s, half=False):
    return Device("pmos", REPLICA[key], d, g, s, half)


def switch_block(layout):
    block = Block(layout, "replica_switches", ["v_hi", "v_lo", "v_int", "rep_reset", "chop", "strobe", "plate_a", "plate_b",
                                               "chopped_p", "chopped_n", "ota_out", "v_ret", "vdd", "vss"])

    # switch phases
    inverters = [("rep_reset", "reset_b"), ("strobe", "strobe_b"), ("chop", "chop_b"), ("out_a", "out_a_b"),
                 ("out_b", "out_b_b"), ("return_a_b", "return_a"), ("return_b_b", "return_b")]
    nors = [(("rep_reset", "strobe", "chop"), "out_a"), (("rep_reset", "strobe", "chop_b"), "out_b"),
            (("rep_reset", "out_b"), "return_a_b"), (("rep_reset", "out_a"), "return_b_b")]
    pull_down = [nmos("inv_n", y, a, "vss") for a, y in inverters]
    pull_up = [pmos("inv_p", y, a, "vdd") for a, y in inverters]
    for k, (inputs, y) in enumerate(nors):
        key = "nor3_p" if len(inputs) == 3 else "nor_p"
        pull_down += [nmos("nor_n", y, a, "vss") for a in inputs]
        stack = ["vdd"] + [f"stack_{k}_{i}" for i in range(len(inputs) - 1)] + [y]
        pull_up += [pmos(key, stack[i + 1], a, stack[i]) for i, a in enumerate(inputs)]
    block.row(pull_down)
    block.row(pull_up)

    # chopper and output switches
    switches = [("v_hi", "chopped_p", "chop_b", "chop"), ("v_lo", "chopped_p", "chop", "chop_b"),
                ("v_lo", "chopped_n", "chop_b", "chop"), ("v_hi", "chopped_n", "chop", "chop_b"),
                ("ota_out", "v_ret", "rep_reset", "reset_b"), ("ota_out", "plate_a", "out_a", "out_a_b"),
                ("ota_out", "plate_b", "out_b", "out_b_b"), ("plate_a", "v_ret", "return_a", "return_a_b"),
                ("plate_b", "v_ret", "return_b", "return_b_b")]
    wide = [("plate_a", "plate_b", "rep_reset", "reset_b"), ("plate_a", "v_int", "strobe", "strobe_b")]
    block.row([nmos("switch_n", a, on, b) for a, b, on, off in switches] + [nmos("wide_n", a, on, b) for a, b, on, off in wide])
    block.row([pmos("switch_p", a, off, b) for a, b, on, off in switches] + [pmos("wide_p", a, off, b) for a, b, on, off in wide])
    return block.build()


def buffer_block(layout):
    block = Block(layout, "replica_buffer", ["v_int", "ibuf", "buf_out1", "miller", "v_ret", "vdd", "vss"])
    def half(make, key, d, g, s):
        return lambda: make(key, d, g, s, True)

    block.row([nmos("buf_ref_diode", "bias_n", "bias_n", "vss"), nmos("buf_tail", "buf_tail", "bias_n", "vss")]
              + centred(half(nmos, "buf_in", "buf_out1", "v_int", "buf_tail"), half(nmos, "buf_in", "buf_diode", "v_ret", "buf_tail"))
              + [nmos("buf_sink", "v_ret", "bias_n", "vss")])
    block.row([pmos("buf_diode", "ibuf", "ibuf", "vdd"), pmos("buf_ref", "bias_n", "ibuf", "vdd")]
              + centred(half(pmos, "buf_load", "buf_diode", "buf_diode", "vdd"), half(pmos, "buf_load", "buf_out1", "buf_diode", "vdd"))
              + [pmos("buf_drive", "v_ret", "buf_out1", "vdd")])
    block.row([Device("rppd", ZERO_RESISTOR, d="v_ret", g="miller")])
    return block.build()


def tail_block(layout):
    block = Block(layout, "tail", ["itail", "vss"])
    block.row([Device("nmos", TAIL_DIODE, "itail", "itail", "vss")])
    return block.build()


def shielded(present):
    """the given nets in track order, with a ground track between groups that should not couple"""
    groups = [[net for net in group if net in present] for group in UNIT_GROUPS]
    order = []
    for group in filter(None, groups):
        order += (["vss"] if order else []) + group
    if "vss" in present and "vss" not in order:
        order.append("vss")
    return order


class Array:
    """capacitor units in a grid, both plates of each brought up into the channel above its row"""

    def __init__(self, layout, name, side, grid, shields=True):
        self.layout, self.side, self.grid = layout, side, grid
        self.cell = layout.create_cell(name)
        self.draw = Drawing(layout, self.cell)
        unit = layout.create_cell("cmim", "SG13_dev", {"w": text_um(side), "l": text_um(side)})
        draw = self.draw
        pitch_x = side + 1.2 + 3.0
        tracks, ends, ground = [], {}, []
        y = 0.0
        for row in grid:
            channel = [(net, y + side + 1.6 + WIDE_PITCH * i) for i, net in enumerate(shielded({net for pair in row for net in pair}))]
            landing = {}
            for net, at in channel:
                landing.setdefault(net, at)
            for k, (top, bottom) in enumerate(row):
                x = k * pitch_x
                draw.place(unit, x, y)
                top_x, bottom_x = x + side * 0.25, x + side * 0.75
                draw.box(METAL[6], top_x - 0.82, y + side - 1.0, top_x + 0.82, landing[top] + 0.82)
                draw.via(5, top_x, landing[top])
                draw.via(4, top_x, landing[top])
                draw.box(METAL[5], bottom_x - 0.3, y + side, bottom_x + 0.3, landing[bottom] + 0.3)
                draw.via(4, bottom_x, landing[bottom])
                for net, at in ((top, top_x), (bottom, bottom_x)):
                    ends[landing[net]] = max(ends.get(landing[net], at), at)
            tracks += channel
            if "vss" in landing:
                ground.append(landing["vss"])
            y = channel[-1][1] + 2.5
        self.top = y

        # grounded top metal between columns, so that no top plate sees its neighbour's
        for k in range(len(grid[0]) - 1 if shields else 0):
            x = k * pitch_x + side + 0.6 + 1.5
            draw.box(METAL[6], x - 0.82, 0.0, x + 0.82, max(ground) + 0.82)
            for track in ground:
                draw.via(5, x, track)
                draw.via(4, x, track)
                ends[track] = max(ends.get(track, x), x)
        self.bottom = -2.0
        self.spines = [(-2.0 - WIDE_PITCH * i, net) for i, net in enumerate(shielded({net for net, _ in tracks}))]
        for net, track in tracks:
            spines = [x for x, one in self.spines if one == net]
            draw.box(METAL[4], min(spines) - TRACK / 2, track - TRACK / 2, ends.get(track, max(spines) + 1.0) + 0.3, track + TRACK / 2)
        for x, net in self.spines:
            found = [track for one, track in tracks if one == net]
            draw.box(METAL[3], x - TRACK / 2, self.bottom, x + TRACK / 2, max(found) + TRACK / 2)
            for track in found:
                draw.via(3, x, track)
        self.left = min(x for x, _ in self.spines) - 1.0
        self.right = (len(grid[0]) - 1) * pitch_x + side + 0.6


def unit_grid(names):
    """the units of the named capacitors spread over one array, each capacitor's centroid near the middle, dummies around"""
    nets = {"c_hp": ("csa_out", "hp"), "c_lp1": ("lp1", "vss"), "c_out": ("out", "vss"), "c_rep": ("plate_a", "plate_b")}
    units = {name: UNITS[name] for name in names}
    count = sum(units.values())
    rows = max(1, round((count / 2) ** 0.5))
    columns = -(-count // rows)
    middle = ((rows - 1) / 2, (columns - 1) / 2)
    places = sorted(((r, c) for r in range(rows) for c in range(columns)),
                    key=lambda place: (abs(place[0] - middle[0]) + abs(place[1] - middle[1]), place))
    # pairs of places mirrored through the middle, handed out in turn to the capacitor furthest behind
    left = dict(units)
    given = {}
    done = set()
    for place in places:
        if place in done:
            continue
        mirror = (rows - 1 - place[0], columns - 1 - place[1])
        pair = [place] if mirror == place or mirror in done else [place, mirror]
        wanted = [name for name in sorted(left, key=lambda name: -left[name] / units[name]) if left[name] >= len(pair)]
        if not wanted:
            wanted = [name for name in sorted(left, key=lambda name: -left[name]) if left[name] > 0]
            pair = pair[:1]
        if not wanted:
            break
        for one in pair:
            given[one] = wanted[0]
            done.add(one)
        left[wanted[0]] -= len(pair)
    dummy = ("vss", "vss")
    grid = [[dummy] * (columns + 2)]
    for r in range(rows):
        grid.append([dummy] + [nets[given[r, c]] if (r, c) in given else dummy for c in range(columns)] + [dummy])
    grid.append([dummy] * (columns + 2))
    return grid


def core(layout):
    top = layout.create_cell("core")
    draw = Drawing(layout, top)
    ota = ota_block(layout)
    sections = [{"inp": "vmid", "inn": "hp", "out": "hp"}, {"inp": "hp", "inn": "out", "out": "lp1"},
                {"inp": "lp1", "inn": "out", "out": "out"}]
    blocks = [(tail_block(layout), {})]
    blocks += [(ota, dict(nets, vtn="itail")) for nets in sections for _ in range(SECTION_UNITS)]
    blocks += [(ota, {"inp": "chopped_p", "inn": "chopped_n", "out": "ota_out", "vtn": "itail"}),
               (switch_block(layout), {}),
               (buffer_block(layout), {})]
    # C_rep in an array of its own: spread through the shaper's array, its plate tracks ran the
    # whole width of every row and the plates picked up about 4 % of C_rep to ground
    main_array = Array(layout, "units", UNIT, unit_grid(["c_hp", "c_lp1", "c_out"]))
    replica_array = Array(layout, "replica_units", UNIT, unit_grid(["c_rep"]))
    miller_array = Array(layout, "miller_cap", MILLER_CAP, [[("buf_out1", "miller")]], shields=False)
    return_array = Array(layout, "return_cap", RETURN_CAP, [[("v_ret", "vss")]], shields=False)

    # blocks under the channel, their tops in line
    below = []
    x = 0.0
    for block, nets in blocks:
        x -= block.left
        draw.place(block.cell, x, -block.top)
        below.append([(x + block.spine[port], nets.get(port, port)) for port in block.ports])
        x += block.right + 4.0
    width = x

    # arrays over the channel, their spines clear of the blocks' spines
    taken = [at for group in below for at, _ in group]
    above = []
    x = 0.0
    for array in (main_array, replica_array, miller_array, return_array):
        x -= array.left
        while any(x + array.left - 1.0 < at < x + array.spines[0][0] + 1.0 for at in taken):
            x += 1.0
        above.append((array, x, [(x + at, net) for at, net in array.spines]))
        x += array.right + 6.0

    # channel, the shaper's nets kept between ground tracks and away from the supply
    track = {}
    for i, net in enumerate(CHANNEL):
        track.setdefault(net, []).append(2.0 + CHANNEL_PITCH * i)
    height = 2.0 + CHANNEL_PITCH * len(CHANNEL) + 2.0
    for array, x, _ in above:
        draw.place(array.cell, x, height - array.bottom)
    reach = {}
    for group in below:
        for at, net in group:
            draw.box(METAL[3], at - TRACK / 2, 0.0, at + TRACK / 2, max(track[net]) + TRACK / 2)
            reach.setdefault(net, []).append(at)
    for _, _, group in above:
        for at, net in group:
            draw.box(METAL[3], at - TRACK / 2, min(track[net]) - TRACK / 2, at + TRACK / 2, height)
            reach.setdefault(net, []).append(at)
    for net, ats in reach.items():
        for y in track[net]:
            draw.box(METAL[4], min(ats) - TRACK / 2, y - TRACK / 2, max(max(ats), min(ats) + 1.0) + TRACK / 2, y + TRACK / 2)
            for at in ats:
                draw.via(3, at, y)

    # ports
    for net in PORTS:
        draw.label(4, PORT_NAMES.get(net, net), min(reach[net]), track[net][0])
    return top


CHANNEL = ["vss", "vmid", "hp", "lp1", "out", "csa_out", "vss", "itail", "vdd", "ibuf", "v_hi", "v_lo", "v_int", "rep_reset",
           "chop", "strobe", "chopped_p", "chopped_n", "ota_out", "v_ret", "buf_out1", "miller", "plate_a", "plate_b"]
# the high-pass node leaves the core as pz, for the charge amplifier's pole-zero current
PORT_NAMES = {"hp": "pz"}
UNIT_GROUPS = [["buf_out1", "miller", "v_ret"], ["plate_a", "plate_b"], ["csa_out", "hp"], ["lp1"], ["out"]]
PORTS = ["csa_out", "hp", "out", "vmid", "itail", "v_hi", "v_lo", "v_int", "ibuf", "rep_reset", "chop", "strobe", "plate_b", "vdd", "vss"]


def main():
    load_kit()
    layout = db.Layout()
    layout.dbu = 0.001
    target = sys.argv[1] if len(sys.argv) > 1 else "build/gds/core.gds"
    core(layout)
    os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
    layout.write(target)


if __name__ == "__main__":
    main()
