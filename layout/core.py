import json
import os
import subprocess
import tempfile

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build", "layout")
KLAYOUT_PATH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")

ACTIV, POLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
TEXT = {3: (30, 25), 6: (126, 25)}

PITCH = 0.8
TRACK = 0.3
COLUMN = 0.26
GAP = 0.8
WELL_GAP = 4.6
ROW_CLEARANCE = 1.2
SECTION_GAP = 6.0
UNIT_PITCH = 28.0
DECAP_PITCH = 70.0

# channel tracks from the nmos row upwards
# comparator and tripgen nets share the local tracks, because their spans never overlap
GLOBAL_TRACKS = ["vss", "vth_hi", "vdd", "vth_lo"]
COMPARATOR_TRACKS = ["select", "drain_ramp", "ibias", "tail", "limited", "drain_threshold", "mirror", "stage",
                     "inverted", "decision_low", "decision_high", "decision", "inverse", "enable_lo_bar",
                     "nand_lo_stack", "out", "lo_off", "enable_hi_bar", "nand_hi_stack", "enable_hi", "hi_off"]
TRIPGEN_TRACKS = ["diff", "dgate", "sink", "foldc", "fold", "c1", "c2", "c4",
                  "trim0", "trim0b", "trim0x", "trim1", "trim1b", "trim1x", "trim2", "trim2b", "trim2x"]
COMPARATOR_PORTS = {"inp": "ramp", "vth_hi": "vth_hi", "out": "cmp", "ibias": "ibias"}

# placement, left to right, one list per well
COMPARATOR_UPPER = [["xbias", "xtail", "xlimit", "xmirror", "xpull_up", "xstarve_p", "xdecision_p1",
                      "xdecision_p2", "xdecision_pf", "xinverse_p", "xnand_lo_p1", "xnand_lo_p2", "xdrive_p",
                      "xoff_lo_p", "xnand_hi_p1", "xnand_hi_p2", "xenable_hi_p", "xoff_hi_p", "xselect_hi_p",
                      "xselect_lo_p"],
                    ["xinput_threshold", "xinput_ramp"]]
COMPARATOR_LOWER = ["xnand_lo_n1", "xnand_hi_n1", "xinverse_n", "xnand_lo_n2", "xnand_hi_n2", "xenable_hi_n",
                    "xoff_lo_n", "xdrive_n", "xoff_hi_n", "xdecision_n1", "xdecision_n2", "xdecision_nf",
                    "xselect_lo_n", "xselect_hi_n",
                    "xstarve_n", "xfold", "xpull_down", "xcross_threshold", "xcross_ramp", "xload_threshold",
                    "xload_ramp"]
TRIPGEN_LEFT = [["xls"], ["xpd", "xps"]]
TRIPGEN_RESISTORS = [["xrc0", "xrc1", "xrc2a", "xrc2b", "xrc4a", "xrc4b", "xrc4c", "xrc4d"],
                     ["xrh1", "xrh2", "xrh3", "xrh4", "xrh5", "xrh6", "xrh7", "xrh8"]]
TRIPGEN_RIGHT = [["xs0p", "xs1p", "xs2p", "xi0p", "xj0p", "xi1p", "xj1p", "xi2p", "xj2p"]]
TRIPGEN_LOWER = ["xcd", "xcs", "xcf", "xlo", "xcsc", "xcfc", "xs0n", "xs1n", "xs2n",
                 "xi0n", "xj0n", "xi1n", "xj1n", "xi2n", "xj2n"]

PCELL_SCRIPT = """
import json
import klayout.db as db
spec = json.load(open(spec_path))
layout = db.Layout()
layout.dbu = 0.001
device = layout.create_cell(spec["pcell"], "SG13_dev", spec["params"])
top = layout.create_cell("device")
top.insert(db.CellInstArray(device.cell_index(), db.Trans()))
top.flatten(-1, True)
options = db.SaveLayoutOptions()
options.add_cell(top.cell_index())
layout.write(spec["path"], options)
"""


def read_subckt(path, name):
    lines = []
    for raw in open(path):
        raw = raw.split("$")[0].rstrip()
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    devices, inside = {}, False
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == name
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0].lower() == "x":
            nets = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            devices[words[0]] = {"nets": nets[:-1], "model": nets[-1], "params": params}
    return devices


