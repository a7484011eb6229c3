"""Layout of the first integrator: four interleaved slices joined at X."""
import argparse
import math
import os
import re
import sys
from collections import Counter

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pcell  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLISTS = ["cells/int1.spice", "cells/int1_slice.spice", "cells/ota1.spice", "cells/refdac.spice"]

ACTIV, POLY, CONT = (1, 0), (5, 0), (6, 0)
M1, V1, M2, V2, M3, V3, M4, V4, M5 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TV1, TM1, NWELL = (125, 0), (126, 0), (31, 0)
PIN_M4, TEXT_M4 = (50, 2), (50, 25)

VIA = 0.19
STUB = 0.2
TRACK = 0.24
TRACK_PITCH = 0.5
SPINE = 0.3
QUIET_PITCH = 0.6
SIGNAL_PITCH = 1.8
STUB_SPACE = 0.22
CHANNEL_MARGIN = 0.8
TAP_EVERY = 12.0
GRID = 0.005

# netlist

def read_spice(paths):
    subckts = {}
    current = None
    for path in paths:
        lines = []
        with open(os.path.join(ROOT, path)) as handle:
            for raw in handle:
                line = raw.split("$")[0].rstrip()
                if not line.strip() or line.lstrip().startswith("*"):
                    continue
                if line.startswith("+"):
                    lines[-1] += " " + line[1:]
                else:
                    lines.append(line)
        for line in lines:
            tokens = line.split()
            head = tokens[0].lower()
            params = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
            plain = [token for token in tokens[1:] if "=" not in token]
            if head == ".subckt":
                current = subckts[plain[0]] = {"ports": plain[1:], "params": params, "instances": []}
            elif head == ".ends":
                current = None
            elif head.startswith("x") and current is not None:
                current["instances"].append((tokens[0], plain[:-1], plain[-1], params))
    return subckts


SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def resolve(text, scope):
    text = text.strip()
    if text.startswith("{"):
        return resolve(scope[text[1:-1].strip()], scope)
    return text


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    return float(match.group(1)) * SCALE[match.group(2).lower()[:1]]


class Device:
    def __init__(self, path, model, nets, params):
        self.path = path
        self.model = model
        self.nets = nets
        self.w = round(number(params["w"]) * 1e6, 3)
        self.l = round(number(params["l"]) * 1e6, 3)
        self.ng = int(params.get("ng", "1"))
        self.slice = 0
        self.role = path


def flatten(subckts, name, netmap, path, scope, devices):
    for inst, nodes, model, params in subckts[name]["instances"]:
        nets = [netmap.get(node, path + node) for node in nodes]
        values = {key: resolve(value, scope) for key, value in params.items()}
        if model == "cparasitic":
            continue
        if model in ("sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim"):
            devices.append(Device(path + inst, model, nets, values))
            continue
        child = subckts[model]
        child_scope = {key: resolve(value, scope) for key, value in child["params"].items()}
        child_scope.update(values)
        flatten(subckts, model, dict(zip(child["ports"], nets)), path + inst + "/", child_scope, devices)


def netlist(top):
    subckts = read_spice(NETLISTS)
    ports = subckts[top]["ports"]
    devices = []
    flatten(subckts, top, {port: port for port in ports}, "", {}, devices)
    if top == "int1":
        for device in devices:
            instance, device.role = device.path.split("/", 1)
            device.slice = int(instance[2:])
    for device in devices:
        if device.model == "sg13_lv_nmos" and device.nets[3] != "VSS":
            raise SystemExit(f"{device.path}: NMOS body on {device.nets[3]}, only VSS is tapped")
        if device.model == "sg13_lv_pmos" and device.nets[3] != "VDD":
            raise SystemExit(f"{device.path}: PMOS body on {device.nets[3]}, only VDD is tapped")
    return ports, devices


# drawing helpers

def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def layer_bbox(cell, layer):
    boxes = [polygon.bounding_box() for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1])]
    unique = sorted({(round(a[0], 3), round(a[1], 3), round(b[0], 3), round(b[1], 3)) for a, b in boxes})
    return unique


# items: one device, tap or capacitor with its own pads, terminals in local coordinates

class Item:
    def __init__(self, cell, x0, x1, y0, y1, terminals, well=None):
        self.cell = cell
        self.x0, self.x1, self.y0, self.y1 = x0, x1, y0, y1
        self.terminals = terminals  # (x, y, kind), kind m1 or m5, in the order of the nets given
        self.well = well  # (y0, y1) of the NWell a PMOS or NWell tie needs


