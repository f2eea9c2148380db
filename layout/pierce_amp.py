import os
import re
import sys

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "circuit", "pierce_amp.spice")
GDS = os.path.join(ROOT, "build", "gds", "pierce_amp.gds")

# kit geometry of the mos pcells
CONTACT = 0.16
CONTACT_ACTIVE = 0.07
CONTACT_GATE = 0.11

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
    "NWell": (31, 0), "Metal1.pin": (8, 2), "Metal2.pin": (10, 2), "Metal3.pin": (30, 2),
}


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.e]+)([fpnumk]?)", text.lower())
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def read_devices(path):
    devices = {}
    inside = False
    for line in open(path):
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == "pierce_amp"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0].lower() == "x":
            params = {k.lower(): value(v) for k, v in (w.split("=") for w in words if "=" in w)}
            nodes = [w for w in words[1:] if "=" not in w]
            devices[words[0].lower()] = {"nodes": nodes[:-1], "model": nodes[-1], **params}
    return devices


def load_kit():
    if db.Library.library_by_name("SG13_dev") is not None:
        return
    technology = db.Technology.create_technology("sg13g2")
    technology.load(os.path.join(KIT, "tech", "sg13g2.lyt"))
    sys.path.append(os.path.join(KIT, "python"))
    sys.path.append(os.path.join(KIT, "python", "pycell4klayout-api", "source", "python"))
    import sg13g2_pycell_lib  # noqa: F401


