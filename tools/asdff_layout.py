"""Routes asdff's nets on the slice grid and writes cells/asdff.sym.

    python3 tools/asdff_layout.py > cells/asdff.sym

The device rows below are the placement. Metal1 takes the contacts, the
strips and short wires in the channel between the rows, and Metal2 the long
wires. The nets are routed by negotiated congestion on a grid of columns and
tracks, and each grid node stands for a shape whose clearances to its
neighbours the rules below keep. The kit's DRC and LVS judge the result.
"""

import collections
import heapq
import random
import sys

SEED = 6
ROUNDS = 600
SHIFT = 0.12        # um, the .sym file's shift
COLUMN = 0.255      # um, half the contacted poly pitch
PIN_OFFSET = 0.06   # um, the most a pin's vertical track may lie from its column

NMOS = "QN SB VSS - Q S VSS - VSS S SB - CP CN VSS SB SN2 RN SN1 CP S CN MB MA MN1 RN VSS MB MN2 CN MA CP D - VSS CLK CN".split()
PMOS = "QN SB VDD S Q - SB S VDD - MB CP S CN SP SB VDD RN S - CP CN VDD MA MB RN VDD - D CN MA CP MP2 MB VDD CLK CN".split()
UNCONTACTED = {"SN1", "SN2", "MN1", "MN2", "MP2", "SP", "-"}
NMOS_WIDTHS = {1: "wo", 5: "wo", 13: "wm", 21: "wm", 23: "wm", 25: "wm"}
PMOS_WIDTHS = {1: "wop", 3: "wop", 35: "wop"}
WIDE_PMOS = {0, 1, 2, 3, 4, 34, 35, 36}
# columns whose diffusions in both rows are one net, joined by a Metal1 strip across the channel
VERTICALS = {0: "QN", 4: "Q", 36: "CN"}
VERTICAL_TERMINALS = ("CN",)
POLY_BARS = {"S": [3, 5, 7, 9]}
# SB's gate at column 1 is contacted over column 2, clear of QN's strip at column 0
PUSHED = {("SB", 1): [(1, 2, 3), (1, 2, 4)]}
PUSHED_CONTACTS = {("SB", 2, 3): "gate SB 1 t3 v1", ("SB", 2, 4): "gate SB 1 t4 v1"}
PINS = ("D", "RN")
UNROUTED = ("CLK",)
# the block's router reaches Q and QN through free Metal2 over one crossing of each pin
PIN_METAL2 = {(2, 4, 7): "Q", (2, 0, 4): "QN"}

HEADER = """cell asdff
pitches 21
shift 120

param wn 300       # nmos width, nm
param wp 600       # pmos width
param wo 500       # output nmos width
param wop 980      # output pmos width
param wm 500       # nmos width of the master nand, the slave pass gate and the clock buffer

input D CLK RN
output Q QN
net CN CP MA MB S SB SN1 SN2 MN1 MN2 MP2 SP
"""

FIXED = """poly S 3 9 t5
m1 QN c0 n c0 p
m1 Q c4 n c4 p
pin QN v0 t2 t7
pin Q v2 t6 t7
m1 CN c36 n c36 p
gate CLK 35 t4 v20
pin CLK v20 t3 t5
"""

COLUMNS = len(NMOS)
METAL1_LEVELS = range(2, 8)   # t2 is the nmos strips' level and t7 the pmos strips'
METAL2_LEVELS = range(1, 9)


def x_of(column):
    return COLUMN * (column + 1) + SHIFT


def nearest_track(column):
    x = x_of(column)
    k = round((x - 0.25) / 0.5)
    return abs(x - (0.25 + 0.5 * k)), k