class Kit:
    """PCell variants are made once each and read back for gdstk."""

    def __init__(self, build):
        self.build = build
        self.requests = []
        self.items = {}
        self.cells = {}

    def request(self, name, pcell_name, params):
        if name not in [request[0] for request in self.requests]:
            self.requests.append((name, pcell_name, params))
        return name

    def load(self):
        path = os.path.join(self.build, "int1_devices.gds")
        pcell.write_devices(self.requests, path)
        for cell in gdstk.read_gds(path).cells:
            self.cells[cell.name] = cell

    def mos_name(self, device):
        kind = "nmos" if device.model == "sg13_lv_nmos" else "pmos"
        tag = f"{kind}_w{device.w:g}_l{device.l:g}_ng{device.ng}".replace(".", "p")
        return self.request(tag, kind, {"w": f"{device.w:g}u", "l": f"{device.l:g}u", "ng": str(device.ng)})

    def cap_name(self, device):
        tag = f"cmim_w{device.w:g}_l{device.l:g}".replace(".", "p")
        return self.request(tag, "cmim", {"w": f"{device.w:g}u", "l": f"{device.l:g}u"})

    def tap_name(self, kind):
        params = {"w": "1u", "l": "0.78u"} if kind == "ntap1" else {"w": "0.78u", "l": "0.78u"}
        return self.request(kind, kind, params)

    def mos(self, name):
        if name in self.items:
            return self.items[name]
        device = self.cells[name]
        strips = layer_bbox(device, M1)
        fingers = sorted(layer_bbox(device, POLY), key=lambda box: box[0])
        active = layer_bbox(device, ACTIV)
        active_top = max(box[3] for box in active)
        active_left = min(box[0] for box in active)
        active_right = max(box[2] for box in active)
        poly_top = max(box[3] for box in fingers)

        cell = gdstk.Cell(name + "_item")
        cell.add(gdstk.Reference(device))
        terminals = []

        # gate bar above the fingers, contacted at the gate column left of the device
        bar = max(poly_top - 0.08, active_top + 0.1)
        gate_x = active_left - 0.45
        rect(cell, POLY, gate_x - 0.18, bar, fingers[-1][2], bar + 0.4)
        for finger in fingers:
            rect(cell, POLY, finger[0], poly_top - 0.01, finger[2], bar + 0.4)
        gate_y = bar + 0.2
        square(cell, CONT, gate_x, gate_y, 0.16)
        rect(cell, M1, gate_x - 0.15, gate_y - 0.18, gate_x + 0.15, gate_y + 0.18)

        # source and drain strips, contacted at their lower end
        strip_x = []
        for box in strips:
            if box[2] - box[0] > 0.3:
                continue
            centre = round((box[0] + box[2]) / 2, 3)
            if centre in [x for x, _ in strip_x]:
                continue
            strip_x.append((centre, box[1]))
        for x, bottom in strip_x:
            rect(cell, M1, x - 0.105, bottom, x + 0.105, bottom + 0.45)
            terminals.append((x, bottom + 0.145, "m1"))
        terminals.insert(0, (gate_x, gate_y, "m1"))

        pmos = name.startswith("pmos")
        low = min(y for _, y, _ in terminals) - 0.36
        item = Item(cell, gate_x - 0.3, active_right, min(low, -0.31 if pmos else -0.18), bar + 0.4, terminals,
                    well=(-0.31, active_top + 0.31) if pmos else None)
        self.items[name] = item
        return item

    def tap(self, kind):
        name = kind
        if name in self.items:
            return self.items[name]
        device = self.cells[name]
        cell = gdstk.Cell(name + "_item")
        cell.add(gdstk.Reference(device))
        metal = layer_bbox(device, M1)
        x = round((min(b[0] for b in metal) + max(b[2] for b in metal)) / 2, 3)
        y = round((min(b[1] for b in metal) + max(b[3] for b in metal)) / 2, 3)
        if kind == "ntap1":
            item = Item(cell, -0.24, 1.24, -0.4, 1.02, [(x, y, "m1")], well=(-0.24, 1.02))
        else:
            item = Item(cell, -0.03, 0.81, -0.4, 0.81, [(x, y, "m1")])
        self.items[name] = item
        return item

    def cap(self, name, side):
        key = (name, side)
        if key in self.items:
            return self.items[key]
        device = self.cells[name]
        plate = layer_bbox(device, M5)[0]
        width = plate[2] - plate[0]
        cell = gdstk.Cell(f"{name}_{side}_item")
        cell.add(gdstk.Reference(device, (-plate[0], -plate[1])))
        # The top plate leaves on TopMetal1 and drops to a Metal5 island below the plate.
        # Lower-row cells face the other way, so their stubs are mirrored to keep clear of
        # the upper row's stubs in the shared channel.
        top_x = 1.785 if side == "upper" else width - 1.785
        tab_x = 3.75 if side == "upper" else width - 4.07
        rect(cell, TM1, top_x - 0.82, -3.0, top_x + 0.82, 2.0)
        rect(cell, M5, top_x - 1.0, -3.0, top_x + 1.0, -1.0)
        square(cell, TV1, top_x, -2.0, 0.42)
        rect(cell, M5, tab_x - 0.3, -3.0, tab_x + 0.3, 0.3)
        item = Item(cell, 0.0, width, -3.0, width, [(top_x, -2.7, "m5"), (tab_x, -2.7, "m5")])
        self.items[key] = item
        return item


