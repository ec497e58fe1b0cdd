import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

try:
    from tools.prbs import PERIOD, START_PS, UNIT_PS, prbs7, runs_window
except ImportError:
    from prbs import PERIOD, START_PS, UNIT_PS, prbs7, runs_window

START = START_PS * 1e-12
UNIT = UNIT_PS * 1e-12
WINDOW_UNITS = 3
WINDOW = WINDOW_UNITS * UNIT  # latency search, fixed in time at every bit period
STEP_TOLERANCE = 1e-3  # of the time step
RECORDS = {"prbs7": "chain_diff.txt", "runs": "runs_diff.txt"}


class RecordError(Exception):
    pass


@dataclass
class EyeResult:
    eye: float  # V, negative when closed
    bit_errors: int
    latency: float  # s
    at_window_edge: bool


def read_wrdata(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise RecordError(f"{path}: no such file") from None
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from None

    times = []
    values = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise RecordError(f"{path}:{number}: expected 'time value', got {line.strip()!r}")
        try:
            time, value = float(fields[0]), float(fields[1])
        except ValueError:
            raise RecordError(f"{path}:{number}: cannot parse {line.strip()!r}") from None
        if not (math.isfinite(time) and math.isfinite(value)):
            raise RecordError(f"{path}:{number}: non-finite entry {line.strip()!r}")
        times.append(time)
        values.append(value)

    if len(times) < 2:
        raise RecordError(f"{path}: fewer than two data rows")
    return np.array(times), np.array(values)


def time_step(times):
    steps = np.diff(times)
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 2
        raise RecordError(f"time does not increase at data row {row}")
    step = float(np.median(steps))
    if np.max(np.abs(steps - step)) > STEP_TOLERANCE * step:
        raise RecordError("time step is not uniform, linearize the vector before wrdata")
    return step


def measure(times, values, bits=None, first=None, unit=UNIT):
    """Eye of the given bits, sent one unit apart from the boundary first.

    By default these are the second PRBS-7 pattern of the chain bench.
    """
    if bits is None:
        bits, first = prbs7(PERIOD), START + PERIOD * unit
    bits = np.array(bits, dtype=bool)
    step = time_step(times)
    delays = np.arange(int(math.floor(WINDOW / step + 1e-6)) + 1) * step

    # RECORD COVERAGE
    last_sample = first + (len(bits) - 1) * unit + delays[-1]
    slack = STEP_TOLERANCE * step
    if times[0] > first + slack or times[-1] < last_sample - slack:
        raise RecordError(
            f"record spans {times[0] * 1e9:.3f} to {times[-1] * 1e9:.3f} ns, "
            f"needs {first * 1e9:.3f} to {last_sample * 1e9:.3f} ns"
        )

    # SAMPLE EVERY BIT
    boundaries = first + np.arange(len(bits)) * unit
    instants = boundaries[np.newaxis, :] + delays[:, np.newaxis]
    samples = np.interp(instants, times, values)

    # VERTICAL EYE PER PHASE
    eyes = samples[:, bits].min(axis=1) - samples[:, ~bits].max(axis=1)

    # Take the middle of a flat top, so an ideal eye is not sampled at its opening edge.
    best = float(eyes.max())
    flat = eyes >= best - 1e-9 * max(abs(best), 1e-12)
    first_flat = int(np.argmax(flat))
    last_flat = first_flat
    while last_flat + 1 < len(eyes) and flat[last_flat + 1]:
        last_flat += 1
    chosen = (first_flat + last_flat) // 2

    decided = samples[chosen] > 0
    return EyeResult(
        eye=float(eyes[chosen]),
        bit_errors=int(np.count_nonzero(decided != bits)),
        latency=float(delays[chosen]),
        at_window_edge=first_flat == 0 or last_flat == len(eyes) - 1,
    )


# STREAM TIMING
# A deck whose stream differs from the chain bench's writes it beside its
# record as name and value pairs, so that the figures follow its parameters.
TIMING_KEYS = ("unit_ps", "start_ns", "skip", "count")


def read_timing(path):
    """Bits to judge, the boundary of the first and the bit period, from a deck's timing file."""
    path = Path(path)
    try:
        fields = path.read_text().split()
    except FileNotFoundError:
        raise RecordError(f"{path}: no such file") from None

    if len(fields) % 2:
        raise RecordError(f"{path}: expected name and value pairs, got {' '.join(fields)!r}")
    found = {}
    for name, text in zip(fields[0::2], fields[1::2]):
        if name not in TIMING_KEYS or name in found:
            raise RecordError(f"{path}: unexpected or repeated name {name!r}")
        try:
            value = float(text)
        except ValueError:
            raise RecordError(f"{path}: cannot parse {name} {text!r}") from None
        if not math.isfinite(value) or value < 0 or (value == 0 and name != "skip"):
            raise RecordError(f"{path}: {name} {text} is out of range")
        if name in ("skip", "count") and value != int(value):
            raise RecordError(f"{path}: {name} {text} is not a whole number of bits")
        found[name] = value

    missing = [name for name in TIMING_KEYS if name not in found]
    if missing:
        raise RecordError(f"{path}: no {', '.join(missing)}")

    unit = found["unit_ps"] * 1e-12
    skip, count = int(found["skip"]), int(found["count"])
    return prbs7(skip + count)[skip:], found["start_ns"] * 1e-9 + skip * unit, unit


def main(argv=None):
    parser = argparse.ArgumentParser(description="Eye opening of a PRBS bench output.")
    parser.add_argument("path", nargs="?", help="wrdata file (default chain_diff.txt, or runs_diff.txt)")
    parser.add_argument("--pattern", choices=sorted(RECORDS), default="prbs7",
                        help="the chain bench's second PRBS-7 period, or the runs bench's PRBS-15 window")
    parser.add_argument("--timing", help="stream timing file written by the deck")
    options = parser.parse_args(argv)
    if options.timing and options.pattern == "runs":
        parser.error("--timing applies to prbs7 streams only")

    # A bare file name is looked up in the run folder of a signoff bench.
    folder = os.environ.get("SIGNOFF_DIR")
    if options.path is None and not folder:
        print("eye: no path given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    def located(name):
        name = Path(name)
        return Path(folder) / name if folder and name.parent == Path(".") else name

    try:
        if options.pattern == "runs":
            bits, first_ps = runs_window()
            stream = (bits, first_ps * 1e-12)
        elif options.timing:
            stream = read_timing(located(options.timing))
        else:
            stream = ()
        result = measure(*read_wrdata(located(options.path or RECORDS[options.pattern])), *stream)
    except RecordError as error:
        print(f"eye: {error}", file=sys.stderr)
        return 1

    print(f"eye_mv = {result.eye * 1e3:.3f}")
    print(f"bit_errors = {result.bit_errors}")
    print(f"latency_ps = {result.latency * 1e12:.1f}")

    # OUTCOMES THAT MUST NOT PASS
    status = 0
    if result.eye <= 0:
        print("eye: eye is closed at every phase in the window", file=sys.stderr)
        status = 2
    if result.at_window_edge:
        print(
            f"eye: best phase lies at the edge of the 0 to {WINDOW * 1e12:.0f} ps "
            "window, latency is not trusted",
            file=sys.stderr,
        )
        status = 2
    return status


if __name__ == "__main__":
    sys.exit(main())