class Grid:
    def __init__(self):
        self.owner = {}
        self.blocked = set()
        for c in range(0, COLUMNS, 2):
            if NMOS[c] not in UNCONTACTED:
                self.owner[(1, c, 2)] = NMOS[c]
            if PMOS[c] not in UNCONTACTED:
                self.owner[(1, c, 7)] = PMOS[c]
        for c in range(1, COLUMNS, 2):
            self.blocked.add((1, c, 2))
            self.blocked.add((1, c, 7))
        for c, net in VERTICALS.items():
            for y in METAL1_LEVELS:
                self.owner[(1, c, y)] = net
        self.owner.update(PIN_METAL2)
        # a wire at t5 or t6 comes too close to the long strips of the output pmos
        for c in range(COLUMNS):
            if any(abs(c - w) <= 1 for w in WIDE_PMOS):
                for y in (5, 6):
                    if (1, c, y) not in self.owner:
                        self.blocked.add((1, c, y))
        self.terminals = self.find_terminals()
        self.nets = [k for k in self.terminals if k not in ("VSS", "VDD") and k not in UNROUTED]
        self.via_forbidden = set()
        self.pin_nodes = {}
        self.usage = collections.defaultdict(set)
        self.history = collections.defaultdict(float)

    def find_terminals(self):
        terminals = collections.defaultdict(list)
        for c in range(0, COLUMNS, 2):
            for net, y in ((NMOS[c], 2), (PMOS[c], 7)):
                if net not in UNCONTACTED and net not in ("VSS", "VDD") and c not in VERTICALS:
                    terminals[net].append([(1, c, y)])
        for c, net in VERTICALS.items():
            if net in VERTICAL_TERMINALS:
                terminals[net].append([(1, c, y) for y in (3, 4, 5, 6)])
        gates = collections.defaultdict(list)
        for c in range(1, COLUMNS, 2):
            nets = {x for x in (NMOS[c], PMOS[c]) if x != "-"}
            if not nets:
                continue
            if len(nets) != 1:
                raise SystemExit(f"asdff_layout: column {c} is split between {sorted(nets)}")
            gates[nets.pop()].append(c)
        for net, columns in gates.items():
            bar = POLY_BARS.get(net, [])
            if bar:
                terminals[net].append([(1, c, y) for c in bar for y in (3, 4, 5) if (1, c, y) not in self.blocked])
            for c in [c for c in columns if c not in bar]:
                terminals[net].append([(1, c, y) for y in (3, 4, 5) if (1, c, y) not in self.blocked])
        for (net, column), nodes in PUSHED.items():
            for t in terminals[net]:
                if any(node[1] == column for node in t):
                    t.extend(nodes)
        for net in PINS:
            candidates = []
            for c in range(COLUMNS):
                offset, _ = nearest_track(c)
                if offset <= PIN_OFFSET:
                    for y in (3, 4, 5):
                        pair = [(1, c, y), (1, c, y + 1)]
                        if all(m not in self.blocked and m not in self.owner for m in pair):
                            candidates.append((1, c, y))
            terminals[net].append(candidates)
        return terminals

    def via_ok(self, node):
        return (node[1], node[2]) not in self.via_forbidden

    def neighbours(self, node):
        layer, x, y = node
        out = []
        if layer == 1:
            for dx in (-1, 1):
                if 0 <= x + dx < COLUMNS and y in (3, 4, 5, 6):
                    out.append(((1, x + dx, y), 2.0))
            for dy in (-1, 1):
                if y + dy in METAL1_LEVELS:
                    out.append(((1, x, y + dy), 1.0))
            if y in METAL1_LEVELS and self.via_ok(node):
                out.append(((2, x, y), 3.0))
        else:
            for dx in (-1, 1):
                if 0 <= x + dx < COLUMNS:
                    out.append(((2, x + dx, y), 1.0))
            for dy in (-1, 1):
                if y + dy in METAL2_LEVELS:
                    out.append(((2, x, y + dy), 2.0))
            if y in METAL1_LEVELS and self.via_ok((1, x, y)):
                out.append(((1, x, y), 3.0))
        return [(m, w) for m, w in out if m not in self.blocked]

    def shadow(self, node):
        """The nodes that another net may not hold beside this one."""
        layer, x, y = node
        out = [(layer, x - 1, y), (layer, x + 1, y)]
        # a pin reaches past its end tracks, so it keeps its diagonal neighbours clear too
        if layer == 1:
            for dx in (-1, 1):
                for dy in (-1, 1):
                    m = (1, x + dx, y + dy)
                    if node in self.pin_nodes or m in self.pin_nodes:
                        if m[2] in (2, 7) and not self.usage.get(m):
                            continue
                        out.append(m)
        return out

    def cost(self, node, net, present):
        owner = self.owner.get(node)
        if owner is not None and owner != net:
            return None
        others = len(self.usage[node] - {net})
        for s in self.shadow(node):
            others += len(self.usage.get(s, set()) - {net})
            owner = self.owner.get(s)
            if owner is not None and owner != net:
                others += 3
        return (1 + self.history[node]) * (1 + present * others)

    def route(self, net, present):
        terminals = [list(t) for t in self.terminals[net]]
        order = list(range(len(terminals)))
        if len(terminals[0]) == 1:
            tree = set(terminals[0])
        else:
            singles = [i for i in order if len(terminals[i]) == 1]
            first = singles[0] if singles else 0
            tree = set(terminals[first]) if singles else set(terminals[first][:1])
            order.remove(first)
            order.insert(0, first)
        chosen = {order[0]: next(iter(tree))}
        remaining = order[1:]
        paths = set(tree)
        edges = set()
        last = len(terminals) - 1
        while remaining:
            targets = {}
            for i in remaining:
                for node in terminals[i]:
                    if net in PINS and i == last:
                        above = (1, node[1], node[2] + 1)
                        if self.usage.get(above, set()) - {net}:
                            continue
                        if any(self.usage.get(s, set()) - {net} for s in self.shadow(above)):
                            continue
                    targets[node] = i
                if not any(v == i for v in targets.values()):
                    for node in terminals[i]:
                        targets[node] = i
            distance = {node: 0.0 for node in paths}
            previous = {}
            heap = [(0.0, node) for node in paths]
            heapq.heapify(heap)
            found = None
            inside = [node for node in targets if node in paths]
            if inside:
                found = inside[0]
                heap = []
            while heap:
                d, node = heapq.heappop(heap)
                if d > distance.get(node, 1e18):
                    continue
                if node in targets and node not in paths:
                    found = node
                    break
                for m, weight in self.neighbours(node):
                    c = self.cost(m, net, present)
                    if c is None:
                        continue
                    reached = d + weight * c
                    if reached < distance.get(m, 1e18):
                        distance[m] = reached
                        previous[m] = node
                        heapq.heappush(heap, (reached, m))
            if found is None:
                return None
            i = targets[found]
            chosen[i] = found
            remaining.remove(i)
            node = found
            while node not in paths and node in previous:
                paths.add(node)
                edges.add((node, previous[node]))
                node = previous[node]
            if net in PINS and i == last:
                above = (1, found[1], found[2] + 1)
                if above not in paths:
                    edges.add((above, found))
                paths.add(above)
                self.pin_nodes[found] = net
                self.pin_nodes[above] = net
        return paths, chosen, edges

    def conflicts(self):
        bad = set()
        for node, nets in self.usage.items():
            if len(nets) > 1:
                bad.add(node)
            for s in self.shadow(node):
                if any(o not in nets for o in self.usage.get(s, ())) and nets:
                    bad.add(node)
                owner = self.owner.get(s)
                if owner is not None and any(n != owner for n in nets):
                    bad.add(node)
        return bad

    def repair_area(self, result):
        """Metal1 of one node under a via holds less than M1_d: give it a stub or forbid the via there."""
        repaired = True
        for net, (nodes, _, edges) in result.items():
            linked = set()
            for a, b in edges:
                if a[0] == 1 and b[0] == 1:
                    linked.add(a)
                    linked.add(b)
            for node in sorted({n for n in nodes if n[0] == 1} - linked):
                _, x, y = node
                if (y in (2, 7) and x % 2 == 0) or x in VERTICALS:
                    continue
                stub = None
                options = [(1, x, 6)] if y == 7 else [(1, x, y - 1), (1, x, y + 1), (1, x - 1, y), (1, x + 1, y)]
                for m in options:
                    if not (3 <= m[2] <= 6) or m in self.blocked or not (0 <= m[1] < COLUMNS):
                        continue
                    if self.usage[m] - {net} or self.owner.get(m) not in (None, net):
                        continue
                    if any(self.usage.get(s, set()) - {net} or self.owner.get(s) not in (None, net) for s in self.shadow(m)):
                        continue
                    stub = m
                    break
                if stub:
                    nodes.add(stub)
                    edges.add((stub, node))
                    self.usage[stub].add(net)
                else:
                    self.via_forbidden.add((x, y))
                    repaired = False
        return repaired

    def repair_pins(self, result):
        """A pin's net needs a Metal2 wire of three nodes, which the block's router reaches by Via2."""
        repaired = True
        for net in PINS:
            nodes, _, edges = result[net]
            if len({n for n in nodes if n[0] == 2}) >= 3:
                continue
            done = False
            for node in sorted(n for n in nodes if n[0] == 1 and 3 <= n[2] <= 7):
                _, x, y = node
                if not self.via_ok(node):
                    continue
                for start in (x - 1, x, x - 2):
                    run = [(2, start + k, y) for k in range(3)]
                    if any(r[1] < 0 or r[1] >= COLUMNS for r in run):
                        continue
                    around = run + [(2, start - 1, y), (2, start + 3, y)]
                    if any(self.usage.get(r, set()) - {net} or self.owner.get(r) not in (None, net) for r in around):
                        continue
                    for r in run:
                        nodes.add(r)
                        self.usage[r].add(net)
                    edges.add((node, (2, x, y)))
                    for a, b in zip(run, run[1:]):
                        edges.add((a, b))
                    done = True
                    break
                if done:
                    break
            if not done:
                repaired = False
                for node in nodes:
                    if node[0] == 1:
                        for dx in (-2, -1, 0, 1, 2):
                            self.history[(2, node[1] + dx, node[2])] += 0.3
        return repaired

    def solve(self):
        generator = random.Random(SEED)
        result = {}
        present = 0.5
        for _ in range(ROUNDS):
            order = list(self.nets)
            generator.shuffle(order)
            for net in order:
                if net in result:
                    for node in result[net][0]:
                        self.usage[node].discard(net)
                    for node in [k for k, v in self.pin_nodes.items() if v == net]:
                        del self.pin_nodes[node]
                routed = self.route(net, present)
                if routed is None:
                    raise SystemExit(f"asdff_layout: {net} has no route")
                result[net] = routed
                for node in routed[0]:
                    self.usage[node].add(net)
            bad = self.conflicts()
            if not bad:
                area = self.repair_area(result)
                pins = self.repair_pins(result)
                if area and pins and not self.conflicts():
                    return result
            for node in bad:
                self.history[node] += 0.5
            present = min(present * 1.3, 50)
        raise SystemExit(f"asdff_layout: {len(self.conflicts())} conflicts left after {ROUNDS} rounds")