# regions: a lower row facing up, a channel of Metal3 tracks, an upper row facing down

class Placed:
    def __init__(self, item, nets, x=0.0):
        self.item = item
        self.nets = nets
        self.x = x


def well_kind(placed):
    return "n" if placed.item.well else "p"


def is_cap(placed):
    return bool(placed.item.terminals) and placed.item.terminals[0][2] == "m5"


def is_block(placed):
    return bool(placed.item.terminals) and placed.item.terminals[0][2] == "m4"


def spacer(width):
    return Placed(Item(None, 0.0, width, 0.0, 0.0, []), [])


def place_row(row, x_start):
    x = x_start
    previous = None
    for placed in row:
        if previous is not None:
            gap = 0.6
            if well_kind(previous) != well_kind(placed):
                gap = 1.6
            if is_cap(placed) or is_cap(previous):
                gap = 1.2
            if is_block(placed) or is_block(previous):
                gap = 2.0
            x += gap
        placed.x = x - placed.item.x0
        x = placed.x + placed.item.x1
        previous = placed
    return x


class Region:
    def __init__(self, name, lower, upper, urgent=lambda net: False):
        self.name = name
        self.lower = lower
        self.upper = upper
        self.urgent = urgent

    def nets(self):
        return {net for row in (self.lower, self.upper) for placed in row for net in placed.nets}

    def width(self, x_start):
        return max(place_row(self.lower, x_start), place_row(self.upper, x_start))

    def build(self, top, y_start, x_start, spines, sensitive):
        place_row(self.lower, x_start)
        place_row(self.upper, x_start)
        lower_top = max([p.item.y1 for p in self.lower], default=0.0)
        lower_low = min([p.item.y0 for p in self.lower], default=0.0)
        upper_low = min([p.item.y0 for p in self.upper], default=0.0)
        base_lower = y_start + lower_top

        stubs = []
        for placed in self.lower:
            for (tx, ty, kind), net in zip(placed.item.terminals, placed.nets):
                stubs.append((round(placed.x + tx, 3), base_lower - ty, net, kind, "lower"))
        upper_stubs = []
        for placed in self.upper:
            for (tx, ty, kind), net in zip(placed.item.terminals, placed.nets):
                upper_stubs.append((round(placed.x + tx, 3), ty, net, kind, "upper"))

        # tracks by the left-edge rule
        spans = {}
        for x, _, net, _, _ in stubs + upper_stubs:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        for net in spans:
            if net in spines:
                spans[net] = (min(spans[net][0], spines[net]), spans[net][1])
        # The channel is cut into bands (P nets, quiet nets, other signals, quiet nets, N nets),
        # each packed by the left-edge rule, so no P net runs beside its N twin.
        tracks = []
        track_of = {}
        band_of = {}
        for net in spans:
            band_of[net] = band(net)
        calm = sorted(net for net in spans if band_of[net] == 1)
        for net in calm[1::2]:
            band_of[net] = 3
        for number in range(5):
            first = len(tracks)
            members = [(net, span) for net, span in spans.items() if band_of[net] == number]
            for net, (low, high) in sorted(members, key=lambda entry: (entry[1][0], entry[0])):
                for index in range(first, len(tracks)):
                    if tracks[index] + 0.6 < low:
                        tracks[index] = high
                        track_of[net] = index
                        break
                else:
                    track_of[net] = len(tracks)
                    tracks.append(high)

        # Within a band, tracks whose nets end mostly in the upper row go to its top, so the
        # stubs, which carry most of a short net's capacitance, stay short. Among equals the
        # nets that want the least capacitance sit next to their row.
        pull = {}
        for _, _, net, _, side in stubs + upper_stubs:
            pull.setdefault(track_of[net], []).append(1.0 if side == "upper" else 0.0)
        urgent = {index for net, index in track_of.items() if self.urgent(net)}
        band_of_track = {index: band_of[net] for net, index in track_of.items()}

        def order(index):
            mean = sum(pull[index]) / len(pull[index])
            lean = 0 if index not in urgent else 1 if mean >= 0.5 else -1
            return (band_of_track[index], round(mean, 1), lean, index)

        rank = sorted(range(len(tracks)), key=order)
        moved = {old: new for new, old in enumerate(rank)}
        track_of = {net: moved[index] for net, index in track_of.items()}

        # Tracks of sensitive nets get a free pitch on each side, which cuts their coupling
        # to the next track by about three.
        channel_low = base_lower - lower_low + CHANNEL_MARGIN
        guarded = {index for net, index in track_of.items() if sensitive(net)}
        heights = [channel_low + 0.3]
        for index in range(1, len(tracks)):
            pitch = 2 * TRACK_PITCH if {index, index - 1} & guarded else TRACK_PITCH
            heights.append(heights[-1] + pitch)
        track_y = {net: heights[index] for net, index in track_of.items()}
        channel_high = heights[-1] + 0.3 if heights else channel_low + 0.6
        base_upper = channel_high + CHANNEL_MARGIN - upper_low
        stubs += [(x, base_upper + ty, net, kind, side) for x, ty, net, kind, side in upper_stubs]

        for placed in self.lower:
            if placed.item.cell:
                top.add(gdstk.Reference(placed.item.cell, (placed.x, base_lower), x_reflection=True))
        for placed in self.upper:
            if placed.item.cell:
                top.add(gdstk.Reference(placed.item.cell, (placed.x, base_upper)))
        self.wells(top, self.lower, base_lower, -1)
        self.wells(top, self.upper, base_upper, 1)

        drawn = {M2: [], M4: []}
        for x, y, net, kind, side in stubs:
            ty = track_y[net]
            if kind == "m1" and side == "upper":
                layer = M2
                square(top, V1, x, y, VIA)
                square(top, V2, x, ty, VIA)
            elif kind == "m1":
                layer = M4
                square(top, V1, x, y, VIA)
                square(top, V2, x, y, VIA)
                square(top, V3, x, y, VIA)
                rect(top, M2, x - 0.1, y - 0.36, x + 0.1, y + 0.36)
                rect(top, M3, x - 0.1, y - 0.36, x + 0.1, y + 0.36)
                square(top, V3, x, ty, VIA)
            elif kind == "m4":
                layer = M4
                square(top, V3, x, ty, VIA)
            else:
                layer = M4
                square(top, V4, x, y, VIA)
                square(top, V3, x, ty, VIA)
            toward = -1 if side == "upper" else 1
            start = y - toward * 0.145
            end = ty + toward * 0.145
            rect(top, layer, x - STUB / 2, start, x + STUB / 2, end)
            drawn[layer].append((x, min(start, end), max(start, end), net))

        for layer, segments in drawn.items():
            segments.sort()
            for index, (x, low, high, net) in enumerate(segments):
                for other in segments[index + 1:]:
                    if other[0] - x >= STUB + STUB_SPACE:
                        break
                    if other[3] != net and other[1] < high + STUB_SPACE and low < other[2] + STUB_SPACE:
                        raise SystemExit(f"{self.name}: stubs of {net} and {other[3]} collide at x = {x:.3f}")

        for net, (low, high) in spans.items():
            y = track_y[net]
            rect(top, M3, low - 0.2, y - TRACK / 2, high + 0.2, y + TRACK / 2)
            if net in spines:
                square(top, V3, spines[net], y, VIA)
        self.track_y = track_y
        top_edge = base_upper + max([p.item.y1 for p in self.upper], default=0.0)
        return max(top_edge, channel_high + CHANNEL_MARGIN)

    @staticmethod
    def wells(top, row, base, sense):
        group = []
        for placed in row + [None]:
            if placed is not None and placed.item.well:
                group.append(placed)
                continue
            if group:
                x0 = group[0].x + group[0].item.x0
                x1 = group[-1].x + group[-1].item.x1 + 0.31
                y0 = min(p.item.well[0] for p in group)
                y1 = max(p.item.well[1] for p in group)
                rect(top, NWELL, x0, base + sense * y0, x1, base + sense * y1)
                group = []


