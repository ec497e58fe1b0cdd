import argparse
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import eye, prbs  # noqa: E402

BOLTZMANN = 1.380649e-23
PHOTODIODE_OHM = 10e3

# FIT BAND
FIT_START_HZ = 10e6
REFERENCE_HZ = 10e6
FIT_STOP_DB = 6.0  # below the 10 MHz value
DELAYS = np.arange(-200, 1001) * 1e-12

# LOW-FREQUENCY SHELF
SWEEP_START_HZ = 1e3
SHELF_STOP_HZ = 10e6
SHELF_PASSES = 3  # alternate fits of the shelf and the pair

# NOISE BAND
NOISE_START_HZ = 10e6
NOISE_STOP_HZ = 600e6
NOISE_POINTS = 119  # a linear sweep, so that it ends at 600 MHz exactly

# MODEL PRBS
PRBS_ORDER = 15
LEAD_BITS = 2048  # about six shelf time constants at ss_hot, so the baseline starts the period in its steady state
START_PS = 10_000
STEP_PS = 25
STIMULUS_FILE = "prbs15.txt"

# Trim states: name, code, half, span. The reset code comes first.
RESET_CODE = 0b10000
STATES = [
    ("reset", RESET_CODE, 1, 1),
    ("code00000", 0b00000, 1, 1),
    ("code11000", 0b11000, 1, 1),
    ("code10100", 0b10100, 1, 1),
    ("code10010", 0b10010, 1, 1),
    ("code10001", 0b10001, 1, 1),
    ("half_low", RESET_CODE, 0, 1),
    ("code11111", 0b11111, 1, 1),
    ("span_low00000", 0b00000, 1, 0),
    ("span_low11111", 0b11111, 1, 0),
]
BIT_STATES = {4: ("code00000", "reset"), 3: ("reset", "code11000"), 2: ("reset", "code10100"),
              1: ("reset", "code10010"), 0: ("reset", "code10001")}


# Log lines that void a run. A failed operating point that ngspice finishes as a
# transient one counts too, since it leaves the comparator's latch unsettled.
BAD_RUN = re.compile(
    r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|interrupted|Timestep too small|"
    r"Transient op|no such vector|no such command|Unable to open|could not find|unknown (model|subckt)",
    re.I,
)


class FitError(Exception):
    pass


@dataclass
class PolePair:
    zt_ohm: float
    f0_hz: float
    q: float

    @property
    def real(self):
        return self.q <= 0.5

    def poles_hz(self):
        """The two pole frequencies of a real pair, lower first."""
        if not self.real:
            raise FitError("the pole pair is complex")
        root = math.sqrt(max(1 - 4 * self.q * self.q, 0.0))
        low = self.f0_hz * (1 - root) / (2 * self.q)
        high = self.f0_hz * (1 + root) / (2 * self.q)
        return low, high

    def response(self, freqs):
        s = 1j * np.asarray(freqs) / self.f0_hz
        return self.zt_ohm / (1 + s / self.q + s * s)


@dataclass
class Shelf:
    fz_hz: float
    fp_hz: float

    def response(self, freqs):
        s = 1j * np.asarray(freqs) / self.fp_hz
        return (self.fz_hz / self.fp_hz + s) / (1 + s)


# RECORDS


