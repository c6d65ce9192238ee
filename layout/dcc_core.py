import os
import sys

import klayout.db as db

sys.modules.setdefault('pya', db)
kit = os.environ['PDK_ROOT'] + '/ihp-sg13g2/libs.tech/klayout/python'
sys.path.insert(0, kit)
sys.path.insert(0, kit + '/pycell4klayout-api/source/python')
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
M1, V1, M2, V2, M3, V3, M4 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0)
TEXT = {M1: (8, 25), M2: (10, 25), M3: (30, 25), M4: (50, 25)}
PIN = {M1: (8, 2), M2: (10, 2), M3: (30, 2), M4: (50, 2)}

STUB = 0.41      # least centre distance of two 0.2 um stubs on metals 2 to 4
TRACK = 0.46     # track pitch in the channel


def um(value):
    return int(round(value * 1000))


class Sheet:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, layer, x, y, text):
        self.cell.shapes(self.layout.layer(*TEXT[layer])).insert(db.Text(text, db.Trans(um(x), um(y))))
        self.cell.shapes(self.layout.layer(*PIN[layer])).insert(db.Box(um(x - 0.1), um(y - 0.1), um(x + 0.1), um(y + 0.1)))

    def place(self, child, x, y):
        self.cell.insert(db.CellInstArray(child.cell_index(), db.Trans(um(x), um(y))))

    # via stacks, each metal wide enough for its own end cap
    def via1(self, x, y):
        self.square(V1, x, y, 0.095)
        self.box(M1, x - 0.145, y - 0.105, x + 0.145, y + 0.105)
        self.box(M2, x - 0.1, y - 0.145, x + 0.1, y + 0.145)

    def via2(self, x, y):
        self.square(V2, x, y, 0.095)
        self.box(M2, x - 0.1, y - 0.145, x + 0.1, y + 0.145)
        self.box(M3, x - 0.145, y - 0.1, x + 0.145, y + 0.1)

    def via3(self, x, y):
        self.square(V3, x, y, 0.095)
        self.box(M3, x - 0.145, y - 0.1, x + 0.145, y + 0.1)
        self.box(M4, x - 0.1, y - 0.145, x + 0.1, y + 0.145)

    def stack(self, x, y):
        # metal 1 up to metal 4, pads of 0.144 um2 on metals 2 and 3
        self.via1(x, y)
        self.box(M2, x - 0.1, y - 0.36, x + 0.1, y + 0.36)
        self.square(V2, x, y, 0.095)
        self.box(M3, x - 0.1, y - 0.36, x + 0.1, y + 0.36)
        self.square(V3, x, y, 0.095)
        self.box(M4, x - 0.1, y - 0.145, x + 0.1, y + 0.145)


class Device:
    def __init__(self, sheet, kind, x, y, w, l, ng, pad):
        layout = sheet.layout
        model = 'sg13_lv_nmos' if kind == 'n' else 'sg13_lv_pmos'
        pcell = layout.create_cell('nmos' if kind == 'n' else 'pmos', 'SG13_dev',
                                   {'model': model, 'w': f'{w}u', 'l': f'{l}u', 'ng': str(ng)})
        sheet.place(pcell, x, y)
        self.kind = kind
        metal = sorted({(s.bbox().left, s.bbox().right, s.bbox().bottom, s.bbox().top)
                        for s in pcell.each_shape(layout.layer(*M1))})
        self.cols = [x + (left + right) / 2000 for left, right, _, _ in metal]
        self.col_bottom = y + min(b for _, _, b, _ in metal) / 1000
        self.col_top = y + max(t for _, _, _, t in metal) / 1000
        activ = [s.bbox() for s in pcell.each_shape(layout.layer(*ACTIV))]
        self.top = y + max(b.top for b in activ) / 1000
        self.bottom = y
        poly = [s.bbox() for s in pcell.each_shape(layout.layer(*GATPOLY))]
        self.fingers = sorted({(x + b.left / 1000, x + b.right / 1000) for b in poly})
        self.right = self.cols[-1] + 0.15
        self.gate = self.cols[-1] + STUB
        self.next_x = self.gate + 0.26

        # poly strap over the finger ends on the channel side, and the gate pad at its end
        # the pad sits 0.31 um out, so that its metal clears the column vias diagonally
        if pad == 'top':
            y1, y2 = self.top + 0.10, self.top + 0.46
        else:
            y1, y2 = self.bottom - 0.46, self.bottom - 0.10
        sheet.box(GATPOLY, self.fingers[0][0], y1, self.gate + 0.15, y2)
        self.gate_y = self.top + 0.31 if pad == 'top' else self.bottom - 0.31
        sheet.square(CONT, self.gate, self.gate_y, 0.08)
        sheet.box(M1, self.gate - 0.15, self.gate_y - 0.16, self.gate + 0.15, self.gate_y + 0.16)

    def column_via_y(self, pad):
        return self.col_top - 0.105 if pad == 'top' else self.col_bottom + 0.105


def rail_tie(sheet, kind, x1, x2, y):
    """A supply rail on metal 1, 0.78 um high, over a tie strip of the substrate (p) or the well (n)."""
    sheet.box(M1, x1, y, x2, y + 0.78)
    sheet.box(ACTIV, x1 + 0.1, y + 0.2, x2 - 0.1, y + 0.58)
    if kind == 'p':
        sheet.box(PSD, x1 - 0.08, y + 0.02, x2 + 0.08, y + 0.76)
    x = x1 + 0.35
    while x + 0.08 < x2 - 0.17:
        sheet.square(CONT, x, y + 0.39, 0.08)
        x += 0.36


def stub(sheet, device, terminal, track_y):
    """Connects a column (index) or the gate ('g') of a device to its net's track in the channel."""
    pad = 'bottom' if device.kind == 'p' else 'top'
    if terminal == 'g':
        x, y = device.gate, device.gate_y
    else:
        x, y = device.cols[terminal], device.column_via_y(pad)
    if device.kind == 'p':
        sheet.via1(x, y)
        sheet.box(M2, x - 0.1, track_y - 0.145, x + 0.1, y + 0.145)
        sheet.via2(x, track_y)
    else:
        sheet.stack(x, y)
        sheet.box(M4, x - 0.1, y - 0.145, x + 0.1, track_y + 0.145)
        sheet.via3(x, track_y)
    return x


def rail(sheet, device, column, rail_y):
    """Runs a source column on metal 1 to the supply rail beyond the far side of its row."""
    x = device.cols[column]
    if device.kind == 'p':
        sheet.box(M1, x - 0.08, device.col_top - 0.1, x + 0.08, rail_y)
    else:
        sheet.box(M1, x - 0.08, rail_y, x + 0.08, device.col_bottom + 0.1)


