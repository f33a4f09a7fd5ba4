import os
import sys

KIT = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'ihp-sg13g2', 'libs.tech', 'klayout', 'python')
sys.path[0:0] = [KIT, os.path.join(KIT, 'pycell4klayout-api', 'source', 'python')]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers the library SG13_dev

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
VIA3 = (49, 0)
VIA4 = (66, 0)
TOPVIA1 = (125, 0)
PSD = (14, 0)
NWELL = (31, 0)
THICKOX = (44, 0)
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

# VIAS
# Lower metal, cut and upper metal of each via, as half width and half height.
VIAS = {
    'via1': ((METAL1, 0.145, 0.105), (VIA1, 0.095, 0.095), (METAL2, 0.145, 0.1)),
    'via2': ((METAL2, 0.145, 0.1), (VIA2, 0.095, 0.095), (METAL3, 0.1, 0.145)),
    'via3': ((METAL3, 0.1, 0.145), (VIA3, 0.095, 0.095), (METAL4, 0.15, 0.15)),
    'via4': ((METAL4, 0.15, 0.15), (VIA4, 0.095, 0.095), (METAL5, 0.35, 0.31)),
    'topvia1': ((METAL5, 0.35, 0.31), (TOPVIA1, 0.21, 0.21), (TOPMETAL1, 0.82, 0.82)),
}

# PITCHES AND CLEARANCES
GRID = 0.005
TRACK = 0.42            # Metal2 and Metal3 line pitch, 0.2 wide
STRIP = 0.38            # source/drain strip between two gates of a PCell
ACTIVE_GAP = 0.21       # Act.b
TIE_WIDTH = 1.0         # ntap1 narrower than 1 um fails NBL.a


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Finger:
    """One gate finger of a device, or a dummy when device is None."""

    def __init__(self, device, source, drain, gate, kind, width, length):
        self.device = device
        self.source = source
        self.drain = drain
        self.gate = gate
        self.kind = kind
        self.width = width
        self.length = length
        self.x = None
        self.y = None


def dummy_like(finger):
    return Finger(None, None, None, None, finger.kind, finger.width, finger.length)


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.spine_reach = {}
        self.fingers = []

    def box(self, layer, x0, y0, x1, y1):
        shape = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.top.shapes(self.layout.layer(*layer)).insert(shape)

    def device(self, name, params, x, y, rotation=0):
        cell = self.layout.create_cell(name, 'SG13_dev', params)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, False, snap(x), snap(y))))
        return cell

    def contact(self, x, y):
        self.box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    def via(self, name, x, y):
        for layer, half_width, half_height in VIAS[name]:
            self.box(layer, x - half_width, y - half_height, x + half_width, y + half_height)

    def line(self, net, y, xs, spines):
        """Metal4 line at y through every x in xs, down to the net's spine."""
        reach = list(xs) + [spines[net]]
        self.via('via3', spines[net], y)
        low, high = self.spine_reach.get(net, (y, y))
        self.spine_reach[net] = (min(low, y), max(high, y))
        self.box(METAL4, min(reach) - 0.2, y - 0.15, max(reach) + 0.2, y + 0.15)

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(*TEXT[layer])).insert(db.DText(text, db.DTrans(snap(x), snap(y))))

    def track(self, net, y, xs, spines):
        """Metal2 line at y through every x in xs, carried on to the net's spine."""
        reach = list(xs)
        if net in spines:
            reach.append(spines[net])
            self.via('via2', spines[net], y)
            low, high = self.spine_reach.get(net, (y, y))
            self.spine_reach[net] = (min(low, y), max(high, y))
        # a track that only joins a via to its spine still needs M2.d's area
        low, high = min(reach) - 0.2, max(reach) + 0.2
        if high - low < 0.75:
            low, high = (low + high) / 2 - 0.375, (low + high) / 2 + 0.375
        self.box(METAL2, low, y - 0.1, high, y + 0.1)

    def spines(self, spines):
        for net, (low, high) in self.spine_reach.items():
            x = spines[net]
            middle, half = (low + high) / 2, max(0.5, (high - low) / 2 + 0.2)
            self.box(METAL3, x - 0.1, middle - half, x + 0.1, middle + half)

    def save(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)