class Block:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("pierce_amp")
        self.variants = {}

    def rect(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.top.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def pcell(self, name, params, x, y):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                sys.exit(f"pcell {name} not found")
            self.variants[key] = cell
        cell = self.variants[key]
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
        return cell

    def via(self, bottom, top, x, y, columns=1, rows=1):
        params = {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows}
        if top == "TopMetal1":
            params.update({"vt1_columns": max(1, columns // 2), "vt1_rows": max(1, rows // 2)})
        self.pcell("via_stack", params, x, y)

    def label(self, layer, text, x, y):
        index = self.layout.layer(*LAYERS[layer + ".pin"])
        self.top.shapes(index).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
        self.top.shapes(index).insert(db.DText(text, db.DTrans(x, y)))


def um(meters):
    return round(meters * 1e6, 3)


def pitch(length):
    return CONTACT + 2 * CONTACT_GATE + length


def strip_x(index, length):
    return CONTACT_ACTIVE + CONTACT / 2 + index * pitch(length)


def gate_x(index, length):
    return CONTACT_ACTIVE + CONTACT + CONTACT_GATE + index * pitch(length)


def mos(block, model, width, length, fingers, x, y):
    params = {"w": f"{width:.3f}u", "l": f"{length:.3f}u", "ng": fingers}
    block.pcell("nmos" if model.endswith("nmos") else "pmos", params, x, y)


def resistor(device):
    return {"w": f"{um(device['w']):.3f}u", "l": f"{um(device['l']):.3f}u", "b": 0, "ps": "0.18u"}


def via_rows(height):
    return max(1, int((height - 0.1) / 0.41))


def gate_contacts(block, model, length, count, x, base):
    first = x + gate_x(0, length)
    last = x + gate_x(count - 1, length) + length
    block.rect("GatPoly", first, base - 0.62, last, base - 0.12)
    block.rect("Metal1", first, base - 0.52, last, base - 0.22)
    for i in range(count):
        block.via("GatPoly", "Metal1", x + gate_x(i, length) + length / 2, base - 0.37)
    return first, last


def pmos_dummy(block, width, length, x, base, outer):
    # gate tied through its own contact to the outer diffusion, so that lvs drops it
    block.pcell("pmos", {"w": f"{width:.3f}u", "l": f"{length:.3f}u", "ng": 1}, x, base)
    gate = x + gate_x(0, length) + length / 2
    block.rect("GatPoly", gate - length / 2, base - 0.62, gate + length / 2, base)
    block.via("GatPoly", "Metal1", gate, base - 0.37)
    strip = x + strip_x(outer, length)
    block.rect("Metal1", min(gate, strip) - 0.15, base - 0.52, max(gate, strip) + 0.15, base - 0.22)
    block.rect("Metal1", strip - 0.08, base - 0.52, strip + 0.08, base + 0.1)


def main(schematic, gds):
    load_kit()
    devices = read_devices(schematic)
    gain, load, cascode = devices["xm1"], devices["xm2"], devices["xm2c"]
    replica, replica_cascode = devices["xmr"], devices["xmrc"]
    bias_n, bias_p = devices["xm3"], devices["xm4"]
    res_g, res_d = devices["xrdg"], devices["xrdd"]
    cap_g, cap_d = devices["xcdg"], devices["xcdd"]
    block = Block()

    # gain device row with a dummy finger at each end
    fingers = int(gain.get("ng", 1))
    length = um(gain["l"])
    finger_width = um(gain["w"]) / fingers
    step = pitch(length)
    mos(block, gain["model"], finger_width * fingers, length, fingers, 0, 0)
    dummy = {"w": f"{finger_width:.3f}u", "l": f"{length:.3f}u", "ng": 1}
    block.pcell("nmos", dummy, -step, 0)
    # an odd row ends on a drain, so its right dummy gets its own diffusion to stay shorted
    right = fingers * step if fingers % 2 == 0 else fingers * step + CONTACT + 2 * CONTACT_ACTIVE + 0.25
    block.pcell("nmos", dummy, right, 0)
    row_left, row_right = -step, right + step + CONTACT + 2 * CONTACT_ACTIVE
    top = finger_width
    vss_top, vss_bottom = -1.2, -2.8

    # sources and dummies to vss below the row
    sources = [strip_x(i, length) for i in range(0, fingers + 1, 2)]
    sources += [strip_x(0, length) - step, right + strip_x(0, length), right + strip_x(1, length)]
    for x in sources:
        block.rect("Metal1", x - 0.08, vss_top, x + 0.08, 0.1)
    for x in (gate_x(0, length) - step, right + gate_x(0, length)):
        block.rect("GatPoly", x, -1.4, x + length, 0)
        block.via("GatPoly", "Metal1", x + length / 2, -1.5)

    # gate bar and xg strip above the row
    first, last = gate_x(0, length), gate_x(fingers - 1, length) + length
    block.rect("GatPoly", first, top + 0.12, last, top + 0.62)
    for i in range(fingers):
        block.rect("GatPoly", gate_x(i, length), top, gate_x(i, length) + length, top + 0.2)
        block.via("GatPoly", "Metal1", gate_x(i, length) + length / 2, top + 0.37)

    # drains up to the xd bus
    xd_bottom, xd_top = top + 2.0, top + 4.0
    drain_rows = via_rows(finger_width)
    for i in range(1, fingers + 1, 2):
        x = strip_x(i, length)
        block.via("Metal1", "Metal2", x, finger_width / 2, rows=drain_rows)
        block.rect("Metal2", x - 0.13, 0.05, x + 0.13, xd_bottom + 0.5)

    # cascodes over the xd bus, each in its own well on its source
    casc_fingers = int(cascode.get("ng", 1))
    casc_length = um(cascode["l"])
    casc_finger = um(cascode["w"]) / casc_fingers
    casc_base = xd_top + 1.2
    mos(block, cascode["model"], casc_finger * casc_fingers, casc_length, casc_fingers, 0, casc_base)
    vcp_first, _ = gate_contacts(block, cascode["model"], casc_length, casc_fingers, 0, casc_base)
    casc_right = strip_x(casc_fingers, casc_length) + CONTACT / 2 + CONTACT_ACTIVE
    casc_tap = casc_base + casc_finger + 0.6
    for i in range(casc_fingers + 1):
        x = strip_x(i, casc_length)
        if i % 2:
            block.rect("Metal1", x - 0.08, casc_base + casc_finger - 0.1, x + 0.08, casc_tap + 0.1)
        else:
            block.via("Metal1", "Metal2", x, casc_base + casc_finger / 2, rows=via_rows(casc_finger))
            block.rect("Metal2", x - 0.13, xd_top - 0.5, x + 0.13, casc_base + casc_finger - 0.05)
    block.pcell("ntap1", {"w": f"{casc_right + 0.4:.3f}u", "l": "1u"}, -0.2, casc_tap)
    block.rect("NWell", -0.6, casc_base - 1.0, casc_right + 0.6, casc_tap + 1.24)

    # the lower load row ends on sources at both sides
    load_fingers = int(load.get("ng", 1))
    load_length = um(load["l"])
    load_finger = um(load["w"]) / load_fingers
    load_step = pitch(load_length)
    lower = (load_fingers + 1) // 2 + ((load_fingers + 1) // 2) % 2
    upper = load_fingers - lower
    nl_right = max(strip_x(lower, load_length), casc_right) + 0.2

    rep_length = um(replica_cascode["l"])
    rep_width = um(replica_cascode["w"])
    rep_x = nl_right + 1.2
    mos(block, replica_cascode["model"], rep_width, rep_length, 1, rep_x, casc_base)
    gate_contacts(block, replica_cascode["model"], rep_length, 1, rep_x, casc_base)
    rep_drain, rep_source = rep_x + strip_x(0, rep_length), rep_x + strip_x(1, rep_length)
    rep_right = rep_x + strip_x(1, rep_length) + CONTACT / 2 + CONTACT_ACTIVE
    block.rect("Metal1", rep_source - 0.08, casc_base + rep_width - 0.1, rep_source + 0.08, casc_tap + 0.1)
    block.pcell("ntap1", {"w": f"{rep_right - rep_x + 0.4:.3f}u", "l": "1u"}, rep_x - 0.2, casc_tap)
    block.rect("NWell", rep_x - 0.6, casc_base - 1.0, rep_right + 0.6, casc_tap + 1.24)
    block.rect("Metal1", vcp_first, casc_base - 0.52, rep_x + gate_x(0, rep_length) + rep_length, casc_base - 0.22)
    block.via("Metal1", "Metal3", rep_drain, casc_base + rep_width / 2, rows=via_rows(rep_width))

    # load rows in their own well, the replica as one more finger of the upper row
    nl_bottom, nl_top = casc_tap - 0.2, casc_tap + 1.2
    base_a = casc_tap + 1.24 + 1.8 + 1.0
    base_b = base_a + load_finger + 1.0
    mos(block, load["model"], load_finger * lower, load_length, lower, 0, base_a)
    mos(block, load["model"], load_finger * upper, load_length, upper, 0, base_b)
    mos(block, replica["model"], um(replica["w"]), um(replica["l"]), 1, upper * load_step, base_b)
    gap = CONTACT + 2 * CONTACT_ACTIVE + 0.25
    gate_contacts(block, load["model"], load_length, lower, 0, base_a)
    gate_contacts(block, load["model"], load_length, upper + 1, 0, base_b)
    pmos_dummy(block, load_finger, load_length, -load_step, base_a, 0)
    pmos_dummy(block, load_finger, load_length, -load_step, base_b, 0)
    pmos_dummy(block, load_finger, load_length, lower * load_step, base_a, 1)
    pmos_dummy(block, load_finger, load_length, (upper + 1) * load_step + gap, base_b, 1)
    load_top = base_b + load_finger
    load_right = (upper + 2) * load_step + gap + CONTACT + 2 * CONTACT_ACTIVE
    tap_y = load_top + 1.0

    # vbp joins the rows at the first gate
    vbp_x = gate_x(0, load_length) + load_length / 2
    for base in (base_a, base_b):
        block.via("Metal1", "Metal2", vbp_x, base - 0.37)
    block.rect("Metal2", vbp_x - 0.15, base_a - 0.52, vbp_x + 0.15, base_b - 0.22)

    # sources up to the vdd bus, drains down to the nl bar
    vdd_strips = [(strip_x(i, load_length), base_a) for i in range(0, lower + 1, 2)]
    vdd_strips += [(strip_x(i, load_length), base_b) for i in range(0, upper + 1, 2)]
    vdd_strips += [(strip_x(0, load_length) - load_step, base) for base in (base_a, base_b)]
    vdd_strips += [(strip_x(1, load_length) + lower * load_step, base_a)]
    vdd_strips += [(strip_x(i, load_length) + (upper + 1) * load_step + gap, base_b) for i in (0, 1)]
    for x, base in vdd_strips:
        block.via("Metal1", "Metal3", x, base + load_finger / 2, rows=via_rows(load_finger))
        block.rect("Metal3", x - 0.13, base + 0.05, x + 0.13, tap_y + 0.5)
    for i in range(1, lower + 1, 2):
        x = strip_x(i, load_length)
        block.via("Metal1", "Metal2", x, base_a + load_finger / 2, rows=via_rows(load_finger))
        reach = base_b + load_finger - 0.05 if i < upper else base_a + load_finger - 0.05
        if i < upper:
            block.via("Metal1", "Metal2", x, base_b + load_finger / 2, rows=via_rows(load_finger))
        block.rect("Metal2", x - 0.13, nl_bottom, x + 0.13, reach)

    # replica drain down to its cascode on metal4
    rep_load = strip_x(upper + 1, load_length)
    block.via("Metal1", "Metal4", rep_load, base_b + load_finger / 2, rows=via_rows(load_finger))
    block.via("Metal1", "Metal4", rep_source, casc_tap + 0.5, columns=1, rows=2)
    for layer in ("Metal2", "Metal3"):
        block.rect(layer, rep_source - 0.15, casc_tap + 0.1, rep_source + 0.15, casc_tap + 0.9)
    block.rect("Metal4", rep_load - 0.2, casc_tap + 0.3, rep_load + 0.2, base_b + load_finger - 0.2)
    block.rect("Metal4", min(rep_load, rep_source) - 0.2, casc_tap + 0.3, max(rep_load, rep_source) + 0.2, casc_tap + 0.7)

    # nl bar over the cascode's well tap
    block.rect("Metal2", -0.2, nl_bottom, nl_right, nl_top)
    block.rect("Metal3", -0.2, nl_bottom, nl_right, nl_top)
    for x in [0.4 + 0.8 * k for k in range(int((casc_right - 0.6) / 0.8))]:
        block.via("Metal1", "Metal3", x, casc_tap + 0.5, columns=1, rows=2)

    # well tap and vdd bus on top, taps at both sides keep every p+ within 20 um of a tie
    load_left = -load_step - 2.6
    block.pcell("ntap1", {"w": f"{load_right - load_left:.3f}u", "l": "1u"}, load_left, tap_y)
    for x in [load_left + 1.0 + 2.0 * k for k in range(int((load_right - load_left - 1.0) / 2.0))]:
        block.via("Metal1", "Metal3", x, tap_y + 0.5, columns=2, rows=2)
    block.rect("NWell", load_left - 0.4, base_a - 1.0, load_right + 2.6, tap_y + 1.24)
    side_bottom = base_a - 0.4
    for x in (load_left, load_right + 1.2):
        block.pcell("ntap1", {"w": "1u", "l": f"{tap_y - side_bottom:.3f}u"}, x, side_bottom)
        block.rect("Metal3", x + 0.15, side_bottom, x + 0.85, tap_y + 0.5)
        for y in [side_bottom + 0.5 + 2.0 * k for k in range(int((tap_y - side_bottom - 0.5) / 2.0))]:
            block.via("Metal1", "Metal3", x + 0.5, y, columns=1, rows=3)

    # feedback transmission gate right of the row
    column = row_right + 1.6
    gate_n = column
    gate_p = column + 3.6
    for device, x in ((bias_n, gate_n), (bias_p, gate_p)):
        width, bias_length = um(device["w"]), um(device["l"])
        mos(block, device["model"], width, bias_length, 1, x, 0)
        gate = x + gate_x(0, bias_length)
        source, drain = x + strip_x(0, bias_length), x + strip_x(1, bias_length)
        block.rect("GatPoly", gate, -0.9, gate + bias_length, 0)
        block.via("GatPoly", "Metal1", gate + bias_length / 2, -0.65)
        block.rect("Metal1", source - 0.08, 0.1, source + 0.08, top + 0.52)
        block.via("Metal1", "Metal2", drain, min(width, 0.3) / 2)
        block.rect("Metal1", drain - 0.11, 0, drain + 0.11, 0.45)
        block.rect("Metal2", drain - 0.13, 0.0, drain + 0.13, xd_bottom + 0.5)
    bias_length_n = um(bias_n["l"])
    bias_length_p = um(bias_p["l"])
    vdd_gate = gate_n + gate_x(0, bias_length_n) + bias_length_n / 2
    block.via("Metal1", "Metal4", vdd_gate, -0.65, columns=2, rows=2)
    vss_gate = gate_p + gate_x(0, bias_length_p) + bias_length_p / 2
    block.rect("Metal1", vss_gate - 0.13, vss_top - 0.1, vss_gate + 0.13, -0.6)
    tap_x = gate_p + strip_x(1, bias_length_p) + 1.0
    block.pcell("ntap1", {"w": "1u", "l": "1u"}, tap_x, -0.35)
    block.rect("NWell", gate_p - 0.5, -0.7, tap_x + 1.4, 1.0)
    trunk = max(tap_x + 0.5, load_right + 3.6)
    block.via("Metal1", "Metal4", tap_x + 0.5, -0.35, columns=2, rows=2)
    block.rect("Metal4", vdd_gate - 0.2, -0.85, trunk + 0.3, -0.45)
    block.rect("Metal4", trunk - 0.3, -0.85, trunk + 0.3, tap_y + 1.0)
    block.via("Metal3", "Metal4", trunk, tap_y + 0.5, columns=2, rows=2)

    # damping resistors at the bus ends
    res_x = tap_x + 2.0
    res_width, res_length_g, res_length_d = um(res_g["w"]), um(res_g["l"]), um(res_d["l"])
    res_g_y = top + 0.37 - res_length_g - 0.28
    block.pcell("rppd", resistor(res_g), res_x, res_g_y)
    res_d_y = (xd_bottom + xd_top) / 2 + 0.28
    block.pcell("rppd", resistor(res_d), res_x + res_width - um(res_d["w"]), res_d_y)
    columns = max(1, int((res_width - 0.3) / 0.41))
    block.via("Metal1", "Metal3", res_x + res_width / 2, res_d_y - 0.28, columns=columns)
    node_x = res_x + res_width + 1.2
    node_g = res_g_y - 0.28
    node_d = res_d_y + res_length_d + 0.28
    for y in (node_g, node_d):
        block.rect("Metal1", res_x + 0.02, y - 0.15, node_x, y + 0.15)
        block.via("Metal1", "TopMetal1", node_x, y, columns=2, rows=2)

    # damping capacitors, plates on vss
    cap_x = node_x + 2.5
    width_g, height_g = um(cap_g["w"]), um(cap_g["l"])
    width_d, height_d = um(cap_d["w"]), um(cap_d["l"])
    cap_g_y = min(node_g - height_g / 2, vss_bottom + 0.6)
    block.pcell("cmim", {"w": f"{width_g:.3f}u", "l": f"{height_g:.3f}u"}, cap_x, cap_g_y)
    cap_d_y = max(cap_g_y + height_g + 1.8, node_d + 2.5)
    block.pcell("cmim", {"w": f"{width_d:.3f}u", "l": f"{height_d:.3f}u"}, cap_x, cap_d_y)
    block.rect("TopMetal1", node_x - 0.82, node_g - 0.82, cap_x + 1.5, node_g + 0.82)
    block.rect("TopMetal1", node_x - 0.82, node_d - 0.82, node_x + 0.82, cap_d_y + height_d / 2 + 0.82)
    block.rect("TopMetal1", node_x - 0.82, cap_d_y + height_d / 2 - 0.82, cap_x + 1.5, cap_d_y + height_d / 2 + 0.82)
    edge = cap_x + min(width_g, width_d)
    block.rect("Metal5", edge - 0.4, cap_g_y + height_g, edge + 0.6, cap_d_y)
    block.via("Metal1", "Metal5", node_x, (vss_top + vss_bottom) / 2, columns=2, rows=2)
    block.rect("Metal5", node_x - 0.35, vss_bottom + 0.45, cap_x, vss_top - 0.45)

    # vss bus with substrate taps
    bus_left, bus_right = row_left - 1.0, node_x + 0.6
    block.rect("Metal1", bus_left, vss_bottom, bus_right, vss_top)
    block.rect("Metal2", bus_left, vss_bottom, bus_right, vss_top)
    block.pcell("ptap1", {"w": f"{bus_right - bus_left - 0.4:.3f}u", "l": "0.6u"}, bus_left + 0.2, vss_bottom + 0.1)
    for x in [bus_left + 1.0 + 2.0 * k for k in range(int((bus_right - bus_left - 1.5) / 2.0))]:
        block.via("Metal1", "Metal2", x, (vss_top + vss_bottom) / 2, columns=2, rows=2)

    # xg and xd buses
    bus_end = res_x + res_width + 0.2
    block.rect("Metal1", strip_x(0, length) - 0.15, top + 0.22, res_x + res_width - 0.02, top + 0.72)
    block.rect("Metal2", row_left, xd_bottom, gate_p + strip_x(1, bias_length_p) + 0.5, xd_top)
    block.rect("Metal3", row_left, xd_bottom, bus_end, xd_top)
    block.via("Metal2", "Metal3", (row_left + gate_p) / 2, (xd_bottom + xd_top) / 2,
              columns=int((gate_p - row_left) / 0.41) - 1, rows=4)
    block.rect("Metal3", load_left, tap_y - 0.5, trunk + 0.5, tap_y + 1.5)

    # replica drain and cascode gate out to the left
    block.rect("Metal3", rep_drain - 0.15, casc_base + 0.6, rep_right + 3.0, casc_base + 1.4)

    # ports
    block.label("Metal1", "XG", strip_x(0, length), top + 0.37)
    block.label("Metal3", "XD", row_left + 0.5, (xd_bottom + xd_top) / 2)
    block.label("Metal3", "VDD", 0.5, tap_y + 1.0)
    block.label("Metal2", "VSS", bus_left + 0.5, (vss_top + vss_bottom) / 2)
    block.label("Metal2", "VBP", vbp_x, (base_a + base_b) / 2)
    block.label("Metal1", "VCP", vcp_first + 0.2, casc_base - 0.37)
    block.label("Metal3", "RD", rep_right + 2.8, casc_base + 1.0)

    os.makedirs(os.path.dirname(gds), exist_ok=True)
    block.layout.write(gds)


if __name__ == "__main__":
    if len(sys.argv) not in (1, 3):
        sys.exit("usage: pierce_amp.py [SCHEMATIC GDS]")
    main(*(sys.argv[1:] if len(sys.argv) == 3 else (SCHEMATIC, GDS)))
