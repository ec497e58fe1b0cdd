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
    text = datasheet.signoff_table([("signoff/x.toml", report)])
    assert "| `signoff/x.toml` | faults | pass | 1 of 2 items passed |" in text
    assert "|  | faults: early_fault | fail | not caught |" in text
    assert "lock" not in text


@pytest.mark.parametrize("folder", ["report_garbled", "report_missing"])
def test_garbled_or_missing_report_fails(folder):
    with pytest.raises(DataError):
        datasheet.read_report(CASES / folder)
