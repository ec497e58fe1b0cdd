import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))

from tools import eye, prbs  # noqa: E402

START = 1.0e-6
UNIT = 1e-9
STEP = 10e-12
BITS = prbs.prbs7(254)
SECOND = np.array(BITS[127:], dtype=bool)


# SYNTHETIC RECORDS


def time_grid(begin=1.05e-6, end=1.27e-6):
    count = int(round((end - begin) / STEP))
    return begin + np.arange(count + 1) * STEP


def bit_levels(amplitude):
    return np.where(np.array(BITS) == 1, amplitude, -amplitude).astype(float)


def lowpass(times, latency, tau, amplitude):
    # Sharp NRZ from the middle level into a single pole, summed edge by edge.
    levels = np.concatenate(([0.0], bit_levels(amplitude)))
    output = np.zeros_like(times)
    for index in range(len(BITS)):
        change = levels[index + 1] - levels[index]
        if change == 0:
            continue
        edge = START + index * UNIT + latency
        after = times >= edge
        output[after] += change * (1 - np.exp(-(times[after] - edge) / tau))
    return output


def lowpass_exact(instant, latency, tau, amplitude):
    return float(lowpass(np.array([instant]), latency, tau, amplitude)[0])


def nrz(times, latency, levels, edge=100e-12):
    corners = [START + latency]
    values = [0.0]
    for index, level in enumerate(levels):
        boundary = START + index * UNIT + latency
        corners += [boundary + edge, boundary + UNIT]
        values += [level, level]
    return np.interp(times, corners, values)


def write_record(path, times, values):
    with open(path, "w") as handle:
        for time, value in zip(times, values):
            handle.write(f" {time:.8e}  {value:.8e} \n")
    return path


def run_tool(*arguments, environment=None):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    env["HOME"] = ""
    env.update(environment or {})
    return subprocess.run(
        [sys.executable, str(ROOT / "tools" / "eye.py"), *map(str, arguments)],
        capture_output=True,
        text=True,
        env=env,
        cwd=Path(__file__).resolve().parent,
    )


def parse_output(stdout):
    lines = stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["eye_mv", "bit_errors", "latency_ps"]
    return float(lines[0].split(" = ")[1]), int(lines[1].split(" = ")[1]), float(lines[2].split(" = ")[1])


# FIRST-ORDER LOW-PASS

LATENCY = 1.37e-9
TAU = 300e-12
AMPLITUDE = 0.2


@pytest.fixture(scope="module")
def lowpass_record():
    times = time_grid()
    return times, lowpass(times, LATENCY, TAU, AMPLITUDE)


def test_lowpass_closed_form(lowpass_record):
    # The worst one follows the run of six zeros and is best sampled just before the next edge.
    result = eye.measure(*lowpass_record)
    expected = 2 * AMPLITUDE * (1 - 2 * math.exp(-UNIT / TAU))
    assert result.eye == pytest.approx(expected, rel=1e-6)
    assert result.latency == pytest.approx(LATENCY + UNIT, abs=1e-15)
    assert result.bit_errors == 0
    assert not result.at_window_edge


def test_lowpass_brute_force(lowpass_record):
    delays = np.arange(301) * STEP
    boundaries = START + (127 + np.arange(127)) * UNIT
    eyes = []
    for delay in delays:
        samples = lowpass(boundaries + delay, LATENCY, TAU, AMPLITUDE)
        eyes.append(samples[SECOND].min() - samples[~SECOND].max())
    best = int(np.argmax(eyes))

    result = eye.measure(*lowpass_record)
    assert result.latency == pytest.approx(delays[best], abs=1e-15)
    assert result.eye == pytest.approx(eyes[best], rel=1e-6)


def test_lowpass_amplitude_scales(lowpass_record):
    times, values = lowpass_record
    single = eye.measure(times, values).eye
    double = eye.measure(times, 2 * values).eye
    assert double == pytest.approx(2 * single, rel=1e-9)


