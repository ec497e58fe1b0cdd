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
