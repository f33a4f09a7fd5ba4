import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from core import *  # noqa: F401,F403  the kit's layers, rows, ties and arrays

# INJECTION BIAS

BIAS_SPINES = ['vss', 'dump', 'm1', 'vcm', 'tail', 'spt', 'mdc', 'snd', 'vnd', 'vndc', 'nq', 'snq', 'na', 'nb',
               'ib_inj', 'vpr', 'vprf', 'spr', 'prc', 'sqa', 'qa', 'sqb', 'qb', 'vdd', 'vgar', 'vga', 'vgbr', 'vgb']

BIAS_PORTS = ['vdd', 'vss', 'ib_inj', 'vcm', 'vgar', 'vga', 'na', 'vgbr', 'vgb', 'nb', 'dump']

# Every device of the pair row has its centroid on the middle finger, and A
# and B also have the same second moment about it.
PAIR = 'ARBRBABRABARARB'        # MPQA, MPQB and MPR, or their cascodes
REPLICA = 'ABBAABBAABBAABBA'    # legs of RA and RB

WELL_GAP = 1.9                  # NW.b1, between wells on different nets
LEG_GAP = 0.18                  # poly space inside a resistor group
GROUP_GAP = 0.9                 # clears pSD, EXTBlock and SalBlock of a neighbouring group
LEVEL = 0.7                     # first channel line from the resistor heads


def rhigh(w, l, b):
    return {'w': w, 'l': l, 'b': str(b)}


# PMOS IN THEIR OWN WELLS

def islands(stack, row):
    """Each diffusion of a row in its own n-well at the source of its first
    device, with a tie below and one above the gates, joined on Metal1 down
    the well's left side. The row's track levels stay those of the whole
    row. The row starts 5.1 um above what lies below, because each tie
    brings an nBuLay that must keep 3.2 um from another well's (NBL.c)."""
    canvas = stack.canvas
    parts = row.parts
    widths = [active_width(part) for part in parts]
    span = sum(widths) + (WELL_GAP + 1.24) * (len(parts) - 1)
    x = snap(LEFT + (RIGHT - LEFT - span) / 2)
    y = snap(stack.top + 5.1)
    high = y + row.top + 0.4
    for part, width in zip(parts, widths):
        row.parts = [part]
        row.draw(canvas, x, y, stack.spines)
        devices = [finger for finger in part['fingers'] if finger.device]
        bulk = devices[0].source if devices else part['strips'][0]
        strip = x + 0.15 + part['strips'].index(bulk) * pitch(part['length'])
        middle = x + width / 2
        rail = x - 0.5
        for tie in (y - 1.9, high):
            canvas.device('ntap1', {'w': size(TIE_WIDTH), 'l': '1u'}, middle + 0.5, tie, rotation=1)
            canvas.box(METAL1, rail - 0.08, tie + 0.42, max(strip, middle) + 0.08, tie + 0.58)
        canvas.box(METAL1, strip - 0.08, y - 1.48, strip + 0.08, y + 0.1)
        canvas.box(METAL1, rail - 0.08, y - 1.48, rail + 0.08, high + 0.58)
        canvas.box(NWELL, x - 0.62, y - 2.52, x + width + 0.62, high + TIE_WIDTH + 0.62)
        x += width + WELL_GAP + 1.24
    row.parts = parts
    stack.top = high + TIE_WIDTH + 0.62
    stack.after_tie = False


# RESISTORS STANDING

