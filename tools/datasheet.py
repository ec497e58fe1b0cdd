import argparse
import csv
import fnmatch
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
STRETCH_NOTE = re.compile(r"^stretch row (\w+), (met|missed|not met|measured)\b")
SWEEP_HEADER = re.compile(r"^\|\s*(\w+) \((.+?)\)\s*\|(.*)\|$")

# Where each bench's figures come from. The whole-circuit benches simulate the
# drawn top as one flat extraction, the loop bench the drawn core, and the
# comparator bench the comparator's own extraction.
SOURCES = {
    "ac": "extracted top",
    "noise": "extracted top",
    "loop": "extracted core",
    "dac": "extracted top",
    "cal": "extracted top",
    "chain": "extracted top",
    "powerdown": "extracted top",
    "threshold": "extracted top",
    "psrr": "extracted top",
    "ground": "extracted top",
    "cal_low": "extracted top",
    "rate": "extracted top",
    "wake": "extracted top",
    "runs": "extracted top",
    "comp": "extracted comparator",
    "model": "model, fitted to the extracted top",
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


def sample_figures(run, bench, corners=CORNERS, log="run.log"):
    """Figures of each mismatch sample of a bench, by corner and sample number."""
    table = {}
    for corner in corners:
        folders = (Path(run) / "spec" / bench).glob(f"{corner}_sample_*")
        samples = {}
        for folder in folders:
            number = folder.name.rpartition("_")[2]
            if not number.isdigit():
                raise DataError(f"{folder}: not a sample folder")
            samples[int(number)] = read_figures(folder / log)
        if not samples:
            raise DataError(f"{Path(run) / 'spec' / bench}: no samples at {corner}")
        table[corner] = dict(sorted(samples.items()))
    return table


def largest_sample(samples, name):
    """Largest value of a figure over one corner's samples, and the sample that holds it."""
    found = []
    for sample, figures in samples.items():
        if name not in figures:
            raise DataError(f"sample {sample} printed no {name}")
        found.append((figures[name], sample))
    return max(found)


def sample_count(samples, name):
    """Samples that print a figure of 1, and the samples run."""
    count = 0
    for sample, figures in samples.items():
        if figures.get(name) not in (0, 1):
            raise DataError(f"sample {sample}: {name} is {figures.get(name)}, not 0 or 1")
        count += int(figures[name])
    return count, len(samples)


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


def read_sweeps(path):
    """Sweeps of the modes report: each section's table of points, and whether every corner passed each point."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise DataError(f"{path}: no such file") from None
    sweeps = []
    section, sweep = None, None
    for number, line in enumerate(lines, start=1):
        if line.startswith("## "):
            section, sweep = line[3:].strip(), None
            continue
        if not line.startswith("|"):
            sweep = None
            continue
        header = SWEEP_HEADER.match(line)
        if sweep is None and header:
            corners = [cell.strip() for cell in header.group(3).split("|")]
            sweep = {"name": section, "parameter": header.group(1), "unit": header.group(2),
                     "corners": corners, "points": []}
            sweeps.append(sweep)
            continue
        if sweep is None or set(line) <= set("|-: "):
            continue
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(sweep["corners"]) + 1:
            raise DataError(f"{path}:{number}: expected {len(sweep['corners']) + 1} cells")
        try:
            value = float(cells[0])
        except ValueError:
            raise DataError(f"{path}:{number}: cannot parse {cells[0]!r}") from None
        passed = all(cell and cell != "failed" and not cell.startswith("**") for cell in cells[1:])
        sweep["points"].append((value, passed))
    if not sweeps or not all(sweep["points"] for sweep in sweeps):
        raise DataError(f"{path}: no sweep with points")
    return sweeps


def sweep_reach(points):
    """Highest value before the first point that fails at any corner, and that point (None where absent)."""
    reached = None
    for value, passed in points:
        if not passed:
            return reached, value
        reached = value
    return reached, None


def row_statuses(report, pending):
    """Status of each row that a run judged, and of its stretch rows from the notes.

    A row that did not pass is pending where the report or the pending list says so. Otherwise it is missed, or
    keeps the report's own word (error) where the run gave no value.
    """
    name = report.get("name", "")
    keys = [key for key, _ in pending]
    spec = report["checks"].get("spec", {})
    statuses = {}
    for item in spec.get("items", []):
        status = item.get("status")
        if status == "pass":
            statuses[item["name"]] = "met"
        elif item.get("pending") or any(fnmatch.fnmatchcase(f"{name}:spec:{item['name']}", key) for key in keys):
            statuses[item["name"]] = "pending"
        elif status == "fail":
            statuses[item["name"]] = "missed"
        else:
            statuses[item["name"]] = f"{status}, not pending"
    for note in spec.get("notes", []):
        if not note.startswith("stretch row "):
            continue
        match = STRETCH_NOTE.match(note)
        if not match:
            raise DataError(f"cannot read the note {note!r}")
        state = match.group(2)
        if state == "measured":
            statuses[match.group(1)] = "quoted"
        else:
            statuses[match.group(1)] = "stretch met" if state == "met" else "stretch missed"
    return statuses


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


def electrical_table(rows, benches, values, statuses):
    by_row = {}
    for value in values:
        by_row.setdefault(value.row, []).append(value)
    lines = []
    for row in rows:
        found = by_row.get(row["name"], [])
        bench = row["figure"].split(".")[0]
        source = SOURCES.get(bench, "")
        if not found:
            lines.append([row["about"], limit_text(row), "", "", "", row.get("unit", ""), source, row["name"],
                          statuses.get(row["name"], "not run")])
            continue
        least, typical, greatest = summary(found)
        lines.append([
            row["about"], limit_text(row), number(least),
            "" if math.isnan(typical) else number(typical), number(greatest),
            row.get("unit", ""), source, row["name"], statuses.get(row["name"], "not judged"),
        ])
    return table(["Parameter", "Limit", "Min", "Typ", "Max", "Unit", "Source", "Row", "Status"], lines)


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


def worst_text(values, row):
    """A corner's figure, or its worst sample with the sample's number."""
    if not values:
        return ""
    samples = [value for value in values if value.sample is not None]
    if not samples or any(value.statistic for value in values):
        return corner_text(values)
    pick = min if "min" in row and "max" not in row else max
    worst = pick(samples, key=lambda value: value.value)
    return f"{number(worst.value)} (sample {worst.sample} of {len(samples)})"


def row_table(rows, values, statuses, names, corners=CORNERS):
    """Named rows by corner, with the worst sample where a row has samples, its limit and its status."""
    by_name = {row["name"]: row for row in rows}
    by_key = {}
    for value in values:
        by_key.setdefault((value.row, value.corner), []).append(value)
    lines = []
    for description, name in names:
        if name not in by_name:
            raise DataError(f"no row {name} in the configuration")
        row = by_name[name]
        cells = [worst_text(by_key.get((name, corner), []), row) for corner in corners]
        lines.append([description, name, limit_text(row), *cells, row.get("unit", ""),
                      statuses.get(name, "not judged")])
    return table(["Parameter", "Row", "Limit", *corners, "Unit", "Status"], lines)


def join_words(words):
    if len(words) == len(CORNERS):
        return "every corner"
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def unjudged_text(rows, statuses, report):
    """Rows that the run did not pass and that are not pending or stretch, each with the report's own text."""
    texts = {item["name"]: item.get("text", "") for item in report["checks"].get("spec", {}).get("items", [])}
    lines = []
    for row in rows:
        status = statuses.get(row["name"], "not run")
        if status not in ("met", "pending", "quoted", "stretch met", "stretch missed"):
            text = texts.get(row["name"])
            lines.append(f"- {row['name']}, {status}" + (f": {text}" if text else ""))
    if not lines:
        return "Every row that the run did not pass is on the pending list."
    return "These rows were not passed by the run and are not on the pending list:\n\n" + "\n".join(lines)


def shortfall_text(rows, values, statuses, names):
    """One sentence for each named row that is pending or missed, with its worst figure and the corners that miss."""
    by_name = {row["name"]: row for row in rows}
    sentences = []
    for name in names:
        status = statuses.get(name)
        if status not in ("pending", "missed"):
            continue
        row = by_name[name]
        found = [value for value in values if value.row == name]
        if not found:
            sentences.append(f"Row {name} has no figure and is {status}.")
            continue
        high = "max" in row
        worst = max(found, key=lambda value: value.value) if high else min(found, key=lambda value: value.value)
        missing = [corner for corner in CORNERS
                   if any(value.corner == corner and (value.value > row["max"] if high else value.value < row["min"])
                          for value in found)]
        unit = f" {row['unit']}" if row.get("unit") else ""
        on_list = "It is on the pending list." if status == "pending" else "It is not on the pending list."
        sentences.append(
            f"Row {name} misses its limit ({limit_text(row)}{unit}) at {join_words(missing)}, "
            f"worst {number(worst.value)}{unit} at {worst.corner}. {on_list}")
    return " ".join(sentences) if sentences else "No row of this section is pending or missed."


def figure_table(figures, names, corners=CORNERS):
    """Named figures of a bench by corner, each with its description.

    A name may come with the name of a found flag. Where the flag is 0 the figure is only a bound, and the cell
    says so.
    """
    lines = []
    for description, name, *flag in names:
        cells = []
        for corner in corners:
            value = figures.get(corner, {}).get(name)
            if value is None:
                cells.append("")
            elif flag and figures[corner].get(flag[0]) == 0:
                cells.append(f"none down to {number(value)}")
            else:
                cells.append(number(value))
        if any(cells):
            lines.append([description, name, *cells])
    return table(["Parameter", "Name", *corners], lines)


def sample_table(samples, lines_wanted, corners=CORNERS):
    """Largest value or count of 1s of sample figures, by corner."""
    lines = []
    for description, name, how in lines_wanted:
        cells = []
        for corner in corners:
            if how == "largest":
                value, sample = largest_sample(samples[corner], name)
                cells.append(f"{number(value)} (sample {sample})")
            else:
                count, total = sample_count(samples[corner], name)
                cells.append(f"{count} of {total}")
        lines.append([description, name, *cells])
    return table(["Parameter", "Name", *corners], lines)


def sweep_table(sweeps):
    lines = []
    for sweep in sweeps:
        reached, failing = sweep_reach(sweep["points"])
        unit = sweep["unit"]
        first, last = sweep["points"][0][0], sweep["points"][-1][0]
        lines.append([
            sweep["name"], f"{sweep['parameter']}, {first:g} to {last:g} {unit}",
            "none" if reached is None else f"{reached:g} {unit}" + (" (end of the sweep)" if failing is None else ""),
            "none" if failing is None else f"{failing:g} {unit}",
        ])
    return table(["Sweep", "Points", "Highest point passing at every corner", "First failing point"], lines)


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


def signoff_table(reports, pending):
    """Each check of each run, with the items of its spec, fault and layout checks and its stretch rows."""
    lines = []
    for config, report in reports:
        statuses = row_statuses(report, pending)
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
            if name == "spec":
                for item in items:
                    lines.append(["", f"spec: {item['name']}", statuses[item["name"]], item.get("text", "")])
                for note in check.get("notes", []):
                    match = STRETCH_NOTE.match(note)
                    if match:
                        lines.append(["", f"spec: {match.group(1)}", statuses[match.group(1)],
                                      note.partition(": ")[2]])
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
    ("Zero of the low-frequency shelf, kHz (negative in the right half-plane)", "fz_khz"),
    ("Pole of the low-frequency shelf, kHz", "fp_khz"),
]

