import json
import shutil

import pytest

from outdrift import flow
from outdrift.corners import ROOT

CASES = ROOT / "tests" / "cases"
SLOW_FIRST = CASES / "flow_corners_slow_first.rpt"
FAST_FIRST = CASES / "flow_corners_fast_first.rpt"
ROUTE = CASES / "flow_route.json"
FINAL = CASES / "flow_final.json"


def work_folder(tmp_path, corners=SLOW_FIRST, route=ROUTE, final=FINAL):
    """A WORK_HOME laid out as the flow leaves it, with the given reports."""
    paths = flow.report_paths(tmp_path)
    for key, source in (("corners", corners), ("route", route), ("final", final)):
        if source is not None:
            paths[key].parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(source, paths[key])
    return tmp_path


# CORNER FIGURES

@pytest.mark.parametrize("case", [SLOW_FIRST, FAST_FIRST])
def test_worst_slack_over_both_corners_in_either_order(case):
    figures = flow.corner_figures(case.read_text())
    # setup is worst at the slow corner (clk_word) and hold at the fast one (clk_word)
    assert figures["slow"]["setup"] == pytest.approx(-28.4028)
    assert figures["fast"]["setup"] == pytest.approx(-3.6385)
    assert figures["slow"]["hold"] == pytest.approx(0.1260)
    assert figures["fast"]["hold"] == pytest.approx(0.0682)
    assert figures["slow"]["power_w"] == pytest.approx(3.6053e-01)
    assert figures["fast"]["power_w"] == pytest.approx(5.2811e-01)


@pytest.mark.parametrize("case", [SLOW_FIRST, FAST_FIRST])
def test_bench_figures_take_the_worst_corner(tmp_path, case):
    result = flow.figures(work_folder(tmp_path, corners=case))
    assert result["setup_slack_ns"] == pytest.approx(-28.4028)
    assert result["hold_slack_ns"] == pytest.approx(0.0682)
    assert result["route_violations"] == 0
    assert result["power_fast_mw"] == pytest.approx(528.11)
    assert result["cell_area_um2"] == pytest.approx(167502, abs=1)
    assert result["utilisation_pct"] == pytest.approx(52.2, abs=0.05)


def test_a_report_cut_short_fails():
    text = SLOW_FIRST.read_text()
    with pytest.raises(flow.FlowError, match="no end"):
        flow.corner_figures(text[:text.index("== corner fast hold")])


def test_a_missing_corner_fails():
    text = SLOW_FIRST.read_text()
    cut = text[:text.index("== corner fast setup")] + "== end\n"
    with pytest.raises(flow.FlowError, match="no setup at corner fast"):
        flow.corner_figures(cut)


def test_a_garbled_slack_line_fails():
    text = SLOW_FIRST.read_text().replace("clk_word                              -28.4028",
                                          "clk_word                              -28.40x8")
    assert text != SLOW_FIRST.read_text()
    with pytest.raises(flow.FlowError, match="unreadable line"):
        flow.corner_figures(text)


def test_a_table_with_no_rows_fails():
    text = SLOW_FIRST.read_text()
    start = text.index("== corner slow hold")
    end = text.index("== corner slow power")
    cut = text[:start] + "== corner slow hold\nNo paths found.\n\n" + text[end:]
    with pytest.raises(flow.FlowError, match="not a slack table"):
        flow.corner_figures(cut)


def test_a_garbled_power_total_fails():
    text = SLOW_FIRST.read_text().replace("Total                2.7803e-01",
                                          "Total                nan       ")
    assert text != SLOW_FIRST.read_text()
    with pytest.raises(flow.FlowError, match="no readable Total"):
        flow.corner_figures(text)


def test_an_unknown_corner_fails():
    text = SLOW_FIRST.read_text().replace("== end", "== corner typical setup\n== end")
    with pytest.raises(flow.FlowError):
        flow.corner_figures(text)


# METRICS

def test_a_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing report"):
        flow.figures(work_folder(tmp_path, route=None))
    with pytest.raises(flow.FlowError, match="missing report"):
        flow.figures(work_folder(tmp_path / "b", corners=None))


def test_a_garbled_metrics_file_fails(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text(ROUTE.read_text()[:40])
    with pytest.raises(flow.FlowError, match="garbled report"):
        flow.figures(work_folder(tmp_path / "work", route=garbled))


def test_a_metric_without_a_number_fails(tmp_path):
    final = json.loads(FINAL.read_text())
    final["finish__design__instance__area__stdcell"] = "N/A"
    broken = tmp_path / "final.json"
    broken.write_text(json.dumps(final))
    with pytest.raises(flow.FlowError, match="no number"):
        flow.figures(work_folder(tmp_path / "work", final=broken))


def test_route_violations_count_drc_errors_and_antenna_nets(tmp_path):
    route = json.loads(ROUTE.read_text())
    route["detailedroute__route__drc_errors"] = 3
    route["detailedroute__antenna__violating__nets"] = 2
    changed = tmp_path / "route.json"
    changed.write_text(json.dumps(route))
    result = flow.figures(work_folder(tmp_path / "work", route=changed))
    assert (result["route_violations"], result["route_drc_errors"],
            result["antenna_nets"]) == (5, 3, 2)


# RUN

def test_a_failed_flow_fails_the_bench(tmp_path, monkeypatch):
    failing = tmp_path / "run.sh"
    failing.write_text("echo 'make: *** [do-5_2_route] Error 1'\nexit 2\n")
    monkeypatch.setattr(flow, "RUN", failing)
    assert flow.main([str(tmp_path / "run")]) == 1


def test_figures_print_as_name_equals_number():
    lines = flow.lines({"route_violations": 0, "setup_slack_ns": -0.25, "cells": 10})
    assert lines == ["route_violations = 0", "setup_slack_ns = -0.2500", "cells = 10"]


def test_run_script_refuses_a_work_folder_in_the_repository():
    import subprocess
    outside_build = ROOT / "flow" / "orfs-work"
    result = subprocess.run(["sh", str(flow.RUN), str(outside_build)], capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 2 and "outside" in result.stderr
    assert not outside_build.exists()
