#!/usr/bin/env python3
"""Reduces an extracted netlist for the macro's long transients.

usage: reduce_netlist.py EXTRACTED SCHEMATIC OUT
"""
import re
import sys
from collections import defaultdict

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
SIDES = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
NUMBER = re.compile(r"^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkg]?)$", re.IGNORECASE)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class NetlistError(Exception):
    pass


def value_of(text, where):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{where}: cannot read the number '{text}'")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


class Element:
    def __init__(self, words, where):
        self.name = words[0]
        self.where = where
        if any(word[0] in "$;" for word in words):
            raise NetlistError(f"{where}: an inline comment")
        plain = [word for word in words[1:] if "=" not in word]
        self.params = {}
        for word in words[1:]:
            if "=" in word:
                key, _, text = word.partition("=")
                self.params[key.lower()] = text
        kind = self.name[0].lower()
        if kind == "x":
            if len(plain) < 2:
                raise NetlistError(f"{where}: an instance needs nets and a model")
            self.nodes, self.model = plain[:-1], plain[-1]
            if NUMBER.match(self.model):
                raise NetlistError(f"{where}: '{self.model}' stands where the model belongs")
            if self.model in MOS_MODELS and len(self.nodes) != 4:
                raise NetlistError(f"{where}: a MOS needs four nets")
        elif kind in "cr":
            if len(plain) != 3:
                raise NetlistError(f"{where}: a wiring element needs two nets and a value")
            self.nodes, self.model = plain[:2], ""
            self.value = value_of(plain[2], where)
            if self.params:
                raise NetlistError(f"{where}: a wiring element with parameters")
        else:
            raise NetlistError(f"{where}: unknown element {self.name}")
        for key, text in self.params.items():
            value_of(text, where)

    @property
    def wiring(self):
        return self.model == ""

    @property
    def mos(self):
        return self.model in MOS_MODELS

    def seen_from(self, net):
        """the element as one of its nets sees it, that net blanked"""
        nodes = ["." if node == net else node for node in self.nodes]
        if self.wiring:
            return ("resistor", tuple(sorted(nodes)), self.value)
        params = self.params
        if self.mos and [nodes[2], nodes[1], nodes[0], nodes[3]] < nodes:
            nodes = [nodes[2], nodes[1], nodes[0], nodes[3]]
            params = {SIDES.get(key, key): text for key, text in params.items()}
        return (self.model, tuple(nodes), tuple(sorted(params.items())))

    def text(self):
        if self.wiring:
            return f"{self.name} {' '.join(self.nodes)} {self.value:.6g}"
        words = [self.name, *self.nodes, self.model] + [f"{key}={text}" for key, text in self.params.items()]
        return " ".join(words)


def read(lines):
    """(head lines, .subckt line, ports, elements, tail lines) of a netlist with one subcircuit"""
    joined, last = [], None
    for line in lines:
        if line.startswith("+"):
            # ngspice continues the last line that is not a comment
            if last is None:
                raise NetlistError("the netlist starts with a continuation line")
            joined[last] = joined[last] + " " + line[1:].strip()
        else:
            joined.append(line.rstrip("\n"))
            if not line.lstrip().startswith("*"):
                last = len(joined) - 1
    head, tail, elements = [], [], []
    subckt, ports, state = None, None, "head"
    for number, line in enumerate(joined, start=1):
        words = line.split()
        where = f"line {number}"
        if words and words[0].lower() == ".subckt":
            if state != "head":
                raise NetlistError(f"{where}: a second .subckt")
            subckt, ports, state = line, words[2:], "body"
        elif words and words[0].lower() == ".ends":
            if state != "body":
                raise NetlistError(f"{where}: .ends without .subckt")
            tail.append(line)
            state = "tail"
        elif state == "body" and words and not words[0].startswith("*"):
            elements.append(Element(words, where))
        elif state == "body":
            continue
        else:
            (head if state == "head" else tail).append(line)
    if state != "tail":
        raise NetlistError("the netlist holds no complete .subckt")
    return head, subckt, ports, elements, tail


# Internal nets that see the same devices and resistors, of the same sizes, to the
# same other nets are joined, because swapping two of them maps the circuit onto
# itself but for their wiring capacitances, which are all kept. Where that wiring
# differs, the joined net carries the mean of their potentials.