def track(sheet, y, xs):
    # at least 0.8 um long for the least metal 3 area
    x1, x2 = min(xs) - 0.145, max(xs) + 0.145
    if x2 - x1 < 0.8:
        x1, x2 = (x1 + x2) / 2 - 0.4, (x1 + x2) / 2 + 0.4
    sheet.box(M3, x1, y - 0.1, x2, y + 0.1)


def drop(sheet, x, track_y, rail_y):
    """Ties a track to the rail whose middle is at rail_y, on metal 2 at a column kept free of stubs."""
    sheet.via2(x, track_y)
    sheet.box(M2, x - 0.1, min(track_y, rail_y) - 0.145, x + 0.1, max(track_y, rail_y) + 0.145)
    sheet.via1(x, rail_y)


FINE_NT = 2.81      # top of N active; xno and xnr, the tallest, keep the 0.3 um from the tie's pSD


# channel rows, bottom up; nets that share a row do not overlap
# vss lies well under vdd, since their drops share a column
FINE_ROWS = {
    'half': 0, 's': 0, 'r0': 0,
    't0': 1,
    't1': 2,
    'n1': 3,
    'in': 4, 'yf1': 4, 'yf0': 4, 'yf': 4, 'rd': 4,
    'full': 5, 'yh': 5, 'ob': 5,
    'vss': 6,
    'halfb': 7, 'yh0': 7, 'yh1': 7, 'y0': 7, 'y1': 7, 'out': 7,
    't0b': 8,
    't1b': 9,
    'fullb': 10, 'h': 10, 'r1': 10,
    'p1': 11,
    'vdd': 12, 'x': 12,
}

# bottom of P active, so that a gate stub to the top row has the least metal 2 area
FINE_PB = FINE_NT + 1.0 + TRACK * max(FINE_ROWS.values()) + 0.75


def fine_nmos(sheet, x, w, ng):
    # tops aligned, so that every N stack sits at one height under the channel
    return Device(sheet, 'n', x, FINE_NT - max(round(w / ng, 2), 0.3), w, 0.13, ng, 'top')


def fine_pmos(sheet, x, w, ng):
    return Device(sheet, 'p', x, FINE_PB, w, 0.13, ng, 'bottom')


def fine_pad(sheet, device, columns):
    # columns of 0.3 um and less fall short of the least metal 1 area with their via pad alone
    for column in columns:
        x = device.cols[column]
        if device.kind == 'p':
            sheet.box(M1, x - 0.145, device.col_bottom, x + 0.145, device.col_bottom + 0.32)
        else:
            sheet.box(M1, x - 0.145, device.col_top - 0.32, x + 0.145, device.col_top)


def fine_edge_track(sheet, track_y, x1, x2):
    sheet.box(M3, x1, track_y - 0.1, x2, track_y + 0.1)


def fine_rails(sheet, device, columns, rail_y):
    for column in columns:
        rail(sheet, device, column, rail_y)


def fine_strap(sheet, terminals, strap_y):
    # joins the columns of one net along its row on metal 2, so that the net needs one stub a row
    xs = []
    for device, column in terminals:
        x = device.cols[column]
        bottom, top = min(device.col_bottom, strap_y - 0.105), max(device.col_top, strap_y + 0.105)
        sheet.box(M1, x - 0.08, bottom, x + 0.08, top)
        sheet.via1(x, strap_y)
        xs.append(x)
    sheet.box(M2, min(xs) - 0.1, strap_y - 0.1, max(xs) + 0.1, strap_y + 0.1)


def fine_jumper(sheet, load, switch):
    # a load's gate pad to column 0 of the switch beside it, on metal 2 just outside the row;
    # the p side's stub leaves from the gate pad and the n side's from the column
    x1, x2 = load.gate, switch.cols[0]
    column_y = switch.column_via_y('bottom' if load.kind == 'p' else 'top')
    if load.kind == 'p':
        sheet.via1(x2, column_y)
    else:
        sheet.via1(x1, load.gate_y)
    sheet.box(M2, x1 - 0.1, load.gate_y - 0.1, x2 + 0.1, load.gate_y + 0.1)
    sheet.box(M2, x2 - 0.1, min(load.gate_y, column_y) - 0.1, x2 + 0.1, max(load.gate_y, column_y) + 0.1)


