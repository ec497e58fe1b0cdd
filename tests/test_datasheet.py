from pathlib import Path

import pytest

from tools import datasheet
from tools.datasheet import DataError

CASES = Path(__file__).parent / "cases" / "datasheet"


def test_values_by_corner_sample_and_point():
    values = datasheet.read_values(CASES / "values.csv")
    rows = {(value.row, value.corner, value.sample, value.at) for value in values}
    assert ("offset_after_cal", "tt", 2, "") in rows
    assert ("iin_clamp", "tt", None, "vdd=1.89") in rows
    sigma = [value for value in values if value.row == "comparator_offset"][0]
    assert sigma.statistic == "sigma of 30 samples" and sigma.value == 1.6
    # the second ss_cold line repeats the first at full precision
    assert len([value for value in values if value.row == "zt_100mhz"]) == 3


def test_summary_takes_least_typical_and_greatest():
    values = datasheet.read_values(CASES / "values.csv")
    transimpedance = [value for value in values if value.row == "zt_100mhz"]
    assert datasheet.summary(transimpedance) == (63.9, 67.0, 68.5)
    assert datasheet.summary(list(reversed(transimpedance))) == (63.9, 67.0, 68.5)
    offsets = [value for value in values if value.row == "offset_after_cal"]
    assert datasheet.summary(offsets) == (1.5, 3.0, 8.25)


def test_corner_text_names_samples_and_points():
    values = datasheet.read_values(CASES / "values.csv")
    clamp = [value for value in values if value.row == "iin_clamp"]
    assert datasheet.corner_text(clamp) == "33.10 (vdd=1.71), 30.20 (vdd=1.89)"
    offsets = [value for value in values if value.row == "offset_after_cal"]
    assert datasheet.corner_text(offsets) == "1.500 to 8.250 (3 samples)"


def test_bench_figures_keep_the_last_and_skip_measure_lines():
    figures = datasheet.read_figures(CASES / "run.log")
    assert figures == {"span_mv": 123.479, "lsb_mv": 7.9, "half_step_lsb": 0.484895}


def test_pending_items():
    items = datasheet.read_pending(CASES / "pending")
    assert items[0] == ("aurtide:spec:model_eye", "the model is not built yet")
    assert items[1] == ("datasheet", "not written yet")


@pytest.mark.parametrize("name", ["values_garbled.csv", "missing.csv", "run.log"])
def test_garbled_or_missing_values_fail(name):
    with pytest.raises(DataError):
        datasheet.read_values(CASES / name)


def test_garbled_pending_and_missing_log_fail():
    with pytest.raises(DataError):
        datasheet.read_pending(CASES / "pending_garbled")
    with pytest.raises(DataError):
        datasheet.read_figures(CASES / "missing.log")


def test_unknown_section_fails():
    with pytest.raises(DataError):
        datasheet.fill("{{electrical}} {{nothing}}", {"electrical": ""})


def test_linearity_of_ideal_binary_steps():
    span, lsb, dnl, inl = datasheet.dac_linearity([8.0, 16.0, 32.0, 64.0, 128.0])
    assert span == pytest.approx(124.0)
    assert lsb == pytest.approx(8.0)
    assert dnl == pytest.approx(0.0) and inl == pytest.approx(0.0)


def test_linearity_keeps_the_sign_of_the_worst_step():
    # MSB one unit heavy, then one unit light: the midscale step is 2 or 0 LSB
    span, lsb, dnl, inl = datasheet.dac_linearity([1.0, 2.0, 4.0, 8.0, 17.0])
    assert lsb == pytest.approx(32 / 31)
    assert dnl == pytest.approx(2 / lsb - 1)
    assert inl == pytest.approx(-0.46875)
    span, lsb, dnl, inl = datasheet.dac_linearity([1.0, 2.0, 4.0, 8.0, 15.0])
    assert dnl == pytest.approx(-1.0)
    assert inl == pytest.approx(0.5)


def test_linearity_of_a_falling_code_fails():
    with pytest.raises(DataError):
        datasheet.dac_linearity([-1.0, -2.0, -4.0, -8.0, -16.0])


def test_figure_table_looks_up_each_name_by_corner():
    figures = {"tt": {"span_mv": 123.5}, "ss_cold": {"span_mv": 117.6}}
    text = datasheet.figure_table(figures, [("Trim span, mV", "span_mv"), ("Absent", "lsb_mv")])
    assert "| Trim span, mV | span_mv | 123.5 |  | 117.6 |  |" in text
    assert "Absent" not in text


def test_signoff_table_lists_each_fault_with_its_status():
    report = datasheet.read_report(CASES / "report_pass")
    text = datasheet.signoff_table([("signoff/x.toml", report)], [])
    assert "| `signoff/x.toml` | faults | pass | 1 of 2 items passed |" in text
    assert "|  | faults: early_fault | fail | not caught |" in text
    assert "lock" not in text


