"""The delay lines' coarse chain, tap buffers and the two 8-to-1 tap selectors, drawn as one block.

Floorplan, bottom to top: selector row R0, selector row R1, the chain row R2. The chain row holds
eight equal slots (c{t}a, tb{t}, c{t}b, tm{t}) at a pitch of SLOT and the dummy inverter after them.
Each selector row holds its first-level pass gates at the same pitch, each right under its tap
buffer, so that every tap wire tb{t} is the same straight met3 line down through R1 to R0 with the
same contacts: the coarse steps see equal wire loads and do not alternate. Both selectors are drawn
by one function at the same x, so they are alike. The data selector is R0 in both lines (its output
at the bottom, next to the data section); the input NAND2 dummy sits at the right end of the row
whose output it loads (R1, tap_edge, in sdl with its MIM above; R0, tap_data, in sdl_dq with the
master inverter). Pins: in at the left edge, selects and the enable at the
bottom edge, the selectors' outputs at the right edge, vdd and vss as met3 straps at both ends.

Run as a script to write build/gds/sdl_taps.gds and build/gds/sdl_dq_taps.gds."""

import sys
from pathlib import Path

import klayout.db as db

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "cells"))

import sdl_gen as gen  # noqa: E402
from geometry import Drawing, Row, LI_W, LICON, M1_W, M2_W, M3_W, SD  # noqa: E402

# PLACES (um)
SLOT = 4.4            # four chain columns at the 1.1 column pitch; the selector's first level at the same
COL = 1.1             # column pitch of inverters (geometry.Row)
TG_GAP = 1.95         # a pass gate's two gate contacts sit left of its diffusion, so it needs more room
TG_C1 = 0.35          # NMOS gate contact, left of the diffusion (licon.14: 0.19 from diffusion)
TG_C2 = 0.85          # PMOS gate contact, further left, so that both gates reach any track on met1
STRAP_W = 1.0         # vdd and vss straps on met3 at both ends
ENTRY_PITCH = 0.8     # select lines' met3 risers: m3.1 0.3 wide, m3.2 0.3 apart, via2 pads 0.36
ROW_GAP = 0.4         # between rows: n well of one row to the p tap of the next

SEL_BANDS = (1.5, 5.0)     # NMOS and PMOS bands of the selector rows: the master dummy's inverter is
                           # one finger of 1.5 / 5.0; both selector rows alike
CHAIN_BANDS = (gen.TAP_BUF[0], gen.TAP_BUF[1])

# Selector row tracks (met2, y above the row's bottom); 0.5 apart, so via pads on neighbouring
# tracks keep m2.2 and m1.2. The four r0 tracks lie between s2 and s2b, which run the whole
# selector, so that each has a neighbour on both sides along its length and all four carry
# the same wire.
TRACK = {
    "m0": 0.85, "s0": 1.35, "s0b": 1.85, "tapin": 2.35, "s1": 2.85, "s1b": 3.35, "s2": 3.85,
    "r0_0": 4.35, "r0_1": 4.85, "r0_2": 5.35, "r0_3": 5.85, "s2b": 6.35, "r1": 6.85, "y": 7.35,
    "en": 7.85, "nand": 8.35,
}
CHAIN_TAP_DY = 1.0   # the tap buffer's via to met3, above the bottom of the PMOS band
XS = SD - 0.055 - LICON / 2          # a device's left contact column from its diffusion edge
XD = SD + 0.15 + 0.055 + LICON / 2   # its right contact column (l = 0.15)


def pin_m1(x, y0, y1=None):
    return ("m1", x, y0, y0 if y1 is None else y1)


def pin_li(x, y0, y1):
    return ("li", x, y0, y1)


def connect(d, y, pins, x_extra=()):
    """Join pins on a met2 track at y: each pin reaches the track on met1 (from li through an
    mcon first) and a via1; the track spans all pins and the extra x (met3 risers, pins)."""
    xs = [p[1] for p in pins] + list(x_extra)
    d.hwire("m2", min(xs), max(xs), y, M2_W)
    for layer, x, lo, hi in pins:
        yc = min(max(y, lo), hi)
        if layer == "li":
            d.mcon(x, yc)
        if abs(yc - y) > 1e-6:
            d.vwire("m1", x, yc, y, M1_W)
        d.via1(x, y)


def inverter(row, x, wn, wp):
    out = row.pair(x, wn, wp)
    return {"a": pin_m1(*out["gn_m1"]), "y": pin_m1(out["nd"][0], out["nd"][1], out["pd"][1])}


