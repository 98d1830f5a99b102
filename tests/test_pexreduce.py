import pytest

from outdrift import drawn, pexreduce
from outdrift.pexreduce import ReductionError

FF = 1e-15

# a flat extraction as signoff writes Magic's: two inverters, a detector clock net, a floating net
MAGIC = """* sdl, extracted by Magic
.subckt sdl in outd mpd_r vdd vss
X0 n1 in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
X2 outd n1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X3 outd n1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
Cw0 in n1 0.05e-15
Cw1 n1 outd 2e-15
Cw2 n1 vss 10e-15
Cw3 outd vss 1f
Cw4 in vss 3e-15
Cw5 n1 vss 5e-15
Cw6 n1 vdd 4e-15
Cw7 n1 xmpd_r_ckl 0.02e-15
Cw8 xmpd_r_ckl vss 6e-15
Cw9 vdd vss 100e-15
.ends sdl
"""


def pairs(text=MAGIC):
    return pexreduce.merged(pexreduce.parse(text, "sdl").capacitors)


def test_parallel_capacitors_merge():
    got = pairs()
    assert got[("n1", "vss")] == pytest.approx(15 * FF)
    assert len(got) == 9


def test_pair_order_does_not_matter():
    got = pexreduce.merged([("a", "b", 1 * FF), ("b", "a", 2 * FF), ("a", "a", 5 * FF)])
    assert got == {("a", "b"): pytest.approx(3 * FF)}


def test_small_coupling_grounded_at_both_nets_with_its_full_value():
    reduced = pexreduce.reduce(pexreduce.parse(MAGIC, "sdl").capacitors, absolute=0.1 * FF, share=0, keep=())
    out = reduced.pairs
    assert ("in", "n1") not in out
    # in: 3 fF to vss + its 0.05 fF coupling; n1: 15 fF + 0.05 fF + the 0.02 fF to xmpd_r_ckl
    assert out[("in", "vss")] == pytest.approx(3.05 * FF)
    assert out[("n1", "vss")] == pytest.approx(15.07 * FF)
    assert out[("vss", "xmpd_r_ckl")] == pytest.approx(6.02 * FF)
    assert out[("n1", "outd")] == pytest.approx(2 * FF)
    assert out[("n1", "vdd")] == pytest.approx(4 * FF)
    assert reduced.grounded == 2 and reduced.kept == 1
    assert reduced.grounded_f == pytest.approx(0.07 * FF)


def test_every_net_keeps_its_total():
    before = pexreduce.totals(pairs())
    for absolute, share in ((0, 0), (0.1 * FF, 0), (1 * FF, 0.02), (10 * FF, 0.5)):
        reduced = pexreduce.reduce(pexreduce.parse(MAGIC, "sdl").capacitors, absolute=absolute, share=share)
        after = pexreduce.totals(reduced.pairs)
        for net in before:
            if net not in pexreduce.RAILS:
                assert after[net] == pytest.approx(before[net]), net


def test_share_must_hold_for_both_nets_either_order():
    # 1 fF is under 5% of a's 100 fF but not of b's 10 fF: kept, whichever net comes first
    for order in ((("a", "b", 1 * FF), ("a", "vss", 99 * FF), ("b", "vss", 9 * FF)),
                  (("b", "a", 1 * FF), ("b", "vss", 9 * FF), ("a", "vss", 99 * FF))):
        out = pexreduce.reduce(order, absolute=0, share=0.05, keep=()).pairs
        assert out[("a", "b")] == pytest.approx(1 * FF)
    # under 5% of both: grounded
    out = pexreduce.reduce([("a", "b", 1 * FF), ("a", "vss", 99 * FF), ("b", "vss", 99 * FF)],
                           absolute=0, share=0.05, keep=()).pairs
    assert ("a", "b") not in out and out[("a", "vss")] == pytest.approx(100 * FF)


