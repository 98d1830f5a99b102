import re
from collections import Counter

import pytest

from model import decks
from outdrift import corners, drawn, lanedeck
from outdrift.run_block import cell_netlist

FLAT = """* sdl, extracted by Magic
.subckt sdl in outd vdd vss
X0 xfine_data_n5 in vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
X1 outd xfine_data_n5 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15
Cw0 xfine_data_n5 vss 2.1e-15
.ends sdl
"""


def flatten(text, cell):
    """The schematic's cell as signoff writes Magic's extraction of it: one flat subcircuit
    under its header line, devices renumbered, the net n of instance x1 named x1_n."""
    joined = re.sub(r"\n\+", " ", text)
    subs, current = {}, None
    for line in joined.splitlines():
        line = re.sub(r"\s\$\s.*$", "", line).strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            subs[current] = ([word.lower() for word in words[2:]], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current:
            subs[current][1].append(words)
    lines = []

    def walk(name, rename):
        for words in subs[name][1]:
            nodes = [word for word in words[1:] if "=" not in word]
            params = [word for word in words[1:] if "=" in word]
            if words[0][0].lower() == "x" and nodes[-1].lower() in subs:
                prefix = words[0].lower() + "_"
                given = dict(zip(subs[nodes[-1].lower()][0], map(rename, nodes[:-1])))
                walk(nodes[-1].lower(),
                     lambda net, given=given, prefix=prefix: given.get(net.lower(), prefix + net.lower()))
            elif words[0][0].lower() == "c":
                lines.append(f"Cw{len(lines)} {rename(nodes[0])} {rename(nodes[1])} {nodes[2]}")
            else:
                lines.append(" ".join([f"X{len(lines)}", *map(rename, nodes[:-1]), nodes[-1], *params]))

    walk(cell, str.lower)
    return "\n".join([f"* {cell}, extracted by Magic", f".subckt {cell} {' '.join(subs[cell][0])}",
                      *lines, f".ends {cell}", ""])


@pytest.fixture(scope="module")
def schematic():
    return cell_netlist()


@pytest.fixture(scope="module")
def extracted(schematic):
    return (flatten(schematic, "sdl") + flatten(schematic, "sdl_dq")
            + "".join(path.read_text() for path in sorted((corners.ROOT / "cells").glob("*.spice"))
                      if path.stem not in ("sdl", "sdl_dq")))


# FORM AND NAMES

def test_schematic_keeps_hierarchy(schematic):
    assert drawn.form(schematic, "sdl") == drawn.SCHEMATIC
    assert drawn.form(schematic, "sdl_dq") == drawn.SCHEMATIC
    assert drawn.inner(schematic, "sdl", "xfine_data.n5") == "xfine_data.n5"


def test_flat_snippet_is_extraction():
    assert drawn.form(FLAT, "sdl") == drawn.EXTRACTED
    assert drawn.inner(FLAT, "sdl", "xfine_data.n5") == "xfine_data_n5"
    # the cell's own nets keep their names
    assert drawn.inner(FLAT, "sdl", "outm") == "outm"


def test_global_cards_between_header_and_cell():
    text = FLAT.replace("* sdl, extracted by Magic\n", "* sdl, extracted by Magic\n.global vdd\n")
    assert drawn.form(text, "sdl") == drawn.EXTRACTED


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (None, "empty"),
    ("* nothing here\n", "0 subcircuits"),
    (FLAT.replace("* sdl, extracted by Magic\n", ""), "neither"),
    (FLAT.replace("* sdl, extracted by Magic", "* sdl_dq, extracted by Magic"), "neither"),
    (FLAT + FLAT, "2 subcircuits"),
    (FLAT.replace(".ends sdl\n", ""), "no .ends"),
])
def test_garbled_or_missing_fails(text, message):
    with pytest.raises(drawn.NetlistFormError, match=message):
        drawn.form(text, "sdl")


def test_header_over_hierarchy_fails(schematic):
    marked = schematic.replace(".subckt sdl in ", "* sdl, extracted by Magic\n.subckt sdl in ", 1)
    with pytest.raises(drawn.NetlistFormError, match="not a flat extraction"):
        drawn.form(marked, "sdl")


def test_flattened_cells_are_extractions(extracted):
    assert drawn.form(extracted, "sdl") == drawn.EXTRACTED
    assert drawn.form(extracted, "sdl_dq") == drawn.EXTRACTED
    assert " xfine_data_n5 " in extracted


# THE CONFIGURATION'S DEMAND

def test_configured_cells(tmp_path):
    config = tmp_path / "models.toml"
    config.write_text('[[cell]]\nname = "sdl"\nschematic = "cells/sdl.spice"\nlayout = "build/gds/sdl.gds"\n'
                      '[[cell]]\nname = "rx"\nschematic = "cells/rx.spice"\n')
    assert drawn.configured(config) == {"sdl"}
    with pytest.raises(drawn.NetlistFormError, match="cannot read"):
        drawn.configured(tmp_path / "missing.toml")


