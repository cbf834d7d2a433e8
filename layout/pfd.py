"""pfd layout: the precharged detector (xschem/pfd.sch) drawn in KLayout on the kit's PCells.

    $PYTHON_EXE layout/pfd.py build/gds/pfd.gds      (make layout)
    $PYTHON_EXE layout/pfd.py --png build/gds/pfd.gds doc/pfd_layout.png

Floor plan (x across, y up; um):

    n-tap       VDD: every PMOS source runs up to it in Metal1
    PMOS row    every PMOS, bottoms aligned, gates brought out at the bottom; NWell and pSD
    gap 1.9     the two rows' gate pads; the Metal3 tracks lie over the gap and the rows' inner
                parts, and every drain, inner source and gate rises or falls to its track in Metal2
    NMOS row    every NMOS, tops aligned, gates brought out at the top
    p-tap       VSS: every NMOS source runs down to it in Metal1
    MIM row     the reset-delay units under one TopMetal1 plate (VSS)

The UP half (REF) lies left of x = 0 and the DN half (DIV) is its mirror image right of it, so
REF and DIV see equal paths (same devices at the same distances, same track lengths); the
reset NAND sits on the axis, its two stacks mirrored. A column holds one PMOS over one NMOS
where both take the same gate and drain (the inverters and the NAND's first pair), or where
the PMOS's nets lie on tracks at least two above the NMOS's (MUR over MUS3: SU high, SU2
low), so two risers at one x never meet. Each gate leaves through a poly bar across its
fingers, a contact and Via1 just outside its column (0.35 past the column's outer edge); no
net needs Metal4 but the MIM nodes and VSS. Every track of the table below is given by hand;
nothing is searched.

The detector's timing is set by small nodes (the arm nodes EU/ED, FU/FD, SU/SD, RSTN), so the
columns keep each of them short and their tracks have no neighbour along their span: the
earlier drawings (taps between the rows, one channel 8 to 26 tracks high, the delay switches
between the NAND and RSTN's gates) loaded them with 9 to 29 fF and broke the lagging side's
re-arm (notes/layout-pfd.md). Fingers are at most 2.5 um (PMOS) and 2 um (NMOS) tall so the
rows stay short; LVS merges the fingers back into the schematic's devices.

Rules used (the kit's DRC deck values): Metal1-Metal5 0.2 wide, 0.21 apart (M1 0.16/0.18);
Via1-4 0.19, 0.22 apart, enclosed 0.01 (M1) / 0.005 and 0.05 on two opposite sides;
Cont 0.16, enclosed by poly 0.07 and 0.14 from Activ; poly 0.18 past Activ.
"""
import os
import sys

K = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout")
sys.path += [os.path.join(K, "python"), os.path.join(K, "python/pycell4klayout-api/source/python")]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the kit's PCell library SG13_dev)

