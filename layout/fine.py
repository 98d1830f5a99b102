"""One fine section of the delay lines (sdl_fine, sdl_dq_fine): the input NAND2 at the left end,
64 stage columns in one row, the output inverter at the right end.

A stage column holds the stage inverter that drives its node, the node's four unit switch and
short pairs, and the node's four MIM units in a 2 x 2 block over them, so that every node carries
the same wire. The code lines leave each column on met2 at the bottom edge, and each column keeps
a band of met2 tracks that pass through the section for the sections stacked above it.

Run as a script to write build/gds/sdl_fine.gds, sdl_fine_p4.gds and sdl_fine_p8.gds (0, 4 and 8
pass tracks a column)."""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from geometry import Drawing, Row, MCON, M1_ENC, M2_W  # noqa: E402

STAGES = 64
UNITS = 255
STAGE_N, STAGE_P = 1.5, 5.0
OUT_N, OUT_P = 1.5, 6.0
NAND_A_N, NAND_B_N, NAND_A_P, NAND_B_P = 0.84, 4.68, 2.62, 0.42
NBIN_FINGERS = 4            # 4.68 um in the row's 1.5 um NMOS band: 4 fingers of 1.17
UNIT_W = 0.42
UNIT_SIDE = 1.28
MAX_PASS = 8

M1 = MCON + 2 * M1_ENC      # 0.29, a contact's met1 pad and the width of met1 wires here

# COLUMN (um, from the column's left edge)
PITCH = 7.6                 # 5 device columns, the 8-track pass band, and capm.11 to the next column
X_INV = 0.3                 # the stage inverter; its gate's met1 pad sits on the column's edge
X_RISE = -0.2               # the input's met1 riser, 1.08 from the inverter's drain strap, which
                            # cuts the coupling from a node to the next to a third
X_SLOT = [1.4, 2.5, 3.6, 4.7]   # the unit pairs, 1.1 apart (Row's least spacing)
DRAIN = 0.58                # a device column's drain contact, right of its diffusion edge
# MIM block: 2.8 um pitch both ways (capm.11 needs 2.76 for separate bottom plates). Its left
# edge clears the met4 riser of the node at X_INV + DRAIN.
X_CAP = [1.5, 4.3]         # 0.33 clear of the node's met4 riser, which couples to the plates
Y_CAP = [3.7, 6.5]          # bottom row 1.34 um (capm.11) above the node's met3 via pad
# Slot i's unit sits at (column, row) of the MIM block; the bottom units' plates reach down to
# their own drain strap, the top units' plates reach up and meet a met2 jog.
SLOT_CAP = [(0, 0), (0, 1), (1, 0), (1, 1)]
Y_TAB_LOW = 3.38            # via2 0.22 below the bottom units' capm (capm.8: 0.1 from Magic's
Y_TAB_HIGH = 8.1            # contact, which is wider than the cut); 0.22 above the top units'
X_TAB_LOW = [1.98, 4.5]     # the bottom units' via2: on slot 1's drain, 0.32 right of slot 3's
X_TAB_HIGH = [2.14, 4.94]   # the top units' via2, at their capm's centre
Y_NODE = 5.6                # the node's met1 wire to the next column, above the unit PMOS
Y_NODE_VIA = 2.0            # the node's met1-met4 stack on the inverter's drain strap
X_PASS0 = 5.72              # the first pass track, 0.21 from slot 4's met2 jog
X_RAIL_VIA = [0.85, 1.95, 3.05, 4.15, 5.2]   # rail vias, between the code lines' met2
PASS_STEP = 0.28            # met2 0.14 wide, 0.14 apart (m2.1, m2.2)

# ENDS
X_NAND = 1.7                # the a-side pair, right of the left supply pads
X_NBIN = [2.8, 3.9, 5.0, 6.1]
X_COL1 = 7.3                # the first stage column
SUPPLY_PAD = 1.2            # supply straps at both ends, at least 1 um (the section's peak current)
Y0 = 0.1                    # the row's p-tap implant reaches 0.025 below its rail


