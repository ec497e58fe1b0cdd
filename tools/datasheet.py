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


def bench_figures(run, bench, corners=CORNERS, logs=("run.log", "post.log")):
    """Figures of each corner's nominal run of a bench, from its logs."""
    table = {}
    for corner in corners:
        folder = Path(run) / "spec" / bench / corner
        figures = {}
        for log in logs:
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
    if float(value).is_integer() and abs(value) < 1e6:
        return str(int(value))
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
    for description, name in names:
        cells = []
        for corner in corners:
            value = figures.get(corner, {}).get(name)
            cells.append("" if value is None else number(value))
        if any(cells):
            lines.append([description, name, *cells])
    return table(["Parameter", "Name", *corners], lines)


def pending_table(items):
    if not items:
        return "Nothing is pending."
    return table(["Item", "Reason"], [[f"`{key}`", reason] for key, reason in items])


# DOCUMENT
def fill(template, sections):
    def replace(match):
        name = match.group(1)
        if name not in sections:
            raise DataError(f"template names an unknown section {name!r}")
        return sections[name]

    return PLACEHOLDER.sub(replace, template)


def read_report(run):
    report = Path(run) / "report.json"
    try:
        data = json.loads(report.read_text())
    except FileNotFoundError:
        raise DataError(f"{report}: no such file") from None
    except json.JSONDecodeError as error:
        raise DataError(f"{report}: {error}") from None
    if "verdict" not in data or "checks" not in data:
        raise DataError(f"{report}: no verdict or checks")
    return data


def run_name(report, config):
    return f"`signoff run {config}` (signoff {report.get('version', '?')}, SIGNOFF {report['verdict']})"


def signoff_table(reports):
    """Each check of each configuration's run, and each item of its fault and layout checks."""
    lines = []
    for config, report in reports:
        for name, check in report["checks"].items():
            status = check.get("status", "?")
            if status == "n/a":
                continue
            items = check.get("items", [])
            passed = sum(item.get("status") == "pass" for item in items)
            lines.append([f"`{config}`", name, status, f"{passed} of {len(items)} items passed"])
            if name in ("faults", "drc", "lvs"):
                for item in items:
                    lines.append(["", f"{name}: {item['name']}", item.get("status", "?"), item.get("text", "")])
    return table(["Run", "Check", "Status", "Result"], lines)


DAC_FIGURES = [
    ("Trim span, half the step from code 0 to 31, span high", "span_mv"),
    ("LSB step at the outputs, span high", "lsb_mv"),
    ("Half-unit step", "half_step_lsb"),
]

AC_FIGURES = [
    ("Transimpedance at 10 MHz, dBOhm", "zt_10m"),
    ("Peaking above the 10 MHz value, dB", "peaking_db"),
    ("Lower -3 dB corner, kHz", "low_corner_khz"),
]

CHAIN_FIGURES = [
    ("Input (iin) level, V", "iin_v"),
    ("Output common mode, V", "out_cm_v"),
    ("Differential output left after calibration, mV", "residue_mv"),
    ("Supply power while receiving data, mW", "power_mw"),
    ("done, ns from the start of the run (reset released at 45 ns)", "done_ns"),
    ("PRBS-7 eye, mV", "eye_mv"),
]

MODEL_FIGURES = [
    ("Transimpedance at 10 MHz, Ohm", "zt_ohm"),
    ("Natural frequency of the pole pair, MHz", "f0_mhz"),
    ("Quality factor of the pole pair", "q"),
    ("Lower real pole, MHz", "f1_mhz"),
    ("Upper real pole, MHz", "f2_mhz"),
    ("Input-referred white noise current, pA/rtHz", "in_pa"),
    ("Input level, V", "vin_v"),
    ("Input current at which vos_mv holds, uA", "ihold_ua"),
    ("Output common mode, V", "vcm_v"),
    ("Output offset at code 10000, half high, 50 uA held, mV", "vos_mv"),
    ("Step of bit 4, mV", "step_bit4_mv"),
    ("Step of bit 3, mV", "step_bit3_mv"),
    ("Step of bit 2, mV", "step_bit2_mv"),
    ("Step of bit 1, mV", "step_bit1_mv"),
    ("Step of bit 0, mV", "step_bit0_mv"),
    ("Step of the half unit, mV", "step_half_mv"),
    ("Steps with span low against span high", "span_low_ratio"),
]

