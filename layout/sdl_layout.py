"""Draw the strobe delay line `sdl` and the DQ line `sdl_dq` from the same blocks, and write
build/gds/sdl.gds and build/gds/sdl_dq.gds.

Floorplan of sdl, left to right: the coarse chain, tap buffers and both tap selectors (taps.py);
the three fine sections stacked, data at the bottom, edge in the middle and master at the top
(fine.py), their columns aligned so that every code line runs straight down to the bottom edge;
the master phase detector (detector.py). sdl_dq is the same taps block with its own selectors, one
data section, and the detector's input dummy. The logic's lines (selects, enables, codes,
detector outputs) all leave at the bottom edge."""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))

from geometry import Drawing, M3_W, M2_W  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "build" / "gds"

from fine import draw_fine, STAGES, UNITS  # noqa: E402
from taps import draw_taps  # noqa: E402
from detector import draw_detector, draw_dq_out  # noqa: E402

SECTION_ORDER = ["data", "edge", "master"]       # bottom to top
CODE = {"data": "fd", "edge": "fe", "master": "fm"}
ENABLE = {"data": "en_d", "edge": "en_e", "master": "en_m"}
LEVEL = 0.28            # jog levels: met2 0.14 wide, 0.14 apart (m2.1, m2.2)
GAP_MARGIN = 0.3        # from a section's edge to the first jog level
TRACK = 0.8             # channel tracks on met3: 0.3 wide (m3.1), via2 pads 0.36, 0.3 apart (m3.2)
BOTTOM = -1.2           # the bottom edge, where the logic's lines leave on met3 or met2
RISER = 0.4             # met4 supply risers, two to a section end in its 1.2 um pads (m4.2 0.3 apart)
BUS = 2.0               # met3 supply buses along the top


def code_name(prefix, unit):
    return f"{prefix}{unit}" if unit <= UNITS else None


def slot_units(column):
    """The units of stage column `column` (0-based), slot by slot, as fine.units_of gives them."""
    return [column + 1 + STAGES * slot for slot in range(4)]


def pass_plan(order):
    """Pass-track names of each section, bottom to top: a section carries, column by column, the
    code lines of the sections above it, nearest first."""
    plan = {}
    for index, section in enumerate(order):
        above = order[index + 1:]
        plan[section] = [[code_name(CODE[name], unit) for name in above for unit in slot_units(column)]
                         for column in range(STAGES)]
    return plan


def at(pin, x0, y0):
    layer, x, y = pin
    return x0 + x, y0 + y


def m2_to_m3(d, x, y):
    d.via2(x, y)


def jog_gap(d, upper, lower, plan):
    """Bring the code lines that leave the bottom of the upper section (its own lines and its pass
    tracks) onto the lower section's pass tracks, in the gap between the two, on met2 alone. The
    lines keep their left-to-right order, so a staircase with the rightmost line on the highest
    level crosses nothing."""
    up_name, up_pins, ux, uy = upper
    low_name, low_pins, lx, ly, low_top = lower
    for column in range(STAGES):
        sources = []
        for unit in slot_units(column):
            if f"f{unit}" in up_pins:
                sources.append((at(up_pins[f"f{unit}"], ux, uy)[0], f"{CODE[up_name]}{unit}"))
        for net in plan[up_name][column]:
            if net is not None:
                sources.append((at(up_pins[f"{net}@bottom"], ux, uy)[0], net))
        targets = {net: at(low_pins[f"{net}@top"], lx, ly)[0]
                   for net in plan[low_name][column] if net is not None}
        for level, (x_src, net) in enumerate(sorted(sources)):
            x_tgt = targets.pop(net)
            y = ly + low_top + GAP_MARGIN + LEVEL * level
            d.vwire("m2", x_src, y, uy, 0.14)
            d.hwire("m2", x_src, x_tgt, y, 0.14)
            d.vwire("m2", x_tgt, ly + low_top, y, 0.14)
        assert not targets, f"pass tracks with no line in column {column}: {targets}"


def stub(d, x_track, point):
    """A met3 channel track at x_track to a met2 pin at point: via2 on the track, met2 across."""
    x, y = point
    d.via2(x_track, y)
    d.hwire("m2", x_track, x, y, 0.14)