def join_nets(ports, elements):
    touching = defaultdict(list)
    for element in elements:
        if not element.wiring or element.name[0] in "rR":
            for net in set(element.nodes):
                touching[net].append(element)
    fixed = {port.lower() for port in ports} | {"0", "gnd"}
    groups = defaultdict(list)
    for net, devices in touching.items():
        # floating metal, tied down only by a resistor, stays apart
        if net.lower() in fixed or all(device.wiring for device in devices):
            continue
        groups[tuple(sorted(device.seen_from(net) for device in devices))].append(net)
    rename = {}
    for nets in groups.values():
        first = min(nets)
        for net in nets:
            rename[net] = first
    for element in elements:
        element.nodes = [rename.get(node, node) for node in element.nodes]
    return sorted(min(nets) for nets in groups.values() if len(nets) > 1)


def profile(net, elements):
    """kinds of device on a net and the nets across them, sizes and counts aside"""
    net = net.lower()
    return frozenset((element.model, frozenset(node.lower() for node in element.nodes if node.lower() != net))
                     for element in elements if not element.wiring and net in (node.lower() for node in element.nodes))


def name_after(schematic_elements, elements, ports):
    """gives each net that the schematic does not name the name of its one schematic match"""
    spelling = {node.lower(): node for element in schematic_elements for node in element.nodes}
    by_profile = defaultdict(list)
    for net in spelling:
        by_profile[profile(net, schematic_elements)].append(net)
    present = {node.lower() for element in elements for node in element.nodes}
    fixed = {port.lower() for port in ports} | {"0", "gnd"}
    unnamed = sorted({node for element in elements for node in element.nodes
                      if node.lower() not in spelling and node.lower() not in fixed})
    rename = {}
    for net in unnamed:
        names = by_profile.get(profile(net, elements), [])
        if len(names) == 1 and names[0] not in present:
            rename[net] = spelling[names[0]]
            present.add(names[0])
    for element in elements:
        element.nodes = [rename.get(node, node) for node in element.nodes]
    return len(rename)


# Parallel MOS of one size become one instance of the kit device with m, which the
# model evaluates once and which carries exactly the fingers' currents and charges
# without mismatch. Parallel wiring capacitances add up.

def merge(elements):
    kept, mos, wires = [], {}, {}
    for element in elements:
        if len(set(element.nodes)) == 1:
            continue
        if element.mos:
            copies = value_of(element.params.pop("m", "1"), element.where)
            if copies != int(copies) or copies < 1:
                raise NetlistError(f"{element.where}: m={copies:g} is no whole count")
            copies = int(copies)
            drain, gate, source, bulk = element.nodes
            if source < drain:
                element.nodes = [source, gate, drain, bulk]
                element.params = {SIDES.get(key, key): text for key, text in element.params.items()}
            key = (element.model, tuple(element.nodes), tuple(sorted(element.params.items())))
            if key in mos:
                mos[key][1] += copies
                continue
            mos[key] = [element, copies]
        elif element.wiring and element.name[0] in "cC":
            key = tuple(sorted(element.nodes))
            if key in wires:
                wires[key].value += element.value
                continue
            wires[key] = element
        kept.append(element)
    for element, copies in mos.values():
        if copies > 1:
            element.params["m"] = str(copies)
    return kept


def reduce(lines, schematic_lines):
    head, subckt, ports, elements, tail = read(lines)
    schematic_elements = read(schematic_lines)[3]
    devices = sum(1 for element in elements if element.mos)
    nets = len({node for element in elements for node in element.nodes})
    joined = join_nets(ports, elements)
    named = name_after(schematic_elements, elements, ports)
    kept = merge(elements)
    left = sum(1 for element in kept if element.mos)
    remaining = len({node for element in kept for node in element.nodes})
    note = (f"* reduced by tools/reduce_netlist.py from {nets} nets and {devices} MOS devices to "
            f"{remaining} nets and {left} instances; {len(joined)} joined nets, {named} named after the schematic")
    return head + [note, subckt] + [element.text() for element in kept] + tail


def main(arguments):
    if len(arguments) != 3:
        print("usage: reduce_netlist.py EXTRACTED SCHEMATIC OUT", file=sys.stderr)
        return 2
    source, schematic, target = arguments
    try:
        with open(source) as stream, open(schematic) as reference:
            result = reduce(stream.readlines(), reference.readlines())
    except (OSError, NetlistError) as error:
        print(f"reduce_netlist: {error}", file=sys.stderr)
        return 1
    with open(target, "w") as stream:
        stream.write("\n".join(result) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