def test_grounded_rule_both_orders():
    assert pexreduce.grounded(0.5 * FF, 100 * FF, 100 * FF, 1 * FF, 0)
    assert not pexreduce.grounded(2 * FF, 100 * FF, 100 * FF, 1 * FF, 0)
    assert pexreduce.grounded(2 * FF, 100 * FF, 100 * FF, 1 * FF, 0.03)
    assert not pexreduce.grounded(2 * FF, 100 * FF, 20 * FF, 1 * FF, 0.03)
    assert not pexreduce.grounded(2 * FF, 20 * FF, 100 * FF, 1 * FF, 0.03)


def test_detector_nets_keep_their_couplings():
    capacitors = pexreduce.parse(MAGIC, "sdl").capacitors
    out = pexreduce.reduce(capacitors, absolute=1 * FF, share=0.5).pairs
    assert out[("n1", "xmpd_r_ckl")] == pytest.approx(0.02 * FF)
    out = pexreduce.reduce(capacitors, absolute=1 * FF, share=0.5, keep=()).pairs
    assert ("n1", "xmpd_r_ckl") not in out


def test_rail_capacitors_stay_on_their_rail():
    out = pexreduce.reduce(pexreduce.parse(MAGIC, "sdl").capacitors, absolute=100 * FF, share=0.9).pairs
    assert out[("n1", "vdd")] == pytest.approx(4 * FF)
    assert out[("vdd", "vss")] == pytest.approx(100 * FF)
    assert not [pair for pair in out if not {"vdd", "vss"} & set(pair) and "xmpd_r_ckl" not in pair]


def test_written_netlist_is_an_extraction(tmp_path):
    source = tmp_path / "sdl.spice"
    source.write_text(MAGIC)
    target = tmp_path / "out" / "sdl.spice"
    assert pexreduce.main([str(source), str(target), "--absolute-ff", "0.1", "--share", "0"]) == 0
    text = target.read_text()
    assert text.startswith("* sdl, extracted by the project\n")
    assert drawn.form(text, "sdl") == drawn.EXTRACTED
    again = pexreduce.parse(text, "sdl")
    assert [line.split()[0] for line in again.body] == ["X0", "X1", "X2", "X3"]
    assert pexreduce.merged(again.capacitors)[("in", "vss")] == pytest.approx(3.05 * FF)
    # as signoff writes a given netlist: its header, then the cell's name as a comment
    signoff_form = "* sdl, extracted by the project\n* sdl\n" + MAGIC.split("\n", 1)[1]
    assert drawn.form(signoff_form, "sdl") == drawn.EXTRACTED


@pytest.mark.parametrize("text, says", [
    ("", "empty"),
    (MAGIC.replace(".ends sdl\n", ""), "no .ends"),
    (MAGIC + MAGIC, "2 subcircuits"),
    (MAGIC.replace("Cw3 outd vss 1f", "Cw3 outd 1f"), "NAME A B VALUE"),
    (MAGIC.replace("Cw3 outd vss 1f", "Cw3 outd vss abc"), "cannot read"),
    (MAGIC.replace("Cw3 outd vss 1f", "Cw3 outd vss -1f"), "-1e-15 F"),
    (MAGIC.replace("Cw3 outd vss 1f", "Cw3 outd vss 0"), "0 F"),
    ("\n".join(line for line in MAGIC.splitlines() if not line.startswith("Cw")), "no capacitor"),
    (MAGIC.replace("X0 ", ".subckt inner a b\nX0 "), "another .subckt"),
])
def test_garbled_input_fails(text, says):
    with pytest.raises(ReductionError, match=says):
        pexreduce.reduce(pexreduce.parse(text, "sdl").capacitors)


def test_file_not_from_magic_or_missing_fails(tmp_path, capsys):
    source = tmp_path / "sdl.spice"
    source.write_text(MAGIC.replace("extracted by Magic", "extracted by the project"))
    assert pexreduce.main([str(source), str(tmp_path / "out.spice")]) == 1
    assert "does not start with" in capsys.readouterr().err
    assert pexreduce.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_bad_thresholds_fail():
    with pytest.raises(ReductionError):
        pexreduce.reduce([("a", "b", FF)], share=1.5)
    with pytest.raises(ReductionError):
        pexreduce.reduce([("a", "b", FF)], ground="gnd")
