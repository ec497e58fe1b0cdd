import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))

from tools import model_fit  # noqa: E402

FREQS = np.logspace(6, 10, 161)  # the ac bench's sweep, dec 40 from 1 MHz to 10 GHz


def two_pole(zt, f1, f2, delay=0.0):
    s = 2j * np.pi * FREQS
    return zt * np.exp(-s * delay) / ((1 + s / (2 * np.pi * f1)) * (1 + s / (2 * np.pi * f2)))


def pole_pair(zt, f0, q, delay=0.0):
    response = model_fit.PolePair(zt, f0, q).response(FREQS)
    return response * np.exp(-2j * np.pi * FREQS * delay)


# KNOWN PAIRS


def test_real_pair_recovered():
    pair, delay, error = model_fit.fit_pole_pair(FREQS, two_pole(1500.0, 400e6, 2.5e9))
    assert pair.real
    low, high = pair.poles_hz()
    assert pair.zt_ohm == pytest.approx(1500.0, rel=0.01)
    assert low == pytest.approx(400e6, rel=0.01)
    assert high == pytest.approx(2.5e9, rel=0.01)
    assert abs(delay) < 1.5e-12
    assert error < 0.01


def test_complex_pair_recovered_with_delay():
    pair, delay, _ = model_fit.fit_pole_pair(FREQS, pole_pair(2200.0, 950e6, 0.8, delay=130e-12))
    assert not pair.real
    assert pair.zt_ohm == pytest.approx(2200.0, rel=0.01)
    assert pair.f0_hz == pytest.approx(950e6, rel=0.01)
    assert pair.q == pytest.approx(0.8, rel=0.01)
    assert delay == pytest.approx(130e-12, abs=1.5e-12)


@pytest.mark.parametrize("delay", [-50e-12, 80e-12, 300e-12])
def test_delay_of_either_sign_recovered(delay):
    pair, found, _ = model_fit.fit_pole_pair(FREQS, pole_pair(1800.0, 1.2e9, 0.7, delay=delay))
    assert found == pytest.approx(delay, abs=1.5e-12)
    assert pair.f0_hz == pytest.approx(1.2e9, rel=0.01)


@pytest.mark.parametrize("delay", [-300e-12, 1.2e-9])
def test_delay_beyond_search_fails(delay):
    with pytest.raises(model_fit.FitError, match="end of the search"):
        model_fit.fit_pole_pair(FREQS, pole_pair(1800.0, 1.2e9, 0.7, delay=delay))


def test_real_pair_split_from_q():
    low, high = model_fit.PolePair(1000.0, math.sqrt(400e6 * 2.5e9), math.sqrt(400e6 * 2.5e9) / 2.9e9).poles_hz()
    assert low == pytest.approx(400e6, rel=1e-9)
    assert high == pytest.approx(2.5e9, rel=1e-9)


# BANDWIDTH


def test_single_pole_bandwidth():
    response = 1000 / (1 + 1j * FREQS / 500e6)
    assert model_fit.bandwidth(FREQS, response) == pytest.approx(500e6, rel=0.005)


def test_butterworth_pair_bandwidth():
    assert model_fit.bandwidth(FREQS, pole_pair(1000.0, 1e9, 1 / math.sqrt(2))) == pytest.approx(1e9, rel=0.005)


def test_first_fall_is_taken():
    # A notch at 300 MHz comes before the roll-off near 2 GHz.
    s = 1j * FREQS
    response = 1000 * (1 + (s / 300e6) ** 2 + s / 300e6 / 5) / (1 + s / 300e6 / 0.3 + (s / 300e6) ** 2) / (1 + s / 2e9)
    assert model_fit.bandwidth(FREQS, response) < 300e6


def test_response_that_never_falls():
    with pytest.raises(model_fit.FitError, match="never falls"):
        model_fit.bandwidth(FREQS, np.full(len(FREQS), 1000.0 + 0j))


@pytest.mark.parametrize("model, transistor", [(1100e6, 1000e6), (1000e6, 1100e6)])
def test_bandwidth_error_is_a_magnitude(model, transistor):
    assert model_fit.error_pct(model, transistor) == pytest.approx(abs(model - transistor) / transistor * 100)
    assert model_fit.error_pct(model, transistor) > 0