# ---- the devices, as in xschem/pfd.sch: name: (type, w, l, ng, D, G, S); bulk is VDD / VSS.
# Twins carry the same sizes; the reasons for each size are beside the device in the schematic.
DEV = {
    # UP half (REF)
    "MEUP": ("p", 0.5, 0.13, 1, "EU", "REF", "VDD"),
    "MEUC": ("n", 3.0, 0.13, 1, "EU", "FU", "EU1"),
    "MEUR": ("n", 2.0, 0.13, 1, "EU1", "RSTN", "EUS"),
    "MEUN": ("n", 3.0, 0.13, 1, "EUS", "RFD", "VSS"),
    "MEUK": ("n", 0.3, 0.13, 1, "EU", "EUB", "EUS"),
    "MEUIP": ("p", 0.3, 0.13, 1, "EUB", "EU", "VDD"),
    "MEUIN": ("n", 0.3, 0.13, 1, "EUB", "EU", "VSS"),
    "MRAP": ("p", 1.0, 0.13, 1, "RFA", "REF", "VDD"),
    "MRAN": ("n", 0.5, 0.13, 1, "RFA", "REF", "VSS"),
    "MRBP": ("p", 2.0, 0.13, 1, "RFD", "RFA", "VDD"),
    "MRBN": ("n", 1.0, 0.13, 1, "RFD", "RFA", "VSS"),
    "MUS1": ("n", 4.0, 0.13, 1, "SU", "REF", "SU1"),
    "MUS2": ("n", 4.0, 0.13, 1, "SU1", "EU", "SU2"),
    "MUS3": ("n", 3.0, 0.13, 1, "SU2", "RSTN", "VSS"),
    "MUR": ("p", 3.5, 0.13, 1, "SU", "RSTN", "VDD"),
    "MFUP": ("p", 2.0, 0.13, 1, "FU", "SU", "VDD"),
    "MFUN": ("n", 1.0, 0.13, 1, "FU", "SU", "VSS"),
    "MUKP": ("p", 0.5, 0.13, 1, "SU", "FU", "VDD"),
    "MUKN": ("n", 0.15, 0.75, 1, "SU", "FU", "VSS"),
    "MU1P": ("p", 6.0, 0.13, 1, "UPI", "SU", "VDD"),
    "MU1N": ("n", 3.0, 0.13, 1, "UPI", "SU", "VSS"),
    "MU2P": ("p", 6.0, 0.13, 1, "UPJ", "UPI", "VDD"),
    "MU2N": ("n", 3.0, 0.13, 1, "UPJ", "UPI", "VSS"),
    "MUOP": ("p", 16.0, 0.13, 4, "UP", "UPJ", "VDD"),
    "MUON": ("n", 8.0, 0.13, 2, "UP", "UPJ", "VSS"),
    "MUQP": ("p", 10.0, 0.13, 2, "UPB", "UPI", "VDD"),
    "MUQN": ("n", 4.0, 0.13, 1, "UPB", "UPI", "VSS"),
    "MULP": ("p", 4.0, 0.13, 1, "DLXU", "SU", "VDD"),
    "MULN": ("n", 1.5, 0.13, 1, "DLXU", "SU", "VSS"),
    "MUW0": ("n", 0.4, 0.13, 1, "DLXU", "DLY0", "CU0"),
    "MUW1": ("n", 0.4, 0.13, 1, "DLXU", "DLY1", "CU1"),
    "MUW2": ("n", 0.4, 0.13, 1, "DLXU", "DLY2", "CU2"),
    # DN half (DIV)
    "MEDP": ("p", 0.5, 0.13, 1, "ED", "DIV", "VDD"),
    "MEDC": ("n", 3.0, 0.13, 1, "ED", "FD", "ED1"),
    "MEDR": ("n", 2.0, 0.13, 1, "ED1", "RSTN", "EDS"),
    "MEDN": ("n", 3.0, 0.13, 1, "EDS", "DVD", "VSS"),
    "MEDK": ("n", 0.3, 0.13, 1, "ED", "EDB", "EDS"),
    "MEDIP": ("p", 0.3, 0.13, 1, "EDB", "ED", "VDD"),
    "MEDIN": ("n", 0.3, 0.13, 1, "EDB", "ED", "VSS"),
    "MVAP": ("p", 1.0, 0.13, 1, "DVA", "DIV", "VDD"),
    "MVAN": ("n", 0.5, 0.13, 1, "DVA", "DIV", "VSS"),
    "MVBP": ("p", 2.0, 0.13, 1, "DVD", "DVA", "VDD"),
    "MVBN": ("n", 1.0, 0.13, 1, "DVD", "DVA", "VSS"),
    "MDS1": ("n", 4.0, 0.13, 1, "SD", "DIV", "SD1"),
    "MDS2": ("n", 4.0, 0.13, 1, "SD1", "ED", "SD2"),
    "MDS3": ("n", 3.0, 0.13, 1, "SD2", "RSTN", "VSS"),
    "MDR": ("p", 3.5, 0.13, 1, "SD", "RSTN", "VDD"),
    "MFDP": ("p", 2.0, 0.13, 1, "FD", "SD", "VDD"),
    "MFDN": ("n", 1.0, 0.13, 1, "FD", "SD", "VSS"),
    "MDKP": ("p", 0.5, 0.13, 1, "SD", "FD", "VDD"),
    "MDKN": ("n", 0.15, 0.75, 1, "SD", "FD", "VSS"),
    "MD1P": ("p", 6.0, 0.13, 1, "DNI", "SD", "VDD"),
    "MD1N": ("n", 3.0, 0.13, 1, "DNI", "SD", "VSS"),
    "MD2P": ("p", 6.0, 0.13, 1, "DNJ", "DNI", "VDD"),
    "MD2N": ("n", 3.0, 0.13, 1, "DNJ", "DNI", "VSS"),
    "MD3P": ("p", 6.0, 0.13, 1, "DNK", "DNJ", "VDD"),
    "MD3N": ("n", 3.0, 0.13, 1, "DNK", "DNJ", "VSS"),
    "MDOP": ("p", 16.0, 0.13, 4, "DN", "DNJ", "VDD"),
    "MDON": ("n", 8.0, 0.13, 2, "DN", "DNJ", "VSS"),
    "MDQP": ("p", 16.0, 0.13, 4, "DNB", "DNK", "VDD"),
    "MDQN": ("n", 8.0, 0.13, 2, "DNB", "DNK", "VSS"),
    "MDLP": ("p", 4.0, 0.13, 1, "DLXD", "SD", "VDD"),
    "MDLN": ("n", 1.5, 0.13, 1, "DLXD", "SD", "VSS"),
    "MDW0": ("n", 0.4, 0.13, 1, "DLXD", "DLY0", "CD0"),
    "MDW1": ("n", 0.4, 0.13, 1, "DLXD", "DLY1", "CD1"),
    "MDW2": ("n", 0.4, 0.13, 1, "DLXD", "DLY2", "CD2"),
    # the one reset event: NAND(DLXU, DLXD), its two stacks mirrored about the axis
    "MRPU": ("p", 3.0, 0.13, 1, "RSTN", "DLXU", "VDD"),
    "MRPD": ("p", 3.0, 0.13, 1, "RSTN", "DLXD", "VDD"),
    "MRNU": ("n", 2.0, 0.13, 1, "RSTN", "DLXU", "RSTS"),
    "MRND": ("n", 2.0, 0.13, 1, "RSTS", "DLXD", "VSS"),
    "MRNU2": ("n", 2.0, 0.13, 1, "RSTN", "DLXD", "RSTT"),
    "MRND2": ("n", 2.0, 0.13, 1, "RSTT", "DLXU", "VSS"),
}

