"""The strobe line's master phase detector block (the two sdl_pd flops, their input inverters,
the master's output load and its MIM) and the DQ line's detector input dummy, drawn on the
framework in geometry.py.

Floorplan of draw_detector, bottom to top: the outd row (fd, rd, ld and qf, drawn mirrored so that
its NMOS face the flops), the flop band (fe and the MIM at the left, mpd_f and mpd_r side by side),
the outm row (mload, fm, rm, lm). fm sits straight above mpd_f's D column and fd straight below its
clock column; rm and rd sit one column to their right and reach mpd_r over equal met4 wires. The
gaps between the rows are set so that the master's and outd's wires to each flop have the same
length, layer for layer. The wires into the flops run on met4, over the flop's met3 tracks, and the
flop's db track runs over its PMOS band, so that neither input wire crosses it.

Inside the flop the clock phases ckl and ckp carry as little wire as the row allows: the narrow
NMOS sit at the top of the tall NMOS band, ckp and ckl run on tracks 3.7 um apart and cross only
at right angles, and ma keeps 1.4 um from ckl. The flop's flip points move by about 13 ps per fF
on either phase at ss_cold (doc/notes/sdl-detector-layout.md)."""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from geometry import Drawing, Row, LI_W, MCON, M1_ENC  # noqa: E402

PD_IN = (0.42, 1.0)   # every inverter on the way from outm and outd to a flop (sdl_gen PD_IN)
PD_N = 3.0            # the decision stage's series NMOS (sdl_gen PD_N)
PD_P = 1.26           # the decision stage's series PMOS (sdl_gen PD_P)
MLOAD = (1.0, 2.0)    # the master output load, as the phase generator's clock input
FDLOAD = (1.26, 3.0)  # sdl_dq's dummy: three detector inverters' gates
MIM_SIDE = 3.0        # stands for the 20 fF of outd's route to the phase generator

STRAP = M1 = MCON + 2 * M1_ENC   # met1 strap width, 0.29
M2_STUB = 0.2
M3_W = 0.36

# The flop row: the decision stage's 3.0 um NMOS sets the NMOS band; its height leaves room for
# four met3 tracks over the NMOS and three over the PMOS.
PD_ROW = (PD_N, PD_P)
# The inverter rows: mload's 1.0 / 2.0 sets the bands; the outd row is drawn alike.
CHAIN_ROW = (MLOAD[0], MLOAD[1])
PITCH = 1.2           # device columns: 1.1 at least (geometry.Row), 1.2 gives via pads room
XF = 8.0              # mpd_f's left edge: the MIM's capm keeps 1.34 um from the flop's met3


def via_stack_m1_m3(d, x, y):
    d.stack(x, y, "m1", "m3")


M4_W = 0.3


def up_to_m4(d, x, y):
    """Vias from met1 to met4 at (x, y), with a met3 pad of the minimum area (met3.6)."""
    d.stack(x, y, "m1", "m4")
    d.square("m3", x, y, 0.5)


def route(d, terminals, track_y):
    """Join met1 terminals [(x, y)] over a met3 track at track_y: a via1 on each terminal, a met2
    stub to the track, a via2 and the track across all of them."""
    xs = []
    for x, y in terminals:
        d.via1(x, y)
        if abs(y - track_y) > 1e-6:
            d.vwire("m2", x, y, track_y, M2_STUB)
        d.via2(x, track_y)
        xs.append(x)
    if max(xs) - min(xs) > 1e-6:
        d.hwire("m3", min(xs), max(xs), track_y, M3_W)


def li_jumper(d, x0, x1, y):
    d.hwire("li", x0, x1, y, LI_W)


def m1_jumper(d, x0, x1, y):
    d.hwire("m1", x0, x1, y, STRAP)


