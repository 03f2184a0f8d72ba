#-------------------------------------------------------------------------------
# test_flow.py  figures from the stock flow's reports
#-------------------------------------------------------------------------------
import json
import shutil
from pathlib import Path

import pytest

from revramp import flow

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def run_folder(tmp_path, drc="flow_drc_clean.rpt", final=None, route=None):
    """A run folder laid out as the flow leaves it, from the cases."""
    logs, reports = tmp_path / "logs" / flow.STAGE, tmp_path / "reports" / flow.STAGE
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    (logs / "6_report.json").write_text(json.dumps(final) if final else case("flow_final.json"))
    (logs / "5_2_route.json").write_text(json.dumps(route) if route else case("flow_route.json"))
    shutil.copy(CASES / "flow_corners.rpt", reports / "6_corners.rpt")
    shutil.copy(CASES / drc, reports / "5_route_drc.rpt")
    return tmp_path


#---------------------------------------- corner report
def test_corners_read():
    assert flow.read_corners(case("flow_corners.rpt")) == {"slow": (6.8818, 0.9144), "fast": (11.2819, 0.2827)}


@pytest.mark.parametrize("name, says", [
    ("flow_corners_no_fast.rpt", "no fast corner"),
    ("flow_corners_nan.rpt", "not a finite number"),
    ("flow_corners_untimed.rpt", "no path is timed"),
    ("flow_corners_no_header.rpt", "header"),
])
def test_corner_report_faults_raise(name, says):
    with pytest.raises(flow.FlowError, match=says):
        flow.read_corners(case(name))


#---------------------------------------- DRC report
def test_drc_entries_counted():
    assert flow.count_drc(case("flow_drc_three.rpt")) == 3
    assert flow.count_drc(case("flow_drc_clean.rpt")) == 0


def test_cut_drc_report_raises():
    with pytest.raises(flow.FlowError, match="unread line"):
        flow.count_drc(case("flow_drc_cut.rpt"))


#---------------------------------------- metrics
def test_missing_metric_raises():
    with pytest.raises(flow.FlowError, match="no finish__timing__hold__ws"):
        flow.read_metrics(case("flow_route.json"), ["finish__timing__hold__ws"])


@pytest.mark.parametrize("text", ['{"ws": "N/A"}', '{"ws": null}', '{"ws": true}', '{"ws": 1.2', "[1.2]"])
def test_unreadable_metric_raises(text):
    with pytest.raises(flow.FlowError):
        flow.read_metrics(text, ["ws"])


#---------------------------------------- one run
def test_clean_run_figures(tmp_path):
    found = flow.figures(run_folder(tmp_path))
    assert (found["drc"], found["antennas"]) == (0, 0)
    assert found["setup"] == pytest.approx(6.8818)
    assert found["hold"] == pytest.approx(0.2827)
    assert found["cells"] == 259


def test_report_and_metrics_must_agree_on_drc(tmp_path):
    with pytest.raises(flow.FlowError, match="lists 3 violations"):
        flow.figures(run_folder(tmp_path, drc="flow_drc_three.rpt"))


def test_antenna_nets_counted(tmp_path):
    route = json.loads(case("flow_route.json")) | {"detailedroute__antenna__violating__nets": 2}
    assert flow.figures(run_folder(tmp_path, route=route))["antennas"] == 2


def test_corners_must_agree_with_metrics(tmp_path):
    final = json.loads(case("flow_final.json")) | {"finish__timing__hold__ws": 0.1}
    with pytest.raises(flow.FlowError, match="worst hold slack"):
        flow.figures(run_folder(tmp_path, final=final))


def test_missing_report_raises(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "reports" / flow.STAGE / "5_route_drc.rpt").unlink()
    with pytest.raises(flow.FlowError, match="5_route_drc.rpt"):
        flow.figures(folder)


def test_failed_flow_raises(tmp_path, monkeypatch):
    script = tmp_path / "run.sh"
    script.write_text("echo detailed placement failed\nexit 2\n")
    monkeypatch.setattr(flow, "SCRIPT", script)
    with pytest.raises(flow.FlowError, match="exited with 2(.|\n)*detailed placement failed"):
        flow.run_flow(tmp_path / "run")
