from pathlib import Path

import pytest

from outdrift import drawn, pexreduce
from outdrift.pexreduce import ReductionError

FF = 1e-15
CASE = Path(__file__).parent / "cases" / "pex_sdl_magic.spice"
MAGIC = CASE.read_text()

# tests/cases/pex_sdl_magic.spice reduced at the default thresholds, worked out by hand (fF)
EXPECTED = {
    ("in", "vss"): 2.06,            # 2 fF + the grounded 0.06 fF coupling to n1
    ("n1", "vss"): 15.06,           # 10 + 5 fF merged, + the same 0.06 fF
    ("n1", "vdd"): 4.0,
    ("n1", "outd"): 0.15,           # 0.09 + 0.06 fF merged before the threshold: kept
    ("n1", "xmpd_r_ckl"): 0.02,     # a detector flop's clock: kept
    ("outd", "vss"): 1.0,
    ("vss", "xmpd_r_ckl"): 6.0,
    ("vdd", "vss"): 100.0,
    ("vss", "xa1"): 50.75,          # 0.75 fF grounded, 1.48% of both nets
    ("vss", "xa2"): 50.75,
    ("xb1", "xb2"): 1.5,            # 2.91% of both nets: kept
    ("vss", "xb1"): 50.0,
    ("vss", "xb2"): 50.0,
}


def capacitors(text=MAGIC):
    return pexreduce.parse(text, "sdl").capacitors


def in_ff(pairs):
    return {pair: farads / FF for pair, farads in pairs.items()}


def test_known_answer_at_the_default_thresholds():
    reduced = pexreduce.reduce(capacitors())
    assert in_ff(reduced.pairs) == pytest.approx(EXPECTED, rel=1e-12)
    assert reduced.grounded == 2 and reduced.kept == 3
    assert reduced.grounded_f == pytest.approx(0.81 * FF, rel=1e-12)


def test_parallel_capacitors_merge_to_their_sum():
    got = in_ff(pexreduce.merged(capacitors()))
    assert got[("n1", "vss")] == pytest.approx(15.0, rel=1e-12)
    assert got[("n1", "outd")] == pytest.approx(0.15, rel=1e-12)   # written in both orders
    assert len(got) == 15


def test_pair_order_does_not_matter():
    got = pexreduce.merged([("a", "b", 1 * FF), ("b", "a", 2 * FF), ("a", "a", 5 * FF)])
    assert got == {("a", "b"): pytest.approx(3 * FF)}


def test_every_net_keeps_its_total_exactly():
    before = pexreduce.totals(pexreduce.merged(capacitors()))
    for absolute, share in ((0, 0), (0.1 * FF, 0), (1 * FF, 0.02), (10 * FF, 0.5)):
        after = pexreduce.totals(pexreduce.reduce(capacitors(), absolute=absolute, share=share).pairs)
        assert set(after) == set(before)
        for net in before:
            if net not in pexreduce.RAILS:
                assert after[net] == pytest.approx(before[net], rel=1e-12, abs=0), net


def test_default_thresholds_sit_within_a_factor_of_two():
    # halving either threshold keeps a coupling that the default grounds, doubling it grounds
    # one that the default keeps
    def kept(absolute, share):
        return {pair for pair in pexreduce.reduce(capacitors(), absolute=absolute, share=share).pairs
                if not set(pair) & set(pexreduce.RAILS)}
    default = kept(pexreduce.ABSOLUTE_F, pexreduce.SHARE)
    assert default == {("n1", "outd"), ("n1", "xmpd_r_ckl"), ("xb1", "xb2")}
    assert ("in", "n1") in kept(pexreduce.ABSOLUTE_F / 2, pexreduce.SHARE)
    assert ("n1", "outd") not in kept(pexreduce.ABSOLUTE_F * 2, pexreduce.SHARE)
    assert ("xa1", "xa2") in kept(pexreduce.ABSOLUTE_F, pexreduce.SHARE / 2)
    assert ("xb1", "xb2") not in kept(pexreduce.ABSOLUTE_F, pexreduce.SHARE * 2)