def test_signoff_table_lists_each_row_with_its_status():
    report = datasheet.read_report(CASES / "report_spec")
    text = datasheet.signoff_table([("signoff/x.toml", report)], datasheet.read_pending(CASES / "pending_psrr"))
    assert "|  | spec: psrr_100mhz | pending | -14.4 dB (at most -20) at ss_hot |" in text
    assert "|  | spec: eye | missed |" in text
    assert "|  | spec: noise_stretch | stretch missed | 11.3 pA/rtHz (at most 10) at ss_hot |" in text


@pytest.mark.parametrize("folder", ["report_garbled", "report_missing"])
def test_garbled_or_missing_report_fails(folder):
    with pytest.raises(DataError):
        datasheet.read_report(CASES / folder)


def test_sweeps_stop_at_the_first_failing_point():
    sweeps = datasheet.read_sweeps(CASES / "modes.md")
    assert [sweep["name"] for sweep in sweeps] == ["Data rate", "Input range", "Low rate"]
    rate, level, low = sweeps
    assert rate["unit"] == "Gb/s" and rate["corners"] == ["tt", "ss_hot"]
    # 2.5 Gb/s passes again, but 2 Gb/s failed first
    assert datasheet.sweep_reach(rate["points"]) == (1.5, 2.0)
    assert datasheet.sweep_reach(level["points"]) == (100.0, None)
    assert datasheet.sweep_reach(low["points"]) == (None, 0.5)


@pytest.mark.parametrize("name", ["modes_garbled.md", "missing.md", "pending"])
def test_garbled_or_missing_modes_report_fails(name):
    with pytest.raises(DataError):
        datasheet.read_sweeps(CASES / name)


def test_row_status_from_the_report_and_the_pending_list():
    report = datasheet.read_report(CASES / "report_spec")
    statuses = datasheet.row_statuses(report, datasheet.read_pending(CASES / "pending_psrr"))
    assert statuses == {
        "psrr_10mhz": "met", "psrr_100mhz": "pending", "eye": "missed",
        "decision_threshold": "error, not pending", "zt_100mhz": "pending",
        "noise_stretch": "stretch missed", "bandwidth_stretch": "stretch met", "psrr_1ghz": "quoted",
    }


def test_unread_stretch_note_fails():
    report = {"checks": {"spec": {"items": [], "notes": ["stretch row noise_stretch, wobbly: 11 pA/rtHz"]}}}
    with pytest.raises(DataError):
        datasheet.row_statuses(report, [])


def test_largest_sample_in_either_order_and_beyond_span_count():
    samples = datasheet.sample_figures(CASES / "samples", "cal_low", corners=["tt"])["tt"]
    assert list(samples) == [1, 2, 10]
    assert datasheet.largest_sample(samples, "offset_after_reach_mv") == (7.5, 2)
    assert datasheet.largest_sample(samples, "offset_before_mv") == (40.5, 1)
    assert datasheet.sample_count(samples, "beyond_span") == (2, 3)


def test_missing_samples_or_figure_fail():
    with pytest.raises(DataError):
        datasheet.sample_figures(CASES / "samples", "cal_low", corners=["ss_hot"])
    samples = datasheet.sample_figures(CASES / "samples", "cal_low", corners=["tt"])["tt"]
    with pytest.raises(DataError):
        datasheet.largest_sample(samples, "span_low_mv")
    with pytest.raises(DataError):
        datasheet.sample_count(samples, "offset_before_mv")


def test_figure_without_its_corner_is_a_bound():
    figures = {"tt": {"low_corner_khz": 579.7, "found": 1}, "ss_hot": {"low_corner_khz": 1.0, "found": 0}}
    text = datasheet.figure_table(figures, [("Low corner, kHz", "low_corner_khz", "found")])
    assert "| Low corner, kHz | low_corner_khz | 579.7 | none down to 1 |  |  |" in text


def test_row_table_quotes_the_worst_sample_for_its_limit():
    values = datasheet.read_values(CASES / "values.csv")
    names = [("Offset", "offset_after_cal"), ("Zt", "zt_100mhz")]
    rows = [{"name": "offset_after_cal", "max": 12, "unit": "mV"}, {"name": "zt_100mhz", "min": 60, "unit": "dBOhm"}]
    text = datasheet.row_table(rows, values, {"offset_after_cal": "met"}, names)
    assert "| Offset | offset_after_cal | at most 12 | 8.250 (sample 2 of 3) |  |  |  | mV | met |" in text
    assert "| Zt | zt_100mhz | at least 60 | 67 | 68.50 | 63.90 |  | dBOhm | not judged |" in text
    rows[0] = {"name": "offset_after_cal", "min": 2, "unit": "mV"}
    assert "| 1.500 (sample 1 of 3) |" in datasheet.row_table(rows, values, {}, names)


