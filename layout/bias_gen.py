import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from core import *  # noqa: F401,F403  the kit's layers, rows, ties and arrays

# BIAS GENERATOR

BIAS_SPINES = ['vss', 'ns', 'nbc', 'vn', 'vnc', 'su', 'o_ib_ctia', 'ib_ctia', 'o_ib_sh', 'ib_sh', 'o_ib_inj',
               'ib_inj', 'timer_bias', 'timer', 'settle', 'vcm', 'vr', 'vp', 'sa', 'sb', 'sv', 'vdd']

BIAS_PORTS = ['vdd', 'vss', 'vcm', 'ib_ctia', 'ib_sh', 'ib_inj']

MIRROR = (20.0, 8.0)        # unit finger of MNA, MNB, MSU1 and the output sinks
CASCODE = (20.0, 1.0)
PMOS_UNIT = (20.0, 4.0)     # MPA, MPB, MPV
PLATE = (20.0, 20.0)        # MOS capacitor finger

# name, finger count, source, drain, gate
SINKS = [('MNA', 6, 'vss', 'vn', 'vn'), ('MNB', 48, 'ns', 'nbc', 'vn'), ('MSU1', 6, 'vss', 'su', 'vn'),
         ('MNOCTIA', 12, 'vss', 'o_ib_ctia', 'vn'), ('MNOSH', 6, 'vss', 'o_ib_sh', 'vn'),
         ('MNOINJ', 12, 'vss', 'o_ib_inj', 'vn')]
SOURCES = [('MPA', 2, 'sa', 'vnc', 'vp'), ('MPB', 2, 'sb', 'vp', 'vp'), ('MPV', 10, 'sv', 'vr', 'vp')]

# name, net 1, net 2, PCell parameters
RESISTORS = [
    ('RS', 'ns', 'vss', 'rppd', {'w': '1u', 'l': '128.2u', 'b': '6'}),
    ('RDA', 'vdd', 'sa', 'rhigh', {'w': '1u', 'l': '139.99u', 'b': '5'}),
    ('RF', 'vr', 'vcm', 'rhigh', {'w': '1u', 'l': '139.79u', 'b': '79'}),
    ('RDB', 'vdd', 'sb', 'rhigh', {'w': '1u', 'l': '139.99u', 'b': '5'}),
    ('RV', 'vr', 'vss', 'rhigh', {'w': '1u', 'l': '117.54u', 'b': '4'}),
]
RESISTORS_UPPER = [
    ('RSU', 'vdd', 'su', 'rhigh', {'w': '0.5u', 'l': '70.5u', 'b': '99'}),
    ('RDV', 'vdd', 'sv', 'rhigh', {'w': '1u', 'l': '55.56u', 'b': '2'}),
]