# Fingers drawn (LVS merges them): rows at most 2.5 um (PMOS) and 2 um (NMOS) tall.
LAYOUT_NG = {
    "MUR": 2, "MDR": 2, "MRPU": 2, "MRPD": 2, "MULP": 2, "MDLP": 2,
    "MU1P": 3, "MD1P": 3, "MU2P": 3, "MD2P": 3, "MD3P": 3, "MUQP": 4, "MUOP": 8, "MDOP": 8,
    "MDQP": 8,
    "MUS1": 2, "MDS1": 2, "MUS2": 2, "MDS2": 2, "MUS3": 2, "MDS3": 2, "MEUC": 2, "MEDC": 2,
    "MEUN": 2, "MEDN": 2, "MU1N": 2, "MD1N": 2, "MU2N": 2, "MD2N": 2, "MD3N": 2,
    "MUON": 4, "MDON": 4, "MUQN": 2, "MDQN": 4,
}

# ---- columns of the UP half, from the axis outward (PMOS, NMOS); the DN half takes the
# twin names at the mirrored places. Order: the reset NAND on the axis; the delay pull-up and
# switches next to it (DLXU short; the MIM groups lie below the first nine columns); then
# RSTN's three gates (MUR over MUS3, MEUR) so RSTN spans eight columns a side; the arm node's
# clear stack, keeper, inverter and pull-up (EU, EU1, EUS short), with FU's gate MEUC two
# columns from FU's inverter and keeper (FU short); the set stack's top device MUS1 and the
# first output inverter (SU's far end); the output chain; the input's two inverters outermost
# (REF and DIV enter at the block's ends).
COLS_UP = [
    ("MRPU", "MRNU"), (None, "MRND2"), ("MULP", "MULN"), (None, "MUW0"), (None, "MUW1"),
    (None, "MUW2"),
    ("MUR", "MUS3"), (None, "MEUR"), (None, "MEUN"), (None, "MEUK"), ("MEUIP", "MEUIN"),
    (None, "MEUC"), ("MEUP", None), (None, "MUS2"), ("MFUP", "MFUN"), ("MUKP", "MUKN"),
    (None, "MUS1"),
    ("MU1P", "MU1N"), ("MU2P", "MU2N"), ("MUOP", "MUON"), ("", ""), ("MUQP", "MUQN"),
    ("MRBP", "MRBN"), ("MRAP", "MRAN"),
]
COLS_DN = [
    ("MRPD", "MRNU2"), (None, "MRND"), ("MDLP", "MDLN"), (None, "MDW0"), (None, "MDW1"),
    (None, "MDW2"),
    ("MDR", "MDS3"), (None, "MEDR"), (None, "MEDN"), (None, "MEDK"), ("MEDIP", "MEDIN"),
    (None, "MEDC"), ("MEDP", None), (None, "MDS2"), ("MFDP", "MFDN"), ("MDKP", "MDKN"),
    (None, "MDS1"),
    ("MD1P", "MD1N"), ("MD2P", "MD2N"), ("MDOP", "MDON"), ("MD3P", "MD3N"), ("MDQP", "MDQN"),
    ("MVBP", "MVBN"), ("MVAP", "MVAN"),
]
# ("", "") is the UP half's empty place mirroring the DN half's extra inverter (DNK).

