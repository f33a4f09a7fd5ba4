import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from core import *  # noqa: F401,F403  the kit's layers, rows, ties and arrays

# SAMPLE AND HOLD

SIDE = 36.46                    # Ch, about 2 pF
PORTS = ['vdd', 'vss', 'ib_sh', 'vc', 'out', 'sample', 'sample_b']
PORT_SPINES = ['vc', 'sample', 'sample_b', 'ib_sh', 'out', 'vdd', 'vss']


def hold_capacitor(canvas, x, y, spines):
    """Ch with its top plate taken left on TopMetal1 to the hold spine at
    mid-height, and its bottom plate left on Metal5 to a vss line near its
    lower corner."""
    canvas.device('cmim', {'w': size(SIDE), 'l': size(SIDE)}, x, y)

    # top plate
    level = snap(y + SIDE / 2)
    canvas.box(TOPMETAL1, spines['hold'] - 0.82, level - 0.82, x + 1.0, level + 0.82)
    canvas.via('topvia1', spines['hold'], level)
    canvas.via('via4', spines['hold'], level)
    canvas.line('hold', level, [spines['hold']], spines)
    canvas.box(METAL4, spines['hold'] - 0.3, level - 0.3, spines['hold'] + 0.3, level + 0.3)  # M4.d

    # bottom plate
    level = snap(y + 1.0)
    drop = snap(x - 1.6)
    canvas.box(METAL5, drop, level - 0.31, x, level + 0.31)
    canvas.via('via4', drop, level)
    canvas.line('vss', level, [drop], spines)


def sample_hold():
    canvas = Canvas('sample_hold')
    spines = {net: snap(LEFT + 1.0 + 1.5 * index) for index, net in enumerate(PORT_SPINES)}

    # ROWS
    # vc takes the outer strip of each switch and the dummies sit between the
    # switch and the hold spine, so that no track of vc runs beside one of
    # hold. Coupling between them would put the reset step of vc onto the
    # held output.
    switches_n = [Finger('MSN', 'vc', 'hold', 'sample', 'n', 1.0, 0.6),
                  Finger('MSND', 'hold', 'hold', 'sample_b', 'n', 0.5, 0.6)]
    switches_p = [Finger('MSP', 'vc', 'hold', 'sample_b', 'p', 2.0, 0.5),
                  Finger('MSPD', 'hold', 'hold', 'sample', 'p', 1.0, 0.5)]
    # MREF in the middle of the six MSRC fingers
    mirror = [Finger('MREF', 'vdd', 'ib_sh', 'ib_sh', 'p', 2.0, 4.0) if name == 'B'
              else Finger('MSRC', 'vdd', 'out', 'ib_sh', 'p', 2.0, 4.0) for name in 'AAABAAA']
    follower = [Finger('MSF', 'out', 'vss', 'hold', 'p', 10.0, 1.0) for _ in range(4)]

    row_n = Row(switches_n, order=['hold', None, 'vc'])
    row_p = Row(switches_p, order=['hold', None, 'vc'])
    row_m = Row(mirror, dummies='vdd', order=['vdd', 'out', 'ib_sh'])
    row_f = Row(follower, dummies=True, order=['out', 'vss'])
    left = snap(LEFT + 1.5 * len(PORT_SPINES) + 1.5)
    right = snap(left + max(row.width for row in (row_n, row_p, row_m, row_f)))
    spines['hold'] = snap(right + 2.0)
    mim = snap(spines['hold'] + 2.5)

    stack = Stack(canvas, spines, 0.0)
    stack.tie('p', 'vss', gap=0.0, left=left - 1.5, right=right)
    stack.row(row_n, right - row_n.width)
    stack.tie('p', 'vss', left=left - 1.5, right=right)

    # PMOS SWITCHES AND MIRROR, IN THE WELL AT VDD
    well_gap(stack, 1.24)
    bottom = stack.tie('n', 'vdd', left=left - 1.0, right=right) - 0.62
    stack.row(row_p, right - row_p.width)
    stack.row(row_m, right - row_m.width)
    top = stack.tie('n', 'vdd', left=left - 1.0, right=right) + TIE_WIDTH + 0.62
    canvas.box(NWELL, left - 1.62, bottom, right + 0.62, top)
    well_gap(stack, 1.24)
    stack.tie('p', 'vss', left=left - 1.5, right=right)

    # FOLLOWER, IN ITS OWN WELL AT OUT
    well_gap(stack, 1.24)
    start = right - row_f.width - 1.0
    bottom = stack.tie('n', 'out', left=start, right=right) - 0.62
    stack.row(row_f, right - row_f.width)
    top = stack.tie('n', 'out', left=start, right=right) + TIE_WIDTH + 0.62
    canvas.box(NWELL, start - 0.62, bottom, right + 0.62, top)
    canvas.box(THICKOX, LEFT - 1.0, -1.0, right + 1.0, top + 0.4)

    # HOLD CAPACITOR, SPINES, PORTS
    hold_capacitor(canvas, mim, -0.4, spines)
    canvas.spines(spines)
    for net in PORTS:
        low, high = canvas.spine_reach[net]
        canvas.label(METAL3, net, spines[net], low)
    return canvas, {'fingers': len(canvas.fingers)}


if __name__ == '__main__':
    main('sample_hold', sample_hold, [['MSRC', 'MREF']])