MODEL_CHECKS = [
    ("Transistor -3 dB bandwidth, MHz", "bw_mhz"),
    ("Model -3 dB bandwidth, MHz", "model_bw_mhz"),
    ("Bandwidth error of the model, %", "bw_error_pct"),
    ("Delay fitted beside the pair and left out of the model, ps", "delay_ps"),
    ("Transistor input noise, 10 to 600 MHz average, pA/rtHz", "in_avg_pa"),
    ("Model input noise, 10 to 600 MHz average, pA/rtHz", "model_in_avg_pa"),
    ("Model PRBS-15 eye, mV", "eye_mv"),
    ("Code that calibration ends on, from the fitted steps", "trim_code"),
    ("Offset left at that code, half low, mV", "residue_mv"),
]


def dac_linearity(steps):
    """Span, mean step and worst DNL and INL, in LSB, of binary-weighted bit steps (bit 0 first)."""
    levels = [sum(steps[bit] for bit in range(len(steps)) if code >> bit & 1) for code in range(2 ** len(steps))]
    full_scale = levels[-1] - levels[0]
    if full_scale <= 0:
        raise DataError("the trim steps do not rise with the code")
    lsb = full_scale / (len(levels) - 1)
    dnl = [(levels[code + 1] - levels[code]) / lsb - 1 for code in range(len(levels) - 1)]
    inl = [(levels[code] - levels[0]) / lsb - code for code in range(len(levels))]
    return full_scale / 2, lsb, max(dnl, key=abs), max(inl, key=abs)


def dac_table(model):
    lines = []
    for corner in CORNERS:
        figures = model.get(corner, {})
        try:
            steps = [figures[f"step_bit{bit}_mv"] for bit in range(5)]
            ratio = figures["span_low_ratio"]
            half = figures["step_half_mv"]
        except KeyError as error:
            raise DataError(f"model figures at {corner} lack {error}") from None
        span, lsb, dnl, inl = dac_linearity(steps)
        lines.append([corner, number(span), number(lsb), number(half / lsb), f"{dnl:+.3f}", f"{inl:+.3f}",
                      number(span * ratio), number(lsb * ratio)])
    return table(["Corner", "Span high, mV", "LSB high, mV", "Half unit, LSB", "Worst DNL, LSB",
                  "Worst INL, LSB", "Span low, mV", "LSB low, mV"], lines)


def build(run, config, template, pending, core_run, core_config):
    report = read_report(run)
    core_report = read_report(core_run)
    rows, benches = read_rows(config)
    values = read_values(Path(run) / "spec" / "values.csv")
    model = bench_figures(run, "model", logs=("command.log",))
    sections = {
        "run": run_name(report, config),
        "core_run": run_name(core_report, core_config),
        "signoff": signoff_table([(config, report), (core_config, core_report)]),
        "electrical": electrical_table(rows, benches, values),
        "corners": corner_table(rows, values),
        "pending": pending_table(read_pending(pending)),
        "dac": figure_table(bench_figures(run, "dac"), DAC_FIGURES),
        "levels": figure_table(bench_figures(run, "chain"), CHAIN_FIGURES),
        "ac": figure_table(bench_figures(run, "ac"), AC_FIGURES),
        "dac_model": dac_table(model),
        "model": figure_table(model, MODEL_FIGURES),
        "model_checks": figure_table(model, MODEL_CHECKS),
    }
    return fill(Path(template).read_text(), sections)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet from a signoff run.")
    parser.add_argument("--run", default="build/signoff/aurtide")
    parser.add_argument("--config", default="signoff/aurtide.toml")
    parser.add_argument("--template", default="tools/datasheet.md.in")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--core-run", default="build/signoff/core")
    parser.add_argument("--core-config", default="signoff/core.toml")
    parser.add_argument("--output", default="doc/datasheet.md")
    options = parser.parse_args(argv)
    try:
        text = build(options.run, options.config, options.template, options.pending,
                     options.core_run, options.core_config)
    except DataError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    Path(options.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