def units_of(stage):
    """Units on node n<stage>, slot by slot (None where node 64 has no fourth unit)."""
    return [u if u <= UNITS else None for u in (stage + STAGES * i for i in range(4))]


def supply_pads(d, row, x):
    """vss and vdd straps at one end: met1 on the rail, met2 and met3 pads 1.2 um square with
    via arrays, so the assembly joins either metal."""
    pads = {}
    for net, yc in (("vss", row.y0 + 0.6), ("vdd", row.y_vdd - 0.36)):
        y0, y1 = yc - SUPPLY_PAD / 2, yc + SUPPLY_PAD / 2
        for layer in ("m1", "m2", "m3"):
            d.rect(layer, x, y0, x + SUPPLY_PAD, y1)
        for i in range(3):
            for j in range(3):
                d.square("via", x + 0.25 + 0.35 * i, y0 + 0.25 + 0.35 * j, 0.15)
        for i in range(2):
            for j in range(2):
                d.square("via2", x + 0.35 + 0.5 * i, y0 + 0.35 + 0.5 * j, 0.2)
        d.label("m3", x + SUPPLY_PAD / 2, yc, net)
        pads[net] = ("m3", x + SUPPLY_PAD / 2, yc)
    return pads


def draw_fine(layout, name, pass_tracks=0, pass_names=None):
    """Draw one fine section as cell `name`. pass_names: per stage column, a list of pass_tracks
    net names for its pass-through met2 tracks (default p<column>_<track>). Returns
    (drawing, pins, box)."""
    assert pass_tracks in (0, 4, 8)
    if pass_names is None:
        pass_names = [[f"p{c}_{t}" for t in range(pass_tracks)] for c in range(1, STAGES + 1)]
    d = Drawing(layout, name)
    x_out = X_COL1 + STAGES * PITCH
    width = x_out + 1.5 + SUPPLY_PAD + 0.2
    row = Row(d, 0.2, Y0, width - 0.4, max(STAGE_N, OUT_N), max(STAGE_P, OUT_P))
    top = row.top
    pins = {}

    # INPUT NAND2: Nain/Pain on a, Nbin in fingers on en with Pbin over the first finger
    a_pair = row.pair(X_NAND, NAND_A_N, NAND_A_P, n_to_rail=False)
    fingers = []
    for index, x in enumerate(X_NBIN):
        fingers.append(row.pair(x, NAND_B_N / NBIN_FINGERS, NAND_B_P if index == 0 else 0,
                                join=False))
    # xin on met2 from Nain's source to the fingers' drains
    xs, ys = a_pair["ns"]
    d.mcon(xs, ys)
    xs -= 0.03              # the via's met1 pad 0.155 from the drain's (m1.2)
    d.via1(xs, ys)
    for f in fingers:
        d.via1(*f["nd"])
    d.rect("m2", xs - 0.16, ys - 0.16, fingers[-1]["nd"][0] + 0.16, fingers[-1]["nd"][1] + 0.16)
    # en: the fingers' gates on met1, to the left edge on met2 above a
    gy = row.y_g1
    d.hwire("m1", X_NBIN[0], X_NBIN[-1], gy, M1)
    d.via1(X_NBIN[0], gy)
    y_en = gy + 0.7
    d.vwire("m2", X_NBIN[0], gy, y_en, M2_W)
    d.hwire("m2", 0.0 + M2_W / 2, X_NBIN[0], y_en, M2_W)
    d.rect("m2", 0.0, y_en - 0.1, 0.4, y_en + 0.1)
    d.label("m2", 0.1, y_en, "en")
    pins["en"] = ("m2", 0.1, y_en)
    # a: the pair's gate to the left edge on met2
    d.via1(X_NAND, gy)
    d.hwire("m2", 0.0 + M2_W / 2, X_NAND, gy, M2_W)
    d.rect("m2", 0.0, gy - 0.1, 0.4, gy + 0.1)
    d.label("m2", 0.1, gy, "a")
    pins["a"] = ("m2", 0.1, gy)
    # n0: Pbin's drain to the pair's strap, and on to the first stage like every node
    n0_x = a_pair["nd"][0]
    pbin = fingers[0]["pd"]
    d.hwire("m1", n0_x, pbin[0], pbin[1], M1)
    d.vwire("m1", n0_x, a_pair["pd"][1], Y_NODE, M1)
    d.hwire("m1", n0_x, X_COL1 + X_RISE, Y_NODE, M1)

    # STAGE COLUMNS
    for stage in range(1, STAGES + 1):
        cx = X_COL1 + (stage - 1) * PITCH
        draw_column(d, row, cx, stage, pass_names[stage - 1], top, pins)

    # OUTPUT INVERTER: a stage's column position, input from n64's wire
    out = row.pair(x_out + X_INV, OUT_N, OUT_P)
    d.hwire("m1", x_out + X_RISE, x_out + X_INV, row.y_g1, M1)
    d.vwire("m1", x_out + X_RISE, row.y_g1, Y_NODE, M1)
    yx = out["nd"][0]
    d.via1(yx, Y_NODE_VIA)
    d.hwire("m2", yx, width - M2_W / 2, Y_NODE_VIA, M2_W)
    d.rect("m2", width - 0.4, Y_NODE_VIA - 0.1, width, Y_NODE_VIA + 0.1)
    d.label("m2", width - 0.1, Y_NODE_VIA, "y")
    pins["y"] = ("m2", width - 0.1, Y_NODE_VIA)

    # SUPPLIES: met3 rails 1.2 um wide over the met1 rails, joined to them in every column
    # between the met2 tracks, and pads at both ends
    left = supply_pads(d, row, 0.1)
    right = supply_pads(d, row, width - 0.1 - SUPPLY_PAD)
    via_x = [1.8 + 1.1 * i for i in range(5)] + [x_out + 1.05]
    for stage in range(STAGES):
        via_x += [X_COL1 + stage * PITCH + x for x in X_RAIL_VIA]
    for net, yc in (("vss", row.y_vss), ("vdd", row.y_vdd)):
        y_pad = left[net][2]
        d.rect("m3", 0.1, y_pad - SUPPLY_PAD / 2, width - 0.1, y_pad + SUPPLY_PAD / 2)
        for x in via_x:
            d.stack(x, yc, "m1", "m3")
    pins["vss"], pins["vdd"] = left["vss"], left["vdd"]
    pins["vss_right"], pins["vdd_right"] = right["vss"], right["vdd"]

    box = (0.0, 0.0, width, top)
    d.rect("boundary", *box)
    return d, pins, box


