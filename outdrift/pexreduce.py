"""Parasitic reduction of Magic's capacitance extraction of a drawn cell.

Magic writes one capacitor for every pair of nets that see each other, about 16 400 in the strobe
delay line, a quarter of them under 0.01 fF. ngspice loads each one at every Newton iteration and
each coupling adds entries to the matrix. This reduction does what an industrial extractor's
coupling thresholds do:

1. parallel capacitors between the same two nets are merged into one;
2. a coupling capacitor between two signal nets is grounded (its full value put between each of
   its two nets and the ground rail) when it is under the absolute threshold `absolute`, or when
   it is under the share `share` of both nets' total capacitance. A coupling is kept whatever its
   size when either net matches one of the `keep` patterns (the detector flops' clock phases and
   latch nodes, whose flip points move about 13 ps a fF at ss_cold);
3. every net's capacitance to each rail is summed into one capacitor to that rail.

Every net keeps its total capacitance: a grounded coupling leaves its value on both nets. Only the
charge that one net's edge pushes into its neighbour through a grounded coupling is lost, and with
it the Miller effect of two nets switching together, which is what the thresholds bound.

Devices, resistors and every other line pass through unchanged. The file written is the cell's
flat subcircuit under the line "* CELL, extracted by the project", which is what signoff's
`extracted` key takes (signoff/outdriftslice.toml) and what outdrift.drawn reads as an
extraction.

    python3 -m outdrift.pexreduce build/extracted/sdl.spice build/pex/sdl.spice
"""

import argparse
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

# the thresholds chosen by the error they make on the data section's delays and the sweep's steps
# (doc/notes/pex-reduction.md)
ABSOLUTE_F = 0.1e-15
SHARE = 0.02
RAILS = ("vss", "vdd")
GROUND = "vss"
# the detector flops' nets (xmpd_r_ckl, xmpd_f_ma, ...) and their outputs
KEEP = (r"xmpd_[rf]_\w+", r"mpd_[rf]")

HEADER = "* {cell}, extracted by the project"
MAGIC_HEADER = "* {cell}, extracted by Magic"

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}


class ReductionError(ValueError):
    """The input is not a flat extraction that this reduction can read."""


def number(word):
    """A SPICE value with an optional scale suffix (1.5f, 2e-15, 3.3p); anything else fails."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-zA-Z]*",
                         word.strip(), re.I)
    if not found:
        raise ReductionError(f"cannot read the value '{word}'")
    return float(found.group(1)) * SUFFIX.get((found.group(2) or "").lower(), 1.0)


@dataclass
class Extraction:
    cell: str
    before: list          # lines before the subcircuit (header, .global cards)
    head: str             # the .subckt line, continuations joined
    body: list            # every line of the subcircuit but its capacitors
    capacitors: list      # (a, b, farads) as read
    after: list = field(default_factory=list)


def parse(text, cell):
    """Magic's flat netlist of `cell` as signoff writes it. Fails when the subcircuit is missing,
    doubled or unterminated, when it holds a subcircuit instance of its own text, or when a
    capacitor line is garbled (not NAME A B VALUE, a value that is no number, negative or zero)."""
    if not isinstance(text, str) or not text.strip():
        raise ReductionError(f"the netlist is empty, so it holds no {cell}")
    lines = re.sub(r"\n[ \t]*\+", " ", text).splitlines()
    heads = [n for n, line in enumerate(lines) if re.match(rf"\s*\.subckt\s+{re.escape(cell)}(\s|$)", line, re.I)]
    if len(heads) != 1:
        raise ReductionError(f"the netlist holds {len(heads)} subcircuits {cell}, not one")
    head = heads[0]
    ends = [n for n in range(head + 1, len(lines)) if re.match(r"\s*\.ends\b", lines[n], re.I)]
    if not ends:
        raise ReductionError(f"the subcircuit {cell} has no .ends")
    inside = lines[head + 1:ends[0]]
    if any(re.match(r"\s*\.subckt\b", line, re.I) for line in inside):
        raise ReductionError(f"{cell} holds another .subckt before its .ends: not a flat extraction")
    body, capacitors = [], []
    for line in inside:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0] in "Cc":
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) != 3:
                raise ReductionError(f"a capacitor that is not NAME A B VALUE: '{line[:80]}'")
            farads = number(nodes[2])
            if not farads > 0:
                raise ReductionError(f"a capacitor of {farads:g} F: '{line[:80]}'")
            capacitors.append((nodes[0], nodes[1], farads))
        else:
            body.append(line)
    if not capacitors:
        raise ReductionError(f"{cell} holds no capacitor: not a capacitance extraction")
    return Extraction(cell, lines[:head], lines[head], body, capacitors, lines[ends[0]:])


def merged(capacitors):
    """Parallel capacitors summed: {(a, b): farads} with a < b, a capacitor from a net to itself
    dropped."""
    pairs = defaultdict(float)
    for a, b, farads in capacitors:
        if a != b:
            pairs[tuple(sorted((a, b)))] += farads
    return dict(pairs)


def totals(pairs):
    """Each net's total capacitance, to every other net and rail."""
    total = defaultdict(float)
    for (a, b), farads in pairs.items():
        total[a] += farads
        total[b] += farads
    return dict(total)