MODEL_CHECKS = [
    ("Transistor -3 dB bandwidth, MHz", "bw_mhz"),
    ("Model -3 dB bandwidth, MHz", "model_bw_mhz"),
    ("Bandwidth error of the model, %", "bw_error_pct"),
    ("Delay fitted beside the pair and left out of the model, ps", "delay_ps"),
    ("Transistor input noise, 10 to 600 MHz average, pA/rtHz", "in_avg_pa"),
    ("Model input noise, 10 to 600 MHz average, pA/rtHz", "model_in_avg_pa"),
    ("Transistor -3 dB corner below the band, kHz", "low_corner_khz", "low_corner_found"),
    ("Model -3 dB corner below the band, kHz", "model_low_corner_khz", "model_low_corner_found"),
    ("Low-corner error of the model, %", "low_corner_error_pct"),
    ("Magnitude of the transimpedance at DC from the fit, dBOhm", "zt_dc_dbohm"),
    ("Model PRBS-15 eye, mV", "eye_mv"),
    ("Code that calibration ends on, from the fitted steps", "trim_code"),
    ("Offset left at that code, half low, mV", "residue_mv"),
]


PSRR_ROWS = [
    ("1 MHz", "psrr_1mhz"),
    ("10 MHz", "psrr_10mhz"),
    ("100 MHz", "psrr_100mhz"),
    ("1 GHz", "psrr_1ghz"),
]

