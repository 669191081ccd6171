import numpy as np
import pytest

from measure import codes


def thermometer(ones):
    return np.array([1] * ones + [0] * (codes.TAPS - ones))


def test_fine_count_clean_words():
    for ones in (0, 1, 17, 63, 64):
        assert codes.fine_count(thermometer(ones)) == ones


def test_fine_count_single_bubbles():
    word = thermometer(30)
    word[20] = 0
    assert codes.fine_count(word) == 30
    word = thermometer(30)
    word[40] = 1
    assert codes.fine_count(word) == 30


def test_fine_count_virtual_ends():
    word = thermometer(0)
    word[0] = 1
    assert codes.fine_count(word) == 1
    word = thermometer(64)
    word[63] = 0
    assert codes.fine_count(word) == 63


def test_fine_count_rejects_garbled_words():
    with pytest.raises(ValueError):
        codes.fine_count(np.ones(63, dtype=int))
    with pytest.raises(ValueError):
        codes.fine_count(np.full(64, 2))


def test_output_code_clamps_and_shifts():
    assert codes.output_code(10, 0) == 10
    assert codes.output_code(10, 1) == 42
    assert codes.output_code(64, 2) == 127
    assert codes.output_code(64, 0) == 64
    with pytest.raises(ValueError):
        codes.output_code(65, 0)
    with pytest.raises(ValueError):
        codes.output_code(3, 3)


def test_coarse_shift_sum():
    assert codes.coarse_shift(1, 0) == 1
    assert codes.coarse_shift(0, 1) == 1
    assert codes.coarse_shift(1, 1) == 2
    with pytest.raises(ValueError):
        codes.coarse_shift(2, 0)


def test_levels_and_voltages():
    levels = codes.level_codes()
    assert levels[0] == 4 and levels[-1] == 124 and len(levels) == 16
    assert codes.level_voltage(0) == pytest.approx(0.6015625)
    assert codes.level_voltage(124) == pytest.approx(0.6 + 124.5 * 0.4 / 128)


def test_digitize_threshold_and_garbage():
    assert list(codes.digitize([0.0, 0.55, 0.65, 1.2], 1.2)) == [0, 0, 1, 1]
    with pytest.raises(ValueError):
        codes.digitize([0.1, float("nan")], 1.2)
    with pytest.raises(ValueError):
        codes.digitize([], 1.2)
    with pytest.raises(ValueError):
        codes.digitize([2.5], 1.2)


def test_worst_code_error_both_orders():
    assert codes.worst_code_error([5, 10, 23], [4, 12, 20]) == 3
    assert codes.worst_code_error([23, 10, 5], [20, 12, 4]) == 3
    assert codes.worst_code_error([2, 10], [4, 10]) == 2
    with pytest.raises(ValueError):
        codes.worst_code_error([1, 2], [1])
