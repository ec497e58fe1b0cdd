import argparse
import math
import sys
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

try:
    from tools import eye, model_fit, prbs
except ImportError:
    import eye
    import model_fit
    import prbs

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
FIGURE_SIZE = (6.0, 3.4)
DPI = 100


class RecordError(Exception):
    pass


def read_columns(path, vectors):
    """wrdata record of `vectors` vectors: a scale and a value column for each."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise RecordError(f"{path}: no such file") from None

    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * vectors:
            raise RecordError(f"{path}:{number}: expected {2 * vectors} columns, got {len(fields)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise RecordError(f"{path}:{number}: cannot parse {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise RecordError(f"{path}:{number}: non-finite entry")
        rows.append(row)
    if len(rows) < 2:
        raise RecordError(f"{path}: fewer than two data rows")
    table = np.array(rows)
    return table[:, 0], table[:, 1::2]


def new_axes():
    figure, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    axes.grid(True, which="both", alpha=0.3)
    return figure, axes


def save(figure, output):
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


# TRANSIMPEDANCE
def plot_transimpedance(records, output, source):
    figure, axes = new_axes()
    for corner, path in records:
        frequency, values = read_columns(path, 1)
        axes.semilogx(frequency, values[:, 0], label=corner)
    axes.set_xlim(1e3, 1e10)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Zt (dBOhm)")
    axes.set_title(f"Differential transimpedance, 0.35 pF source ({source})", fontsize=9)
    axes.legend(fontsize=8)
    save(figure, output)


# INPUT NOISE
def plot_noise(records, output, source):
    figure, axes = new_axes()
    for corner, path in records:
        frequency, values = read_columns(path, 1)
        axes.semilogx(frequency, values[:, 0] * 1e12, label=corner)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input noise (pA/rtHz)")
    axes.set_title(f"Input-referred noise current density ({source})", fontsize=9)
    axes.set_ylim(bottom=0)
    axes.legend(fontsize=8)
    save(figure, output)


# SUPPLY REJECTION
def worse_rejection(first, second):
    """The higher of two rejection records (frequency, dB) at each frequency, which must be the same in both."""
    frequency, first_values = read_columns(first, 1)
    other, second_values = read_columns(second, 1)
    if len(frequency) != len(other) or not np.allclose(frequency, other, rtol=1e-6, atol=0):
        raise RecordError(f"{first} and {second}: not the same frequencies")
    return frequency, np.maximum(first_values[:, 0], second_values[:, 0])


def plot_supply_rejection(records, output, source, limit_db=-20, limit_band=(1e6, 1e8)):
    figure, axes = new_axes()
    for corner, reset, low in records:
        frequency, rejection = worse_rejection(reset, low)
        axes.semilogx(frequency, rejection, label=corner)
    axes.plot(limit_band, [limit_db, limit_db], color="black", linestyle="--", linewidth=1,
              label=f"limit, {limit_band[0] / 1e6:g} to {limit_band[1] / 1e6:g} MHz")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("outp - outn per volt of vdd (dB)")
    axes.set_title(f"Supply rejection, worse of codes 10000 and 01000 ({source})", fontsize=9)
    axes.legend(fontsize=8)
    save(figure, output)


# EYE
def fold_eye(times, values, start, unit, first_bit, bits, latency):
    """Traces two unit intervals long, centred on the chosen sampling phase."""
    step = eye.time_step(times)
    span = 2 * unit
    points = int(round(span / step)) + 1
    offsets = np.arange(points) * step
    traces = []
    for index in range(first_bit, first_bit + bits - 1):
        begin = start + index * unit + latency - unit
        if begin < times[0] or begin + span > times[-1]:
            raise RecordError("record does not cover the folded bits")
        traces.append(np.interp(begin + offsets, times, values))
    return offsets - unit, np.array(traces)


def plot_eye(path, output, title, start, unit, first_bit, bits, latency):
    times, values = eye.read_wrdata(path)
    offsets, traces = fold_eye(times, values, start, unit, first_bit, bits, latency)
    figure, axes = new_axes()
    axes.plot(offsets * 1e12, traces.T * 1e3, color="tab:blue", linewidth=0.4, alpha=0.25)
    axes.axvline(0, color="grey", linewidth=0.8)
    axes.set_xlim(offsets[0] * 1e12, offsets[-1] * 1e12)
    axes.set_xlabel("Time from the sampling phase (ps)")
    axes.set_ylabel("outp - outn (mV)")
    axes.set_title(title, fontsize=9)
    save(figure, output)


def plot_transistor_eye(path, output):
    times, values = eye.read_wrdata(path)
    result = eye.measure(times, values)
    title = (
        f"PRBS-7 at 1 Gb/s, 100 uA peak to peak (whole circuit, tt): "
        f"eye {result.eye * 1e3:.1f} mV"
    )
    plot_eye(path, output, title, eye.START, eye.UNIT, eye.PERIOD, eye.PERIOD, result.latency)


def plot_model_eye(path, output):
    """Every bit of the PRBS-15 period. The record is noiseless, so the distinct traces are few."""
    times, values = eye.read_wrdata(path)
    bits = model_fit.stimulus_bits()[model_fit.LEAD_BITS:]
    start = (model_fit.START_PS + model_fit.LEAD_BITS * prbs.UNIT_PS) * 1e-12
    result = eye.measure(times, values, bits, start)
    offsets, traces = fold_eye(times, values, start, eye.UNIT, 0, len(bits), result.latency)
    distinct = np.unique(np.round(traces, 5), axis=0)
    figure, axes = new_axes()
    axes.plot(offsets * 1e12, distinct.T * 1e3, color="tab:blue", linewidth=0.4, alpha=0.25)
    axes.axvline(0, color="grey", linewidth=0.8)
    axes.set_xlim(offsets[0] * 1e12, offsets[-1] * 1e12)
    axes.set_xlabel("Time from the sampling phase (ps)")
    axes.set_ylabel("outp - outn (mV)")
    axes.set_title(
        f"PRBS-15 at 1 Gb/s, 100 uA peak to peak (model fitted at tt, noiseless): eye {result.eye * 1e3:.1f} mV",
        fontsize=9)
    save(figure, output)


# CALIBRATION TRACE
def plot_calibration(path, output, source):
    times, values = read_columns(path, 8)
    vdd_half = 0.5 * float(np.max(values[:, 7]))
    difference = values[:, 0] * 1e3
    bits = values[:, 1:6] > vdd_half
    code = bits @ np.array([16, 8, 4, 2, 1])

    figure, (upper, lower) = plt.subplots(
        2, 1, figsize=(FIGURE_SIZE[0], FIGURE_SIZE[1] * 1.4), dpi=DPI, sharex=True
    )
    upper.plot(times * 1e9, difference, linewidth=0.7)
    upper.set_ylabel("outp - outn (mV)")
    upper.set_ylim(-40, 40)
    upper.grid(True, alpha=0.3)
    upper.set_title(f"Start-up calibration, 50 uA held ({source})", fontsize=9)
    lower.step(times * 1e9, code, where="post", linewidth=0.9, label="trim code")
    lower.plot(times * 1e9, 2 + 2 * (values[:, 6] > vdd_half), linewidth=0.5, label="cmp_clk")
    lower.plot(times * 1e9, 6 * (values[:, 7] > vdd_half), linewidth=0.8, label="done")
    lower.set_ylabel("code")
    lower.set_xlabel("Time (ns)")
    lower.set_ylim(-1, 33)
    lower.grid(True, alpha=0.3)
    lower.legend(fontsize=7, loc="upper right")
    save(figure, output)


def run_records(run, bench, name, corners):
    return [(corner, Path(run) / "spec" / bench / corner / name) for corner in corners]


def rejection_records(run, corners):
    folder = Path(run) / "spec" / "psrr"
    return [(corner, folder / corner / "psrr_reset.txt", folder / corner / "psrr_low.txt") for corner in corners]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from the records of a signoff run.")
    parser.add_argument("plot", choices=["transimpedance", "noise", "psrr", "eye", "model-eye", "calibration", "all"])
    parser.add_argument("--run", default="build/signoff/aurtide", help="signoff output folder")
    parser.add_argument("--record", help="record for a single eye or calibration plot")
    parser.add_argument("--output", default="doc", help="PNG file, or folder for all")
    parser.add_argument("--source", default="extracted top", help="netlist named in the titles")
    options = parser.parse_args(argv)

    output = Path(options.output)
    try:
        if options.plot == "transimpedance":
            plot_transimpedance(run_records(options.run, "ac", "zt_curve.txt", CORNERS), output, options.source)
        elif options.plot == "noise":
            plot_noise(run_records(options.run, "noise", "inoise_spectrum.txt", CORNERS), output, options.source)
        elif options.plot == "psrr":
            plot_supply_rejection(rejection_records(options.run, CORNERS), output, options.source)
        elif options.plot == "eye":
            record = options.record or Path(options.run) / "spec" / "chain" / "tt" / "chain_diff.txt"
            plot_transistor_eye(record, output)
        elif options.plot == "model-eye":
            record = options.record or Path(options.run) / "spec" / "model" / "tt" / "model_eye.txt"
            plot_model_eye(record, output)
        elif options.plot == "calibration":
            record = options.record or Path(options.run) / "spec" / "chain" / "tt" / "cal_trace.txt"
            plot_calibration(record, output, options.source)
        else:
            plot_transimpedance(
                run_records(options.run, "ac", "zt_curve.txt", CORNERS),
                output / "zt_corners.png", options.source)
            plot_noise(
                run_records(options.run, "noise", "inoise_spectrum.txt", CORNERS),
                output / "noise_density.png", options.source)
            plot_supply_rejection(
                rejection_records(options.run, CORNERS), output / "psrr_corners.png", options.source)
            plot_transistor_eye(
                Path(options.run) / "spec" / "chain" / "tt" / "chain_diff.txt", output / "eye_prbs7.png")
            plot_model_eye(
                Path(options.run) / "spec" / "model" / "tt" / "model_eye.txt", output / "eye_model_prbs15.png")
            plot_calibration(
                Path(options.run) / "spec" / "chain" / "tt" / "cal_trace.txt",
                output / "calibration_trace.png", options.source)
    except (RecordError, eye.RecordError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
