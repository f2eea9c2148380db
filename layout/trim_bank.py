"""Draws trim_bank from its per-unit netlist (tools/gen_trim_bank.py --units) into build/gds/trim_bank.gds.

Run with klayout -zz -r layout/trim_bank.py and KLAYOUT_PATH set to the kit's
klayout folder, from the project's root.
"""
import os
import re

import klayout.db as db

NETLIST = "build/trim_bank_units.spice"
GDS = "build/gds/trim_bank.gds"
TOP = "trim_bank"

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0),
    "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0),
    "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
    "nwell": (31, 0), "psd": (14, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5"]
VIAS = ["via1", "via2", "via3", "via4"]

PITCH = 3.4
PLATE_EDGE = PITCH / 2 - 0.63
TRACK = 0.5
BUS = 1.0
WIRE = 0.29
VIA = 0.19
PAD = 0.29
PAD_LONG = 0.52
SIDE_NAMES = {"g": "XG", "d": "XD"}
COLUMNS = 8
ROWS = 16


# netlist

def read_netlist(path):
    devices = []
    ports = []
    for line in open(path):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            ports = words[2:]
            continue
        if not words[0].lower().startswith("x"):
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        plain = [word for word in words[1:] if "=" not in word]
        devices.append({"name": words[0], "nodes": plain[:-1], "model": plain[-1], "params": params})
    return ports, devices


def microns(text):
    return float(text.rstrip("u"))


# drawing helpers

class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*number) for name, number in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.index[layer]).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def stack(self, x, y, low, high, across=(), bare=()):
        # pads on every metal from low to high, vias between; a lone pad needs 0.144 um2,
        # so pads are long, upright unless their metal is listed in across. bare metals
        # already hold a wire there that encloses the via
        first, last = METALS.index(low), METALS.index(high)
        for level in range(first, last + 1):
            if METALS[level] in bare:
                continue
            if METALS[level] in across:
                self.box(METALS[level], x - PAD_LONG / 2, y - PAD / 2, x + PAD_LONG / 2, y + PAD / 2)
            else:
                self.box(METALS[level], x - PAD / 2, y - PAD_LONG / 2, x + PAD / 2, y + PAD_LONG / 2)
        for level in range(first, last):
            self.square(VIAS[level], x, y, VIA)

    def hwire(self, layer, x1, x2, y, width=WIRE):
        self.box(layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)

    def vwire(self, layer, x, y1, y2, width=WIRE):
        self.box(layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)

    def label(self, layer, x, y, text):
        number = LAYERS[layer][0]
        self.cell.shapes(self.layout.layer(number, 25)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
        pin = self.layout.layer(number, 2)
        self.cell.shapes(pin).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))

    def variant(self, name, params):
        return self.layout.create_cell(name, "SG13_dev", params)

    def pcell(self, name, params, x, y):
        variant = self.variant(name, params)
        self.cell.insert(db.DCellInstArray(variant.cell_index(), db.DTrans(db.DVector(x, y))))
        return variant

    def shapes_of(self, variant, layer):
        region = db.Region(variant.begin_shapes_rec(self.index[layer]))
        return sorted((box.to_dtype(self.layout.dbu) for box in
                       (polygon.bbox() for polygon in region.each_merged())), key=lambda b: b.left)


def mos_geometry(canvas, variant):
    """Diffusion strips (left to right) and gate fingers of a MOS PCell."""
    active = canvas.shapes_of(variant, "activ")
    bottom = min(box.bottom for box in active)
    top = max(box.top for box in active)
    strips = [box for box in canvas.shapes_of(variant, "m1")]
    fingers = canvas.shapes_of(variant, "poly")
    return bottom, top, strips, fingers


# a MOS with its fingers joined: sources below, drains above, gates on a poly bar above the drains

