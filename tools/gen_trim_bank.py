"""Writes trim_bank in two forms from one table: circuit/trim_bank.spice, with
each bit's plates as one net, and with --units the form that the layout draws."""
import sys

BITS = 7
SIDES = (("g", "XG"), ("d", "XD"))

# 2.25 fF switched per unit in the drawn bank at tt, its Metal4 coupling to the
# top plate included; the largest step then stays under 30 ppm at ss_cold
UNIT = "w=1.28u l=1.28u"
SWITCH_UM = 1.7
WEAK_FINGER_UM = 0.15
DRIVER_NMOS_UM = 0.4
DRIVER_PMOS_UM = 0.8

# junctions of one unit's devices as drawn (signoff extract, tt), so that a bit's
# devices keep the drain of 2^k separate units: the model shares the diffusion
# between the fingers of one device when its areas are left out
SWITCH_AREAS = {"ad": (0.323, "p"), "as": (0.578, "p"), "pd": (2.46, "u"), "ps": (4.76, "u")}
HOLD_AREAS = {"ad": (0.1005, "p"), "as": (0.1005, "p"), "pd": (1.34, "u"), "ps": (1.34, "u")}

# The rest of the macro puts about 25 fF more on XD than on XG. With the drawn
# bank's own wiring, about 150 fF on each side, these sizes give C1 = C2 within
# 3 fF at tt.
FIXED = {"g": "w=6.9u l=6.9u", "d": "w=5.65u l=5.65u"}


UNIT_NOTES = [
    "* every unit is a whole cell: its capacitor, its own switch and its own weak hold",
    "* finger on a plate of its own, so a bit is 2^k equal cells and its wiring scales",
    "* with its units. the second driver stage grows with the bit to ground every switch",
    "* gate equally well at 1.9 GHz. the weak hold is one minimum finger in weak",
    "* inversion, 3 to 6 Mohm and 0.1 fF, far above the 60 kohm of the unit plate.",
    "",
]

NOTES = [
    "* every part of a bit scales with its units, so the bits stay binary. the units of",
    "* a bit share one plate net here; the layout gives each unit its own plate, switch",
    "* and weak hold, and the extracted netlist joins the plates of a bit again for the",
    "* macro's runs. the second driver stage grows with the bit to ground every switch",
    "* gate equally well at 1.9 GHz. the weak hold is one minimum finger per unit in weak",
    "* inversion, 3 to 6 Mohm and 0.1 fF, far above the 60 kohm of the unit plate.",
    "",
]


def areas(unit, units):
    return " ".join(f"{name}={number(value * units)}{scale}" for name, (value, scale) in unit.items())


def number(value):
    return f"{value:g}"


def plural(count, word):
    return f"{count} {word}" + ("s" if count > 1 else "")


def bias(lines):
    lines += [
        "* weak-finger bias, gw one weak-inversion vsg below vbb",
        "* replica of 32 weak fingers, about 10 nA per finger",
        "xrep GW GW VBB VDD sg13_lv_pmos w=4.8u l=0.13u ng=32",
        "* long sink, 0.3 to 0.4 uA from vbb over the corners",
        "xsink GW VBB VSS VSS sg13_lv_nmos w=0.15u l=20u",
        "* keeps vsg of the weak fingers while the weak gates switch",
        "xcgw GW VBB cap_cmim w=5u l=5u",
        "",
    ]


def fixed(lines):
    lines.append("* fixed capacitance, sized with the drawn bank's own wiring so that c1 = c2")
    for side, node in SIDES:
        lines.append(f"xcf{side} {node} VSS cap_cmim {FIXED[side]}")
    lines.append("")


