import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

GENERATOR = "tools/crossings_report.py"
COMMAND = "make crossings"
ROW_LINE = re.compile(r"^row (\S+), ([^:]+): (.*)$")
LAST_LINE = "Not a sign-off."


class ReportError(Exception):
    pass


@dataclass
class Cell:
    state: str  # met, missed, quoted or failed
    value: float | None = None
    note: str = ""
    netlist: str = ""


# CONFIGURATION


def read_config(path, root=Path(".")):
    """Corners of the crossings file itself, and every row that it or its includes hold."""
    corners = None
    rows = {}
    waiting = [Path(path)]
    while waiting:
        current = waiting.pop(0)
        try:
            config = tomllib.loads(current.read_text())
        except FileNotFoundError:
            raise ReportError(f"{current}: no such file") from None
        except tomllib.TOMLDecodeError as error:
            raise ReportError(f"{current}: {error}") from None

        if corners is None:
            corners = config.get("corner", [])
        included = config.get("include", [])
        waiting += [root / name for name in ([included] if isinstance(included, str) else included)]
        for spec in config.get("spec", []):
            rows[spec["name"]] = spec

    if not corners:
        raise ReportError(f"{path}: no [[corner]] of its own")
    return corners, rows


# RUN LOGS


def read_log(path):
    """Status and detail of each row that one `signoff sim` run printed, or None and the reason."""
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except FileNotFoundError:
        return None, "not run"

    if not any(line.startswith(LAST_LINE) for line in lines):
        last = next((line.strip() for line in reversed(lines) if line.strip()), "empty log")
        return None, f"signoff did not finish: {last}"

    printed = {}
    for line in lines:
        match = ROW_LINE.match(line)
        if match:
            printed[match[1]] = (match[2], match[3])
    return printed, ""


def cell_of(status, detail):
    if status.startswith("not measured"):
        return Cell("failed", note=detail)

    try:
        value = float(detail.split()[0])
    except (IndexError, ValueError):
        value = math.nan
    if not math.isfinite(value):
        return Cell("failed", note=f"no figure in '{detail}'")

    netlist = "schematic" if "on the schematic" in status else "extracted layout"
    for word, state in (("met", "met"), ("missed", "missed"), ("measured", "quoted")):
        if status.startswith(word):
            return Cell(state, value, netlist=netlist)
    return Cell("failed", note=f"unknown status '{status}'")


def collect(runs, benches, corners, rows):
    """Cells of every row at every corner, keyed by bench, then row, then corner."""
    table = {}
    for bench in benches:
        printed = {}
        for corner in corners:
            printed[corner] = read_log(Path(runs) / bench / f"{corner}.log")

        names = list(dict.fromkeys(name for found, _ in printed.values() if found for name in found))
        for name in names:
            if name not in rows:
                raise ReportError(f"{bench}: row {name} is not in the configuration")

        cells = {}
        for name in names or [bench]:
            cells[name] = {}
            for corner, (found, reason) in printed.items():
                if found is None:
                    cells[name][corner] = Cell("failed", note=reason)
                elif name not in found:
                    cells[name][corner] = Cell("failed", note="no figure printed")
                else:
                    cells[name][corner] = cell_of(*found[name])
        table[bench] = cells
    return table


# JUDGEMENT


def margin(spec, value):
    sides = []
    if "min" in spec:
        sides.append(value - spec["min"])
    if "max" in spec:
        sides.append(spec["max"] - value)
    return min(sides)


def worst(spec, cells):
    """Corner and figure nearest to, or furthest past, the limit."""
    measured = [(corner, cell.value) for corner, cell in cells.items() if cell.value is not None]
    if not measured or ("min" not in spec and "max" not in spec):
        return None
    return min(measured, key=lambda item: margin(spec, item[1]))


# REPORT


def number(value):
    return f"{value:.4g}"


def limit(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {number(spec['min'])}")
    if "max" in spec:
        parts.append(f"at most {number(spec['max'])}")
    text = ", ".join(parts) or "quoted"
    return text + " (stretch)" if spec.get("stretch") and parts else text


def cell_text(cell):
    if cell.state == "failed":
        return "failed"
    if cell.state == "missed":
        return f"**{number(cell.value)}** missed"
    return number(cell.value)


def render(config_path, corners, rows, table, skipped):
    names = [corner["name"] for corner in corners]
    netlists = {cell.netlist for cells in table.values() for row in cells.values() for cell in row.values()}
    netlists = sorted(netlists - {""})
    source = f"Figures are from the {' and the '.join(netlists)}." if netlists else "No run gave a figure."
    lines = [
        f"Generated by {GENERATOR} from the runs of `{COMMAND}`. Edit the generator, not this file.",
        "",
        "# Crossings",
        "",
        f"Each block's shortest bench was run once at each crossing with `signoff sim {config_path} BENCH "
        f"--corner CROSSING --samples 0`, without mismatch. {source} Met and missed are signoff's verdicts "
        "against each row, and a run that crashed or printed no figure counts as a failure.",
        "",
        "Benches run: " + ", ".join(table) + ".",
    ]
    lines += [f"Not run: {reason}." for reason in skipped]

    lines += ["", "| Crossing | Process | Supply (V) | Temperature (C) | Resistors and capacitors |", "|---|---|---|---|---|"]
    for corner in corners:
        passives = corner.get("res", "typical")
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:.2f} | {corner['temp']} | {passives} |")

    lines += ["", "## Results", ""]
    lines += ["| Row | Unit | Limit | " + " | ".join(names) + " | Worst |", "|---" * (len(names) + 4) + "|"]
    findings = []
    failed = False
    for bench, cells in table.items():
        for name, by_corner in cells.items():
            spec = rows.get(name, {})
            found = worst(spec, by_corner)
            texts = [cell_text(by_corner[corner]) for corner in names]
            lines.append(
                f"| {name} | {spec.get('unit', '')} | {limit(spec)} | " + " | ".join(texts)
                + f" | {found[0] if found else ''} |"
            )

            for corner, cell in by_corner.items():
                if cell.state == "missed":
                    findings.append(f"{name} missed at {corner}: {number(cell.value)} {spec.get('unit', '')}, {limit(spec)}.")
                    failed |= not spec.get("stretch")
                elif cell.state == "failed":
                    findings.append(f"{name} failed at {corner} ({bench} bench): {cell.note}.")
                    failed = True

    lines += ["", "## Misses and failures", ""]
    lines += [f"- {finding}" for finding in findings] or ["None."]
    return "\n".join(lines) + "\n", failed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Table of the crossings runs against their rows.")
    parser.add_argument("config", help="the crossings configuration")
    parser.add_argument("runs", help="folder holding BENCH/CORNER.log, the output of each signoff sim run")
    parser.add_argument("--benches", nargs="+", required=True)
    parser.add_argument("--skipped", action="append", default=[], help="a bench left out, with the reason")
    parser.add_argument("--output", required=True)
    options = parser.parse_args(argv)

    try:
        corners, rows = read_config(options.config)
        table = collect(options.runs, options.benches, [corner["name"] for corner in corners], rows)
    except ReportError as error:
        print(f"crossings_report: {error}", file=sys.stderr)
        return 2

    text, failed = render(options.config, corners, rows, table, options.skipped)
    Path(options.output).write_text(text)
    if failed:
        print(f"crossings_report: rows missed or failed, see {options.output}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