def output_route(d, source, target, x_track):
    """A section's output (met2 at its right edge) to a detector input (met2 at the block's left
    edge): straight across on met2 when level, else over a met3 track at x_track."""
    if abs(target[1] - source[1]) < 1e-6:
        d.hwire("m2", source[0], target[0], source[1], 0.14)
        return
    d.hwire("m2", source[0], x_track, source[1], 0.14)
    d.via2(x_track, source[1])
    d.vwire("m3", x_track, source[1], target[1], 0.3)
    stub(d, x_track, target)


def riser(d, x, ys, y_top):
    """A met4 supply riser at x from the lowest of its blocks' met3 pads up to the met3 bus at
    y_top, with a via3 on every pad it passes and on the bus."""
    d.rect("m4", x - RISER / 2, min(ys) - 0.3, x + RISER / 2, y_top + 0.3)
    for y in list(ys) + [y_top]:
        d.square("via3", x, y, 0.2)
        d.square("m3", x, y, 0.38)


def buses(d, x0, x1, y):
    """vss and vdd buses on met3 above every block, and the y of each."""
    y_vss, y_vdd = y + BUS / 2, y + BUS + 0.6 + BUS / 2
    d.rect("m3", x0, y_vss - BUS / 2, x1, y_vss + BUS / 2)
    d.rect("m3", x0, y_vdd - BUS / 2, x1, y_vdd + BUS / 2)
    d.label("m3", x0 + 1, y_vss, "vss")
    d.label("m3", x0 + 1, y_vdd, "vdd")
    return {"vss": y_vss, "vdd": y_vdd}


def strap_risers(d, pins, x0, y0, bus_y):
    """Risers from a block's vertical met3 supply straps, at the straps' pins (vss and vdd at the
    left, and the right end's), up to the buses."""
    for key, pin in pins.items():
        net = key.split("_")[0]
        if net in ("vss", "vdd") and key not in ("vss_l", "vdd_l"):
            x, y = at(pin, x0, y0)
            riser(d, x, [y], bus_y[net])


def a_span(sections):
    return sections["master"][2] - sections["data"][2]


def place_taps(d, layout, line, name):
    taps, pins, box = draw_taps(layout, name, line)
    d.place(taps, 0, 0)
    return pins, box