def tgate(d, row, x, wn, wp):
    """A transmission gate on one column: NMOS below, PMOS above, gates contacted left of the
    diffusion (NMOS at TG_C1, PMOS at TG_C2), so that both terminals join on li straight through
    the gap between the bands. Terminal a is the left column, y the right one."""
    n = d.mos("n", x, row.y_n, wn, body=False)
    p = d.mos("p", x, row.y_p, wp, body=False)
    xg, l = n["xg"], n["l"]
    xc1, xc2 = x - TG_C1, x - TG_C2
    d.rect("poly", xg, row.y_n + wn, xg + l, row.y_g1 + 0.075)
    d.rect("poly", xc1, row.y_g1 - 0.075, xg + l, row.y_g1 + 0.075)
    d.poly_contact(xc1, row.y_g1)
    d.mcon(xc1, row.y_g1)
    d.rect("poly", xg, row.y_g2 - 0.075, xg + l, row.y_p)
    d.rect("poly", xc2, row.y_g2 - 0.075, xg + l, row.y_g2 + 0.075)
    d.poly_contact(xc2, row.y_g2)
    d.mcon(xc2, row.y_g2)
    lo_a, hi_a = n["source"][0], p["source"][1]
    lo_y, hi_y = n["drain"][0], p["drain"][1]
    d.rect("li", n["xs"] - LI_W / 2, lo_a, n["xs"] + LI_W / 2, hi_a)
    d.rect("li", n["xd"] - LI_W / 2, lo_y, n["xd"] + LI_W / 2, hi_y)
    return {"a": pin_li(n["xs"], lo_a + 0.1, hi_a - 0.1), "y": pin_li(n["xd"], lo_y + 0.1, hi_y - 0.1),
            "gn": pin_m1(xc1, row.y_g1), "gp": pin_m1(xc2, row.y_g2), "xs": n["xs"]}


def tap_stack(d, x, y):
    """li up to met3 at (x, y): where a tap wire meets a first-level pass gate."""
    d.mcon(x, y)
    d.via1(x, y)
    d.via2(x, y)


class Selector:
    """One sdl_mux8: three select inverters at the left, the eight first-level pass gates at the
    slot pitch (tap t's gate input at x_tap(t)), an inverter between each pair, and the second and
    third levels to the right. Keeps its tracks, its taps' x and its output pins."""

    def __init__(self, d, row, x_inv, x_tg0, entries):
        self.d, self.row = d, row
        y0 = row.y0
        T = {k: y0 + v for k, v in TRACK.items()}
        self.tracks = T
        pass0, pass1, pass2 = gen.PASS
        buf0, buf1 = gen.MUX_BUF
        sel = [inverter(row, x_inv + k * COL, 0.42, 0.84) for k in range(3)]   # as sdl_gen.mux8()
        tg0 = [tgate(d, row, x_tg0 + t * SLOT, *pass0) for t in range(8)]
        r0 = [inverter(row, x_tg0 + 2 * p * SLOT + COL, *buf0) for p in range(4)]
        x = x_tg0 + 7 * SLOT
        places = {}
        for name, kind in (("1_0a", "tg1"), ("1_0b", "tg1"), ("r1_0", "inv"), ("2a", "tg2"),
                           ("1_1a", "tg1"), ("1_1b", "tg1"), ("r1_1", "inv"), ("2b", "tg2")):
            x += TG_GAP if kind != "inv" else COL
            places[name] = (x, kind)
        dev = {}
        for name, (xp, kind) in places.items():
            if kind == "inv":
                dev[name] = inverter(row, xp, *buf1)
            else:
                dev[name] = tgate(d, row, xp, *(pass1 if kind == "tg1" else pass2))
        self.x_end = x + 0.73
        self.tap_x = [g["xs"] for g in tg0]
        # Tap inputs: an li-to-met3 stack on each first-level gate at the same height.
        for g in tg0:
            tap_stack(d, g["xs"], T["tapin"])
        # Select lines and their complements, from the risers at the left end.
        level_gates = {0: [(g, t % 2) for t, g in enumerate(tg0)],
                       1: [(dev["1_0a"], 0), (dev["1_0b"], 1), (dev["1_1a"], 0), (dev["1_1b"], 1)],
                       2: [(dev["2a"], 0), (dev["2b"], 1)]}
        for bit in range(3):
            # gate "a" of a pair passes on s = 0: NMOS on sb, PMOS on s; gate "b" the other way
            s_pins = [sel[bit]["a"]] + [g["gp"] if side == 0 else g["gn"] for g, side in level_gates[bit]]
            sb_pins = [sel[bit]["y"]] + [g["gn"] if side == 0 else g["gp"] for g, side in level_gates[bit]]
            connect(d, T[f"s{bit}"], s_pins, x_extra=[entries[bit]])
            connect(d, T[f"s{bit}b"], sb_pins)
        # First level: pairs of taps into m0_p and its inverter.
        for p in range(4):
            connect(d, T["m0"], [tg0[2 * p]["y"], tg0[2 * p + 1]["y"], r0[p]["a"]])
        # r0_p to the second level: equal lengths, the nearer ones stretched to the left with the
        # same met2, so that the four pairs of taps see the same wire after their first inverter.
        inputs = [dev["1_0a"]["a"], dev["1_0b"]["a"], dev["1_1a"]["a"], dev["1_1b"]["a"]]
        length = inputs[0][1] - r0[0]["y"][1]
        for p in range(4):
            start = inputs[p][1] - length
            connect(d, T[f"r0_{p}"], [r0[p]["y"], inputs[p]], x_extra=[start])
        connect(d, T["m0"], [dev["1_0a"]["y"], dev["1_0b"]["y"], dev["r1_0"]["a"]])
        connect(d, T["m0"], [dev["1_1a"]["y"], dev["1_1b"]["y"], dev["r1_1"]["a"]])
        connect(d, T["r1"], [dev["r1_0"]["y"], dev["2a"]["a"]])
        connect(d, T["r1"], [dev["r1_1"]["y"], dev["2b"]["a"]])
        self.y_pins = [dev["2a"]["y"], dev["2b"]["y"]]


