"""Drawing primitives on the SKY130 layers for the delay lines' layout: rectangles, contacts and
via stacks, and one MOSFET at a time, with the kit's design rules written beside the numbers that
they set. Units are um; the database unit is 1 nm."""

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44),
    "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "boundary": (235, 4),
}
LABELS = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

# RULES (um)
GATE_EXT = 0.13        # poly.8: poly past diffusion
SD = 0.29              # source or drain: licon.11 0.055 to the gate, 0.17 contact, 0.065 diff past it
LICON = 0.17           # licon.1
LICON_PITCH = 0.34     # licon.2 spacing 0.17
DIFF_ENC = 0.06        # licon.5a 0.04, 0.06 here on every side so either direction holds licon.5c
POLY_ENC = 0.08        # licon.8 0.05, licon.8a 0.08: 0.08 on every side
NPC_ENC = 0.1          # npc.5
IMPLANT_ENC = 0.125    # nsd.5a / psd.5a
NWELL_ENC = 0.18       # difftap.8, difftap.10
MCON = 0.17            # ct.1
MCON_PITCH = 0.36      # ct.2 spacing 0.19
M1_ENC = 0.06          # m1.4 0.03, m1.5 0.06: 0.06 on every side
VIA = 0.15             # via.1a
VIA_M1_ENC = 0.085     # via.4a 0.055, via.5a 0.085
VIA_M2_ENC = 0.085     # m2.4 0.055, m2.5 0.085
VIA2 = 0.2             # via2.1a
VIA2_M2_ENC = 0.085    # via2.4 0.04, via2.4a 0.085
VIA2_M3_ENC = 0.065    # m3.4
VIA3 = 0.2             # via3.1
VIA3_M3_ENC = 0.09     # via3.4 0.06, via3.5 0.09
VIA3_M4_ENC = 0.065    # m4.3
LI_W = 0.17            # li.1
M1_W = 0.14            # m1.1
M2_W = 0.14            # m2.1
M3_W = 0.3             # m3.1
M4_W = 0.3             # m4.1
CAPM_M3_ENC = 0.14     # capm.3
CAPM_TO_M3 = 1.34      # capm.11: unrelated metal3


def nm(value):
    return int(round(value * 1000))


