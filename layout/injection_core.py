import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from core import *  # noqa: F401,F403  the kit's layers, rows, ties and arrays

# INJECTION CORE

FINGER_A = (3.13, 2.0)      # MA, its slice and MAR
FINGER_B = (1.375, 2.0)     # MB, its slices and MBR

NETS_A = {
    'MA': ('col', 'ad', 'vga'),
    'MAS': ('col', 'as', 'vga'),
    'MAR': ('na', 'vgar', 'vgar'),
}
NETS_B = {
    'MB': ('blind', 'bx', 'vgb'),
    'MBR': ('nb', 'vgbr', 'vgbr'),
}
NETS_B.update({'MBS%d' % k: ('blind', 's%d' % k, 'vgb') for k in range(5)})

INJECTION_SPINES = ['vss', 'col', 'na', 'vga', 'vgar', 'ad', 'as', 'x', 'dump', 'row_en', 'row_en_b'] \
    + [name for k in range(5) for name in ('trim%d' % k, 'trim%d_b' % k)] \
    + ['s%d' % k for k in range(5)] + ['bx', 'blind', 'nb', 'vgb', 'vgbr', 'vdd']

INJECTION_PORTS = ['vdd', 'vss', 'x', 'col', 'blind', 'dump', 'vgar', 'vga', 'na', 'vgbr', 'vgb', 'nb',
                   'row_en', 'row_en_b'] + ['trim%d' % k for k in range(5)] + ['trim%d_b' % k for k in range(5)]


def switch(name, drain, gate, source, kind, width, length):
    return Finger(name, source, drain, gate, kind, width, length)


def injection_core():
    canvas = Canvas('injection_core')
    spines = spine_positions(INJECTION_SPINES)
    stack = Stack(canvas, spines, 0.0)

    # MA, ITS SLICE AND MAR
    # The odd fingers of MA and MAS meet in the middle; every other finger
    # has a mirrored partner.
    rows_a = interleaved([(('MA', 'MA'), 15), (('MAS',), 1)], ['MA', 'MAS'], 'MAR', 305, NETS_A, 'n', FINGER_A,
                         ['na', None, 'col', None, 'ad', None, 'as', 'vss', 'vgar', 'vga'], 'vss')
    stack.tie('p', 'vss', gap=0.0)
    place_array(stack, rows_a, dummy_row(rows_a, 'n', FINGER_A, 'vss'), 'p', 'vss', 4)
    stack.tie('p', 'vss')

    # ENABLES, STEERING AND PRECHARGE, NMOS
    pairs = []
    for k in range(0, 5, 2):
        pairs += [switch('MES%d' % k, 's%d' % k, 'row_en', 'e%d' % k, 'n', 1.0, 0.6),
                  switch('MSX%d' % k, 'x', 'trim%d' % k, 'e%d' % k, 'n', 1.0, 0.6)]
        if k < 4:
            pairs += [switch('MSX%d' % (k + 1), 'x', 'trim%d' % (k + 1), 'e%d' % (k + 1), 'n', 1.0, 0.6),
                      switch('MES%d' % (k + 1), 's%d' % (k + 1), 'row_en', 'e%d' % (k + 1), 'n', 1.0, 0.6)]
    dumps = [switch('MSD%d' % k, 'dump', 'trim%d_b' % k, 'e%d' % k, 'n', 1.0, 0.6) for k in range(4)]
    dumps += [switch('MENS', 'dump', 'row_en', 'as', 'n', 1.0, 0.6),
              switch('MSD4', 'dump', 'trim4_b', 'e4', 'n', 1.0, 0.6)]
    wide = [switch('MENA', 'x', 'row_en', 'ad', 'n', 4.0, 0.6),
            switch('MENB', 'x', 'row_en', 'bx', 'n', 4.0, 0.6),
            switch('MPRA', 'col', 'row_en_b', 'na', 'n', 4.0, 0.6)]
    order = ['x', 'dump', 'ad', 'bx', 'as', 'col', 'na'] + ['s%d' % k for k in range(5)] + ['e%d' % k for k in range(5)] \
        + ['row_en', 'row_en_b'] + ['trim%d' % k for k in range(5)] + ['trim%d_b' % k for k in range(5)]
    stack.row(Row(wide + pairs + dumps, order=order))
    ptap = stack.tie('p', 'vss')

    # ENABLES AND PRECHARGE, PMOS
    # The well starts 0.62 um above the ptap (NW.f1) and holds the PMOS
    # 0.62 um inside its edge (NW.c1).
    well = ptap + TIE_WIDTH + 0.62
    pmos = [switch('MENAP', 'x', 'row_en_b', 'ad', 'p', 4.0, 0.5),
            switch('MENBP', 'x', 'row_en_b', 'bx', 'p', 4.0, 0.5),
            switch('MPRB', 'blind', 'row_en', 'nb', 'p', 4.0, 0.5),
            switch('MENSP', 'dump', 'row_en_b', 'as', 'p', 1.0, 0.5)]
    row = Row(pmos, order=['x', 'ad', 'bx', 'blind', 'nb', 'as', 'dump', 'row_en_b', 'row_en'])
    stack.top = max(stack.top, well + 0.62 - 0.45 + row.bottom)
    stack.row(row)
    stack.tie('n', 'vdd')

    # MB, ITS SLICES AND MBR
    # MB's odd finger and MBS0 meet in the middle; every other finger has a
    # mirrored partner.
    units = [(('MB', 'MB'), 72), (('MBS4', 'MBS4'), 4), (('MBS3', 'MBS3'), 2), (('MBS2', 'MBS2'), 1), (('MBS1',), 1)]
    rows_b = interleaved(units, ['MB', 'MBS0'], 'MBR', 1445, NETS_B, 'p', FINGER_B,
                         ['blind', None, 'bx', 'nb', 'vdd'] + ['s%d' % k for k in range(5)] + ['vgbr', 'vgb'], 'vdd')
    place_array(stack, rows_b, dummy_row(rows_b, 'p', FINGER_B, 'vdd'), 'n', 'vdd', 6)
    stack.tie('n', 'vdd')

    # WELL, OXIDE, SPINES, PORTS
    top = stack.top
    canvas.box(NWELL, LEFT - 0.8, well, RIGHT + 0.8, top + 0.8)
    canvas.box(THICKOX, LEFT - 1.0, -1.0, RIGHT + 1.0, top + 1.0)
    canvas.spines(spines)
    for net in INJECTION_PORTS:
        low, high = canvas.spine_reach[net]
        canvas.label(METAL3, net, spines[net], low)

    report = {'rows_a': len(rows_a), 'rows_b': len(rows_b)}
    return canvas, report


if __name__ == '__main__':
    main('injection_core', injection_core,
         [['MA', 'MAS', 'MAR'], ['MB', 'MBR'] + ['MBS%d' % k for k in range(5)]])