# floorplan

# devices of a slice in the matched core
CORE_PAIR = ("XOTA/XM1", "XOTA/XM2")
CORE_CS = ("XCSP", "XCSN")
CORE_CD = ("XDAC/XCDP", "XDAC/XCDN")
CORE_CINT = ("XCIP", "XCIN")
CORE = CORE_PAIR + CORE_CS + CORE_CD + CORE_CINT

# The OTA of a slice is one compact block beside its strip's channel, so its inner nets stay
# within the block. Rows from the bottom, where the block's pins are, each in the order given;
# a device that no row names goes to the last one. The slew sensors sit over their boost diodes,
# because every fF on NDN, NDP or SB slows the boost's release after slewing, and the folding-node
# clamps sit with them, low in the block, so FN and FP stay short. The nulling
# devices are 80 um long, so each half of the pair has a row of its own, which keeps the block
# narrow, and their drains face the block's pins (DRAIN_FIRST).
OTA_ROWS = (("boost", ("XMKN", "XMS1", "XMS3", "XMSE", "XMS4", "XMS2", "XMKP", "XMLN", "XMDN", "XMB1", "XMB2",
                       "XMDP", "XMLP")),
            ("fold", ("XM3", "XM5", "XM6", "XM4", "XM7", "XM9", "XMT", "XM10", "XM8")),
            ("nulling_p", ("XMA1", "XMTA")),
            ("nulling_n", ("XMA2",)),
            ("cmfb", ("XMCA", "XMCB", "XMC1", "XMC2", "XMCT1", "XMC3", "XMC4", "XMCT2", "XMDC")),
            ("bias", ("XMP0", "XMPN", "XMSX", "XMNC", "XMNT", "XMPD")))