def grid(value):
    return round(value * 100) / 100


def microns(value):
    return float(value[:-1]) if value.endswith("u") else float(value) * 1e6


class Pcells:
    """Kit pcells, one klayout run for each new size."""

    def __init__(self):
        self.cache = {}
        os.makedirs(os.path.join(BUILD, "pcells"), exist_ok=True)

    def get(self, pcell, params):
        key = json.dumps([pcell, params], sort_keys=True)
        if key in self.cache:
            return self.cache[key]
        path = os.path.join(BUILD, "pcells", f"{pcell}_{len(self.cache)}.gds")
        with tempfile.TemporaryDirectory() as folder:
            spec_path = os.path.join(folder, "spec.json")
            script = os.path.join(folder, "pcell.py")
            with open(spec_path, "w") as handle:
                json.dump({"pcell": pcell, "params": params, "path": path}, handle)
            with open(script, "w") as handle:
                handle.write(PCELL_SCRIPT)
            subprocess.run(["klayout", "-zz", "-rd", f"spec_path={spec_path}", "-r", script], check=True,
                           env=dict(os.environ, KLAYOUT_PATH=KLAYOUT_PATH), stdout=subprocess.DEVNULL)
        cell = [item for item in gdstk.read_gds(path).cells if item.name == "device"][0]
        shapes = [((polygon.layer, polygon.datatype), [tuple(point) for point in polygon.points])
                  for polygon in cell.polygons]
        self.cache[key] = shapes
        return shapes


def bounds(shapes, layer):
    points = [point for lay, pts in shapes if lay == layer for point in pts]
    return (min(p[0] for p in points), min(p[1] for p in points),
            max(p[0] for p in points), max(p[1] for p in points))


def pieces(shapes, layer):
    return sorted({(round(min(p[0] for p in pts), 3), round(min(p[1] for p in pts), 3),
                    round(max(p[0] for p in pts), 3), round(max(p[1] for p in pts), 3))
                   for lay, pts in shapes if lay == layer})


class Drawing:
    def __init__(self):
        self.shapes = []
        self.labels = []

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = min(x0, x1), max(x0, x1)
        y0, y1 = min(y0, y1), max(y0, y1)
        self.shapes.append((layer, [(x0, y0), (x1, y0), (x1, y1), (x0, y1)]))

    def box(self, layer, x, y, width, height=None):
        height = width if height is None else height
        self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def via(self, level, x, y):
        self.box(VIA[level], x, y, 0.42 if level == 5 else 0.19)

    def stack(self, low, high, x, y):
        pads = {1: 0.4, 2: 0.4, 3: 0.4, 4: 0.4, 5: 1.0, 6: 2.0}
        for level in range(low, high + 1):
            self.box(METAL[level], x, y, pads[level])
        for level in range(low, high):
            self.via(level, x, y)

    def column(self, level, x, y0, y1):
        self.rect(METAL[level], x - COLUMN / 2, min(y0, y1) - 0.15, x + COLUMN / 2, max(y0, y1) + 0.15)

    def label(self, level, text, x, y):
        self.labels.append((TEXT[level], text, x, y))

    def mirrored(self):
        out = Drawing()
        out.shapes = [(layer, [(-x, y) for x, y in points]) for layer, points in self.shapes]
        return out


class Channel:
    """Horizontal metal3 tracks, reached from the rows by metal2 and metal4 columns."""

    def __init__(self):
        self.taps = {}
        self.columns = []

    def track(self, net):
        if net.startswith("vth_hi"):
            return GLOBAL_TRACKS.index("vth_hi")
        if net in GLOBAL_TRACKS:
            return GLOBAL_TRACKS.index(net)
        section, _, local = net.partition(".")
        tracks = COMPARATOR_TRACKS if section in ("ci", "cr") else TRIPGEN_TRACKS
        if local not in tracks:
            raise KeyError(f"net {net} has no channel track")
        return len(GLOBAL_TRACKS) + tracks.index(local)

    def known(self, net):
        try:
            self.track(net)
        except KeyError:
            return False
        return True

    def y(self, net):
        return self.track(net) * PITCH

    @staticmethod
    def height(local_tracks):
        return (len(GLOBAL_TRACKS) + len(local_tracks) - 1) * PITCH

    def clashes(self, level, x, y0, y1, spacing=0.7):
        low, high = min(y0, y1), max(y0, y1)
        return any(lev == level and abs(cx - x) < spacing and low < chigh + 0.5 and clow < high + 0.5
                   for lev, cx, clow, chigh in self.columns)

    def connect(self, drawing, level, net, x, y_from):
        y = self.y(net)
        drawing.column(level, x, y_from, y)
        for step in (range(level, 3) if level < 3 else range(3, level)):
            drawing.via(step, x, y)
        self.taps.setdefault(net, []).append(x)
        self.columns.append((level, x, min(y, y_from), max(y, y_from)))


