"""Summary of the receiver pair's mismatch samples (outdrift.rxpairmc), on written sample folders."""

import pytest

from outdrift import rxpairmc


def write(folder, values, corner="tt"):
    """Sample folders 1.. with post.log figures from (rise, fall) pairs."""
    for index, (rise, fall) in enumerate(values, start=1):
        sample = folder / f"{corner}_sample_{index}"
        sample.mkdir(parents=True)
        (sample / "post.log").write_text(
            f"mismatch_rise_ps = {rise:.4f}\nmismatch_fall_ps = {fall:.4f}\n"
            f"mismatch_ps = {max(abs(rise), abs(fall)):.4f}\ncpu_s = 1.5\npeak_mb = {100 + index}\n")
    return folder


def test_known_summary(tmp_path):
    folder = write(tmp_path, [(-10.0, 8.0), (4.0, -27.0), (2.0, 2.0), (30.0, 1.0)])
    found = rxpairmc.summary(rxpairmc.samples(folder), 4)
    assert found["samples"] == 4
    assert found["mismatch_worst_ps"] == pytest.approx(30.0)
    assert found["mismatch_worst_sample"] == 4
    assert found["mismatch_rise_mean_ps"] == pytest.approx(6.5)
    assert found["mismatch_fall_mean_ps"] == pytest.approx(-4.0)
    # sample standard deviation of -10, 4, 2, 30 about 6.5
    assert found["mismatch_rise_sd_ps"] == pytest.approx((851 / 3) ** 0.5, abs=0.001)
    assert found["samples_over_limit"] == 2
    assert found["cpu_s"] == pytest.approx(6.0)
    assert found["peak_mb"] == pytest.approx(104)


@pytest.mark.parametrize("values,worst", [([(26.0, 0.0), (0.0, -24.0)], 1),
                                          ([(0.0, -24.0), (26.0, 0.0)], 2)])
def test_worst_in_either_order(tmp_path, values, worst):
    found = rxpairmc.summary(rxpairmc.samples(write(tmp_path, values)), 2)
    assert found["mismatch_worst_ps"] == pytest.approx(26.0)
    assert found["mismatch_worst_sample"] == worst
    assert found["samples_over_limit"] == 1


def test_missing_sample_fails(tmp_path):
    folder = write(tmp_path, [(1.0, 1.0)] * 3)
    with pytest.raises(rxpairmc.SampleError, match="missing \\[4\\]"):
        rxpairmc.summary(rxpairmc.samples(folder), 4)


def test_garbled_or_missing_post_fails(tmp_path):
    folder = write(tmp_path, [(1.0, 1.0)] * 2)
    (folder / "tt_sample_2" / "post.log").write_text("mismatch_rise_ps = 1.0\nmismatch_ps = x\n")
    with pytest.raises(rxpairmc.SampleError, match="unreadable"):
        rxpairmc.samples(folder)
    (folder / "tt_sample_2" / "post.log").write_text("mismatch_rise_ps = 1.0\n")
    with pytest.raises(rxpairmc.SampleError, match="no mismatch_fall_ps"):
        rxpairmc.samples(folder)
    (folder / "tt_sample_2" / "post.log").unlink()
    with pytest.raises(rxpairmc.SampleError, match="missing"):
        rxpairmc.samples(folder)
    with pytest.raises(rxpairmc.SampleError, match="missing"):
        rxpairmc.samples(tmp_path / "none")


def test_two_corners_fail(tmp_path):
    write(tmp_path, [(1.0, 1.0)])
    write(tmp_path / "x", [(1.0, 1.0)])
    for sample in (tmp_path / "x").iterdir():
        sample.rename(tmp_path / sample.name.replace("tt_", "ss_cold_").replace("_1", "_2"))
    with pytest.raises(rxpairmc.SampleError, match="corners"):
        rxpairmc.samples(tmp_path)
