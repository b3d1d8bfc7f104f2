import json
import shutil
from pathlib import Path

import pytest

from pecan_listen import flow

CASES = Path(__file__).parent / "cases"


def corner_report(slow_setup, slow_hold, fast_setup, fast_hold):
    sections = [("slow", "max", slow_setup), ("slow", "min", slow_hold),
                ("fast", "max", fast_setup), ("fast", "min", fast_hold)]
    lines = []
    for corner, delay, slack in sections:
        mark = "VIOLATED" if slack < 0 else "MET"
        lines += [f"CORNER {corner} {delay}", "Startpoint: a", "Endpoint: b",
                  f"Path Type: {delay}", f"Corner: {corner}", "",
                  f"{slack:15.3f}   slack ({mark})", ""]
    return "\n".join(lines)


# TIMING
def test_known_corner_report():
    slacks = flow.corner_slacks((CASES / "flow_corners.rpt").read_text())
    assert slacks["slow"] == {"setup": pytest.approx(1.372), "hold": pytest.approx(0.261)}
    assert slacks["fast"] == {"setup": pytest.approx(2.750), "hold": pytest.approx(0.109)}
    assert flow.worst_slack(slacks, "setup") == pytest.approx(1.372)
    assert flow.worst_slack(slacks, "hold") == pytest.approx(0.109)


def test_worst_slack_slow_worse():
    slacks = flow.corner_slacks(corner_report(1.5, 0.1, 3.0, 0.3))
    assert flow.worst_slack(slacks, "setup") == pytest.approx(1.5)
    assert flow.worst_slack(slacks, "hold") == pytest.approx(0.1)


def test_worst_slack_fast_worse():
    slacks = flow.corner_slacks(corner_report(3.0, 0.3, 1.5, 0.1))
    assert flow.worst_slack(slacks, "setup") == pytest.approx(1.5)
    assert flow.worst_slack(slacks, "hold") == pytest.approx(0.1)


def test_worst_path_of_a_section():
    text = corner_report(2.0, 0.2, 3.0, 0.3).replace(
        "CORNER slow min", "CORNER slow min\nCorner: slow\n         -0.250   slack (VIOLATED)")
    slacks = flow.corner_slacks(text)
    assert slacks["slow"]["hold"] == pytest.approx(-0.25)
    assert flow.worst_slack(slacks, "hold") == pytest.approx(-0.25)


def test_slack_sign_against_its_mark_fails():
    text = corner_report(2.0, 0.2, 3.0, 0.3).replace("0.200   slack (MET)", "0.200   slack (VIOLATED)")
    with pytest.raises(flow.ReportError):
        flow.corner_slacks(text)


def test_garbled_corner_report_fails():
    with pytest.raises(flow.ReportError):
        flow.corner_slacks((CASES / "flow_corners_garbled.rpt").read_text())


def test_missing_section_fails():
    text = corner_report(2.0, 0.2, 3.0, 0.3)
    with pytest.raises(flow.ReportError):
        flow.corner_slacks(text[:text.index("CORNER fast min")])


def test_path_of_another_corner_fails():
    text = corner_report(2.0, 0.2, 3.0, 0.3).replace("Corner: fast", "Corner: slow")
    with pytest.raises(flow.ReportError):
        flow.corner_slacks(text)


def test_section_without_paths_fails():
    text = corner_report(2.0, 0.2, 3.0, 0.3)
    text = text[:text.index("CORNER fast min")] + "CORNER fast min\nNo paths found.\n"
    with pytest.raises(flow.ReportError):
        flow.corner_slacks(text)


def test_unknown_corner_fails():
    text = corner_report(2.0, 0.2, 3.0, 0.3) + "\nCORNER typ max\nCorner: typ\n  5.000   slack (MET)\n"
    with pytest.raises(flow.ReportError):
        flow.corner_slacks(text)


# METRICS
def test_known_route_metrics():
    metrics = json.loads((CASES / "flow_route.json").read_text())
    assert flow.route_violations(metrics) == {"route_drc": 0, "antenna": 0}
    metrics["detailedroute__route__drc_errors"] = 3
    metrics["detailedroute__antenna__violating__nets"] = 2
    assert flow.route_violations(metrics) == {"route_drc": 3, "antenna": 2}


