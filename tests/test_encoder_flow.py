import json
import shutil
from pathlib import Path

import pytest

from measure import encoder_flow
from measure.common import MeasureError

CASE = Path(__file__).parent / "cases" / "encoder_flow"


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASE, folder)
    return folder


def set_line(path, name, value):
    lines = [line for line in path.read_text().splitlines() if not line.startswith(name)]
    if value is not None:
        lines.append(f"{name} {value}")
    path.write_text("\n".join(lines) + "\n")


def test_worst_slack_over_corners(run):
    assert encoder_flow.worst_slacks(run) == {"setup_slack_ns": -0.215, "hold_slack_ns": 0.08}


def test_worst_slack_either_order(run):
    set_line(run / "timing_slow.txt", "setup_slack_ns", "1.0300")
    set_line(run / "timing_fast.txt", "setup_slack_ns", "-0.2150")
    set_line(run / "timing_slow.txt", "hold_slack_ns", "0.0800")
    set_line(run / "timing_fast.txt", "hold_slack_ns", "0.4100")
    assert encoder_flow.worst_slacks(run) == {"setup_slack_ns": -0.215, "hold_slack_ns": 0.08}


def test_route_violations_add_drc_and_antenna(run):
    assert encoder_flow.route_violations(run) == 5


def test_missing_corner_fails(run):
    (run / "timing_fast.txt").unlink()
    with pytest.raises(MeasureError, match="timing_fast"):
        encoder_flow.worst_slacks(run)


def test_missing_slack_fails(run):
    set_line(run / "timing_slow.txt", "hold_slack_ns", None)
    with pytest.raises(MeasureError, match="hold_slack_ns"):
        encoder_flow.worst_slacks(run)


@pytest.mark.parametrize("value", ["nan", "-", "1e+30", "INF"])
def test_garbled_or_untimed_slack_fails(run, value):
    set_line(run / "timing_slow.txt", "setup_slack_ns", value)
    with pytest.raises(MeasureError):
        encoder_flow.worst_slacks(run)


def test_missing_route_count_fails(run):
    path = run / encoder_flow.ROUTE_JSON
    metrics = json.loads(path.read_text())
    del metrics["detailedroute__antenna__violating__nets"]
    path.write_text(json.dumps(metrics))
    with pytest.raises(MeasureError, match="antenna"):
        encoder_flow.route_violations(run)


def test_garbled_route_metrics_fail(run):
    (run / encoder_flow.ROUTE_JSON).write_text('{"detailedroute__route__drc_errors": ')
    with pytest.raises(MeasureError, match="not JSON"):
        encoder_flow.route_violations(run)


def test_missing_route_metrics_fail(run):
    (run / encoder_flow.ROUTE_JSON).unlink()
    with pytest.raises(MeasureError, match="missing"):
        encoder_flow.route_violations(run)
