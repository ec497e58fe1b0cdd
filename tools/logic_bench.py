import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RESULT = re.compile(r"^RESULT checks (\d+) failures (\d+)\s*$")
TIME_LIMIT_S = 60

MODEL = ["benches/logic/aurtide_frontend_fit.sv", "benches/logic/aurtide_frontend_model.sv", "rtl/aurtide_cal.sv"]
BENCHES = {
    "selfcheck": ("aurtide_cal_tb", MODEL + ["benches/logic/aurtide_cal_tb.sv"]),
    "reset": ("aurtide_cal_reset_tb", MODEL + ["benches/logic/aurtide_cal_reset_tb.sv"]),
}


class BenchError(Exception):
    pass


def read_result(text):
    """Checks run and checks failed from a testbench's log, which must hold exactly one RESULT line."""
    results = [line for line in text.splitlines() if line.startswith("RESULT")]
    if len(results) != 1:
        raise BenchError(f"expected one RESULT line, found {len(results)}")
    match = RESULT.match(results[0])
    if not match:
        raise BenchError(f"cannot parse {results[0].strip()!r}")
    checks, failures = int(match.group(1)), int(match.group(2))
    if checks == 0:
        raise BenchError("the testbench ran no check")
    if failures > checks:
        raise BenchError(f"{failures} failures out of {checks} checks")
    return checks, failures


def run_bench(name, top, sources, work):
    """Compiles one testbench with Icarus, runs it and returns its checks and failures."""
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    image = work / f"{name}.vvp"
    image.unlink(missing_ok=True)

    compiled = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image), *map(str, sources)],
        capture_output=True, text=True, cwd=ROOT,
    )
    if compiled.returncode != 0 or not image.exists():
        raise BenchError(f"{name}: compile failed\n{compiled.stderr.strip()}")

    try:
        ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                             cwd=work, timeout=TIME_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: no result within {TIME_LIMIT_S} s") from None
    log = ran.stdout + ran.stderr
    (work / f"{name}.log").write_text(log)
    if ran.returncode != 0:
        raise BenchError(f"{name}: vvp exited with {ran.returncode}")

    for line in log.splitlines():
        if line.startswith(("FAIL", "check ")):
            print(f"{name}: {line}")
    try:
        return read_result(log)
    except BenchError as error:
        raise BenchError(f"{name}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the search logic's testbenches in Icarus.")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic")))
    arguments = parser.parse_args(argv)

    total_checks = 0
    total_failures = 0
    try:
        for name, (top, sources) in BENCHES.items():
            checks, failures = run_bench(name, top, sources, arguments.work)
            print(f"{name}: {failures} of {checks} checks failed")
            total_checks += checks
            total_failures += failures
    except (BenchError, OSError) as error:
        # signoff reads name=value lines on stderr as figures, so a compiler
        # message must not carry an equals sign.
        print(f"logic bench: {error}".replace("=", " is "), file=sys.stderr)
        return 1

    print(f"checks = {total_checks}")
    print(f"failures = {total_failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