def test_lowpass_command_line(lowpass_record, tmp_path):
    path = write_record(tmp_path / "chain_diff.txt", *lowpass_record)
    result = run_tool(path)
    assert result.returncode == 0, result.stderr
    eye_mv, errors, latency_ps = parse_output(result.stdout)
    assert eye_mv == pytest.approx(2e3 * AMPLITUDE * (1 - 2 * math.exp(-UNIT / TAU)), abs=1e-3)
    assert errors == 0
    assert latency_ps == pytest.approx(2370.0)


def test_default_path_from_signoff_dir(lowpass_record, tmp_path):
    write_record(tmp_path / "chain_diff.txt", *lowpass_record)
    result = run_tool(environment={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert parse_output(result.stdout)[2] == pytest.approx(2370.0)


# POLARITY


def test_inverted_output_is_not_accepted(lowpass_record, tmp_path):
    times, values = lowpass_record
    result = eye.measure(times, -values)
    assert result.eye < 0
    assert result.bit_errors > 0

    path = write_record(tmp_path / "inverted.txt", times, -values)
    outcome = run_tool(path)
    assert outcome.returncode != 0
    eye_mv, errors, _ = parse_output(outcome.stdout)
    assert eye_mv < 0 and errors > 0
    assert "closed" in outcome.stderr


def test_inverted_ideal_signal_fails_every_bit():
    times = time_grid()
    result = eye.measure(times, nrz(times, LATENCY, -bit_levels(AMPLITUDE)))
    assert result.eye == pytest.approx(-2 * AMPLITUDE)
    assert result.bit_errors == 127


# FLAT EYE


def test_flat_eye_is_sampled_at_its_middle():
    # Levels settle 100 ps after each boundary, so the flat top runs from 1470 to 2370 ps.
    times = time_grid()
    result = eye.measure(times, nrz(times, LATENCY, bit_levels(AMPLITUDE)))
    assert result.eye == pytest.approx(2 * AMPLITUDE)
    assert result.latency == pytest.approx(1920e-12, abs=1e-15)
    assert result.bit_errors == 0


# WORST BIT ANYWHERE IN THE PATTERN

WEAKENING = 0.05
SECOND_ONES = [127 + index for index in range(127) if BITS[127 + index] == 1]
SECOND_ZEROS = [127 + index for index in range(127) if BITS[127 + index] == 0]


def measure_modified(index, change):
    levels = bit_levels(AMPLITUDE)
    levels[index] += change
    times = time_grid()
    return eye.measure(times, nrz(times, LATENCY, levels))


@pytest.mark.parametrize("index", [SECOND_ONES[0], SECOND_ONES[len(SECOND_ONES) // 2], SECOND_ONES[-1]])
def test_weak_one(index):
    result = measure_modified(index, -WEAKENING)
    assert result.eye == pytest.approx(2 * AMPLITUDE - WEAKENING, rel=1e-9)
    assert result.bit_errors == 0


@pytest.mark.parametrize("index", [SECOND_ZEROS[0], SECOND_ZEROS[len(SECOND_ZEROS) // 2], SECOND_ZEROS[-1]])
def test_raised_zero(index):
    result = measure_modified(index, WEAKENING)
    assert result.eye == pytest.approx(2 * AMPLITUDE - WEAKENING, rel=1e-9)
    assert result.bit_errors == 0


def test_first_pattern_is_ignored():
    first_one = BITS.index(1)
    result = measure_modified(first_one, -3 * AMPLITUDE)
    assert result.eye == pytest.approx(2 * AMPLITUDE)
    assert result.bit_errors == 0


@pytest.mark.parametrize("index", [SECOND_ONES[0], SECOND_ONES[-1]])
def test_one_below_zero_is_one_error(index):
    # The eye stays open around -0.75 A while the 0 V slicer misses the one.
    result = measure_modified(index, -1.5 * AMPLITUDE)
    assert result.eye == pytest.approx(0.5 * AMPLITUDE, rel=1e-9)
    assert result.bit_errors == 1


# SEARCH WINDOW EDGES


def test_best_phase_at_late_edge_is_flagged(tmp_path):
    times = time_grid()
    values = lowpass(times, 2.0e-9, TAU, AMPLITUDE)
    result = eye.measure(times, values)
    assert result.latency == pytest.approx(3e-9, abs=1e-15)
    assert result.at_window_edge

    outcome = run_tool(write_record(tmp_path / "late.txt", times, values))
    assert outcome.returncode != 0
    assert parse_output(outcome.stdout)[2] == pytest.approx(3000.0)
    assert "edge" in outcome.stderr


def test_best_phase_at_early_edge_is_flagged():
    times = time_grid()
    result = eye.measure(times, nrz(times, -0.3e-9, bit_levels(AMPLITUDE)))
    assert result.eye == pytest.approx(2 * AMPLITUDE)
    assert result.at_window_edge


# RECORD FORMAT


def test_reads_ngspice_wrdata():
    times, values = eye.read_wrdata(CASES / "wrdata_ngspice.txt")
    assert np.allclose(times, np.arange(6) * 1e-11, rtol=0, atol=1e-20)
    assert values[1] == pytest.approx(9.94518039e-03)
    assert eye.time_step(times) == pytest.approx(1e-11)


def assert_rejected(path, fragment, *extra):
    with pytest.raises(eye.RecordError, match=fragment):
        eye.measure(*eye.read_wrdata(path))
    outcome = run_tool(path, *extra)
    assert outcome.returncode == 1
    assert outcome.stdout == ""
    assert fragment in outcome.stderr


def test_missing_file(tmp_path):
    assert_rejected(tmp_path / "absent.txt", "no such file")


def test_garbled_line():
    assert_rejected(CASES / "wrdata_garbled.txt", "wrdata_garbled.txt:3: cannot parse")


def test_extra_column(tmp_path):
    path = tmp_path / "three.txt"
    path.write_text(" 0.0 1.0 2.0\n 1e-11 1.0 2.0\n")
    assert_rejected(path, "expected 'time value'")


def test_record_ends_too_early(lowpass_record, tmp_path):
    times, values = lowpass_record
    keep = times <= 1.255e-6
    assert_rejected(write_record(tmp_path / "short.txt", times[keep], values[keep]), "record spans")


def test_record_starts_too_late(lowpass_record, tmp_path):
    times, values = lowpass_record
    keep = times >= 1.2e-6
    assert_rejected(write_record(tmp_path / "late.txt", times[keep], values[keep]), "record spans")


@pytest.mark.parametrize("word", ["nan", "inf", "-inf"])
def test_non_finite_value(lowpass_record, tmp_path, word):
    times, values = lowpass_record
    path = write_record(tmp_path / "bad.txt", times, values)
    lines = path.read_text().splitlines()
    lines[5000] = f" {times[5000]:.8e}  {word}"
    path.write_text("\n".join(lines) + "\n")
    assert_rejected(path, "non-finite")


def test_uneven_step(lowpass_record, tmp_path):
    times, values = lowpass_record
    keep = np.ones(len(times), dtype=bool)
    keep[1000] = False
    assert_rejected(write_record(tmp_path / "uneven.txt", times[keep], values[keep]), "not uniform")


def test_time_going_back(lowpass_record, tmp_path):
    times, values = lowpass_record
    times = times.copy()
    times[[100, 101]] = times[[101, 100]]
    assert_rejected(write_record(tmp_path / "back.txt", times, values), "does not increase")


def test_no_path_and_no_signoff_dir():
    outcome = run_tool()
    assert outcome.returncode == 1
    assert "SIGNOFF_DIR" in outcome.stderr


# NGSPICE ROUND TRIP


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not installed")
def test_stimulus_through_ngspice(tmp_path):
    # A 5 kOhm, 100 fF load turns the source into a 0 to 0.5 V signal centred by the offset.
    deck = tmp_path / "loop.sp"
    deck.write_text(
        "* stimulus round trip\n"
        f".include {ROOT / 'benches' / 'prbs7.inc'}\n"
        "V1 vdd 0 1.8\n"
        "R1 iin 0 5k\n"
        "C1 iin 0 100f\n"
        ".control\n"
        "set num_threads=1\n"
        "tran 10p 1.26u\n"
        "linearize v(iin)\n"
        "let diff = v(iin) - 0.25\n"
        "wrdata chain_diff.txt diff\n"
        ".endc\n"
        ".end\n"
    )
    env = dict(os.environ, HOME="")
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, env=env, capture_output=True, check=True)

    outcome = run_tool(tmp_path / "chain_diff.txt")
    assert outcome.returncode == 0, outcome.stderr
    eye_mv, errors, latency_ps = parse_output(outcome.stdout)
    assert 300 < eye_mv < 2e3 * 0.25 * (1 - 2 * math.exp(-2))
    assert errors == 0
    assert 1000 <= latency_ps <= 1100


# ANY BIT SEQUENCE


def test_given_bits_from_a_given_boundary():
    # Five lead-in bits, then a run of 40 bits whose worst one is weakened.
    bits = prbs.prbs(15, 45)
    levels = bit_levels_of(bits, AMPLITUDE)
    weak = 5 + bits[5:].index(1)
    levels[weak] -= WEAKENING
    times = time_grid(0.99e-6, 1.05e-6)
    values = nrz(times, LATENCY, levels)
    result = eye.measure(times, values, bits[5:], START + 5 * UNIT)
    assert result.eye == pytest.approx(2 * AMPLITUDE - WEAKENING, rel=1e-9)
    assert result.bit_errors == 0

    # A weak bit ahead of the sampled bits does not count.
    levels[weak] += WEAKENING
    assert bits[:5] == [0] * 5
    levels[2] += 3 * AMPLITUDE
    result = eye.measure(times, nrz(times, LATENCY, levels), bits[5:], START + 5 * UNIT)
    assert result.eye == pytest.approx(2 * AMPLITUDE)


def test_given_bits_beyond_the_record():
    bits = prbs.prbs(15, 45)
    times = time_grid(0.99e-6, 1.04e-6)
    with pytest.raises(eye.RecordError, match="record spans"):
        eye.measure(times, nrz(times, LATENCY, bit_levels_of(bits, AMPLITUDE)), bits[5:], START + 5 * UNIT)


def bit_levels_of(bits, amplitude):
    return np.where(np.array(bits) == 1, amplitude, -amplitude).astype(float)


# RUNS WINDOW


def runs_record(changes=()):
    levels = bit_levels_of(prbs.runs_bits(), AMPLITUDE)
    for index, change in changes:
        levels[index] += change
    end = START + (prbs.RUNS_LEAD_BITS + prbs.RUNS_WINDOW_BITS + 4) * UNIT
    times = time_grid(0.99e-6, end)
    return times, nrz(times, LATENCY, levels)


def test_runs_window_from_the_command_line(tmp_path):
    # The one weakened is the last of the run of 15; a weaker one in its lead-in is not sampled.
    bits = prbs.runs_bits()
    last_one = prbs.RUNS_LEAD_BITS + prbs.RUNS_BEFORE_WRAP - 1
    assert bits[last_one - 14:last_one + 2] == [1] * 15 + [0]
    write_record(tmp_path / "runs_diff.txt", *runs_record([(last_one, -WEAKENING), (bits.index(1), -3 * AMPLITUDE)]))
    outcome = run_tool("--pattern", "runs", environment={"SIGNOFF_DIR": str(tmp_path)})
    assert outcome.returncode == 0, outcome.stderr
    eye_mv, errors, latency_ps = parse_output(outcome.stdout)
    assert eye_mv == pytest.approx(1e3 * (2 * AMPLITUDE - WEAKENING), abs=1e-3)
    assert errors == 0
    assert latency_ps == pytest.approx(1920.0)


def test_runs_record_short_of_the_window(tmp_path):
    times, values = runs_record()
    keep = times <= START + (prbs.RUNS_LEAD_BITS + prbs.RUNS_WINDOW_BITS) * UNIT
    path = write_record(tmp_path / "runs_diff.txt", times[keep], values[keep])
    outcome = run_tool(path, "--pattern", "runs")
    assert outcome.returncode == 1
    assert "record spans" in outcome.stderr

# STREAM TIMING FROM THE DECK

RATE_UNIT = 0.8e-9
RATE_BITS = prbs.prbs7(159)


def rate_record(unit=RATE_UNIT, latency=0.82e-9):
    # The rate bench's stream: 32 lead-in bits from 1.0 us, then one whole pattern.
    levels = bit_levels_of(RATE_BITS, AMPLITUDE)
    corners, values = [START + latency], [0.0]
    for index, level in enumerate(levels):
        boundary = START + index * unit + latency
        corners += [boundary + 100e-12, boundary + unit]
        values += [level, level]
    times = time_grid(0.99e-6, 1.135e-6)
    return times, np.interp(times, corners, values)


def write_timing(path, text):
    path.write_text(text)
    return path


def test_timing_file_gives_bits_boundary_and_unit(tmp_path):
    path = write_timing(tmp_path / "rate_timing.txt", "unit_ps 800 start_ns 1000 skip 32 count 127\n")
    bits, first, unit = eye.read_timing(path)
    assert bits == RATE_BITS[32:]
    assert first == pytest.approx(1.0256e-6, abs=1e-15)
    assert unit == pytest.approx(0.8e-9)


def test_rate_record_at_its_own_unit(tmp_path):
    times, values = rate_record()
    result = eye.measure(times, values, *eye.read_timing(write_timing(tmp_path / "t.txt", "unit_ps 800 start_ns 1000 skip 32 count 127")))
    assert result.eye == pytest.approx(2 * AMPLITUDE)
    assert result.bit_errors == 0
    assert 820e-12 < result.latency < 820e-12 + RATE_UNIT


def test_rate_record_at_the_chain_unit_is_closed(tmp_path):
    times, values = rate_record()
    timing = write_timing(tmp_path / "t.txt", "unit_ps 1000 start_ns 1000 skip 32 count 100")
    result = eye.measure(times, values, *eye.read_timing(timing))
    assert result.eye < 0
    assert result.bit_errors > 10


def test_timing_and_record_found_in_signoff_dir(tmp_path):
    write_record(tmp_path / "rate_diff.txt", *rate_record())
    write_timing(tmp_path / "rate_timing.txt", "unit_ps 800 start_ns 1000 skip 32 count 127\n")
    outcome = run_tool("rate_diff.txt", "--timing", "rate_timing.txt", environment={"SIGNOFF_DIR": str(tmp_path)})
    assert outcome.returncode == 0, outcome.stderr
    eye_mv, errors, _ = parse_output(outcome.stdout)
    assert eye_mv == pytest.approx(2e3 * AMPLITUDE, abs=1e-3)
    assert errors == 0


@pytest.mark.parametrize(
    "text, fragment",
    [
        ("unit_ps 800 start_ns 1000 skip 32", "no count"),
        ("unit_ps 800 start_ns 1000 skip 32 count", "pairs"),
        ("unit_ps 800 start_ns 1000 skip 32.5 count 127", "whole number"),
        ("unit_ps abc start_ns 1000 skip 32 count 127", "cannot parse"),
        ("unit_ps 0 start_ns 1000 skip 32 count 127", "out of range"),
        ("unit_ps 800 unit_ps 900 start_ns 1000 skip 32 count 127", "repeated"),
    ],
)
def test_garbled_timing_fails(tmp_path, text, fragment):
    write_record(tmp_path / "rate_diff.txt", *rate_record())
    write_timing(tmp_path / "rate_timing.txt", text)
    outcome = run_tool(tmp_path / "rate_diff.txt", "--timing", tmp_path / "rate_timing.txt")
    assert outcome.returncode == 1
    assert outcome.stdout == ""
    assert fragment in outcome.stderr


def test_missing_timing_fails(tmp_path):
    write_record(tmp_path / "rate_diff.txt", *rate_record())
    outcome = run_tool(tmp_path / "rate_diff.txt", "--timing", tmp_path / "absent.txt")
    assert outcome.returncode == 1
    assert "no such file" in outcome.stderr


def test_latency_window_is_fixed_in_time(tmp_path):
    # At 2 Gb/s a latency of 1.4 ns is near three bits, beyond a window of three units.
    times, values = rate_record(unit=0.5e-9, latency=1.4e-9)
    timing = write_timing(tmp_path / "t.txt", "unit_ps 500 start_ns 1000 skip 32 count 127")
    result = eye.measure(times, values, *eye.read_timing(timing))
    assert result.eye == pytest.approx(2 * AMPLITUDE)
    assert 1.4e-9 < result.latency < 1.9e-9
    assert not result.at_window_edge