def test_route_metric_missing_or_garbled_fails():
    metrics = json.loads((CASES / "flow_route.json").read_text())
    for value in ("0", None, 1.5, -1):
        garbled = dict(metrics, **{"detailedroute__route__drc_errors": value})
        with pytest.raises(flow.ReportError):
            flow.route_violations(garbled)
    del metrics["detailedroute__antenna__violating__nets"]
    with pytest.raises(flow.ReportError):
        flow.route_violations(metrics)


def test_known_final_metrics():
    metrics = json.loads((CASES / "flow_final.json").read_text())
    figures = flow.final_figures(metrics)
    assert figures["cells"] == 875
    assert figures["flip_flops"] == 103
    assert figures["cell_area_um2"] == pytest.approx(12646.4)
    assert figures["die_area_um2"] == pytest.approx(38683)
    assert figures["electrical_violations"] == 0
    metrics.update({"finish__timing__drv__max_slew": 2, "finish__timing__drv__max_fanout": 1})
    assert flow.final_figures(metrics)["electrical_violations"] == 3


def test_final_metrics_missing_or_inconsistent_fails():
    metrics = json.loads((CASES / "flow_final.json").read_text())
    with pytest.raises(flow.ReportError):
        flow.final_figures(dict(metrics, **{"finish__design__instance__count": 50}))
    del metrics["finish__design__instance__count__class:sequential_cell"]
    with pytest.raises(flow.ReportError):
        flow.final_figures(metrics)


# KLAYOUT DRC
def test_known_drc_report():
    errors, density = flow.drc_markers((CASES / "flow_drc.lyrdb").read_text())
    assert errors == {"M2.b": 2, "Slt.i_M1": 1}
    assert density == {"M1.j": 1, "AFil.g2/g3": 1}


def test_truncated_drc_report_fails():
    with pytest.raises(flow.ReportError):
        flow.drc_markers((CASES / "flow_drc_truncated.lyrdb").read_text())


def test_drc_report_of_another_cell_or_rule_fails():
    text = (CASES / "flow_drc.lyrdb").read_text()
    with pytest.raises(flow.ReportError):
        flow.drc_markers(text.replace("<top-cell>sensor_ctrl", "<top-cell>mixer"))
    with pytest.raises(flow.ReportError):
        flow.drc_markers(text.replace("<category>'M2.b'", "<category>'M9.b'", 1))
    with pytest.raises(flow.ReportError):
        flow.drc_markers(text.replace("<multiplicity>1", "<multiplicity>one", 1))


# WHOLE RUN
def work_folder(tmp_path):
    for source, target in ((CASES / "flow_corners.rpt", flow.CORNER_REPORT),
                           (CASES / "flow_route.json", flow.ROUTE_METRICS),
                           (CASES / "flow_final.json", flow.FINAL_METRICS),
                           (CASES / "flow_drc.lyrdb", flow.DRC_REPORT)):
        (tmp_path / target).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source, tmp_path / target)
    return tmp_path


def test_figures_of_a_run(tmp_path, capsys):
    assert flow.main([str(work_folder(tmp_path))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "setup_slack_ns = 1.372" in lines
    assert "hold_slack_ns = 0.109" in lines
    assert "violations = 3" in lines
    assert "density_markers = 2" in lines
    assert "density rules, not counted: AFil.g2/g3 (1), M1.j (1)" in lines


@pytest.mark.parametrize("report", [flow.CORNER_REPORT, flow.ROUTE_METRICS, flow.FINAL_METRICS, flow.DRC_REPORT])
def test_missing_report_fails(tmp_path, capsys, report):
    (work_folder(tmp_path) / report).unlink()
    assert flow.main([str(tmp_path)]) == 1
    assert "violations =" not in capsys.readouterr().out


def test_garbled_metrics_fail(tmp_path):
    (work_folder(tmp_path) / flow.ROUTE_METRICS).write_text('{"detailedroute__route__drc_errors": 0,')
    assert flow.main([str(tmp_path)]) == 1
