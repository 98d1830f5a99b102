"""The bench count that .ci/run gives signoff, from the table of measured peaks."""

import pytest

from outdrift import peaks


def table(tmp_path, text):
    path = tmp_path / "peaks"
    path.write_text(text)
    return path


def test_committed_table_reads():
    rows = peaks.read()
    assert rows and all(mb > 0 and run for _, mb, run in rows)


def test_rows_and_comments(tmp_path):
    path = table(tmp_path, "# note\nlane 5300 run one  # after\n\nsdl_sweep 900 run two\n")
    assert peaks.read(path) == [("lane", 5300, "run one"), ("sdl_sweep", 900, "run two")]


@pytest.mark.parametrize("text", ["lane 5300\n", "lane lots run\n", "lane 5.3 run\n",
                                  "lane 0 run\n", "lane -5 run\n", "# nothing\n", ""],
                         ids=["no_run", "word", "decimal", "zero", "negative", "comment", "empty"])
def test_bad_table_fails(tmp_path, text):
    with pytest.raises(peaks.PeakError):
        peaks.read(table(tmp_path, text))


def test_missing_table_fails(tmp_path):
    with pytest.raises(peaks.PeakError, match="missing"):
        peaks.read(tmp_path / "peaks")


@pytest.mark.parametrize("largest, memory, cores, expected", [
    (5300, 24103, 8, 4),       # 21692 / 5300
    (2600, 24103, 8, 8),       # memory for 8, cores for 8
    (900, 24103, 8, 8),        # cores bind
    (4000, 24103, 8, 5),
    (30000, 24103, 8, 1),      # never below one
], ids=["lane", "two_six", "cores", "four", "huge"])
def test_jobs(largest, memory, cores, expected):
    assert peaks.jobs(largest, memory, cores) == expected


def test_jobs_fall_as_the_peak_rises():
    counts = [peaks.jobs(largest, 24103, 8) for largest in (2000, 3000, 5300, 8000)]
    assert counts == sorted(counts, reverse=True) and counts[0] > counts[-1]


def test_largest_row_sets_the_count(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(peaks, "memory_mb", lambda: 24103)
    monkeypatch.setattr(peaks.os, "cpu_count", lambda: 8)
    for text in ("a 900 x\nb 5300 y\n", "b 5300 y\na 900 x\n"):
        assert peaks.main(["--table", str(table(tmp_path, text))]) == 0
        assert capsys.readouterr().out == "4\n"


def test_garbled_table_fails_main(tmp_path, capsys):
    assert peaks.main(["--table", str(table(tmp_path, "lane lots run\n"))]) == 1
    assert capsys.readouterr().out == ""


def test_meminfo(tmp_path):
    path = table(tmp_path, "MemFree: 100 kB\nMemTotal: 24682312 kB\n")
    assert peaks.memory_mb(path) == 24103
    with pytest.raises(peaks.PeakError):
        peaks.memory_mb(table(tmp_path, "MemFree: 100 kB\n"))