def draw_sdl(layout):
    d = Drawing(layout, "sdl")
    # TAPS at the left, from y = 0
    t_pins, t_box = place_taps(d, layout, "sdl", "sdl_taps")
    # SECTIONS, stacked with the jog gaps between them
    plan = pass_plan(SECTION_ORDER)
    x_sec = t_box[2] + 0.5 + 5 * TRACK + 0.5
    sections, y = {}, 0.0
    for index, name in enumerate(SECTION_ORDER):
        cell, pins, box = draw_fine(layout, f"sdl_section_{name}", 4 * (2 - index), plan[name])
        if index:
            lines = 4 * (3 - index)           # the lines that leave the section above through this gap
            y += 2 * GAP_MARGIN + LEVEL * (lines - 1) + 0.14
        d.place(cell, x_sec, y)
        sections[name] = (pins, box, y)
        y += box[3]
    for lower, upper in zip(SECTION_ORDER, SECTION_ORDER[1:]):
        lp, lb, ly = sections[lower]
        up, ub, uy = sections[upper]
        jog_gap(d, (upper, up, x_sec, uy), (lower, lp, x_sec, ly, lb[3]), plan)
    top = y
    assert abs(a_span(sections) - SECTION_SPAN) < 1e-6, a_span(sections)
    # CODE LINES at the bottom edge: the data section's own lines and its pass tracks
    dp, db_, dy = sections["data"]
    for unit in range(1, UNITS + 1):
        x, yb = at(dp[f"f{unit}"], x_sec, dy)
        d.label("m2", x, yb, f"fd{unit}")
    for column in plan["data"]:
        for net in column:
            if net is not None:
                x, yb = at(dp[f"{net}@bottom"], x_sec, dy)
                d.label("m2", x, yb, net)
    # LEFT CHANNEL between the taps and the sections, met3 tracks from the bottom edge
    x_t = [t_box[2] + 0.5 + TRACK * (k + 0.5) for k in range(5)]
    track = dict(zip(["en_e", "tap_data", "tap_edge", "en_d", "en_m"], x_t))
    a = {name: at(sections[name][0]["a"], x_sec, sections[name][2]) for name in SECTION_ORDER}
    en = {name: at(sections[name][0]["en"], x_sec, sections[name][2]) for name in SECTION_ORDER}
    # taps outputs onto their tracks
    for net in ("tap_data", "tap_edge"):
        stub(d, track[net], at(t_pins[net], 0, 0))
    d.vwire("m3", track["tap_data"], a["data"][1], a["master"][1], 0.3)
    stub(d, track["tap_data"], a["data"])
    stub(d, track["tap_data"], a["master"])
    # The edge tap's track spans the data tap's whole run as a dead end, so that both taps carry
    # the same met3 (the data tap feeds two sections, the edge tap one).
    d.vwire("m3", track["tap_edge"], a["data"][1], a["master"][1], 0.3)
    stub(d, track["tap_edge"], a["edge"])
    # enables from the bottom edge; en_e also feeds the taps block's dummy NAND2
    for section, net in ENABLE.items():
        d.vwire("m3", track[net], BOTTOM, en[section][1], 0.3)
        stub(d, track[net], en[section])
        d.label("m3", track[net], BOTTOM + 0.2, net)
    xe, ye = at(t_pins["en_e"], 0, 0)
    d.vwire("m2", xe, BOTTOM + 0.4, ye, 0.14)
    d.via2(xe, BOTTOM + 0.4)
    d.hwire("m3", xe, track["en_e"], BOTTOM + 0.4, 0.3)
    # selects and input
    for net in ("seld0", "seld1", "seld2", "sele0", "sele1", "sele2"):
        x, yp = at(t_pins[net], 0, 0)
        d.vwire("m2", x, BOTTOM + 0.1, yp, 0.14)
        d.label("m2", x, BOTTOM + 0.2, net)
    d.label("m2", *at(t_pins["in"], 0, 0), "in")
    # RIGHT: the detector, centred on the edge section's output
    x_end = x_sec + sections["data"][1][2]
    det, det_pins, det_box = draw_detector(layout, "sdl_det")
    y_out = {name: at(sections[name][0]["y"], x_sec, sections[name][2]) for name in SECTION_ORDER}
    x_det = x_end + 0.5 + 2 * TRACK
    y_det = y_out["edge"][1] - det_pins["oute"][2]
    d.place(det, x_det, y_det)
    x_r = x_end + 0.5 + TRACK / 2
    for name, pin in (("data", "outd"), ("edge", "oute"), ("master", "outm")):
        output_route(d, y_out[name], at(det_pins[pin], x_det, y_det), x_r)
    d.label("m2", *y_out["data"], "outd")
    d.label("m2", *y_out["edge"], "oute")
    for net in ("mpd_r", "mpd_f"):
        x, yp = at(det_pins[net], x_det, y_det)
        d.vwire("m2", x, BOTTOM + 0.1, yp, 0.14)
        d.label("m2", x, BOTTOM + 0.2, net)
    # SUPPLIES: met3 buses along the top, met4 risers from every block's ends
    right = x_det + det_box[2]
    bus_y = buses(d, 0.0, right, max(top, y_det + det_box[3]) + 1.0)
    strap_risers(d, t_pins, 0, 0, bus_y)
    strap_risers(d, det_pins, x_det, y_det, bus_y)
    for end in ("", "_right"):
        for net in ("vss", "vdd"):
            ys = [at(sections[name][0][net + end], x_sec, sections[name][2])[1] for name in SECTION_ORDER]
            x = at(sections["data"][0][net + end], x_sec, 0)[0] + (-0.35 if net == "vss" else 0.35)
            riser(d, x, ys, bus_y[net])
    d.rect("boundary", 0, BOTTOM, right, bus_y["vdd"] + BUS / 2)
    return d


# the strobe line's data tap track from the data section's input to the master section's
SECTION_SPAN = 25.98