class TopRow(Row):
    """A Row whose narrow NMOS sit at the top of the NMOS band, next to the gate track, so that
    their gates' poly and their drain straps are 2.6 um shorter than at the band's foot: the
    band is as tall as the decision stage's 3.0 um NMOS, and every clock phase drives gates in
    it."""

    def pair(self, x, wn, wp, **kw):
        band = self.y_g1 - 0.4 - self.y_n
        if not wn or wn >= band:
            return super().pair(x, wn, wp, **kw)
        foot = self.y_n
        self.y_n = foot + band - wn
        try:
            return super().pair(x, wn, wp, **kw)
        finally:
            self.y_n = foot


def pd_columns():
    """The flop's device columns (left diffusion edges); sf and mf (l = 0.5) take 0.35 more."""
    widths = [0.15] * 16
    widths[11] = widths[14] = 0.5      # sf and mf: the weak keepers, l = 0.5
    x = [0.5]
    for index in range(1, 16):
        x.append(x[-1] + PITCH + (0.35 if widths[index - 1] > 0.15 else 0.0))
    return x


def fd_column():
    """The detector's fd column: its drain straight below mpd_f's clock input (ci's gate)."""
    return XF + pd_columns()[2] - 0.58


def draw_pd(layout, name="sdl_pd"):
    """The sdl_pd flop in one row. Columns, left to right: dl, di (D), ci, cl (clock), cp, Pcd, the
    decision stage's rail side (ckb / ckp) and output side (db), mx, tsa, sa, sf, tsf, q, mf, tmf.
    Returns the drawing, its pins (met1 points), its box and its row."""
    existing = layout.cell(name)
    if existing is not None:
        raise ValueError(f"cell {name} exists")
    d = Drawing(layout, name)
    x = pd_columns()
    width = x[-1] + 0.73 + 0.6
    row = TopRow(d, 0, 0, width, *PD_ROW)
    n, p = PD_IN
    c = {}
    c["dl"] = row.pair(x[0], n, p)                     # dummy, D loaded as the clock
    c["di"] = row.pair(x[1], n, p)
    c["ci"] = row.pair(x[2], n, p)
    c["cl"] = row.pair(x[3], n, p)
    c["cp"] = row.pair(x[4], n, p)
    c["pcd"] = row.pair(x[5], 0, PD_P)                 # dummy, ckb loaded as db
    c["rail"] = row.pair(x[6], PD_N, PD_P, split=True, join=False)
    c["out"] = row.pair(x[7], PD_N, PD_P, n_to_rail=False, p_to_rail=False)
    c["mx"] = row.pair(x[8], 0.42, 1.0)
    c["tsa"] = row.pair(x[9], 0.42, 0.84, split=True, n_to_rail=False, p_to_rail=False)
    c["sa"] = row.pair(x[10], 0.42, 1.0)
    c["sf"] = row.pair(x[11], 0.42, 0.42, l=0.5)
    c["tsf"] = row.pair(x[12], 0.42, 0.42, split=True, n_to_rail=False, p_to_rail=False)
    c["q"] = row.pair(x[13], 0.42, 1.0)
    c["mf"] = row.pair(x[14], 0.42, 0.42, l=0.5)
    c["tmf"] = row.pair(x[15], 0.42, 0.42, split=True, n_to_rail=False, p_to_rail=False)

    # Pcd's drain is tied to vdd as well
    pcd = c["pcd"]["pd"]
    d.rect("li", pcd[0] - LI_W / 2, row.y_p + PD_P - 0.3, pcd[0] + LI_W / 2, row.y_vdd)

    def nd(key):
        return c[key]["nd"]

    def pd(key):
        return c[key]["pd"]

    # Gate ties on li: D to dl and di, the clock to ci and cl
    li_jumper(d, c["dl"]["gn"][0], c["di"]["gn"][0], row.y_g1)
    li_jumper(d, c["ci"]["gn"][0], c["cl"]["gn"][0], row.y_g1)
    # Drain to the next column's gate on met1 at the gate track
    for src, dst in (("cl", "cp"), ("out", "mx"), ("tsa", "sa"), ("sa", "sf"), ("tsf", "q")):
        m1_jumper(d, nd(src)[0], c[dst]["gn_m1"][0], row.y_g1)
    # Drain to the next transmission gate's (or series device's) left contacts on li
    for src, dst in (("rail", "out"), ("mx", "tsa"), ("sf", "tsf"), ("mf", "tmf")):
        for side in ("n", "p"):
            a, b = c[src][side], c[dst][side]
            y = (max(a["y0"], b["y0"]) + min(a["y1"], b["y1"])) / 2
            li_jumper(d, a["xd"], b["xs"], y)

    # Met3 tracks: four over the NMOS band, three over the PMOS band. The two clock phases never
    # run side by side: ckp runs on the NMOS band's top track, ckl on the PMOS band's lowest,
    # 3.7 um apart with the gate tracks between them, and the tracks next to each are left empty
    # but for short stubs. mx runs on the NMOS band's lowest track, ma and db over the vdd rail,
    # 1.4 um from ckl. Every gate is reached on met2 from the side of its own phase, except tsf's, whose
    # n gate takes ckl and p gate ckp: there each phase crosses over to the other band on a short
    # met4 riser, the risers 2.4 um apart, so that the phases cross only at right angles.
    low = [row.y_n + 0.5, row.y_n + 1.2, row.y_n + 1.9, row.y_n + 2.6]
    high = [row.y_g2 + 0.8, row.y_g2 + 1.5, row.y_g2 + 2.2]
    x_tsf = c["tsf"]["gn_m1"][0]
    xa, xb = x_tsf - 0.6, x_tsf + 1.8          # ckl's and ckp's met4 risers at tsf
    # ckb reaches Ndb's gate on met1 from Pcd's gate column (Pcd has no NMOS, so y_g1 is free
    # there); the met2 at Ndb's column is left to ckp, which reaches Pde from below.
    route(d, [nd("ci"), c["pcd"]["gp_m1"]], low[1])                     # ckb
    xp = c["pcd"]["gp_m1"][0]
    d.via1(xp, row.y_g1)
    m1_jumper(d, xp, c["rail"]["gn_m1"][0], row.y_g1)
    route(d, [nd("tsa"), nd("tsf")], low[1])                             # sa
    route(d, [nd("mx"), c["mf"]["gn_m1"]], low[0])                      # mx
    route(d, [nd("cp"), c["rail"]["gp_m1"], c["tsa"]["gn_m1"], c["tmf"]["gn_m1"]], low[3])  # ckp
    route(d, [pd("cl"), c["tsa"]["gp_m1"], c["tmf"]["gp_m1"]], high[0])  # ckl
    # ckl down to tsf's n gate: riser at xa from its track to a stub 0.6 um long on the track
    # below ckp's
    route(d, [c["tsf"]["gn_m1"]], low[2])
    d.hwire("m3", xa, x_tsf, low[2], M3_W)
    for y in (high[0], low[2]):
        d.via3(xa, y)
    d.vwire("m4", xa, low[2], high[0], M4_W)
    # ckp up to tsf's p gate: riser at xb from its track to a stub on the middle PMOS track
    route(d, [c["tsf"]["gp_m1"]], high[1])
    d.hwire("m3", x_tsf, xb, high[1], M3_W)
    for y in (low[3], high[1]):
        d.via3(xb, y)
    d.vwire("m4", xb, low[3], high[1], M4_W)
    # db and ma share the top track, over the vdd rail
    route(d, [pd("di"), c["out"]["gn_m1"]], high[2])                    # db
    route(d, [c["mx"]["gn_m1"], pd("tmf")], high[2])                     # ma

    pins = {"d": ("m1",) + tuple(c["dl"]["gn_m1"]), "ck": ("m1",) + tuple(c["ci"]["gn_m1"]),
            "q": ("m1",) + tuple(nd("q")),
            "vss": ("m1", 0.3, row.y_vss), "vdd": ("m1", 0.3, row.y_vdd)}
    for text, (layer, px, py) in pins.items():
        d.label(layer, px, py, text)
    return d, pins, (0, 0, width, row.top), row