DRAIN_FIRST = {"XMA1", "XMA2"}

# Blocks of a strip, left to right. Each has its PMOS in the upper row and its NMOS and
# capacitors in the lower row; devices that no block names go to the last one. The switches
# on the virtual grounds, the sampling plates and the outputs come first, next to the spines,
# so those nets stay short. The hold capacitors sit under the OTA block.
STRIP_BLOCKS = (("switches", ("XS3P", "XS3N", "XRSP", "XRSN", "XNVP", "XNVN", "XCSWP", "XCSWN", "XNUP", "XNUN",
                              "XSERP", "XSERN", "XS2P", "XS2N", "XS1P", "XS1N")),
                ("ota", ()),
                ("hold", ("XCHP", "XCHN")),
                ("dac", ("XDAC",)),
                ("logic", ()))

# The two sides of the differential path. Their spine groups sit next to the rows, with quiet
# spines between them, so that no P net runs beside its N twin.
P_SIDE = {"INP", "XP", "VGP", "ON", "CTP", "CBP", "CDP", "HP", "FN", "SN", "NDN", "CT1"}
N_SIDE = {"INN", "XN", "VGN", "OP", "CTN", "CBN", "CDN", "HN", "FP", "SP", "NDP", "CT2"}
QUIET = {"VDD", "VSS", "VCM", "VREFP", "VREFN", "IB", "IB0", "IB1", "IB2", "IB3", "EN", "EN0", "EN1", "EN2",
         "EN3", "NULL_EN", "RST", "BN", "BC", "DIS", "ENQ", "NULLB", "TAILA", "BX", "SB"}


def kind(net):
    return net.rsplit("/", 1)[-1]


def quiet(net):
    return kind(net) in QUIET


def sensitive(net):
    return not quiet(net)


# OTA nets that leave their block (folding nodes and tail) get the spines nearest the rows, so
# their tracks are short, with a wide pitch and quiet spines beside them. A clock or a
# sampling plate next to them kicks the folding nodes at every edge.
INNER = ("FN", "TAIL", "FP")
INNER_PITCH = 3.0


def band(net):
    """Channel band of a net: 0 P side, 1 quiet, 2 other signals, 4 N side."""
    if kind(net) in P_SIDE:
        return 0
    if kind(net) in N_SIDE:
        return 4
    return 1 if quiet(net) else 2


