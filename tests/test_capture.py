from pathlib import Path

import numpy as np
import pytest

from suwfold import capture

CASES = Path(__file__).parent / "cases"


def write_bus(path, codes, period=1e-9, high=1.8, edge=0.05e-9):
    """A wrdata file of six bit columns stepping through codes once a period."""
    times = []
    rows = []
    for index, code in enumerate(codes):
        for offset in (0.0, edge, period - edge):
            times.append(index * period + offset)
            level = code if offset else (codes[index - 1] if index else code)
            rows.append([high * (level >> bit & 1) for bit in range(6)])
    names = ["time"] + [f"v(dout{bit})" for bit in range(6)]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for time, row in zip(times, rows):
            handle.write(" ".join(f"{value:.6e}" for value in [time] + row) + "\n")


def test_codes_are_read_back(tmp_path):
    codes = list(range(64))
    write_bus(tmp_path / "dout.txt", codes)
    names, data = capture.read_wrdata(tmp_path / "dout.txt")
    times = [index * 1e-9 + 0.5e-9 for index in range(64)]
    assert list(capture.sample_codes(names, data, times)) == codes


def test_swapped_bit_columns_change_the_codes(tmp_path):
    codes = list(range(64))
    write_bus(tmp_path / "dout.txt", codes)
    names, data = capture.read_wrdata(tmp_path / "dout.txt")
    names[1], names[2] = names[2], names[1]
    times = [index * 1e-9 + 0.5e-9 for index in range(64)]
    read = capture.sample_codes(names, data, times)
    assert list(read) != codes
    assert read[1] == 2 and read[2] == 1


def test_sample_on_an_edge_fails(tmp_path):
    write_bus(tmp_path / "dout.txt", [0, 63])
    names, data = capture.read_wrdata(tmp_path / "dout.txt")
    with pytest.raises(capture.CaptureError):
        capture.sample_codes(names, data, [1e-9 + 0.025e-9])


def test_missing_file_fails(tmp_path):
    with pytest.raises(capture.CaptureError):
        capture.read_wrdata(tmp_path / "absent.txt")


def test_garbled_file_fails():
    with pytest.raises(capture.CaptureError):
        capture.read_wrdata(CASES / "dout_garbled.txt")


def test_truncated_row_fails():
    with pytest.raises(capture.CaptureError):
        capture.read_wrdata(CASES / "dout_truncated.txt")


def test_missing_bit_column_fails():
    names, data = capture.read_wrdata(CASES / "dout_five_bits.txt")
    with pytest.raises(capture.CaptureError):
        capture.sample_codes(names, data, [0.5e-9])


def test_sample_outside_the_run_fails(tmp_path):
    write_bus(tmp_path / "dout.txt", [1, 2])
    names, data = capture.read_wrdata(tmp_path / "dout.txt")
    with pytest.raises(capture.CaptureError):
        capture.sample_codes(names, data, [5e-9])