GROUND_ROWS = [
    ("vss alone, 1 MHz", "ground_1mhz"),
    ("vss alone, 10 MHz", "ground_10mhz"),
    ("vss alone, 100 MHz", "ground_100mhz"),
    ("vss alone, 1 GHz", "ground_1ghz"),
    ("vdd and vss together, 1 MHz", "rails_1mhz"),
    ("vdd and vss together, 10 MHz", "rails_10mhz"),
    ("vdd and vss together, 100 MHz", "rails_100mhz"),
    ("vdd and vss together, 1 GHz", "rails_1ghz"),
]

NOISE_FIGURES = [
    ("Averaged input noise, 10 to 600 MHz, pA/rtHz", "in_avg_pa"),
    ("Input stage, aurtide_rgc (M1, RD, RS, the bleed)", "noise_block_rgc_pa"),
    ("Auxiliary amplifier, aurtide_aux", "noise_block_aux_pa"),
    ("Balun, aurtide_balun", "noise_block_balun_pa"),
    ("Photodiode's 10 kOhm (the source)", "noise_block_rpd_pa"),
    ("Buffer, aurtide_buffer", "noise_block_buffer_pa"),
    ("Trim DAC, aurtide_dac", "noise_block_dac_pa"),
    ("Bias, aurtide_bias", "noise_block_bias_pa"),
    ("Comparator, aurtide_comp", "noise_block_comp_pa"),
    ("Bleed's VSD less its saturation voltage, V", "bleed_margin_v"),
]