class Drawing:
    """A cell under construction: shapes by layer name, labels, and subcell placements."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.name = name

    def layer(self, name):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype)

    def rect(self, layer, x0, y0, x1, y1):
        if x1 < x0:
            x0, x1 = x1, x0
        if y1 < y0:
            y0, y1 = y1, y0
        self.cell.shapes(self.layer(layer)).insert(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))

    def square(self, layer, x, y, side):
        self.rect(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def label(self, layer, x, y, text):
        number, datatype = LABELS[layer]
        target = self.layout.layer(number, datatype)
        self.cell.shapes(target).insert(db.Text(text, db.Trans(nm(x), nm(y))))

    def place(self, child, x, y, mirror_x=False, mirror_y=False):
        """Place a Drawing's cell at (x, y); mirror_x flips left to right about the origin."""
        if mirror_x and mirror_y:
            trans = db.Trans(db.Trans.R180, db.Vector(nm(x), nm(y)))
        elif mirror_x:
            trans = db.Trans(db.Trans.M90, db.Vector(nm(x), nm(y)))
        elif mirror_y:
            trans = db.Trans(db.Trans.M0, db.Vector(nm(x), nm(y)))
        else:
            trans = db.Trans(db.Vector(nm(x), nm(y)))
        self.cell.insert(db.CellInstArray(child.cell.cell_index(), trans))

    # CONTACTS AND VIAS
    def licons(self, x, y0, y1):
        """A column of diffusion contacts centred on x within [y0, y1] (diff edges), with li."""
        span = y1 - y0 - 2 * DIFF_ENC
        count = max(1, int((span - LICON) // LICON_PITCH) + 1)
        used = LICON + (count - 1) * LICON_PITCH
        start = y0 + (y1 - y0 - used) / 2
        for index in range(count):
            yc = start + index * LICON_PITCH
            self.rect("licon", x - LICON / 2, yc, x + LICON / 2, yc + LICON)
        # li.5: 0.08 past the end contacts lengthwise
        self.rect("li", x - LI_W / 2, start - 0.08, x + LI_W / 2, start + used + 0.08)
        return start - 0.08, start + used + 0.08

    def mcon(self, x, y, m1=True):
        """li to met1 at (x, y): a contact with li and met1 pads around it."""
        self.square("mcon", x, y, MCON)
        self.rect("li", x - LI_W / 2, y - MCON / 2 - 0.08, x + LI_W / 2, y + MCON / 2 + 0.08)
        if m1:
            self.square("m1", x, y, MCON + 2 * M1_ENC)

    def via1(self, x, y):
        self.square("via", x, y, VIA)
        self.square("m1", x, y, VIA + 2 * VIA_M1_ENC)
        self.square("m2", x, y, VIA + 2 * VIA_M2_ENC)

    def via2(self, x, y):
        self.square("via2", x, y, VIA2)
        self.square("m2", x, y, VIA2 + 2 * VIA2_M2_ENC)
        self.square("m3", x, y, VIA2 + 2 * VIA2_M3_ENC + 0.03)

    def via3(self, x, y):
        self.square("via3", x, y, VIA3)
        self.square("m3", x, y, VIA3 + 2 * VIA3_M3_ENC)
        self.square("m4", x, y, VIA3 + 2 * VIA3_M4_ENC + 0.03)

    def stack(self, x, y, bottom, top):
        """Vias from layer bottom up to layer top at (x, y): li, m1, m2, m3, m4."""
        order = ["li", "m1", "m2", "m3", "m4"]
        for lower in order[order.index(bottom):order.index(top)]:
            {"li": self.mcon, "m1": self.via1, "m2": self.via2, "m3": self.via3}[lower](x, y)

    # WIRES
    def hwire(self, layer, x0, x1, y, width):
        self.rect(layer, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)

    def vwire(self, layer, x, y0, y1, width):
        self.rect(layer, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)

    # DEVICES
    def mos(self, kind, x, y, w, l=0.15, body=True):
        """One transistor with a vertical gate: diffusion from x to x + 2*SD + l, from y to y + w.
        Returns the x of the source (left) and drain (right) contact columns, the gate's x span
        and the li spans. The caller draws the gate's poly beyond the diffusion and its contact,
        and the well (body=True draws the implant only)."""
        x_gate = x + SD
        self.rect("diff", x, y, x + 2 * SD + l, y + w)
        self.rect("poly", x_gate, y - GATE_EXT, x_gate + l, y + w + GATE_EXT)
        xs = x + SD - 0.055 - LICON / 2
        xd = x_gate + l + 0.055 + LICON / 2
        source = self.licons(xs, y, y + w)
        drain = self.licons(xd, y, y + w)
        implant = "nsdm" if kind == "n" else "psdm"
        if body:
            self.rect(implant, x - IMPLANT_ENC, y - IMPLANT_ENC, x + 2 * SD + l + IMPLANT_ENC,
                      y + w + IMPLANT_ENC)
        return {"xs": xs, "xd": xd, "xg": x_gate, "l": l, "source": source, "drain": drain,
                "y0": y, "y1": y + w}

    def poly_contact(self, x, y):
        """A gate contact centred at (x, y): poly pad, licon, npc and li."""
        self.square("licon", x, y, LICON)
        self.square("poly", x, y, LICON + 2 * POLY_ENC)
        self.square("npc", x, y, LICON + 2 * NPC_ENC)
        self.rect("li", x - LI_W / 2, y - LICON / 2 - 0.08, x + LI_W / 2, y + LICON / 2 + 0.08)

    def mim(self, x, y, side, top_via_rows=None):
        """A cap_mim_m3_1 of side x side with its lower left corner at (x, y): capm over its met3
        plate (capm.3) and via3 contacts to met4 on the top plate (capm.4 0.08 + via3.4)."""
        self.rect("capm", x, y, x + side, y + side)
        self.rect("m3", x - CAPM_M3_ENC, y - CAPM_M3_ENC, x + side + CAPM_M3_ENC, y + side + CAPM_M3_ENC)
        inner = side - 2 * 0.2
        count = max(1, int((inner - VIA3) // 0.4) + 1)
        used = VIA3 + (count - 1) * 0.4
        start = (side - used) / 2
        for i in range(count):
            for j in range(count):
                self.rect("via3", x + start + i * 0.4, y + start + j * 0.4,
                          x + start + i * 0.4 + VIA3, y + start + j * 0.4 + VIA3)
        self.rect("m4", x + start - 0.065, y + start - 0.065, x + start + used + 0.065,
                  y + start + used + 0.065)
        return x + side / 2, y + side / 2


class Row:
    """A row of transistors between a vss rail (bottom, met1 over a p tap) and a vdd rail (top,
    met1 over an n tap in the row's n well). NMOS sit on y_n, PMOS on y_p; gate contacts sit in
    the gap at y_g1 (shared gates and split NMOS gates) and y_g2 (split PMOS gates). All y values
    are absolute. A device column is 0.73 um wide for l = 0.15 and columns sit at least 1.1 apart,
    so that a gate's met1 access pad clears the drain strap of the column to its left."""

    TAP_PITCH = 0.72

    def __init__(self, d, x0, y0, width, wn_max, wp_max):
        self.d, self.x0, self.y0, self.width = d, x0, y0, width
        self.y_n = y0 + 0.7                       # difftap.3 0.27 above the p tap
        self.y_g1 = self.y_n + wn_max + 0.4       # licon.14: 0.19 from the poly contact to diffusion
        self.y_g2 = self.y_g1 + 0.7               # npc.2: 0.27 between the two gate pads' npc
        self.y_p = self.y_g2 + 0.5
        self.y_vss = y0 + 0.24
        self.y_vdd = self.y_p + wp_max + 0.45     # difftap.3 0.27 below the n tap
        self.top = self.y_vdd + 0.5               # difftap.10 n well 0.18 past the n tap
        x1 = x0 + width
        # vss rail over a p tap
        d.rect("m1", x0, y0, x1, y0 + 0.48)
        d.rect("tap", x0 + 0.2, y0 + 0.1, x1 - 0.2, y0 + 0.38)
        d.rect("psdm", x0 + 0.075, y0 - 0.025, x1 - 0.075, y0 + 0.505)
        d.rect("li", x0 + 0.2, self.y_vss - 0.165, x1 - 0.2, self.y_vss + 0.165)
        # vdd rail over an n tap
        d.rect("m1", x0, self.y_vdd - 0.24, x1, self.y_vdd + 0.24)
        d.rect("tap", x0 + 0.2, self.y_vdd - 0.14, x1 - 0.2, self.y_vdd + 0.14)
        d.rect("nsdm", x0 + 0.075, self.y_vdd - 0.265, x1 - 0.075, self.y_vdd + 0.265)
        d.rect("li", x0 + 0.2, self.y_vdd - 0.165, x1 - 0.2, self.y_vdd + 0.165)
        d.rect("nwell", x0 - 0.2, self.y_p - 0.3, x1 + 0.2, self.top)
        # implants as bands over the whole row, so that neighbouring devices share them (nsd.1)
        d.rect("nsdm", x0 + 0.075, self.y_n - IMPLANT_ENC, x1 - 0.075, self.y_n + wn_max + IMPLANT_ENC)
        d.rect("psdm", x0 + 0.075, self.y_p - IMPLANT_ENC, x1 - 0.075, self.y_p + wp_max + IMPLANT_ENC)
        count = int((width - 0.8) // self.TAP_PITCH) + 1
        start = x0 + (width - (count - 1) * self.TAP_PITCH) / 2
        for index in range(count):
            x = start + index * self.TAP_PITCH
            for y in (self.y_vss, self.y_vdd):
                d.square("licon", x, y, LICON)
                d.mcon(x, y)

    def pair(self, x, wn, wp, l=0.15, split=False, n_to_rail=True, p_to_rail=True, join=True,
             ln=None, lp=None):
        """An NMOS (wn, or none if 0) and a PMOS (wp, or none if 0) with their gates on one column at
        x (diffusion's left edge). Sources (left) go to the rails on li when asked; drains (right)
        get a met1 pad each, joined by a met1 strap when join. Returns the two devices' contact
        points and the gate contact points."""
        d = self.d
        ln = ln or l
        lp = lp or l
        out = {}
        if wn:
            n = d.mos("n", x, self.y_n, wn, ln, body=False)
            out["n"] = n
            gate_x = n["xg"] + ln / 2
            d.rect("poly", n["xg"], self.y_n, n["xg"] + ln, self.y_g1)
            d.poly_contact(gate_x, self.y_g1)
            out["gn"] = (gate_x, self.y_g1)
            if n_to_rail:
                d.rect("li", n["xs"] - LI_W / 2, self.y_vss, n["xs"] + LI_W / 2, self.y_n + 0.3)
            out["nd"] = (n["xd"], self.y_n + wn / 2)
            out["ns"] = (n["xs"], self.y_n + wn / 2)
            d.mcon(*out["nd"])
        if wp:
            p = d.mos("p", x, self.y_p, wp, lp, body=False)
            out["p"] = p
            gate_x = p["xg"] + lp / 2
            if split or not wn:
                d.rect("poly", p["xg"], self.y_g2, p["xg"] + lp, self.y_p)
                d.poly_contact(gate_x, self.y_g2)
                out["gp"] = (gate_x, self.y_g2)
            else:
                d.rect("poly", p["xg"], self.y_g1, p["xg"] + lp, self.y_p)
                out["gp"] = out["gn"]
            if p_to_rail:
                d.rect("li", p["xs"] - LI_W / 2, self.y_p + wp - 0.3, p["xs"] + LI_W / 2, self.y_vdd)
            out["pd"] = (p["xd"], self.y_p + wp / 2)
            out["ps"] = (p["xs"], self.y_p + wp / 2)
            d.mcon(*out["pd"])
        # Gate access on met1 at the diffusion's left edge, clear of the drain strap: li from the
        # gate pad leftwards, an mcon and a met1 pad (the column to the left must sit 1.1 um away).
        for key in ("gn", "gp"):
            if key in out and key + "_m1" not in out:
                gx, gy = out[key]
                d.hwire("li", x, gx, gy, LI_W)
                d.mcon(x, gy)
                out[key + "_m1"] = (x, gy)
                if key == "gn" and out.get("gp") == out["gn"]:
                    out["gp_m1"] = (x, gy)
        if join and wn and wp:
            d.vwire("m1", out["nd"][0], out["nd"][1], out["pd"][1], MCON + 2 * M1_ENC)
        return out