def strapped_mos(canvas, device, x, y):
    model = device["model"]
    params = {"w": device["params"]["w"], "l": device["params"]["l"],
              "ng": device["params"].get("ng", "1")}
    variant = canvas.pcell("pmos" if "pmos" in model else "nmos", params, x, y)
    bottom, top, strips, fingers = mos_geometry(canvas, variant)
    bottom, top = y + bottom, y + top
    left = x + strips[0].left
    right = x + strips[-1].right
    source_y = bottom - 0.55
    drain_y = top + 0.55
    gate_y = top + 1.15
    for number, strip in enumerate(strips):
        sx1, sx2 = x + strip.left, x + strip.right
        if number % 2 == 0:
            canvas.box("m1", sx1, source_y - 0.1, sx2, bottom + 0.1)
        else:
            canvas.box("m1", sx1, top - 0.1, sx2, drain_y + 0.1)
    sources = [x + strip.center().x for number, strip in enumerate(strips) if number % 2 == 0]
    drains = [x + strip.center().x for number, strip in enumerate(strips) if number % 2 == 1]
    # source bar runs out to the left and drain bar to the right, so that one-finger
    # devices still have room for three stubs
    source_bar = (min(sources) - 1.2, max(sources) + 0.08)
    drain_bar = (min(drains) - 0.08, max(drains) + 1.2)
    canvas.box("m1", source_bar[0], source_y - 0.15, source_bar[1], source_y + 0.15)
    canvas.box("m1", drain_bar[0], drain_y - 0.15, drain_bar[1], drain_y + 0.15)
    gate_left = x + fingers[0].left
    gate_right = x + fingers[-1].right
    for finger in fingers:
        canvas.box("poly", x + finger.left, y + finger.top - 0.05, x + finger.right, gate_y + 0.15)
    canvas.box("poly", gate_left - 0.1, gate_y - 0.15, gate_right + 0.1, gate_y + 0.15)
    canvas.box("m1", gate_left - 0.1, gate_y - 0.15, gate_right + 0.1, gate_y + 0.15)
    for finger in fingers:
        canvas.square("cont", x + finger.center().x, gate_y, 0.16)
    return {
        "bars": {"s": (source_bar[0] + 0.15, source_bar[1] - 0.15, source_y),
                 "d": (drain_bar[0] + 0.15, drain_bar[1] - 0.15, drain_y),
                 "g": (gate_left + 0.1, gate_right - 0.1, gate_y)},
        "extent": (min(source_bar[0], gate_left) - 0.4, source_y - 0.5,
                   max(drain_bar[1], gate_right) + 0.4, gate_y + 0.5),
    }


def nodes_of(device):
    """drain, gate, source, bulk of a MOS instance"""
    drain, gate, source, bulk = device["nodes"][:4]
    return {"d": drain, "g": gate, "s": source, "b": bulk}


# array plan: rows of sites, mirrored halves, bits in symmetric row pairs

def plan_half():
    """site (row, column) -> bit or 'spare' for one half, rows from the bottom"""
    # outer pairs first; bit 4 next to the middle keeps its plate bus short
    pairs = [6, 6, 5, 6, 5, 6, 4, "mixed"]
    plan = {}
    for pair, bit in enumerate(pairs):
        for row in (pair, ROWS - 1 - pair):
            for column in range(COLUMNS):
                plan[(row, column)] = bit
    middle = ROWS // 2
    lower, upper = middle - 1, middle
    for column in range(COLUMNS):
        if column in (0, 1, 6, 7):
            bit = 3
        elif column in (2, 5):
            bit = 2
        else:
            bit = None
        plan[(lower, column)] = bit
        plan[(upper, COLUMNS - 1 - column)] = bit
    plan[(lower, 3)] = 1
    plan[(upper, 4)] = 1
    plan[(lower, 4)] = 0
    plan[(upper, 3)] = "spare"
    return plan


