import re
from pathlib import Path

SLACK = re.compile(r"^slack (\w+) (\S+)\s*$")
SLACK_KINDS = ("setup", "hold", "gate_setup", "gate_hold")
ROUTE_VIOLATIONS = re.compile(r"Number of violations = (\d+)")
DRC_MARKER = re.compile(r"^\s*violation type:", re.MULTILINE)
CELL_COUNT = re.compile(r"^\s*(\d+)\s+(?:[\d.]+\s+)?cells\s*$|^\s*Number of cells:\s*(\d+)\s*$", re.MULTILINE)


class FigureError(Exception):
    pass


def _text(path):
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise FigureError(f"{path}: no such file") from None


def read_slack(path):
    """Worst setup and hold slack, and the comparator clock gate's, in ns from one corner's timing log."""
    slack = {}
    for line in _text(path).splitlines():
        if not line.startswith("slack "):
            continue
        match = SLACK.match(line)
        try:
            value = float(match.group(2)) if match else None
        except ValueError:
            value = None
        # The timer gives 1e30 where a check has no path at all.
        if value is None or abs(value) >= 1e20 or value != value or match.group(1) not in SLACK_KINDS:
            raise FigureError(f"{path}: cannot read {line.strip()!r}")
        if match.group(1) in slack:
            raise FigureError(f"{path}: {match.group(1)} slack is given twice")
        slack[match.group(1)] = value
    for kind in SLACK_KINDS:
        if kind not in slack:
            raise FigureError(f"{path}: no {kind} slack")
    return slack


def read_route_violations(log, report):
    """Violations left by the detailed router, from its last iteration, checked against its DRC report."""
    counts = ROUTE_VIOLATIONS.findall(_text(log))
    if not counts:
        raise FigureError(f"{log}: no violation count")
    count = int(counts[-1])
    markers = len(DRC_MARKER.findall(_text(report)))
    if markers != count:
        raise FigureError(f"{log} gives {count} violations but {report} holds {markers}")
    return count


def read_cell_count(path):
    """Cells of the synthesised netlist from Yosys's statistics."""
    counts = [int(next(group for group in match if group)) for match in CELL_COUNT.findall(_text(path))]
    if not counts:
        raise FigureError(f"{path}: no cell count")
    return counts[-1]
