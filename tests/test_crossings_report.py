import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "crossings"
sys.path.insert(0, str(ROOT))

from tools import crossings_report  # noqa: E402


def run_tool(*arguments):
    return subprocess.run(
        [sys.executable, str(ROOT / "tools" / "crossings_report.py"), *map(str, arguments)],
        capture_output=True,
        text=True,
        cwd=ROOT,
        env={"PATH": "/usr/bin:/bin", "HOME": ""},
    )


def collected(benches=("ac",)):
    corners, rows = crossings_report.read_config(CASES / "config.toml", root=ROOT)
    return crossings_report.collect(CASES, list(benches), [corner["name"] for corner in corners], rows)


# KNOWN ANSWER


def test_config_keeps_own_corners_and_included_rows():
    corners, rows = crossings_report.read_config(CASES / "config.toml", root=ROOT)
    assert [corner["name"] for corner in corners] == ["slow", "fast"]
    assert set(rows) == {"zt_100mhz", "bandwidth_stretch", "final_code"}
    assert rows["zt_100mhz"]["min"] == 60


def test_figures_and_states_are_read():
    cells = collected()["ac"]
    assert list(cells) == ["zt_100mhz", "bandwidth_stretch"]
    assert cells["zt_100mhz"]["slow"].value == pytest.approx(62.29)
    assert cells["zt_100mhz"]["slow"].state == "met"
    assert cells["zt_100mhz"]["fast"].value == pytest.approx(59.47)
    assert cells["zt_100mhz"]["fast"].state == "missed"
    assert cells["bandwidth_stretch"]["fast"].value == pytest.approx(721.5)


def test_report_lists_misses(tmp_path):
    output = tmp_path / "crossings.md"
    outcome = run_tool(CASES / "config.toml", CASES, "--benches", "ac", "--output", output)
    assert outcome.returncode == 1
    text = output.read_text()
    assert "crossings_report.py" in text.splitlines()[0] and "make crossings" in text.splitlines()[0]
    assert "| zt_100mhz | dBOhm | at least 60 | 62.29 | **59.47** missed | fast |" in text
    assert "- zt_100mhz missed at fast" in text
    assert "- bandwidth_stretch missed at fast: 721.5 MHz, at least 800 (stretch)." in text


# WORST


@pytest.mark.parametrize("slow, fast", [(62.3, 60.5), (60.5, 62.3)])
def test_worst_of_a_lower_limit(slow, fast):
    cells = {"slow": crossings_report.Cell("met", slow), "fast": crossings_report.Cell("met", fast)}
    expected = ("slow", slow) if slow < fast else ("fast", fast)
    assert crossings_report.worst({"min": 60}, cells) == expected


@pytest.mark.parametrize("slow, fast", [(3.0, 29.0), (29.0, 3.0)])
def test_worst_of_a_window(slow, fast):
    cells = {"slow": crossings_report.Cell("met", slow), "fast": crossings_report.Cell("met", fast)}
    expected = ("slow", slow) if slow > fast else ("fast", fast)
    assert crossings_report.worst({"min": 1, "max": 30}, cells) == expected


# BAD INPUT


def test_crash_and_truncated_log_fail():
    cells = collected(["cal"])["cal"]["final_code"]
    assert cells["slow"].state == "failed"
    assert "no file" in cells["slow"].note
    assert cells["fast"].state == "failed"
    assert "did not finish" in cells["fast"].note


def test_bench_with_no_log_fails(tmp_path):
    output = tmp_path / "crossings.md"
    outcome = run_tool(CASES / "config.toml", CASES, "--benches", "dac", "--output", output)
    assert outcome.returncode == 1
    assert "| dac |  | quoted | failed | failed |  |" in output.read_text()
    assert "- dac failed at slow (dac bench): not run." in output.read_text()


@pytest.mark.parametrize("detail", ["abc dBOhm (at least 60) at slow", "nan dBOhm (at least 60) at slow", ""])
def test_garbled_figure_fails(detail):
    assert crossings_report.cell_of("met on the schematic", detail).state == "failed"


def test_missing_config(tmp_path):
    outcome = run_tool(tmp_path / "absent.toml", CASES, "--benches", "ac", "--output", tmp_path / "out.md")
    assert outcome.returncode == 2
    assert "no such file" in outcome.stderr
    assert not (tmp_path / "out.md").exists()
