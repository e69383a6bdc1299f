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
import re
import sys

SEED = 6
ROUNDS = 600
# conflicts few enough to clear by rerouting their nets around all others
SETTLE = 12
SHIFT = 0.12        # um, the .sym file's shift
COLUMN = 0.255      # um, half the contacted poly pitch
PIN_OFFSET = 0.06   # um, the most a pin's vertical track may lie from its column
NARROW_PMOS = 420   # nm, the widest pmos under which a gate contact fits on t6

# the output inverters, the slave with its own clock inverter, the input nand, the master and the master's
# clock inverters, left to right
NMOS = ("Q S VSS S SB - QN SB VSS - S CM SN1 MB VSS CLK SN3 SB SN2 RN S - CM CLK VSS - "
        "DB RN DN1 D VSS CN MN2 RN MN1 MB MA CP DB - MB MA VSS - VSS CN CP - CN CLK VSS").split()
PMOS = ("Q S VDD S SB - QN SB VDD SB SP2 CM S MB SP1 CLK VDD - VDD RN S - CM CLK VDD - "
        "DB RN VDD D DB CN MA RN VDD MB MP1 CP MA - MB MA VDD - VDD CN CP - CN CLK VDD").split()
UNCONTACTED = {"SN1", "SN2", "SN3", "SP1", "SP2", "DN1", "MN1", "MN2", "MP1", "-"}
NMOS_WIDTHS = {1: "wo", 7: "wo", 11: "wm", 13: "wm", 27: "wd", 29: "wd", 37: "wd", 41: "wm", 45: "wm"}
PMOS_WIDTHS = {1: "wop", 7: "wop", 9: "wk", 11: "wk", 13: "ws", 15: "ws", 19: "wk", 27: "wd", 29: "wd", 31: "wd",
               33: "wk", 35: "wk", 37: "wk", 49: "wop"}
WIDE_PMOS = {0, 6, 16, 48, 50}
# columns whose diffusions in both rows are one net, joined by a Metal1 strip across the channel
VERTICALS = {0: "Q", 6: "QN"}
POLY_BARS = {"S": [1, 3], "SB": [7, 9]}
PINS = ("D", "RN", "CLK")
# the block's router reaches Q and QN through free Metal2 over one crossing of each pin
PIN_METAL2 = {(2, 0, 7): "Q", (2, 6, 6): "QN"}
# QN's pin lies left of its strip, over column 5
PIN_METAL1 = {(1, 5, 5): "QN", (1, 5, 6): "QN"}

HEADER = """cell asdff
pitches 27
shift 120

param wn 300       # nmos width, nm
param wp 600       # pmos width
param wo 500       # output nmos width
param wop 980      # output and clock inverter pmos width
param wm 500       # nmos width of the slave's clocked inverter, the master inverter and the clock buffer
param ws 840       # pmos width of the slave's clocked inverter
param wd 420       # width of the input nand and the master pass gate
param wk 420       # pmos width of the keepers and the clears

input D CLK RN
output Q QN
net CN CM CP DB MA MB S SB SN1 SN2 SN3 SP1 SP2 DN1 MN1 MN2 MP1
"""

FIXED = """poly S 1 3 t5
poly SB 7 9 t5
m1 Q c0 n c0 p
m1 QN c6 n c6 p
pin Q v0 t6 t7
pin QN v3 t5 t6
"""

COLUMNS = len(NMOS)
METAL1_LEVELS = range(2, 8)   # t2 is the nmos strips' level and t7 the pmos strips'
# Metal2 keeps clear of a power grid's Via1 pads on the rail lines, so t1 and t8 are not used
METAL2_LEVELS = range(2, 8)


