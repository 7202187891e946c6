import numpy as np
import pytest

from suwfold import staircase


def test_clean_staircase_has_no_faults():
    codes = np.arange(64)
    assert staircase.missing_codes(codes) == 0
    assert staircase.order_errors(codes) == 0
    assert staircase.code_errors(codes, codes) == 0


def test_missing_codes_counts_each_absent_code():
    codes = np.arange(64)
    codes[10] = 11
    codes[40] = 39
    assert staircase.missing_codes(codes) == 2


def test_order_error_against_an_earlier_higher_code():
    codes = np.arange(64)
    codes[20], codes[21] = 21, 20
    assert staircase.order_errors(codes) == 1
    codes = np.arange(64)
    codes[5] = 30
    # every later level up to 30 reads below the earlier 30
    assert staircase.order_errors(codes) == 24


def test_swapped_code_bits_are_caught():
    codes = np.arange(64)
    swapped = ((codes & 1) << 1) | ((codes >> 1) & 1) | (codes & ~3)
    assert staircase.code_errors(swapped, codes) == 32
    assert staircase.order_errors(swapped) > 0


def test_halved_lsb_is_caught():
    codes = np.arange(64) // 2
    assert staircase.missing_codes(codes) == 32
    assert staircase.code_errors(codes, np.arange(64)) == 63


def test_largest_difference_in_both_orders():
    a = np.array([0, 5, 9])
    b = np.array([1, 5, 6])
    assert staircase.largest_difference(a, b) == 3
    assert staircase.largest_difference(b, a) == 3


def test_length_mismatch_fails():
    with pytest.raises(ValueError):
        staircase.code_errors(np.arange(63), np.arange(64))