def draw_fine(layout):
    s = Sheet(layout, 'dcc_fine_drawn')

    # input stage (xpe, xpi / xne, xni)
    x = 0.3
    xpe = fine_pmos(s, x, 4.4, 4)
    xpi = fine_pmos(s, xpe.next_x, 4.4, 4)
    xne = fine_nmos(s, x, 2.2, 2)
    xni = fine_nmos(s, xne.next_x, 2.2, 2)

    # full step trim, each switch right of its load (xlf1p, xsf1p, xlf0p, xsf0p / xlf1, xsf1n, xlf0, xsf0n)
    # column 0 of a switch takes the trim net beside the load's gate pad, column 1 the step net
    x = max(xpi.next_x, xni.next_x)
    xlf1p = fine_pmos(s, x, 1.8, 4)
    xlf1 = fine_nmos(s, x, 1.8, 4)
    x = xlf1p.next_x
    xsf1p = fine_pmos(s, x, 1.2, 1)
    xsf1n = fine_nmos(s, x, 0.6, 1)
    x = xsf1p.next_x
    xlf0p = fine_pmos(s, x, 0.9, 2)
    xlf0 = fine_nmos(s, x, 0.9, 2)
    x = xlf0p.next_x
    xsf0p = fine_pmos(s, x, 0.6, 1)
    xsf0n = fine_nmos(s, x, 0.3, 1)

    # step switches on x (xsfp, xshp / xsfn, xshn)
    x = xsf0p.next_x
    xsfp = fine_pmos(s, x, 3.8, 4)
    xsfn = fine_nmos(s, x, 1.9, 2)
    x = xsfp.next_x
    xshp = fine_pmos(s, x, 1.4, 2)
    xshn = fine_nmos(s, x, 0.7, 1)

    # half step trim, as the full step (xlh0p, xsh0p, xlh1p, xsh1p / xlh0, xsh0n, xlh1, xsh1n)
    x = xshp.next_x
    xlh0p = fine_pmos(s, x, 0.5, 1)
    xlh0 = fine_nmos(s, x, 0.5, 1)
    x = xlh0p.next_x
    xsh0p = fine_pmos(s, x, 0.3, 1)
    xsh0n = fine_nmos(s, x, 0.15, 1)
    x = max(xsh0p.next_x, xsh0n.next_x)
    xlh1p = fine_pmos(s, x, 1, 3)
    xlh1 = fine_nmos(s, x, 1, 3)
    x = xlh1p.next_x
    xsh1p = fine_pmos(s, x, 0.6, 1)
    xsh1n = fine_nmos(s, x, 0.3, 1)

    # load trim, each switch right of its load (xl0p, xs0p, xl1p, xs1p / xl0, xs0n, xl1, xs1n)
    x = xsh1p.next_x
    xl0p = fine_pmos(s, x, 1.6, 4)
    xl0 = fine_nmos(s, x, 1.6, 4)
    x = xl0p.next_x
    xs0p = fine_pmos(s, x, 2.4, 2)
    xs0n = fine_nmos(s, x, 1.2, 1)
    x = xs0p.next_x
    xl1p = fine_pmos(s, x, 3.2, 8)
    xl1 = fine_nmos(s, x, 3.2, 8)
    x = xl1p.next_x
    xs1p = fine_pmos(s, x, 4.8, 4)
    xs1n = fine_nmos(s, x, 2.4, 2)

    # output stage (xpo, xph, xphr, xpb, xpd, xrc0, xrc1 / xno, xnr, xnk, xnb, xnd, xrs0, xrs1)
    x = max(xs1p.next_x, xs1n.next_x)
    xpo = fine_pmos(s, x, 3, 3)
    xph = fine_pmos(s, xpo.next_x, 2, 1)
    xphr = fine_pmos(s, xph.next_x, 2, 1)
    xpb = fine_pmos(s, xphr.next_x, 0.6, 1)
    xpd = fine_pmos(s, xpb.next_x, 1.4, 1)
    xrc0 = fine_pmos(s, xpd.next_x, 3, 2)
    xrc1 = fine_pmos(s, xrc0.next_x, 6, 4)
    xno = fine_nmos(s, x, 3.5, 2)
    xnr = fine_nmos(s, xno.next_x, 3.5, 2)
    xnk = fine_nmos(s, xnr.next_x, 0.5, 1)
    xnb = fine_nmos(s, xnk.next_x, 0.7, 1)
    xnd = fine_nmos(s, xnb.next_x, 0.3, 1)
    xrs0 = fine_nmos(s, xnd.next_x, 0.5, 1)
    xrs1 = fine_nmos(s, xrs0.next_x, 1, 1)

    # outline, rails and wells
    width = round(max(xrc1.gate, xrs1.gate) + 0.45, 2)
    p_top = max(d.top for d in (xph, xphr))
    vdd_y = round(p_top + 0.3, 2)
    height = vdd_y + 0.78
    rail_tie(s, 'p', 0, width, 0)
    rail_tie(s, 'n', 0, width, vdd_y)
    s.box(NWELL, -0.14, FINE_PB - 0.62, width + 0.14, height + 0.04)
    # one pSD over the P row, because the gaps that the PCells leave between their own pSD are under 0.31 um
    s.box(PSD, xpe.cols[0] - 0.33, FINE_PB - 0.3, xrc1.right + 0.18, p_top + 0.3)

    # short columns
    fine_pad(s, xsh0p, (0, 1))
    fine_pad(s, xsf0n, (0, 1))
    fine_pad(s, xsh1n, (0, 1))
    fine_pad(s, xsh0n, (0, 1))
    fine_pad(s, xnb, (0,))
    fine_pad(s, xnd, (0,))

    # supply columns
    fine_rails(s, xl1p, range(9), vdd_y)
    fine_rails(s, xl0p, range(5), vdd_y)
    fine_rails(s, xlf1p, range(5), vdd_y)
    fine_rails(s, xlf0p, range(3), vdd_y)
    fine_rails(s, xlh1p, range(4), vdd_y)
    fine_rails(s, xlh0p, range(2), vdd_y)
    fine_rails(s, xpe, (0, 2, 4), vdd_y)
    fine_rails(s, xpo, (0, 2), vdd_y)
    fine_rails(s, xphr, (1,), vdd_y)
    fine_rails(s, xpb, (1,), vdd_y)
    fine_rails(s, xpd, (1,), vdd_y)
    fine_rails(s, xrc0, range(3), vdd_y)
    fine_rails(s, xrc1, range(5), vdd_y)
    fine_rails(s, xl1, range(9), 0.78)
    fine_rails(s, xl0, range(5), 0.78)
    fine_rails(s, xlf1, range(5), 0.78)
    fine_rails(s, xlf0, range(3), 0.78)
    fine_rails(s, xlh1, range(4), 0.78)
    fine_rails(s, xlh0, range(2), 0.78)
    fine_rails(s, xne, (0, 2), 0.78)
    fine_rails(s, xno, (0, 2), 0.78)
    fine_rails(s, xnb, (1,), 0.78)
    fine_rails(s, xnd, (1,), 0.78)

    y = {net: FINE_NT + 1.0 + TRACK * row for net, row in FINE_ROWS.items()}

    # trim codes, across the cell
    for net in ('t0', 't0b', 't1', 't1b'):
        fine_edge_track(s, y[net], 0, width)
    stub(s, xsf0n, 'g', y['t0'])
    stub(s, xsh0n, 'g', y['t0'])
    stub(s, xs0n, 'g', y['t0'])
    stub(s, xrs0, 'g', y['t0'])
    stub(s, xsf0p, 'g', y['t0b'])
    stub(s, xsh0p, 'g', y['t0b'])
    stub(s, xs0p, 'g', y['t0b'])
    stub(s, xsf1n, 'g', y['t1'])
    stub(s, xsh1n, 'g', y['t1'])
    stub(s, xs1n, 'g', y['t1'])
    stub(s, xrs1, 'g', y['t1'])
    stub(s, xsf1p, 'g', y['t1b'])
    stub(s, xsh1p, 'g', y['t1b'])
    stub(s, xs1p, 'g', y['t1b'])

    # step controls, from the left edge
    fine_edge_track(s, y['full'], 0, stub(s, xsfn, 'g', y['full']) + 0.145)
    fine_edge_track(s, y['fullb'], 0, stub(s, xsfp, 'g', y['fullb']) + 0.145)
    fine_edge_track(s, y['half'], 0, stub(s, xshn, 'g', y['half']) + 0.145)
    fine_edge_track(s, y['halfb'], 0, stub(s, xshp, 'g', y['halfb']) + 0.145)

    # y0 and y1
    # each load gate reaches its switch by a jumper beside the row, and the rows meet in the channel
    fine_strap(s, [(xs0p, 0), (xs0p, 2)], FINE_PB + 0.64)
    fine_jumper(s, xl0p, xs0p)
    fine_jumper(s, xl0, xs0n)
    track(s, y['y0'], [
        stub(s, xl0p, 'g', y['y0']),
        stub(s, xs0n, 0, y['y0']),
    ])
    fine_strap(s, [(xs1p, 0), (xs1p, 2), (xs1p, 4)], FINE_PB + 0.64)
    fine_strap(s, [(xs1n, 0), (xs1n, 2)], FINE_NT - 0.86)
    fine_jumper(s, xl1p, xs1p)
    fine_jumper(s, xl1, xs1n)
    track(s, y['y1'], [
        stub(s, xl1p, 'g', y['y1']),
        stub(s, xs1n, 0, y['y1']),
    ])

    # yf, strapped along each row beyond the column vias
    fine_strap(s, [(xsf1p, 1), (xsf0p, 1), (xsfp, 0), (xsfp, 2), (xsfp, 4)], FINE_PB + 0.64)
    fine_strap(s, [(xsf1n, 1), (xsf0n, 1), (xsfn, 0), (xsfn, 2)], FINE_NT - 0.86)
    track(s, y['yf'], [
        stub(s, xsfp, 0, y['yf']),
        stub(s, xsfn, 2, y['yf']),
    ])

    # yf1 and yf0
    fine_jumper(s, xlf1p, xsf1p)
    fine_jumper(s, xlf1, xsf1n)
    track(s, y['yf1'], [
        stub(s, xlf1p, 'g', y['yf1']),
        stub(s, xsf1n, 0, y['yf1']),
    ])
    fine_jumper(s, xlf0p, xsf0p)
    fine_jumper(s, xlf0, xsf0n)
    track(s, y['yf0'], [
        stub(s, xlf0p, 'g', y['yf0']),
        stub(s, xsf0n, 0, y['yf0']),
    ])

    # yh
    fine_strap(s, [(xshp, 0), (xshp, 2), (xsh0p, 1), (xsh1p, 1)], FINE_PB + 0.64)
    fine_strap(s, [(xshn, 0), (xsh0n, 1), (xsh1n, 1)], FINE_NT - 0.86)
    track(s, y['yh'], [
        stub(s, xshp, 2, y['yh']),
        stub(s, xshn, 0, y['yh']),
    ])

    # yh0 and yh1
    fine_jumper(s, xlh0p, xsh0p)
    fine_jumper(s, xlh0, xsh0n)
    track(s, y['yh0'], [
        stub(s, xlh0p, 'g', y['yh0']),
        stub(s, xsh0n, 0, y['yh0']),
    ])
    fine_jumper(s, xlh1p, xsh1p)
    fine_jumper(s, xlh1, xsh1n)
    track(s, y['yh1'], [
        stub(s, xlh1p, 'g', y['yh1']),
        stub(s, xsh1n, 0, y['yh1']),
    ])

    # in
    fine_edge_track(s, y['in'], 0, max(
        stub(s, xpi, 'g', y['in']),
        stub(s, xni, 'g', y['in']),
    ) + 0.145)

    # x
    track(s, y['x'], [
        stub(s, xshp, 1, y['x']),
        stub(s, xsfp, 1, y['x']),
        stub(s, xsfp, 3, y['x']),
        stub(s, xs0p, 1, y['x']),
        stub(s, xs1p, 1, y['x']),
        stub(s, xs1p, 3, y['x']),
        stub(s, xshn, 1, y['x']),
        stub(s, xsfn, 1, y['x']),
        stub(s, xs0n, 1, y['x']),
        stub(s, xs1n, 1, y['x']),
        stub(s, xpi, 1, y['x']),
        stub(s, xpi, 3, y['x']),
        stub(s, xni, 1, y['x']),
        stub(s, xpo, 'g', y['x']),
        stub(s, xno, 'g', y['x']),
    ])

    # input stack nodes
    track(s, y['p1'], [
        stub(s, xpe, 1, y['p1']),
        stub(s, xpe, 3, y['p1']),
        stub(s, xpi, 0, y['p1']),
        stub(s, xpi, 2, y['p1']),
        stub(s, xpi, 4, y['p1']),
    ])
    track(s, y['n1'], [
        stub(s, xne, 1, y['n1']),
        stub(s, xni, 0, y['n1']),
        stub(s, xni, 2, y['n1']),
    ])

    # gates held on, tied to their rails over the middle columns of xpe and xne, which carry no stub
    track(s, y['vss'], [stub(s, xpe, 'g', y['vss']), xne.cols[2]])
    drop(s, xne.cols[2], y['vss'], 0.39)
    track(s, y['vdd'], [stub(s, xne, 'g', y['vdd']), xpe.cols[2]])
    drop(s, xpe.cols[2], y['vdd'], vdd_y + 0.39)

    # out, to the right edge
    fine_edge_track(s, y['out'], min(
        stub(s, xpo, 1, y['out']),
        stub(s, xpo, 3, y['out']),
        stub(s, xph, 0, y['out']),
        stub(s, xpb, 'g', y['out']),
        stub(s, xnr, 1, y['out']),
        stub(s, xnk, 0, y['out']),
        stub(s, xnb, 'g', y['out']),
    ) - 0.145, width)

    # output stage nodes
    track(s, y['s'], [
        stub(s, xno, 1, y['s']),
        stub(s, xnr, 0, y['s']),
        stub(s, xnr, 2, y['s']),
        stub(s, xnk, 1, y['s']),
    ])
    track(s, y['h'], [
        stub(s, xph, 1, y['h']),
        stub(s, xphr, 0, y['h']),
    ])
    track(s, y['ob'], [
        stub(s, xph, 'g', y['ob']),
        stub(s, xpb, 0, y['ob']),
        stub(s, xpd, 'g', y['ob']),
        stub(s, xnk, 'g', y['ob']),
        stub(s, xnb, 0, y['ob']),
        stub(s, xnd, 'g', y['ob']),
    ])
    track(s, y['rd'], [
        stub(s, xphr, 'g', y['rd']),
        stub(s, xpd, 0, y['rd']),
        stub(s, xnr, 'g', y['rd']),
        stub(s, xnd, 0, y['rd']),
        stub(s, xrs0, 0, y['rd']),
        stub(s, xrs1, 0, y['rd']),
    ])

    # rd trim
    track(s, y['r0'], [
        stub(s, xrc0, 'g', y['r0']),
        stub(s, xrs0, 1, y['r0']),
    ])
    track(s, y['r1'], [
        stub(s, xrc1, 'g', y['r1']),
        stub(s, xrs1, 1, y['r1']),
    ])

    ports = {
        'in': ('left', y['in']), 'full': ('left', y['full']), 'fullb': ('left', y['fullb']),
        'half': ('left', y['half']), 'halfb': ('left', y['halfb']),
        't0': ('both', y['t0']), 't0b': ('both', y['t0b']), 't1': ('both', y['t1']), 't1b': ('both', y['t1b']),
        'out': ('right', y['out']), 'vss': ('both', 0.39), 'vdd': ('both', vdd_y + 0.39),
    }
    return s, width, height, ports




