"""Write cells/sdl.spice, the strobe delay line with its coarse taps and switched-capacitor fine
sections, and cells/sdl_dq.spice, the DQ path's line built from the same pieces.

Both cells are drawn (layout/sdl_layout.py), so neither carries estimated wire loads: the ideal
capacitors that stood for them are gone, and the drawn cells' extraction gives the real wires. The
one load kept is a kit capacitor on outm for the lane's wire outside the cell."""

from pathlib import Path

FOLDER = Path(__file__).resolve().parent
OUTPUT = FOLDER / "sdl.spice"
OUTPUT_DQ = FOLDER / "sdl_dq.spice"

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"

TAPS = 8
SELECT_BITS = 3
UNITS = 255
FINE_STAGES = 64

# Each section is (name, tap it is fed from, thermometer prefix, output, enable).
SECTIONS = [
    ("data", "data", "fd", "outd", "en_d"),
    ("edge", "edge", "fe", "oute", "en_e"),
    ("master", "data", "fm", "outm", "en_m"),
]
SELECTORS = [("data", "seld"), ("edge", "sele")]

# SIZES (um)
# The selector's buffers invert between its three pass gate levels, so a rising input edge
# rises through two levels and falls through one, and the pass gates' PMOS and NMOS sides do not
# cancel by symmetry. TAP_BUF, MUX_BUF, PASS and FINE_IN are sized together for the tap path's
# rise-fall balance; sdl.sp then gives at most 7.0 ps at tap 0 at the four corners (sdl-reach.md).
# The six crossed corners gave 7.4 ps with the 1.22 um unit and 0.42/1.0 cell and were not rerun.
# The unit and the coarse cell set the reach. With N codes per UI and 14 codes of drift room on
# each side, the data code's window of 255 - N - 28 codes must be a third wider than one coarse
# step in codes at every corner. The 1.22 um unit and a 0.42/1.0 cell gave 57 codes against a
# 172 ps step of 59 codes at ff_hot; the 1.28 um unit and the 0.6/1.43 cell give 76 codes
# against 134 ps or 41 codes (sdl-reach.md).
COARSE_WN = 0.6
COARSE_WP = 1.43
TAP_BUF = (1.12, 3.34)
MUX_BUF = [(1.05, 3.18), (1.22, 2.4)]
PASS = [(0.42, 1.04), (1.13, 1.29), (0.42, 1.45)]
FINE_IN = (0.78, 2.62)
# The fine input NAND2 (tap NMOS, enable NMOS, PMOS). The tap NMOS stays near FINE_IN's, since
# each extra um on it slows the tap's fall through the selector's last NMOS pass gate by about
# 25 ps at tt. The enable NMOS is wide so that the series pair pulls down almost as FINE_IN's
# single NMOS did, and the tap NMOS's last 0.06 um makes up the rest. The pull-up is FINE_IN's.
# With 1.56 um on both series NMOS the fall came 23 ps late at tt in sdl.sp.
FINE_NAND = (0.84, 4.68, FINE_IN[1])
ENABLE_WP = 0.42
TAPDUMMY_SIDE = 2.1
OUT = (1.5, 6.0)
FINE_WN = 1.5
FINE_WP = 5.0
UNIT_SIDE = 1.28
SWITCH_W = 0.42
SHORT_W = 0.42
# MASTER DETECTOR
# PD_IN is every inverter that the master and outd pass on their way to a flop's decision, all
# alike. PD_N is the decision stage's series NMOS: wide, so that ma falls within the short overlap
# of db and ckb and the capture point sits at the clock edge. PD_P is its series pull-up, which
# must raise ma between D's rise and the next clock edge: at the minimum 0.42 um it took longer than
# the 300 ps that a master 1.4 UI behind leaves at ss_cold, so both flops read early there and the
# loop would have run away (sdl-master-detector.md).
PD_IN = (0.42, 1.0)
PD_N = 3.0
PD_P = 1.26


