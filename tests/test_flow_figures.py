import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "flow"
sys.path.insert(0, str(ROOT))

from tools import flow_figures  # noqa: E402
from tools.flow_figures import FigureError  # noqa: E402


# KNOWN ANSWER


def test_slack_is_read_with_its_sign():
    assert flow_figures.read_slack(CASES / "slack_slow.log") == {
        "setup": 2.0795, "hold": 0.578, "gate_setup": 8.7642, "gate_hold": 0.7293,
    }
    negative = flow_figures.read_slack(CASES / "slack_negative.log")
    assert negative["setup"] == -0.3125
    assert negative["gate_hold"] == -0.02


def test_route_violations_come_from_the_last_iteration():
    assert flow_figures.read_route_violations(CASES / "route_clean.log", CASES / "route_clean.rpt") == 0
    assert flow_figures.read_route_violations(CASES / "route_left.log", CASES / "route_left.rpt") == 3


def test_cell_count():
    assert flow_figures.read_cell_count(CASES / "synth_stat.txt") == 52


# ORDER


@pytest.mark.parametrize("counts, expected", [((4, 0), 0), ((0, 4), 4)])
def test_last_count_wins_in_either_order(counts, expected, tmp_path):
    log = tmp_path / "route.log"
    log.write_text("".join(f"[INFO DRT-0199]   Number of violations = {count}.\n" for count in counts))
    report = tmp_path / "route.rpt"
    report.write_text("violation type: Short\n\tsrcs: net:a net:b\n" * expected)
    assert flow_figures.read_route_violations(log, report) == expected


# MISSING OR GARBLED


@pytest.mark.parametrize("name", [
    "slack_no_path.log", "slack_garbled.log", "slack_no_hold.log", "slack_twice.log", "absent.log", "route_clean.log",
])
def test_bad_slack_log_fails(name):
    with pytest.raises(FigureError):
        flow_figures.read_slack(CASES / name)


@pytest.mark.parametrize("log, report", [
    ("route_no_count.log", "route_clean.rpt"),
    ("route_clean.log", "route_left.rpt"),
    ("route_left.log", "route_clean.rpt"),
    ("route_clean.log", "absent.rpt"),
    ("absent.log", "route_clean.rpt"),
])
def test_bad_route_record_fails(log, report):
    with pytest.raises(FigureError):
        flow_figures.read_route_violations(CASES / log, CASES / report)


@pytest.mark.parametrize("name", ["synth_stat_garbled.txt", "absent.txt"])
def test_bad_cell_count_fails(name):
    with pytest.raises(FigureError):
        flow_figures.read_cell_count(CASES / name)


def test_flow_without_its_home_prints_no_figure(tmp_path):
    done = subprocess.run(
        [sys.executable, str(ROOT / "flow" / "run.py"), "--work", str(tmp_path / "work")],
        capture_output=True, text=True, env={"PATH": "/usr/bin:/bin", "HOME": "", "PDK_ROOT": str(tmp_path)},
    )
    assert done.returncode != 0
    assert "=" not in done.stdout + done.stderr
    assert "FLOW_HOME" in done.stderr