class Row:
    """Devices side by side above (sign 1) or below (sign -1) the channel, gates reached from the far side."""

    def __init__(self, pcells, channel, sign, base):
        self.pcells, self.channel, self.sign, self.base = pcells, channel, sign, base
        self.drawing = Drawing()
        self.far = 0.0
        self.spans = []
        self.ports = {}

    def y(self, local):
        return self.base + self.sign * local

    def place(self, shapes, x, lift=0.0):
        for layer, points in shapes:
            self.drawing.shapes.append((layer, [(x + px, self.y(py + lift)) for px, py in points]))

    def mos_geometry(self, device):
        kind = "pmos" if device["model"].endswith("pmos") else "nmos"
        params = {"w": device["params"]["w"], "l": device["params"]["l"], "ng": int(device["params"].get("ng", 1))}
        # the rows reach one source and one drain strip, so split fingers into instances instead
        if params["ng"] != 1:
            raise SystemExit(f"core.py: {params['ng']} fingers are not drawn, one instance per finger")
        shapes = self.pcells.get(kind, params)
        strips = pieces(shapes, METAL[1])
        active = bounds(shapes, ACTIV)
        poly = bounds(shapes, POLY)
        top = max(active[3], max(strip[3] for strip in strips))
        return shapes, strips, active, poly, top

    def mos(self, x, device, nets, up=(), shift=False):
        shapes, strips, active, poly, top = self.mos_geometry(device)
        drain, gate, source = nets[0], nets[1], nets[2]
        yg = top + 0.45
        while True:
            left = x - active[0]
            terminals = [(left + (strip[0] + strip[2]) / 2, net) for strip, net in
                         ((strips[0], source), (strips[-1], drain))]
            xg = left + (poly[0] + poly[2]) / 2
            plan = [(2, xt, self.y(0.15), self.channel.y(net)) for xt, net in terminals]
            if gate not in up:
                plan.append((4, xg, self.y(yg), self.channel.y(gate)))
            if not shift or not any(self.channel.clashes(*item) for item in plan):
                break
            x += 0.2
        self.place(shapes, left)
        d = self.drawing

        # source and drain to the channel on metal2
        for xt, net in terminals:
            d.box(METAL[1], xt, self.y(0.15), 0.31)
            d.via(1, xt, self.y(0.15))
            d.box(METAL[2], xt, self.y(0.15), 0.3)
            self.channel.connect(d, 2, net, xt, self.y(0.15))

        # gate contact beyond the active, metal4 to the channel
        d.rect(POLY, left + poly[0], self.y(poly[3] - 0.05), left + poly[2], self.y(yg))
        d.box(POLY, xg, self.y(yg), 0.4)
        d.box(CONT, xg, self.y(yg), 0.16)
        d.stack(1, 4, xg, self.y(yg))
        if gate in up:
            self.ports[gate] = (xg, self.y(yg))
        else:
            self.channel.connect(d, 4, gate, xg, self.y(yg))
        self.far = max(self.far, yg + 0.2)
        return x + active[2] - active[0]

    def group(self, x, devices, names, rename, rail=None, shift=False):
        """One well or matched run, with a dummy at each end when a rail is given."""
        entries = [(name, [rename(net) for net in devices[name]["nets"]]) for name in names]
        if rail:
            entries = [(names[0], [rail] * 3)] + entries + [(names[-1], [rail] * 3)]
        start = x
        for name, nets in entries:
            x = self.mos(x, devices[name], nets, up=("ramp_i", "ramp_r"), shift=shift) + GAP
        self.spans.append((start, x - GAP, rail or rename(devices[names[0]]["nets"][3])))
        return x - GAP

    def resistors(self, x, devices, names, rename):
        """Straight rhigh segments in one direction, joined end to end by metal1 in turn."""
        d = self.drawing
        ends = []
        for index, name in enumerate(names):
            device = devices[name]
            params = {"w": device["params"]["w"], "l": device["params"]["l"], "b": 0}
            shapes = self.pcells.get("rhigh", params)
            pins = sorted(pieces(shapes, METAL[1]), key=lambda pin: pin[1])
            body = bounds(shapes, POLY)
            lift = 0.15 - (pins[0][1] + pins[0][3]) / 2
            left = x - body[0]
            self.place(shapes, left, lift)
            xc = left + (body[0] + body[2]) / 2
            y_top = (pins[-1][1] + pins[-1][3]) / 2 + lift
            first, second = rename(device["nets"][0]), rename(device["nets"][1])
            bottom, top = (first, second) if index % 2 == 0 else (second, first)
            ends.append((xc, bottom, top, y_top))
            x = left + body[2] + 1.1
        for index, (xc, bottom, top, y_top) in enumerate(ends):
            d.box(METAL[1], xc, self.y(0.15), 0.31)
            if self.channel.known(bottom):
                d.via(1, xc, self.y(0.15))
                d.box(METAL[2], xc, self.y(0.15), 0.3)
                self.channel.connect(d, 2, bottom, xc, self.y(0.15))
            d.box(METAL[1], xc, self.y(y_top), 0.31)
            if index + 1 < len(ends):
                after = ends[index + 1]
                if after[1] == bottom:
                    d.rect(METAL[1], xc, self.y(0.15 - 0.13), after[0], self.y(0.15 + 0.13))
                if after[2] == top:
                    d.rect(METAL[1], xc, self.y(y_top - 0.13), after[0], self.y(y_top + 0.13))
                    if self.channel.known(top):
                        xm = (xc + after[0]) / 2
                        d.box(METAL[1], xm, self.y(y_top), 0.31)
                        d.via(1, xm, self.y(y_top))
                        d.box(METAL[2], xm, self.y(y_top), 0.3)
                        self.channel.connect(d, 2, top, xm, self.y(y_top))
        return x - 1.1, max(end[3] for end in ends) + 0.5

    def taps(self, x0, x1, nwell):
        """Well or substrate tap strips on the far side, each tied to its track at its left end."""
        d = self.drawing
        y0 = self.far + 0.6
        spans = self.spans if nwell else [(x0, x1, "vss")]
        for start, end, net in spans:
            s0, s1 = (start - 1.2, end + 0.2) if nwell else (start, end)
            d.rect(ACTIV, s0, self.y(y0), s1, self.y(y0 + 0.5))
            d.rect(METAL[1], s0, self.y(y0 + 0.05), s1, self.y(y0 + 0.45))
            for k in range(int((s1 - s0 - 0.5) / 0.5) + 1):
                d.box(CONT, s0 + 0.25 + k * 0.5, self.y(y0 + 0.25), 0.16)
            if nwell:
                d.rect(NWELL, s0 - 0.4, self.y(-0.45), s1 + 0.4, self.y(y0 + 0.9))
            else:
                d.rect(PSD, s0 - 0.1, self.y(y0 - 0.1), s1 + 0.1, self.y(y0 + 0.6))
            for xc in ((s0 + 0.4,) if nwell else (s0 + 0.4, s1 - 0.4)):
                d.box(METAL[1], xc, self.y(y0 + 0.25), 0.4)
                d.via(1, xc, self.y(y0 + 0.25))
                d.box(METAL[2], xc, self.y(y0 + 0.25), 0.4)
                self.channel.connect(d, 2, net, xc, self.y(y0 + 0.25))
        return self.y(y0 + 1.0)