# Side nets by how much capacitance they may carry, the least tolerant last, so that they get the
# spines nearest the rows and the shortest tracks.
SIDE_RANK = ("INP", "INN", "XP", "XN", "CBP", "CBN", "CDP", "CDN", "CT1", "CT2", "NDN", "NDP", "SN", "SP",
             "HP", "HN", "ON", "OP", "CTP", "CTN", "VGP", "VGN")


def spine_order(nets):
    """Quiet nets, other signals, quiet nets, N nets, quiet nets, P nets, then the OTA nets."""
    def key(net):
        name = kind(net)
        return (SIDE_RANK.index(name) if name in SIDE_RANK else -1, name, net)
    inner = sorted((n for n in nets if kind(n) in INNER), key=lambda n: (INNER.index(kind(n)), n))
    rest = [n for n in nets if n not in inner]
    p_side = sorted((n for n in rest if kind(n) in P_SIDE), key=key)
    n_side = sorted((n for n in rest if kind(n) in N_SIDE), key=key)
    calm = sorted((n for n in rest if quiet(n)), key=key)
    other = sorted((n for n in rest if n not in p_side and n not in n_side and n not in calm), key=key)
    third = (len(calm) + 2) // 3
    return calm[:third] + other + calm[third:2 * third] + n_side + calm[2 * third:] + p_side + inner


def assemble(name, regions, external, labels=False):
    """Stack regions with spines on the left for nets that regions share or that leave the stack.

    A block (labels off) brings each outside net down its spine to its bottom edge, where the
    level above picks it up on Metal4. The top cell labels its ports at their spines instead.
    """
    cell = gdstk.Cell(name)
    count = Counter(net for region in regions for net in region.nets())
    outside = [net for net in external if net in count]
    shared = {net for net, seen in count.items() if seen > 1} | set(outside)
    spines = {}
    x = 1.0
    for net in spine_order(shared):
        pitch = INNER_PITCH if kind(net) in INNER else QUIET_PITCH if quiet(net) else SIGNAL_PITCH
        spines[net] = x + pitch / 2
        x += pitch
    x_start = x + 2.0

    y = 1.0
    reach = {}
    for region in regions:
        y = region.build(cell, y, x_start, spines, sensitive) + 2.0
        for net, track in region.track_y.items():
            if net in spines:
                low, high = reach.get(net, (track, track))
                reach[net] = (min(low, track), max(high, track))
    for net, x in spines.items():
        low, high = reach[net]
        if net in outside and not labels:
            low = 0.3
        rect(cell, M4, x - SPINE / 2, low - 0.3, x + SPINE / 2, high + 0.3)
        if labels and net in outside:
            rect(cell, PIN_M4, x - SPINE / 2, high - 0.3, x + SPINE / 2, high + 0.3)
            cell.add(gdstk.Label(net, (x, high), layer=TEXT_M4[0], texttype=TEXT_M4[1]))

    box = cell.bounding_box()
    terminals = [(spines[net], 0.0, "m4") for net in outside]
    item = Item(cell, 0.0, box[1][0], 0.0, y - 2.0, terminals)
    item.pin_edge = x_start
    return item, outside


def with_taps(kit, devices, items):
    """One row group of one device kind, with a tie at each end and about every TAP_EVERY um."""
    if not devices:
        return []
    pmos = devices[0].model == "sg13_lv_pmos"
    tap = kit.tap("ntap1" if pmos else "ptap1")
    net = "VDD" if pmos else "VSS"
    row = [Placed(tap, [net])]
    run = 0.0
    for device in devices:
        item = items[device.path]
        row.append(Placed(item, mos_nets(device, item)))
        run += item.x1 - item.x0 + 0.6
        if run > TAP_EVERY:
            row.append(Placed(tap, [net]))
            run = 0.0
    if run > 0:
        row.append(Placed(tap, [net]))
    return row


def mos_nets(device, item):
    drain, gate, source, _ = device.nets
    if kind(device.role) in DRAIN_FIRST:
        drain, source = source, drain
    nets = [gate]
    for index in range(len(item.terminals) - 1):
        nets.append(source if index % 2 == 0 else drain)
    return nets


def in_block(role, names):
    return any(role == name or role.startswith(name + "/") for name in names)