def nand(d, row, x):
    """The fine section's input NAND2 as a dummy: Pa and Pb (tap and enable PMOS), the enable NMOS
    in four fingers of 1.17 (4.68 in all, wider than the band), then the tap NMOS, whose inner
    terminal meets the fingers' drains on a met1 strap along the NMOS band."""
    wa, wb, wpa = gen.FINE_NAND
    fingers = 4
    cols = {}
    cols["pa"] = row.pair(x, 0, wpa)
    cols["pb"] = row.pair(x + COL, 0, gen.ENABLE_WP)
    nb = [row.pair(x + (2 + k) * COL, round(wb / fingers, 3), 0) for k in range(fingers)]
    na = row.pair(x + 6 * COL, wa, 0, n_to_rail=False)
    y_x = nb[0]["nd"][1]
    d.mcon(na["ns"][0], y_x)
    d.rect("m1", nb[0]["nd"][0] - 0.145, y_x - 0.145, na["ns"][0] + 0.145, y_x + 0.145)
    pins = {
        "tap": [pin_m1(*cols["pa"]["gp_m1"]), pin_m1(*na["gn_m1"])],
        "en": [pin_m1(*cols["pb"]["gp_m1"])] + [pin_m1(*f["gn_m1"]) for f in nb],
        "out": [pin_m1(*cols["pa"]["pd"]), pin_m1(*cols["pb"]["pd"]), pin_m1(*na["nd"])],
    }
    return pins, x + 6 * COL + 0.73