def read_values(path, names):
    """The 'name = number' lines of an ngspice log, each asked-for name exactly once."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise FitError(f"{path}: {error.strerror}") from None
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or match[1] not in names:
            continue
        if match[1] in found:
            raise FitError(f"{path}: {match[1]} is given twice")
        try:
            value = float(match[2])
        except ValueError:
            raise FitError(f"{path}: cannot parse {line.strip()!r}") from None
        if not math.isfinite(value):
            raise FitError(f"{path}: non-finite {line.strip()!r}")
        found[match[1]] = value
    if missing := [name for name in names if name not in found]:
        raise FitError(f"{path}: no record of {', '.join(missing)}")
    return found


def read_response(path):
    """Frequency and complex response from an ngspice wrdata of one complex vector."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise FitError(f"{path}: {error.strerror}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3:
            raise FitError(f"{path}:{number}: expected 'frequency real imaginary', got {line.strip()!r}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise FitError(f"{path}:{number}: cannot parse {line.strip()!r}") from None
        if not all(map(math.isfinite, row)):
            raise FitError(f"{path}:{number}: non-finite entry {line.strip()!r}")
        rows.append(row)
    if len(rows) < 8:
        raise FitError(f"{path}: fewer than eight frequencies")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise FitError(f"{path}: frequency does not increase")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


# MEASUREMENTS


def level_at(freqs, values, at):
    """Linear interpolation in frequency, as ngspice's meas ... at= does."""
    if not freqs[0] <= at <= freqs[-1]:
        raise FitError(f"{at:g} Hz lies outside the sweep")
    return float(np.interp(at, freqs, values))


def bandwidth(freqs, response):
    """-3 dB frequency from the 10 MHz value, first fall, interpolated linearly in frequency."""
    level = 20 * np.log10(np.abs(response))
    limit = level_at(freqs, level, REFERENCE_HZ) - 3
    start = int(np.searchsorted(freqs, REFERENCE_HZ))
    below = np.nonzero(level[start:] < limit)[0]
    if not len(below):
        raise FitError("the response never falls 3 dB below its 10 MHz value")
    index = start + int(below[0])
    f1, f2, l1, l2 = freqs[index - 1], freqs[index], level[index - 1], level[index]
    return float(f1 + (limit - l1) * (f2 - f1) / (l2 - l1))


def error_pct(model_hz, transistor_hz):
    return abs(model_hz - transistor_hz) / transistor_hz * 100


def low_corner(freqs, response):
    """-3 dB frequency below the band from the 10 MHz value, the fall nearest the band, interpolated linearly in frequency.

    None where the response never falls 3 dB below its 10 MHz value down to the sweep's start.
    """
    level = 20 * np.log10(np.abs(response))
    limit = level_at(freqs, level, REFERENCE_HZ) - 3
    stop = int(np.searchsorted(freqs, REFERENCE_HZ, side="right"))
    below = np.nonzero(level[:stop] < limit)[0]
    if not len(below):
        return None
    index = int(below[-1])
    f1, f2, l1, l2 = freqs[index], freqs[index + 1], level[index], level[index + 1]
    return float(f1 + (limit - l1) * (f2 - f1) / (l2 - l1))


def fit_band(freqs, response):
    """10 MHz up to the first point 6 dB below the 10 MHz value."""
    reference = level_at(freqs, np.abs(response), REFERENCE_HZ)
    band = freqs >= FIT_START_HZ
    stop = np.nonzero(band & (np.abs(response) < reference * 10 ** (-FIT_STOP_DB / 20)))[0]
    if len(stop):
        band &= freqs <= freqs[stop[0]]
    if np.count_nonzero(band) < 6:
        raise FitError("fewer than six frequencies in the fit band")
    return band


def solve_pole_pair(freqs, response):
    """zt / (1 + s/(q w0) + (s/w0)^2) by least squares on 1/H, which is linear in its three coefficients.

    Each row is weighted by |H|, so that its error is relative. Returns the pair and its rms relative error.
    """
    omega = 2 * np.pi * freqs
    inverse = 1 / response
    weight = np.abs(response)
    zero = np.zeros_like(omega)
    rows = np.concatenate([np.column_stack([np.ones_like(omega), zero, -(omega**2)]),
                           np.column_stack([zero, omega, zero])])
    target = np.concatenate([inverse.real, inverse.imag])
    weights = np.concatenate([weight, weight])
    scale = np.array([1.0, 1 / omega.max(), 1 / omega.max() ** 2])
    solution, *_ = np.linalg.lstsq(rows * scale * weights[:, None], target * weights, rcond=None)
    c0, c1, c2 = solution * scale
    if not (c0 > 0 and c1 > 0 and c2 > 0):
        return None, math.inf
    w0 = math.sqrt(c0 / c2)
    pair = PolePair(zt_ohm=1 / c0, f0_hz=w0 / (2 * math.pi), q=c0 / (c1 * w0))
    error = float(np.sqrt(np.mean(np.abs(pair.response(freqs) / response - 1) ** 2)))
    return pair, error


def fit_pole_pair(freqs, response):
    """The pole pair and the delay that together fit the response best over the fit band.

    The transistors show more phase than two poles give, and the model is
    continuous-time with no delay element. So the fit takes out the delay that
    fits best, and the model keeps the pair alone. A delay moves only the eye's timing.
    """
    freqs = np.asarray(freqs, dtype=float)
    response = np.asarray(response, dtype=complex)
    band = fit_band(freqs, response)
    best = (math.inf, None, None)
    for delay in DELAYS:
        pair, error = solve_pole_pair(freqs[band], response[band] * np.exp(2j * np.pi * freqs[band] * delay))
        if error < best[0]:
            best = (error, pair, delay)
    error, pair, delay = best
    if pair is None:
        raise FitError("no stable pole pair fits the response")
    if delay in (DELAYS[0], DELAYS[-1]):
        raise FitError(f"the best delay, {delay * 1e12:.0f} ps, lies at the end of the search")
    return pair, float(delay), error


def solve_shelf(freqs, ratio):
    """(fz/fp + s/wp) / (1 + s/wp) fitted to a ratio by least squares, reweighted each pass to a relative error.

    ratio (1 + s a) = r + s a is linear in r = fz/fp and a = 1/wp. Returns the shelf and its rms relative error.
    """
    s = 2j * np.pi * freqs
    slope = s * (1 - ratio)
    rows = np.concatenate([np.column_stack([np.ones_like(freqs), slope.real]),
                           np.column_stack([np.zeros_like(freqs), slope.imag])])
    target = np.concatenate([ratio.real, ratio.imag])
    scale = np.array([1.0, 1 / np.abs(s).max()])
    weight = 1 / np.abs(ratio)
    for _ in range(8):
        weights = np.concatenate([weight, weight])
        solution, *_ = np.linalg.lstsq(rows * scale * weights[:, None], target * weights, rcond=None)
        level, a = solution * scale
        if not (level != 0 and a > 0):
            raise FitError("no shelf with a pole in the left half-plane fits the response below the band")
        weight = 1 / np.abs(level + s * a)
    shelf = Shelf(fz_hz=level / (2 * np.pi * a), fp_hz=1 / (2 * np.pi * a))
    error = float(np.sqrt(np.mean(np.abs(shelf.response(freqs) / ratio - 1) ** 2)))
    return shelf, error


def fit_response(freqs, response):
    """Pole pair, delay and shelf together, fitted in turn, each to the response with the other taken out."""
    freqs = np.asarray(freqs, dtype=float)
    response = np.asarray(response, dtype=complex)
    low = freqs <= SHELF_STOP_HZ
    if freqs[0] > SWEEP_START_HZ * 1.001:
        raise FitError(f"the sweep starts at {freqs[0]:g} Hz, above {SWEEP_START_HZ:g} Hz")
    if np.count_nonzero(low) < 6:
        raise FitError("fewer than six frequencies below the band")
    pair, delay, error = fit_pole_pair(freqs, response)

    # FLAT BELOW THE BAND
    # With no corner to fit, the shelf is turned off (zero on its pole), and its error is the pair's below the band.
    if low_corner(freqs, response) is None:
        high = pair.response(freqs[low]) * np.exp(-2j * np.pi * freqs[low] * delay)
        shelf = Shelf(fz_hz=freqs[0], fp_hz=freqs[0])
        shelf_error = float(np.sqrt(np.mean(np.abs(high / response[low] - 1) ** 2)))
        return pair, delay, error, shelf, shelf_error

    for _ in range(SHELF_PASSES):
        high = pair.response(freqs[low]) * np.exp(-2j * np.pi * freqs[low] * delay)
        shelf, shelf_error = solve_shelf(freqs[low], response[low] / high)
        pair, delay, error = fit_pole_pair(freqs, response / shelf.response(freqs))
    return pair, delay, error, shelf, shelf_error


def white_level(average_a, temperature_c, source_ohm=PHOTODIODE_OHM):
    """The model's own white noise, less the photodiode resistor's, which the benches keep."""
    resistor = 4 * BOLTZMANN * (temperature_c + 273.15) / source_ohm
    own = average_a**2 - resistor
    if own <= 0:
        raise FitError("the input noise is below the photodiode resistor's")
    return math.sqrt(own)


def search_code(offset_mv, steps_mv):
    """The code that the search ends on: each trial bit is cleared where the output is above zero."""
    code = 0
    for bit in range(4, -1, -1):
        trial = code | 1 << bit
        level = offset_mv + sum(steps_mv[k] * (((trial >> k) & 1) - ((RESET_CODE >> k) & 1)) for k in range(5))
        if level <= 0:
            code = trial
    return code


# DECKS


def pin_levels(code, half, span, vdd):
    levels = {f"vc{bit}": vdd * ((code >> bit) & 1) for bit in range(5)}
    levels["vhalf"] = vdd * half
    levels["vspan"] = vdd * span
    return levels


def pin_sources(code, half, span, vdd):
    pins = {"vc4": "code4", "vc3": "code3", "vc2": "code2", "vc1": "code1", "vc0": "code0", "vhalf": "half", "vspan": "span"}
    return [f"{name} {pins[name]} 0 {level:g}" for name, level in pin_levels(code, half, span, vdd).items()]


def afe_include(netlist):
    """The top's schematic, unless the netlist holds the drawn top."""
    if ".subckt aurtide_afe " in Path(netlist).read_text().lower():
        return []
    return [f'.include "{ROOT / "spice" / "aurtide_afe.spice"}"']


def transistor_deck(header, netlist, vdd):
    lines = [
        "* model fit: the front end's transistors, 50 uA held",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT / "benches" / "supply.inc"}"',
        f'.include "{ROOT / "benches" / "photodiode.inc"}"',
        f'.include "{ROOT / "benches" / "load.inc"}"',
        "Xafe iin ibias en span code4 code3 code2 code1 code0 half cmp_clk q outp outn vdd 0 aurtide_afe",
        *afe_include(netlist),
        "Ven en 0 {vdd}",
        "Vclk cmp_clk 0 0",
        "Iph vdd_pd iin dc 50u ac 1",
        *pin_sources(*STATES[0][1:], vdd),
        ".control",
    ]

    # DC STATES
    for name, code, half, span in STATES:
        for source, level in pin_levels(code, half, span, vdd).items():
            lines.append(f"alter {source} dc = {level:g}")
        lines += ["op", f"let dc_{name} = v(outp) - v(outn)", f"print dc_{name}"]
        if name == "reset":
            lines += [
                "let reset_vcm = (v(outp) + v(outn))/2",
                "let reset_vin = v(iin)",
                "let reset_iin = -i(vpd)",
                "print reset_vcm reset_vin reset_iin",
            ]

    # AC AND NOISE, AS THE AC BENCH
    for source, level in pin_levels(RESET_CODE, 0, 1, vdd).items():
        lines.append(f"alter {source} dc = {level:g}")
    lines += [
        f"ac dec 40 {SWEEP_START_HZ:g} 1e10",
        "let h = v(outp) - v(outn)",
        "wrdata front_ac.txt h",
        f"noise v(outp,outn) Iph lin {NOISE_POINTS} {NOISE_START_HZ:g} {NOISE_STOP_HZ:g} 1",
        "print inoise_total",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_ngspice(folder, deck_name, text, extra_environment=None):
    """Run one deck in batch and return its log, or fail on any sign of a bad run."""
    deck = Path(folder) / deck_name
    log = deck.with_suffix(".log")
    deck.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", "-o", log.name, deck.name], cwd=folder, capture_output=True, text=True,
                              env=os.environ | (extra_environment or {}))
    except FileNotFoundError:
        raise FitError("ngspice is not installed") from None
    output = log.read_text() if log.exists() else ""
    if done.returncode != 0:
        raise FitError(f"ngspice stopped on {deck_name} with status {done.returncode}, see {log.name}")
    for line in output.splitlines():
        if BAD_RUN.search(line):
            raise FitError(f"{deck_name}: {line.strip()}")
    return log



