"""Draws the Tobel-Therm front end from the IHP SG13G2 PCells and writes its GDS.

    python layout/front_end.py build/gds/front_end.gds

One script for this one block: it places and wires the devices of circuits/front_end.spice
and nothing else. Coordinates are in um. Floor plan, from left to right:

  * the unit-source array inside an n-well with an n-tap ring: four rows of nine columns, each
    column a half unit (source 1/10 and cascode 1/2 in series). The middle rows hold the seven
    units in common centroid, row A in the order 0..6 and row B in 6..0, so that both halves of
    unit k sit at the same distance on either side of the centre column and every unit's centroid
    is the array's centre. Dummy half units fill the end columns of rows A and B and the whole
    of the top and bottom rows, so every unit has drawn neighbours on every side. VBP and VBPC
    run through rows A and B on Metal2 under the gates;
  * between rows A and B, a channel of seven Metal2 tracks carries d0..d6 to the switches;
  * the steering switches, one column a unit (the unit-bus switch above the channel, the six-bus
    switch below), then the swap crossbar;
  * the npn13G2 pair, side by side in the same orientation, each emitter on a wire of its own;
  * a p-tap ring around the whole block.

Every port is labelled on metal in the top cell.
"""

import os
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout")
if not os.path.isdir(KIT):
    sys.exit("error: PDK_ROOT must hold ihp-sg13g2 (looked for %s)" % KIT)
os.environ["KLAYOUT_PATH"] = KIT
sys.path += [os.path.join(KIT, "python"),
             os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the library SG13_dev)

# GDS layers of the kit (layer, datatype)
ACTIV, GATPOLY, CONT = (1, 0), (5, 0), (6, 0)
PSD, NWELL, TGO = (14, 0), (31, 0), (44, 0)
M1, M2, M3, M4 = (8, 0), (10, 0), (30, 0), (50, 0)
V1, V2, V3 = (19, 0), (29, 0), (49, 0)
PIN = {M1: (8, 2), M2: (10, 2), M3: (30, 2), M4: (50, 2)}

VIA = 0.19         # Via1..Via3 are 0.19 um squares
PAD = 0.32         # Metal1 landing of a via: 0.065 um on every side
PAD_UP = 0.40      # landing on Metal2..Metal4: 0.4 x 0.4 um clears their 0.144 um2 minimum area
WIRE = 0.32        # routing width on Metal2..Metal4
CNT = 0.16         # contact
DUMMY_GAP = 0.07   # a dummy's gate poly to its cut Activ, the kit's poly-to-Activ space

# devices, as in circuits/front_end.spice
W_UNIT, L_SRC, L_CAS = 1.0, 10.0, 2.0     # half of a unit: w = 1 um each, two in parallel
W_SEL, W_SWAP, L_SW = 0.5, 1.0, 0.45

ORDER_A = [0, 1, 2, 3, 4, 5, 6]            # row A, columns 1..7
ORDER_B = [6, 5, 4, 3, 2, 1, 0]            # row B, columns 1..7: the mirror of row A


def u(v):
    return int(round(v * 1000))