def grounded(farads, total_a, total_b, absolute, share):
    """Whether a coupling is grounded: under `absolute`, or under `share` of both nets' totals."""
    return farads < absolute or (farads < share * total_a and farads < share * total_b)


@dataclass
class Reduced:
    pairs: dict           # {(a, b): farads} of the reduced netlist
    kept: int             # couplings kept between signal nets
    grounded: int         # couplings grounded
    grounded_f: float     # their capacitance (counted once)


def reduce(capacitors, rails=RAILS, ground=GROUND, absolute=ABSOLUTE_F, share=SHARE, keep=KEEP):
    """The reduced capacitors of one extraction. Each net's total is the same before and after."""
    if ground not in rails:
        raise ReductionError(f"the ground {ground} is not one of the rails {' '.join(rails)}")
    if absolute < 0 or not 0 <= share < 1:
        raise ReductionError(f"thresholds out of range: absolute {absolute:g} F, share {share:g}")
    pairs = merged(capacitors)
    total = totals(pairs)
    patterns = [re.compile(pattern, re.I) for pattern in keep]

    def kept(net):
        return any(pattern.fullmatch(net) for pattern in patterns)

    out = defaultdict(float)
    count, lost, lost_f = 0, 0, 0.0
    for (a, b), farads in pairs.items():
        if a in rails or b in rails:
            out[(a, b)] += farads
        elif kept(a) or kept(b) or not grounded(farads, total[a], total[b], absolute, share):
            out[(a, b)] += farads
            count += 1
        else:
            out[tuple(sorted((a, ground)))] += farads
            out[tuple(sorted((b, ground)))] += farads
            lost += 1
            lost_f += farads
    return Reduced(dict(out), count, lost, lost_f)


def write(extraction, reduced, settings):
    """The reduced netlist's text: the project's header, the .global cards, the subcircuit."""
    cell = extraction.cell
    cards = [line for line in extraction.before if line.strip().lower().startswith(".global")]
    comment = [f"* generated by python3 -m outdrift.pexreduce from Magic's extraction; {settings}",
               f"* {len(extraction.capacitors)} capacitors in, {len(reduced.pairs)} out; "
               f"{reduced.kept} couplings kept, {reduced.grounded} grounded "
               f"({reduced.grounded_f * 1e15:.4g} fF)"]
    caps = [f"Cw{n} {a} {b} {farads:.6g}" for n, ((a, b), farads) in enumerate(sorted(reduced.pairs.items()))]
    return "\n".join([HEADER.format(cell=cell), *cards, *comment, extraction.head, *extraction.body,
                      *caps, *extraction.after, ""])


def run(source, target, cell=None, absolute=ABSOLUTE_F, share=SHARE, keep=KEEP):
    source, target = Path(source), Path(target)
    cell = cell or source.stem
    try:
        text = source.read_text()
    except OSError as error:
        raise ReductionError(f"cannot read {source}: {error}") from None
    first = next((line.strip() for line in text.splitlines() if line.strip()), "")
    if first.lower() != MAGIC_HEADER.format(cell=cell).lower():
        raise ReductionError(f"{source} does not start with '{MAGIC_HEADER.format(cell=cell)}' "
                             "(signoff extract signoff/sdl.toml writes it)")
    extraction = parse(text, cell)
    reduced = reduce(extraction.capacitors, absolute=absolute, share=share, keep=keep)
    settings = (f"couplings under {absolute * 1e15:g} fF or under {share:g} of both nets' totals grounded "
                f"to {GROUND}, kept on nets {' '.join(keep)}")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(write(extraction, reduced, settings))
    return extraction, reduced


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("source", help="Magic's flat netlist, build/extracted/CELL.spice")
    parser.add_argument("target", help="the reduced netlist to write")
    parser.add_argument("--cell", help="the subcircuit (default: the source's file name)")
    parser.add_argument("--absolute-ff", type=float, default=ABSOLUTE_F * 1e15,
                        help="couplings under this many fF are grounded")
    parser.add_argument("--share", type=float, default=SHARE,
                        help="couplings under this share of both nets' totals are grounded")
    args = parser.parse_args(argv)
    try:
        extraction, reduced = run(args.source, args.target, args.cell, args.absolute_ff * 1e-15, args.share)
    except ReductionError as error:
        print(f"pexreduce: {error}", file=sys.stderr)
        return 1
    before = sum(farads for *_, farads in extraction.capacitors)
    after = sum(reduced.pairs.values())
    print(f"capacitors_in = {len(extraction.capacitors)}")
    print(f"capacitors_out = {len(reduced.pairs)}")
    print(f"couplings_kept = {reduced.kept}")
    print(f"couplings_grounded = {reduced.grounded}")
    print(f"grounded_fF = {reduced.grounded_f * 1e15:.4f}")
    print(f"capacitance_in_fF = {before * 1e15:.4f}")
    print(f"capacitance_out_fF = {after * 1e15:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