def draw_sdl_dq(layout):
    d = Drawing(layout, "sdl_dq")
    t_pins, t_box = place_taps(d, layout, "sdl_dq", "sdl_dq_taps")
    x_sec = t_box[2] + 0.5 + 5 * TRACK + 0.5
    cell, pins, box = draw_fine(layout, "sdl_dq_section", 0, None)
    d.place(cell, x_sec, 0)
    for unit in range(1, UNITS + 1):
        d.label("m2", *at(pins[f"f{unit}"], x_sec, 0), f"f{unit}")
    x_t = [t_box[2] + 0.5 + TRACK * (k + 0.5) for k in range(5)]
    a, en = at(pins["a"], x_sec, 0), at(pins["en"], x_sec, 0)
    stub(d, x_t[1], at(t_pins["tap_data"], 0, 0))
    # The tap's track runs as far up as the strobe line's data tap runs to its master section,
    # as a dead end, so that the two lines' data taps carry the same met3.
    d.vwire("m3", x_t[1], a[1], a[1] + SECTION_SPAN, 0.3)
    stub(d, x_t[1], a)
    # The dummy selector's output runs beside the data tap over the same span as the strobe
    # line's edge tap beside its data tap: both lines' data taps then couple to a neighbour that
    # switches with them (the two selectors sit on one tap), and match in delay.
    stub(d, x_t[2], at(t_pins["tap_dummy"], 0, 0))
    d.vwire("m3", x_t[2], a[1], a[1] + SECTION_SPAN, 0.3)
    d.vwire("m3", x_t[0], BOTTOM, en[1], 0.3)
    stub(d, x_t[0], en)
    d.label("m3", x_t[0], BOTTOM + 0.2, "en")
    xe, ye = at(t_pins["en"], 0, 0)
    d.vwire("m2", xe, BOTTOM + 0.4, ye, 0.14)
    d.via2(xe, BOTTOM + 0.4)
    d.hwire("m3", xe, x_t[0], BOTTOM + 0.4, 0.3)
    for net in ("sel0", "sel1", "sel2"):
        x, yp = at(t_pins[net], 0, 0)
        d.vwire("m2", x, BOTTOM + 0.1, yp, 0.14)
        d.label("m2", x, BOTTOM + 0.2, net)
    d.label("m2", *at(t_pins["in"], 0, 0), "in")
    x_end = x_sec + box[2]
    dummy, dummy_pins, dummy_box = draw_dq_out(layout, "sdl_dq_out")
    y_out = at(pins["y"], x_sec, 0)
    x_dummy = x_end + 0.5 + 2 * TRACK
    y_dummy = y_out[1] - dummy_pins["out"][2]
    d.place(dummy, x_dummy, y_dummy)
    output_route(d, y_out, at(dummy_pins["out"], x_dummy, y_dummy), x_end + 0.5 + TRACK / 2)
    d.label("m2", *y_out, "out")
    right = x_dummy + dummy_box[2]
    top = max(t_box[3], box[3], y_dummy + dummy_box[3], a[1] + SECTION_SPAN + 0.3)
    bus_y = buses(d, 0.0, right, top + 1.0)
    strap_risers(d, t_pins, 0, 0, bus_y)
    strap_risers(d, dummy_pins, x_dummy, y_dummy, bus_y)
    for end in ("", "_right"):
        for net in ("vss", "vdd"):
            x, y = at(pins[net + end], x_sec, 0)
            riser(d, x + (-0.35 if net == "vss" else 0.35), [y], bus_y[net])
    d.rect("boundary", 0, BOTTOM, right, bus_y["vdd"] + BUS / 2)
    return d


def main():
    OUTPUT.mkdir(parents=True, exist_ok=True)
    for draw, name in ((draw_sdl, "sdl"), (draw_sdl_dq, "sdl_dq")):
        layout = db.Layout()
        layout.dbu = 0.001
        drawing = draw(layout)
        layout.write(str(OUTPUT / f"{name}.gds"))
        box = drawing.cell.bbox()
        print(f"{name}: {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um, "
              f"{box.width() * box.height() / 1e6:.0f} um2")


if __name__ == "__main__":
    main()