def centred(units, kind, unit):
    """Fingers in a sequence that reads the same from either end, each device
    spread evenly over it, so that rows cut from it in order share one
    centroid."""
    half = spread([(name, count // 2) for name, count, _, _, _ in units])
    nets = {name: (source, drain, gate) for name, _, source, drain, gate in units}
    return [Finger(label, *nets[label], kind, *unit) for label in half + half[::-1]]


def mirror_rows(units, fingers_per_row, kind, unit):
    fingers = centred(units, kind, unit)
    count = len(fingers) // fingers_per_row
    return [Row(fingers[index * fingers_per_row:(index + 1) * fingers_per_row], mirror=index >= count / 2)
            for index in range(count)]


def resistor_band(canvas, resistors, y, spines):
    """Resistor PCells side by side between LEFT and RIGHT with their legs
    upright. Each head drops on Metal1 to its net's Metal2 track, below the
    band for a head at the foot and above it for one at the top. Returns the
    band's top."""
    cells = [canvas.layout.create_cell(kind, 'SG13_dev', params) for _, _, _, kind, params in resistors]
    boxes = [cell.dbbox() for cell in cells]
    gap = (RIGHT - LEFT - sum(box.width() for box in boxes)) / (len(resistors) + 1)
    nets = []
    for _, first, second, _, _ in resistors:
        nets += [net for net in (first, second) if net not in nets]
    below = {net: snap(y + 0.1 + TRACK * index) for index, net in enumerate(nets)}
    base = snap(y + 0.1 + TRACK * len(nets) + 0.8)
    ceiling = snap(base + max(box.height() for box in boxes) + 0.6)
    above = {net: snap(ceiling + TRACK * index) for index, net in enumerate(nets)}

    x = LEFT + gap
    heads = canvas.layout.layer(8, 2)
    for (_, first, second, _, _), cell, box in zip(resistors, cells, boxes):
        origin_x, origin_y = snap(x - box.left), snap(base - box.bottom)
        canvas.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(origin_x, origin_y)))
        ends = sorted((snap(origin_x + shape.dbbox().center().x), snap(origin_y + shape.dbbox().center().y))
                      for shape in cell.shapes(heads).each())
        for (hx, hy), net in zip(sorted(ends, key=lambda end: (end[1], end[0])), [first, second]):
            track = above[net] if hy > origin_y + box.center().y else below[net]
            canvas.box(METAL1, hx - 0.08, min(hy, track), hx + 0.08, max(hy, track))
            canvas.via('via1', hx, track)
            canvas.track(net, track, [hx], spines)
        x += box.width() + gap
    return max(above.values()) + 0.1


def bias_gen():
    canvas = Canvas('bias_gen')
    spines = spine_positions(BIAS_SPINES)
    stack = Stack(canvas, spines, 0.0)

    # SINK MIRROR
    # MNA and MNB at 1:8 with the start-up copy and the three output sinks in
    # one array about one centroid, a tie row between every two rows (LU.b).
    stack.tie('p', 'vss', gap=0.0)
    rows = mirror_rows(SINKS, 15, 'n', MIRROR)
    place_array(stack, rows, dummy_row(rows, 'n', MIRROR, 'vss'), 'p', 'vss', 1)
    stack.tie('p', 'vss')

    # CASCODES, START-UP KICK, TIMER AND FAST SETTLE
    cascodes = [Finger('MNOCTIAC', 'o_ib_ctia', 'ib_ctia', 'vnc', 'n', *CASCODE),
                Finger('MNOCTIAC', 'o_ib_ctia', 'ib_ctia', 'vnc', 'n', *CASCODE),
                Finger('MNAC', 'vn', 'vnc', 'vnc', 'n', *CASCODE),
                Finger('MNBC', 'nbc', 'vp', 'vnc', 'n', *CASCODE),
                Finger('MNOSHC', 'o_ib_sh', 'ib_sh', 'vnc', 'n', *CASCODE),
                Finger('MNOINJC', 'o_ib_inj', 'ib_inj', 'vnc', 'n', *CASCODE),
                Finger('MNOINJC', 'o_ib_inj', 'ib_inj', 'vnc', 'n', *CASCODE)]
    small = [Finger('MSU3', 'vss', 'vp', 'su', 'n', 0.5, 20.0),
             Finger('MTB', 'vss', 'timer_bias', 'vn', 'n', 3.0, 8.0),
             Finger('MSN', 'vss', 'settle', 'timer', 'n', 0.5, 4.0),
             Finger('MFS', 'vcm', 'vr', 'settle', 'n', 0.5, 1.0)]
    stack.row(Row(cascodes + small))
    stack.tie('p', 'vss')

    # PMOS MIRROR AND TIMER SOURCES, IN THE WELL AT VDD
    well_gap(stack, 1.24)
    bottom = stack.tie('n', 'vdd') - 0.62
    stack.row(Row(centred(SOURCES, 'p', PMOS_UNIT), dummies=True))
    stack.row(Row([Finger('MTD', 'vdd', 'timer_bias', 'timer_bias', 'p', 2.0, 4.0),
                   Finger('MTC', 'vdd', 'timer', 'timer_bias', 'p', 2.0, 4.0),
                   Finger('MSP', 'vdd', 'settle', 'timer', 'p', 0.5, 4.0)]))
    top = stack.tie('n', 'vdd') + TIE_WIDTH + 0.62
    canvas.box(NWELL, LEFT - 0.8, bottom, RIGHT + 0.8, top)
    well_gap(stack, 1.24)

    # MOS CAPACITORS
    # vcm's filter, the first pole and the timer, NMOS in inversion to vss.
    plates = [Finger('CV2', 'vss', 'vss', 'vcm', 'n', *PLATE) for _ in range(36)]
    plates += [Finger('CV1', 'vss', 'vss', 'vr', 'n', *PLATE) for _ in range(6)]
    plates += [Finger('CT', 'vss', 'vss', 'timer', 'n', *PLATE) for _ in range(4)]
    stack.tie('p', 'vss')
    for start in range(0, len(plates), 6):
        stack.row(Row(plates[start:start + 6]))
        stack.tie('p', 'vss')

    # RESISTORS
    top = resistor_band(canvas, RESISTORS, stack.top + 0.3, spines)
    top = resistor_band(canvas, RESISTORS_UPPER, top + 0.3, spines)
    canvas.box(THICKOX, LEFT - 1.0, -1.0, RIGHT + 1.0, top + 1.0)

    # SPINES AND PORTS
    canvas.spines(spines)
    for net in BIAS_PORTS:
        low, high = canvas.spine_reach[net]
        canvas.label(METAL3, net, spines[net], low)
    return canvas, {'mirror_rows': len(rows)}


if __name__ == '__main__':
    main('bias_gen', bias_gen, [['MNA', 'MNB', 'MSU1', 'MNOCTIA', 'MNOSH', 'MNOINJ'], ['MPA', 'MPB', 'MPV']])
