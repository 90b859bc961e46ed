#!/usr/bin/env python3
"""Merged-finger netlist from Magic's flat extraction"""

import argparse
import math
import re
import sys
from collections import defaultdict
from pathlib import Path

UNIT_UM = 0.005


def fail(message):
    print(f"merge_fingers: {message}", file=sys.stderr)
    sys.exit(1)


def read_schematic(path, cell):
    text = path.read_text().replace("\n+", " ")
    found = re.search(rf"(?ims)^\.subckt\s+{cell}\s+([^\n]*)\n(.*?)^\.ends", text)
    if not found:
        fail(f"{path} holds no .subckt {cell}")
    ports = [word for word in found[1].split() if "=" not in word]
    devices = []
    for line in found[2].splitlines():
        words = line.split()
        if not words or words[0][0] not in "Xx":
            continue
        nets = [word for word in words[1:] if "=" not in word]
        values = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        if len(nets) == 5:
            devices.append((nets[:-1], nets[-1], values))
    return ports, devices


def read_places(path):
    places = []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) != 5:
            fail(f"unreadable line in {path}: {line!r}")
        places.append((words[0], *map(float, words[1:])))
    return places


class Nodes:
    def __init__(self):
        self.parent = {}

    def find(self, name):
        self.parent.setdefault(name, name)
        while self.parent[name] != name:
            self.parent[name] = self.parent[self.parent[name]]
            name = self.parent[name]
        return name

    def join(self, first, second):
        self.parent[self.find(second)] = self.find(first)


def read_ext(path):
    nodes, devices, couplings, grounded = Nodes(), [], [], {}
    substrate = None
    for line in path.read_text().splitlines():
        words = re.findall(r'"[^"]*"|\S+', line)
        if not words:
            continue
        words = [word.strip('"') for word in words]
        kind = words[0]
        if kind == "scale":
            if not math.isclose(float(words[3]) * 0.01, UNIT_UM):
                fail(f"{path} has length scale {words[3]}, expected {UNIT_UM / 0.01}")
        elif kind in ("node", "substrate"):
            nodes.find(words[1])
            grounded[words[1]] = float(words[3])
            if kind == "substrate":
                substrate = words[1]
        elif kind == "equiv":
            nodes.join(words[1], words[2])
        elif kind == "cap":
            couplings.append((words[1], words[2], float(words[3])))
        elif kind == "device":
            devices.append(read_device(words, path))
        elif kind in ("resist", "fet", "merge", "killnode", "use"):
            fail(f"{path} holds a '{kind}' line, which a flat extraction without resistance should not")
    if substrate is None:
        fail(f"{path} names no substrate node")
    return nodes, devices, couplings, grounded, substrate


def read_device(words, path):
    form, model = words[1], words[2]
    box = tuple(int(word) for word in words[3:7])
    sizes, rest = {}, words[7:]
    while rest and "=" in rest[0]:
        key, value = rest.pop(0).split("=", 1)
        sizes[key] = int(value) * UNIT_UM
    if form == "msubckt":
        body, gate = rest[0], rest[1]
        terminals = [(rest[n], rest[n + 2]) for n in range(4, len(rest), 3)]
        if len(terminals) != 2:
            fail(f"{model} at {box} in {path} has {len(terminals)} diffusion terminals")
        geometry = []
        for _, attribute in terminals:
            area, perimeter = (int(word) for word in attribute.split(",")) if "," in attribute else (0, 0)
            geometry.append((area * UNIT_UM ** 2, perimeter * UNIT_UM))
        return {"kind": "mos", "model": model, "box": box, "w": sizes["w"], "l": sizes["l"], "gate": gate, "body": body,
                "sides": [net for net, _ in terminals], "geometry": geometry}
    if form == "csubckt":
        return {"kind": "cap", "model": model, "box": box, "w": sizes["w"], "l": sizes["l"], "nets": [rest[1], rest[4]]}
    if form == "rsubckt":
        if len(rest) != 10:
            fail(f"{model} at {box} in {path} is not a two-terminal resistor")
        return {"kind": "res", "model": model, "box": box, "w": sizes["w"], "l": sizes["l"], "bulk": rest[0],
                "body": rest[1], "nets": [rest[4], rest[7]]}
    fail(f"{model} at {box} in {path} is a '{form}' device, which this script does not merge")