def comparator_rename(net):
    if net == "inp":
        return "ramp_i"
    if net == "vth_hi":
        return "vth_hi_i"
    return net if net in ("vdd", "vss", "vth_lo") else f"ci.{net}"


def tripgen_rename(net):
    return net if net in ("vdd", "vss", "vth_lo", "vth_hi_i", "vth_hi_r") else f"tg.{net}"


def upper_rows(pcells, channel, comparator, tripgen, c_start, t_start):
    # each section's upper row sits just above its own tracks, to keep the comparator's columns short
    base = Channel.height(COMPARATOR_TRACKS) + ROW_CLEARANCE
    c_upper = Row(pcells, channel, 1, base)
    end = c_upper.group(c_start, comparator, COMPARATOR_UPPER[0], comparator_rename, "vdd")
    c_end = c_upper.group(end + WELL_GAP, comparator, COMPARATOR_UPPER[1], comparator_rename, "ci.tail")
    base = Channel.height(TRIPGEN_TRACKS) + ROW_CLEARANCE
    t_upper = Row(pcells, channel, 1, base)
    end = t_upper.group(t_start, tripgen, TRIPGEN_LEFT[0], tripgen_rename)
    end = t_upper.group(end + WELL_GAP, tripgen, TRIPGEN_LEFT[1], tripgen_rename)
    end, r_top = t_upper.resistors(end + 3.0, tripgen, TRIPGEN_RESISTORS[0], tripgen_rename)
    end, h_top = t_upper.resistors(end + 1.6, tripgen, TRIPGEN_RESISTORS[1], tripgen_rename)
    t_end = t_upper.group(end + 3.0, tripgen, TRIPGEN_RIGHT[0], tripgen_rename)
    far = max(c_upper.far, t_upper.far)
    c_upper.far = t_upper.far = far
    top = c_upper.taps(0, 0, True)
    t_upper.taps(0, 0, True)
    return c_upper, t_upper, c_end, t_end, top, base + max(r_top, h_top)