def group(devices, table, prefix=""):
    """Devices by the first entry of (name, roles) that claims them, in its order, the rest to the last."""
    groups = {name: [] for name, _ in table}
    rank = {}
    for device in devices:
        role = device.role[len(prefix):]
        name = next((name for name, roles in table if in_block(role, roles)), table[-1][0])
        roles = dict(table)[name]
        rank[device.path] = next((i for i, r in enumerate(roles) if in_block(role, (r,))), len(roles))
        groups[name].append(device)
    for name in groups:
        groups[name].sort(key=lambda device: rank[device.path])
    return groups


def tie_row(kit, lower):
    """Substrate ties facing a row, about every TAP_EVERY um along it."""
    tap = kit.tap("ptap1")
    width = tap.x1 - tap.x0
    end = place_row(lower, 0.0)
    count = max(2, math.ceil((end - width) / TAP_EVERY) + 1)
    pitch = math.floor((end - width) / (count - 1) / GRID) * GRID
    row = [Placed(tap, ["VSS"])]
    for _ in range(count - 1):
        row += [spacer(pitch - width - 1.2), Placed(tap, ["VSS"])]
    return row


def rows_of(kit, devices, items):
    upper = with_taps(kit, [d for d in devices if d.model == "sg13_lv_pmos"], items)
    lower = with_taps(kit, [d for d in devices if d.model == "sg13_lv_nmos"], items)
    lower += [Placed(items[d.path], d.nets) for d in devices if d.model == "cap_cmim"]

    # The kit's latch-up rule wants every part of N+ active within 20 um of a tie, and the
    # ties at the ends of an 80 um nulling device leave its middle 40 um away. A row of ties
    # faces such a device across the channel.
    longest = max((items[d.path].x1 - items[d.path].x0 for d in devices if d.model == "sg13_lv_nmos"), default=0.0)
    if longest > 2 * TAP_EVERY:
        if upper:
            raise SystemExit(f"an NMOS {longest:.1f} um long faces PMOS, so it has no ties across the channel")
        upper = tie_row(kit, lower)
    return lower, upper


