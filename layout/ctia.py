import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from core import *  # noqa: F401,F403  the kit's layers, rows, ties and arrays

# CTIA

CTIA_SPINES = ['vss', 'ib_ctia', 'pbias', 'tail', 'vcm', 'x_amp', 'd1', 'n1', 'nz', 'test_en', 'test_en_b', 'rst',
               'seg0', 'rs0', 'seg1', 'rs1', 'vc', 'x', 'rb', 'seg2', 'rs2', 'test', 'rst_b'] \
    + [name for k in range(3) for name in ('gain%d' % k, 'gain%d_b' % k)] + ['range', 'range_b', 'vdd']

CTIA_PORTS = ['vdd', 'vss', 'ib_ctia', 'vcm', 'x', 'x_amp', 'vc', 'test', 'test_en', 'test_en_b', 'rst', 'rst_b',
              'gain0', 'gain1', 'gain2', 'gain0_b', 'gain1_b', 'gain2_b', 'range', 'range_b']

# name, side of the MIM square (um), top plate, bottom plate
CAPACITOR_ROWS = [
    [('CC', 51.59, 'vc', 'nz'), ('CINT0', 34.49, 'x', 'vc')],
    [('CR1B', 34.49, 'x', 'rb'), ('CR2B', 34.49, 'x', 'rb'), ('CR3B', 34.49, 'x', 'rb'),
     ('CINT3', 12.60, 'x', 'seg2')],
    [('CINT2', 8.89, 'x', 'seg1'), ('CINT1', 6.27, 'x', 'seg0')]
    + [(name % copy, side, 'x', net) for copy in (1, 2, 3)
       for name, side, net in (('CR%dS2', 12.60, 'rs2'), ('CR%dS1', 8.89, 'rs1'), ('CR%dS0', 6.27, 'rs0'))],
]