def draw_taps(layout, name, line):
    """Draw the coarse chain, tap buffers and both selectors of `line` ("sdl" or "sdl_dq") as the
    cell `name`. Returns (drawing, pins, box)."""
    if line not in ("sdl", "sdl_dq"):
        raise ValueError(f"unknown line {line!r}")
    d = Drawing(layout, name)
    if line == "sdl":
        names = {"R0": ("data", "seld"), "R1": ("edge", "sele")}
        enable = "en_e"
    else:
        names = {"R0": ("data", "sel"), "R1": ("dummy", "sel")}
        enable = "en"
    outputs = {key: f"tap_{names[key][0]}" for key in names}

    # x plan
    x_vss_l, x_vdd_l = 0.2 + STRAP_W / 2, 1.6 + STRAP_W / 2
    entries = [3.4 + k * ENTRY_PITCH for k in range(6)]
    x_inv = entries[-1] + 0.8
    x_tg0 = x_inv + 2 * COL + TG_GAP
    x_slot0 = x_tg0 + XS - (COL + XD)             # tap buffer's drain right over the gate input
    x_chain_end = x_slot0 + 8 * SLOT + 0.73     # after the dummy inverter
    # right end: selector, NAND2, master inverter, straps
    sel_w = SEL_BANDS
    h_sel = 0.7 + sel_w[0] + 0.4 + 0.7 + 0.5 + sel_w[1] + 0.45 + 0.5
    y_r0 = 0.05                                   # the p tap's implant reaches 0.025 below a row
    y_r1 = y_r0 + h_sel + ROW_GAP
    y_r2 = y_r0 + 2 * h_sel + 2 * ROW_GAP
    x_nand = selector_end(x_tg0) + COL
    x_master = x_nand + 7 * COL
    x_rows_end = x_master + 0.73 + 0.6
    x_vss_r = x_rows_end + 0.6 + STRAP_W / 2
    x_vdd_r = x_vss_r + 1.4
    width = x_vdd_r + STRAP_W / 2 + 0.2
    rows = {"R0": Row(d, 0.2, y_r0, width - 0.4, *sel_w), "R1": Row(d, 0.2, y_r1, width - 0.4, *sel_w)}
    chain_width = x_chain_end + 0.8 - 0.2
    rows["R2"] = Row(d, 0.2, y_r2, chain_width, *CHAIN_BANDS)
    height = rows["R2"].top

    pins = {}
    sels = {}
    # sdl: each selector has its own three risers; sdl_dq: both take sel0..2 from the same risers
    risers = {"R0": entries[:3], "R1": entries[3:] if line == "sdl" else entries[:3]}
    for key in ("R0", "R1"):
        sels[key] = Selector(d, rows[key], x_inv, x_tg0, risers[key])

    # CHAIN ROW
    r2 = rows["R2"]
    wn, wp = gen.COARSE_WN, gen.COARSE_WP
    prev = None
    for t in range(8):
        xs = x_slot0 + t * SLOT
        ca = inverter(r2, xs, wn, wp)
        tb = inverter(r2, xs + COL, *gen.TAP_BUF)
        cb = inverter(r2, xs + 2 * COL, wn, wp)
        tm = inverter(r2, xs + 3 * COL, *gen.TAP_BUF)
        if prev is None:
            connect(d, r2.y_g1, [ca["a"]], x_extra=[M2_W / 2])
            d.label("m2", 0.1, r2.y_g1, "in")
            pins["in"] = ("m2", 0.1, r2.y_g1)
        else:
            connect(d, r2.y_g1, prev + [ca["a"]])
        connect(d, r2.y_g1, [ca["y"], tb["a"], cb["a"]])
        prev = [cb["y"], tm["a"]]
        # tap wire: from the buffer's drain straight down to both selectors' first-level gates
        x_tap = tb["y"][1]
        assert abs(x_tap - sels["R0"].tap_x[t]) < 1e-6
        y_top = r2.y_p + CHAIN_TAP_DY
        d.via1(x_tap, y_top)
        d.via2(x_tap, y_top)
        d.vwire("m3", x_tap, sels["R0"].tracks["tapin"], y_top, M3_W)
    dummy = inverter(r2, x_slot0 + 8 * SLOT, wn, wp)
    connect(d, r2.y_g1, prev + [dummy["a"]])

    # SELECT RISERS AND BOTTOM PINS
    y_pin = 0.25
    for key in ("R0", "R1"):
        sel = sels[key]
        prefix = names[key][1]
        for bit in range(3):
            x = risers[key][bit]
            y_t = sel.tracks[f"s{bit}"]
            d.via2(x, y_t)
            d.via2(x, y_pin)
            d.vwire("m3", x, y_pin, y_t, M3_W)
            net = f"{prefix}{bit}"
            d.label("m2", x, y_pin, net)
            pins[net] = ("m2", x, y_pin)

    # OUTPUTS, THE NAND2 DUMMY AND THE MASTER DUMMY
    # The data selector is R0 in both lines, so that its tap wires, place and output track are
    # the same in sdl and sdl_dq. The input NAND2 dummy sits at the right end of the row whose
    # output it loads: R1 (tap_edge) in sdl, R0 (tap_data) in sdl_dq, at the same x.
    x_right = width
    nand_key = "R1" if line == "sdl" else "R0"
    nrow = rows[nand_key]
    TN = sels[nand_key].tracks
    nand_pins, _ = nand(d, nrow, x_nand)
    for key in ("R0", "R1"):
        out = outputs[key]
        y_out = sels[key].tracks["y"]
        extra = nand_pins["tap"] if key == nand_key else []
        if out == "tap_dummy":
            # a wire only, brought to the right edge as the edge tap is in sdl, so that the
            # assembly runs it beside the data tap as the strobe line's edge tap runs
            connect(d, y_out, sels[key].y_pins, x_extra=[x_right - M2_W / 2])
            d.label("m2", x_right - 0.1, y_out, out)
            pins[out] = ("m2", x_right - 0.1, y_out)
            continue
        connect(d, y_out, sels[key].y_pins + extra, x_extra=[x_right - M2_W / 2])
        d.label("m2", x_right - 0.1, y_out, out)
        pins[out] = ("m2", x_right - 0.1, y_out)
    x_en = x_nand + 1.5 * COL + 0.3
    connect(d, TN["en"], nand_pins["en"], x_extra=[x_en])
    d.via2(x_en, TN["en"])
    d.via2(x_en, y_pin)
    d.vwire("m3", x_en, y_pin, TN["en"], M3_W)
    d.label("m2", x_en, y_pin, enable)
    pins[enable] = ("m2", x_en, y_pin)
    if line == "sdl_dq":
        master = inverter(nrow, x_master, gen.FINE_WN, gen.FINE_WP)
        connect(d, TN["nand"], nand_pins["out"] + [master["a"]])
    else:
        # MIM on tapdummy above R1's right end, clear of the rows (capm.10); its bottom plate
        # joins the right vss strap on met3, its top plate comes down on met4 to the NAND2's output.
        side = gen.TAPDUMMY_SIDE
        x_cap = x_vss_r - STRAP_W / 2 - 0.3 - side
        y_cap = nrow.top + 0.8
        cx, cy = d.mim(x_cap, y_cap, side)
        d.rect("m3", x_cap + side, y_cap - 0.14, x_vss_r, y_cap + side + 0.14)
        x_stack = cx
        connect(d, TN["nand"], nand_pins["out"], x_extra=[x_stack])
        d.via2(x_stack, TN["nand"])
        d.via3(x_stack, TN["nand"])
        d.square("m3", x_stack, TN["nand"], 0.55)   # m3.6: 0.24 um2 at least
        d.vwire("m4", x_stack, TN["nand"], cy, 0.4)
        height = max(height, y_cap + side + 0.4)

    # SUPPLY STRAPS at both ends, joined to every row's rails
    for x_s, net, rows_here in ((x_vss_l, "vss", rows.values()), (x_vdd_l, "vdd", rows.values()),
                                (x_vss_r, "vss", (rows["R0"], rows["R1"])),
                                (x_vdd_r, "vdd", (rows["R0"], rows["R1"]))):
        top = height if x_s < x_inv else (rows["R1"].top if net == "vdd" else height)
        d.rect("m3", x_s - STRAP_W / 2, 0.0, x_s + STRAP_W / 2, top)
        for row in rows_here:
            y = row.y_vss if net == "vss" else row.y_vdd
            for dx in (-0.3, 0.3):
                d.via1(x_s + dx, y)
                d.via2(x_s + dx, y)
        y_l = rows["R0"].y_vss if net == "vss" else rows["R0"].y_vdd
        side_name = "l" if x_s < x_inv else "r"
        d.label("m3", x_s, y_l, net)
        pins[f"{net}_{side_name}"] = ("m3", x_s, y_l)
        pins.setdefault(net, ("m3", x_s, y_l))
    d.rect("boundary", 0, 0, width, height)
    return d, pins, (0.0, 0.0, width, height)


def selector_end(x_tg0):
    """The x where a selector drawn from x_tg0 ends (same arithmetic as Selector)."""
    x = x_tg0 + 7 * SLOT
    for kind in ("tg1", "tg1", "inv", "tg2", "tg1", "tg1", "inv", "tg2"):
        x += TG_GAP if kind != "inv" else COL
    return x + 0.73


def main():
    out = HERE.parent / "build" / "gds"
    out.mkdir(parents=True, exist_ok=True)
    for line, cell in (("sdl", "sdl_taps"), ("sdl_dq", "sdl_dq_taps")):
        layout = db.Layout()
        layout.dbu = 0.001
        _, pins, box = draw_taps(layout, cell, line)
        layout.write(str(out / f"{cell}.gds"))
        w, h = box[2] - box[0], box[3] - box[1]
        print(f"{cell}: {w:.2f} x {h:.2f} um, {w * h:.0f} um2, pins {sorted(pins)}")


if __name__ == "__main__":
    main()