def test_tt_response_of_the_front_end():
    # captured from the model bench at tt on the drawn core
    freqs, response = model_fit.read_response(CASES / "model_front_ac_tt.txt")
    pair, delay, _, shelf, _ = model_fit.fit_response(freqs, response)
    model = pair.response(freqs) * shelf.response(freqs)
    transistor = model_fit.bandwidth(freqs, response)
    assert transistor == pytest.approx(1076.8e6, rel=1e-3)
    assert model_fit.error_pct(model_fit.bandwidth(freqs, model), transistor) < 2
    assert 100e-12 < delay < 170e-12
    assert model_fit.low_corner(freqs, response) == pytest.approx(579.65e3, rel=1e-3)
    assert model_fit.error_pct(model_fit.low_corner(freqs, model), model_fit.low_corner(freqs, response)) < 6


# LOW-FREQUENCY SHELF

SWEEP = np.logspace(3, 10, 281)  # the model bench's sweep, dec 40 from 1 kHz to 10 GHz


def test_shelf_and_pair_recovered_together():
    shelf = model_fit.Shelf(25e3, 600e3)
    response = model_fit.PolePair(2200.0, 1e9, 0.8).response(SWEEP) * shelf.response(SWEEP)
    pair, delay, _, found, error = model_fit.fit_response(SWEEP, response * np.exp(-2j * np.pi * SWEEP * 120e-12))
    assert found.fz_hz == pytest.approx(25e3, rel=0.01)
    assert found.fp_hz == pytest.approx(600e3, rel=0.01)
    assert pair.zt_ohm == pytest.approx(2200.0, rel=0.01)
    assert pair.f0_hz == pytest.approx(1e9, rel=0.01)
    assert delay == pytest.approx(120e-12, abs=1.5e-12)
    assert error < 0.01


def test_low_corner_of_a_shelf():
    # |H|^2 = (r^2 + x^2)/(1 + x^2) with x = f/fp falls to half its 10 MHz value at x^2 = (k - r^2)/(1 - k)
    ratio, pole = 0.04, 600e3
    response = 1000 * model_fit.Shelf(ratio * pole, pole).response(SWEEP)
    half = abs(response[np.argmin(abs(SWEEP - 10e6))] / 1000) ** 2 / 2
    expected = pole * math.sqrt((half - ratio**2) / (1 - half))
    assert model_fit.low_corner(SWEEP, response) == pytest.approx(expected, rel=0.005)


def test_sweep_from_1mhz_fails():
    freqs, response = model_fit.read_response(CASES / "model_front_ac_tt.txt")
    keep = freqs >= 1e6
    with pytest.raises(model_fit.FitError, match="sweep starts at 1e"):
        model_fit.fit_response(freqs[keep], response[keep])


@pytest.mark.parametrize("depth_db, found", [(2.9, False), (3.1, True)])
def test_shelf_is_fitted_only_below_a_corner(depth_db, found):
    ratio = 10 ** (-depth_db / 20)
    response = model_fit.PolePair(2200.0, 1e9, 0.8).response(SWEEP) * model_fit.Shelf(ratio * 100e3, 100e3).response(SWEEP)
    _, _, _, shelf, _ = model_fit.fit_response(SWEEP, response)
    assert (model_fit.low_corner(SWEEP, response) is not None) == found
    if found:
        assert shelf.fz_hz == pytest.approx(ratio * 100e3, rel=0.01)
        assert shelf.fp_hz == pytest.approx(100e3, rel=0.01)
    else:
        assert shelf.fz_hz == shelf.fp_hz == 1e3


def test_shelf_through_zero_is_fitted():
    # a common-source copy that outweighs the common-gate path at DC turns zt's sign below the shelf
    response = model_fit.PolePair(2300.0, 1e9, 0.8).response(SWEEP) * model_fit.Shelf(-22e3, 580e3).response(SWEEP)
    _, _, _, shelf, _ = model_fit.fit_response(SWEEP, response)
    assert shelf.fz_hz == pytest.approx(-22e3, rel=0.02)
    assert shelf.fp_hz == pytest.approx(580e3, rel=0.02)