def assign(plan, units, switches):
    """per site: (bit, has_switch) or None for a dummy; extra units take the spare site"""
    sites = {}
    for bit in range(7):
        own = sorted(site for site, owner in plan.items() if owner == bit)
        own.sort(key=lambda site: (abs(site[0] - (ROWS - 1) / 2), abs(site[1] - (COLUMNS - 1) / 2)))
        count = units.get(bit, 0)
        for number, site in enumerate(own):
            sites[site] = (bit, number < switches.get(bit, 0)) if number < count else None
        if count > len(own):
            spare = [site for site, owner in plan.items() if owner == "spare" and site not in sites]
            if count - len(own) > len(spare):
                raise SystemExit(f"bit {bit}: {count} units do not fit")
            for number, site in enumerate(spare[:count - len(own)]):
                sites[site] = (bit, len(own) + number < switches.get(bit, 0))
    for site, owner in plan.items():
        sites.setdefault(site, None)
    return sites


def gate_track(y0, track):
    return y0 + 0.8 + TRACK * track


def main():
    ports, devices = read_netlist(NETLIST)
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(TOP)
    canvas = Canvas(layout, top)

    # classify the netlist
    caps = [device for device in devices if device["model"] == "cap_cmim"]
    mos = [device for device in devices if device["model"].startswith("sg13_lv")]
    plates = {}
    units = {"g": {}, "d": {}}
    unit_size = None
    for device in caps:
        upper, lower = device["nodes"][:2]
        match = re.fullmatch(r"P([gd])(\d+)_\d+", lower)
        if upper in ("XG", "XD") and match:
            side, bit = match.group(1), int(match.group(2))
            units[side][bit] = units[side].get(bit, 0) + 1
            plates[lower] = (side, bit)
            unit_size = (device["params"]["w"], device["params"]["l"])
    gate_of, weak_of, in_units = {}, {}, []
    for device in mos:
        terminals = nodes_of(device)
        if terminals["d"] not in plates:
            continue
        side, bit = plates[terminals["d"]]
        in_units.append(device)
        if "nmos" in device["model"]:
            gate_of[bit] = terminals["g"]
            switch_params = device["params"]
        else:
            weak_of[bit] = terminals["g"]
            hold_params = device["params"]
    periphery = [device for device in mos if device not in in_units]
    fixed = [device for device in caps if device["nodes"][1] not in plates]
    switches = units

    plan = plan_half()
    sites = {side: assign(plan, units[side], switches[side]) for side in "gd"}

    # rows: bits whose lines run in each row
    row_bits = []
    for row in range(ROWS):
        bits = set()
        for side in "gd":
            for column in range(COLUMNS):
                entry = sites[side][(row, column)]
                if entry:
                    bits.add(entry[0])
        row_bits.append(sorted(bits, reverse=True))

    # row heights, dummy rows top and bottom
    def base_of(count):
        return max(1.5, 1.4 + TRACK * count)

    # weak holds in a well above each row's switches, under its capacitors
    hold_variant = canvas.variant("pmos", {"w": hold_params["w"], "l": hold_params["l"],
                                           "ng": hold_params.get("ng", "1")})
    hold_strips = canvas.shapes_of(hold_variant, "m1")
    hold_finger = canvas.shapes_of(hold_variant, "poly")[0]
    tie_variant = canvas.variant("ntap1", {"w": f"{PITCH * (2 * COLUMNS + 2) - 0.8:.2f}u", "l": "1u"})
    tie_m1 = canvas.shapes_of(tie_variant, "m1")[0]

    def hold_y(y0, count):
        return y0 + base_of(count) + 0.85 + 1.0

    def weak_track(y0, count, track):
        return hold_y(y0, count) + 1.15 + TRACK * track

    def tie_y(y0, count):
        return weak_track(y0, count, count - 1) + 0.45 - tie_m1.bottom + 0.05

    def row_height(count):
        cap_top = base_of(count) + 0.85 + 0.5 + 0.25 + 2.0 + 0.7
        if not count:
            return max(cap_top, base_of(count) + 4.3)
        return max(cap_top, tie_y(0.0, count) + 1.0 + 0.24 + 0.7)

    # every row drawn for the most lines any row holds, so that all units see the same
    span = max(len(bits) for bits in row_bits)
    row_base = []
    height = 0.0
    all_rows = [[]] + row_bits + [[]]
    for bits in all_rows:
        row_base.append(height)
        height += row_height(span)
    array_height = height

    # columns: dummy, eight XG, eight XD, dummy
    x_array = 0.0
    column_x = [x_array + PITCH * index for index in range(2 * COLUMNS + 2)]
    array_right = column_x[-1] + PITCH

    def cell_x(side, column):
        if side == "g":
            return column_x[1 + column]
        return column_x[1 + COLUMNS + (COLUMNS - 1 - column)]

    b_lines = {}
    w_lines = {}
    hold_rows = []
    vss_rows = []

    def unit(x0, y0, count, kind, side, bit=None):
        """kind: 'unit' (capacitor, switch and weak hold on its own plate) or 'dummy'"""
        centre = x0 + PITCH / 2
        active_bottom = y0 + base_of(count)
        variant = canvas.variant("nmos", {"w": switch_params["w"], "l": switch_params["l"],
                                          "ng": switch_params.get("ng", "1")})
        bottom, top_edge, strips, fingers = mos_geometry(canvas, variant)
        width = strips[-1].right + strips[0].left
        origin_x = centre - width / 2
        top.insert(db.DCellInstArray(variant.cell_index(), db.DTrans(db.DVector(origin_x, active_bottom))))
        active_top = active_bottom + top_edge
        sources = [strip for number, strip in enumerate(strips) if number % 2 == 0]
        drains = [strip for number, strip in enumerate(strips) if number % 2 == 1]
        # sources down to the row's ground bar
        for strip in sources:
            canvas.box("m1", origin_x + strip.left, y0 + 0.3, origin_x + strip.right, active_bottom + 0.1)
        # gate bar under the diffusion, contacted in the middle
        gate_left = origin_x + fingers[0].left
        gate_right = origin_x + fingers[-1].right
        for finger in fingers:
            canvas.box("poly", origin_x + finger.left, active_bottom - 0.2, origin_x + finger.right,
                       active_bottom)
        canvas.box("poly", gate_left, active_bottom - 0.52, gate_right, active_bottom - 0.15)
        contact_y = active_bottom - 0.36
        gate_xs = [origin_x + (a.right + b.left) / 2 for a, b in zip(fingers, fingers[1:])] or [centre]
        for gate_x in gate_xs:
            canvas.square("cont", gate_x, contact_y, 0.16)
            canvas.box("m1", gate_x - 0.1, contact_y - 0.13, gate_x + 0.1, contact_y + 0.13)
        gate_x = gate_xs[len(gate_xs) // 2]
        # drain up to the plate
        stack_y = active_top + 0.5
        drain_x = origin_x + drains[len(drains) // 2].center().x
        for strip in drains:
            canvas.box("m1", origin_x + strip.left, active_top - 0.1, origin_x + strip.right, stack_y)
        if len(drains) > 1:
            canvas.box("m1", origin_x + drains[0].left, stack_y - 0.13, origin_x + drains[-1].right, stack_y + 0.13)
        cap_bottom = stack_y + 0.25
        size = microns(unit_size[0])
        canvas.pcell("cmim", {"w": unit_size[0], "l": unit_size[1]}, centre - size / 2, cap_bottom)
        if kind == "unit":
            canvas.stack(drain_x, stack_y, "m1", "m5")
            track = row_bits_current.index(bit)
            b_y = gate_track(y0, track)
            canvas.vwire("m1", gate_x, contact_y, b_y)
            canvas.stack(gate_x, b_y, "m1", "m2", bare=("m1", "m2"))
            # weak hold above the switch, its drain straight on the plate
            py = hold_y(y0, count)
            px = drain_x - hold_strips[-1].center().x
            top.insert(db.DCellInstArray(hold_variant.cell_index(), db.DTrans(db.DVector(px, py))))
            canvas.box("m1", drain_x - 0.08, stack_y, drain_x + 0.08, py + hold_strips[-1].top)
            source_x = px + hold_strips[0].center().x
            canvas.stack(source_x, py + 0.15, "m1", "m2", ("m1",), ("m2",))
            weak_x = px + hold_finger.center().x
            canvas.box("poly", px + hold_finger.left, py + hold_finger.top - 0.05, px + hold_finger.right, py + 0.65)
            canvas.box("poly", weak_x - 0.15, py + 0.6, weak_x + 0.15, py + 0.9)
            canvas.square("cont", weak_x, py + 0.75, 0.16)
            canvas.box("m1", weak_x - 0.1, py + 0.62, weak_x + 0.1, py + 0.88)
            w_y = weak_track(y0, count, track)
            canvas.vwire("m1", weak_x, py + 0.75, w_y, 0.2)
            canvas.stack(weak_x, w_y, "m1", "m2", bare=("m2",))
            w_lines[(y0, bit)] = w_y
            return gate_x, drain_x
        # idle switch: every terminal on ground
        for strip in sources:
            canvas.box("m1", origin_x + strip.left, active_top - 0.1, origin_x + strip.right, stack_y + 0.13)
        canvas.box("m1", origin_x + sources[0].left, stack_y - 0.13, origin_x + sources[-1].right, stack_y + 0.13)
        canvas.vwire("m1", gate_x, contact_y, y0 + 0.3)
        # dummy: plate tied to the half's top-plate strip, on the side away from the middle
        away = -1 if side == "g" else 1
        middle_y = cap_bottom + size / 2
        canvas.box("m5", centre + away * 1.0, middle_y - 0.35, centre + away * 1.42, middle_y + 0.35)
        canvas.square("topvia1", centre + away * 1.11, middle_y, 0.42)
        return None, None

    strips = []
    for row_number, bits in enumerate(all_rows):
        y0 = row_base[row_number]
        count = span
        row_bits_current = bits
        cap_bottom_y = y0 + base_of(count) + 0.85 + 0.5 + 0.25
        row_left = column_x[0]
        # ground bar and substrate ties
        canvas.box("m1", row_left + 0.1, y0 + 0.05, array_right - 0.1, y0 + 0.45)
        for x0 in column_x:
            canvas.pcell("ptap1", {"w": "2.2u", "l": "0.36u"}, x0 + 0.4, y0 + 0.07)
        vss_rows.append(y0 + 0.25)
        for index, x0 in enumerate(column_x):
            side = "g" if index <= COLUMNS else "d"
            if row_number in (0, len(all_rows) - 1) or index in (0, 2 * COLUMNS + 1):
                unit(x0, y0, count, "dummy", side)
                continue
            column = index - 1 if side == "g" else 2 * COLUMNS - index
            entry = sites[side][(row_number - 1, column)]
            if entry is None:
                unit(x0, y0, count, "dummy", side)
                continue
            bit, has_switch = entry
            gate_x, drain_x = unit(x0, y0, count, "unit", side, bit)
            track = bits.index(bit)
            b_y = gate_track(y0, track)
            b_lines.setdefault((row_number, bit), [b_y, []])[1].append(gate_x)
        strips.append(cap_bottom_y)
        if bits:
            # metal4 under the plates on the half's own top plate, so that their
            # edges see the resonator node rather than ground; joined up at the dummies
            middle = column_x[1 + COLUMNS]
            for x1, x2, dummy in ((row_left + 0.2, middle - 0.3, column_x[0]),
                                  (middle + 0.3, array_right - 0.2, column_x[-1])):
                canvas.box("m4", x1, cap_bottom_y + 0.22, x2, cap_bottom_y + 2.2)
                canvas.square("via4", dummy + PITCH / 2, cap_bottom_y + 1.75, VIA)
            # the row's well, its tie strip and the hold bias line
            py = hold_y(y0, count)
            ty = tie_y(y0, count)
            canvas.box("nwell", row_left, py - 0.31, array_right, ty + 1.24)
            canvas.pcell("ntap1", {"w": f"{PITCH * (2 * COLUMNS + 2) - 0.8:.2f}u", "l": "1u"}, row_left + 0.4, ty)
            hold_rows.append((py + 0.15, ty + tie_m1.center().y))

    # buses beside the array: ground, gate lines B, weak gates W, VBB, VDD
    weak_nets = sorted(set(weak_of.values()))
    left_nets = ["VSS"] + [gate_of[bit] for bit in range(7)] + weak_nets + ["VBB", "VDD"]
    right_nets = list(left_nets)
    bus_x = {}
    for edge, nets, start, direction in (("l", left_nets, column_x[0] - 0.8, -1),
                                         ("r", right_nets, array_right + 0.8, 1)):
        for number, net in enumerate(nets):
            bus_x[(edge, net)] = start + direction * TRACK * number
    spans = {key: [] for key in bus_x}

    # array rows to buses
    for y in vss_rows:
        canvas.hwire("m1", bus_x[("l", "VSS")], column_x[0] + 0.2, y, 0.4)
        canvas.stack(bus_x[("l", "VSS")], y, "m1", "m4", ("m2", "m3"), ("m1", "m4"))
        spans[("l", "VSS")].append(y)
    lines = [(y, gate_of[bit]) for (row_number, bit), (y, xs) in b_lines.items()]
    lines += [(y, weak_of[bit]) for (y0, bit), y in w_lines.items()]
    lines += [(vbb_y, "VBB") for vbb_y, vdd_y in hold_rows]
    for y, net in lines:
        canvas.hwire("m2", bus_x[("l", net)], bus_x[("r", net)], y)
        for edge in "lr":
            canvas.stack(bus_x[(edge, net)], y, "m2", "m4", ("m3",), ("m2", "m4"))
            spans[(edge, net)].append(y)
    for vbb_y, y in hold_rows:
        canvas.hwire("m1", bus_x[("l", "VDD")], bus_x[("r", "VDD")], y)
        for edge in "lr":
            canvas.stack(bus_x[(edge, "VDD")], y, "m1", "m4", ("m2", "m3"), ("m1", "m4"))
            spans[(edge, "VDD")].append(y)

    # top plates: a strip over each row's capacitors and a spine over the outer dummy column,
    # so that the top plates see little but their own units
    fixed_top = {}
    for device in fixed:
        upper, lower = device["nodes"][:2]
        if upper not in ("XG", "XD") or lower != "VSS":
            continue
        side = "g" if upper == "XG" else "d"
        size = microns(device["params"]["w"])
        y = array_height + 1.2
        x = column_x[0] + PLATE_EDGE - 0.15 if side == "g" else array_right - PLATE_EDGE + 0.15 - size
        canvas.pcell("cmim", {"w": device["params"]["w"], "l": device["params"]["l"]}, x, y)
        fixed_top[side] = (x, y, size)
        # bottom plate to the ground bus
        edge = "l" if side == "g" else "r"
        bx = bus_x[(edge, "VSS")]
        plate_y = y - 0.3
        canvas.hwire("m5", bx, x + size / 2, plate_y, 0.4)
        canvas.stack(bx, plate_y, "m4", "m5", bare=("m4", "m5"))
        spans[(edge, "VSS")].append(plate_y)
    middle = column_x[1 + COLUMNS]
    for side in "gd":
        if side == "g":
            x1, x2 = column_x[0] - 0.04, middle - PLATE_EDGE
            spine = (x1, column_x[0] + PITCH / 2 + 0.82)
        else:
            x1, x2 = middle + PLATE_EDGE, column_x[-1] + PITCH + 0.04
            spine = (column_x[-1] + PITCH / 2 - 0.82, x2)
        for y in strips:
            canvas.box("tm1", x1, y - 0.12, x2, y + 1.52)
        spine_top = fixed_top[side][1] + 0.3 if side in fixed_top else strips[-1] + 1.52
        canvas.box("tm1", spine[0], strips[0] - 0.12, spine[1], spine_top)
        if side in fixed_top:
            fx, fy, size = fixed_top[side]
            canvas.box("tm1", min(spine[0], fx + 0.15), fy - 0.5, max(spine[1], fx + size - 0.15), fy + 1.8)
        canvas.label("tm1", (spine[0] + spine[1]) / 2, strips[0] + 0.7, SIDE_NAMES[side])

    # periphery below: a channel of horizontal tracks, devices under it
    channel_nets = []
    for device in periphery:
        for terminal in ("d", "g", "s"):
            net = nodes_of(device)[terminal]
            if net not in channel_nets:
                channel_nets.append(net)
    for key in bus_x:
        if key[1] not in channel_nets and not key[1].startswith("P"):
            channel_nets.append(key[1])
    for device in fixed:
        for net in device["nodes"][:2]:
            if net not in ("XG", "XD") and net not in channel_nets:
                channel_nets.append(net)
    channel_top = row_base[0] - 1.0
    track_y = {net: channel_top - TRACK * number for number, net in enumerate(channel_nets)}
    channel_bottom = channel_top - TRACK * len(channel_nets)
    track_xs = {net: [] for net in channel_nets}

    # side buses down into the channel
    for (edge, net), x in bus_x.items():
        ys = spans[(edge, net)] + [track_y[net]]
        canvas.vwire("m4", x, min(ys), max(ys))
        canvas.stack(x, track_y[net], "m2", "m4", ("m3",), ("m2", "m4"))
        track_xs[net].append(x)

    # periphery devices in one row, stubs up into the channel
    row_y = channel_bottom - 3.5
    cursor = column_x[0]
    taken = [x for (edge, net), x in bus_x.items()]
    blocked = []
    for edge in "lr":
        xs = [x for (owner, net), x in bus_x.items() if owner == edge]
        blocked.append((min(xs) - 0.8, max(xs) + 0.8))
    nmos_extent, pmos_extent = [], []
    ordered = sorted(periphery, key=lambda device: ("pmos" in device["model"], device["name"]))
    for device in ordered:
        variant = canvas.variant("pmos" if "pmos" in device["model"] else "nmos",
                                 {"w": device["params"]["w"], "l": device["params"]["l"],
                                  "ng": device["params"].get("ng", "1")})
        bottom, top_edge, strips, fingers = mos_geometry(canvas, variant)
        left = cursor + min(strips[0].left - 1.7, fingers[0].left - 0.4)
        right = cursor + max(strips[-1].right + 1.7, fingers[-1].right + 0.4)
        for low, high in blocked:
            if left < high and right > low:
                cursor += high - left
                break
        placed_device = strapped_mos(canvas, device, cursor, row_y - (top_edge - 0.0))
        terminals = nodes_of(device)
        used = []
        for terminal in ("g", "d", "s"):
            x1, x2, bar_y = placed_device["bars"][terminal]
            net = terminals[terminal]
            if x2 < x1:
                x1 = x2 = (x1 + x2) / 2
            candidates = [x1 + 0.05 * step for step in range(int((x2 - x1) / 0.05) + 1)]
            candidates = [x for x in candidates
                          if all(abs(x - other) > 0.6 for other in taken + used)]
            if not candidates:
                raise SystemExit(f"no room for a stub of {device['name']}")
            x = candidates[0] if terminal != "s" else candidates[-1]
            used.append(x)
            canvas.stack(x, bar_y, "m1", "m3", bare=("m1", "m3"))
            canvas.vwire("m3", x, bar_y, track_y[net])
            canvas.stack(x, track_y[net], "m2", "m3", bare=("m2", "m3"))
            track_xs[net].append(x)
        taken += used
        extent = placed_device["extent"]
        (pmos_extent if "pmos" in device["model"] else nmos_extent).append(extent)
        cursor = extent[2] + 0.8
        if device is ordered[-1] or ("pmos" in ordered[ordered.index(device) + 1]["model"]) != ("pmos" in device["model"]):
            cursor += 3.0

    # bias capacitor at the end of the row
    for device in fixed:
        upper, lower = device["nodes"][:2]
        if upper in ("XG", "XD"):
            continue
        size = microns(device["params"]["w"])
        x, y = cursor + 1.0, channel_bottom - size - 2.0
        canvas.pcell("cmim", {"w": device["params"]["w"], "l": device["params"]["l"]}, x, y)
        # top plate out through a via to an island of Metal5
        canvas.box("tm1", x + 0.15, y + 0.15, x + size + 2.4, y + size - 0.15)
        island = x + size + 1.6
        canvas.box("m5", island - 0.5, y + size / 2 - 0.5, island + 0.5, y + size / 2 + 0.5)
        canvas.square("topvia1", island, y + size / 2, 0.42)
        canvas.stack(island, y + size / 2, "m3", "m5")
        canvas.vwire("m3", island, y + size / 2, track_y[upper])
        canvas.stack(island, track_y[upper], "m2", "m3", bare=("m2", "m3"))
        track_xs[upper].append(island)
        plate = x + size + 0.3
        canvas.stack(plate, y + 0.3, "m3", "m5")
        canvas.box("m5", x + size - 0.2, y + 0.05, plate + 0.15, y + 0.55)
        canvas.vwire("m3", plate, y + 0.3, track_y[lower])
        canvas.stack(plate, track_y[lower], "m2", "m3", bare=("m2", "m3"))
        track_xs[lower].append(plate)
        cursor = island + 2.0

    # channel tracks, each only as long as its connections
    for net, xs in track_xs.items():
        if len(xs) > 1 or net in ports:
            xs = xs or [cursor]
            canvas.hwire("m2", min(xs), max(xs) if len(xs) > 1 else min(xs) + 2.0, track_y[net])

    # wells and ties of the periphery row
    if pmos_extent:
        x1 = min(e[0] for e in pmos_extent)
        y1 = min(e[1] for e in pmos_extent)
        x2 = max(e[2] for e in pmos_extent)
        y2 = max(e[3] for e in pmos_extent)
        canvas.box("nwell", x1 - 0.4, y1 - 2.4, x2 + 0.4, y2 + 0.3)
        tie_y = y1 - 1.8
        canvas.pcell("ntap1", {"w": f"{x2 - x1 - 1.0:.2f}u", "l": "1u"}, x1 + 0.5, tie_y - 0.5)
        for x, step in ((x1 + 1.0, 0.1), (x2 - 1.0, -0.1)):
            while any(abs(x - other) < 0.6 for other in taken):
                x += step
            taken.append(x)
            canvas.stack(x, tie_y, "m1", "m3", bare=("m1", "m3"))
            canvas.vwire("m3", x, tie_y, track_y["VDD"])
            canvas.stack(x, track_y["VDD"], "m2", "m3", bare=("m2", "m3"))
            track_xs["VDD"].append(x)
    if nmos_extent:
        x1 = min(e[0] for e in nmos_extent)
        y1 = min(e[1] for e in nmos_extent)
        x2 = max(e[2] for e in nmos_extent)
        tie_y = y1 - 0.8
        canvas.pcell("ptap1", {"w": f"{x2 - x1:.2f}u", "l": "0.5u"}, x1, tie_y - 0.25)
        canvas.box("m1", x1 + 0.1, tie_y - 0.2, x2 - 0.1, tie_y + 0.2)
        x = x2 + 0.6
        while any(abs(x - other) < 0.6 for other in taken):
            x += 0.1
        taken.append(x)
        canvas.hwire("m1", x2 - 0.3, x, tie_y, 0.4)
        canvas.stack(x, tie_y, "m1", "m3", bare=("m1", "m3"))
        canvas.vwire("m3", x, tie_y, track_y["VSS"])
        canvas.stack(x, track_y["VSS"], "m2", "m3", bare=("m2", "m3"))
        track_xs["VSS"].append(x)
    for net in ("VDD", "VSS"):
        xs = track_xs[net]
        canvas.hwire("m2", min(xs), max(xs), track_y[net])

    # port labels on the channel tracks
    for net in ports:
        if net in ("XG", "XD"):
            continue
        xs = track_xs[net]
        canvas.label("m2", min(xs), track_y[net], net)

    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    layout.write(GDS)


try:
    main()
except BaseException as error:
    # klayout -zz swallows exceptions and exits with 0
    import sys
    import traceback
    traceback.print_exc()
    sys.stderr.flush()
    os._exit(1)