MODE_ROWS = [
    ("Span low: trim span", "trim_span_low"),
    ("Span low: offset after calibration, within reach", "offset_after_cal_low"),
    ("Span low: share of samples beyond the span", "beyond_span_low"),
    ("1.25 Gb/s: PRBS-7 eye", "rate_eye"),
    ("1.25 Gb/s: bit errors", "rate_function"),
    ("Wake-up: en rising to done", "wake_time"),
    ("Wake-up: PRBS-7 eye", "wake_eye"),
    ("Wake-up: bit errors", "wake_function"),
    ("Long runs: PRBS-15 window eye", "runs_eye"),
    ("Long runs: bit errors", "runs_errors"),
]

SPAN_LOW_FIGURES = [
    ("LSB step at the outputs, span low, mV", "lsb_low_mv"),
]

SPAN_LOW_SAMPLES = [
    ("Offset after calibration within reach, worst sample, mV", "offset_after_reach_mv", "largest"),
    ("Offset before calibration, largest sample, mV", "offset_before_mv", "largest"),
    ("Samples beyond the low span", "beyond_span", "count"),
]


def read_lef(path):
    """The macro's size and, for each pin, its layer and its first rectangle in the macro's own frame."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise DataError(f"{path}: no such file") from None
    size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", text, re.M)
    origin = re.search(r"^\s*ORIGIN\s+(-?[0-9.]+)\s+(-?[0-9.]+)\s*;", text, re.M)
    if not size:
        raise DataError(f"{path}: no SIZE")
    shift = (float(origin.group(1)), float(origin.group(2))) if origin else (0.0, 0.0)
    pins = {}
    for match in re.finditer(r"^\s*PIN\s+(\S+)(.*?)^\s*END\s+\1\s*$", text, re.M | re.S):
        name, body = match.groups()
        layer = re.search(r"LAYER\s+(\S+)\s*;", body)
        rect = re.search(r"RECT\s+(-?[0-9.]+)\s+(-?[0-9.]+)\s+(-?[0-9.]+)\s+(-?[0-9.]+)\s*;", body)
        if not layer or not rect:
            raise DataError(f"{path}: pin {name} has no layer or rectangle")
        x1, y1, x2, y2 = (float(value) for value in rect.groups())
        pins[name] = (layer.group(1), (x1 + shift[0], y1 + shift[1], x2 + shift[0], y2 + shift[1]))
    if not pins:
        raise DataError(f"{path}: no PIN")
    return float(size.group(1)), float(size.group(2)), pins


def pin_edge(rect, width, height, margin=2.0):
    """The edge of the macro that a pin's rectangle reaches, and the middle of the rectangle's side there.

    A pin may run far into the macro, so the edge is the one nearest to any part of
    the rectangle, not to its centre."""
    x1, y1, x2, y2 = rect
    xm, ym = (x1 + x2) / 2, (y1 + y2) / 2
    edges = [(x1, "left", (x1, ym)), (width - x2, "right", (x2, ym)),
             (y1, "bottom", (xm, y1)), (height - y2, "top", (xm, y2))]
    distance, edge, point = min(edges, key=lambda item: item[0])
    if distance > margin:
        raise DataError(f"pin from {x1:.2f}, {y1:.2f} to {x2:.2f}, {y2:.2f} lies {distance:.2f} um inside the macro")
    return edge, point


def lef_table(path):
    width, height, pins = read_lef(path)
    lines = []
    for name, (layer, rect) in sorted(pins.items(), key=lambda item: item[0]):
        edge, (x, y) = pin_edge(rect, width, height)
        lines.append([name, layer, edge, f"{x:.2f}", f"{y:.2f}"])
    heading = (f"The abstract is {width:.1f} um wide and {height:.1f} um high (CLASS BLOCK). "
               "Each pin's place is the middle of its side on the edge it reaches.\n\n")
    return heading + table(["Pin", "Layer", "Edge", "x, um", "y, um"], lines)


def area_table(reports):
    """Each drawn cell's area as signoff measured it, from the figures of the runs given."""
    lines = []
    for config, report in reports:
        for key, entry in sorted(report.get("figures", {}).items()):
            if not key.endswith(".area_um2"):
                continue
            value = entry.get("value") if isinstance(entry, dict) else entry
            if not isinstance(value, (int, float)):
                raise DataError(f"{config}: figure {key} has no value")
            lines.append([key[:-len(".area_um2")], f"{value:.0f}", config])
    if not lines:
        raise DataError("no area figures in the runs")
    return table(["Cell", "Area, um2", "Configuration"], lines)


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


