import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "modes"
sys.path.insert(0, str(ROOT))

from tools import modes_report  # noqa: E402

RUNS = CASES.relative_to(ROOT) / "runs"


def run_tool(*arguments):
    return subprocess.run(
        [sys.executable, str(ROOT / "tools" / "modes_report.py"), *map(str, arguments)],
        capture_output=True,
        text=True,
        cwd=ROOT,
        env={"PATH": "/usr/bin:/bin", "HOME": ""},
    )


@pytest.fixture(scope="module")
def table():
    return modes_report.collect(modes_report.read_settings(CASES / "settings.toml"), RUNS)


# RUN LIST


def test_list_names_each_point_once():
    outcome = run_tool(CASES / "settings.toml", "build/modes", "--list")
    assert outcome.returncode == 0, outcome.stderr
    logs = outcome.stdout.split()
    assert logs[:2] == ["build/modes/level_ua-50+rate_gbps-1.0/slow.log", "build/modes/level_ua-50+rate_gbps-1.0/fast.log"]
    assert len(logs) == 8
    assert len(set(logs)) == 8


# KNOWN ANSWER


def test_points_are_read(table):
    rates = table["Data rate"]
    assert rates[1.0]["slow"] == modes_report.Point("pass", 150.2, 0)
    assert rates[1.0]["fast"].eye == pytest.approx(181.7)
    assert rates[1.5]["fast"].state == "fail"
    assert rates[1.5]["fast"].eye == pytest.approx(55.3)
    assert rates[1.5]["slow"].state == "pass"


def test_refused_eye_keeps_its_figures(table):
    point = table["Data rate"][2.0]["slow"]
    assert point.state == "fail"
    assert point.eye == pytest.approx(-12.5)
    assert point.errors == 3
    assert "closed" in point.note


def test_report(tmp_path):
    output = tmp_path / "modes.md"
    outcome = run_tool(CASES / "settings.toml", RUNS, "--output", output)
    assert outcome.returncode == 1
    text = output.read_text()
    first = text.splitlines()[0]
    assert "tools/modes_report.py" in first and "make modes" in first
    assert "| 1 | 150.2 mV, 0 err | 181.7 mV, 0 err |" in text
    assert "| 1.5 | 98.4 mV, 0 err | **55.3 mV, 0 err** |" in text
    assert "| 2 | **-12.5 mV, 3 err** | failed |" in text
    assert "Every point up to 1 Gb/s passes at every corner. At 1.5 Gb/s it fails at fast." in text
    assert "The first point, 50 uA," not in text
    assert "- rate_gbps 2 Gb/s at slow: eye: eye is closed at every phase in the window." in text


# WORST


@pytest.mark.parametrize(
    "states, expected",
    [(["pass", "pass", "fail"], 2.0), (["pass", "fail", "pass"], 1.5), (["fail", "pass", "pass"], None)],
)
def test_highest_passing_stops_at_the_first_failure(states, expected):
    rows = {}
    for value, state in zip([1.5, 2.0, 2.5], states):
        rows[value] = {"slow": modes_report.Point("pass", 100.0, 0), "fast": modes_report.Point(state, 100.0, 0)}
    assert modes_report.highest_passing(rows) == expected


def test_either_corner_failing_stops_it():
    for slow, fast in (("pass", "failed"), ("failed", "pass")):
        rows = {1.0: {"slow": modes_report.Point(slow), "fast": modes_report.Point(fast)}}
        assert modes_report.highest_passing(rows) is None


# BAD INPUT


def test_truncated_missing_and_garbled_runs_fail(table):
    assert "did not finish" in table["Data rate"][2.0]["fast"].note
    assert table["Data rate"][2.0]["fast"].state == "failed"
    assert table["Input range"][100]["fast"].note == "not run"
    garbled = table["Input range"][100]["slow"]
    assert garbled.state == "failed"
    assert "rate_eye" in garbled.note


def test_missing_settings(tmp_path):
    outcome = run_tool(tmp_path / "absent.toml", RUNS, "--output", tmp_path / "out.md")
    assert outcome.returncode == 2
    assert "no such file" in outcome.stderr
    assert not (tmp_path / "out.md").exists()


def test_sweep_without_values(tmp_path):
    settings = tmp_path / "settings.toml"
    settings.write_text(
        'corners = ["slow"]\neye_row = "rate_eye"\nerrors_row = "rate_function"\n'
        '[[sweep]]\nname = "Data rate"\nparameter = "rate_gbps"\nunit = "Gb/s"\n'
    )
    outcome = run_tool(settings, RUNS, "--list")
    assert outcome.returncode == 2
    assert "no values" in outcome.stderr


# M1 DURING ONES


def test_current_row_adds_m1_to_the_cell(tmp_path):
    settings = modes_report.read_settings(CASES / "settings_current.toml")
    rates = modes_report.collect(settings, RUNS)["Data rate"]
    assert rates[1.0]["slow"].current == pytest.approx(188.556)
    assert rates[1.0]["fast"].current is None
    assert modes_report.point_text(rates[1.0]["slow"]) == "150.2 mV, 0 err, M1 188.6 uA"
    assert modes_report.point_text(rates[1.0]["fast"]) == "181.7 mV, 0 err"

    output = tmp_path / "modes.md"
    run_tool(CASES / "settings_current.toml", RUNS, "--output", output)
    assert "| 1 | 150.2 mV, 0 err, M1 188.6 uA | 181.7 mV, 0 err |" in output.read_text()


def test_unmeasured_current_leaves_the_point_standing():
    settings = modes_report.read_settings(CASES / "settings_current.toml")
    point = modes_report.collect(settings, RUNS)["Data rate"][1.5]["slow"]
    assert point.state == "pass"
    assert point.current is None


def test_without_a_current_row_nothing_is_added(table):
    assert table["Data rate"][1.0]["slow"].current is None
