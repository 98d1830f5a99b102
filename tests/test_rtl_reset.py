import shutil

import pytest

from outdrift import resettest

STATUS_RESET = "if (!rst_word_n) status <= '0;"


def copy_repository(tmp_path):
    root = tmp_path / "copy"
    shutil.copytree(resettest.ROOT / "rtl", root / "rtl")
    (root / resettest.BENCH).parent.mkdir(parents=True)
    shutil.copy(resettest.ROOT / resettest.BENCH, root / resettest.BENCH)
    return root


def test_real_rtl_has_no_unknown_output(tmp_path):
    assert resettest.run(tmp_path / "run") == 0


def test_one_output_left_unreset_counts_its_bits(tmp_path):
    root = copy_repository(tmp_path)
    top = root / "rtl" / "dqslice_logic.sv"
    text = top.read_text()
    assert text.count(STATUS_RESET) == 1
    top.write_text(text.replace(STATUS_RESET, "if (!rst_word_n) status <= status;"))
    assert resettest.run(tmp_path / "run", root=root) == 8


def test_build_failure_raises(tmp_path):
    root = copy_repository(tmp_path)
    top = root / "rtl" / "dqslice_logic.sv"
    top.write_text(top.read_text().replace("endmodule", "endmodul"))
    with pytest.raises(resettest.ResetTestError):
        resettest.run(tmp_path / "run", root=root)


def test_missing_rtl_raises(tmp_path):
    with pytest.raises(resettest.ResetTestError):
        resettest.run(tmp_path / "run", root=tmp_path)


@pytest.mark.parametrize("log", [
    "checked_output_bits = 837\nunknown_output_bits = 0x\n",
    "checked_output_bits = 837\n",
    "unknown_output_bits = 0\n",
    "checked_output_bits = 837\nunknown_output_bits = 0\nVCD info: dumpfile\n",
    "checked_output_bits = 837\nunknown_output_bits = 0\nunknown_output_bits = 0\n",
    "checked_output_bits = 0\nunknown_output_bits = 0\n",
    "checked_output_bits = 8\nunknown_output_bits = 9\n",
    "",
])
def test_garbled_log_raises(log):
    with pytest.raises(resettest.ResetTestError):
        resettest.parse(log)


def test_parse_reads_the_count():
    assert resettest.parse("checked_output_bits = 837\nunknown_output_bits = 12\n") == 12
