"""Tests of flow/figures.py on flow report trees with known figures."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

FLOW = Path(__file__).resolve().parents[1] / "flow"
sys.path.insert(0, str(FLOW))
import figures  # noqa: E402
from figures import FlowError  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "flow"


@pytest.fixture
def work(tmp_path):
    shutil.copytree(CASE, tmp_path / "work")
    return tmp_path / "work"


def write_corners(work, lines, setup_ws, hold_ws):
    (work / figures.CORNER_REPORT).write_text("\n".join(lines) + "\n")
    (work / figures.FINISH_METRICS).write_text(
        f'{{"finish__timing__setup__ws": {setup_ws}, "finish__timing__hold__ws": {hold_ws}}}')


def test_known_answer(work):
    result = figures.figures(work)
    assert result["setup_slack_ns"] == (12.5, "slow")
    assert result["hold_slack_ns"] == (0.25, "fast")
    assert result["route_violations"] == 3


@pytest.mark.parametrize("slow, fast, worst", [(3.0, 7.0, (3.0, "slow")), (7.0, 3.0, (3.0, "fast")),
                                               (-0.4, 0.2, (-0.4, "slow")), (0.2, -0.4, (-0.4, "fast"))])
def test_worst_of_unequal_corners_in_either_order(work, slow, fast, worst):
    lines = [f"slow setup {slow}", "slow hold 1.0", f"fast setup {fast}", "fast hold 2.0"]
    write_corners(work, lines, worst[0], 1.0)
    result = figures.figures(work)
    assert result["setup_slack_ns"] == worst
    assert result["hold_slack_ns"] == (1.0, "slow")


def test_printed_figures(work):
    run = subprocess.run([sys.executable, str(FLOW / "figures.py"), str(work)],
                         capture_output=True, text=True)
    assert run.returncode == 0
    assert run.stdout == "setup_slack_ns = 12.500\nhold_slack_ns = 0.250\nroute_violations = 3\n"


@pytest.mark.parametrize("lines", [
    ["slow setup 1.0", "slow hold 1.0", "fast setup 1.0"],                     # fast hold missing
    ["slow setup 1.0", "slow hold 1.0", "fast setup 1.0", "fast hold n/a"],    # garbled number
    ["slow setup 1.0", "slow hold 1.0", "fast setup 1.0", "fast hold 1e+30"],  # unconstrained
    ["slow setup 1.0", "slow hold 1.0", "fast setup 1.0", "fast hold 1.0", "worst slack max 1.0"],
    ["slow setup 1.0", "slow hold 1.0", "slow hold 1.0", "fast setup 1.0", "fast hold 1.0"],
    [],
])
def test_incomplete_or_garbled_corner_report_fails(work, lines):
    write_corners(work, lines, 1.0, 1.0)
    with pytest.raises(FlowError):
        figures.figures(work)


def test_disagreement_with_the_flow_metric_fails(work):
    write_corners(work, ["slow setup 2.0", "slow hold 1.0", "fast setup 4.0", "fast hold 1.0"], 4.0, 1.0)
    with pytest.raises(FlowError, match="setup"):
        figures.figures(work)


@pytest.mark.parametrize("missing", [figures.CORNER_REPORT, figures.FINISH_METRICS, figures.ROUTE_METRICS])
def test_missing_file_fails(work, missing):
    (work / missing).unlink()
    with pytest.raises(FlowError):
        figures.figures(work)


@pytest.mark.parametrize("text", ['{"detailedroute__route__drc_errors__iter:0": 5}',
                                  '{"detailedroute__route__drc_errors": "0"}',
                                  '{"detailedroute__route__drc_errors": 1.5}',
                                  '{"detailedroute__route__drc_errors": -1}',
                                  '{"detailedroute__route__drc_errors": 0',
                                  "[0]"])
def test_missing_or_garbled_route_metric_fails(work, text):
    (work / figures.ROUTE_METRICS).write_text(text)
    with pytest.raises(FlowError):
        figures.figures(work)


def test_missing_slack_metric_fails(work):
    (work / figures.FINISH_METRICS).write_text('{"finish__timing__setup__ws": 12.5}')
    with pytest.raises(FlowError, match="hold"):
        figures.figures(work)


def test_failure_exits_non_zero_and_prints_no_figure(tmp_path):
    run = subprocess.run([sys.executable, str(FLOW / "figures.py"), str(tmp_path)],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "=" not in run.stdout