class Band:
    """rhigh PCells standing side by side, their heads taken on Metal1 to a
    channel of Metal2 lines below and above. Lines of nets whose reach does
    not overlap share a level. The kit's heads sit up to 0.1 um apart in
    height, and two heads side by side must be level or the implants that
    they share leave notches, so some pieces are mirrored."""

    def __init__(self, canvas, groups, spines):
        self.canvas = canvas
        self.spines = spines
        self.pieces = []
        width = 0.0
        for number, group in enumerate(groups):
            if number:
                width += GROUP_GAP - LEG_GAP
            for name, params, nets, *mirror in group:
                cell = canvas.layout.create_cell('rhigh', 'SG13_dev', params)
                poly = float(params['w'][:-1]) * (int(params['b']) + 1) + 0.18 * int(params['b'])
                heads = [(shape.dbbox().center().x, shape.dbbox().center().y)
                         for shape in cell.shapes(canvas.layout.layer(8, 2)).each()]
                if mirror:
                    heads = [(poly - hx, hy) for hx, hy in heads]
                self.pieces.append({'name': name, 'cell': cell, 'x': width, 'heads': sorted(heads), 'nets': nets,
                                    'width': poly, 'mirror': bool(mirror)})
                width += poly + LEG_GAP
        self.width = width - LEG_GAP
        self.left = snap(LEFT + (RIGHT - LEFT - self.width) / 2)
        self.height = max(piece['cell'].dbbox().top for piece in self.pieces)
        self.below = self.levels(lambda hy: hy < 1.0)
        self.above = self.levels(lambda hy: hy > 1.0)

    def heads(self, side):
        for piece in self.pieces:
            for (hx, hy), net in zip(piece['heads'], piece['nets']):
                if side(hy):
                    yield self.left + piece['x'] + hx, hy, net

    def levels(self, side):
        reach = {}
        for x, _, net in self.heads(side):
            reach.setdefault(net, [self.spines[net]] if net in self.spines else []).append(x)
        rows = []
        level = {}
        for net, xs in reach.items():
            low, high = min(xs) - 0.6, max(xs) + 0.6
            for index, taken in enumerate(rows):
                if all(high < a or low > b for a, b in taken):
                    taken.append((low, high))
                    level[net] = index
                    break
            else:
                rows.append([(low, high)])
                level[net] = len(rows) - 1
        return level

    def depth(self, level):
        return LEVEL + TRACK * max(level.values(), default=-1) + 0.3

    def draw(self, stack):
        canvas = self.canvas
        y = snap(stack.top + self.depth(self.below) + 0.4)
        for piece in self.pieces:
            x = snap(self.left + piece['x'])
            place = db.DTrans(2, True, x + piece['width'], y) if piece['mirror'] else db.DTrans(0, False, x, y)
            canvas.top.insert(db.DCellInstArray(piece['cell'].cell_index(), place))
        for side, level, sign in ((lambda hy: hy < 1.0, self.below, -1), (lambda hy: hy > 1.0, self.above, 1)):
            reach = {}
            heads = [(x, y + hy, net) for x, hy, net in self.heads(side)]
            if not heads:
                continue
            edge = min(hy for _, hy, _ in heads) if sign < 0 else max(hy for _, hy, _ in heads)
            for x, hy, net in heads:
                at = snap(edge + sign * (LEVEL + TRACK * level[net]))
                canvas.box(METAL1, x - 0.08, min(hy, at), x + 0.08, max(hy, at))
                canvas.via('via1', x, at)
                reach.setdefault((net, at), []).append(x)
            for (net, at), xs in reach.items():
                canvas.track(net, at, xs, self.spines)
        stack.top = y + self.height + self.depth(self.above)
        stack.after_tie = True
        return y

    def centroids(self, names):
        table = {}
        for piece in self.pieces:
            stem = piece['name'].rstrip('0123456789')
            if stem in names:
                table.setdefault(stem, []).append(self.left + piece['x'] + piece['width'] / 2)
        return {name: sum(xs) / len(xs) for name, xs in table.items()}


def chain(name, ends, count):
    """Nets of a resistor drawn as count straight legs in series, turning at
    alternate ends; bottom head first."""
    stem = name.lower()
    nets = [ends[0]] + ['%s%d' % (stem, k) for k in range(1, count)] + [ends[1]]
    return [(nets[k - 1], nets[k]) if k % 2 else (nets[k], nets[k - 1]) for k in range(1, count + 1)]