def lower_rows(pcells, channel, comparator, tripgen, c_start, t_start, base):
    c_lower = Row(pcells, channel, -1, base)
    c_end = c_lower.group(c_start, comparator, COMPARATOR_LOWER, comparator_rename, "vss", shift=True)
    t_lower = Row(pcells, channel, -1, base)
    t_end = t_lower.group(t_start, tripgen, TRIPGEN_LOWER, tripgen_rename, shift=True)
    c_lower.far = t_lower.far = max(c_lower.far, t_lower.far)
    return c_lower, t_lower, c_end, t_end


def mim(drawing, pcells, x, y, size):
    """A cap_cmim centred at x, y, its bottom plate on metal5 and top plate on topmetal1."""
    shapes = pcells.get("cmim", {"w": f"{size:g}u", "l": f"{size:g}u"})
    for layer, points in shapes:
        drawing.shapes.append((layer, [(x - size / 2 + px, y - size / 2 + py) for px, py in points]))


def build():
    comparator_devices = read_subckt(os.path.join(ROOT, "spice", "comparator.spice"), "comparator")
    tripgen_devices = read_subckt(os.path.join(ROOT, "spice", "tripgen.spice"), "tripgen")
    core_devices = read_subckt(os.path.join(ROOT, "spice", "core.spice"), "core")
    pcells = Pcells()
    lower_base = -ROW_CLEARANCE

    # widths first, then the real placement about the axis
    dry = Channel()
    _, _, c_end, t_end, _, _ = upper_rows(pcells, dry, comparator_devices, tripgen_devices, 0.0, 0.0)
    _, _, c_lower_end, t_lower_end = lower_rows(pcells, dry, comparator_devices, tripgen_devices, 0.0, 0.0,
                                                lower_base)
    tripgen_width = max(t_end, t_lower_end) + 1.0
    comparator_width = max(c_end, c_lower_end) + 1.0
    channel = Channel()
    middle = grid(-tripgen_width / 2)
    c_start = grid(middle - SECTION_GAP - comparator_width)
    c_upper, t_upper, _, _, upper_top, resistor_top = upper_rows(
        pcells, channel, comparator_devices, tripgen_devices, c_start, middle)

    # the nmos row ends under the input pair, so the first-stage nets stay short
    c_lower_start = grid(c_start + max(0.0, c_end - c_lower_end))
    c_lower, t_lower, _, _ = lower_rows(pcells, channel, comparator_devices, tripgen_devices, c_lower_start,
                                        middle, lower_base)
    band_left, band_right = c_start - 4.0, -c_start + 4.0
    lower_bottom = t_lower.taps(band_left + 1.0, band_right - 1.0, False)

    # comparator r is comparator i mirrored about the axis
    inside = lambda x: x < middle - 1.0
    for net in list(channel.taps):
        mirror = [-x for x in channel.taps[net] if inside(x)]
        if net.startswith("ci."):
            channel.taps["cr." + net[3:]] = mirror
        elif net == "vth_hi_i":
            channel.taps.setdefault("vth_hi_r", []).extend(mirror)
        elif net in ("vdd", "vss", "vth_lo"):
            channel.taps[net] += mirror
    for level, x, low, high in list(channel.columns):
        if inside(x):
            channel.columns.append((level, -x, low, high))

    top = Drawing()
    sections = [c_upper.drawing, c_lower.drawing]
    top.shapes += [shape for drawing in sections for shape in drawing.shapes]
    top.shapes += [shape for drawing in sections for shape in drawing.mirrored().shapes]
    top.shapes += t_upper.drawing.shapes + t_lower.drawing.shapes

    # ramp capacitors: two 2 x 2 arrays side by side, a vss column between them and a dummy ring
    unit = microns(core_devices["xcia"]["params"]["w"])
    array_bottom = max(upper_top, resistor_top) + 6.0
    row_y = [array_bottom + UNIT_PITCH / 2 + r * UNIT_PITCH for r in range(4)]
    col_x = [(c - 3) * UNIT_PITCH for c in range(7)]
    for c, xc in enumerate(col_x):
        for r, yc in enumerate(row_y):
            mim(top, pcells, xc, yc, unit)
    half = unit / 2 - 0.03
    plane = gdstk.rectangle((min(col_x) - unit / 2 - 0.6, row_y[0] - unit / 2 - 0.6),
                            (max(col_x) + unit / 2 + 0.6, row_y[-1] + unit / 2 + 0.6))
    plane = [plane, gdstk.rectangle((band_left - 1.0, row_y[0] - unit / 2 - 0.6),
                                    (band_right + 1.0, row_y[0] - unit / 2 + 3.0))]
    islands = [(-1.5 * UNIT_PITCH, row_y[1] + UNIT_PITCH / 2), (1.5 * UNIT_PITCH, row_y[1] + UNIT_PITCH / 2)]
    holes = [gdstk.rectangle((x - 1.25, y - 1.25), (x + 1.25, y + 1.25)) for x, y in islands]
    for polygon in gdstk.boolean(plane, holes, "not", layer=METAL[5][0], datatype=0):
        top.shapes.append((METAL[5], [tuple(point) for point in polygon.points]))
    for (x, y), net in zip(islands, ("ramp_i", "ramp_r")):
        sign = -1 if x < 0 else 1
        top.rect(METAL[6], x - UNIT_PITCH / 2 - half, y - UNIT_PITCH / 2 - half,
                 x + UNIT_PITCH / 2 + half, y + UNIT_PITCH / 2 + half)
        top.box(METAL[5], x, y, 1.0)
        top.via(5, x, y)
        top.via(4, x, y)
        top.box(METAL[4], x, y, 0.4)
        top.label(6, net, x + sign * UNIT_PITCH / 2, y)
    ring = [(0, 0, 6, 0), (0, 3, 6, 3), (0, 0, 0, 3), (6, 0, 6, 3), (3, 0, 3, 3)]
    for c0, r0, c1, r1 in ring:
        top.rect(METAL[6], col_x[c0] - half, row_y[r0] - half, col_x[c1] + half, row_y[r1] + half)
    for c in range(6):
        for yc in (row_y[0], row_y[3]):
            top.via(5, (col_x[c] + col_x[c + 1]) / 2, yc)

    # ramp nets on metal4 under the vss plane of the arrays, then straight down to the input gates
    jog = array_bottom + 3.0
    for x_island, y_island, net, sign in ((*islands[0], "ramp_i", 1), (*islands[1], "ramp_r", -1)):
        xg, yg = c_upper.ports["ramp_i"]
        xg *= sign
        top.column(4, x_island, y_island, jog)
        top.column(4, xg, yg, jog)
        top.rect(METAL[4], min(x_island, xg) - COLUMN / 2, jog - COLUMN / 2,
                 max(x_island, xg) + COLUMN / 2, jog + COLUMN / 2)

    # decoupling below the nmos rows in one row, the upper thresholds at the ends and vth_lo in the middle
    decap_top = lower_bottom - 6.0
    slots = {"xdhi": -1.5, "xdlo1": -0.5, "xdlo2": 0.5, "xdhr": 1.5}
    centres = {}
    for name, column in slots.items():
        size = microns(tripgen_devices[name]["params"]["w"])
        xc, yc = column * DECAP_PITCH, decap_top - DECAP_PITCH / 2
        mim(top, pcells, xc, yc, size)
        centres[name] = (xc, yc, size)
    # the plane covers the units only, and a 3 um strip carries vss to the ends of the band, because
    # metal5 wider than 30 um off the mim needs slits
    edge = 2.0 * DECAP_PITCH + 1.0
    top.rect(METAL[5], -edge, decap_top + 2.0, edge, decap_top - DECAP_PITCH + 2.0)
    top.rect(METAL[5], band_left - 1.0, decap_top + 2.0, band_right + 1.0, decap_top - 1.0)
    (xa, ya, _), (xb, yb, _) = centres["xdlo1"], centres["xdlo2"]
    top.rect(METAL[6], xa - 10.0, ya - 10.0, xb + 10.0, yb + 10.0)

    # threshold drops from the decoupling plates into the channel
    for name, net in (("xdhi", "vth_hi_i"), ("xdlo1", "vth_lo"), ("xdhr", "vth_hi_r")):
        xc, yc, size = centres[name]
        span = channel.taps[net]
        lo, hi = max(min(span), xc - size / 2 + 2.0), min(max(span), xc + size / 2 - 2.0)
        target = grid((lo + hi) / 2)
        y = channel.y(net)
        for step in range(2000):
            x = grid(target + (step // 2) * 0.1 * (1 if step % 2 else -1))
            if lo <= x <= hi and not channel.clashes(4, x, y - 0.4, y + 0.4, spacing=1.0):
                break
        else:
            raise SystemExit(f"core.py: no free place for the {net} drop")
        top.stack(3, 6, x, y)
        top.rect(METAL[6], x - 1.0, y, x + 1.0, yc + size / 2 - 1.0)
        channel.taps[net].append(x)

    # vss from both metal5 planes at the ends of the band
    for x in (band_left, band_right):
        y_ramp = row_y[0] - unit / 2 + 1.0
        y_decap = decap_top + 1.0
        for y in (y_ramp, y_decap):
            top.stack(4, 5, x, y)
        top.column(4, x, y_ramp, y_decap)
        top.via(3, x, channel.y("vss"))
        channel.taps["vss"].append(x)

    # track segments
    for net, xs in channel.taps.items():
        y = channel.y(net)
        top.rect(METAL[3], min(xs) - 0.3, y - TRACK / 2, max(xs) + 0.3, y + TRACK / 2)
    span_i, span_r = channel.taps["vth_hi_i"], channel.taps["vth_hi_r"]
    if max(span_i) + 1.0 > min(span_r):
        raise SystemExit("core.py: the two upper threshold tracks overlap")

    # port labels on the tracks
    ports = {"vdd": "vdd", "vss": "vss", "ci.out": "cmp_i", "cr.out": "cmp_r", "vth_hi_r": "vth_hi_r",
             "tg.diff": "diff", "tg.trim2": "trim2", "tg.trim1": "trim1", "tg.trim0": "trim0",
             "ci.ibias": "ibias_i", "cr.ibias": "ibias_r"}
    for net, port in ports.items():
        xs = channel.taps[net]
        top.label(3, port, (min(xs) + max(xs)) / 2, channel.y(net))
    return top


def write(drawing, path):
    library = gdstk.Library("maznanocount", unit=1e-6, precision=1e-9)
    cell = library.new_cell("core")
    for (layer, datatype), points in drawing.shapes:
        cell.add(gdstk.Polygon(points, layer=layer, datatype=datatype))
    for (layer, texttype), text, x, y in drawing.labels:
        cell.add(gdstk.Label(text, (x, y), layer=layer, texttype=texttype))
    os.makedirs(os.path.dirname(path), exist_ok=True)
    library.write_gds(path)


if __name__ == "__main__":
    write(build(), os.path.join(BUILD, "core.gds"))
