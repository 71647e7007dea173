import numpy as np
import pytest

from liras.measure import (MeasureError, code_from_bits, edges, energy, fit_k, local_k,
                           mean_steps, relation_codes, rounds_above, runts)
from liras.post import CODE_RAILS


def test_edges_known_times_and_directions():
    time = np.linspace(0, 10e-9, 10001)
    signal = np.where((time > 2e-9) & (time < 6e-9), 1.2, 0.0)
    rises = edges(time, signal, 1.2, "rise")
    falls = edges(time, signal, 1.2, "fall")
    assert rises == pytest.approx([2e-9], abs=2e-12)
    assert falls == pytest.approx([6e-9], abs=2e-12)


def test_edges_interpolate_half_swing_of_a_ramp():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    signal = np.array([0.0, 0.0, 1.2, 1.2])
    assert edges(time, signal, 1.2, "rise")[0] == pytest.approx(1.5e-9)


def test_runt_is_no_edge():
    time = np.linspace(0, 4e-9, 401)
    signal = 0.5 * np.exp(-((time - 2e-9) / 0.3e-9) ** 2)
    assert len(edges(time, signal, 1.2, "rise")) == 0
    assert runts(time, signal, 1.2) == 1


def test_edges_rejects_unknown_edge():
    with pytest.raises(MeasureError):
        edges(np.arange(3.0), np.arange(3.0), 1.0, "both")


def test_energy_of_a_constant_power():
    time = np.linspace(0, 1e-6, 1001)
    power = np.full_like(time, 2e-3)
    assert energy(time, power, 0.2e-6, 0.7e-6) == pytest.approx(1e-9)
    with pytest.raises(MeasureError):
        energy(time, power, 0.7e-6, 0.2e-6)
    with pytest.raises(MeasureError):
        energy(time, power, 0.5e-6, 2e-6)


def test_rounds_above_counts_leading_launches():
    assert rounds_above([0.9, 0.8, 0.71, 0.69, 0.72], [0.7] * 5) == 3
    assert rounds_above([0.69, 0.9], [0.7, 0.7]) == 0
    assert rounds_above([0.9, 0.8], [0.7, 0.7]) == 2


def test_code_from_bits_order_and_garble():
    assert code_from_bits([1.2, 0.0, 1.2, 0, 0, 0, 0, 0], 1.2) == 5
    assert code_from_bits([0.0, 1.2, 0, 0, 0, 0, 0, 1.2], 1.2) == 130
    with pytest.raises(MeasureError):
        code_from_bits([0.6, 0, 0, 0, 0, 0, 0, 0], 1.2)


def ideal_codes(k, vlow, rails=CODE_RAILS):
    codes = []
    for rail in rails:
        level, rounds = rail, 0
        while level > vlow:
            level *= 1 - k
            rounds += 1
        codes.append(rounds)
    return np.array(codes)


def test_fit_recovers_k_of_an_ideal_converter():
    codes = ideal_codes(0.0072, 0.695)
    k, error = fit_k(codes, CODE_RAILS, np.full(6, 0.695))
    assert k == pytest.approx(0.0072, rel=0.02)
    assert error <= 1.0


def test_fit_catches_a_factor_of_two():
    codes = ideal_codes(0.0072, 0.70)
    k, _ = fit_k(codes, CODE_RAILS, np.full(6, 0.70))
    assert abs(k / 0.0072 - 1) < 0.05
    assert abs(k / 0.0144 - 1) > 0.4


def test_sag_of_one_point_six_codes_fails_against_the_nominal_reference():
    k = 0.0072
    sag = 0.70 * (1 - (1 - k) ** 1.6)
    codes = ideal_codes(k, 0.70 - sag)
    _, error_internal = fit_k(codes, CODE_RAILS, np.full(6, 0.70 - sag))
    _, error_nominal = fit_k(codes, CODE_RAILS, np.full(6, 0.70))
    assert error_internal <= 1.0
    assert error_nominal > 1.0


def test_relation_rejects_nonpositive_voltages():
    with pytest.raises(MeasureError):
        relation_codes([1.0], [0.0], 0.01)


def test_mean_steps_pick_the_worst_in_either_order():
    rails = [0.85, 0.944, 1.038]
    assert np.max(mean_steps(rails, [10, 20, 25])) == pytest.approx(0.094 / 5)
    assert np.max(mean_steps(rails, [10, 15, 25])) == pytest.approx(0.094 / 5)
    assert np.isinf(mean_steps(rails, [10, 10, 25])[0])
    assert np.isinf(mean_steps(rails, [10, 9, 25])[0])


def test_local_k_of_ideal_codes():
    codes = ideal_codes(0.0072, 0.70)
    values = local_k(CODE_RAILS, codes)
    assert np.all(np.abs(values / 0.0072 - 1) < 0.2)
    assert np.isinf(local_k([0.85, 0.944], [10, 10])[0])