def injection_bias():
    canvas = Canvas('injection_bias')
    spines = spine_positions(BIAS_SPINES)
    stack = Stack(canvas, spines, 0.0)

    # CGA
    stack.tie('p', 'vss', gap=0.0)
    for _ in range(2):
        stack.row(Row([Finger('CGA', 'vss', 'vss', 'vga', 'n', 20.0, 20.0) for _ in range(6)], order=['vss']))
        stack.tie('p', 'vss')

    # BLIND SINK MND AND MNQB, MIRROR AND CASCODES
    # MND and MNQB cross-coupled over two rows with a dummy at each end.
    def sink(pattern):
        fingers = [Finger(None, 'vss', 'vss', 'vss', 'n', 10.0, 8.0)]
        fingers += [Finger('MND', 'snd', 'mdc', 'vnd', 'n', 10.0, 8.0) if name == 'A'
                    else Finger('MNQB', 'snq', 'nq', 'vnd', 'n', 10.0, 8.0) for name in pattern]
        return fingers + [Finger(None, 'vss', 'vss', 'vss', 'n', 10.0, 8.0)]
    order = ['vss', 'snd', 'mdc', 'snq', 'nq', 'vnd', 'vndc', 'm1', 'dump', 'vgbr']
    lower = sink('AABBBBAA') + [Finger('MNDC', 'mdc', 'vnd', 'vndc', 'n', 10.0, 2.0),
                                Finger('MN1', 'vss', 'm1', 'm1', 'n', 10.0, 4.0),
                                Finger('MN2', 'vss', 'dump', 'm1', 'n', 10.0, 4.0)]
    upper = sink('BBAAAABB') + [Finger('MNQBC', 'nq', 'vgbr', 'vndc', 'n', 10.0, 2.0),
                                 Finger('CDUMP', 'vss', 'vss', 'dump', 'n', 16.0, 16.0)]
    stack.row(Row(lower, order=order))
    stack.tie('p', 'vss')
    stack.row(Row(upper, order=order))
    stack.tie('p', 'vss')

    # REPLICA RESISTORS, TAIL SOURCE, CASCODE BIAS AND THE PAIR'S GATE FILTER
    # RA and RB interleaved leg by leg about a common centroid, a dummy leg
    # on vss at each end.
    legs = {'A': iter(chain('RA', ('na', 'vss'), 8)), 'B': iter(chain('RB', ('vdd', 'nb'), 8))}
    counts = {'A': 0, 'B': 0}
    replica = [('RDUMMY', rhigh('1u', '141u', 0), ['vss', 'vss'])]
    for side in REPLICA:
        counts[side] += 1
        replica.append(('R%s%d' % (side, counts[side]), rhigh('1u', '141u', 0), list(next(legs[side]))))
    replica.append(('RDUMMY', rhigh('1u', '141u', 0), ['vss', 'vss']))
    replicas = Band(canvas, [[('RPT', rhigh('2u', '141u', 24), ['vdd', 'spt'])], replica,
                             [('RLP', rhigh('1u', '141u', 1), ['vpr', 'ib_inj']),
                              ('RLN', rhigh('1u', '141u', 1), ['vndc', 'vnd'])],
                             [('RPF', rhigh('0.5u', '141u', 49), ['vpr', 'vprf'])]], spines)
    replicas.draw(stack)

    # DEGENERATION, SINK DEGENERATION AND THE GATE FILTERS
    # RQA, RQB and RPR in halves about a common centroid, as are RND and RNQB.
    degeneration = [('RQA1', ['vdd', 'rqa']), ('RQB1', ['vdd', 'rqb']), ('RPR1', ['vdd', 'rpr']),
                    ('RPR2', ['spr', 'rpr']), ('RQB2', ['sqb', 'rqb']), ('RQA2', ['sqa', 'rqa'])]
    sink_legs = [('RND1', ['snd', 'rnd']), ('RNQB1', ['snq', 'rnqb'], 'mirrored'), ('RNQB2', ['rnqb', 'vss']),
                 ('RND2', ['rnd', 'vss'], 'mirrored')]
    sources = Band(canvas, [[(name, rhigh('2u', '141u', 4), nets) for name, nets in degeneration],
                            [(name, rhigh('2u', '141u', 3), *rest) for name, *rest in sink_legs],
                            [('RFA', rhigh('0.5u', '70.5u', 9), ['vgar', 'vga']),
                             ('RFB', rhigh('0.5u', '70.5u', 9), ['vgbr', 'vgb'], 'mirrored')]], spines)
    sources.draw(stack)

    # REPLICA PAIR AND CASCODES, EACH FINGER IN THE WELL OF ITS SOURCE
    # MPT joins the pair's row and the follower's input pair the cascodes',
    # with dummies on m1 and dump.
    devices = {'A': ('MPQA', 'sqa', 'qa', 'vprf'), 'B': ('MPQB', 'sqb', 'qb', 'vprf'), 'R': ('MPR', 'spr', 'prc', 'vpr')}
    cascodes = {'A': ('MPQAC', 'qa', 'vgar', 'ib_inj'), 'B': ('MPQBC', 'qb', 'vndc', 'ib_inj'),
                'R': ('MPRC', 'prc', 'vpr', 'ib_inj')}
    for table, extra in ((devices, [Finger('MPT', 'spt', 'tail', 'vprf', 'p', 20.0, 2.0) for _ in range(2)]),
                         (cascodes, [Finger(None, 'm1', 'm1', 'm1', 'p', 20.0, 2.0),
                                     Finger('MI1', 'tail', 'm1', 'vcm', 'p', 20.0, 2.0),
                                     Finger('MI2', 'tail', 'dump', 'dump', 'p', 20.0, 2.0),
                                     Finger(None, 'dump', 'dump', 'dump', 'p', 20.0, 2.0)])):
        ends = [Finger(None, 'vdd', 'vdd', 'vdd', 'p', 20.0, 2.0) for _ in range(2)]
        fingers = [ends[0]] + [Finger(*table[name], 'p', 20.0, 2.0) for name in PAIR] + [ends[1]] + extra
        islands(stack, Row(fingers))

    # FILTER CAPACITORS IN THE WELL AT VDD
    # A tie row between rows keeps every finger within 20 um of a tie (LU.a),
    # and the first one keeps NBL.c from the cascodes' ties.
    well_gap(stack, 3.2)
    bottom = stack.tie('n', 'vdd') - 0.62
    for name, net in (('CPF', 'vprf'), ('CGB', 'vgb'), ('CGB', 'vgb')):
        stack.row(Row([Finger(name, 'vdd', 'vdd', net, 'p', 20.0, 20.0) for _ in range(6)], order=['vdd']))
        top = stack.tie('n', 'vdd') + TIE_WIDTH + 0.62
    canvas.box(NWELL, LEFT - 0.8, bottom, RIGHT + 0.8, top)
    canvas.box(THICKOX, LEFT - 1.0, -1.0, RIGHT + 1.0, top + 0.4)

    # SPINES AND PORTS
    canvas.spines(spines)
    for net in BIAS_PORTS:
        low, high = canvas.spine_reach[net]
        canvas.label(METAL3, net, spines[net], low)

    offsets = {}
    for band, names in ((replicas, ('RA', 'RB')), (sources, ('RQA', 'RQB', 'RPR')), (sources, ('RND', 'RNQB'))):
        table = band.centroids(names)
        middle = sum(table.values()) / len(table)
        offsets.update({name: round(x - middle, 3) for name, x in table.items()})
    return canvas, {'resistor centroids (um)': offsets}


if __name__ == '__main__':
    main('injection_bias', injection_bias,
         [['MPQA', 'MPQB', 'MPR'], ['MPQAC', 'MPQBC', 'MPRC'], ['MND', 'MNQB'], ['MN1', 'MN2'], ['MI1', 'MI2']])