def test_flat_response_turns_the_shelf_off():
    # captured from the model bench at tt with RD drawn at a quarter of its length
    freqs, response = model_fit.read_response(CASES / "model_front_ac_flat.txt")
    pair, _, _, shelf, error = model_fit.fit_response(freqs, response)
    assert model_fit.low_corner(freqs, response) is None
    assert shelf.fz_hz == shelf.fp_hz
    assert pair.zt_ohm == pytest.approx(abs(response[0]), rel=0.03)
    assert 0 < error < 0.03


@pytest.mark.parametrize("transistor, model", [("flat", "tt"), ("tt", "flat"), ("flat", "flat"), ("tt", "tt")])
def test_corner_error_needs_both_corners(transistor, model):
    freqs, response = model_fit.read_response(CASES / f"model_front_ac_{transistor}.txt")
    model_freqs, model_response = model_fit.read_response(CASES / f"model_front_ac_{model}.txt")
    figures = model_fit.corner_figures(freqs, response, model_freqs, model_response)
    assert ("low_corner_error_pct" in figures) == (transistor == model == "tt")
    assert figures["low_corner_found"] == int(transistor == "tt")
    assert figures["model_low_corner_found"] == int(model == "tt")
    assert figures["low_corner_khz"] == pytest.approx(579.65 if transistor == "tt" else 1.0, rel=1e-3)
    assert figures["model_low_corner_khz"] == pytest.approx(579.65 if model == "tt" else 1.0, rel=1e-3)


# SEARCH AND TRIM

TT_STEPS = [7.974, 15.934, 31.857, 63.675, 127.65]  # bit 0 to bit 4, mV


@pytest.mark.parametrize(
    "offset, code",
    [(10.144, 0b01110), (-20.0, 0b10010), (0.0, 0b10000), (300.0, 0b00000), (-300.0, 0b11111)],
)
def test_search_code(offset, code):
    assert model_fit.search_code(offset, TT_STEPS) == code


def test_search_ends_within_a_step_below_zero():
    for offset in np.linspace(-120, 120, 97):
        code = model_fit.search_code(offset, TT_STEPS)
        level = offset + sum(TT_STEPS[k] * (((code >> k) & 1) - ((0b10000 >> k) & 1)) for k in range(5))
        assert -TT_STEPS[0] - 0.3 < level <= 0


def test_white_level_removes_the_photodiode_resistor():
    resistor = math.sqrt(4 * model_fit.BOLTZMANN * 300.15 / 10e3)
    assert resistor == pytest.approx(1.287e-12, rel=1e-3)
    assert model_fit.white_level(math.hypot(8e-12, resistor), 27.0) == pytest.approx(8e-12, rel=1e-9)
    with pytest.raises(model_fit.FitError):
        model_fit.white_level(1e-12, 27.0)


# FIT FROM A RUN


@pytest.fixture(scope="module")
def tt_fit():
    records = model_fit.read_values(CASES / "model_front_tt.log", model_fit.DC_NAMES + ["inoise_total"])
    freqs, response = model_fit.read_response(CASES / "model_front_ac_tt.txt")
    return model_fit.fit_parameters(records, freqs, response, records["inoise_total"], 27.0)


def test_steps_from_the_dc_states(tt_fit):
    parameters, _ = tt_fit
    assert parameters["vos_mv"] == pytest.approx(10.1438, abs=1e-3)
    assert parameters["step_bit4_mv"] == pytest.approx(10.1438 + 117.5087, abs=1e-3)
    assert parameters["step_bit3_mv"] == pytest.approx(73.8183 - 10.1438, abs=1e-3)
    assert parameters["step_bit0_mv"] == pytest.approx(18.1180 - 10.1438, abs=1e-3)
    assert parameters["step_half_mv"] == pytest.approx(14.0237 - 10.1438, abs=1e-3)
    assert parameters["span_low_ratio"] == pytest.approx((70.8552 + 55.8161) / (129.4494 + 117.5087), rel=1e-4)
    assert parameters["ihold_ua"] == pytest.approx(158.977, abs=1e-2)
    steps = [parameters[f"step_bit{bit}_mv"] for bit in range(5)]
    assert all(later / earlier == pytest.approx(2, rel=0.02) for earlier, later in zip(steps, steps[1:]))


