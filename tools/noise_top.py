import argparse
import math
import os
import re
import sys
from pathlib import Path

BAND_HZ = 590e6
TOTAL = "inoise_total"
LINE = re.compile(r"^(inoise_total\S*)\s*=\s*(\S+)\s*$")
MOSFET = re.compile(r"^inoise_total\.m\.(.+)\.msky130\w*$")
KIT_RESISTOR = re.compile(r"^inoise_total_r\.(.+)\.r(body|head)$")


class RecordError(Exception):
    pass


def read_record(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise RecordError(f"{path}: no such file") from None

    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.startswith(TOTAL):
            continue
        match = LINE.match(line)
        try:
            value = float(match.group(2)) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value) or value < 0:
            raise RecordError(f"{path}:{number}: cannot parse {line.strip()!r}")
        values[match.group(1)] = value
    if TOTAL not in values:
        raise RecordError(f"{path}: no {TOTAL} line")
    return values


def device(name):
    for pattern in (MOSFET, KIT_RESISTOR):
        match = pattern.match(name)
        if match:
            return match.group(1)
    return name[len(TOTAL) + 1:]


def contributions(values):
    """Total and per-device input noise averaged over the band, in A/rtHz, largest first."""
    # A vector whose name extends another's by '.' or '_' is one source of that device.
    names = [name for name in values if name != TOTAL]
    devices = [
        name for name in names
        if not any(name != other and name.startswith(other) and name[len(other)] in "._" for other in names)
    ]

    squares = {}
    for name in devices:
        key = device(name)
        squares[key] = squares.get(key, 0.0) + values[name] ** 2

    table = [(key, math.sqrt(square / BAND_HZ)) for key, square in squares.items()]
    table.sort(key=lambda item: item[1], reverse=True)
    return values[TOTAL] / math.sqrt(BAND_HZ), table


def block(key):
    """The block of the front end that a device key belongs to, or the key itself outside it."""
    path = key.split(".")
    if path[0] == "xafe" and len(path) > 1:
        return path[1][1:] if path[1].startswith("x") else path[1]
    return key


def blocks(table):
    """Per-block input noise from the per-device table, added as squares, largest first."""
    squares = {}
    for key, value in table:
        name = block(key)
        squares[name] = squares.get(name, 0.0) + value ** 2
    grouped = [(name, math.sqrt(square)) for name, square in squares.items()]
    grouped.sort(key=lambda item: item[1], reverse=True)
    return grouped


def figure_name(key):
    path = [part for part in key.split(".") if part != "xafe"]
    return "noise_" + "_".join(path) + "_pa"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Largest input noise contributions of the noise bench.")
    parser.add_argument("path", nargs="?", help="printed noise2 vectors (default $SIGNOFF_DIR/noise_contrib.txt)")
    parser.add_argument("--top", type=int, default=8)
    options = parser.parse_args(argv)

    path = options.path
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("noise_top: no path given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 1
        path = Path(folder) / "noise_contrib.txt"

    try:
        total, table = contributions(read_record(path))
    except RecordError as error:
        print(f"noise_top: {error}", file=sys.stderr)
        return 1

    for key, value in table[:options.top]:
        print(f"{figure_name(key)} = {value * 1e12:.3f}")
    for name, value in blocks(table):
        print(f"noise_block_{name}_pa = {value * 1e12:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