def draw_oneshot(layout):
    s = Sheet(layout, 'dcc_oneshot_drawn')

    # rows
    # the n row is aligned at its top and the p row at its bottom, so that every gate pad and
    # column via of a row sits at one height and clears its neighbour's diagonally
    # the output pair's 2 um fingers set both row heights, and the tallest n device is kept
    # 0.3 um clear of the vss tie's pSD (pSD.j)
    n_top = 1.1 + 2.0

    # channel levels, bottom up: t0, t1, n y0 a3n, x pn, t1b, t0b, a y1 e pulse, clk, p
    # the lowest level clears the metal 3 pads of the n gate stubs, and the top level takes
    # column stubs alone, since a gate stub to it would be under metal 2's least area
    levels = [n_top + 0.98 + k * TRACK for k in range(9)]
    t0, t1, lower, middle, t1b, t0b, chain, clk, upper = levels
    p_bottom = upper + 0.35
    vdd_y = p_bottom + 2.0 + 0.2
    height = vdd_y + 0.78

    def nmos(x, w, ng):
        return Device(s, 'n', x, n_top - w / ng, w, 0.13, ng, 'top')

    def pmos(x, w, ng):
        return Device(s, 'p', x, p_bottom, w, 0.13, ng, 'bottom')

    def rails(device, columns):
        for column in columns:
            rail(s, device, column, vdd_y if device.kind == 'p' else 0.78)

    def stage(x, input_y):
        # input pair xpi xni, always on xpe xne
        pi = pmos(x, 4.4, 4)
        ni = nmos(x, 2.2, 2)
        x = pi.next_x
        pe = pmos(x, 4.4, 4)
        ne = nmos(x, 2.2, 2)

        # trim switches and loads xs0p xs0n xl0p xl0, xs1p xs1n xl1p xl1
        x = pe.next_x
        s0p = pmos(x, 2.4, 2)
        s0n = nmos(x, 1.2, 1)
        x = s0p.next_x
        l0p = pmos(x, 1.6, 4)
        l0n = nmos(x, 1.6, 4)
        x = l0p.next_x
        s1p = pmos(x, 4.8, 4)
        s1n = nmos(x, 2.4, 2)
        x = s1p.next_x
        l1p = pmos(x, 3.2, 8)
        l1n = nmos(x, 3.2, 8)

        # output inverter xpo xno
        x = l1p.next_x
        po = pmos(x, 3, 3)
        no = nmos(x, 1.75, 2)

        # supplies
        rails(pe, (0, 2, 4))
        rails(ne, (0, 2))
        rails(l0p, range(5))
        rails(l0n, range(5))
        rails(l1p, range(9))
        rails(l1n, range(9))
        rails(po, (0, 2))
        rails(no, (0, 2))

        # always-on gates
        # xpe's gate stub goes on down to vss as one metal 2 line, through the gap right of xne,
        # and xne's vdd goes up over xpe's last column, which reaches its rail on metal 1 alone
        track(s, chain, [stub(s, pe, 'g', chain)])
        drop(s, pe.gate, chain, 0.39)
        track(s, lower, [stub(s, ne, 'g', lower), pe.cols[4]])
        drop(s, pe.cols[4], lower, vdd_y + 0.39)

        # p and n
        track(s, upper, [stub(s, pi, column, upper) for column in (0, 2, 4)]
              + [stub(s, pe, column, upper) for column in (1, 3)])
        track(s, lower, [stub(s, ni, 0, lower), stub(s, ni, 2, lower), stub(s, ne, 1, lower)])

        # x
        track(s, middle, [stub(s, pi, 1, middle), stub(s, pi, 3, middle), stub(s, ni, 1, middle),
                          stub(s, s0p, 1, middle), stub(s, s0n, 1, middle),
                          stub(s, s1p, 1, middle), stub(s, s1p, 3, middle), stub(s, s1n, 1, middle),
                          stub(s, po, 'g', middle), stub(s, no, 'g', middle)])

        # trim codes and loads y0 y1
        stub(s, s0n, 'g', t0)
        stub(s, s0p, 'g', t0b)
        stub(s, s1n, 'g', t1)
        stub(s, s1p, 'g', t1b)
        track(s, lower, [stub(s, s0p, 0, lower), stub(s, s0p, 2, lower), stub(s, s0n, 0, lower),
                         stub(s, l0p, 'g', lower), stub(s, l0n, 'g', lower)])
        track(s, chain, [stub(s, s1p, column, chain) for column in (0, 2, 4)]
              + [stub(s, s1n, 0, chain), stub(s, s1n, 2, chain),
                 stub(s, l1p, 'g', chain), stub(s, l1n, 'g', chain)])

        inputs = [stub(s, pi, 'g', input_y), stub(s, ni, 'g', input_y)]
        outputs = [stub(s, po, 1, chain), stub(s, po, 3, chain), stub(s, no, 1, chain)]
        return inputs, outputs, po.next_x

    # delay stages 1 to 3
    # a stage's output and the next stage's input share the chain level, so a1 and a2 are alike
    clk_inputs, a1, x = stage(0.3, clk)
    a1_inputs, a2, x = stage(x, chain)
    a2_inputs, a3, x = stage(x, chain)
    track(s, chain, a1 + a1_inputs)
    track(s, chain, a2 + a2_inputs)

    # delayed clock inverter xpd xnd
    pd = pmos(x, 1, 1)
    nd = nmos(x, 0.5, 1)

    # nand xpa xpb xna xnb
    x = pd.next_x
    pa = pmos(x, 1, 1)
    na = nmos(x, 1, 1)
    x = pa.next_x
    pb = pmos(x, 1, 1)
    nb = nmos(x, 1, 1)

    # output inverter xpo xno
    x = pb.next_x
    po = pmos(x, 4, 2)
    no = nmos(x, 2, 1)
    width = round(po.gate + 0.5, 2)

    # supplies
    rails(pd, (0,))
    rails(nd, (0,))
    rails(pa, (1,))
    rails(pb, (1,))
    rails(nb, (1,))
    rails(po, (0, 2))
    rails(no, (0,))

    # a3 a3n e pn
    track(s, chain, a3 + [stub(s, pd, 'g', chain), stub(s, nd, 'g', chain)])
    track(s, lower, [stub(s, pd, 1, lower), stub(s, nd, 1, lower),
                     stub(s, pb, 'g', lower), stub(s, nb, 'g', lower)])
    track(s, chain, [stub(s, na, 1, chain), stub(s, nb, 0, chain)])
    track(s, middle, [stub(s, pa, 0, middle), stub(s, pb, 0, middle), stub(s, na, 0, middle),
                      stub(s, po, 'g', middle), stub(s, no, 'g', middle)])

    # ports
    edge = [0.145, width - 0.145]
    track(s, clk, [edge[0]] + clk_inputs + [stub(s, pa, 'g', clk), stub(s, na, 'g', clk)])
    track(s, chain, [stub(s, po, 1, chain), stub(s, no, 1, chain), edge[1]])
    for y in (t0, t1, t1b, t0b):
        track(s, y, edge)

    # rails, ties and wells
    # one pSD over the whole p row, since the devices' own pSD leave gaps under pSD.b
    s.box(PSD, 0.12, p_bottom - 0.3, po.right + 0.18, p_bottom + 2.3)
    rail_tie(s, 'p', 0, width, 0)
    rail_tie(s, 'n', 0, width, vdd_y)
    s.box(NWELL, -0.3, p_bottom - 0.8, width + 0.3, height + 0.3)

    ports = {'clk': ('left', clk), 't0': ('both', t0), 't0b': ('both', t0b), 't1': ('both', t1),
             't1b': ('both', t1b), 'pulse': ('right', chain),
             'vdd': ('rail', height - 0.39), 'vss': ('rail', 0.39)}
    return s, width, height, ports


