"""Small xschem sheet builder with a geometry check, for redrawing bootstrap_switch.sch."""
import collections
import re
import sys

# the grid schematic and its xschem netlist, from the command line
ORIGINAL = open(sys.argv[1]).read()
PORTS = ['vdd', 'vss', 'clk', 'in', 'out', 'vbn', 'vbp', 'pd', 'ready', 'dummy', 'biased']

# device symbol and attribute string, exactly as in the original
DEVICES = {}
for m in re.finditer(r'^C \{(sg13g2_pr/[^}]+|capa\.sym)\} \S+ \S+ \S+ \S+ \{(.*)\}$', ORIGINAL, re.M):
    name = re.search(r'name=(\S+)', m[2])[1]
    DEVICES[name] = (m[1], m[2])

# terminal nets from the netlist of the original drawing
NETS = {}
for line in open(sys.argv[2]):
    words = line.split()
    if not words or words[0].startswith(('*', '.')):
        continue
    name = words[0][1:] if words[0].startswith('X') else words[0]
    count = 4 if 'mos' in DEVICES[name][0] else 2
    NETS[name] = words[1:1 + count]

ORIGINAL_TEXTS = re.findall(r'^T \{(.*)\} \S+ \S+ \S+ \S+ \S+ \S+ \{\}$', ORIGINAL, re.M)


def pin_places(sym, x, y):
    if 'pmos' in sym:
        return {'D': (x + 20, y + 30), 'G': (x - 20, y), 'S': (x + 20, y - 30), 'B': (x + 20, y)}
    if 'nmos' in sym:
        return {'D': (x + 20, y - 30), 'G': (x - 20, y), 'S': (x + 20, y + 30), 'B': (x + 20, y)}
    return {'P': (x, y - 30), 'M': (x, y + 30)}


def pin_order(sym):
    return ['D', 'G', 'S', 'B'] if 'mos' in sym else ['P', 'M']


