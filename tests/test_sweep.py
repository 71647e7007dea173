import numpy as np
import pytest

from liras import sweep
from liras.measure import MeasureError


def test_code_steps_of_a_known_curve():
    rails = np.arange(0.850, 0.900, 0.001)
    codes = np.floor((rails - 0.8465) / 0.010).astype(int)
    steps = sweep.code_steps(rails, codes)
    assert np.isnan(steps[0])
    inner = steps[(codes > codes[0]) & (codes < codes[-1])]
    assert np.allclose(inner, 0.010, atol=1.1e-3)
    assert np.isnan(steps[-1])


def test_code_steps_reject_falling_rails_and_a_skipped_code():
    with pytest.raises(MeasureError):
        sweep.code_steps([0.9, 0.8], [2, 1])
    steps = sweep.code_steps([0.85, 0.86, 0.87, 0.88], [3, 4, 6, 7])
    assert np.isnan(steps[1]) and steps[2] == pytest.approx(0.01)


def test_a_missing_fit_fails(tmp_path):
    with pytest.raises(MeasureError):
        sweep.sweep("nokit_corner", tmp_path, tmp_path)
    assert sweep.main(["typ", "--fits", str(tmp_path), "--out", str(tmp_path), "--work", str(tmp_path)]) == 1