def device_row(kind, row, widths):
    words = []
    for i, w in enumerate(row):
        if i % 2 == 0:
            words.append(f"({w})" if w in UNCONTACTED else w)
        elif w == "-":
            words.append("-")
        else:
            words.append(f"{w}(w={widths[i]})" if i in widths else w)
    return f"{kind} {'wn' if kind == 'nmos' else 'wp'} " + " ".join(words)


def statements(grid, result):
    used = collections.defaultdict(set)
    for net, (nodes, _, _) in result.items():
        for node in nodes:
            used[node].add(net)

    def level(layer, c, y):
        if layer == 1 and c % 2 == 0 and y == 2 and NMOS[c] not in UNCONTACTED:
            return "n"
        if layer == 1 and c % 2 == 0 and y == 7 and PMOS[c] not in UNCONTACTED:
            return "p"
        return f"t{y}"

    def runs(pairs):
        out = []
        for u, v in sorted(pairs):
            if out and out[-1][1] == u:
                out[-1][1] = v
            else:
                out.append([u, v])
        return out

    lines = []
    for net in sorted(result):
        nodes, chosen, edges = result[net]
        terminals = [[tuple(v) for v in t] for t in grid.terminals[net]]
        lines.append(f"# {net}")
        for index, t in enumerate(terminals):
            if index not in chosen:
                continue
            _, c, y = chosen[index]
            if net in PINS and index == len(terminals) - 1:
                _, k = nearest_track(c)
                lines.append(f"pin {net} v{k} t{y} t{y + 1}")
                continue
            if c % 2 == 1:
                lines.append(f"gate {net} {c} t{y}")
            elif (net, c, y) in PUSHED_CONTACTS:
                lines.append(PUSHED_CONTACTS[(net, c, y)])
        wires = collections.defaultdict(list)
        vias = set()
        for a, b in sorted(edges):
            if a[0] != b[0]:
                vias.add((a[1], a[2]))
            else:
                wires[a[0]].append((a, b))
        for layer, pairs in wires.items():
            horizontal = collections.defaultdict(set)
            vertical = collections.defaultdict(set)
            for a, b in pairs:
                if a[2] == b[2]:
                    horizontal[a[2]].add((min(a[1], b[1]), max(a[1], b[1])))
                else:
                    vertical[a[1]].add((min(a[2], b[2]), max(a[2], b[2])))
            word = "m1" if layer == 1 else "m2"
            for y, spans in horizontal.items():
                for u, v in runs(spans):
                    lines.append(f"{word} {net} c{u} t{y} c{v} t{y}")
            for c, spans in vertical.items():
                for u, v in runs(spans):
                    lines.append(f"{word} {net} c{c} {level(layer, c, u)} c{c} {level(layer, c, v)}")
        for c, y in sorted(vias):
            if y == 2 and c % 2 == 0 and NMOS[c] not in UNCONTACTED:
                lines.append(f"m1 {net} c{c} n c{c} t2")
            lines.append(f"via1 {net} c{c} t{y} horizontal")
    return lines


def main():
    grid = Grid()
    result = grid.solve()
    print("# Generated by tools/asdff_layout.py, which holds the placement; edit it there and run it again.")
    print(HEADER)
    print(device_row("nmos", NMOS, NMOS_WIDTHS))
    print(device_row("pmos", PMOS, PMOS_WIDTHS))
    print()
    print(FIXED)
    print("\n".join(statements(grid, result)))


if __name__ == "__main__":
    main()