class Sheet:
    def __init__(self):
        self.lines = []          # output lines in order
        self.wires = []          # [x1, y1, x2, y2, net]
        self.pins = []           # (x, y, net, kind, owner)
        self.placed = {}         # device name -> (x, y)
        self.texts = []          # (text, x, y, size, flip)
        self.label_count = 0
        self.devpins = {}        # device name -> {pin: (x, y)}
        self.section = 0

    # placement
    def raw(self, line):
        self.lines.append(line)

    def dev(self, name, x, y):
        sym, attrs = DEVICES[name]
        assert name not in self.placed, name
        self.placed[name] = (x, y)
        self.lines.append(f'C {{{sym}}} {x} {y} 0 0 {{{attrs}}}')
        places = pin_places(sym, x, y)
        for pin, net in zip(pin_order(sym), NETS[name]):
            self.pins.append((*places[pin], net, 'dev', f'{name}.{pin}'))
        self.devpins[name] = places
        return places

    def _label(self, sym, x, y, net, rot=0, flip=0):
        self.label_count += 1
        self.lines.append(f'C {{{sym}}} {x} {y} {rot} {flip} {{name=l{self.label_count} lab={net}}}')
        kind = 'lab_wire' if sym == 'lab_wire.sym' else 'lab_pin'
        self.pins.append((x, y, net, kind, f'l{self.label_count}'))

    def lab_pin(self, point, net, flip=0):
        self._label('lab_pin.sym', point[0], point[1], net, 0, flip)

    def lab_wire(self, point, net):
        self._label('lab_wire.sym', point[0], point[1], net)

    def wire(self, net, *points):
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            assert x1 == x2 or y1 == y2, (net, points)
            assert (x1, y1) != (x2, y2), (net, points)
            self.wires.append([x1, y1, x2, y2, net, self.section])

    def text(self, text, x, y, size=0.2, flip=0):
        self.texts.append((text, x, y, size, flip))
        self.lines.append(f'T {{{text}}} {x} {y} 0 {flip} {size} {size} {{}}')

    def gap(self):
        self.lines.append(('wires', self.section))
        self.lines.append('')
        self.section += 1

    # common shapes
    def rail(self, point, net, dy):
        end = (point[0], point[1] + dy)
        self.wire(net, point, end)
        self.lab_pin(end, net)

    def body(self, name):
        places = self.devpins[name]
        net = NETS[name][3]
        self.lab_pin(places['B'], net, flip=1)

    def tie(self, name, pin):
        """Body tied by a wire to the source or drain of its own device."""
        places = self.devpins[name]
        net = NETS[name][3]
        self.wire(net, places['B'], places[pin])

    # output
    def render(self):
        self.split_wires()
        out = ['v {xschem version=3.4.8RC file_version=1.3}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
        lines = self.lines + [('wires', self.section)]
        for line in lines:
            if isinstance(line, tuple):
                for x1, y1, x2, y2, net, section in self.wires:
                    if section == line[1]:
                        out.append(f'N {x1} {y1} {x2} {y2} {{lab={net}}}')
            else:
                out.append(line)
        while out[-1] == '':
            out.pop()
        return '\n'.join(out) + '\n'

    # checks
    def points(self):
        result = collections.defaultdict(set)
        for x, y, net, kind, owner in self.pins:
            result[(x, y)].add(net)
        for x1, y1, x2, y2, net, _ in self.wires:
            result[(x1, y1)].add(net)
            result[(x2, y2)].add(net)
        return result

    @staticmethod
    def inside(wire, point):
        x1, y1, x2, y2 = wire[:4]
        x, y = point
        if x1 == x2 == x:
            return min(y1, y2) < y < max(y1, y2)
        if y1 == y2 == y:
            return min(x1, x2) < x < max(x1, x2)
        return False

    def split_wires(self):
        changed = True
        while changed:
            changed = False
            points = self.points()
            for index, wire in enumerate(self.wires):
                for point, nets in points.items():
                    if self.inside(wire, point) and wire[4] in nets:
                        x1, y1, x2, y2, net, section = wire
                        self.wires[index] = [x1, y1, *point, net, section]
                        self.wires.append([*point, x2, y2, net, section])
                        changed = True
                        break
                if changed:
                    break

    def check(self, verbose=True):
        errors = []
        self.split_wires()
        points = self.points()

        # one net per point
        for point, nets in points.items():
            if len(nets) > 1:
                errors.append(f'short at {point}: {sorted(nets)}')

        # nothing of another net on a wire
        for wire in self.wires:
            for point, nets in points.items():
                if self.inside(wire, point) and wire[4] not in nets:
                    errors.append(f'{sorted(nets)} touches wire {wire}')

        # collinear overlaps
        for i, a in enumerate(self.wires):
            for b in self.wires[i + 1:]:
                if a[0] == a[2] == b[0] == b[2]:
                    lo = max(min(a[1], a[3]), min(b[1], b[3]))
                    hi = min(max(a[1], a[3]), max(b[1], b[3]))
                    if lo < hi:
                        errors.append(f'overlap {a} {b}')
                elif a[1] == a[3] == b[1] == b[3]:
                    lo = max(min(a[0], a[2]), min(b[0], b[2]))
                    hi = min(max(a[0], a[2]), max(b[0], b[2]))
                    if lo < hi:
                        errors.append(f'overlap {a} {b}')

        # dangling wire ends
        ends = collections.Counter()
        for x1, y1, x2, y2, net, _ in self.wires:
            ends[(x1, y1)] += 1
            ends[(x2, y2)] += 1
        pin_points = {(x, y) for x, y, *_ in self.pins}
        for point, count in ends.items():
            if count == 1 and point not in pin_points:
                errors.append(f'dangling wire end at {point}')

        # connectivity
        parent = {}

        def find(a):
            parent.setdefault(a, a)
            while parent[a] != a:
                parent[a] = parent[parent[a]]
                a = parent[a]
            return a

        for x1, y1, x2, y2, net, _ in self.wires:
            parent[find((x1, y1))] = find((x2, y2))
        groups = collections.defaultdict(list)
        for x, y, net, kind, owner in self.pins:
            groups[(net, find((x, y)))].append((kind, owner))
        wired = {find((x1, y1)) for x1, y1, *_ in self.wires}
        by_net = collections.defaultdict(list)
        for (net, root), members in groups.items():
            by_net[net].append((root, members))
        for net, comps in by_net.items():
            if net in PORTS:
                for root, members in comps:
                    kinds = {k for k, _ in members}
                    if 'lab_pin' not in kinds:
                        errors.append(f'port {net}: group without a label {members}')
                    if kinds == {'lab_pin'} and root in wired:
                        pass
            else:
                if len(comps) != 1:
                    errors.append(f'inner net {net} in {len(comps)} pieces: {[m for _, m in comps]}')
                for root, members in comps:
                    kinds = {k for k, _ in members}
                    if 'lab_wire' not in kinds:
                        errors.append(f'inner net {net} has no lab_wire')
                    if 'lab_pin' in kinds:
                        errors.append(f'inner net {net} uses lab_pin')
        # device pins that touch nothing
        for x, y, net, kind, owner in self.pins:
            if kind != 'dev':
                continue
            others = [p for p in self.pins if (p[0], p[1]) == (x, y) and p[4] != owner]
            if (x, y) not in ends and not others:
                errors.append(f'{owner} ({net}) is not connected')

        missing = set(DEVICES) - set(self.placed)
        if missing:
            errors.append(f'devices not placed: {sorted(missing)}')
        texts = [t[0] for t in self.texts]
        for text in ORIGINAL_TEXTS:
            if text not in texts:
                errors.append(f'text dropped: {text}')

        # crossings of wire interiors
        crossings = []
        for a in self.wires:
            for b in self.wires:
                if a[0] == a[2] and b[1] == b[3]:
                    x, y = a[0], b[1]
                    if min(a[1], a[3]) < y < max(a[1], a[3]) and min(b[0], b[2]) < x < max(b[0], b[2]):
                        crossings.append((x, y, a[4], b[4]))
                        if a[4] == b[4]:
                            errors.append(f'same-net crossing of {a[4]} at {(x, y)}')
        if verbose:
            for e in errors:
                print('ERROR', e)
            print(f'{len(self.wires)} wires, {len(crossings)} crossings, {len(errors)} errors')
        return errors, crossings


# rough text boxes, in schematic units
CHAR = 29.0   # width of one character per unit of text size
LINE = 60.0   # height of one line per unit of text size


def text_box(text, x, y, size, flip):
    width = len(text) * CHAR * size
    height = LINE * size
    return (x - width, y, x, y + height) if flip else (x, y, x + width, y + height)


def boxes_overlap(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def segment_hits_box(wire, box):
    x1, y1, x2, y2 = wire[:4]
    return boxes_overlap((min(x1, x2) - 1, min(y1, y2) - 1, max(x1, x2) + 1, max(y1, y2) + 1), box)


def layout_check(sheet):
    """List comment texts that overlap wires, devices, labels or each other."""
    obstacles = []
    for name, (x, y) in sheet.placed.items():
        sym = DEVICES[name][0]
        if 'mos' in sym:
            obstacles.append((f'device {name}', (x - 40, y - 32, x + 72, y + 33)))
        elif 'cmim' in sym:
            obstacles.append((f'device {name}', (x - 75, y - 32, x + 65, y + 32)))
        else:
            obstacles.append((f'device {name}', (x - 5, y - 32, x + 45, y + 32)))
    for x, y, net, kind, owner in sheet.pins:
        if kind == 'lab_pin' and owner != 'port':
            line = [l for l in sheet.lines if isinstance(l, str) and f'{{name={owner} ' in l][0]
            flip = line.split()[5] == '1'
            width = len(net) * 9.5 + 8
            box = (x, y - 10, x + width, y + 6) if flip else (x - width, y - 10, x, y + 6)
            obstacles.append((f'label {net}', box))
        elif kind == 'lab_wire':
            width = len(net) * 8 + 4
            obstacles.append((f'wire label {net}', (x - width, y - 13, x, y)))
    problems = []
    boxes = [(t, text_box(*t)) for t in sheet.texts]
    for index, (t, box) in enumerate(boxes):
        for wire in sheet.wires:
            if segment_hits_box(wire, box):
                problems.append(f'text "{t[0][:40]}" at {t[1:3]} crosses wire {wire}')
        for what, other in obstacles:
            if boxes_overlap(box, other):
                problems.append(f'text "{t[0][:40]}" at {t[1:3]} overlaps {what}')
        for u, other in boxes[index + 1:]:
            if boxes_overlap(box, other):
                problems.append(f'text "{t[0][:40]}" at {t[1:3]} overlaps text "{u[0][:40]}"')
    return problems