def stub_least_area(sheet, device, terminal, track_y):
    # stub() leaves a p stub to the channel's top row, and the column of a 0.3 um device,
    # under the least area, so their metal 2 and metal 1 are lengthened here
    x = stub(sheet, device, terminal, track_y)
    if device.kind == 'p':
        if terminal == 'g':
            top = device.gate_y + 0.145
        else:
            top = device.column_via_y('bottom') + 0.145
            if device.col_top - device.col_bottom < 0.5:
                sheet.box(M1, x - 0.08, device.col_bottom, x + 0.08, device.col_bottom + 0.6)
        if top - (track_y - 0.145) < 0.72:
            sheet.box(M2, x - 0.1, track_y - 0.145, x + 0.1, track_y + 0.575)
    return x


def under_row(sheet, terminals, y):
    # a series node of an n stack on metal 2 under its row, with the columns run down to it on metal 1,
    # at about 1 fF against 4 fF on a channel track
    xs = []
    for device, column in terminals:
        x = device.cols[column]
        if y < device.col_bottom + 0.105:
            sheet.box(M1, x - 0.08, y, x + 0.08, device.col_bottom + 0.1)
        sheet.via1(x, y)
        xs.append(x)
    sheet.box(M2, min(xs) - 0.145, y - 0.1, max(xs) + 0.145, y + 0.1)


