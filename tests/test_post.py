from pathlib import Path

import pytest

from suwfold import capture, post

CASES = Path(__file__).parent / "cases"


def test_trim_codes_read_in_crossing_order():
    assert post._trim_codes(CASES / "stair_trims.log") == list(range(16))


def test_short_trim_line_fails():
    with pytest.raises(capture.CaptureError):
        post._trim_codes(CASES / "stair_trims_short.log")


def test_missing_log_fails(tmp_path):
    with pytest.raises(capture.CaptureError):
        post._trim_codes(tmp_path / "run.log")


def test_unknown_bench_is_a_usage_error(capsys):
    assert post.main(["nobench"]) == 2


def test_convert_without_output_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["convert"]) == 1
