"""Figures of a staircase: one sample a level, levels rising one code at a time."""

import numpy as np


def code_errors(codes, expected):
    """Samples whose code differs from the level's code."""
    codes = np.asarray(codes)
    expected = np.asarray(expected)
    if codes.shape != expected.shape:
        raise ValueError(f"{codes.size} codes against {expected.size} levels")
    return int(np.count_nonzero(codes != expected))


def missing_codes(codes, full_scale=64):
    """Codes from 0 to full_scale - 1 that no sample reads."""
    seen = np.zeros(full_scale, dtype=bool)
    codes = np.asarray(codes)
    inside = codes[(codes >= 0) & (codes < full_scale)]
    seen[inside] = True
    return int(full_scale - np.count_nonzero(seen))


def order_errors(codes):
    """Samples whose code is below the code of an earlier, lower level."""
    codes = np.asarray(codes)
    if codes.size == 0:
        return 0
    running = np.maximum.accumulate(codes)
    return int(np.count_nonzero(codes[1:] < running[:-1]))


def largest_difference(codes, reference):
    """Largest absolute difference between two code records of the same staircase."""
    codes = np.asarray(codes)
    reference = np.asarray(reference)
    if codes.shape != reference.shape:
        raise ValueError(f"{codes.size} codes against {reference.size}")
    return int(np.max(np.abs(codes - reference)))