def build(run, config, template, pending, core_run, core_config, modes, afe_run, afe_config, lef):
    report = read_report(run)
    core_report = read_report(core_run)
    afe_report = read_report(afe_run)
    rows, benches = read_rows(config)
    values = read_values(Path(run) / "spec" / "values.csv")
    model = bench_figures(run, "model", logs=("command.log",))
    dac = bench_figures(run, "dac")
    pending_items = read_pending(pending)
    statuses = row_statuses(report, pending_items)
    sections = {
        "run": run_name(report, config),
        "core_run": run_name(core_report, core_config),
        "afe_run": run_name(afe_report, afe_config),
        "signoff": signoff_table([(config, report), (core_config, core_report), (afe_config, afe_report)], pending_items),
        "areas": area_table([(core_config, core_report), (afe_config, afe_report)]),
        "abstract": lef_table(lef),
        "electrical": electrical_table(rows, benches, values, statuses),
        "unjudged": unjudged_text(rows, statuses, report),
        "corners": corner_table(rows, values),
        "pending": pending_table(pending_items),
        "psrr": row_table(rows, values, statuses, PSRR_ROWS),
        "psrr_shortfall": shortfall_text(rows, values, statuses, [name for _, name in PSRR_ROWS]),
        "ground": row_table(rows, values, statuses, GROUND_ROWS),
        "modes": row_table(rows, values, statuses, MODE_ROWS),
        "span_low": figure_table(dac, SPAN_LOW_FIGURES),
        "span_low_samples": sample_table(sample_figures(run, "cal_low"), SPAN_LOW_SAMPLES),
        "sweeps": sweep_table(read_sweeps(modes)),
        "dac": figure_table(dac, DAC_FIGURES),
        "levels": figure_table(bench_figures(run, "chain"), CHAIN_FIGURES),
        "ac": figure_table(bench_figures(run, "ac"), AC_FIGURES),
        "noise": figure_table(bench_figures(run, "noise"), NOISE_FIGURES),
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
    parser.add_argument("--modes", default="doc/modes.md", help="the report of make modes")
    parser.add_argument("--afe-run", default="build/signoff/afe")
    parser.add_argument("--afe-config", default="signoff/afe.toml")
    parser.add_argument("--lef", default="build/lef/aurtide_afe.lef")
    parser.add_argument("--output", default="doc/datasheet.md")
    options = parser.parse_args(argv)
    try:
        text = build(options.run, options.config, options.template, options.pending,
                     options.core_run, options.core_config, options.modes,
                     options.afe_run, options.afe_config, options.lef)
    except DataError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    Path(options.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
