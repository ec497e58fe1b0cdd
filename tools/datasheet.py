import argparse
import csv
import json
import math
import re
import statistics
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
PLACEHOLDER = re.compile(r"\{\{(\w+)\}\}")

# Where each bench's figures come from. The drawn input stage and balun are
# simulated from their extraction and every other block from its schematic.
SOURCES = {
    "ac": "extracted core",
    "noise": "extracted core",
    "loop": "extracted core",
    "dac": "extracted core",
    "cal": "extracted core",
    "chain": "extracted core",
    "powerdown": "extracted core",
    "threshold": "extracted core",
    "comp": "schematic",
    "model": "model, fitted to the extracted core",
    "logic": "RTL in Icarus",
    "flow": "routed netlist",
}


class DataError(Exception):
    pass


@dataclass
class Value:
    row: str
    corner: str
    sample: int | None
    at: str
    statistic: str
    value: float


def parse_where(where):
    """'tt', 'tt sample 3', 'tt vdd=1.71' or 'tt, sigma of 30 samples'."""
    head, _, statistic = where.partition(",")
    words = head.split()
    if not words:
        raise DataError(f"empty corner in {where!r}")
    corner, sample, at = words[0], None, []
    index = 1
    while index < len(words):
        if words[index] == "sample" and index + 1 < len(words) and words[index + 1].isdigit():
            sample = int(words[index + 1])
            index += 2
        elif "=" in words[index]:
            at.append(words[index])
            index += 1
        else:
            raise DataError(f"cannot read {where!r}")
    return corner, sample, " ".join(at), statistic.strip()


