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


def _done_capture(path, schedule, rise_edge):
    """DOUT at zero and DONE rising 0.5 ns after the given clock edge, as the deck writes them."""
    times = [0.0] + [edge + offset for edge in schedule.edges for offset in (0.1e-9, 3e-9)]
    rise = schedule.edges[rise_edge] + 0.5e-9 if rise_edge < len(schedule.edges) else float("inf")
    lines = ["time v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(done)"]
    lines += [f"{time:.6e} 0 0 0 0 0 0 {1.8 if time >= rise else 0.0}" for time in times]
    path.write_text("\n".join(lines) + "\n")


def test_calibration_cycles_count_from_reset_release(tmp_path):
    schedule = stimulus.stair_schedule()
    release_edge = schedule.edges.index(max(e for e in schedule.edges if e < schedule.events["reset_release"]))
    for cycles in (99, 97):
        _done_capture(tmp_path / "dout.txt", schedule, release_edge + cycles)
        names, data = capture.read_wrdata(tmp_path / "dout.txt")
        assert post._calibration_cycles(names, data, schedule) == cycles


def test_done_that_never_rises_fails(tmp_path):
    schedule = stimulus.stair_schedule()
    _done_capture(tmp_path / "dout.txt", schedule, len(schedule.edges))
    names, data = capture.read_wrdata(tmp_path / "dout.txt")
    with pytest.raises(capture.CaptureError):
        post._calibration_cycles(names, data, schedule)


def test_capture_without_done_fails(tmp_path):
    schedule = stimulus.stair_schedule()
    release_edge = schedule.edges.index(max(e for e in schedule.edges if e < schedule.events["reset_release"]))
    _done_capture(tmp_path / "dout.txt", schedule, release_edge + 99)
    text = (tmp_path / "dout.txt").read_text().replace("v(done)", "v(dane)")
    (tmp_path / "dout.txt").write_text(text)
    names, data = capture.read_wrdata(tmp_path / "dout.txt")
    with pytest.raises(capture.CaptureError):
        post._calibration_cycles(names, data, schedule)



def _code_lines(label, codes):
    """Four lines of sixteen bit levels, as the stair deck echoes a 64-bit trim bus."""
    bits = [1.8 if codes[index // 4] >> (index % 4) & 1 else 0.0 for index in range(64)]
    return "".join(f"{label}{line}: " + " ".join(f"{value:g}" for value in bits[16 * line:16 * line + 16]) + "\n"
                   for line in range(4))


def test_comparator_codes_read_apart_from_pair_codes(tmp_path):
    pairs = list(range(16))
    comparators = [15 - code for code in pairs]
    log = tmp_path / "run.log"
    log.write_text(_code_lines("trim bits ", pairs) + _code_lines("ctrim bits ", comparators))
    assert post._trim_codes(log) == pairs
    assert post._trim_codes(log, "ctrim bits ") == comparators
    log.write_text(_code_lines("trim bits ", pairs))
    with pytest.raises(capture.CaptureError):
        post._trim_codes(log, "ctrim bits ")


def _mark_log(path, marks):
    """Lines as the cost deck echoes them: a mark, then the solver's time and time points."""
    lines = []
    for name, seconds, points in marks:
        lines += [f"mark {name}", f"Transient analysis time = {seconds}", f"Transient timepoints = {points}"]
    path.write_text("\n".join(lines) + "\n")


def test_marks_read_in_their_stretches(tmp_path):
    _mark_log(tmp_path / "run.log", [("warmup", 10, 100), ("speed_low", 30, 300),
                                     ("slow_start", 35, 350), ("stop", 45, 450)])
    marks = post._marks(tmp_path / "run.log")
    assert marks["speed_low"]["Transient analysis time"] - marks["warmup"]["Transient analysis time"] == 20
    assert marks["stop"]["Transient timepoints"] == 450


def test_missing_mark_fails(tmp_path):
    _mark_log(tmp_path / "run.log", [("warmup", 10, 100), ("speed_low", 30, 300), ("stop", 45, 450)])
    with pytest.raises(capture.CaptureError):
        post._marks(tmp_path / "run.log")


def test_garbled_mark_fails(tmp_path):
    _mark_log(tmp_path / "run.log", [("warmup", "ten", 100), ("speed_low", 30, 300),
                                     ("slow_start", 35, 350), ("stop", 45, 450)])
    with pytest.raises(capture.CaptureError):
        post._marks(tmp_path / "run.log")