# ROWS OF FINGERS

def pitch(length):
    return snap(length + STRIP)


def segments(fingers, dummies):
    """Split a row into diffusions. Neighbouring fingers share a strip
    whenever its net allows. With dummies true a dummy at either end shares
    the end strip and takes its net on all three terminals, so LVS drops it;
    with dummies a net name each dummy has a diffusion of its own on that
    net."""
    result = []
    for index, finger in enumerate(fingers):
        current = result[-1] if result else None
        same = current and (current['kind'], current['width'], current['length']) == \
            (finger.kind, finger.width, finger.length)
        if same and current['strips'][-1] in (finger.source, finger.drain):
            other = finger.drain if current['strips'][-1] == finger.source else finger.source
            current['strips'].append(other)
            current['fingers'].append(finger)
            continue

        # start with the strip that the next finger cannot share
        first, second = finger.source, finger.drain
        following = fingers[index + 1] if index + 1 < len(fingers) else None
        if following and finger.source in (following.source, following.drain) \
                and finger.drain not in (following.source, following.drain):
            first, second = finger.drain, finger.source
        result.append({'kind': finger.kind, 'width': finger.width, 'length': finger.length,
                       'strips': [first, second], 'fingers': [finger]})

    if isinstance(dummies, str):
        ends = []
        for finger in (fingers[0], fingers[-1]):
            dummy = dummy_like(finger)
            dummy.source = dummy.drain = dummy.gate = dummies
            ends.append({'kind': dummy.kind, 'width': dummy.width, 'length': dummy.length,
                         'strips': [dummies, dummies], 'fingers': [dummy]})
        result = ends[:1] + result + ends[1:]
    elif dummies:
        head, tail = result[0], result[-1]
        left, right = dummy_like(head['fingers'][0]), dummy_like(tail['fingers'][-1])
        left.source = left.drain = left.gate = head['strips'][0]
        right.source = right.drain = right.gate = tail['strips'][-1]
        head['strips'].insert(0, head['strips'][0])
        head['fingers'].insert(0, left)
        tail['strips'].append(tail['strips'][-1])
        tail['fingers'].append(right)
    return result


def size(value):
    return '{:g}u'.format(round(value, 4))


def gate_runs(part):
    """Runs of neighbouring fingers on one gate net. A dummy joins a run of its
    own net, and a diode-connected device has its drains tied up to the bar."""
    runs = []
    for index, finger in enumerate(part['fingers']):
        if runs and runs[-1]['net'] == finger.gate and (finger.device or runs[-1]['active']):
            runs[-1]['last'] = index
            runs[-1]['active'] |= finger.device is not None
        else:
            runs.append({'net': finger.gate, 'first': index, 'last': index, 'active': finger.device is not None})
    strips = part['strips']
    for number, run in enumerate(runs):
        if run['active']:
            low = run['first'] + (1 if number > 0 else 0)
            high = run['last'] + (0 if number < len(runs) - 1 else 1)
            run['tied'] = [n for n in range(low, high + 1) if strips[n] == run['net']]
        else:
            run['tied'] = [0 if run['first'] == 0 else len(part['fingers'])]
    return runs


