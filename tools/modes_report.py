import argparse
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

try:
    from tools.crossings_report import cell_of, read_log
except ImportError:
    from crossings_report import cell_of, read_log

GENERATOR = "tools/modes_report.py"
COMMAND = "make modes"
REFUSED = re.compile(r"the post of bench \S+ exited with 2: (.*?); see (\S+post\.log)")
FIGURE = re.compile(r"^(eye_mv|bit_errors) = (\S+)$")


class ReportError(Exception):
    pass


@dataclass
class Point:
    state: str  # pass, fail or failed
    eye: float | None = None
    errors: float | None = None
    note: str = ""
    current: float | None = None  # M1 during ones, uA


# SETTINGS


def read_settings(path):
    try:
        settings = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise ReportError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise ReportError(f"{path}: {error}") from None

    for key in ("corners", "eye_row", "errors_row", "sweep"):
        if not settings.get(key):
            raise ReportError(f"{path}: no {key}")
    for sweep in settings["sweep"]:
        for key in ("name", "parameter", "unit", "values"):
            if key not in sweep:
                raise ReportError(f"{path}: a sweep has no {key}")
        if sweep["parameter"] in sweep.get("held", {}):
            raise ReportError(f"{path}: {sweep['name']} holds its own parameter")
    return settings


def point_name(parameters):
    """Folder of one point, its parameters in name order, as NAME-VALUE joined by +."""
    return "+".join(f"{name}-{value}" for name, value in sorted(parameters.items()))


def sweep_points(sweep):
    return [dict(sweep.get("held", {}), **{sweep["parameter"]: value}) for value in sweep["values"]]


def run_logs(settings, runs):
    """Every run's log, each point once, in sweep order."""
    names = dict.fromkeys(point_name(point) for sweep in settings["sweep"] for point in sweep_points(sweep))
    return [Path(runs) / name / f"{corner}.log" for name in names for corner in settings["corners"]]


# RUN LOGS


def refused_eye(detail):
    """Figures of an eye that eye.py measured and refused (closed, or best at the window's edge), or None."""
    match = REFUSED.search(detail)
    if not match:
        return None
    try:
        lines = Path(match[2]).read_text().splitlines()
    except FileNotFoundError:
        return None
    figures = {}
    for line in lines:
        found = FIGURE.match(line.strip())
        if found:
            figures[found[1]] = float(found[2])
    if set(figures) != {"eye_mv", "bit_errors"}:
        return None
    return Point("fail", figures["eye_mv"], figures["bit_errors"], match[1])


def current_of(printed, current_row):
    """M1's current that a run printed under its quoted row, or None."""
    if not current_row or current_row not in printed:
        return None
    cell = cell_of(*printed[current_row])
    return cell.value if cell.state != "failed" else None


def judge(path, eye_row, errors_row, current_row=None):
    printed, reason = read_log(path)
    if printed is None:
        return Point("failed", note=reason)
    point = judge_rows(printed, eye_row, errors_row)
    point.current = current_of(printed, current_row)
    return point


def judge_rows(printed, eye_row, errors_row):
    cells = {}
    for row in (eye_row, errors_row):
        if row not in printed:
            return Point("failed", note=f"{row} not printed")
        status, detail = printed[row]
        if status.startswith("not measured"):
            refused = refused_eye(detail)
            if refused:
                return refused
        cells[row] = cell_of(status, detail)

    eye, errors = cells[eye_row], cells[errors_row]
    failed = [f"{row}: {cell.note}" for row, cell in cells.items() if cell.state == "failed"]
    if failed:
        return Point("failed", eye.value, errors.value, "; ".join(failed))
    state = "pass" if eye.state == errors.state == "met" else "fail"
    return Point(state, eye.value, errors.value)


def collect(settings, runs):
    """Points of every sweep at every corner, keyed by sweep name, then value, then corner."""
    table = {}
    for sweep in settings["sweep"]:
        rows = {}
        for value, point in zip(sweep["values"], sweep_points(sweep)):
            folder = Path(runs) / point_name(point)
            rows[value] = {
                corner: judge(folder / f"{corner}.log", settings["eye_row"], settings["errors_row"],
                              settings.get("current_row"))
                for corner in settings["corners"]
            }
        table[sweep["name"]] = rows
    return table


def highest_passing(rows):
    """Last value before the first at which any corner does not pass, or None."""
    found = None
    for value, by_corner in rows.items():
        if any(point.state != "pass" for point in by_corner.values()):
            break
        found = value
    return found