def draw_outff(layout):
    s = Sheet(layout, 'dcc_outff_drawn')
    width = 26.45
    n_top = 2.9

    # channel rows, lowest first
    # qb is kept off the rows next to q and rq, since coupling to either slowed both output edges,
    # and off n2's, which falls while qb rises when the reset fires with the set line high
    row = [round(n_top + 1.05 + TRACK * i, 3) for i in range(9)]
    d_y = r_y = row[0]
    b_y = qb_y = out_y = row[1]
    g_y = row[2]
    n2_y = qn_y = row[3]
    clk_y = row[4]
    rst_y = row[5]
    n1_y = m2_y = row[6]
    a_y = rq_y = row[7]
    k_y = q_y = row[8]
    p_bottom = round(row[8] + 0.5, 3)
    vdd_y = round(p_bottom + 1.8 + 0.2, 3)  # over the 1.8 um fingers of xp8
    height = round(vdd_y + 0.78, 3)

    def nmos(x, w, ng):
        # tops aligned, so that every n gate pad and column via sits at one height
        return Device(s, 'n', x, round(n_top - w / ng, 3), w, 0.13, ng, 'top')

    def pmos(x, w, ng):
        return Device(s, 'p', x, p_bottom, w, 0.13, ng, 'bottom')

    def net(y, terminals, edge=None):
        xs = [stub_least_area(s, device, terminal, y) for device, terminal in terminals]
        if edge == 'left':
            s.box(M3, 0, y - 0.1, max(xs) + 0.145, y + 0.1)
        elif edge == 'right':
            s.box(M3, min(xs) - 0.145, y - 0.1, width, y + 0.1)
        else:
            track(s, y, xs)

    # set flop input stage: xp1 to xp3, xn1 to xn3, xnc, xdm
    xp2 = pmos(0.35, 0.8, 1)
    xp1 = pmos(1.68, 0.8, 1)
    xp3 = pmos(3.01, 0.8, 1)
    xn1 = nmos(0.35, 0.4, 1)
    xn2 = nmos(1.68, 0.8, 1)
    xnc = nmos(3.01, 0.8, 1)
    xn3 = nmos(4.34, 0.8, 1)
    xdm = nmos(5.67, 0.3, 1)

    # reset flop input stage: xrp3, xrp4, xrn3, xrn2
    xrp3 = pmos(8.33, 0.8, 1)
    xrp4 = pmos(9.66, 1.6, 1)
    xrn3 = nmos(7.0, 0.8, 1)
    xrn2 = nmos(8.33, 0.8, 1)

    # keeper and set edge: xpkc, xpk, xp4, xn4, xn5, xn6
    xpkc = pmos(4.34, 0.3, 1)
    xpk = pmos(5.67, 0.3, 1)
    xp4 = pmos(7.0, 1.0, 1)
    xn4 = nmos(12.32, 2.0, 2)
    xn5 = nmos(14.16, 2.1, 2)
    xn6 = nmos(16.0, 2.25, 2)

    # reset edge and clear: xpr, xpi, xrpc, xni, xrn4, xrn5
    xpr = pmos(10.99, 4.5, 3)
    xpi = pmos(13.34, 1.0, 1)
    xrpc = pmos(14.67, 0.3, 1)
    xni = nmos(9.66, 0.5, 1)
    xrn4 = nmos(17.84, 3.5, 2)
    xrn5 = nmos(19.68, 3.5, 2)

    # output driver: xp6, xp7, xp8, xn6q, xn7, xn8
    xp6 = pmos(16.0, 1.6, 1)
    xn6q = nmos(10.99, 0.8, 1)
    xp7 = pmos(17.33, 4.8, 3)
    xp8 = pmos(19.68, 14.4, 8)
    xn7 = nmos(21.52, 2.4, 2)
    xn8 = nmos(23.36, 7.2, 4)

    # rails, ties and wells
    rail_tie(s, 'p', 0, width, 0)
    rail_tie(s, 'n', 0, width, vdd_y)
    # the well tie's active ends 0.1 um inside the cell and needs 0.24 um of well (NW.e)
    s.box(NWELL, -0.14, p_bottom - 0.6, width + 0.14, height + 0.04)
    # one implant over the p row, since the devices' own leave notches between unequal widths
    s.box(PSD, xp2.cols[0] - 0.33, p_bottom - 0.3, xp8.cols[-1] + 0.33, p_bottom + 2.1)

    # supply columns
    for device, column in [(xp1, 1), (xp3, 1), (xrp3, 1), (xrp4, 1), (xpkc, 1), (xp4, 1), (xpr, 0),
                           (xpr, 2), (xpi, 1), (xrpc, 1), (xp6, 1), (xp7, 1), (xp7, 3), (xp8, 0),
                           (xp8, 2), (xp8, 4), (xp8, 6), (xp8, 8)]:
        rail(s, device, column, vdd_y)
    for device, column in [(xn1, 1), (xn3, 1), (xdm, 0), (xdm, 1), (xrn3, 0), (xni, 1), (xn6, 0),
                           (xn6, 2), (xrn5, 0), (xrn5, 2), (xn6q, 1), (xn7, 0), (xn7, 2), (xn8, 0),
                           (xn8, 2), (xn8, 4)]:
        rail(s, device, column, 0.78)

    # inputs
    net(d_y, [(xp1, 'g'), (xn1, 'g')], 'left')
    net(clk_y, [(xp2, 'g'), (xp3, 'g'), (xpkc, 'g'), (xn3, 'g'), (xdm, 'g'), (xn5, 'g')], 'left')
    net(rst_y, [(xrp3, 'g'), (xrn3, 'g'), (xrn5, 'g')], 'left')

    # set flop first stage
    net(a_y, [(xp1, 0), (xp2, 1)])
    net(n1_y, [(xp2, 0), (xn1, 0), (xn2, 'g')])
    net(b_y, [(xn2, 1), (xnc, 1), (xn3, 0)])
    net(n2_y, [(xp3, 0), (xp4, 'g'), (xn2, 0), (xnc, 0), (xn4, 'g')])

    # set flop second stage and keeper
    net(k_y, [(xpkc, 0), (xpk, 0)])
    # c clears the metal 2 pads of the stubs at the column tops, and e runs under c
    under_row(s, [(xn4, 0), (xn4, 2), (xn5, 1)], round(n_top - 0.9, 3))
    under_row(s, [(xn5, 0), (xn5, 2), (xn6, 1)], round(n_top - 1.45, 3))
    net(qb_y, [(xpk, 1), (xp4, 0), (xpr, 1), (xpr, 3), (xp6, 'g'), (xrn2, 'g'), (xn4, 1), (xn6q, 'g')])

    # reset flop
    net(m2_y, [(xrp3, 0), (xrp4, 'g'), (xrn2, 1), (xrn4, 'g')])
    net(g_y, [(xrn3, 1), (xrn2, 0)])
    under_row(s, [(xrn4, 0), (xrn4, 2), (xrn5, 1)], round(xrn4.col_bottom + 0.105, 3))
    net(rq_y, [(xrp4, 0), (xpr, 'g'), (xpi, 'g'), (xrpc, 0), (xni, 'g'), (xn6, 'g'), (xrn4, 1)])
    net(r_y, [(xnc, 'g'), (xpi, 0), (xni, 0)])

    # output driver
    net(q_y, [(xpk, 'g'), (xrpc, 'g'), (xp6, 0), (xp7, 'g'), (xn6q, 0), (xn7, 'g')])
    net(qn_y, [(xp7, 0), (xp7, 2), (xp8, 'g'), (xn7, 1), (xn8, 'g')])
    net(out_y, [(xp8, 1), (xp8, 3), (xp8, 5), (xp8, 7), (xn8, 1), (xn8, 3)], 'right')

    ports = {'d': ('left', d_y), 'clk': ('left', clk_y), 'rst': ('left', rst_y), 'out': ('right', out_y),
             'vdd': ('both', round(vdd_y + 0.39, 3)), 'vss': ('both', 0.39)}
    return s, width, height, ports