def rail_bridges(d, rows_y, x0, x1, row):
    """Join two row pieces' rails and n wells across a gap from x0 to x1."""
    d.rect("m1", x0 - 0.1, rows_y, x1 + 0.1, rows_y + 0.48)
    d.rect("m1", x0 - 0.1, rows_y + row.y_vdd - 0.24, x1 + 0.1, rows_y + row.y_vdd + 0.24)
    d.rect("nwell", x0 - 0.3, rows_y + row.y_p - 0.3, x1 + 0.3, rows_y + row.top)


def supply_straps(d, xs, rails, top):
    """Met3 straps for vss and vdd at (x_vss, x_vdd), each joined to its rails by via stacks."""
    for net, x in zip(("vss", "vdd"), xs):
        d.rect("m3", x - 0.25, 0, x + 0.25, top)
        for y in rails[net]:
            via_stack_m1_m3(d, x, y)
        d.label("m3", x, top / 2, net)


def draw_detector(layout, name="sdl_det"):
    """The sdl's master detector block. Returns (drawing, pins, box)."""
    pd, pd_pins, (_, _, pd_w, pd_h), pd_row = draw_pd(layout, "sdl_pd")
    chain = Row(Drawing(db.Layout(), "probe"), 0, 0, 4.0, *CHAIN_ROW)   # the rows' geometry
    hb = chain.top
    ym = hb + 0.6
    # The outd row is mirrored about y = hb/2 and the outm row is not, so the outm row mirrors the
    # outd row about the flop's gate track when it starts at 2 * y_gate - hb: then fm's and fd's
    # drains are equally far from it. The flop's gate track lies above its middle, so the gap
    # above the flops is 0.69 um wider than the 0.6 below.
    y_gate = ym + pd_row.y_g1
    yt = 2 * y_gate - hb
    xf = XF
    xr = xf + pd_w + 0.3
    xe = xr + pd_w + 0.3 + 2.2
    top = yt + hb
    d = Drawing(layout, name)

    # ROWS
    rowm = Drawing(layout, f"{name}_rowm")
    rowd = Drawing(layout, f"{name}_rowd")
    rm_row = Row(rowm, 0.2, 0, xe - 0.4, *CHAIN_ROW)
    rd_row = Row(rowd, 0.2, 0, xe - 0.4, *CHAIN_ROW)
    n, p = PD_IN
    x_fm = xf + pd_pins["d"][1] - 0.58                 # fm's drain straight above mpd_f's D
    x_fd = fd_column()                                 # fd's drain straight below its clock
    assert abs(x_fd - (xf + pd_pins["ck"][1] - 0.58)) < 1e-9
    x_qf = xf + pd_pins["q"][1]                        # qf's gate straight below mpd_f's q
    m = {"mload": rm_row.pair(x_fm - PITCH, *MLOAD), "fm": rm_row.pair(x_fm, n, p),
         "rm": rm_row.pair(x_fm + PITCH, n, p), "lm": rm_row.pair(x_fm + 2 * PITCH, n, p)}
    o = {"fd": rd_row.pair(x_fd, n, p), "rd": rd_row.pair(x_fd + PITCH, n, p),
         "ld": rd_row.pair(x_fd + 2 * PITCH, n, p), "qf": rd_row.pair(x_qf, n, p)}
    li_jumper(rowm, m["mload"]["gn"][0], m["fm"]["gn"][0], rm_row.y_g1)
    for row, cols, pairs in ((rm_row, rowm, (("fm", "rm"), ("rm", "lm"))),
                             (rd_row, rowd, (("fd", "rd"), ("rd", "ld")))):
        src = m if cols is rowm else o
        for a, b in pairs:
            m1_jumper(cols, src[a]["nd"][0], src[b]["gn_m1"][0], row.y_g1)
    d.place(rowd, 0, hb, mirror_y=True)
    d.place(rowm, 0, yt)

    def at_d(point):                                   # a point of the mirrored outd row
        return point[0], hb - point[1]

    def at_m(point):
        return point[0], yt + point[1]

    # FLOP BAND
    mid = Row(d, 0.2, ym, xf - 0.5, *PD_ROW)
    fe = mid.pair(xf - 1.9, n, p)                      # dummy, oute loaded as outd
    ext = Row(d, xr + pd_w + 0.3, ym, xe - 0.2 - (xr + pd_w + 0.3), *PD_ROW)
    d.place(pd, xf, ym)
    d.place(pd, xr, ym)
    rail_bridges(d, ym, xf - 0.3, xf, pd_row)
    rail_bridges(d, ym, xf + pd_w, xr, pd_row)
    rail_bridges(d, ym, xr + pd_w, xr + pd_w + 0.3, pd_row)

    def at_pd(x0, key):
        return x0 + pd_pins[key][1], ym + pd_pins[key][2]

    # MIM on outm: bottom plate to vss through its own extension, top plate up to outm's wire
    mim_x, mim_y = 3.2, ym + 2.0
    cx, cy = d.mim(mim_x, mim_y, MIM_SIDE)
    d.rect("m3", cx - 0.3, mim_y - 0.7, cx + 0.3, mim_y)
    d.via2(cx, mim_y - 0.45)
    d.vwire("m2", cx, mim_y - 0.45, ym + pd_row.y_vss, M2_STUB)
    d.via1(cx, ym + pd_row.y_vss)

    # INPUTS from the left edge on met2
    y_outm = yt + rm_row.y_g1
    g = at_m(m["mload"]["gn_m1"])
    d.rect("m2", 0.0, y_outm - 0.15, g[0], y_outm + 0.15)
    d.via1(*g)
    d.rect("m4", cx - 0.25, cy, cx + 0.25, y_outm)
    d.stack(cx, y_outm, "m2", "m4")
    d.square("m3", cx, y_outm, 0.6)                   # met3.6: the lone via pad's minimum area
    y_outd = hb - rd_row.y_g1
    g = at_d(o["fd"]["gn_m1"])
    d.rect("m2", 0.0, y_outd - 0.15, g[0], y_outd + 0.15)
    d.via1(*g)
    g = (fe["gn_m1"][0], fe["gn_m1"][1])
    d.rect("m2", 0.0, g[1] - 0.15, g[0], g[1] + 0.15)
    d.via1(*g)
    y_oute = g[1]

    # FIRST INVERTERS TO mpd_f: straight met4 wires of equal length, which pass over the flop's
    # met3 tracks and keep clear of its met1 straps, so that D and the clock couple alike.
    for start, target in ((at_m(m["fm"]["nd"]), at_pd(xf, "d")), (at_d(o["fd"]["nd"]), at_pd(xf, "ck"))):
        up_to_m4(d, *start)
        d.vwire("m4", start[0], start[1], target[1], M4_W)
        up_to_m4(d, *target)
    # SECOND INVERTERS TO mpd_r: met4 along their rows, then into the flop as above
    for start, target, side in ((at_m(m["rm"]["nd"]), at_pd(xr, "d"), 1),
                                (at_d(o["rd"]["nd"]), at_pd(xr, "ck"), -1)):
        y = start[1] + side * 0.9                      # clear of the first wire's via stack
        d.vwire("m1", start[0], start[1], y, STRAP)
        up_to_m4(d, start[0], y)
        d.hwire("m4", start[0], target[0], y, M4_W)
        d.vwire("m4", target[0], y, target[1], M4_W)
        up_to_m4(d, *target)
    # OUTPUTS to the bottom edge on met2
    q = at_pd(xf, "q")
    g = at_d(o["qf"]["gn_m1"])
    d.via1(*q)
    d.vwire("m2", q[0], q[1], g[1], M2_STUB)
    d.via1(*g)
    out_f = at_d(o["qf"]["pd"])
    d.via1(*out_f)
    d.rect("m2", out_f[0] - M2_STUB / 2, 0.0, out_f[0] + M2_STUB / 2, out_f[1])
    q = at_pd(xr, "q")
    d.via1(*q)
    d.rect("m2", q[0] - M2_STUB / 2, 0.0, q[0] + M2_STUB / 2, q[1])

    # SUPPLIES: met3 straps at both ends over every rail
    rails = {"vss": [hb - rd_row.y_vss, ym + pd_row.y_vss, yt + rm_row.y_vss],
             "vdd": [hb - rd_row.y_vdd, ym + pd_row.y_vdd, yt + rm_row.y_vdd]}
    supply_straps(d, (0.45, 1.35), rails, top)
    supply_straps(d, (xe - 0.45, xe - 1.35), rails, top)

    pins = {"outd": ("m2", 0.2, y_outd), "oute": ("m2", 0.2, y_oute), "outm": ("m2", 0.2, y_outm),
            "mpd_f": ("m2", out_f[0], 0.1), "mpd_r": ("m2", q[0], 0.1),
            "vss": ("m3", 0.45, top / 2), "vdd": ("m3", 1.35, top / 2)}
    for text in ("outd", "oute", "outm", "mpd_f", "mpd_r"):
        layer, px, py = pins[text]
        d.label(layer, px, py, text)
    return d, pins, (0.0, 0.0, xe, top)