def draw_column(d, row, cx, stage, pass_names, top, pins):
    """Stage `stage`: its inverter from n<stage-1> (met1 from the left) to n<stage>, its units,
    its MIM block, its code lines to the bottom edge and its pass tracks."""
    inv = row.pair(cx + X_INV, STAGE_N, STAGE_P)
    # input from the previous node's wire at Y_NODE
    d.hwire("m1", cx + X_RISE, cx + X_INV, row.y_g1, M1)
    d.vwire("m1", cx + X_RISE, row.y_g1, Y_NODE, M1)
    # node wire: drain strap to the next column's gate riser
    xd = inv["nd"][0]
    d.vwire("m1", xd, inv["pd"][1], Y_NODE, M1)
    d.hwire("m1", xd, cx + PITCH + X_RISE, Y_NODE, M1)
    # node up to met4 on the drain strap, clear of the MIMs' capm by 1.34 (capm.11)
    d.stack(xd, Y_NODE_VIA, "m1", "m4")
    d.rect("m3", xd - 0.28, Y_NODE_VIA - 0.25, xd + 0.28, Y_NODE_VIA + 0.25)   # m3.6: 0.24 um2
    x_cap = [cx + x for x in X_CAP]
    y_cap = [row.y0 - Y0 + y for y in Y_CAP]
    centre = lambda c, r: (x_cap[c] + UNIT_SIDE / 2, y_cap[r] + UNIT_SIDE / 2)
    # met4 from the stack along below the MIM block to a spine midway between its two columns,
    # with one equal stub from the spine into each top plate, so that the node's wire lies alike
    # beside each unit's bottom plate (mirrored left to right, and past both rows by 0.6)
    x_spine = (x_cap[0] + UNIT_SIDE + x_cap[1]) / 2
    d.hwire("m4", xd, x_spine, Y_NODE_VIA, 0.3)
    d.vwire("m4", x_spine, Y_NODE_VIA, y_cap[1] + UNIT_SIDE + 0.14 + 0.6, 0.3)
    for c in (0, 1):
        for r in (0, 1):
            d.hwire("m4", x_spine, centre(c, r)[0], centre(c, r)[1], 0.3)

    for slot, unit in enumerate(units_of(stage)):
        if unit is None:
            continue
        x = cx + X_SLOT[slot]
        u = row.pair(x, UNIT_W, UNIT_W, p_to_rail=False)
        # short's source to the node wire on li
        psx, psy = u["ps"]
        d.vwire("li", psx, psy, Y_NODE, 0.17)
        d.mcon(psx, Y_NODE)
        # code line: gate to the bottom edge on met2
        gx, gy = u["gn_m1"]
        d.via1(gx, gy)
        d.vwire("m2", gx, 0.0 + M2_W / 2, gy, M2_W)
        d.label("m2", gx, 0.07, f"f{unit}")
        pins[f"f{unit}"] = ("m2", gx, 0.07)
        # bottom plate
        c, r = SLOT_CAP[slot]
        d.mim(x_cap[c], y_cap[r], UNIT_SIDE)
        ux = u["nd"][0]
        if r == 0:
            tx = cx + X_TAB_LOW[c]
            d.via1(ux, Y_TAB_LOW)
            d.hwire("m2", ux, tx, Y_TAB_LOW, M2_W)
            d.via2(tx, Y_TAB_LOW)
        else:
            d.via1(ux, Y_TAB_LOW)
            tx = cx + X_TAB_HIGH[c]
            d.vwire("m2", ux, Y_TAB_LOW, Y_TAB_HIGH, M2_W)
            # as tall as the via2's met2 pad, so no notch is left beside it (m2.2)
            d.hwire("m2", ux, tx, Y_TAB_HIGH, 0.37)
            d.via2(tx, Y_TAB_HIGH)

    # Unused pass positions hold vss tracks, so that a node's wire crosses the same met2 in every
    # section whatever it passes through; they are tied at the vss rail by a met2 strap with a
    # via on every other track (via.2).
    used = len(pass_names)
    if used < MAX_PASS:
        xs = [cx + X_PASS0 + t * PASS_STEP for t in range(used, MAX_PASS)]
        y_tie = row.y_vss
        for x in xs:
            d.rect("m2", x - M2_W / 2, y_tie - 0.165, x + M2_W / 2, top - 0.1)
        d.rect("m2", xs[0] - M2_W / 2, y_tie - 0.165, xs[-1] + 0.135, y_tie + 0.165)   # m2.4
        for x in xs[1::2]:
            d.square("via", x, y_tie, 0.15)
            d.square("m1", x, y_tie, 0.32)
    for t, net in enumerate(pass_names):
        if net is None:       # a unit that node 64 does not have: no line to carry
            continue
        x = cx + X_PASS0 + t * PASS_STEP
        d.rect("m2", x - M2_W / 2, 0.0, x + M2_W / 2, top)
        d.label("m2", x, 0.07, net)
        d.label("m2", x, top - 0.07, net)
        pins[f"{net}@bottom"] = ("m2", x, 0.07)
        pins[f"{net}@top"] = ("m2", x, top - 0.07)


def main():
    out = Path(__file__).resolve().parent.parent / "build" / "gds"
    out.mkdir(parents=True, exist_ok=True)
    for name, tracks in (("sdl_fine", 0), ("sdl_fine_p4", 4), ("sdl_fine_p8", 8)):
        layout = db.Layout()
        layout.dbu = 0.001
        d, pins, box = draw_fine(layout, name, tracks)
        layout.write(str(out / f"{name}.gds"))
        print(f"{name}: {box[2]:.2f} x {box[3]:.2f} um, {box[2] * box[3]:.0f} um2, "
              f"column pitch {PITCH} um, {len(pins)} pins")


if __name__ == "__main__":
    main()
