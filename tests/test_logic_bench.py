import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "logic"
sys.path.insert(0, str(ROOT))

from tools import logic_bench  # noqa: E402
from tools.logic_bench import BenchError  # noqa: E402


def case(name):
    return [CASES / name]


# KNOWN ANSWER


def test_result_line_is_read():
    log = "check residue: 4 run, 1 failed\nRESULT checks 12 failures 3\n"
    assert logic_bench.read_result(log) == (12, 3)


def test_compiled_bench_gives_its_counts(tmp_path):
    assert logic_bench.run_bench("known", "known_tb", case("known.sv"), tmp_path) == (3, 2)


def test_product_benches_pass(tmp_path, capsys):
    assert logic_bench.main(["--work", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "failures = 0" in lines
    checks = [line for line in lines if line.startswith("checks = ")]
    assert len(checks) == 1 and int(checks[0].split(" = ")[1]) > 1000


# ORDER


@pytest.mark.parametrize("order", [("known", "clean"), ("clean", "known")])
def test_failures_add_over_benches(order, tmp_path, capsys, monkeypatch):
    benches = {"known": ("known_tb", case("known.sv")), "clean": ("clean_tb", case("clean.sv"))}
    monkeypatch.setattr(logic_bench, "BENCHES", {name: benches[name] for name in order})
    assert logic_bench.main(["--work", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-2:] == ["checks = 10", "failures = 2"]


# MISSING OR GARBLED


@pytest.mark.parametrize("log", [
    "",
    "check residue: 4 run, 0 failed\n",
    "RESULT checks 12 failures two\n",
    "RESULT checks 12 failures 0\nRESULT checks 12 failures 0\n",
    "RESULT checks 0 failures 0\n",
    "RESULT checks 2 failures 5\n",
])
def test_bad_log_fails(log):
    with pytest.raises(BenchError):
        logic_bench.read_result(log)


@pytest.mark.parametrize("sources", [case("broken.sv"), case("absent.sv"), case("silent.sv")])
def test_bench_without_result_fails(sources, tmp_path):
    top = {"broken.sv": "broken_tb", "absent.sv": "absent_tb", "silent.sv": "silent_tb"}[sources[0].name]
    with pytest.raises(BenchError):
        logic_bench.run_bench("bad", top, sources, tmp_path)


def test_command_fails_without_figure(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(logic_bench, "BENCHES", {"broken": ("broken_tb", case("broken.sv"))})
    assert logic_bench.main(["--work", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "failures" not in captured.out
    assert "=" not in captured.err
