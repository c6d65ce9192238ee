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