def test_unequal_steps_keep_their_bits():
    records = model_fit.read_values(CASES / "model_front_tt.log", model_fit.DC_NAMES + ["inoise_total"])
    records |= {"dc_reset": 0.0, "dc_code00000": -0.1, "dc_code11000": 0.03, "dc_code10100": 0.05,
                "dc_code10010": 0.007, "dc_code10001": 0.011}
    freqs, response = model_fit.read_response(CASES / "model_front_ac_tt.txt")
    parameters, _ = model_fit.fit_parameters(records, freqs, response, records["inoise_total"], 27.0)
    found = [parameters[f"step_bit{bit}_mv"] for bit in range(4, -1, -1)]
    assert found == pytest.approx([100.0, 30.0, 50.0, 7.0, 11.0])


def test_shelf_from_the_run(tt_fit):
    parameters, extra = tt_fit
    freqs, response = model_fit.read_response(CASES / "model_front_ac_tt.txt")
    assert 20 * math.log10(abs(response[0])) == pytest.approx(39.63, abs=0.01)
    assert extra["zt_dc_dbohm"] == pytest.approx(39.63, abs=0.05)
    assert parameters["fp_khz"] == pytest.approx(557.3, rel=0.01)
    assert parameters["fz_khz"] == pytest.approx(24.15, rel=0.01)


def test_noise_from_the_run(tt_fit):
    parameters, extra = tt_fit
    assert extra["in_avg_pa"] == pytest.approx(2.0579358456e-07 / math.sqrt(590e6) * 1e12, rel=1e-9)
    assert parameters["in_pa"] < extra["in_avg_pa"]
    assert math.hypot(parameters["in_pa"], 1.287) == pytest.approx(extra["in_avg_pa"], rel=1e-3)


def test_residue_after_search(tt_fit):
    code, residue = model_fit.calibrated(tt_fit[0])
    assert code == 0b01110
    assert residue == pytest.approx(-2.163, abs=0.01)


# RECORD FORMAT


def test_garbled_value_fails():
    with pytest.raises(model_fit.FitError, match="cannot parse"):
        model_fit.read_values(CASES / "model_front_garbled.log", model_fit.DC_NAMES)


def test_missing_record_fails(tmp_path):
    text = (CASES / "model_front_tt.log").read_text().replace("dc_half_low = ", "dc_half_lo = ")
    (tmp_path / "front.log").write_text(text)
    with pytest.raises(model_fit.FitError, match="no record of dc_half_low"):
        model_fit.read_values(tmp_path / "front.log", model_fit.DC_NAMES)


def test_repeated_record_fails(tmp_path):
    text = (CASES / "model_front_tt.log").read_text()
    (tmp_path / "front.log").write_text(text + "dc_reset = 1e-3\n")
    with pytest.raises(model_fit.FitError, match="twice"):
        model_fit.read_values(tmp_path / "front.log", model_fit.DC_NAMES)


def test_non_finite_record_fails(tmp_path):
    text = (CASES / "model_front_tt.log").read_text().replace("inoise_total = 2.0579358456e-07", "inoise_total = nan")
    (tmp_path / "front.log").write_text(text)
    with pytest.raises(model_fit.FitError, match="non-finite"):
        model_fit.read_values(tmp_path / "front.log", ["inoise_total"])


def test_missing_log_fails(tmp_path):
    with pytest.raises(model_fit.FitError):
        model_fit.read_values(tmp_path / "absent.log", ["inoise_total"])


def test_response_with_two_columns_fails():
    with pytest.raises(model_fit.FitError, match="expected 'frequency real imaginary'"):
        model_fit.read_response(CASES / "model_ac_two_columns.txt")


def test_response_cut_short_fails(tmp_path):
    lines = (CASES / "model_front_ac_tt.txt").read_text().splitlines()
    (tmp_path / "ac.txt").write_text("\n".join(lines[:5]) + "\n")
    with pytest.raises(model_fit.FitError, match="fewer than eight"):
        model_fit.read_response(tmp_path / "ac.txt")


def test_response_going_back_fails(tmp_path):
    lines = (CASES / "model_front_ac_tt.txt").read_text().splitlines()
    lines[40], lines[41] = lines[41], lines[40]
    (tmp_path / "ac.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(model_fit.FitError, match="does not increase"):
        model_fit.read_response(tmp_path / "ac.txt")


def test_command_outside_signoff_fails():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "model_fit.py")], capture_output=True, text=True, env=env)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "SIGNOFF_DIR" in done.stderr