# REPORT


def point_text(point):
    if point.eye is None:
        return "failed"
    text = f"{point.eye:.1f} mV, {point.errors:g} err"
    if point.current is not None:
        text += f", M1 {point.current:.1f} uA"
    return text if point.state == "pass" else f"**{text}**"


def limit_text(rows, unit):
    best = highest_passing(rows)
    first = next((value for value in rows if best is None or value > best), None)
    losing = [] if first is None else [corner for corner, point in rows[first].items() if point.state != "pass"]
    if first is None:
        return f"Every point passes at every corner, up to {best:g} {unit}."
    if best is None:
        return f"The first point, {first:g} {unit}, already fails at {', '.join(losing)}."
    return f"Every point up to {best:g} {unit} passes at every corner. At {first:g} {unit} it fails at {', '.join(losing)}."


def render(settings, table, config, bench):
    corners = settings["corners"]
    lines = [
        f"Generated by {GENERATOR} from the runs of `{COMMAND}`. Edit the generator, not this file.",
        "",
        "# Modes",
        "",
        f"Each point was run once at each corner with `signoff sim {config} {bench} --corner CORNER "
        "--at NAME=VALUE --samples 0`, without mismatch. The deck calibrates at the average photocurrent and then "
        "receives PRBS-7 swinging from zero to twice the average. A point passes where rows "
        f"{settings['eye_row']} and {settings['errors_row']} are both met, and a run that crashed or printed "
        "no figure counts as a failure. Cells give the eye and the bit errors, failing ones in bold. "
        "Where the eye tool refused an eye (closed at every phase, or best at the edge of its window), "
        "its figures are shown as a failing point."
        + (f" Where a run printed row {settings['current_row']}, the cell also gives the input device M1's lowest "
           "drain current over the data window." if settings.get("current_row") else ""),
        "",
        "Points run, each at " + ", ".join(corners) + ": "
        + ", ".join(f"`{path.parent.name}`" for path in run_logs(settings, ".")[:: len(corners)]) + ".",
    ]

    findings = []
    refusals = []
    for sweep in settings["sweep"]:
        rows = table[sweep["name"]]
        unit = sweep["unit"]
        held = ", ".join(f"{name} = {value}" for name, value in sweep.get("held", {}).items())
        quote = limit_text(rows, unit)
        lines += ["", f"## {sweep['name']}", "", f"Swept {sweep['parameter']} with {held or 'nothing else set'}. {quote}", ""]
        lines += [f"| {sweep['parameter']} ({unit}) | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
        for value, by_corner in rows.items():
            lines.append(f"| {value:g} | " + " | ".join(point_text(by_corner[corner]) for corner in corners) + " |")
            for corner in corners:
                point = by_corner[corner]
                if point.state == "failed":
                    findings.append(f"{sweep['parameter']} {value:g} {unit} at {corner}: run failed, {point.note}.")
                elif point.note:
                    refusals.append(f"{sweep['parameter']} {value:g} {unit} at {corner}: {point.note}.")

    lines += ["", "## Refused eyes", ""]
    lines += [f"- {refusal}" for refusal in refusals] or ["None."]
    lines += ["", "## Failed runs", ""]
    lines += [f"- {finding}" for finding in findings] or ["None."]
    return "\n".join(lines) + "\n", bool(findings)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Table of the mode sweeps against the eye and error rows.")
    parser.add_argument("settings", help="the sweeps and their rows")
    parser.add_argument("runs", help="folder holding POINT/CORNER.log, the output of each signoff sim run")
    parser.add_argument("--list", action="store_true", help="print the run logs to make, and nothing else")
    parser.add_argument("--config", default="signoff/aurtide.toml")
    parser.add_argument("--bench", default="rate")
    parser.add_argument("--output")
    options = parser.parse_args(argv)

    try:
        settings = read_settings(options.settings)
        if options.list:
            print(" ".join(path.as_posix() for path in run_logs(settings, options.runs)))
            return 0
        if not options.output:
            parser.error("--output is needed unless --list")
        table = collect(settings, options.runs)
    except ReportError as error:
        print(f"modes_report: {error}", file=sys.stderr)
        return 2

    text, failed = render(settings, table, options.config, options.bench)
    Path(options.output).write_text(text)
    if failed:
        print(f"modes_report: runs failed, see {options.output}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