# ---- tracks, by hand, bottom (NMOS side) to top, PITCH apart. Nets whose spans do not meet
# share a track (the script stops if two on one track come within 0.21 um): each UP net with
# its DN twin across the axis, and short local nets end to end. RSTN, EU, FU and SU each have
# tracks whose neighbours are empty along their span (RSTN's neighbours hold only nets beyond
# x = +-15, SU's only DLXU's and CU1's ends), so their wire is their own and not a coupling to
# a switching net (with the tracks packed eight high, RSTN took 12 fF of coupling from its
# neighbours and EU and FU 2.3 fF each from REF; EUB, EU's own inverter output, on the track
# next to EU's put 0.7 fF between them). SU lies ten tracks above SU2, as MUR stands over MUS3.
TRACKS = [
    ("RFA", "SU2", "RSTS", "SD2", "DVA"),
    ("UPB", "SU1", "EUB", "EUS", "CU0", "CD0", "EDS", "EDB", "SD1", "DNB"),
    ("DLY0", "EU1", "ED1"),
    ("RFD", "DLY1", "DVD"),
    ("UPJ", "DLY2", "DNJ"),
    ("EU", "ED"),
    ("UPI", "RSTN", "DNI"),
    ("UP", "DN"),
    ("FU", "CU2", "CD2", "FD"),
    ("DLXU", "DLXD"),
    ("SU", "SD"),
    ("CU1", "RSTT", "CD1", "DNK"),
    ("REF", "DIV"),
]

GAP = 0.90       # between columns: the gate riser 0.35 out, 0.21 from the next S/D riser
PITCH = 0.44     # track pitch: 0.20 wide + 0.21 + margin
V = 0.19         # via size
UNIT = 1.15      # MIM unit: the smallest cap_cmim, ~2 fF (1.3 um2)

L = {}


