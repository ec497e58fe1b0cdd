import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))

from tools import noise_top  # noqa: E402

SCALE = 1 / math.sqrt(590e6)


def run_tool(*arguments):
    return subprocess.run(
        [sys.executable, str(ROOT / "tools" / "noise_top.py"), *map(str, arguments)],
        capture_output=True,
        text=True,
        env={"PATH": "/usr/bin:/bin", "HOME": ""},
    )


# KNOWN ANSWER


def test_devices_are_grouped_and_scaled():
    total, table = noise_top.contributions(noise_top.read_record(CASES / "noise_contrib.txt"))
    assert total == pytest.approx(5e-8 * SCALE)
    values = dict(table)
    assert set(values) == {"xafe.xaux.xm2", "xafe.xrgc.xrd", "rpd"}
    assert values["xafe.xaux.xm2"] == pytest.approx(3e-8 * SCALE)
    # Body and head of a kit resistor add as squares: sqrt(3^2 + 2^2).
    assert values["xafe.xrgc.xrd"] == pytest.approx(math.sqrt(13) * 1e-8 * SCALE)
    assert values["rpd"] == pytest.approx(1e-8 * SCALE)


def test_command_prints_largest_first():
    outcome = run_tool(CASES / "noise_contrib.txt")
    assert outcome.returncode == 0, outcome.stderr
    names = [line.split(" = ")[0] for line in outcome.stdout.splitlines()]
    assert names[:3] == ["noise_xrgc_xrd_pa", "noise_xaux_xm2_pa", "noise_rpd_pa"]
    assert names[3:] == ["noise_block_rgc_pa", "noise_block_aux_pa", "noise_block_rpd_pa"]
    assert float(outcome.stdout.splitlines()[1].split(" = ")[1]) == pytest.approx(3e-8 * SCALE * 1e12, abs=1e-3)


def test_blocks_add_devices_as_squares():
    table = [("xafe.xbalun.x12", 3e-12), ("xafe.xrgc.x2", 1e-12), ("xafe.xbalun.x40.x0", 4e-12), ("rpd", 2e-12)]
    grouped = noise_top.blocks(table)
    assert [name for name, _ in grouped] == ["balun", "rpd", "rgc"]
    assert dict(grouped)["balun"] == pytest.approx(5e-12)


# ORDER


@pytest.mark.parametrize("first, second", [(4e-8, 1e-8), (1e-8, 4e-8)])
def test_order_follows_values(first, second):
    values = {
        "inoise_total": 5e-8,
        "inoise_total.m.xafe.xa.xm1.msky130_fd_pr__nfet_01v8": first,
        "inoise_total.m.xafe.xb.xm1.msky130_fd_pr__nfet_01v8": second,
    }
    _, table = noise_top.contributions(values)
    expected = ["xafe.xa.xm1", "xafe.xb.xm1"] if first > second else ["xafe.xb.xm1", "xafe.xa.xm1"]
    assert [key for key, _ in table] == expected


@pytest.mark.parametrize("first, second", [(4e-12, 1e-12), (1e-12, 4e-12)])
def test_block_order_follows_values(first, second):
    grouped = noise_top.blocks([("xafe.xa.xm1", first), ("xafe.xb.xm1", second)])
    assert [name for name, _ in grouped] == (["a", "b"] if first > second else ["b", "a"])


# BAD INPUT


def test_missing_file(tmp_path):
    outcome = run_tool(tmp_path / "absent.txt")
    assert outcome.returncode == 1
    assert "no such file" in outcome.stderr
    assert outcome.stdout == ""


@pytest.mark.parametrize("line", ["inoise_total = 1.2.3e-8", "inoise_total = nan", "inoise_total 5e-8"])
def test_garbled_line(tmp_path, line):
    path = tmp_path / "bad.txt"
    path.write_text(line + "\n")
    outcome = run_tool(path)
    assert outcome.returncode == 1
    assert "cannot parse" in outcome.stderr


def test_no_total(tmp_path):
    path = tmp_path / "partial.txt"
    path.write_text("inoise_total_rpd = 1e-8\n")
    with pytest.raises(noise_top.RecordError, match="no inoise_total"):
        noise_top.read_record(path)