def model_deck(parameters, code, vdd, temperature):
    bits = stimulus_bits()
    end_ps = START_PS + len(bits) * prbs.UNIT_PS + eye.WINDOW_UNITS * prbs.UNIT_PS + 2 * STEP_PS
    settings = " ".join(f"{name}={value:.10g}" for name, value in parameters.items())
    lines = [
        "* model fit: the behavioural model with the fitted parameters",
        f".temp {temperature:g}",
        f".param vdd={vdd:g}",
        f'.include "{ROOT / "benches" / "supply.inc"}"',
        f'.include "{ROOT / "benches" / "photodiode.inc"}"',
        f'.include "{ROOT / "benches" / "load.inc"}"',
        f".model front aurtide_tia {settings}",
        "Nfront iin outp outn code4 code3 code2 code1 code0 half span vdd 0 front",
        *pin_sources(code, 0, 1, vdd),
        "Iph vdd_pd iin dc 0 ac 1",
        # A PWL source of 32767 bits takes minutes, since ngspice looks up its segment
        # in the whole point list at every step. filesource keeps its place in the record.
        "Aprbs %id([vdd_pd iin]) prbs15",
        f'.model prbs15 filesource (file="{STIMULUS_FILE}" amploffset=[0] amplscale=[1] timeoffset=0',
        "+ timescale=1 timerelative=false amplstep=false)",
        ".control",
        "op",
        f"ac dec 40 {SWEEP_START_HZ:g} 1e10",
        "let h = v(outp) - v(outn)",
        "wrdata model_ac.txt h",
        f"noise v(outp,outn) Iph lin {NOISE_POINTS} {NOISE_START_HZ:g} {NOISE_STOP_HZ:g} 1",
        "print inoise_total",
        f"tran {STEP_PS}p {end_ps}p 0 {STEP_PS}p",
        "linearize outp outn",
        "let d = v(outp) - v(outn)",
        "wrdata model_eye.txt d",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def stimulus_text():
    """Time and photocurrent, one corner a line, for the filesource."""
    amperes = {prbs.HOLD_CURRENT: 50e-6, prbs.ONE_CURRENT: 100e-6, prbs.ZERO_CURRENT: 0.0}
    return "".join(f"{time * 1e-12:.12e} {amperes[current]:.3e}\n" for time, current in prbs.bit_points(stimulus_bits(), START_PS))


def stimulus_bits():
    """A PRBS-15 lead-in, then one whole period, which the eye samples."""
    return prbs.prbs(PRBS_ORDER, LEAD_BITS + 2**PRBS_ORDER - 1)


# FIT FROM THE TRANSISTOR RUN


DC_NAMES = [f"dc_{name}" for name, *_ in STATES] + ["reset_vcm", "reset_vin", "reset_iin"]


def fit_parameters(records, freqs, response, noise_total, temperature):
    """The model's parameters, by the names that it and the datasheet use."""
    pair, delay, error, shelf, shelf_error = fit_response(freqs, response)
    dc = {name[3:]: value * 1e3 for name, value in records.items() if name.startswith("dc_")}
    steps = {bit: dc[high] - dc[low] for bit, (low, high) in BIT_STATES.items()}
    span_high = dc["code11111"] - dc["code00000"]
    if span_high == 0:
        raise FitError("the trim code does not move the output")
    average = noise_total / math.sqrt(NOISE_STOP_HZ - NOISE_START_HZ)
    parameters = {
        "zt_ohm": pair.zt_ohm,
        "f0_mhz": pair.f0_hz / 1e6,
        "q": pair.q,
        "fz_khz": shelf.fz_hz / 1e3,
        "fp_khz": shelf.fp_hz / 1e3,
        "in_pa": white_level(average, temperature) * 1e12,
        "vin_v": records["reset_vin"],
        "ihold_ua": records["reset_iin"] * 1e6,
        "vcm_v": records["reset_vcm"],
        "vos_mv": dc["reset"],
        **{f"step_bit{bit}_mv": steps[bit] for bit in range(4, -1, -1)},
        "step_half_mv": dc["half_low"] - dc["reset"],
        "span_low_ratio": (dc["span_low11111"] - dc["span_low00000"]) / span_high,
    }
    extra = {"delay_ps": delay * 1e12, "fit_error_pct": error * 100, "in_avg_pa": average * 1e12,
             "zt_dc_dbohm": 20 * math.log10(abs(pair.zt_ohm * shelf.fz_hz / shelf.fp_hz)),
             "shelf_fit_error_pct": shelf_error * 100}
    if pair.real:
        low, high = pair.poles_hz()
        extra |= {"f1_mhz": low / 1e6, "f2_mhz": high / 1e6}
    return parameters, extra


def calibrated(parameters):
    """The code that the search would end on, and the output offset after it, half low."""
    steps = [parameters[f"step_bit{bit}_mv"] for bit in range(5)]
    code = search_code(parameters["vos_mv"], steps)
    residue = parameters["vos_mv"] + parameters["step_half_mv"]
    residue += sum(steps[k] * (((code >> k) & 1) - ((RESET_CODE >> k) & 1)) for k in range(5))
    return code, residue


# BENCH


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    if missing := [name for name in names if not os.environ.get(name)]:
        raise FitError(f"not run by signoff: {', '.join(missing)} not set")
    try:
        vdd, temperature = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except ValueError:
        raise FitError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number") from None
    return Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd, temperature


def corner_figures(freqs, response, model_freqs, model_response):
    """The transistors' and the model's corners below the band, and the model's error where both have one.

    A response with no corner gives the sweep's start as an upper bound and a found flag of 0. The error is then
    left out, so that the model_low_corner row fails for want of a value rather than on a number made up.
    """
    corner = low_corner(freqs, response)
    model_corner = low_corner(model_freqs, model_response)
    figures = {}
    if corner is not None and model_corner is not None:
        figures["low_corner_error_pct"] = error_pct(model_corner, corner)
    figures |= {
        "low_corner_found": int(corner is not None),
        "low_corner_khz": (corner or freqs[0]) / 1e3,
        "model_low_corner_found": int(model_corner is not None),
        "model_low_corner_khz": (model_corner or model_freqs[0]) / 1e3,
    }
    return figures


def run_bench():
    folder, header, netlist, vdd, temperature = environment()

    # TRANSISTORS
    log = run_ngspice(folder, "front.sp", transistor_deck(header, netlist, vdd))
    records = read_values(log, DC_NAMES + ["inoise_total"])
    freqs, response = read_response(folder / "front_ac.txt")
    parameters, extra = fit_parameters(records, freqs, response, records["inoise_total"], temperature)
    code, residue = calibrated(parameters)

    # MODEL
    (folder / STIMULUS_FILE).write_text(stimulus_text())
    log = run_ngspice(folder, "model.sp", model_deck(parameters, code, vdd, temperature))
    model_noise = read_values(log, ["inoise_total"])["inoise_total"]
    model_freqs, model_response = read_response(folder / "model_ac.txt")
    try:
        times, values = eye.read_wrdata(folder / "model_eye.txt")
        bits = stimulus_bits()
        result = eye.measure(times, values, bits[LEAD_BITS:], (START_PS + LEAD_BITS * prbs.UNIT_PS) * 1e-12)
    except eye.RecordError as error:
        raise FitError(f"model eye: {error}") from None
    if result.eye > 0 and result.at_window_edge:
        raise FitError("the model's best phase lies at the edge of the eye window")

    bw = bandwidth(freqs, response)
    model_bw = bandwidth(model_freqs, model_response)
    figures = {
        "bw_error_pct": error_pct(model_bw, bw),
        "eye_mv": result.eye * 1e3,
        **corner_figures(freqs, response, model_freqs, model_response),
        "bw_mhz": bw / 1e6,
        "model_bw_mhz": model_bw / 1e6,
        **parameters,
        **extra,
        "model_in_avg_pa": model_noise / math.sqrt(NOISE_STOP_HZ - NOISE_START_HZ) * 1e12,
        "trim_code": code,
        "residue_mv": residue,
        "model_bit_errors": result.bit_errors,
    }
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the behavioural model to the front end's transistors and run it.")
    parser.parse_args(argv)
    started = time.monotonic()
    try:
        figures = run_bench()
    except FitError as error:
        print(f"model_fit: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    print(f"model_fit: done in {time.monotonic() - started:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