def driver(lines, k):
    units = 2 ** k
    code = f"CODE{k}"
    inverted, drive, weak_gate = (f"{name}{k}" for name in ("N", "B", "W"))
    lines.append(f"* bit {k} driver, both sides")
    lines.append(f"xdp{k} {inverted} {code} VDD VDD sg13_lv_pmos w=0.6u l=0.13u")
    lines.append(f"xdn{k} {inverted} {code} VSS VSS sg13_lv_nmos w=0.3u l=0.13u")
    lines.append("* second stage scaled with the bit")
    fingers = max(1, units // 2)
    lines.append(f"xbp{k} {drive} {inverted} VDD VDD sg13_lv_pmos "
                 f"w={number(2 * units * DRIVER_PMOS_UM)}u l=0.13u ng={fingers}")
    lines.append(f"xbn{k} {drive} {inverted} VSS VSS sg13_lv_nmos "
                 f"w={number(2 * units * DRIVER_NMOS_UM)}u l=0.13u ng={fingers}")
    lines.append("* weak gate select, minimum")
    lines.append(f"xgp{k} {weak_gate} {inverted} VDD VDD sg13_lv_pmos w=0.3u l=0.13u")
    lines.append(f"xgn{k} {weak_gate} {inverted} GW VSS sg13_lv_nmos w=0.3u l=0.13u")
    lines.append("")


def bit(lines, side, node, k):
    units = 2 ** k
    drive, weak_gate, plate = f"B{k}", f"W{k}", f"P{side}{k}"
    lines.append(f"* bit {k} on {node}, {plural(units, 'unit')}, 2.25 fF switched per unit at tt")
    for unit in range(units):
        lines.append(f"xc{side}{k}_{unit} {node} {plate} cap_cmim {UNIT}")
    lines.append("* switch, two fingers per unit, unit q 35 at ss_hot")
    lines.append(f"xs{side}{k} {plate} {drive} VSS VSS sg13_lv_nmos "
                 f"w={number(units * SWITCH_UM)}u l=0.13u ng={2 * units} {areas(SWITCH_AREAS, units)}")
    lines.append("* weak hold, one minimum finger per unit")
    lines.append(f"xw{side}{k} {plate} {weak_gate} VBB VDD sg13_lv_pmos "
                 f"w={number(units * WEAK_FINGER_UM)}u l=0.13u ng={units} {areas(HOLD_AREAS, units)}")
    lines.append("")


def unit_bit(lines, side, node, k):
    units = 2 ** k
    drive, weak_gate = f"B{k}", f"W{k}"
    lines.append(f"* bit {k} on {node}, {plural(units, 'unit')}")
    lines.append("* unit: capacitor, switch (q 35 at ss_hot), weak hold")
    for unit in range(units):
        plate = f"P{side}{k}_{unit}"
        lines.append(f"xc{side}{k}_{unit} {node} {plate} cap_cmim {UNIT}")
        lines.append(f"xs{side}{k}_{unit} {plate} {drive} VSS VSS sg13_lv_nmos w={SWITCH_UM}u l=0.13u ng=2")
        lines.append(f"xw{side}{k}_{unit} {plate} {weak_gate} VBB VDD sg13_lv_pmos "
                     f"w={number(WEAK_FINGER_UM)}u l=0.13u")
    lines.append("")


def main(path, units):
    code = " ".join(f"CODE{k}" for k in reversed(range(BITS)))
    lines = ["* trim_bank", "* generated by tools/gen_trim_bank.py", "",
             f".subckt trim_bank XG XD {code} VBB VDD VSS", ""]
    bias(lines)
    if units:
        lines.append("* fixed capacitance, sized with the drawn bank's own wiring so that c1 = c2")
        for side, node in SIDES:
            lines.append(f"xcf{side} {node} VSS cap_cmim {FIXED[side]}")
        lines.append("")
        lines += UNIT_NOTES
    else:
        fixed(lines)
        lines += NOTES
    for k in range(BITS):
        driver(lines, k)
    for side, node in SIDES:
        for k in range(BITS):
            (unit_bit if units else bit)(lines, side, node, k)
    lines.append(".ends trim_bank")
    with open(path, "w") as out:
        out.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    arguments = [word for word in sys.argv[1:] if word != "--units"]
    main(arguments[0] if arguments else "circuit/trim_bank.spice", "--units" in sys.argv[1:])