GAP = 3.0        # between two cells of a line, for the chain jog and the control ties
MARGIN = 5.0     # left of every row, for the supply straps and the trim uprights
ROW_SPACE = 2.0


def upright(sheet, x, y1, y2):
    """Metal 2 from a track at y1 to a track at y2."""
    sheet.via2(x, y1)
    sheet.box(M2, x - 0.1, min(y1, y2) - 0.145, x + 0.1, max(y1, y2) + 0.145)
    sheet.via2(x, y2)


def strap(sheet, x, y1, y2, rails):
    """A supply strap on metal 2, with a via on each rail of its net (middles in rails)."""
    sheet.box(M2, x - 0.1, y1, x + 0.1, y2)
    for y in rails:
        sheet.via1(x, y)


def port(sheet, x1, x2, y, name):
    sheet.box(M3, x1, y - 0.1, x2, y + 0.1)
    sheet.label(M3, (x1 + x2) / 2, y, name)


def draw_core(layout):
    top = Sheet(layout, 'dcc_core')
    oneshot, one_width, one_height, one_ports = draw_oneshot(layout)
    fine, fine_width, fine_height, fine_ports = draw_fine(layout)
    flop, flop_width, flop_height, flop_ports = draw_outff(layout)
    pitch = fine_width + GAP
    left = MARGIN + GAP
    trims = ('t0', 't0b', 't1', 't1b')

    # one-shot row
    one_x, one_y = MARGIN + GAP, 0.0
    top.place(oneshot.cell, one_x, one_y)

    # fine line above it, matching line above that, same orientation
    fine_y = one_height + ROW_SPACE
    match_y = fine_y + fine_height + ROW_SPACE
    for row_y in (fine_y, match_y):
        for k in range(3):
            top.place(fine.cell, left + k * pitch, row_y)

    # rails across the gaps and the margin
    rows = [(one_x, one_x + one_width, one_y, one_height), (left, left + 3 * pitch - GAP, fine_y, fine_height),
            (left, left + 3 * pitch - GAP, match_y, fine_height)]
    for x1, x2, y, height in rows:
        top.box(M1, 0.3, y, x2, y + 0.78)
        top.box(M1, 0.3, y + height - 0.78, x2, y + height)

    # output flop right of both lines, placed so that set and rst run equal lengths
    line_end = left + 3 * pitch - GAP
    reset_y = fine_y + fine_ports['out'][1]
    set_y = match_y + fine_ports['out'][1]
    flop_x = line_end + 2.0
    flop_y = reset_y + (set_y - reset_y - flop_ports['clk'][1] - flop_ports['rst'][1]) / 2
    top.place(flop.cell, flop_x, flop_y)
    # both lines turn at their own upright, so their spans never meet whatever the flop's track order
    clk_y = flop_y + flop_ports['clk'][1]
    rst_y = flop_y + flop_ports['rst'][1]
    for line_y, track_y, turn in ((set_y, clk_y, line_end + 0.8), (reset_y, rst_y, line_end + 1.3)):
        top.box(M3, line_end, line_y - 0.1, turn + 0.145, line_y + 0.1)
        upright(top, turn, line_y, track_y)
        top.box(M3, turn - 0.145, track_y - 0.1, flop_x, track_y + 0.1)
    top.label(M3, line_end + 0.4, set_y, 'set')
    top.label(M3, line_end + 0.4, reset_y, 'rst')
    port(top, flop_x - 0.8, flop_x, flop_y + flop_ports['d'][1], 'oen')
    port(top, flop_x + flop_width, flop_x + flop_width + 0.8, flop_y + flop_ports['out'][1], 'out')

    # chain and controls in the gap left of each line cell
    ties = {'fine': [{'full': 'f0', 'fullb': 'f0b', 'half': 'vss', 'halfb': 'vdd'},
                     {'full': 'f1', 'fullb': 'f1b', 'half': 'vss', 'halfb': 'vdd'},
                     {'full': 'f2', 'fullb': 'f2b', 'half': 'vss', 'halfb': 'vdd'}],
            'match': [{'full': 'vss', 'fullb': 'vdd', 'half': 'h', 'halfb': 'hb'},
                      {'full': 'vss', 'fullb': 'vdd', 'half': 'vss', 'halfb': 'vdd'},
                      {'full': 'vss', 'fullb': 'vdd', 'half': 'vss', 'halfb': 'vdd'}]}
    for line, row_y, first in (('fine', fine_y, 'v'), ('match', match_y, 'r2')):
        for k in range(3):
            cell_x = left + k * pitch
            gap_x = cell_x - GAP
            in_y = row_y + fine_ports['in'][1]
            if k == 0:
                port(top, gap_x + 0.3, cell_x, in_y, first)
            else:
                out_y = row_y + fine_ports['out'][1]
                jog = gap_x + 0.5
                top.box(M3, gap_x, out_y - 0.1, jog + 0.145, out_y + 0.1)
                top.box(M3, jog - 0.145, in_y - 0.1, cell_x, in_y + 0.1)
                upright(top, jog, out_y, in_y)
            for j, net in enumerate(('full', 'fullb', 'half', 'halfb')):
                y = row_y + fine_ports[net][1]
                tie = ties[line][k][net]
                x = gap_x + 1.0 + 0.45 * j
                if tie in ('vss', 'vdd'):
                    rail_y = row_y + 0.39 if tie == 'vss' else row_y + fine_height - 0.39
                    top.box(M3, x - 0.145, y - 0.1, cell_x, y + 0.1)
                    drop(top, x, y, rail_y)
                else:
                    port(top, x - 0.4, cell_x, y, tie)
            # trim tracks bridged across the gap
            if k > 0:
                for net in trims:
                    y = row_y + fine_ports[net][1]
                    top.box(M3, gap_x, y - 0.1, cell_x, y + 0.1)

    # trim uprights and supply straps in the margin
    trim_rows = [(one_y, one_x, one_ports), (fine_y, left, fine_ports), (match_y, left, fine_ports)]
    for j, net in enumerate(trims):
        x = 1.0 + 0.45 * j
        ys = [y + ports[net][1] for y, _, ports in trim_rows]
        for (y, cell_x, ports), track_y in zip(trim_rows, ys):
            top.box(M3, x - 0.145, track_y - 0.1, cell_x, track_y + 0.1)
            top.square(V2, x, track_y, 0.095)
        top.box(M2, x - 0.1, min(ys) - 0.145, x + 0.1, max(ys) + 0.145)
        top.label(M3, x, ys[0], net)
    vss_rails = [y + 0.39 for _, _, y, _ in rows]
    vdd_rails = [y + height - 0.39 for _, _, y, height in rows]
    strap(top, 3.2, min(vss_rails) - 0.145, max(vss_rails) + 0.145, vss_rails)
    strap(top, 3.65, min(vdd_rails) - 0.145, max(vdd_rails) + 0.145, vdd_rails)
    top.label(M1, 1.0, vss_rails[0], 'vss')
    top.label(M1, 1.0, vdd_rails[0], 'vdd')

    # one-shot clock and pulse
    port(top, one_x - 1.0, one_x, one_y + one_ports['clk'][1], 'ck')
    port(top, one_x + one_width, one_x + one_width + 0.8, one_y + one_ports['pulse'][1], 'pulse')

    # the flop's rails to the lines' outer rails
    right = flop_x + flop_width + 1.5
    top.box(M1, line_end, fine_y, right + 0.3, fine_y + 0.78)
    top.box(M1, line_end, match_y + fine_height - 0.78, right + 0.3, match_y + fine_height)
    top.box(M1, flop_x + flop_width, flop_y, right + 0.3, flop_y + 0.78)
    top.box(M1, flop_x + flop_width, flop_y + flop_height - 0.78, right + 0.3, flop_y + flop_height)
    strap(top, right - 0.45, fine_y + 0.39 - 0.145, flop_y + 0.39 + 0.145, [fine_y + 0.39, flop_y + 0.39])
    strap(top, right, flop_y + flop_height - 0.39 - 0.145, match_y + fine_height - 0.39 + 0.145,
          [flop_y + flop_height - 0.39, match_y + fine_height - 0.39])
    return top


if __name__ == '__main__':
    if len(sys.argv) != 2:
        sys.exit('usage: dcc_core.py GDS')
    layout = db.Layout()
    layout.dbu = 0.001
    draw_core(layout)
    layout.write(sys.argv[1])