def test_drawn_cell_never_falls_back_to_schematic(schematic, extracted):
    cells = ("sdl", "sdl_dq")
    with pytest.raises(drawn.NetlistFormError, match="sdl is drawn, but .* schematic"):
        drawn.require(schematic, cells, {"sdl", "sdl_dq"})
    with pytest.raises(drawn.NetlistFormError, match="no layout"):
        drawn.require(extracted, cells, set())
    assert drawn.require(extracted, cells, {"sdl", "sdl_dq"}) == {"sdl": "extracted", "sdl_dq": "extracted"}
    assert drawn.require(schematic, cells, set()) == {"sdl": "schematic", "sdl_dq": "schematic"}


def test_setting_stops_on_schematic_of_drawn_cell(tmp_path, monkeypatch, schematic):
    config = tmp_path / "models.toml"
    config.write_text('[[cell]]\nname = "sdl"\nlayout = "build/gds/sdl.gds"\n'
                      '[[cell]]\nname = "sdl_dq"\nlayout = "build/gds/sdl_dq.gds"\n')
    netlist, header = tmp_path / "cells.spice", tmp_path / "header.spice"
    netlist.write_text(schematic)
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(drawn.NetlistFormError, match="drawn"):
        lanedeck.Setting("tt", config)
    # with no netlist from signoff a plain run builds the schematic, which a drawn cell refuses too
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER"):
        monkeypatch.delenv(name)
    with pytest.raises(drawn.NetlistFormError, match="drawn"):
        lanedeck.Setting("tt", config)


# THE MODEL'S CUTS OF AN EXTRACTED SDL

def devices(text):
    """Transistors and kit capacitors by model and size, wherever they are named."""
    found = Counter()
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        models = [word for word in words if word.startswith("sky130_fd_pr__")]
        if words and words[0][0].lower() == "x" and models:
            found[(models[0], *sorted(word for word in words if word[:2] in ("w=", "l=")))] += 1
    return found


def test_parked_cut_matches_schematic(schematic, extracted):
    name, cut = decks.parked_cells(schematic, "d")
    flat_name, flat_cut = decks.parked_cells(extracted, "d")
    assert flat_name == name
    # the schematic's cut keeps the whole data section and the stand-ins, expanded once
    expanded = flatten(cut + schematic, name)
    assert devices(flat_cut) == devices(expanded)
    assert "xfine_edge_n1 " not in flat_cut and "xfine_edge_n2 " not in flat_cut


def test_detector_cut_matches_schematic(schematic, extracted):
    flat = decks.detector_cells(extracted)
    expanded = flatten(decks.detector_cells(schematic) + schematic, "model_mpd")
    assert devices(flat) == devices(expanded)
    assert flat.splitlines()[0] == ".subckt model_mpd outd outm oute mpd_r mpd_f vdd vss"


def test_output_stage_matches_schematic(schematic, extracted):
    def sizes(lines):
        return sorted(tuple(line.split(" $ ")[0].split()[1:]) for line in lines)
    assert sizes(decks.output_stage(extracted)) == sizes(decks.output_stage(schematic))


# PLAIN DECKS OUTSIDE SIGNOFF

DECK = """Xsdl in seld0 outd
+ fd255 sdl
save v(xsdl.xfine_data.n5) v(xsdl.outm) vsdl#branch
meas tran e trig v(xsdl.xfine_data.$node) val=0.2 rise=1 targ v(Xsdl.xfine_edge.n64) val=1 rise=1
Xother a b sdl_dq
save v(xother.xfine_data.n1) v(xsdlx.xfine_data.n1)
"""


def test_flat_probes_rename_inner_nets_of_extracted_cells(schematic, extracted):
    assert drawn.flat_probes(DECK, schematic, ("sdl", "sdl_dq")) == DECK
    renamed = drawn.flat_probes(DECK, extracted, ("sdl", "sdl_dq"))
    assert "v(xsdl.xfine_data_n5) v(xsdl.outm) vsdl#branch" in renamed
    assert "v(xsdl.xfine_data_$node)" in renamed and "v(Xsdl.xfine_edge_n64)" in renamed
    assert "v(xother.xfine_data_n1)" in renamed
    # a name that only begins like an instance keeps its dots
    assert "v(xsdlx.xfine_data.n1)" in renamed


def test_block_netlist_takes_extraction(tmp_path, extracted):
    from outdrift import run_block
    given = tmp_path / "drawn.spice"
    given.write_text(flatten(cell_netlist(), "sdl"))
    cells = run_block.cell_netlist(given)
    assert drawn.form(cells, "sdl") == drawn.EXTRACTED
    assert drawn.form(cells, "sdl_dq") == drawn.SCHEMATIC
    given.write_text((corners.ROOT / "cells" / "sdl.spice").read_text())
    with pytest.raises(drawn.NetlistFormError, match="not as Magic's extraction"):
        run_block.cell_netlist(given)


def test_expanded_follows_includes(tmp_path):
    (tmp_path / "sdl.flat.spice").write_text(FLAT)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f'* The cells of bench lane\n.include "{tmp_path / "sdl.flat.spice"}"\n.include rx.spice\n')
    with pytest.raises(drawn.NetlistFormError, match="missing"):
        drawn.expanded(netlist)
    (tmp_path / "rx.spice").write_text(".subckt rx a b\n.ends rx\n")
    text = drawn.expanded(netlist)
    assert drawn.form(text, "sdl") == drawn.EXTRACTED and ".subckt rx a b" in text