def instance_of(box, places):
    x, y = (box[0] + box[2]) / 2, (box[1] + box[3]) / 2
    inside = [(abs(x - (left + right) / 2) + abs(y - (bottom + top) / 2), name)
              for name, left, bottom, right, top in places if left <= x <= right and bottom <= y <= top]
    return min(inside)[1] if inside else None


def net_names(nodes, devices, ports, schematic, substrate):
    names = {}
    for port in ports:
        found = {nodes.find(name) for name in nodes.parent if name == port}
        if len(found) != 1:
            fail(f"the port {port} is on no labelled node of the extraction")
        names[found.pop()] = port
    if nodes.find(substrate) not in names:
        fail(f"the substrate node {substrate} is no port")

    # Name each inner net after the schematic's inner net with the same device terminals
    def signature(net, listing, name):
        marks = set()
        for model, gate, sides in listing:
            if name(gate) == net:
                marks.add((model, "g", name(sides[0]) if name(sides[0]) != net else name(sides[1])))
            if net in map(name, sides):
                marks.add((model, "sd", name(gate)))
        return frozenset(marks)

    drawn = [(one["model"], nodes.find(one["gate"]), [nodes.find(side) for side in one["sides"]])
             for one in devices if one["kind"] == "mos" and not idle(one, nodes)]
    wanted = [(model, nets[1], [nets[0], nets[2]]) for nets, model, _ in schematic]
    primary = {nodes.find(name) for name in list(nodes.parent)}
    inner = {net for _, gate, sides in wanted for net in (gate, *sides)} - set(ports)
    marks = {signature(net, wanted, lambda net: net): net for net in inner}
    for net in sorted(primary - set(names)):
        if not any(net in (gate, *sides) for _, gate, sides in drawn):
            continue
        mark = signature(net, drawn, lambda node: names.get(node, node))
        if mark not in marks:
            fail(f"the inner net {net} matches no inner net of the schematic")
        names[net] = marks.pop(mark)
    return names


def idle(device, nodes):
    """A transistor with every terminal on one net, such as a dummy tied to the guard ring"""
    return len({nodes.find(device[key]) for key in ("gate", "body")} | {nodes.find(side) for side in device["sides"]}) == 1


def natural(item):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", str(item[0]))]