def build(top_name, out_path):
    ports, devices = netlist(top_name)
    build_dir = os.path.dirname(out_path)
    os.makedirs(build_dir, exist_ok=True)
    kit = Kit(build_dir)
    slices = sorted({device.slice for device in devices})

    for device in devices:
        if device.model == "cap_cmim":
            kit.cap_name(device)
        else:
            kit.mos_name(device)
    kit.tap_name("ptap1")
    kit.tap_name("ntap1")
    # Each input device is drawn as two halves, so that a slice's two devices can share a
    # centroid. LVS merges the halves again.
    halves = {}
    for device in devices:
        if device.role in CORE_PAIR:
            if device.ng % 2:
                raise SystemExit(f"{device.path}: {device.ng} fingers cannot be halved")
            for part in "ab":
                params = {"w": f"{device.w / 2:g}u", "l": f"{device.l:g}u", "ng": str(device.ng // 2)}
                half = Device(device.path + part, device.model, device.nets, params)
                half.slice, half.role = device.slice, device.role
                halves[(device.slice, device.role, part)] = half
                kit.mos_name(half)
    some_half = next(iter(halves.values()))
    dummy = Device("dummy", "sg13_lv_nmos", ["VSS"] * 4,
                   {"w": f"{some_half.w:g}u", "l": f"{some_half.l:g}u", "ng": str(some_half.ng)})
    kit.mos_name(dummy)
    kit.load()

    items = {}
    for device in devices:
        if device.model == "cap_cmim":
            items[device.path] = kit.cap(kit.cap_name(device), "lower")
        else:
            items[device.path] = kit.mos(kit.mos_name(device))
    by_role = {(device.slice, device.role): device for device in devices}

    # matched core: each slice's P and N devices sit point-symmetric about the array centre
    def cap_rows(roles):
        upper, lower = [], []
        for role, row, side in ((roles[0], upper, "upper"), (roles[1], lower, "lower")):
            order = slices if side == "upper" else slices[::-1]
            end = kit.cap(kit.cap_name(by_role[(slices[0], role)]), side)
            row.append(Placed(end, ["VSS", "VSS"]))
            for index in order:
                device = by_role[(index, role)]
                row.append(Placed(kit.cap(kit.cap_name(device), side), device.nets))
            row.append(Placed(end, ["VSS", "VSS"]))
        return upper, lower

    cint_upper, cint_lower = cap_rows(CORE_CINT)
    cs_upper, cs_lower = cap_rows(CORE_CS)
    cd_upper, cd_lower = cap_rows(CORE_CD)

    # Input pairs in two rows, read as slices A to D and devices 1 (XM1) and 2 (XM2):
    #   upper  A1 A2 B1 B2 C1 C2 D1 D2
    #   lower  D2 D1 C2 C1 B2 B1 A2 A1
    # Every slice's XM1 and XM2 then share the array's centroid, so a linear gradient across
    # the array gives no slice an offset. A dummy closes each row end.
    ptap = kit.tap("ptap1")
    dummy_item = kit.mos(kit.mos_name(dummy))
    dummy_nets = ["VSS"] * len(dummy_item.terminals)
    upper_order = [(index, role) for index in slices for role in CORE_PAIR]
    pair_rows = []
    for order in (upper_order, upper_order[::-1]):
        row = [Placed(ptap, ["VSS"]), Placed(dummy_item, dummy_nets)]
        for index, role in order:
            half = halves[(index, role, "a" if order is upper_order else "b")]
            item = kit.mos(kit.mos_name(half))
            row += [Placed(ptap, ["VSS"]), Placed(item, mos_nets(half, item))]
        row += [Placed(ptap, ["VSS"]), Placed(dummy_item, dummy_nets), Placed(ptap, ["VSS"])]
        pair_rows.append(row)

    pair = Region("pair", pair_rows[1], pair_rows[0], urgent=lambda net: kind(net) in INNER)
    cs_cd = Region("cs_cd", cs_lower + cd_lower, cs_upper + cd_upper)
    cint = Region("cint", cint_lower, cint_upper)

    # Nets that leave a group of devices: ports, and nets that any device outside it touches.
    def leaving(inside):
        paths = {device.path for device in inside}
        own = {net for device in inside for net in device.nets}
        other = {net for device in devices if device.path not in paths for net in device.nets}
        return [net for net in ports if net in own] + sorted((own & other) - set(ports))

    # per-slice strips
    strips = {}
    for index in slices:
        own = [d for d in devices if d.slice == index and d.role not in CORE]
        prefix = "XOTA/"
        ota = [d for d in own if d.role.startswith(prefix)]
        rows = group(ota, OTA_ROWS, prefix)
        regions = [Region(f"ota{index}_{name}", *rows_of(kit, rows[name], items)) for name, _ in OTA_ROWS
                   if rows[name]]
        block, pins = assemble(f"ota{index}", regions, leaving(ota))

        upper, lower = [], []
        blocks = group([d for d in own if d not in ota], STRIP_BLOCKS)
        after_ota = False
        for name, _ in STRIP_BLOCKS:
            if name == "ota":
                # Nothing sits under the block's pins, so their stubs cross no other stub. The
                # spacer is wider than the pins by the largest gap before the block.
                upper_end, lower_end = place_row(upper, 0.0), place_row(lower, 0.0)
                if upper_end < lower_end:
                    upper.append(spacer(lower_end - upper_end))
                elif lower_end < upper_end:
                    lower.append(spacer(upper_end - lower_end))
                upper.append(Placed(block, pins))
                lower.append(spacer(block.pin_edge + 2.0))
                after_ota = True
                continue
            if not blocks[name]:
                continue
            block_lower, block_upper = rows_of(kit, blocks[name], items)
            upper += block_upper
            lower += block_lower
            upper_end, lower_end = place_row(upper, 0.0), place_row(lower, 0.0)
            if upper_end < lower_end:
                upper.append(spacer(lower_end - upper_end))
            elif lower_end < upper_end and not after_ota:
                lower.append(spacer(upper_end - lower_end))
            after_ota = False
        strips[index] = Region(f"slice{index}", lower, upper)

    # matched core in the middle, two slice strips on either side
    half = (len(slices) + 1) // 2
    core = [cs_cd, pair, cint]
    regions = [strips[i] for i in slices[:half]] + core + [strips[i] for i in slices[half:]]

    top, _ = assemble(top_name, regions, ports, labels=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top.cell, *top.cell.dependencies(True))
    library.write_gds(out_path)
    box = top.cell.bounding_box()
    print(f"{top_name}: {len(devices)} devices, {box[1][0] - box[0][0]:.1f} um x {box[1][1] - box[0][1]:.1f} um")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--top", default="int1", choices=["int1", "int1_slice"])
    parser.add_argument("-o", "--output", default=None)
    args = parser.parse_args()
    out = args.output or os.path.join(ROOT, "build", "layout", f"{args.top}.gds")
    build(args.top, out)


if __name__ == "__main__":
    main()
