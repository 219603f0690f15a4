#!/usr/bin/env python3
"""Resistor heads, pair source wiring and follower gate paths of one stage in la_core's resistive extraction.

Run with $PYTHON_EXE on the la_core netlist that a configuration with
parasitics = "rc" simulates, for example
build/signoff/drawn_chain/netlists/la_core.spice.
"""

import sys

import numpy


def read(path):
    lines = []
    for line in open(path):
        line = line.rstrip("\n")
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    wires, devices = [], []
    for line in lines:
        words = line.split()
        if len(words) >= 4 and words[0][0] in "Rr":
            wires.append((words[1].lower(), words[2].lower(), float(words[3])))
        elif words and words[0][0] in "Xx":
            at = [index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")]
            if at:
                sizes = dict(word.split("=") for word in words[at[0] + 1:] if "=" in word)
                devices.append(([node.lower() for node in words[1:at[0]]], words[at[0]][14:], sizes))
    return wires, devices


def net_of(node):
    return node.split("__")[0]


class Net:
    def __init__(self, wires, name):
        pieces = [wire for wire in wires if net_of(wire[0]) == name and net_of(wire[1]) == name]
        nodes = sorted({one for one, _, _ in pieces} | {two for _, two, _ in pieces} | {name})
        self.index = {node: place for place, node in enumerate(nodes)}
        self.matrix = numpy.zeros((len(nodes), len(nodes)))
        for one, two, ohms in pieces:
            siemens, a, b = 1.0 / max(ohms, 1e-6), self.index[one], self.index[two]
            self.matrix[a, a] += siemens
            self.matrix[b, b] += siemens
            self.matrix[a, b] -= siemens
            self.matrix[b, a] -= siemens

    def ohms(self, one, two):
        """Resistance from the nodes of one, tied together, to the nodes of two, tied together."""
        first = {self.index[node] for node in one if node in self.index}
        second = {self.index[node] for node in two if node in self.index}
        if first & second:
            return 0.0
        rest = [place for place in range(len(self.index)) if place not in first | second]
        order = sorted(first) + rest
        reduced = self.matrix[numpy.ix_(order, order)]

        # the first group becomes one node, the second is ground
        merged = numpy.zeros((len(rest) + 1, len(rest) + 1))
        count = len(first)
        merged[0, 0] = reduced[:count, :count].sum()
        merged[0, 1:] = reduced[:count, count:].sum(axis=0)
        merged[1:, 0] = reduced[count:, :count].sum(axis=1)
        merged[1:, 1:] = reduced[count:, count:]
        drive = numpy.zeros(len(rest) + 1)
        drive[0] = 1.0
        return numpy.linalg.solve(merged, drive)[0]


    def spread(self, one, two):
        """Mean voltage of the nodes of one less that of two, with a unit current shared
        equally among the nodes of one and taken out equally from those of two."""
        size = len(self.index)
        current = numpy.zeros(size)
        for node in one:
            current[self.index[node]] += 1.0 / len(one)
        for node in two:
            current[self.index[node]] -= 1.0 / len(two)
        ground = self.index[two[0]]
        keep = [place for place in range(size) if place != ground]
        volts = numpy.zeros(size)
        volts[keep] = numpy.linalg.solve(self.matrix[numpy.ix_(keep, keep)], current[keep])
        return (numpy.mean([volts[self.index[node]] for node in one])
                - numpy.mean([volts[self.index[node]] for node in two]))


def star(net, centre, one, two):
    """Resistance from centre to the point where its paths to one and to two part."""
    return (net.ohms(centre, one) + net.ohms(centre, two) - net.ohms(one, two)) / 2


def main(path, stage):
    wires, devices = read(path)
    nets = {}

    def net(name):
        if name not in nets:
            nets[name] = Net(wires, name)
        return nets[name]

    def terminal(name, role):
        place = {"drain": 0, "gate": 1, "source": 2}[role]
        return [nodes[place] for nodes, model, _ in devices if model.startswith("nfet") and net_of(nodes[place]) == name]

    def resistor(one, two):
        for nodes, model, sizes in devices:
            if model == "res_generic_po" and {net_of(node) for node in nodes[:2]} == {one, two}:
                return {net_of(node): node for node in nodes[:2]}, sizes["w"]
        raise SystemExit(f"no resistor between {one} and {two}")

    tag = {"1": ("xp", "s1p"), "2": ("x2p", "s2p"), "3": ("x3p", "s3p")}[stage]
    xp, out = tag
    fp, tp, tn = f"xs{stage}_fp", f"xs{stage}_tp", f"xs{stage}_tn"
    rf, rf_width = resistor(fp, xp)
    r2, r2_width = resistor(tp, out)
    r1, r1_width = resistor(tp, "vdd")
    r1n, _ = resistor(tn, "vdd")
    gates = terminal(tp, "gate")

    # heads, each to the point where the wiring parts
    rows = [
        ("rf", rf_width, xp, star(net(xp), [rf[xp]], terminal(xp, "drain"), terminal(xp, "gate"))),
        ("rf", rf_width, fp, star(net(fp), [rf[fp]], terminal(fp, "source"), terminal(fp, "drain"))),
        ("r2", r2_width, out, star(net(out), [r2[out]], terminal(out, "drain"), terminal(out, "gate"))),
        ("r2", r2_width, tp, star(net(tp), [r2[tp]], [r1[tp]], gates)),
        ("r1", r1_width, tp, star(net(tp), [r1[tp]], [r2[tp]], gates)),
    ]
    others = [node for nodes, _, _ in devices for node in nodes if net_of(node) == "vdd"
              and node not in (r1["vdd"], r1n["vdd"])] + ["vdd"]
    rows.append(("r1", r1_width, "vdd", star(net("vdd"), [r1["vdd"]], [r1n["vdd"]], others)))
    print("resistor  w  end  head ohms")
    for name, width, end, ohms in rows:
        print(f"{name}  {width}  {end}  {ohms:.2f}")

    # pair sources. each finger carries an equal share of the differential
    # current, which degenerates it by its own source's voltage; tying the
    # fingers together would give less than half of that
    for local in ("s1", "s2"):
        name = f"xs{stage}_{local}"
        halves = {}
        for nodes, model, _ in devices:
            if not model.startswith("nfet"):
                continue
            drain, gate, source = nodes[:3]
            ends = [node for node in (drain, source) if net_of(node) == name]
            others = {net_of(node) for node in (drain, source)} - {name}
            if len(ends) == 1 and others and others != {"vss"}:
                halves.setdefault(net_of(gate), []).extend(ends)
        if len(halves) != 2:
            raise SystemExit(f"{name}: found the sources of {len(halves)} pair halves")
        one, two = halves.values()
        ohms = net(name).spread(one, two) / 2
        print(f"{name}: each half of the pair, {len(one)} and {len(two)} fingers, {ohms:.2f} ohms of source wiring")

    # tap to follower gates, and the gates alone with the rest of the net tied
    path_ohms = star(net(tp), gates, [r1[tp]], [r2[tp]])
    alone = net(tp).ohms([node for node in net(tp).index if node not in set(gates)], gates)
    print(f"{tp}: joint to {len(gates)} gate fingers {path_ohms:.2f} ohms, gates alone {alone:.2f}, "
          f"wiring {path_ohms - alone:.2f}")


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        raise SystemExit("usage: wire_ohms.py NETLIST [STAGE]")
    main(sys.argv[1], sys.argv[2] if len(sys.argv) == 3 else "1")