def merged(devices, places, nodes, names, schematic):
    orientation = {(nets[1], nets[0], nets[2]) for nets, _, _ in schematic}
    radio = {nets[1] for nets, _, values in schematic if values.get("rfmode") == "1"}
    groups = defaultdict(list)
    for one in devices:
        if one["kind"] != "mos" or idle(one, nodes):
            continue
        gate, body = (names[nodes.find(one[key])] for key in ("gate", "body"))
        sides, geometry = [names[nodes.find(side)] for side in one["sides"]], one["geometry"]
        if (gate, *sides) in orientation or (gate, sides[1], sides[0]) not in orientation and sides[1] > sides[0]:
            sides, geometry = sides[::-1], geometry[::-1]
        key = (instance_of(one["box"], places), one["model"], sides[1], gate, sides[0], body, one["w"], one["l"])
        groups[key].append(geometry)

    lines, count = [], 0
    for (instance, model, drain, gate, source, body, width, length), fingers in sorted(groups.items(), key=natural):
        total = len(fingers)
        source_area = sum(finger[0][0] for finger in fingers) / total
        source_perimeter = sum(finger[0][1] for finger in fingers) / total
        drain_area = sum(finger[1][0] for finger in fingers) / total
        drain_perimeter = sum(finger[1][1] for finger in fingers) / total
        name = f"X{instance}" if instance else f"Xmerged{count}"
        count += 1
        more = " rfmode=1" if gate in radio else ""
        lines.append(f"{name} {drain} {gate} {source} {body} {model} ad={drain_area:.6g}p pd={drain_perimeter:.6g}u "
                     f"as={source_area:.6g}p ps={source_perimeter:.6g}u w={width:.6g}u l={length:.6g}u m={total} pre_layout=0{more}")
    return lines, sum(len(fingers) for fingers in groups.values())


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("ext", type=Path)
    parser.add_argument("instances", type=Path)
    parser.add_argument("schematic", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--cell", default="lna_core")
    args = parser.parse_args()

    # Read the three inputs
    for path in (args.ext, args.instances, args.schematic):
        if not path.is_file():
            fail(f"{path} is missing")
    ports, schematic = read_schematic(args.schematic, args.cell)
    places = read_places(args.instances)
    nodes, devices, couplings, grounded, substrate = read_ext(args.ext)
    if not devices:
        fail(f"{args.ext} holds no device")
    names = net_names(nodes, devices, ports, schematic, substrate)

    # Merge the fingers of each drawn instance
    lines, fingers = merged(devices, places, nodes, names, schematic)
    dummies = sum(1 for one in devices if one["kind"] == "mos" and idle(one, nodes))
    for one in devices:
        if one["kind"] == "cap":
            top, bottom = (names[nodes.find(net)] for net in one["nets"])
            lines.append(f"X{instance_of(one['box'], places) or 'cap'} {top} {bottom} {one['model']} w={one['w']:.6g}u l={one['l']:.6g}u")
        if one["kind"] == "res":
            first, second = (names[nodes.find(net)] for net in one["nets"])
            lines.append(f"X{instance_of(one['box'], places) or 'res'} {first} {second} {names[nodes.find(one['bulk'])]} "
                         f"{one['model']} w={one['w']:.6g}u l={one['l']:.6g}u")

    # Sum the wiring capacitance of every pair of nets. Magic leaves a resistor's body a node
    # of its own, so its capacitance is split between the resistor's two ends.
    bodies = {nodes.find(one["body"]): [names[nodes.find(net)] for net in one["nets"]]
              for one in devices if one["kind"] == "res"}

    def shares(node):
        root = nodes.find(node)
        if root in bodies:
            return [(end, 0.5) for end in bodies[root]]
        return [(names.get(root), 1.0)]

    pairs = defaultdict(float)
    for node, attofarads in grounded.items():
        for net, share in shares(node):
            pairs[net, names[nodes.find(substrate)]] += attofarads * share
    for first, second, attofarads in couplings:
        for one, first_share in shares(first):
            for other, second_share in shares(second):
                pairs[one, other] += attofarads * first_share * second_share
    capacitors = defaultdict(float)
    for (first, second), attofarads in pairs.items():
        if first == second or attofarads <= 0:
            continue
        if first is None or second is None:
            fail("a wire that touches no device or port carries capacitance")
        capacitors[tuple(sorted((first, second)))] += attofarads
    lines += [f"Cw{n} {first} {second} {attofarads * 1e-18:.6g}" for n, ((first, second), attofarads) in enumerate(sorted(capacitors.items()))]

    # Write the subcircuit
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text("\n".join([f"* {args.cell}, extracted by Magic, fingers merged per drawn instance",
                                      f".subckt {args.cell} {' '.join(ports)}", *lines, f".ends {args.cell}", ""]))
    total = sum(capacitors.values()) * 1e-3
    print(f"merge_fingers: {fingers} fingers into {len(lines) - len(capacitors)} devices, {dummies} idle dummies left out, "
          f"{total:.4g} fF of wiring, wrote {args.output}")


if __name__ == "__main__":
    main()
