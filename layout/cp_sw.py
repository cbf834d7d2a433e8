"""cp_sw layout: the charge pump's current-steering switches (schematic xschem/cp_sw.sch).

    $PYTHON_EXE layout/cp_sw.py build/gds/cp_sw.gds
    $PYTHON_EXE layout/cp_sw.py --png build/gds/cp_sw.gds doc/cp_sw_layout.png   (make)

Two rows, each one multi-finger PCell of the kit (sg13g2 PyCells, SG13_dev library) with 14
gate fingers of equal width on one active strip: the UP pair (PMOS, 4.5 um fingers) above the
DN pair (NMOS, 2.25 um fingers). In each row the fingers are, left to right,

    X  A B B A  A B B A  A B B A  X        A: VT switch (MPV / MNV), B: DUMP switch (MPD / MND)

and the diffusions between them are VT S DUMP S VT S DUMP S VT S DUMP S VT, with S the shared
source (IUP / IDN). The pair's twins share one centroid (both at the row's middle) and see the
same neighbours, so a gradient along the row moves both alike; the pair shares its source
diffusion, so the steered node IUP (IDN) is one piece. X is a dummy finger with source and
drain on VT and its gate off (PMOS gate at VDD, NMOS gate at VSS): the outer A fingers then
see a gate beside them as the inner ones do. Gates are joined in poly at the finger ends: the
A fingers above the row, the B fingers below it, each side with its own Metal1 bus.
Diffusions are taken up to three Metal2 tracks over each row (VT, S, DUMP); Metal3 straps
join the two rows' VT and DUMP tracks. Each row has its own guard ring close around it:
the PMOS row an ntap ring in its NWell (VDD), the NMOS row a ptap ring (VSS), under 1 um from
the devices. Ports: VT and DUMP on the Metal3 straps (which run from the cell's bottom edge
to its top, labelled at the top), IUP and IDN on
their Metal2 tracks at the right edge, UP UPB DN DNB on Metal2 stubs at the left edge, VDD
and VSS on the rings' Metal1. Sizes in nm (dbu 1 nm); spacings from the kit's rules (the
rule names of the kit's DRC deck are given where a figure is set by one).
"""
import os
import sys

import pya

K = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout")
sys.path += [K + "/python", K + "/python/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev PCell library)

LY = pya.Layout()
LY.dbu = 0.001
TOP = LY.create_cell("cp_sw")


def layer(num, dt=0):
    return LY.layer(num, dt)


ACTIV, GATPOLY, CONT, PSD, NWELL = layer(1), layer(5), layer(6), layer(14), layer(31)
M1, VIA1, M2, VIA2, M3 = layer(8), layer(19), layer(10), layer(29), layer(30)
PIN = {M1: layer(8, 2), M2: layer(10, 2), M3: layer(30, 2)}
TXT = {M1: layer(8, 25), M2: layer(10, 25), M3: layer(30, 25)}


def box(lay, x1, y1, x2, y2):
    TOP.shapes(lay).insert(pya.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def port(lay, name, x1, y1, x2, y2):
    """A port: its pin shape on the metal's pin layer and its name on the text layer."""
    box(PIN[lay], x1, y1, x2, y2)
    t = pya.Text(name, pya.Trans((x1 + x2) // 2, (y1 + y2) // 2))
    TOP.shapes(TXT[lay]).insert(t)


# ---------------------------------------------------------------- the PCell's own geometry
NF = 14            # fingers a row: 12 for the pair, one dummy at each end
PITCH = 510        # the PCell's finger pitch at l = 0.13 um
G0 = 340           # left edge of finger 1 (from the row's Activ left edge)
L = 130
ROLE = "XABBAABBAABBAX"                       # finger j = 1..14
NET = ["VT", "VT", "S", "DUMP", "S", "VT", "S", "DUMP", "S", "VT", "S", "DUMP", "S",
       "VT", "VT"]                             # diffusion k = 0..14


def xg(j):
    """Left edge of finger j (1..14)."""
    return G0 + PITCH * (j - 1)


def xs(k):
    """Centre of diffusion k (0..14): its Metal1 strip is 160 wide."""
    return 150 + PITCH * k


W_ROW = xs(14) + 150                           # Activ width (7440)

# gate ends (distances from the Activ edge, outward): poly bridge and contact
BR_IN, BR_OUT = 110, 480    # bridge: 110 clear of the Activ (Gat.d 70), 370 tall
CO_IN, CO_OUT = 215, 375    # contact: 215 from the Activ (Cnt.e 140), 105 poly around (Cnt.d 70)
BUS_IN, BUS_OUT = 195, 415  # gate bus Metal1: 195 from the diffusions' strips (M1.b 180),
                            # 220 tall for its Via1 (V1.c 10)
VIA_HALF = 95               # Via1 and Via2 are 190 square (V1.a, V2.a)
RING_GAP = 900              # device Activ edge to the ring's inner edge
RING_W = 400                # ring Activ and Metal1 width (contact 160 + 2 x 120)


def row(y0, h, kind, gate_a, gate_b, tracks, s_net, dummy_net):
    """One row: the PCell at (0, y0) with fingers of height h, its gates and its tracks.
    tracks: {net: (centre y from y0, width)} of the Metal2 tracks over the row."""
    w_total = f"{NF * h / 1000:g}u"
    pc = LY.create_cell(kind, "SG13_dev", {"w": w_total, "l": "0.13u", "ng": str(NF)})
    # flattened into cp_sw, so that no cell named after the kit's device (pmos, nmos) reaches
    # the level above; the PCell's own pins (Metal1, GatPoly) and its name text (63/0) go:
    # the only labels in cp_sw are its ports
    inst = TOP.insert(pya.CellInstArray(pc.cell_index(), pya.Trans(0, y0)))
    inst.flatten()
    for lay in (layer(8, 2), layer(5, 2), layer(63, 0)):
        TOP.shapes(lay).clear()
    top_y, bot_y = y0 + h, y0

    def pad(js, side):
        """Poly bridge over fingers js at one end, with one contact in its middle."""
        x1, x2 = xg(js[0]), xg(js[-1]) + L
        if len(js) == 1:                        # a lone finger: a 300 wide pad
            x1, x2 = x1 - 85, x2 + 85
        cx = (x1 + x2) // 2
        if side > 0:
            box(GATPOLY, x1, top_y + BR_IN, x2, top_y + BR_OUT)
            box(CONT, cx - 80, top_y + CO_IN, cx + 80, top_y + CO_OUT)
        else:
            box(GATPOLY, x1, bot_y - BR_OUT, x2, bot_y - BR_IN)
            box(CONT, cx - 80, bot_y - CO_OUT, cx + 80, bot_y - CO_IN)
        return cx

    def groups(role):
        out, cur = [], []
        for j in range(1, NF + 1):
            if ROLE[j - 1] == role and cur and cur[-1] == j - 1:
                cur.append(j)
            elif ROLE[j - 1] == role:
                cur = [j]
                out.append(cur)
        return out

    # A gates above the row, B gates below; each bus runs over its contacts and on to the
    # left, where a Via1 takes it to its Metal2 stub (the stub crosses the ring in Metal2)
    ports = {}
    for role, side, net in (("A", 1, gate_a), ("B", -1, gate_b)):
        cx = [pad(js, side) for js in groups(role)]
        yb1, yb2 = (top_y + BUS_IN, top_y + BUS_OUT) if side > 0 else \
            (bot_y - BUS_OUT, bot_y - BUS_IN)
        xv = cx[0] - 400                       # the bus's Via1, left of its first contact
        box(M1, xv - VIA_HALF - 50, yb1, cx[-1] + 130, yb2)
        yc = (yb1 + yb2) // 2
        box(VIA1, xv - VIA_HALF, yc - VIA_HALF, xv + VIA_HALF, yc + VIA_HALF)
        ports[net] = (xv, yc)
    # dummies: gate pads below the row, Metal1 out to the ring (VDD or VSS)
    for j, toward in ((1, -1), (NF, 1)):
        cx = pad([j], -1)
        yb1, yb2 = bot_y - BUS_OUT, bot_y - BUS_IN
        edge = -RING_GAP - RING_W // 2 if toward < 0 else W_ROW + RING_GAP + RING_W // 2
        box(M1, cx + 130 * (-toward), yb1, edge, yb2)
    # diffusions up to their Metal2 tracks: one Via1 a strip, on a Metal1 pad 210 x 290
    # (V1.c 10, V1.c1 50)
    for k, net in enumerate(NET):
        n = s_net if net == "S" else net
        yc = y0 + tracks[n][0]
        x = xs(k)
        box(M1, x - 105, yc - 145, x + 105, yc + 145)
        box(VIA1, x - VIA_HALF, yc - VIA_HALF, x + VIA_HALF, yc + VIA_HALF)
    for n, (yc, w) in tracks.items():
        x2 = W_ROW + RING_GAP + RING_W + 600 if n == s_net else xs(14) + 200
        box(M2, xs(0) - 200, y0 + yc - w // 2, x2, y0 + yc + w // 2)
    return ports


def ring(x1, y1, x2, y2, ptap):
    """Guard ring of width RING_W outside the box (x1, y1, x2, y2): Activ, contacts every
    400 nm (Cnt.b 180), Metal1 over it; a ptap ring gets pSD 100 beyond its Activ (pSD.c1 30)."""
    w = RING_W
    sides = [(x1 - w, y1 - w, x2 + w, y1), (x1 - w, y2, x2 + w, y2 + w),
             (x1 - w, y1, x1, y2), (x2, y1, x2 + w, y2)]
    for s in sides:
        box(ACTIV, *s)
        box(M1, *s)
        if ptap:
            box(PSD, s[0] - 100, s[1] - 100, s[2] + 100, s[3] + 100)
        xa, ya, xb, yb = s
        nx, ny = max(1, (xb - xa - 120) // 400), max(1, (yb - ya - 120) // 400)
        ox = xa + (xb - xa - (nx - 1) * 400) // 2
        oy = ya + (yb - ya - (ny - 1) * 400) // 2
        for i in range(nx):
            for k in range(ny):
                cx, cy = ox + 400 * i, oy + 400 * k
                box(CONT, cx - 80, cy - 80, cx + 80, cy + 80)


# ---------------------------------------------------------------- placement
H_N, H_P = 2250, 4500                          # finger widths: MNV/MND 13.5u / 6, MPV/MPD 27u / 6
Y_N = 0
# NMOS ring's outer top edge, 1.2 um of substrate to the NWell (NW.f 240 to the ptap),
# then the NWell's enclosure of the ntap ring (NW.e 240; 300 here) and the ring's gap
Y_P = Y_N + H_N + RING_GAP + RING_W + 100 + 1200 + 300 + RING_W + RING_GAP

n_tracks = {"VT": (400, 400), "IDN": (1125, 400), "DUMP": (1850, 400)}
p_tracks = {"VT": (700, 600), "IUP": (2250, 600), "DUMP": (3800, 600)}
gates = {}
gates.update(row(Y_N, H_N, "nmos", "DN", "DNB", n_tracks, "IDN", "VSS"))
gates.update(row(Y_P, H_P, "pmos", "UPB", "UP", p_tracks, "IUP", "VDD"))

# rings: ptap around the NMOS row (VSS), ntap in the NWell around the PMOS row (VDD)
ring(-RING_GAP, Y_N - RING_GAP, W_ROW + RING_GAP, Y_N + H_N + RING_GAP, ptap=True)
ring(-RING_GAP, Y_P - RING_GAP, W_ROW + RING_GAP, Y_P + H_P + RING_GAP, ptap=False)
NW_X1, NW_Y1 = -RING_GAP - RING_W - 300, Y_P - RING_GAP - RING_W - 300
NW_X2, NW_Y2 = W_ROW + RING_GAP + RING_W + 300, Y_P + H_P + RING_GAP + RING_W + 300
box(NWELL, NW_X1, NW_Y1, NW_X2, NW_Y2)

# cell edges: 600 beyond the rings (the NWell's 300 and half a Metal2 space more)
X_L, X_R = -RING_GAP - RING_W - 600, W_ROW + RING_GAP + RING_W + 600
Y_B, Y_T = Y_N - RING_GAP - RING_W - 600, Y_P + H_P + RING_GAP + RING_W + 600

# gate ports: Metal2 stubs from each bus's Via1 to the left edge
for net, (xv, yc) in gates.items():
    box(M2, X_L, yc - 150, xv + VIA_HALF + 50, yc + 150)
    port(M2, net, X_L, yc - 150, X_L + 300, yc + 150)

# VT and DUMP: Metal3 straps over both rows, edge to edge, a Via2 on each row's track;
# VT over the row's left half, DUMP over its right half, on diffusions 5 and 9 (equal
# distances from the row's centre)
for net, x in (("VT", xs(5)), ("DUMP", xs(9))):
    box(M3, x - 200, Y_B, x + 200, Y_T)
    for y0, tr in ((Y_N, n_tracks), (Y_P, p_tracks)):
        yc = y0 + tr[net][0]
        box(VIA2, x - VIA_HALF, yc - VIA_HALF, x + VIA_HALF, yc + VIA_HALF)
    port(M3, net, x - 200, Y_T - 400, x + 200, Y_T)

# IUP and IDN at the right edge on their tracks
for net, y0, tr in (("IUP", Y_P, p_tracks), ("IDN", Y_N, n_tracks)):
    yc, w = tr[net]
    port(M2, net, X_R - 300, y0 + yc - w // 2, X_R, y0 + yc + w // 2)

# supplies on the rings' Metal1 (left side of each ring)
port(M1, "VSS", -RING_GAP - RING_W, Y_N, -RING_GAP, Y_N + H_N)
port(M1, "VDD", -RING_GAP - RING_W, Y_P, -RING_GAP, Y_P + H_P)

# the cell's outline on the kit's prBoundary layer (189/4)
box(layer(189, 4), X_L, Y_B, X_R, Y_T)



def png(gds, out, width=600):
    """The layout as a PNG (doc/cp_sw_layout.png, by make): the GDS drawn with the kit's
    layer colours, all levels shown, white background."""
    import klayout.lay as lay
    lv = lay.LayoutView()
    lv.load_layout(gds, True)
    lv.load_layer_props(os.path.join(K, "tech", "sg13g2.lyp"))
    lv.max_hier()
    lv.zoom_fit()
    lv.set_config("background-color", "#ffffff")
    lv.set_config("grid-visible", "false")
    h = int(width * (Y_T - Y_B) / (X_R - X_L))
    lv.save_image_with_options(out, width, h, 0, 0, 0, pya.DBox(), False)
    print(f"cp_sw: {out} from {gds}")


if __name__ == "__main__" and sys.argv[1:2] == ["--png"]:
    png(sys.argv[2], sys.argv[3])
elif __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/cp_sw.gds"
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    for c in [c for c in LY.each_cell() if c.cell_index() != TOP.cell_index()]:
        LY.delete_cell(c.cell_index())         # the PCells' variants, flattened above
    if [c.name for c in LY.each_cell()] != ["cp_sw"]:
        raise SystemExit("cp_sw: the GDS must hold the one cell cp_sw")
    LY.write(out)
    print(f"cp_sw: {out}, {(X_R - X_L) / 1000:.2f} x {(Y_T - Y_B) / 1000:.2f} um")