def test_share_must_hold_for_both_nets_either_order():
    # 1 fF is under 5% of a's 100 fF but not of b's 10 fF: kept, whichever net comes first
    for order in ((("a", "b", 1 * FF), ("a", "vss", 99 * FF), ("b", "vss", 9 * FF)),
                  (("b", "a", 1 * FF), ("b", "vss", 9 * FF), ("a", "vss", 99 * FF))):
        out = pexreduce.reduce(order, absolute=0, share=0.05, keep=()).pairs
        assert out[("a", "b")] == pytest.approx(1 * FF)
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
    out = pexreduce.reduce(capacitors(), absolute=1 * FF, share=0.5).pairs
    assert out[("n1", "xmpd_r_ckl")] == pytest.approx(0.02 * FF)
    out = pexreduce.reduce(capacitors(), absolute=1 * FF, share=0.5, keep=()).pairs
    assert ("n1", "xmpd_r_ckl") not in out
    # both flops' nets and their outputs match the default patterns; a look-alike does not
    keep = [pattern for pattern in pexreduce.KEEP]
    for net in ("xmpd_r_ckl", "xmpd_f_ma", "mpd_r", "mpd_f"):
        assert any(pexreduce.re.fullmatch(pattern, net) for pattern in keep), net
    assert not any(pexreduce.re.fullmatch(pattern, "xmpd_x_ckl") for pattern in keep)


def test_rail_capacitors_stay_on_their_rail():
    out = pexreduce.reduce(capacitors(), absolute=100 * FF, share=0.9).pairs
    assert out[("n1", "vdd")] == pytest.approx(4 * FF)
    assert out[("vdd", "vss")] == pytest.approx(100 * FF)
    assert not [pair for pair in out if not {"vdd", "vss"} & set(pair) and "xmpd_r_ckl" not in pair]


def test_written_netlist_is_an_extraction(tmp_path):
    source = tmp_path / "sdl.spice"
    source.write_text(MAGIC)
    target = tmp_path / "out" / "sdl.spice"
    assert pexreduce.main([str(source), str(target)]) == 0
    text = target.read_text()
    assert text.startswith("* sdl, extracted by the project\n.global vdd vss\n")
    assert drawn.form(text, "sdl") == drawn.EXTRACTED
    again = pexreduce.parse(text, "sdl")
    assert [line.split()[0] for line in again.body] == ["X0", "X1", "X2", "X3"]
    assert in_ff(pexreduce.merged(again.capacitors)) == pytest.approx(EXPECTED, rel=1e-5)
    # as signoff writes a given netlist into a run's cells: its header, then the cell's name
    signoff_form = "* sdl, extracted by the project\n* sdl\n.subckt" + text.split(".subckt", 1)[1]
    assert drawn.form(signoff_form, "sdl") == drawn.EXTRACTED


def test_thresholds_from_the_command_line(tmp_path):
    source = tmp_path / "sdl.spice"
    source.write_text(MAGIC)
    target = tmp_path / "sdl_out.spice"
    assert pexreduce.main([str(source), str(target), "--cell", "sdl", "--absolute-ff", "0.05",
                           "--share", "0"]) == 0
    pairs = pexreduce.merged(pexreduce.parse(target.read_text(), "sdl").capacitors)
    assert pairs[("in", "n1")] == pytest.approx(0.06 * FF, rel=1e-5)
    assert ("xa1", "xa2") in pairs


@pytest.mark.parametrize("text, says", [
    ("", "empty"),
    (MAGIC.replace(".ends sdl\n", ""), "no .ends"),
    (MAGIC + MAGIC, "2 subcircuits"),
    (MAGIC.replace(".subckt sdl ", ".subckt sdl_x "), "0 subcircuits"),
    (MAGIC.replace("C3 outd vss 1f", "C3 outd 1f"), "NAME A B VALUE"),
    (MAGIC.replace("C3 outd vss 1f", "C3 outd vss abc"), "cannot read"),
    (MAGIC.replace("C3 outd vss 1f", "C3 outd vss -1f"), "-1e-15 F"),
    (MAGIC.replace("C3 outd vss 1f", "C3 outd vss 0"), "0 F"),
    ("\n".join(line for line in MAGIC.splitlines() if not line.startswith("C")), "no capacitor"),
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
    assert "cannot read" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


def test_bad_thresholds_fail():
    with pytest.raises(ReductionError):
        pexreduce.reduce([("a", "b", FF)], share=1.5)
    with pytest.raises(ReductionError):
        pexreduce.reduce([("a", "b", FF)], absolute=-FF)
    with pytest.raises(ReductionError):
        pexreduce.reduce([("a", "b", FF)], ground="gnd")
