from pathlib import Path

import numpy as np
import pytest

from tools import plots

CASES = Path(__file__).parent / "cases" / "datasheet"


def test_columns_of_two_vectors():
    scale, values = plots.read_columns(CASES / "two_vectors.txt", 2)
    assert np.allclose(scale, [1e-9, 2e-9])
    assert np.allclose(values[:, 0], [2e-3, -4e-3])
    assert np.allclose(values[:, 1], [1.8, 0.0])


@pytest.mark.parametrize("name", ["two_vectors_short.txt", "missing.txt", "pending"])
def test_short_garbled_or_missing_record_fails(name):
    with pytest.raises(plots.RecordError):
        plots.read_columns(CASES / name, 2)


def test_worse_rejection_takes_the_higher_code_at_each_frequency():
    frequency, rejection = plots.worse_rejection(CASES / "psrr_reset.txt", CASES / "psrr_low.txt")
    assert np.allclose(frequency, [1e6, 1e7, 1e8])
    assert np.allclose(rejection, [-15.0, -18.0, -30.0])
    _, swapped = plots.worse_rejection(CASES / "psrr_low.txt", CASES / "psrr_reset.txt")
    assert np.allclose(swapped, rejection)


@pytest.mark.parametrize("name", ["psrr_other_grid.txt", "missing.txt", "two_vectors.txt"])
def test_rejection_on_another_grid_or_missing_fails(name):
    with pytest.raises(plots.RecordError):
        plots.worse_rejection(CASES / "psrr_reset.txt", CASES / name)