def mos(name, drain, gate, source, kind, w, l=0.15, comment=None):
    device, bulk = (NFET, "vss") if kind == "n" else (PFET, "vdd")
    area = round(w * 0.29, 4)
    perimeter = round(2 * (w + 0.29), 4)
    line = (f"X{name} {drain} {gate} {source} {bulk} {device} w={w:g} l={l:g} "
            f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")
    return line + (f" $ {comment}" if comment else "")


def inverter(name, a, y, wn, wp, l=0.15, comment=None):
    return [mos(f"N{name}", y, a, "vss", "n", wn, l, comment),
            mos(f"P{name}", y, a, "vdd", "p", wp, l)]


def transmission_gate(name, a, y, on, off, wn, wp):
    return [mos(f"N{name}", y, on, a, "n", wn),
            mos(f"P{name}", y, off, a, "p", wp)]


def wrap(head, names, tail=""):
    lines, line = [], head
    for item in names:
        if len(line) + len(item) + 1 > 100:
            lines.append(line)
            line = "+"
        line += " " + item
    if tail:
        line += " " + tail
    lines.append(line)
    return lines


# SUBCIRCUIT NAMES
# Each line's file holds its own copies of the shared subcircuits under its own name, so that a
# deck may include both cells and each can be drawn, checked and extracted as a block of its own.

def mux8(cell="sdl"):
    taps = [f"t{index}" for index in range(TAPS)]
    selects = [f"s{bit}" for bit in range(SELECT_BITS)]
    lines = wrap(f".subckt {cell}_mux8", taps + selects + ["y", "vdd", "vss"])
    lines += ["", "* SELECT COMPLEMENTS"]
    for bit in range(SELECT_BITS):
        lines += inverter(f"s{bit}", f"s{bit}", f"s{bit}b", 0.42, 0.84)
    lines += ["", "* PASS GATE TREE",
              "* An inverter after each of the first two levels keeps every pass gate on a short node.",
              "* Every tap passes the same gates, so the select adds no tap-dependent delay."]
    level = taps
    for bit in range(SELECT_BITS):
        merged = []
        for pair in range(len(level) // 2):
            node = "y" if len(level) == 2 else f"m{bit}_{pair}"
            lines += transmission_gate(f"{bit}_{pair}a", level[2 * pair], node, f"s{bit}b", f"s{bit}",
                                       *PASS[bit])
            lines += transmission_gate(f"{bit}_{pair}b", level[2 * pair + 1], node, f"s{bit}", f"s{bit}b",
                                       *PASS[bit])
            if node != "y":
                lines += inverter(f"r{bit}_{pair}", node, f"r{bit}_{pair}", *MUX_BUF[bit])
                node = f"r{bit}_{pair}"
            merged.append(node)
        level = merged
    lines += [f".ends {cell}_mux8", ""]
    return lines


def fine(cell="sdl"):
    codes = [f"f{unit}" for unit in range(1, UNITS + 1)]
    lines = wrap(f".subckt {cell}_fine", ["a", "en", "y", "vdd", "vss"] + codes)
    lines += ["", "* INPUT GATE AND ENABLE",
              "* A NAND2 of the tap and the enable isolates the pass gate tree from the first stage.",
              "* With en low n0 rests high, every stage rests and y rests low, while the tap still",
              "* sees the same gate. The tap drives the NMOS next to n0, so the inner node rests low",
              "* and shares no charge with n0. The sizes keep the chain's rise-fall balance of the",
              "* inverter that the NAND2 replaced (FINE_NAND)."]
    lines.append(mos("Nain", "n0", "a", "xin", "n", FINE_NAND[0],
                     comment="tap side, near FINE_IN's so the tap's load stays"))
    lines.append(mos("Nbin", "xin", "en", "vss", "n", FINE_NAND[1],
                     comment="enable side, wide so the pair pulls down as FINE_IN's NMOS"))
    lines.append(mos("Pain", "n0", "a", "vdd", "p", FINE_NAND[2], comment="FINE_IN's pull-up"))
    lines.append(mos("Pbin", "n0", "en", "vdd", "p", ENABLE_WP,
                     comment="minimum, holds n0 high while parked and adds least drain to n0"))
    lines += ["", "* DELAY STAGES",
              f"* {FINE_STAGES} stages of {FINE_WN:g}/{FINE_WP:g}: about 3.3 ps a code at ff_hot and 10.6 ps at ss_cold.",
              "* A node carries at most 4 units, so with every unit on it settles well within half",
              "* a period at ss_hot. With 32 stages and 8 units a node it did not: a pulse after a",
              "* quiet spell shrank at every stage and died in the master at full code, a first edge",
              "* came late, and the chain amplified the duty error at its input (sdl-fine-stages.md).",
              "* The pull-up of 3.3 times the pull-down spread the chain's rise-fall difference over",
              "* 10 ps over the four corners and codes 0, 128 and 255 in a deck of one section, 4.0 um",
              "* over 13 ps (sdl-fine-stages.md)."]
    for stage in range(1, FINE_STAGES + 1):
        lines += inverter(f"s{stage}", f"n{stage - 1}", f"n{stage}", FINE_WN, FINE_WP)
    lines.append("* No wire loads here: the cell is drawn, and its extraction gives the row wires.")
    lines += ["", "* OUTPUT DRIVER"]
    lines += inverter("out", f"n{FINE_STAGES}", "y", *OUT,
                      comment="a delay stage's size, so the last node is loaded like the others")
    lines += ["", "* UNIT ARRAY",
              f"* Unit k sits on node n((k-1) mod {FINE_STAGES} + 1), so neighbouring codes load nodes of",
              "* opposite polarity and rising and falling edges gain the same delay.",
              "* An off unit's plates are shorted by a PMOS whose gate is the same line, so the bottom",
              "* plate follows its node inside the rails and holds no charge over a quiet spell."]
    for unit in range(1, UNITS + 1):
        node = f"n{(unit - 1) % FINE_STAGES + 1}"
        first = unit == 1
        lines.append(f"XC{unit} {node} u{unit} {MIM} w={UNIT_SIDE:g} l={UNIT_SIDE:g}"
                     + (" $ one code step; 255 span about 850 ps at ff_hot" if first else ""))
        lines.append(mos(f"S{unit}", f"u{unit}", f"f{unit}", "vss", "n", SWITCH_W,
                         comment="minimum switch, on when the line is high" if first else None))
        lines.append(mos(f"H{unit}", f"u{unit}", f"f{unit}", node, "p", SHORT_W,
                         comment="minimum short across the off unit" if first else None))
    lines += [f".ends {cell}_fine", ""]
    return lines


def detector():
    lines = [".subckt sdl_pd d ck q vdd vss"]
    lines += ["", "* INPUT INVERTERS",
              "* D and the clock enter equal inverters that drive equal gates, so that the",
              "* decision is a race of two like edges, and each input carries two of them."]
    lines += inverter("di", "d", "db", *PD_IN, comment="as ci")
    lines += inverter("ci", "ck", "ckb", *PD_IN, comment="as di")
    lines += inverter("dl", "d", "dl", *PD_IN, comment="dummy, as cl")
    lines += inverter("cl", "ck", "ckl", *PD_IN, comment="clock phases of the latches")
    lines += inverter("cp", "ckl", "ckp", *PD_IN)
    lines += ["", "* DECISION STAGE",
              "* A clocked inverter, open while ck is low. When D falls before ck rises, db rises",
              "* while ckb is still high and both series NMOS pull ma low. When D falls after ck",
              "* rises, ckb has turned the lower NMOS off and ma stays high. ckb drives the lower",
              "* NMOS, so the inner node rests low and holds no charge."]
    lines.append(mos("Ndt", "ma", "db", "xn", "n", PD_N, comment="D side of the race"))
    lines.append(mos("Ndb", "xn", "ckb", "vss", "n", PD_N, comment="clock side, as the D side"))
    lines.append(mos("Pdt", "ma", "db", "xp", "p", PD_P, comment="pull-up while D is high"))
    lines.append(mos("Pde", "xp", "ckp", "vdd", "p", PD_P, comment="off while ck is high"))
    lines.append(mos("Pcd", "vdd", "ckb", "vdd", "p", PD_P, comment="dummy, ckb loaded as db"))
    lines += ["", "* MASTER LATCH, HOLDS WHILE THE CLOCK IS HIGH"]
    lines += inverter("mx", "ma", "mx", 0.42, 1.0)
    lines += inverter("mf", "mx", "mf", 0.42, 0.42, l=0.5, comment="weak keeper")
    lines += transmission_gate("tmf", "mf", "ma", "ckp", "ckl", 0.42, 0.42)
    lines += ["", "* SLAVE LATCH, OPEN WHILE THE CLOCK IS HIGH"]
    lines += transmission_gate("tsa", "mx", "sa", "ckp", "ckl", 0.42, 0.84)
    lines += inverter("sa", "sa", "sx", 0.42, 1.0)
    lines += inverter("sf", "sx", "sf", 0.42, 0.42, l=0.5, comment="weak keeper")
    lines += transmission_gate("tsf", "sf", "sa", "ckl", "ckp", 0.42, 0.42)
    lines += ["", "* OUTPUT"]
    lines += inverter("q", "sa", "q", 0.42, 1.0, comment="drives the logic's input flop")
    lines += [".ends sdl_pd", ""]
    return lines


def coarse():
    """Coarse chain and tap buffers, the same in both lines."""
    lines = ["", "* COARSE CHAIN",
              "* Every cell is two equal inverters. The tap buffer reads the inner node and an equal",
              "* dummy the outer node, so both inverters of a cell drive the same gates and wire at",
              "* every corner and the rise-fall difference does not grow with the tap. A MIM stand-in",
              "* for the tap buffer's gate tracked neither temperature nor the cap corner.",
              "* The first cell is the input buffer."]
    for tap in range(TAPS):
        source = "in" if tap == 0 else f"t{tap - 1}"
        lines += inverter(f"c{tap}a", source, f"c{tap}", COARSE_WN, COARSE_WP,
                          comment="coarse step about 134 ps at ff_hot" if tap == 0 else None)
        lines += inverter(f"c{tap}b", f"c{tap}", f"t{tap}", COARSE_WN, COARSE_WP)
    lines.append("* The last cell drives a dummy stage so that it sees the same load as the others.")
    lines += inverter("dummy", f"t{TAPS - 1}", "dummy", COARSE_WN, COARSE_WP)
    lines.append("* No wire loads on the chain: the cell is drawn, and its extraction gives its wires.")

    lines += ["", "* TAP BUFFERS",
              "* The pass gates hang on these, not on the chain. A selected gate loads its tap",
              "* more than an idle one, which would otherwise make the coarse steps alternate.",
              "* A buffer reads the inverted inner node, so the tap keeps the polarity of t."]
    for tap in range(TAPS):
        first = tap == 0
        lines += inverter(f"tb{tap}", f"c{tap}", f"tb{tap}", *TAP_BUF,
                          comment="drives a pass gate of each selector" if first else None)
        lines += inverter(f"tm{tap}", f"t{tap}", f"tm{tap}", *TAP_BUF,
                          comment="dummy, the tap buffer's load on the outer node" if first else None)
    return lines


def top():
    ports = ["in"]
    for _, select in SELECTORS:
        ports += [f"{select}{bit}" for bit in range(SELECT_BITS)]
    ports += [enable for *_, enable in SECTIONS]
    ports += ["outd", "oute", "mpd_r", "mpd_f", "vdd", "vss"]
    for _, _, code, _, _ in SECTIONS:
        ports += [f"{code}{unit}" for unit in range(1, UNITS + 1)]
    lines = wrap(".subckt sdl", ports)
    lines += coarse()
    taps = " ".join(f"tb{tap}" for tap in range(TAPS))
    lines += ["", "* TAP SELECT", "* The tap wires are the drawn cell's, from its extraction."]
    for name, select in SELECTORS:
        selects = " ".join(f"{select}{bit}" for bit in range(SELECT_BITS))
        lines.append(f"Xmux_{name} {taps} {selects} tap_{name} vdd vss sdl_mux8")
    lines.append("* The data tap feeds the data and master sections; a dummy input gate on the")
    lines.append("* edge tap gives it the same load, parked with the edge section.")
    lines.append(mos("Natapdummy", "tapdummy", "tap_edge", "xtapdummy", "n", FINE_NAND[0],
                     comment="as the fine input NAND2"))
    lines.append(mos("Nbtapdummy", "xtapdummy", "en_e", "vss", "n", FINE_NAND[1]))
    lines.append(mos("Patapdummy", "tapdummy", "tap_edge", "vdd", "p", FINE_NAND[2]))
    lines.append(mos("Pbtapdummy", "tapdummy", "en_e", "vdd", "p", ENABLE_WP))
    lines.append(f"XCtapdummy tapdummy vss {MIM} w={TAPDUMMY_SIDE:g} l={TAPDUMMY_SIDE:g}"
                 " $ stands in for the first fine stage's gate")

    lines += ["", "* FINE SECTIONS"]
    for name, tap, code, output, enable in SECTIONS:
        codes = [f"{code}{unit}" for unit in range(1, UNITS + 1)]
        lines += wrap(f"Xfine_{name} tap_{tap} {enable} {output} vdd vss", codes, "sdl_fine")

    lines += ["", "* MASTER OUTPUT LOAD",
              "* The same load as outd and oute see in the lane: a phase generator input and its wire."]
    lines += inverter("mload", "outm", "mload", 1.0, 2.0, comment="as the phase generator clock input")
    lines.append(f"XCoutm outm vss {MIM} w=3 l=3"
                 " $ the lane's wire from outd and oute to the phase generator, about 20 fF,"
                 " kept as a device since the extraction has no lane around the cell")

    lines += ["", "* MASTER PHASE DETECTORS",
              "* mpd_r takes the master on the rise of outd and reads 1 when the master is late",
              "* (more than one UI after the data section). mpd_f takes it on the fall of outd and",
              "* reads 1 when the master is early. Both flops are the same circuit, which captures",
              "* a falling D at the rising clock edge. The master and outd reach each flop through",
              "* the same inverters: mpd_f's flop one (its sense is set by an inverter after it),",
              "* mpd_r's two. outm, outd and oute each drive one inverter, and every inverter",
              "* on the way drives two flop inputs or one flop input and one inverter."]
    lines += inverter("fm", "outm", "outm_b", *PD_IN, comment="as fd")
    lines += inverter("fd", "outd", "outd_b", *PD_IN, comment="as fm")
    lines += inverter("fe", "oute", "oute_b", *PD_IN, comment="dummy, oute loaded as outd")
    lines += inverter("rm", "outm_b", "outm_p", *PD_IN, comment="as rd")
    lines += inverter("rd", "outd_b", "outd_p", *PD_IN, comment="as rm")
    lines += inverter("lm", "outm_p", "outm_l", *PD_IN, comment="dummy, rm loaded as fm")
    lines += inverter("ld", "outd_p", "outd_l", *PD_IN, comment="dummy, rd loaded as fd")
    lines.append("Xmpd_r outm_p outd_p mpd_r vdd vss sdl_pd")
    lines.append("Xmpd_f outm_b outd_b qf vdd vss sdl_pd")
    lines += inverter("qf", "qf", "mpd_f", 0.42, 1.0, comment="sense of mpd_f, drives the logic's input flop")
    lines += [".ends sdl", ""]
    return lines


def dq_top():
    selects = [f"sel{bit}" for bit in range(SELECT_BITS)]
    codes = [f"f{unit}" for unit in range(1, UNITS + 1)]
    lines = wrap(".subckt sdl_dq", ["in"] + selects + ["en", "out", "vdd", "vss"] + codes)
    lines += ["* The strobe line's coarse chain, one tap selector and its data section, with the",
              "* loads that the strobe line's data path sees copied as gates, so that at equal tap",
              "* and code the two delays match by construction."]
    lines += coarse()
    taps = " ".join(f"tb{tap}" for tap in range(TAPS))
    lines += ["", "* TAP SELECT",
              "* The dummy selector stands for the strobe line's edge selector on the same tap: every",
              "* tap buffer drives two pass gates, and the selected one two open paths. Past its",
              "* first buffer nothing reaches the taps, so its output carries its wire alone."]
    lines.append(f"Xmux_data {taps} {' '.join(selects)} tap_data vdd vss sdl_dq_mux8")
    lines.append(f"Xmux_dummy {taps} {' '.join(selects)} tap_dummy vdd vss sdl_dq_mux8")
    lines += ["", "* MASTER INPUT DUMMY",
              "* The strobe line's data tap feeds the master section's input too. A copy of that",
              "* NAND2 and its first stage, running with the line, loads this tap alike."]
    lines.append(mos("Namaster", "m0", "tap_data", "xmaster", "n", FINE_NAND[0],
                     comment="as the fine input NAND2"))
    lines.append(mos("Nbmaster", "xmaster", "en", "vss", "n", FINE_NAND[1]))
    lines.append(mos("Pamaster", "m0", "tap_data", "vdd", "p", FINE_NAND[2]))
    lines.append(mos("Pbmaster", "m0", "en", "vdd", "p", ENABLE_WP))
    lines += inverter("master", "m0", "m1", FINE_WN, FINE_WP, comment="as a fine stage")

    lines += ["", "* FINE SECTION"]
    lines += wrap("Xfine_data tap_data en out vdd vss", codes, "sdl_dq_fine")

    lines += ["", "* DETECTOR INPUT DUMMY",
              "* The strobe line's outd drives the master detector's input inverter, whose output",
              "* drives one inverter and a flop's two clock inverters, copied here as one gate."]
    lines += inverter("fd", "out", "out_b", *PD_IN, comment="as the detector's fd")
    lines += inverter("fdload", "out_b", "out_l", 3 * PD_IN[0], 3 * PD_IN[1],
                      comment="three detector inverters' gates")
    lines += [".ends sdl_dq", ""]
    return lines


def main():
    header = ["* Generated by cells/sdl_gen.py, not edited by hand.",
              "* Run python3 cells/sdl_gen.py to rebuild it.", ""]
    OUTPUT.write_text("\n".join(header + mux8() + fine() + detector() + top()))
    OUTPUT_DQ.write_text("\n".join(header + mux8("sdl_dq") + fine("sdl_dq") + dq_top()))


if __name__ == "__main__":
    main()