def layers(ly):
    for name, ld in {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
                     "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
                     "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
                     "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0),
                     "pSD": (14, 0), "Metal1.pin": (8, 2), "Metal1.text": (8, 25),
                     "Metal3.pin": (30, 2), "Metal3.text": (30, 25)}.items():
        L[name] = ly.layer(*ld)


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(L[layer]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def via(cell, n, x, y, pads=False):
    """Via n (1..4) at (x, y). On a wire the wire encloses it (0.005 across, 0.05 along);
    pads=True adds both metals as 0.29 x 0.50 pads (0.145 um2, over the 0.144 minimum)."""
    h = V / 2
    box(cell, f"Via{n}", x - h, y - h, x + h, y + h)
    if pads:
        for m in (f"Metal{n}", f"Metal{n + 1}"):
            box(cell, m, x - 0.145, y - 0.25, x + 0.145, y + 0.25)


_PC = {}


def pcell(ly, name):
    """The kit's PCell for a device of DEV, and its Activ box (cached by size)."""
    kind, w, l, ng = DEV[name][:4]
    ng = LAYOUT_NG.get(name, ng)
    key = (kind, w, l, ng)
    if key not in _PC:
        pc = ly.create_cell("pmos" if kind == "p" else "nmos", "SG13_dev",
                            {"w": f"{w}u", "l": f"{l}u", "ng": ng})
        act = pya.Region(pc.begin_shapes_rec(L["Activ"])).bbox().to_dtype(ly.dbu)
        _PC[key] = (pc, act)
    return _PC[key]


class Dev:
    """One PCell transistor with its left Activ edge at x; mirror=True for the UP half (left
    of the axis), drawn as the DN half's mirror image, so strip 0 (a source) faces the axis
    on both sides. gx: the x of its gate contact, outside its column."""

    def __init__(self, ly, top, name, x, y_edge, mirror, gx):
        kind, w, l, ng, d, g, s = DEV[name]
        self.name, self.kind, self.nets, self.gx, self.mirror = name, kind, (d, g, s), gx, mirror
        pc, act = pcell(ly, name)
        # NMOS: tops at y_edge (the channel above); PMOS: bottoms at y_edge (the channel below)
        dy = y_edge - act.top if kind == "n" else y_edge - act.bottom
        if mirror:   # x -> -x, then moved so the left Activ edge is at x
            t = pya.DCplxTrans(1, 180, True, x + act.right, dy)
        else:
            t = pya.DCplxTrans(1, 0, False, x - act.left, dy)
        top.insert(pya.DCellInstArray(pc.cell_index(), t))
        self.box = act.transformed(t)
        strips = [sh.dbbox().transformed(t) for sh in pc.shapes(L["Metal1"]).each()]
        strips = sorted({(round(b.left, 3), round(b.bottom, 3), round(b.right, 3), round(b.top, 3))
                         for b in strips}, key=lambda b: b[0], reverse=mirror)
        self.strips = [pya.DBox(*b) for b in strips]
        self.polys = sorted((sh.dbbox().transformed(t) for sh in pc.shapes(L["GatPoly"]).each()),
                            key=lambda b: b.left)
        self.pins = []   # (net, x, y of the Via1 the Metal2 riser starts from)

    def draw(self, top):
        d, g, s = self.nets
        up = self.kind == "n"        # NMOS: everything rises to the channel above it
        for k, st in enumerate(self.strips):
            net = s if k % 2 == 0 else d
            cx = st.center().x
            end = st.top if up else st.bottom
            if net in ("VDD", "VSS"):
                continue             # drawn to the tap strip by rail()
            # pad 0.21 x 0.45 (area over 0.09 um2 on the narrowest strips), reaching 0.21 past
            # the strip's end toward the channel; Via1 at its channel-side part
            vy = end + 0.01 if up else end - 0.01
            box(top, "Metal1", cx - 0.105, end - 0.24 if up else end + 0.24,
                cx + 0.105, end + 0.21 if up else end - 0.21)
            box(top, "Via1", cx - V / 2, vy - V / 2, cx + V / 2, vy + V / 2)
            self.pins.append((net, cx, vy))
        # gate: a poly bar across the fingers' channel-side ends, out to gx, where a contact,
        # a Metal1 pad and Via1 take it to its riser (0.35 past the column: 0.27 from Activ)
        gx = self.gx
        x0 = min(self.polys[0].left, gx - 0.15)
        x1 = max(self.polys[-1].right, gx + 0.15)
        sg = 1 if up else -1
        pe = max(p.top for p in self.polys) if up else min(p.bottom for p in self.polys)
        box(top, "GatPoly", x0, pe - 0.01 * sg, x1, pe + 0.30 * sg)
        cy = pe + 0.15 * sg
        box(top, "Cont", gx - 0.08, cy - 0.08, gx + 0.08, cy + 0.08)
        box(top, "Metal1", gx - 0.145, cy - 0.13 * sg, gx + 0.145, cy + 0.445 * sg)
        vy = cy + 0.30 * sg
        box(top, "Via1", gx - V / 2, vy - V / 2, gx + V / 2, vy + V / 2)
        self.pins.append((g, gx, vy))
        self.reach = cy + 0.445 * sg    # the device's extent toward the channel

    def rail(self, top, y_tap):
        """Sources on VDD / VSS: the strip runs on in Metal1 into the tap strip at y_tap."""
        d, g, s = self.nets
        for k, st in enumerate(self.strips):
            net = s if k % 2 == 0 else d
            if net in ("VDD", "VSS"):
                box(top, "Metal1", st.left, st.bottom if self.kind == "n" else st.top,
                    st.right, y_tap)


def build(path):
    ly = pya.Layout()
    ly.dbu = 0.001
    layers(ly)
    top = ly.create_cell("pfd")

    # ---- rows. The NMOS row's top edge is y = 0; the PMOS row's bottom edge is y_p, 1.9 above
    # it: the two rows' gate pads (0.775 past their rows) stay 0.35 apart. The taps lie outside
    # the rows, so the channel's tracks sit between and over the rows and every riser is short.
    y_p = 1.90
    n_t = len(TRACKS)
    y_0 = y_p / 2 - (n_t - 1) * PITCH / 2   # first track: the tracks centred on the gap

    devs = []
    for cols, sign in ((COLS_UP, -1), (COLS_DN, 1)):
        x = 0.45                           # half the axis gap (the NAND's stacks 0.9 apart)
        for pn in cols:
            placed = [(nm, ye) for nm, ye in ((pn[0], y_p), (pn[1], 0.0)) if nm]
            # the column is as wide as its wider device; the empty place as DNK's inverter
            width = max([pcell(ly, nm)[1].width() for nm, _ in placed] or [0.81])
            for name, y_edge in placed:
                if sign < 0:
                    devs.append(Dev(ly, top, name, -x - width, y_edge, True, -x - width - 0.35))
                else:
                    devs.append(Dev(ly, top, name, x, y_edge, False, x + width + 0.35))
            x += width + GAP
        if sign < 0:
            x_left = -x
        else:
            x_right = x
    for dv in devs:
        dv.draw(top)
    assert min(dv.reach for dv in devs if dv.kind == "p") - \
        max(dv.reach for dv in devs if dv.kind == "n") >= 0.18

    # ---- tap strips across the whole width, 0.6 outside the rows
    n_bot = min(dv.box.bottom for dv in devs if dv.kind == "n")
    p_top = max(dv.box.top for dv in devs if dv.kind == "p")
    y_ptap = n_bot - 0.6 - 0.3             # p-tap Activ 0.3 tall
    y_ntap = p_top + 0.65
    x0, x1 = x_left - 1.0, x_right + 1.0
    ptap = ly.create_cell("ptap1", "SG13_dev", {"w": f"{x1 - x0:.2f}u", "l": "0.3u"})
    top.insert(pya.DCellInstArray(ptap.cell_index(), pya.DTrans(x0, y_ptap)))
    # n-tap, drawn (the kit's ntap1 brings a buried layer): Activ 0.3 in NWell, contacts 0.4 apart
    box(top, "Activ", x0, y_ntap, x1, y_ntap + 0.3)
    box(top, "Metal1", x0 + 0.05, y_ntap + 0.02, x1 - 0.05, y_ntap + 0.28)
    xc = x0 + 0.2
    while xc + 0.28 < x1:
        box(top, "Cont", xc, y_ntap + 0.07, xc + 0.16, y_ntap + 0.23)
        xc += 0.4
    box(top, "NWell", x0 - 0.3, y_p - 0.31, x1 + 0.3, y_ntap + 0.61)
    box(top, "pSD", x_left, y_p - 0.85, x_right, p_top + 0.30)   # the PMOS row and its gate bars
    for dv in devs:
        dv.rail(top, y_ptap + 0.15 if dv.kind == "n" else y_ntap + 0.15)

    y_of = {}
    for k, nets in enumerate(TRACKS):
        for net in nets:
            if net:
                y_of[net] = y_0 + k * PITCH
    pins = {}
    for dv in devs:
        for net, px, py in dv.pins:
            if net not in y_of:
                raise SystemExit(f"pfd layout: no track for {net}")
            pins.setdefault(net, []).append((px, py))

    # ---- MIM units under the NMOS row, one row a half: from the axis outward the 1-, 2- and
    # 4-unit groups (code bits 0, 1, 2), under their switches. A group's units abut in Metal5,
    # which is its bottom plate and its CU/CD node (Via4 in the plate's margin above the MIM,
    # at the group's middle, a Metal4 riser to the node's track); groups 0.3 apart in Metal5.
    # One TopMetal1 plate over all fourteen units is VSS (the symbol's first pin).
    y_mim = y_ptap - 0.5 - 1.75
    m4_fixed = {}
    cap_cell = ly.create_cell("cmim", "SG13_dev", {"w": f"{UNIT}u", "l": f"{UNIT}u"})
    x_caps = []
    for sign, names in ((-1, ("CU0", "CU1", "CU2")), (1, ("CD0", "CD1", "CD2"))):
        x = 1.2
        for net, n_units in zip(names, (1, 2, 4)):
            xs = []
            for u in range(n_units):
                xu = x + u * 2.35
                xs.append(xu)
                xa = xu if sign > 0 else -xu - UNIT
                top.insert(pya.DCellInstArray(cap_cell.cell_index(), pya.DTrans(xa, y_mim)))
                x_caps.append(xa)
            xm = (xs[0] + xs[-1] + UNIT) / 2
            m4_fixed[net] = (sign * xm, y_mim + UNIT + 0.3)
            x = xs[-1] + 2.35 + 0.3          # next plate 0.3 past this one's Metal5
    cap_x0, cap_x1 = min(x_caps) - 0.6, max(x_caps) + UNIT + 0.6    # the plates' Metal5 edges

    # ---- Metal3 tracks, Metal2 risers; Metal4 only for the MIM nodes
    spans = {}
    for net, plist in pins.items():
        ty = y_of[net]
        xs = [px for px, _ in plist]
        if net in m4_fixed:
            xm, ym = m4_fixed[net]
            xs.append(xm)
            box(top, "Metal4", xm - 0.1, ym - 0.145, xm + 0.1, ty + 0.145)
            via(top, 3, xm, ty)
            via(top, 4, xm, ym)
        t0, t1 = min(xs) - 0.145, max(xs) + 0.145
        if t1 - t0 < 0.75:       # Metal3 area >= 0.144 um2
            t0, t1 = (t0 + t1) / 2 - 0.375, (t0 + t1) / 2 + 0.375
        box(top, "Metal3", t0, ty - 0.1, t1, ty + 0.1)
        spans.setdefault(round(ty, 3), []).append((t0, t1, net))
        for px, py in plist:
            r0, r1 = min(py, ty) - 0.145, max(py, ty) + 0.145
            if r1 - r0 < 0.72:   # Metal2 area >= 0.144 um2
                rm = round((r0 + r1) / 2 / 0.005) * 0.005
                r0, r1 = rm - 0.36, rm + 0.36
            box(top, "Metal2", px - 0.1, r0, px + 0.1, r1)
            box(top, "Via2", px - V / 2, ty - V / 2, px + V / 2, ty + V / 2)
    for key, segs in spans.items():
        segs.sort()
        for (a0, a1, na), (b0, b1, nb) in zip(segs, segs[1:]):
            if b0 - a1 < 0.21:
                raise SystemExit(f"pfd layout: tracks of {na} and {nb} meet at y = {key}")
    # risers of different nets must not meet: a riser spans from its pin to its track
    risers = sorted((px, min(py, y_of[n]), max(py, y_of[n]), n)
                    for n, pl in pins.items() for px, py in pl)
    for i, (xa, ya0, ya1, na) in enumerate(risers):
        for xb, yb0, yb1, nb in risers[i + 1:]:
            if xb - xa >= 0.41:
                break
            if na != nb and ya0 <= yb1 + 0.5 and yb0 <= ya1 + 0.5:
                raise SystemExit(f"pfd layout: risers of {na} and {nb} meet at x = {xa:.2f}")

    # ---- VSS to the MIM plate: TopVia1 onto a Metal5 island at each end of the MIM rows,
    # Via4 and a Metal4 riser to the p-tap strip beyond the outermost column.
    for sign in (-1, 1):
        xe = cap_x0 - 0.95 if sign < 0 else cap_x1 + 0.95    # island 0.3 from a plate
        box(top, "Metal5", xe - 0.65, y_mim - 0.6, xe + 0.65, y_mim + 1.75)
        box(top, "TopVia1", xe - 0.21, y_mim + 0.365, xe + 0.21, y_mim + 0.785)
        via(top, 4, xe, y_mim + 1.45)
        xr = x_left - 0.5 if sign < 0 else x_right + 0.5
        box(top, "Metal4", min(xe, xr) - 0.145, y_mim + 1.35, max(xe, xr) + 0.145, y_mim + 1.55)
        box(top, "Metal4", xr - 0.1, y_mim + 1.35, xr + 0.1, y_ptap + 0.40)
        via(top, 3, xr, y_ptap + 0.15, pads=True)
        via(top, 2, xr, y_ptap + 0.15, pads=True)
        via(top, 1, xr, y_ptap + 0.15, pads=True)
    # one TopMetal1 plate (VSS) over all fourteen units and both islands
    box(top, "TopMetal1", cap_x0 - 1.6, y_mim - 0.25, cap_x1 + 1.6, y_mim + 1.40)

    # ---- ports, labelled on metal in the top cell: the signals on their tracks' outer ends
    def label(text, layer, x, y):
        box(top, layer + ".pin", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        top.shapes(L[layer + ".text"]).insert(pya.DText(text, pya.DTrans(x, y)))

    for net in ("REF", "DIV", "DLY2", "DLY1", "DLY0", "UP", "UPB", "DN", "DNB"):
        xs = [px for px, _ in pins[net]]
        label(net, "Metal3", min(xs) if min(xs) < 0 else max(xs), y_of[net])
    label("VDD", "Metal1", x0 + 0.3, y_ntap + 0.15)
    label("VSS", "Metal1", x0 + 0.3, y_ptap + 0.15)

    ly.write(path)
    bb = top.dbbox()
    print(f"pfd: {bb.width():.2f} x {bb.height():.2f} um, {len(devs)} MOS, 14 MIM units -> {path}")


def png(gds, out, width=1400):
    """A picture of the drawn GDS for the docs, in the kit's layer colours (make
    doc/pfd_layout.png). The MIM plate and top metal are left out so the devices show."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(K, "tech", "sg13g2.lyp"))
    hide = {(126, 0), (125, 0), (129, 0), (36, 0), (67, 0)}   # TopMetal1, vias to it, MIM, Metal5
    it = view.begin_layers()
    while not it.at_end():
        p = it.current()
        p.visible = (p.source_layer, p.source_datatype) not in hide
        view.set_layer_properties(it, p)
        it.next()
    view.max_hier()
    view.zoom_fit()
    bb = view.active_cellview().layout().top_cell().dbbox()
    view.save_image(out, width, int(width * bb.height() / bb.width() * 1.15) + 40)
    print(f"pfd: picture of {gds} -> {out}")


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "--png":
        png(sys.argv[2], sys.argv[3])
    elif len(sys.argv) == 2:
        build(sys.argv[1])
    else:
        raise SystemExit("usage: layout/pfd.py OUT.gds | layout/pfd.py --png IN.gds OUT.png")