def read_values(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DataError(f"{path}: no such file") from None

    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header is None or header[:3] != ["row", "where", "value"]:
        raise DataError(f"{path}: not a values table")
    values = []
    seen = set()
    for number, fields in enumerate(reader, start=2):
        if len(fields) < 3:
            raise DataError(f"{path}:{number}: expected row, where and value")
        try:
            value = float(fields[2])
        except ValueError:
            raise DataError(f"{path}:{number}: cannot parse {fields[2]!r}") from None
        # signoff writes some figures twice, once at full precision
        key = (fields[0], fields[1])
        if key in seen:
            continue
        seen.add(key)
        corner, sample, at, statistic = parse_where(fields[1])
        values.append(Value(fields[0], corner, sample, at, statistic, value))
    if not values:
        raise DataError(f"{path}: no values")
    return values


def read_figures(path):
    """name = value lines that a bench printed, the last of each name."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        raise DataError(f"{path}: no such file") from None
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        figures[match.group(1)] = value
    return figures


def bench_figures(run, bench, corners=CORNERS):
    """Figures of each corner's nominal run of a bench, from its logs."""
    table = {}
    for corner in corners:
        folder = Path(run) / "spec" / bench / corner
        figures = {}
        for log in ("run.log", "post.log"):
            if (folder / log).exists():
                figures.update(read_figures(folder / log))
        if not figures:
            raise DataError(f"{folder}: no figures")
        table[corner] = figures
    return table


def read_pending(path):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise DataError(f"{path}: no such file") from None
    items = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        key, separator, reason = line.partition("  ")
        if not separator or not reason.strip():
            raise DataError(f"{path}:{number}: expected a key, two spaces and a reason")
        items.append((key.strip(), reason.strip()))
    return items


def read_rows(config):
    """Specification rows of a configuration and the files that it includes."""
    try:
        data = tomllib.loads(Path(config).read_text())
    except (FileNotFoundError, tomllib.TOMLDecodeError) as error:
        raise DataError(f"{config}: {error}") from None
    rows, benches = read_rows(data["include"]) if "include" in data else ([], {})
    rows = rows + data.get("spec", [])
    for bench in data.get("bench", []):
        benches[bench["name"]] = bench
    return rows, benches


# FORMATTING
def number(value):
    if value == 0:
        return "0"
    if not math.isfinite(value):
        return str(value)
    digits = max(0, 3 - int(math.floor(math.log10(abs(value)))))
    return f"{value:.{min(digits, 4)}f}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    if not parts:
        return "quoted"
    text = ", ".join(parts)
    return text + (" (stretch)" if row.get("stretch") else "")


def cell_text(cell):
    return str(cell).replace("|", "\\|")


def table(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(cell_text(cell) for cell in line) + " |" for line in lines]
    return "\n".join(out)


# SUMMARIES
def corner_text(values):
    if not values:
        return ""
    statistic = [value for value in values if value.statistic]
    if statistic:
        return f"{number(statistic[0].value)} ({statistic[0].statistic})"
    samples = [value.value for value in values if value.sample is not None]
    if samples:
        return f"{number(min(samples))} to {number(max(samples))} ({len(samples)} samples)"
    points = sorted(values, key=lambda value: value.at)
    if len(points) == 1:
        return number(points[0].value)
    return ", ".join(f"{number(point.value)} ({point.at})" for point in points)


def summary(values):
    """Least, typical and greatest value of a row over every corner and sample."""
    figures = [value.value for value in values]
    typical_values = [value for value in values if value.corner == "tt"]
    nominal = [value.value for value in typical_values if value.sample is None and not value.at]
    if nominal:
        typical = nominal[0]
    elif typical_values:
        typical = statistics.median(value.value for value in typical_values)
    else:
        typical = math.nan
    return min(figures), typical, max(figures)


def electrical_table(rows, benches, values):
    by_row = {}
    for value in values:
        by_row.setdefault(value.row, []).append(value)
    lines = []
    for row in rows:
        found = by_row.get(row["name"], [])
        bench = row["figure"].split(".")[0]
        source = SOURCES.get(bench, "")
        if not found:
            lines.append([row["about"], limit_text(row), "", "", "", row.get("unit", ""), source, "not run"])
            continue
        least, typical, greatest = summary(found)
        lines.append([
            row["about"], limit_text(row), number(least),
            "" if math.isnan(typical) else number(typical), number(greatest),
            row.get("unit", ""), source, row["name"],
        ])
    return table(["Parameter", "Limit", "Min", "Typ", "Max", "Unit", "Source", "Row"], lines)


def corner_table(rows, values, corners=CORNERS):
    by_key = {}
    for value in values:
        by_key.setdefault((value.row, value.corner), []).append(value)
    lines = []
    for row in rows:
        cells = [corner_text(by_key.get((row["name"], corner), [])) for corner in corners]
        if not any(cells):
            continue
        lines.append([row["name"], *cells, row.get("unit", "")])
    return table(["Row", *corners, "Unit"], lines)


def figure_table(figures, names, corners=CORNERS):
    """Named figures of a bench by corner, each with its description."""
    lines = []
    for name, description in names:
        cells = []
        for corner in corners:
            value = figures.get(corner, {}).get(name)
            cells.append("" if value is None else number(value))
        if any(cells):
            lines.append([description, name, *cells])
    return table(["Parameter", "Name", *corners], lines)


def pending_table(items):
    return table(["Item", "Reason"], [[f"`{key}`", reason] for key, reason in items])


# DOCUMENT
def fill(template, sections):
    def replace(match):
        name = match.group(1)
        if name not in sections:
            raise DataError(f"template names an unknown section {name!r}")
        return sections[name]

    return PLACEHOLDER.sub(replace, template)


def run_name(run):
    report = Path(run) / "report.json"
    try:
        data = json.loads(report.read_text())
    except FileNotFoundError:
        raise DataError(f"{report}: no such file") from None
    except json.JSONDecodeError as error:
        raise DataError(f"{report}: {error}") from None
    return f"`signoff run signoff/aurtide.toml` (signoff {data.get('version', '?')}, SIGNOFF {data.get('verdict', '?')})"


DAC_FIGURES = [
    ("Trim span, half the step from code 0 to 31, span high", "span_mv"),
    ("LSB step at the outputs, span high", "lsb_mv"),
    ("Half-unit step", "half_step_lsb"),
]

CAL_FIGURES = [
    ("Input (iin) level after calibration, V", "iin_v"),
    ("Output common mode after calibration, V", "out_cm_v"),
    ("Common-gate bias vbg, V", "vbg_v"),
    ("Balun output bp, V", "bp_v"),
    ("Balun output bn, V", "bn_v"),
    ("Offset before calibration, signed, mV", "offset_before_mv"),
    ("Offset after calibration, signed, mV", "offset_after_signed_mv"),
    ("Final trim code", "final_code"),
    ("Reset release to done, ns", "cal_time_ns"),
]


def build(run, config, template, pending):
    rows, benches = read_rows(config)
    values = read_values(Path(run) / "spec" / "values.csv")
    sections = {
        "run": run_name(run),
        "electrical": electrical_table(rows, benches, values),
        "corners": corner_table(rows, values),
        "pending": pending_table(read_pending(pending)),
        "dac": figure_table(bench_figures(run, "dac"), [(text, name) for text, name in DAC_FIGURES]),
        "levels": figure_table(bench_figures(run, "chain"), [("Supply power, mW", "power_mw"), ("Done, ns from time zero", "done_ns")]),
    }
    return fill(Path(template).read_text(), sections)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet from a signoff run.")
    parser.add_argument("--run", default="build/signoff/aurtide")
    parser.add_argument("--config", default="signoff/aurtide.toml")
    parser.add_argument("--template", default="tools/datasheet.md.in")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--output", default="doc/datasheet.md")
    options = parser.parse_args(argv)
    try:
        text = build(options.run, options.config, options.template, options.pending)
    except DataError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    Path(options.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