def draw_dq_out(layout, name="sdl_dq_out"):
    """sdl_dq's detector input dummy: fd and its load fdload in one row. Returns (drawing, pins, box)."""
    d = Drawing(layout, name)
    # fd sits as far from the left edge as the detector's fd, so that out's wire from the edge
    # is as long as outd's in the strobe line.
    x0 = fd_column()
    width = x0 + PITCH + 0.73 + 2.2
    row = Row(d, 0.2, 0.05, width - 0.4, *FDLOAD)     # its p tap's implant reaches 0.025 below
    fd = row.pair(x0, *PD_IN)                          # as the detector's fd
    load = row.pair(x0 + PITCH, *FDLOAD)               # three detector inverters' gates
    m1_jumper(d, fd["nd"][0], load["gn_m1"][0], row.y_g1)
    g = fd["gn_m1"]
    d.rect("m2", 0.0, g[1] - 0.15, g[0], g[1] + 0.15)
    d.via1(*g)
    rails = {"vss": [row.y_vss], "vdd": [row.y_vdd]}
    supply_straps(d, (0.45, 1.35), rails, row.top)
    supply_straps(d, (width - 0.45, width - 1.35), rails, row.top)
    pins = {"out": ("m2", 0.2, g[1]), "vss": ("m3", 0.45, row.top / 2),
            "vdd": ("m3", 1.35, row.top / 2)}
    d.label("m2", 0.2, g[1], "out")
    return d, pins, (0.0, 0.0, width, row.top)


def main():
    out = Path(__file__).resolve().parent.parent / "build" / "gds"
    out.mkdir(parents=True, exist_ok=True)
    for draw, cell in ((draw_detector, "sdl_det"), (draw_dq_out, "sdl_dq_out")):
        layout = db.Layout()
        layout.dbu = 0.001
        drawing, pins, box = draw(layout, cell)
        layout.write(str(out / f"{cell}.gds"))
        w, h = box[2] - box[0], box[3] - box[1]
        print(f"{cell}: {w:.2f} x {h:.2f} um, {w * h:.1f} um2, pins {sorted(pins)}")


if __name__ == "__main__":
    main()
