from pathlib import Path

import pytest

from suwfold import capture, post, stimulus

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


def write_done_capture(path, rise):
    """A wrdata file as the stair deck writes it: DOUT bits low, DONE rising at RISE."""
    names = ["time"] + [f"v(dout{bit})" for bit in range(6)] + ["v(done)"]
    rows = [[0.0] + [0.0] * 7, [rise - 0.5e-9] + [0.0] * 7,
            [rise + 0.5e-9] + [0.0] * 6 + [1.8], [rise + 5e-9] + [0.0] * 6 + [1.8]]
    path.write_text(" ".join(names) + "\n"
                    + "".join(" ".join(f"{value:.6e}" for value in row) + "\n" for row in rows))


def test_calibration_cycles_read_from_done(tmp_path):
    schedule = stimulus.stair_schedule()
    release = schedule.events["reset_release"]
    # the 99th clock edge after the release, half way up the bridge's 1 ns edge
    rise = release + 98.5 * stimulus.FAST_PERIOD + 0.5e-9
    write_done_capture(tmp_path / "dout.txt", rise)
    names, data = capture.read_wrdata(tmp_path / "dout.txt")
    assert post._calibration_cycles(names, data, schedule) == 99


def test_capture_without_done_fails(tmp_path):
    schedule = stimulus.stair_schedule()
    write_done_capture(tmp_path / "dout.txt", 1e-7)
    text = (tmp_path / "dout.txt").read_text().replace("v(done)", "v(dane)")
    (tmp_path / "dout.txt").write_text(text)
    names, data = capture.read_wrdata(tmp_path / "dout.txt")
    with pytest.raises(capture.CaptureError):
        post._calibration_cycles(names, data, schedule)