class Row:
    """A row of fingers on Metal2 tracks: sources and drains over the active
    area and below it, gates above it. order ranks the nets for the tracks,
    and None in it leaves a track free."""

    def __init__(self, fingers, dummies=False, order=(), mirror=False):
        if mirror:
            # split as the partner row reads, so that the breaks mirror too
            self.parts = segments(fingers[::-1], dummies)[::-1]
            for part in self.parts:
                part['strips'].reverse()
                part['fingers'].reverse()
        else:
            self.parts = segments(fingers, dummies)
        self.height = max(part['width'] for part in self.parts)
        lowest = min(part['width'] for part in self.parts)
        rank = {net: index for index, net in enumerate(order) if net}

        nets, gates = [], []
        for part in self.parts:
            part['runs'] = gate_runs(part)
            tied = [n for run in part['runs'] if run['active'] for n in run['tied']]
            part['tracked'] = [n for n in range(len(part['strips'])) if n not in tied]
            for n in part['tracked']:
                if part['strips'][n] not in nets:
                    nets.append(part['strips'][n])
            for run in part['runs']:
                if run['active'] and run['net'] not in gates:
                    gates.append(run['net'])
        slots = [net for net in order if net is None or net in nets]
        slots += sorted(net for net in nets if net not in slots)
        gates.sort(key=lambda net: rank.get(net, len(rank)))
        over = int((lowest - 0.305) / TRACK) + 1
        self.strip_track = {}
        for index, net in enumerate(slots):
            if net is not None:
                self.strip_track[net] = snap(0.2 + TRACK * index) if index < over \
                    else snap(-0.45 - TRACK * (index - over))
        self.gate_track = {net: snap(self.height + 0.4 + TRACK * index) for index, net in enumerate(gates)}

        self.anchor = None
        self.bottom = min([-0.18] + [y - 0.1 for y in self.strip_track.values()])
        self.top = max([self.height + 0.55] + [y + 0.1 for y in self.gate_track.values()])
        self.width = sum(active_width(part) for part in self.parts) + ACTIVE_GAP * (len(self.parts) - 1)

    def offset(self, finger):
        """Distance from the row's left edge to the centre of a finger."""
        x = 0.0
        for part in self.parts:
            if finger in part['fingers']:
                return x + 0.34 + part['fingers'].index(finger) * pitch(part['length']) + part['length'] / 2
            x += active_width(part) + ACTIVE_GAP
        raise ValueError('finger not in row')

    def left(self):
        """Left edge that centres the row, or its anchor finger, in the cell."""
        if self.anchor:
            return snap((LEFT + RIGHT) / 2 - self.offset(self.anchor))
        return snap(LEFT + (RIGHT - LEFT - self.width) / 2)

    def draw(self, canvas, x, y, spines):
        reach = {}
        gate_reach = {}
        for part in self.parts:
            step = pitch(part['length'])
            length = part['length']
            count = len(part['fingers'])
            name = 'pmosHV' if part['kind'] == 'p' else 'nmosHV'
            canvas.device(name, {'w': size(part['width'] * count), 'l': size(length), 'ng': str(count)}, x, y)
            top = y + part['width']

            # source and drain strips
            for index in part['tracked']:
                net = part['strips'][index]
                centre = x + 0.15 + index * step
                level = y + self.strip_track[net]
                if level < y:
                    canvas.box(METAL1, centre - 0.08, level, centre + 0.08, y + 0.1)
                elif part['width'] < 0.6:
                    # a short strip and its via pad alone fall under M1.d
                    canvas.box(METAL1, centre - 0.08, y - 0.35, centre + 0.08, y + 0.1)
                canvas.via('via1', centre, level)
                reach.setdefault(net, []).append(centre)

            # gates, one bar for each run
            for index, finger in enumerate(part['fingers']):
                finger.x, finger.y = x + 0.34 + index * step + length / 2, y + part['width'] / 2
                if finger.device:
                    canvas.fingers.append(finger)
            for run in part['runs']:
                centres = [x + 0.34 + n * step + length / 2 for n in range(run['first'], run['last'] + 1)]
                strips = [x + 0.15 + n * step for n in run['tied']]
                for centre in centres:
                    canvas.box(GATPOLY, centre - length / 2, top, centre + length / 2, top + 0.3)
                    canvas.contact(centre, top + 0.4)
                canvas.box(GATPOLY, centres[0] - length / 2, top + 0.25, centres[-1] + length / 2, top + 0.55)
                for strip in strips:
                    canvas.box(METAL1, strip - 0.08, top - 0.1, strip + 0.08, top + 0.4)
                canvas.box(METAL1, min([centres[0] - length / 2] + [s - 0.08 for s in strips]), top + 0.27,
                           max([centres[-1] + length / 2] + [s + 0.08 for s in strips]), top + 0.53)
                if not run['active']:
                    continue
                centre = centres[len(centres) // 2]
                level = y + self.gate_track[run['net']]
                if abs(level - (top + 0.4)) > 0.001:
                    canvas.box(METAL1, centre - 0.08, top + 0.4, centre + 0.08, level)
                canvas.via('via1', centre, level)
                gate_reach.setdefault(run['net'], []).append(centre)
            x += active_width(part) + ACTIVE_GAP

        for net, xs in reach.items():
            canvas.track(net, y + self.strip_track[net], xs, spines)
        for net, xs in gate_reach.items():
            canvas.track(net, y + self.gate_track[net], xs, spines)


def active_width(part):
    return snap(len(part['fingers']) * pitch(part['length']) + 0.3)


def tie_row(canvas, kind, left, right, y, net, spines):
    """A substrate or n-well tie along a row, 1 um high, with its own track."""
    length = snap(right - left)
    canvas.device('ntap1' if kind == 'n' else 'ptap1', {'w': size(TIE_WIDTH), 'l': size(length)},
                  left + length, y, rotation=1)
    count = max(2, int(length / 8))
    xs = [left + 0.5 + (length - 1.0) * n / (count - 1) for n in range(count)]
    for x in xs:
        canvas.via('via1', x, y + 0.5)
    canvas.track(net, y + 0.5, xs, spines)


# COMMON CENTROID

def spread(counts):
    """Interleave items evenly: the j-th of n sits at (j + 1/2) / n of the way."""
    keyed = []
    for order, (item, count) in enumerate(counts):
        keyed += [((j + 0.5) / count, order, item) for j in range(count)]
    return [item for _, _, item in sorted(keyed, key=lambda entry: entry[:2])]


def mirrored_lengths(total, rows):
    """Row lengths that read the same from either end, or None."""
    base, extra = divmod(total, rows)
    lengths = [base] * rows
    if extra % 2 and not rows % 2:
        return None
    if extra % 2:
        lengths[rows // 2] += 1
        extra -= 1
    middle = (rows - 1) / 2
    order = sorted(range(rows // 2), key=lambda r: middle - r)
    for r in order[:extra // 2]:
        lengths[r] += 1
        lengths[rows - 1 - r] += 1
    return lengths


def mirrored_groups(rows, most):
    """Sizes of the groups of rows between tie rows, the same from either end."""
    count = -(-rows // most)
    while True:
        sizes = mirrored_lengths(rows, count)
        if sizes and max(sizes) <= most:
            return sizes
        count += 1


def centroids(fingers):
    table = {}
    for finger in fingers:
        table.setdefault(finger.device, []).append((finger.x, finger.y))
    return {name: (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points), len(points))
            for name, points in table.items()}


# FLOORPLAN

LEFT, RIGHT = 1.5, 138.5        # rows; the cell is 140 um wide with its well and oxide margins


def spine_positions(nets, left=LEFT + 2.0, right=RIGHT - 2.0):
    """Metal3 spines spread evenly from left to right, by default 2 um in
    from either row edge."""
    step = (right - left) / (len(nets) - 1)
    return {net: snap(left + step * index) for index, net in enumerate(nets)}


class Stack:
    """Places rows upwards, each centred between LEFT and RIGHT."""

    def __init__(self, canvas, spines, y):
        self.canvas = canvas
        self.spines = spines
        self.top = y
        self.after_tie = True

    def row(self, row, x=None):
        """Place a row above the last, centred unless its left edge x is given."""
        gap = 0.45 if self.after_tie else 0.3
        y = snap(self.top + gap - row.bottom)
        row.draw(self.canvas, row.left() if x is None else x, y, self.spines)
        self.top = y + row.top
        self.after_tie = False
        return y

    def tie(self, kind, net, gap=0.45, left=LEFT, right=RIGHT):
        y = snap(self.top + gap)
        tie_row(self.canvas, kind, left, right, y, net, self.spines)
        self.top = y + TIE_WIDTH
        self.after_tie = True
        return y


def interleaved(units, centre, filler, count, nets, kind, unit, order, dummy):
    """Rows of a device with its slices between rows of its replica, the
    fewest that fit the width. Both the pattern of rows and the sequence of
    fingers read the same from either end, so every device keeps its
    centroid in the middle of the array. The odd fingers in centre go to the
    middle of the central replica row, the second one on the centre."""
    half = [label for item in spread(units) for label in item]
    family = half + half[::-1]
    for total in range(3, count + len(family), 2):
        for own in range(2, total, 2):
            places = [int(round((j + 0.5) * total / own - 0.5)) for j in range(own)]
            if len(set(places)) < own or sorted(total - 1 - p for p in places) != places:
                continue
            own_lengths = mirrored_lengths(len(family), own)
            filler_lengths = mirrored_lengths(count, total - own)
            if not own_lengths or not filler_lengths:
                continue
            rows, start = [], 0
            for index in range(total):
                if index in places:
                    length = own_lengths.pop(0)
                    labels = family[start:start + length]
                    start += length
                else:
                    labels = [filler] * filler_lengths.pop(0)
                if index == total // 2:
                    labels[len(labels) // 2:len(labels) // 2] = centre
                fingers = [Finger(label, *nets[label], kind, *unit) for label in labels]
                rows.append(Row(fingers, dummies=dummy, order=order, mirror=index > total // 2))
                if index == total // 2:
                    rows[-1].anchor = fingers[len(labels) // 2]
            if max(row.width for row in rows) <= RIGHT - LEFT:
                return rows
    raise ValueError('no row count fits')


def dummy_row(rows, kind, unit, net):
    step = pitch(unit[1])
    count = int((max(row.width for row in rows) - 0.3) / step)
    return Row([Finger('dummy', net, net, net, kind, *unit) for _ in range(count)])


def implant(canvas, tie, bottom, top):
    """One pSD over a group of PMOS rows, which are too close for pSD.b."""
    if tie == 'n':
        canvas.box(PSD, LEFT - 0.18, bottom - 0.4, RIGHT + 0.18, top + 0.4)


def place_array(stack, rows, dummy, tie, net, most):
    """Dummy rows at both ends and tie rows between groups of at most most
    rows. Row pitches are taken in mirrored pairs, so that the gate centres
    of every row stay point-symmetric about the middle of the array."""
    everything = [dummy] + rows + [dummy]
    sizes = mirrored_groups(len(everything), most)
    breaks = [sum(sizes[:n]) for n in range(1, len(sizes))]
    base = stack.top + 0.45 - dummy.bottom
    previous = None
    first = base
    for index, row in enumerate(everything):
        if previous is not None:
            span = max(previous.top - row.bottom, row.top - previous.bottom)
            if index in breaks:
                level = snap(base + previous.top + (span - previous.top + row.bottom + 0.9) / 2)
                tie_row(stack.canvas, tie, LEFT, RIGHT, level, net, stack.spines)
                implant(stack.canvas, tie, first, base + previous.height)
                base += span + 0.9 + TIE_WIDTH
                first = snap(base)
            else:
                base += span + 0.3
        base = snap(base)
        row.draw(stack.canvas, row.left(), base, stack.spines)
        previous = row
    implant(stack.canvas, tie, first, base + previous.height)
    stack.top = base + dummy.top
    stack.after_tie = False


# PASSIVES

CAP_GAP = 3.0           # MIM to MIM: both plate margins, Metal5 space and the top plates' own space
LINE = 1.2              # Metal4 line pitch under the MIMs, wide to keep the switched plates apart


def capacitors(canvas, rows, y, spines):
    """Rows of MIM squares, each above a channel of Metal4 lines, one line a
    net. A square's bottom plate drops to its line near its left corner and
    its top plate near its right one, through TopVia1 beside the MIM."""
    floor = y
    for number, row in enumerate(rows):
        nets = []
        for _, _, top, _ in row:
            if top not in nets:
                nets.append(top)
        tops = len(nets)
        for _, _, _, bottom in row:
            if bottom not in nets:
                nets.append(bottom)

        # the lowest line clears the plates below, the lowest top pad their TopMetal1
        clear = 0.5 if number == 0 else 1.2
        pads = 0.5 if number == 0 else 1.655
        base = snap(floor + max(1.51 + LINE * (len(nets) - 1) + 0.31 + clear, 1.51 + LINE * (tops - 1) + 0.82 + pads))
        level = {net: snap(base - 1.51 - LINE * index) for index, net in enumerate(nets)}

        width = sum(side for _, side, _, _ in row) + CAP_GAP * (len(row) - 1)
        x = LEFT + (RIGHT - LEFT - width) / 2
        reach = {}
        for name, side, top, bottom in row:
            x = snap(x)
            canvas.device('cmim', {'w': size(side), 'l': size(side)}, x, base)
            left, right = x + 1.0, x + side - 1.4
            canvas.box(METAL5, left - 0.35, level[bottom], left + 0.35, base - 0.3)
            canvas.via('via4', left, level[bottom])
            canvas.box(TOPMETAL1, right - 0.82, level[top], right + 0.82, base + 0.5)
            canvas.via('topvia1', right, level[top])
            canvas.via('via4', right, level[top])
            reach.setdefault(bottom, []).append(left)
            reach.setdefault(top, []).append(right)
            x += side + CAP_GAP
        for net, xs in reach.items():
            canvas.line(net, level[net], xs, spines)
        floor = base + max(side for _, side, _, _ in row)
    return floor


def resistor(canvas, name, params, x, y, nets, spines, offsets):
    """A resistor PCell turned on its side, its two heads taken to Metal2
    tracks, each head first moved by its offset on Metal1."""
    cell = canvas.device(name, params, x, y, rotation=1)
    heads = []
    index = canvas.layout.layer(8, 2)
    for shape in cell.shapes(index).each():
        box = shape.dbbox()
        heads.append((snap(x - box.center().y), snap(y + box.center().x)))
    heads.sort()
    for (hx, hy), net, offset in zip(heads, nets, offsets):
        if offset:
            canvas.box(METAL1, hx - 0.08, min(hy, hy + offset), hx + 0.08, max(hy, hy + offset))
        canvas.via('via1', hx, hy + offset)
        canvas.track(net, hy + offset, [hx], spines)


def well_gap(stack, gap):
    """Move up by gap before the next tie, as the well rules need."""
    stack.top += gap - 0.45


def report_centroids(canvas, groups):
    table = centroids([f for f in canvas.fingers if f.device != 'dummy'])
    for group in groups:
        members = [table[name] for name in group]
        total = sum(n for _, _, n in members)
        cx = sum(x * n for x, _, n in members) / total
        cy = sum(y * n for _, y, n in members) / total
        for name in group:
            x, y, n = table[name]
            print('%-5s %4d fingers, centroid %+.3f %+.3f um from the array centre' % (name, n, x - cx, y - cy))


# PLOTS

def plot(gds, png, width=520):
    """Render a cell headless in the kit's layer colours."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config('background-color', '#ffffff')
    view.set_config('grid-visible', 'false')
    view.load_layout(gds)
    view.load_layer_props(os.path.join(KIT, '..', 'tech', 'sg13g2.lyp'))
    view.max_hier()
    box = view.cellview(0).cell.dbbox().enlarged(1.0, 1.0)
    view.zoom_box(box)
    view.save_image(png, width, int(width * box.height() / box.width()))


# SCRIPTS

def main(name, draw, groups=()):
    """Write the cell into the folder given as the first argument."""
    folder = sys.argv[1] if len(sys.argv) > 1 else 'build/layout'
    canvas, report = draw()
    canvas.save(os.path.join(folder, name + '.gds'))
    box = canvas.top.dbbox()
    print('%s: %.2f x %.2f um, %s' % (name, box.width(), box.height(), report))
    if groups:
        report_centroids(canvas, groups)


if __name__ == '__main__':
    if sys.argv[1:2] != ['--plot'] or len(sys.argv) != 4:
        sys.exit('usage: core.py --plot CELL.gds CELL.png')
    plot(sys.argv[2], sys.argv[3])