class Drawing:
    def __init__(self, name):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.ly.technology_name = "sg13g2"
        self.top = self.ly.create_cell(name)
        self.pcells = {}
        self.dummies = {}

    def layer(self, ld):
        return self.ly.layer(ld[0], ld[1])

    def rect(self, ld, x1, y1, x2, y2, t=None):
        box = db.Box(u(min(x1, x2)), u(min(y1, y2)), u(max(x1, x2)), u(max(y1, y2)))
        if t is not None:
            box = box.transformed(t)
        self.top.shapes(self.layer(ld)).insert(box)

    def pcell(self, name, params):
        """The kit PCell variant, made once for each set of parameters."""
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.ly.create_cell(name, "SG13_dev", params)
            if cell is None:
                sys.exit("error: the kit has no PCell %s" % name)
            self.pcells[key] = cell
        return key, self.pcells[key]

    def device(self, name, params, t):
        _, cell = self.pcell(name, params)
        self.top.insert(db.CellInstArray(cell.cell_index(), t))

    def dummy_device(self, name, params, t):
        """The PCell's drawn layers with the Activ cut under the gate, so that no transistor is
        formed: the dummy keeps the poly pitch and the diffusion edges of a unit around its
        neighbours and adds no device to the extracted netlist. The cut leaves no room for the
        Activ's enclosure of a contact, so the dummy's diffusion strips are left uncontacted."""
        key, cell = self.pcell(name, params)
        if key not in self.dummies:
            shapes = {ld: db.Region(cell.begin_shapes_rec(self.layer(ld)))
                      for ld in (ACTIV, GATPOLY, M1, PSD, NWELL, TGO)}
            shapes[ACTIV] -= shapes[GATPOLY].sized(u(DUMMY_GAP), 0)
            self.dummies[key] = shapes
        for ld, region in self.dummies[key].items():
            self.top.shapes(self.layer(ld)).insert(region.transformed(t))

    def write(self, path):
        """Writes the top cell alone: the PCells that only lent their shapes to dummies go first."""
        for cell in self.pcells.values():
            if cell.parent_cells() == 0:
                self.ly.delete_cell(cell.cell_index())
        self.pcells, self.dummies = {}, {}
        self.ly.write(path)

    def via(self, x, y, lower, upper):
        """A via between two adjacent metals at (x, y), with landings on both."""
        cut = {(M1, M2): V1, (M2, M3): V2, (M3, M4): V3}[(lower, upper)]
        for metal in (lower, upper):
            h = (PAD if metal == M1 else PAD_UP) / 2
            self.rect(metal, x - h, y - h, x + h, y + h)
        self.rect(cut, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)

    def stack(self, x, y, upto):
        metals = [M1, M2, M3, M4]
        for lower, upper in zip(metals, metals[1:metals.index(upto) + 1]):
            self.via(x, y, lower, upper)

    def hwire(self, ld, x1, x2, y, w=WIRE):
        self.rect(ld, min(x1, x2) - w / 2, y - w / 2, max(x1, x2) + w / 2, y + w / 2)

    def vwire(self, ld, x, y1, y2, w=WIRE):
        self.rect(ld, x - w / 2, min(y1, y2) - w / 2, x + w / 2, max(y1, y2) + w / 2)

    def label(self, ld, text, x, y, w=WIRE, h=WIRE):
        """A port: pin shape and text on the metal's pin purpose, over drawn metal."""
        pin = PIN[ld]
        self.rect(ld, x - w / 2, y - h / 2, x + w / 2, y + h / 2)
        self.rect(pin, x - w / 2, y - h / 2, x + w / 2, y + h / 2)
        self.top.shapes(self.layer(pin)).insert(db.Text(text, db.Trans(u(x), u(y))))

    def ring(self, x1, y1, x2, y2, width, p_tap):
        """A tap ring of Activ with contacts and Metal1; p_tap adds pSD (substrate tie)."""
        sides = [(x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
                 (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2)]
        for i, (a, b, c, d) in enumerate(sides):
            self.rect(ACTIV, a, b, c, d)
            self.rect(M1, a, b, c, d)
            if p_tap:
                self.rect(PSD, a - 0.1, b - 0.1, c + 0.1, d + 0.1)
            if i < 2:
                self.contacts(a, b, c, d)
            else:   # the sides' contacts stop short of the corners that the top and bottom hold
                self.contacts(a, b + width + 0.1, c, d - width - 0.1)

    def contacts(self, x1, y1, x2, y2, pitch=0.5, margin=0.1):
        """A row or column of contacts along the long side of a box."""
        horizontal = (x2 - x1) >= (y2 - y1)
        length = (x2 - x1) if horizontal else (y2 - y1)
        n = max(1, int((length - 2 * margin - CNT) / pitch) + 1)
        span = (n - 1) * pitch
        for i in range(n):
            if horizontal:
                cx, cy = (x1 + x2) / 2 - span / 2 + i * pitch, (y1 + y2) / 2
            else:
                cx, cy = (x1 + x2) / 2, (y1 + y2) / 2 - span / 2 + i * pitch
            self.rect(CONT, cx - CNT / 2, cy - CNT / 2, cx + CNT / 2, cy + CNT / 2)


def mos(dr, kind, w, l, t, gate_y=-0.38, dummy=False):
    """A kit MOS PCell and its gate contact, drawn in the PCell's own frame and moved by t.

    In that frame the channel runs along x: source strip at x 0.07..0.23, drain strip at
    l + 0.45..l + 0.61, both Metal1 over y 0..w; the gate poly spans x 0.34..0.34 + l.
    The poly is carried below the channel to a row of contacts centred at gate_y.
    Returns the points (in the drawing) of the source, drain and gate landings."""
    params = {"w": "%gu" % w, "l": "%gu" % l, "ng": "1"}
    if dummy:
        dr.dummy_device(kind, params, t)
    else:
        dr.device(kind, params, t)
    x0, x1 = 0.34, 0.34 + l
    dr.rect(GATPOLY, x0, gate_y - 0.17, x1, -0.18, t)
    n = max(1, int((l - 0.3) / 0.5) + 1)
    span = (n - 1) * 0.5
    for i in range(n):
        cx = (x0 + x1) / 2 - span / 2 + i * 0.5
        dr.rect(CONT, cx - CNT / 2, gate_y - CNT / 2, cx + CNT / 2, gate_y + CNT / 2, t)
    gx0 = (x0 + x1) / 2 - span / 2 - 0.08 - 0.06
    gx1 = (x0 + x1) / 2 + span / 2 + 0.08 + 0.06
    if n == 1:
        gx0, gx1 = (x0 + x1) / 2 - PAD / 2, (x0 + x1) / 2 + PAD / 2
    dr.rect(M1, gx0, gate_y - 0.14, gx1, gate_y + 0.14, t)
    s = (0.15, w / 2)
    d = (l + 0.53, w / 2)
    if dummy:
        # gate and the Metal1 of both strips tied together (the caller ties them to the rail);
        # the strips' diffusion has no contact
        dr.rect(M1, 0.07, gate_y - 0.14, l + 0.61, gate_y + 0.14, t)
        dr.rect(M1, 0.07, gate_y, 0.23, w, t)
        dr.rect(M1, l + 0.45, gate_y, l + 0.61, w, t)
    return at(t, *s), at(t, *d), at(t, (x0 + x1) / 2, gate_y)


def at(t, x, y):
    """The point (x, y) of a device's own frame, in the drawing's um."""
    p = t * db.Point(u(x), u(y))
    return p.x / 1000.0, p.y / 1000.0


# ---------------------------------------------------------------------------------------------
# the unit-source array

SRC_W = L_SRC + 0.68            # Activ length of a source
CAS_X = SRC_W + 0.32            # cascode's Activ starts 0.32 um after the source's
COL = CAS_X + L_CAS + 0.68 + 1.0    # column pitch: 1 um of field between columns, for row B's
                                    # drain strap (below)
ROW = 3.4                       # pitch of the rows that hold no channel between them
N_COLS = 9


def half_unit(dr, x, y, dummy):
    """Source and cascode of one half unit with the source's Activ at (x, y).

    Returns (cascode drain point, source gate, cascode gate)."""
    ts = db.Trans(u(x), u(y))
    tc = db.Trans(u(x + CAS_X), u(y))
    _, _, g_src = mos(dr, "pmosHV", W_UNIT, L_SRC, ts, -0.38, dummy)
    _, d_cas, g_cas = mos(dr, "pmosHV", W_UNIT, L_CAS, tc, -1.0, dummy)
    # c node: source drain strip to cascode source strip
    dr.rect(M1, x + L_SRC + 0.45, y + 0.3, x + CAS_X + 0.23, y + 0.7)
    # source strip up to the VDDA rail (dummies: drain strips too)
    dr.rect(M1, x + 0.07, y + W_UNIT, x + 0.23, y + W_UNIT + 0.4)
    if dummy:
        dr.rect(M1, x + L_SRC + 0.45, y + W_UNIT, x + L_SRC + 0.61, y + W_UNIT + 0.4)
        dr.rect(M1, x + CAS_X + 0.07, y + W_UNIT, x + CAS_X + 0.23, y + W_UNIT + 0.4)
        dr.rect(M1, x + CAS_X + L_CAS + 0.45, y + W_UNIT, x + CAS_X + L_CAS + 0.61,
                y + W_UNIT + 0.4)
    return d_cas, g_src, g_cas


def draw_array(dr):
    # rows from the bottom: dummy row, row B, channel, row A, dummy row
    x_arr = 0.0
    track_pitch = 0.7
    y_bot = 0.0
    y_b = y_bot + ROW
    # the channel, d_k on track k from the bottom: from row B's rail (top at y_b + 1.7) to row A's VBPC line (bottom at y_a - 1.16)
    ch_lo = y_b + 1.7 + 0.35
    tracks = [ch_lo + 0.16 + track_pitch * k for k in range(7)]
    ch_hi = tracks[-1] + 0.16 + 0.35
    y_a = ch_hi + 1.16
    y_top = y_a + ROW
    rows = [("bot", y_bot, None), ("B", y_b, ORDER_B), ("A", y_a, ORDER_A), ("top", y_top, None)]

    x_end = x_arr + N_COLS * COL - 1.0          # right edge of the last column's Activ
    drains = {k: [] for k in range(7)}
    vbp_gates, vbpc_gates = [], []
    for name, y, order in rows:
        for col in range(N_COLS):
            x = x_arr + col * COL
            unit = order[col - 1] if (order and 1 <= col <= 7) else None
            d, gs, gc = half_unit(dr, x, y, unit is None)
            if unit is not None:
                drains[unit].append((d, name))
                vbp_gates.append(gs)
                vbpc_gates.append(gc)
        # VDDA rail of the row, on Metal1, into the n-tap ring at both ends
        dr.rect(M1, x_arr - 1.9, y + 1.3, x_end + 1.9, y + 1.7)
        # pSD over the whole row, so that the gaps between devices hold no notch
        dr.rect(PSD, x_arr - 0.18, y - 0.4, x_end + 0.18, y + W_UNIT + 0.4)

    # VBP and VBPC lines of rows A and B on Metal2, to two Metal3 risers left of the array
    x_vbp, x_vbpc = x_arr - 3.2, x_arr - 4.0
    for y in (y_a, y_b):
        dr.hwire(M2, x_vbp, x_end, y - 0.38)
        dr.hwire(M2, x_vbpc, x_end, y - 1.0)
        dr.via(x_vbp, y - 0.38, M2, M3)
        dr.via(x_vbpc, y - 1.0, M2, M3)
    for gx, gy in vbp_gates + vbpc_gates:
        dr.via(gx, gy, M1, M2)
    dr.vwire(M3, x_vbp, y_b - 0.38, y_a - 0.38)
    dr.vwire(M3, x_vbpc, y_b - 1.0, y_a - 1.0)

    # cascode drains: via stack on the drain strip, Metal3 to the unit's track in the channel.
    # In a column, row A's unit may have the lower track and row B's the upper one, so row B's
    # riser stands 0.65 um to the right of its drain strip, on a Metal1 strap into the field.
    for k, points in drains.items():
        for i, ((dx, dy), row) in enumerate(points):
            if row == "B":
                dr.rect(M1, dx - 0.08, dy - PAD / 2, dx + 0.65 + PAD / 2, dy + PAD / 2)
                dx += 0.65
                points[i] = ((dx, dy), row)
            dr.stack(dx, dy, M3)
            dr.vwire(M3, dx, dy, tracks[k])
            dr.via(dx, tracks[k], M2, M3)

    # n-well, thick gate oxide and the n-tap ring around the array
    ring_in_x0, ring_in_x1 = x_arr - 1.4, x_end + 1.4
    ring_in_y0, ring_in_y1 = y_bot - 1.9, y_top + 2.2
    nt = 0.6
    nw_enc = 0.8      # NW.e1: 0.62 um of n-well around an n-tap in thick oxide
    dr.ring(ring_in_x0 - nt, ring_in_y0 - nt, ring_in_x1 + nt, ring_in_y1 + nt, nt, p_tap=False)
    nw = (ring_in_x0 - nt - nw_enc, ring_in_y0 - nt - nw_enc,
          ring_in_x1 + nt + nw_enc, ring_in_y1 + nt + nw_enc)
    dr.rect(NWELL, *nw)
    dr.rect(TGO, *nw)
    track_start = {k: min(dx for (dx, _dy), _row in points) for k, points in drains.items()}
    return dict(tracks=tracks, nwell=nw, x_vbp=x_vbp, x_vbpc=x_vbpc, ch=(ch_lo, ch_hi),
                x_end=x_end, y_a=y_a, y_b=y_b, track_start=track_start)


# ---------------------------------------------------------------------------------------------
# steering switches and swap crossbar

SW_PITCH = 2.2      # one column a unit; the crossbar's two columns follow
D_OUT = 1.48        # drain landing beyond the channel end of a switch (its Activ is 1.13 long)


def switch(dr, x, y, w, upper, s_offset=0.0):
    """One switch NMOS turned so that its channel runs vertically, the gate contact on its left.

    upper: above the channel, source at the bottom (y + 0.15) and drain landing at y + D_OUT;
    otherwise mirrored below the channel (source at y - 0.15, drain landing at y - D_OUT).
    s_offset moves the source's via stack right along a Metal1 strap.
    Returns (source stack point, drain stack point, gate point)."""
    t = db.Trans(1, True, u(x), u(y)) if upper else db.Trans(3, False, u(x), u(y))
    (sx, sy), _, gate = mos(dr, "nmosHV", w, L_SW, t)
    sign = 1 if upper else -1
    # drain strap: from the drain strip to its landing beyond the channel end
    dr.rect(M1, sx - PAD / 2, y + sign * (L_SW + 0.45), sx + PAD / 2, y + sign * (D_OUT + PAD / 2))
    if s_offset:
        dr.rect(M1, sx, sy - PAD / 2, sx + s_offset + PAD / 2, sy + PAD / 2)
    return (sx + s_offset, sy), (sx, y + sign * D_OUT), gate


def draw_switches(dr, geo, top_y, bot_y):
    tracks = geo["tracks"]
    ch_lo, ch_hi = geo["ch"]
    x0 = geo["nwell"][2] + 3.0
    y_up, y_dn = ch_hi + 0.4, ch_lo - 0.4
    xs = [x0 + i * SW_PITCH for i in range(9)]
    labels = []
    # unit k: the switch to the unit bus above the channel, to the six bus below
    for k in range(7):
        x = xs[k]
        for upper, port in ((True, "S%d" % k), (False, "SB%d" % k)):
            src, drn, gate = switch(dr, x, y_up if upper else y_dn, W_SEL, upper)
            dr.stack(src[0], src[1], M3)
            dr.vwire(M3, src[0], src[1], tracks[k])
            dr.via(src[0], tracks[k], M2, M3)
            dr.stack(drn[0], drn[1], M2)
            dr.stack(gate[0], gate[1], M3)
            edge = top_y if upper else bot_y
            dr.vwire(M3, gate[0], gate[1], edge)
            labels.append((M3, port, gate[0], edge))
        dr.hwire(M2, geo["track_start"][k], xs[k] + W_SEL / 2, tracks[k])
    y_vl, y_vr = tracks[6], tracks[5]
    # crossbar: column 7 joins unit to VL and six to VR (SWAPB), column 8 unit to VR and six to VL
    for col, gate_port, up_to, dn_to in ((7, "SWAPB", y_vl, y_vr), (8, "SWAP", y_vr, y_vl)):
        x = xs[col]
        s_up, d_up, g_up = switch(dr, x, y_up, W_SWAP, True)
        s_dn, d_dn, g_dn = switch(dr, x, y_dn, W_SWAP, False, s_offset=1.0 if col == 8 else 0.0)
        for src, to in ((s_up, up_to), (s_dn, dn_to)):
            dr.stack(src[0], src[1], M3)
            dr.vwire(M3, src[0], src[1], to)
            dr.via(src[0], to, M2, M3)
        dr.stack(d_up[0], d_up[1], M2)
        dr.stack(d_dn[0], d_dn[1], M2)
        dr.stack(g_up[0], g_up[1], M3)
        dr.stack(g_dn[0], g_dn[1], M3)
        dr.vwire(M3, g_up[0], g_dn[1], top_y)
        labels.append((M3, gate_port, g_up[0], top_y))
    # the unit and six buses
    dr.hwire(M2, xs[0] + W_SEL / 2, xs[8] + W_SWAP / 2, y_up + D_OUT)
    dr.hwire(M2, xs[0] + W_SEL / 2, xs[8] + W_SWAP / 2, y_dn - D_OUT)
    # thick gate oxide over the whole switch field
    dr.rect(TGO, xs[0] - 1.3, y_dn - D_OUT - 0.8, xs[8] + 2.4, y_up + D_OUT + 0.8)
    # VL and VR leave the crossbar from its first column's risers
    return dict(y_vl=y_vl, y_vr=y_vr, x_cross=xs[7] + W_SWAP / 2, right=xs[8] + 2.4), labels


# ---------------------------------------------------------------------------------------------
# the npn13G2 pair

NPN_BOX = (-3.35, -3.33, 16.3, 3.78)   # the PCell's extent at Nx = 8 in its own frame
NPN_GAP = 2.0


def npn(dr, x, y):
    """An npn13G2 (Nx = 8) with collector and base tied on Metal1 at its left end.

    In the PCell's frame the collector is the Metal1 strip at y 1.02..1.46, the base the one at
    y -1.26..-1.02 and the emitter the Metal2 plate at y -0.785..0.77, from x -0.93 to 13.88.
    Returns (diode landing x, emitter point)."""
    dr.device("npn13G2", {"Nx": 8}, db.Trans(u(x), u(y)))
    bx0, bx1 = x - 1.55, x - 1.23
    dr.rect(M1, bx0, y - 1.26, bx1, y + 1.46)
    dr.rect(M1, bx0, y + 1.02, x - 0.925, y + 1.46)
    dr.rect(M1, bx0, y - 1.26, x - 0.975, y - 1.02)
    return (bx0 + bx1) / 2, (x + 6.475, y)


def draw_npns(dr, sw, bot_y):
    y = (sw["y_vl"] + sw["y_vr"]) / 2 - 0.1
    x_l = sw["right"] + 2.5 - NPN_BOX[0]
    x_r = x_l + (NPN_BOX[2] - NPN_BOX[0]) + NPN_GAP
    bar_l, e_l = npn(dr, x_l, y)
    bar_r, e_r = npn(dr, x_r, y)
    labels = []
    # VL on Metal2 straight to the left transistor's diode bar
    dr.hwire(M2, sw["x_cross"], bar_l, sw["y_vl"])
    dr.via(bar_l, sw["y_vl"], M1, M2)
    labels.append((M2, "VL", sw["right"] + 0.8, sw["y_vl"]))
    # VR on Metal2 to a riser, then on Metal4 over the left transistor to the right one's bar
    x_up = sw["right"] + 0.8
    dr.hwire(M2, sw["x_cross"], x_up, sw["y_vr"])
    dr.stack(x_up, sw["y_vr"], M4)
    dr.hwire(M4, x_up, bar_r, sw["y_vr"])
    dr.stack(bar_r, sw["y_vr"], M4)
    labels.append((M2, "VR", x_up - 0.6, sw["y_vr"]))
    # each emitter on its own Metal3 wire to the bottom edge
    for (ex, ey), port in ((e_l, "EL"), (e_r, "ER")):
        dr.via(ex, ey, M2, M3)
        dr.vwire(M3, ex, ey, bot_y)
        labels.append((M3, port, ex, bot_y))
    return dict(right=x_r + NPN_BOX[2], top=y + NPN_BOX[3], bottom=y + NPN_BOX[1]), labels


def draw_block(dr):
    geo = draw_array(dr)
    nw = geo["nwell"]
    # the switch columns end at the block's top and bottom edges, beyond the p-tap ring
    ring = 0.8
    top_y = nw[3] + 1.2 + ring + 0.3
    bot_y = nw[1] - 1.2 - ring - 0.3
    sw, labels = draw_switches(dr, geo, top_y, bot_y)
    pair, more = draw_npns(dr, sw, bot_y)
    labels += more
    # p-tap ring around the block (VSSA)
    x0 = geo["x_vbpc"] - 1.4 - ring
    x1 = pair["right"] + 1.5 + ring
    y0 = min(bot_y + 0.3, pair["bottom"] - 1.5 - ring)
    y1 = max(top_y - 0.3, pair["top"] + 1.5 + ring)
    dr.ring(x0, y0, x1, y1, ring, p_tap=True)
    labels += [(M1, "VSSA", (x0 + x1) / 2, y0 + ring / 2),
               (M1, "VDDA", nw[0] + 1.1, (nw[1] + nw[3]) / 2),
               (M3, "VBP", geo["x_vbp"], geo["y_b"] - 0.38),
               (M3, "VBPC", geo["x_vbpc"], geo["y_b"] - 1.0)]
    for metal, text, x, y in labels:
        dr.label(metal, text, x, y)


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: front_end.py OUT.gds")
    dr = Drawing("front_end")
    draw_block(dr)
    out = argv[1]
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    dr.write(out)
    print("wrote %s" % out)


if __name__ == "__main__":
    main(sys.argv)