def test_failed_simulation_fails(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    text = "* broken\nR1 a 0 1k\nX1 a 0 no_such_cell\n.control\nop\nprint v(a)\n.endc\n.end\n"
    with pytest.raises(model_fit.FitError, match="broken.sp"):
        model_fit.run_ngspice(tmp_path, "broken.sp", text, {"SPICE_USERINIT_DIR": str(tmp_path)})


# THE VERILOG-A MODEL IN NGSPICE

MODEL = {"zt_ohm": 2000.0, "f0_mhz": 1000.0, "q": 0.8, "fz_khz": 20.0, "fp_khz": 500.0, "in_pa": 8.0, "vin_v": 0.7, "ihold_ua": 160.0, "vcm_v": 1.2,
         "vos_mv": 10.0, "step_bit4_mv": 128.0, "step_bit3_mv": 64.0, "step_bit2_mv": 32.0, "step_bit1_mv": 16.0,
         "step_bit0_mv": 8.0, "step_half_mv": 4.0, "span_low_ratio": 0.5}


@pytest.fixture(scope="module")
def model_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    subprocess.run(["openvaf", str(ROOT / "model" / "aurtide_tia.va"), "-o", str(folder / "aurtide_tia.osdi")],
                   check=True, capture_output=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ngbehavior=hsa\nosdi '{folder / 'aurtide_tia.osdi'}'\n")
    settings = " ".join(f"{name}={value}" for name, value in MODEL.items())
    states = [("reset", 0b10000, 1, 1), ("full", 0b11111, 1, 1), ("half_low", 0b10000, 0, 1), ("span_low", 0b11111, 1, 0)]
    lines = ["* model probe", ".param vdd=1.8", "Vdd vdd 0 1.8", "Vpd vdd_pd 0 1.8", "Cpd vdd_pd iin 0.35p", "Rpd vdd_pd iin 10k",
             f".model front aurtide_tia {settings}", "Nfront iin outp outn code4 code3 code2 code1 code0 half span vdd 0 front",
             "Cla_p outp 0 100f", "Cla_n outn 0 100f", "Iph vdd_pd iin dc 50u ac 1",
             *model_fit.pin_sources(0b10000, 1, 1, 1.8), ".control"]
    for name, code, half, span in states:
        lines += [f"alter {source} dc = {level:g}" for source, level in model_fit.pin_levels(code, half, span, 1.8).items()]
        lines += ["op", f"let {name} = v(outp) - v(outn)", f"print {name}"]
    lines += ["let input_level = v(iin)", "print input_level",
              "ac dec 40 1e3 1e10", "let h = v(outp) - v(outn)", "wrdata probe_ac.txt h", ".endc", ".end"]
    log = model_fit.run_ngspice(folder, "probe.sp", "\n".join(lines) + "\n", {"SPICE_USERINIT_DIR": str(folder)})
    names = [name for name, *_ in states] + ["input_level"]
    return model_fit.read_values(log, names), model_fit.read_response(folder / "probe_ac.txt")


def photodiode_current(input_level):
    return 50e-6 + (1.8 - input_level) / 10e3


def test_model_trim_levels(model_run):
    values, _ = model_run
    offset = 2000 * 20 / 500 * (photodiode_current(values["input_level"]) - 160e-6) * 1e3
    assert values["reset"] * 1e3 == pytest.approx(10.0 + offset, abs=0.01)
    assert (values["full"] - values["reset"]) * 1e3 == pytest.approx(64 + 32 + 16 + 8, abs=0.01)
    assert (values["half_low"] - values["reset"]) * 1e3 == pytest.approx(4.0, abs=0.01)
    assert (values["span_low"] - values["reset"]) * 1e3 == pytest.approx(0.5 * 120, abs=0.01)


def test_model_response_is_its_pair_and_shelf(model_run):
    _, (freqs, response) = model_run
    expected = model_fit.PolePair(2000.0, 1e9, 0.8).response(freqs) * model_fit.Shelf(20e3, 500e3).response(freqs)
    band = freqs <= 3e9
    assert np.abs(response[band] / expected[band] - 1).max() < 0.01
    assert model_fit.bandwidth(freqs, response) == pytest.approx(model_fit.bandwidth(freqs, expected), rel=0.005)
    assert model_fit.low_corner(freqs, response) == pytest.approx(model_fit.low_corner(freqs, expected), rel=0.005)