def test_shortfall_names_the_corners_that_miss():
    values = datasheet.read_values(CASES / "values.csv")
    rows = [{"name": "zt_100mhz", "min": 65, "unit": "dBOhm"}, {"name": "iin_clamp", "max": 31, "unit": "mV"}]
    text = datasheet.shortfall_text(rows, values, {"zt_100mhz": "pending", "iin_clamp": "missed"},
                                    ["zt_100mhz", "iin_clamp"])
    assert "Row zt_100mhz misses its limit (at least 65 dBOhm) at ss_cold, worst 63.90 dBOhm at ss_cold. " \
           "It is on the pending list." in text
    assert "Row iin_clamp misses its limit (at most 31 mV) at tt, worst 33.10 mV at tt. " \
           "It is not on the pending list." in text
    assert datasheet.shortfall_text(rows, values, {"zt_100mhz": "met"}, ["zt_100mhz"]).startswith("No row")


def test_rows_not_passed_and_not_pending_are_listed():
    report = datasheet.read_report(CASES / "report_spec")
    statuses = datasheet.row_statuses(report, datasheet.read_pending(CASES / "pending_psrr"))
    rows = [{"name": name} for name in ("psrr_100mhz", "eye", "decision_threshold", "noise_stretch", "absent")]
    text = datasheet.unjudged_text(rows, statuses, report)
    assert "- eye, missed: 50 mV (at least 60) at ss_cold" in text
    assert "- decision_threshold, error, not pending: 2 of 4 runs gave no value" in text
    assert "- absent, not run" in text
    assert "psrr_100mhz" not in text and "noise_stretch" not in text
    assert datasheet.unjudged_text(rows[:1], statuses, report).startswith("Every row")


def test_supply_and_ground_tables_name_rows_of_the_configuration(monkeypatch):
    root = Path(__file__).resolve().parent.parent
    monkeypatch.chdir(root)
    rows, benches = datasheet.read_rows("signoff/aurtide.toml")
    names = {row["name"] for row in rows}
    assert {name for _, name in datasheet.PSRR_ROWS + datasheet.GROUND_ROWS} <= names
    assert "ground" in benches and "ground" in datasheet.SOURCES
    assert "{{ground}}" in Path("tools/datasheet.md.in").read_text()


def test_noise_table_names_figures_that_the_bench_prints():
    printed = {"in_avg_pa", "bleed_margin_v"}
    blocks = {"rgc", "aux", "balun", "rpd", "buffer", "dac", "bias", "comp"}
    for _, name in datasheet.NOISE_FIGURES:
        assert name in printed or name[len("noise_block_"):-len("_pa")] in blocks
    root = Path(__file__).resolve().parent.parent
    assert "{{noise}}" in (root / "tools" / "datasheet.md.in").read_text()


def test_lef_size_pins_and_edges():
    width, height, pins = datasheet.read_lef(CASES / "macro.lef")
    assert (width, height) == (100.0, 50.0)
    layer, rect = pins["west"]
    assert layer == "met3" and rect == pytest.approx((0.0, 19.8, 2.0, 20.2))
    assert datasheet.pin_edge(rect, width, height) == ("left", pytest.approx((0.0, 20.0)))
    layer, rect = pins["south"]
    assert layer == "met2"
    assert datasheet.pin_edge(rect, width, height) == ("bottom", pytest.approx((41.0, 0.0)))
    # A strip from deep inside to the right edge: its centre lies 20 um in.
    layer, rect = pins["east"]
    assert datasheet.pin_edge(rect, width, height) == ("right", pytest.approx((100.0, 28.0)))
    assert datasheet.pin_edge((40.0, 49.5, 42.0, 50.0), width, height)[0] == "top"


def test_pin_inside_the_macro_fails():
    with pytest.raises(DataError):
        datasheet.pin_edge((50.0, 25.0, 51.0, 26.0), 100.0, 50.0)


@pytest.mark.parametrize("name", ["macro_no_rect.lef", "no_such.lef"])
def test_garbled_or_missing_lef_fails(name):
    with pytest.raises(DataError):
        datasheet.read_lef(CASES / name)


def test_area_table_lists_every_area_figure():
    reports = [("signoff/core.toml", {"figures": {"b.area_um2": {"value": 20.0}, "a.area_um2": {"value": 10.4},
                                                  "a.wiring_fF": {"value": 3.0}}}),
               ("signoff/afe.toml", {"figures": {"top.area_um2": {"value": 100.0}}})]
    text = datasheet.area_table(reports)
    assert "| a | 10 | signoff/core.toml |" in text and "| top | 100 | signoff/afe.toml |" in text
    assert "wiring" not in text
    with pytest.raises(DataError):
        datasheet.area_table([("x", {"figures": {}})])
