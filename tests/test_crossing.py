import numpy as np
import pytest

from liras.conversion import Conversion
from liras.crossing import RESOLUTION, search
from liras.measure import MeasureError


def ideal(crossing, k=0.0072):
    def run(vin):
        levels = [vin]
        while levels[-1] > crossing:
            levels.append(levels[-1] * (1 - k))
        launches = np.arange(len(levels)) * 1e-9
        return Conversion(start=0.0, done=launches[-1] + 0.5e-9, launches=launches,
                          vsense=np.array(levels), vlow=np.full(len(levels), 0.7),
                          won_pulses=len(levels) - 1)
    return run


@pytest.mark.parametrize("crossing", [0.688, 0.6955, 0.70, 0.712])
def test_search_lands_just_below_the_crossing(crossing):
    rail, result, runs = search(ideal(crossing))
    assert crossing - 1.5 * RESOLUTION < result.vsense_deciding <= crossing
    assert runs <= 12


def test_search_with_a_larger_step():
    _, result, _ = search(ideal(0.70, k=0.02))
    assert 0.70 - 1.5 * RESOLUTION < result.vsense_deciding <= 0.70


def test_search_refuses_a_dead_chain():
    def run(vin):
        return Conversion(start=0.0, done=1e-9, launches=np.array([0.0]), vsense=np.array([vin]),
                          vlow=np.array([0.7]), won_pulses=0)
    with pytest.raises(MeasureError):
        search(run)


def test_search_refuses_codes_that_jump():
    def run(vin):
        won = 10 + 2 * int((vin - 0.85) * 1e5)
        return Conversion(start=0.0, done=1e-9, launches=np.arange(won + 1) * 1e-9,
                          vsense=np.linspace(vin, 0.69, won + 1),
                          vlow=np.full(won + 1, 0.7), won_pulses=won)
    with pytest.raises(MeasureError, match="code edge|between"):
        search(run)