def ctia():
    canvas = Canvas('ctia')
    spines = spine_positions(CTIA_SPINES)
    stack = Stack(canvas, spines, 0.0)
    stack.tie('p', 'vss', gap=0.0)

    # RESISTORS
    # RF turned on its side is 108 um long; RZ is straight, so its heads sit
    # at one height and are moved apart on Metal1.
    y = snap(stack.top + 2.5)
    resistor(canvas, 'rppd', {'w': '0.5u', 'l': '60u', 'b': '0'}, (LEFT + RIGHT) / 2 + 30.0, y,
             ['nz', 'n1'], spines, [-1.2, 1.2])
    y = snap(y + 4.5)
    resistor(canvas, 'rhigh', {'w': '1u', 'l': '105u', 'b': '6'}, (LEFT + RIGHT) / 2 + 54.0, y + 0.2,
             ['pbias', 'ib_ctia'], spines, [0.0, 0.0])
    stack.top = y + 8.5
    stack.tie('p', 'vss', gap=1.5)

    # NMOS SWITCHES AND SECOND STAGE
    narrow = []
    for k in range(3):
        narrow.append(Finger('MGX%d' % k, 'x', 'seg%d' % k, 'gain%d_b' % k, 'n', 0.5, 0.6))
    narrow.append(Finger('MRX', 'x', 'rb', 'range_b', 'n', 0.5, 0.6))
    for k in range(3):
        narrow.append(Finger('MRGX%d' % k, 'x', 'rs%d' % k, 'gain%d_b' % k, 'n', 0.5, 0.6))
    narrow.append(Finger('MTN', 'x', 'test', 'test_en', 'n', 0.5, 0.6))
    pass_gates = [Finger('MGN%d' % k, 'vc', 'seg%d' % k, 'gain%d' % k, 'n', 1.0, 0.6) for k in range(3)]
    pass_gates += [Finger('MRGN%d' % k, 'rb', 'rs%d' % k, 'gain%d' % k, 'n', 1.0, 0.6) for k in range(3)]
    others = [Finger('MRN', 'vc', 'rb', 'range', 'n', 2.0, 0.6),
              Finger('MRST', 'vc', 'x', 'rst', 'n', 0.6, 0.6),
              Finger('MDUM', 'x', 'x', 'rst_b', 'n', 0.3, 0.6)]
    # The switched plates move between x and vc with the codes, so any
    # coupling among their tracks adds to Cint; each keeps a free track to
    # its neighbours.
    plates = ['x', 'vc', 'rb', 'seg0', 'seg1', 'seg2', 'rs0', 'rs1', 'rs2', 'test']
    order = [net for plate in plates for net in (plate, None)]
    stack.row(Row(narrow + pass_gates + others, order=order))
    stack.row(Row([Finger('MOUT', 'vss', 'vc', 'n1', 'n', 4.0, 2.0) for _ in range(4)], order=['vss', 'vc']))

    # MIRROR LOAD
    # MM2, MM1, MM1, MM2 in one row, dummies on vss at the row ends.
    mirror = [Finger('MM1', 'vss', 'd1', 'd1', 'n', 2.0, 16.0) if name == 'A'
              else Finger('MM2', 'vss', 'n1', 'd1', 'n', 2.0, 16.0) for name in 'BAAB']
    stack.row(Row(mirror, dummies='vss', order=['vss', 'n1']))
    stack.tie('p', 'vss')

    # INPUT PAIR, IN ITS OWN WELL AT TAIL
    # MIN1 and MIN2 cross-coupled over two rows, dummies at the row ends.
    def pair(order):
        return [Finger('MIN1', 'tail', 'd1', 'x_amp', 'p', 10.0, 2.0) if name == 'A'
                else Finger('MIN2', 'tail', 'n1', 'vcm', 'p', 10.0, 2.0) for name in order]
    first = Row(pair('AABBBBAA'), dummies=True, order=['tail', None, 'd1', None, 'n1', 'x_amp', 'vcm'])
    second = Row(pair('BBAAAABB'), dummies=True, order=['tail', None, 'd1', None, 'n1', 'x_amp', 'vcm'])
    left = snap(LEFT + (RIGHT - LEFT - first.width) / 2 - 1.5)
    right = snap(RIGHT - (RIGHT - LEFT - first.width) / 2 + 1.5)
    well_gap(stack, 1.24)
    bottom = stack.tie('n', 'tail', left=left, right=right) - 0.62
    stack.row(first)
    stack.row(second)
    top = stack.tie('n', 'tail', left=left, right=right) + TIE_WIDTH + 0.62
    canvas.box(NWELL, left - 0.62, bottom, right + 0.62, top)
    well_gap(stack, 1.24)
    stack.tie('p', 'vss')

    # BIAS AND PMOS SWITCHES, IN THE WELL AT VDD
    well_gap(stack, 1.24)
    bottom = stack.tie('n', 'vdd') - 0.62
    bias = [Finger('MTAIL', 'vdd', 'tail', 'pbias', 'p', 4.0, 4.0) for _ in range(2)]
    bias += [Finger('MLOAD2', 'vdd', 'vc', 'pbias', 'p', 4.0, 4.0) for _ in range(8)]
    bias += [Finger('MREF', 'vdd', 'ib_ctia', 'ib_ctia', 'p', 4.0, 4.0)]
    stack.row(Row(bias, order=['vdd', None, 'tail', None, 'vc']))
    stack.row(Row([Finger('CF', 'vdd', 'vdd', 'pbias', 'p', 4.0, 16.0) for _ in range(4)], order=['vdd']))
    switches = [Finger('MGP%d' % k, 'vc', 'seg%d' % k, 'gain%d_b' % k, 'p', 2.0, 0.5) for k in range(3)]
    switches += [Finger('MRGP%d' % k, 'rb', 'rs%d' % k, 'gain%d_b' % k, 'p', 2.0, 0.5) for k in range(3)]
    switches += [Finger('MRP', 'vc', 'rb', 'range_b', 'p', 4.0, 0.5),
                 Finger('MTP', 'x', 'test', 'test_en_b', 'p', 1.0, 0.5)]
    stack.row(Row(switches, order=order))
    top = stack.tie('n', 'vdd') + TIE_WIDTH + 0.62
    canvas.box(NWELL, LEFT - 0.8, bottom, RIGHT + 0.8, top)
    canvas.box(THICKOX, LEFT - 1.0, -1.0, RIGHT + 1.0, top + 0.4)

    # CAPACITORS
    capacitors(canvas, CAPACITOR_ROWS, top + 0.4, spines)

    # SPINES AND PORTS
    canvas.spines(spines)
    for net in CTIA_PORTS:
        low, high = canvas.spine_reach[net]
        canvas.label(METAL3, net, spines[net], low)
    return canvas, {'capacitors': sum(len(row) for row in CAPACITOR_ROWS)}


if __name__ == '__main__':
    main('ctia', ctia, [['MIN1', 'MIN2'], ['MM1', 'MM2']])
