import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from core import *  # noqa: F401,F403  the kit's layers, rows, ties and arrays

# LEVEL SHIFTER TILE
# Fourteen tiles abut in one row along the logic edge of the 140 um column,
# so every rail, well and the oxide marker runs across the whole width.

WIDTH = 10.0
WELL = 0.62             # NW.c1, NW.d1, NW.e1 and NW.f1 inside the oxide marker
NTAP_INSET = 1.0        # keeps the nBuLay of abutted ntaps 1.5 um apart (NBL.b)
PTAP_INSET = 0.3

SPINES = ['vlogic', 'in', 'in_b', 'vss', 'x', 'y', 'out', 'out_b', 'vdd']


def rail(canvas, kind, net, y, spines):
    """A tie row with a Metal1 rail over it from edge to edge."""
    inset = NTAP_INSET if kind == 'n' else PTAP_INSET
    tie_row(canvas, kind, inset, WIDTH - inset, y, net, spines)
    canvas.box(METAL1, 0.0, y + 0.08, WIDTH, y + 0.92)
    return y + TIE_WIDTH


def place(canvas, row, y, spines):
    row.draw(canvas, snap((WIDTH - row.width) / 2), y, spines)


def level_shifter():
    canvas = Canvas('level_shifter')
    spines = spine_positions(SPINES, 1.0, WIDTH - 1.0)

    # INPUT INVERTER PMOS, IN THE WELL AT VLOGIC
    vlogic = WELL
    top = rail(canvas, 'n', 'vlogic', vlogic, spines)
    input_p = Row([Finger('M1', 'vlogic', 'in_b', 'in', 'p', 2.0, 0.4)], order=['vlogic', 'in_b'])
    y = snap(top + 0.45 - input_p.bottom)
    place(canvas, input_p, y, spines)
    logic_well = y + input_p.height + WELL
    canvas.box(NWELL, 0.0, 0.0, WIDTH, logic_well)

    # NMOS
    # M4 and M6 are two fingers each, side by side on shared vss strips.
    vss = snap(max(logic_well + WELL, y + input_p.top + 0.45))
    top = rail(canvas, 'p', 'vss', vss, spines)
    nmos = Row([Finger('M2', 'vss', 'in_b', 'in', 'n', 1.0, 0.45)]
               + [Finger('M4', 'vss', 'x', 'in', 'n', 2.0, 0.6) for _ in range(2)]
               + [Finger('M6', 'vss', 'y', 'in_b', 'n', 2.0, 0.6) for _ in range(2)]
               + [Finger('M8', 'vss', 'out', 'x', 'n', 1.0, 0.6),
                  Finger('M10', 'vss', 'out_b', 'y', 'n', 1.0, 0.6)],
               order=['vss', 'in_b', 'x', 'y', 'out', 'out_b'])
    y = snap(top + 0.45 - nmos.bottom)
    place(canvas, nmos, y, spines)
    nmos_active = y + nmos.height

    # CROSS-COUPLED PMOS AND OUTPUT PMOS, IN THE WELL AT VDD
    pmos = Row([Finger('M3', 'vdd', 'x', 'y', 'p', 0.5, 1.0),
                Finger('M5', 'vdd', 'y', 'x', 'p', 0.5, 1.0),
                Finger('M7', 'vdd', 'out', 'x', 'p', 2.5, 0.5),
                Finger('M9', 'vdd', 'out_b', 'y', 'p', 2.5, 0.5)],
               order=['vdd', 'x', 'y', 'out', 'out_b'])
    y = snap(max(nmos_active + 2 * WELL, y + nmos.top + 0.3 - pmos.bottom))
    place(canvas, pmos, y, spines)
    vdd = snap(y + pmos.top + 0.45)
    top = rail(canvas, 'n', 'vdd', vdd, spines)
    height = snap(top + WELL)
    canvas.box(NWELL, 0.0, y - WELL, WIDTH, height)
    canvas.box(THICKOX, 0.0, 0.0, WIDTH, height)

    # SPINES AND PORTS
    # in enters at the bottom edge, out and out_b leave at the top edge.
    canvas.spine_reach['in'] = (0.2, canvas.spine_reach['in'][1])
    for net in ('out', 'out_b'):
        canvas.spine_reach[net] = (canvas.spine_reach[net][0], height - 0.2)
    canvas.spines(spines)
    canvas.label(METAL3, 'in', spines['in'], 0.1)
    canvas.label(METAL3, 'out', spines['out'], height - 0.1)
    canvas.label(METAL3, 'out_b', spines['out_b'], height - 0.1)
    rails = {'vlogic': vlogic, 'vss': vss, 'vdd': vdd}
    for net, level in rails.items():
        canvas.label(METAL1, net, WIDTH / 2, level + 0.5)
    return canvas, {net + '_rail_um': snap(level + 0.5) for net, level in rails.items()}


if __name__ == '__main__':
    main('level_shifter', level_shifter)