def gate_levels(column):
    """A gate contact may sit on t6 only below narrow pmos, whose Activ ends high enough above it."""
    widths = {name: int(value) for name, value in re.findall(r"^param (\w+) (\d+)", HEADER, re.M)}
    # the devices beside it reach to the shared diffusions, so they must be narrow too
    near = [c for c in (column - 2, column, column + 2) if 0 < c < COLUMNS and PMOS[c] != "-"]
    narrow = all(widths[PMOS_WIDTHS.get(c, "wp")] <= NARROW_PMOS for c in near)
    return (3, 4, 5, 6) if narrow else (3, 4, 5)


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
        self.owner.update(PIN_METAL1)
        # a wire at t5 or t6 comes too close to the long strips of the output pmos
        for c in range(COLUMNS):
            if any(abs(c - w) <= 1 for w in WIDE_PMOS):
                for y in (5, 6):
                    if (1, c, y) not in self.owner:
                        self.blocked.add((1, c, y))
        self.terminals = self.find_terminals()
        self.nets = [k for k in self.terminals if k not in ("VSS", "VDD")]
        self.via_forbidden = set()
        self.pin_nodes = {}
        self.usage = collections.defaultdict(set)
        self.history = collections.defaultdict(float)
        self.hard = False

    def find_terminals(self):
        terminals = collections.defaultdict(list)
        for c in range(0, COLUMNS, 2):
            for net, y in ((NMOS[c], 2), (PMOS[c], 7)):
                if net not in UNCONTACTED and net not in ("VSS", "VDD") and c not in VERTICALS:
                    terminals[net].append([(1, c, y)])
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
                terminals[net].append([(1, c, y) for y in gate_levels(c) if (1, c, y) not in self.blocked])
        # a gate contact beside a strip of another net can never be used
        for net, ts in terminals.items():
            for t in ts:
                t[:] = [n for n in t if n[2] in (2, 7)
                        or all(self.owner.get((1, n[1] + dx, n[2])) in (None, net) for dx in (-1, 1))]
        for net in PINS:
            candidates = []
            for c in range(COLUMNS):
                offset, _ = nearest_track(c)
                if offset <= PIN_OFFSET:
                    for y in (3, 4, 5):
                        pair = [(1, c, y), (1, c, y + 1)]
                        if not all(m not in self.blocked and m not in self.owner for m in pair):
                            continue
                        # a pin's end beside another net's diffusion contact, which may carry a Via1 landing
                        ends = [(1, c + dx, level) for dx in (-1, 1) for level, reach in ((2, y), (7, y + 1)) if abs(level - reach) == 1]
                        if any(self.owner.get(m) not in (None, net, "VSS", "VDD") for m in ends):
                            continue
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
        if self.hard and others:
            return None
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
        """A pin's net needs a Metal2 wire, which the block's router reaches by Via2."""
        repaired = True
        for net in PINS:
            nodes, _, edges = result[net]
            if len({n for n in nodes if n[0] == 2}) >= 4:
                continue
            done = False
            for node in sorted(n for n in nodes if n[0] == 1 and 3 <= n[2] <= 7):
                _, x, y = node
                if not self.via_ok(node):
                    continue
                # four nodes along a track hold M2_d, where three leave it 0.002 um2 short
                runs = []
                for start in (x - 1, x - 2, x, x - 3):
                    run = [(2, start + k, y) for k in range(4)]
                    runs.append((run, run + [(2, start - 1, y), (2, start + 4, y)]))
                # or along the pin's column, the block's Metal2 direction
                for start in (y - 1, y, y - 2):
                    run = [(2, x, start + k) for k in range(3)]
                    sides = [(2, x + dx, r[2]) for r in run for dx in (-1, 1)]
                    runs.append((run, run + sides + [(2, x, start - 1), (2, x, start + 3)]))
                for run, around in runs:
                    if any(r[1] < 0 or r[1] >= COLUMNS or r[2] not in METAL2_LEVELS for r in run):
                        continue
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
            if not done and self.make_room(net, result):
                continue
            if not done:
                repaired = False
                for node in nodes:
                    if node[0] == 1:
                        for dx in (-2, -1, 0, 1, 2):
                            self.history[(2, node[1] + dx, node[2])] += 0.3
        return repaired

    def make_room(self, net, result):
        """Clears a Metal2 run over the pin's net by rerouting the nets on it around everything else."""
        nodes, _, edges = result[net]
        options = []
        for node in sorted(n for n in nodes if n[0] == 1 and 3 <= n[2] <= 7 and self.via_ok(n)):
            _, x, y = node
            for start in (x - 1, x, x - 2):
                run = [(2, start + k, y) for k in range(3)]
                around = run + [(2, start - 1, y), (2, start + 3, y)]
                if any(r[1] < 0 or r[1] >= COLUMNS or self.owner.get(r) not in (None, net) for r in around):
                    continue
                others = {o for r in around for o in self.usage.get(r, set())} - {net}
                options.append((len(others), node, run, others))
        for _, node, run, others in sorted(options):
            kept = {o: result[o] for o in others}
            kept_pins = {k: v for k, v in self.pin_nodes.items() if v in others}
            for o in others:
                self.unroute(o, result)
            for r in run:
                self.usage[r].add(net)
            rerouted = {}
            self.hard = True
            for o in sorted(others):
                routed = self.route(o, 1.0)
                if routed is None:
                    break
                rerouted[o] = routed
                for n in routed[0]:
                    self.usage[n].add(o)
            self.hard = False
            if len(rerouted) == len(others) and not self.conflicts():
                result.update(rerouted)
                nodes.update(run)
                edges.add((node, (2, node[1], node[2])))
                for a, b in zip(run, run[1:]):
                    edges.add((a, b))
                return True
            for o, routed in rerouted.items():
                self.unroute(o, {o: routed})
            for r in run:
                self.usage[r].discard(net)
            for o, (kept_nodes, _, _) in kept.items():
                for n in kept_nodes:
                    self.usage[n].add(o)
            self.pin_nodes.update(kept_pins)
        return False

    def unroute(self, net, result):
        for node in result[net][0]:
            self.usage[node].discard(net)
        for node in [k for k, v in self.pin_nodes.items() if v == net]:
            del self.pin_nodes[node]

    def settle(self, result, present):
        """Reroutes each net in a conflict around every other net, keeping the route only where that clears it."""
        for net in sorted({n for node in self.conflicts() for n in self.usage[node]}):
            if net not in result:
                continue
            before = len(self.conflicts())
            kept = result[net]
            kept_pins = {k: v for k, v in self.pin_nodes.items() if v == net}
            self.unroute(net, result)
            self.hard = True
            routed = self.route(net, present)
            self.hard = False
            if routed is not None:
                for node in routed[0]:
                    self.usage[node].add(net)
                if len(self.conflicts()) < before:
                    result[net] = routed
                    continue
                self.unroute(net, {net: routed})
            for node in kept[0]:
                self.usage[node].add(net)
            self.pin_nodes.update(kept_pins)
        return self.conflicts()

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
            if bad and len(bad) <= SETTLE:
                bad = self.settle(result, present)
            if not bad:
                area = self.repair_area(result)
                pins = self.repair_pins(result)
                # making room for a pin reroutes other nets, whose stubs are then due again
                area = self.repair_area(result) and area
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
