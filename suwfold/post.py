"""Figures of the converter benches, printed as 'name = value' for the sign-off tool.

Run after a deck, in its run folder ($SIGNOFF_DIR): python3 -m suwfold.post BENCH
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import capture, staircase, stimulus


def _codes(folder, schedule, mode=None):
    names, data = capture.read_wrdata(Path(folder) / "dout.txt")
    return capture.sample_codes(names, data, schedule.read_times(mode))


def convert(folder):
    schedule = stimulus.convert_schedule()
    codes = _codes(folder, schedule)
    expected = schedule.expected()
    print("codes: " + " ".join(str(code) for code in codes))
    return {"code_errors": staircase.code_errors(codes, expected)}


def _calibration_cycles(names, data, schedule):
    """Clock cycles from the release of RST_N to the rise of DONE."""
    done = data[:, capture.column(names, "done")]
    high = done.max()
    if high < 0.5:
        raise capture.CaptureError("DONE never rose")
    rise = data[np.argmax(done > high / 2), 0]
    release = schedule.events["reset_release"]
    return int(np.ceil((rise - release) / stimulus.FAST_PERIOD))


def _calibrated_run(folder, schedule):
    """DOUT and DONE of a calibrating run, its cycle count, and its trim codes printed."""
    names, data = capture.read_wrdata(Path(folder) / "dout.txt")
    figures = {"cal_cycles": _calibration_cycles(names, data, schedule)}
    trims = _trim_codes(Path(folder) / "run.log")
    print("trim codes by crossing: " + " ".join(str(code) for code in trims))
    comparators = _trim_codes(Path(folder) / "run.log", "ctrim bits ")
    print("comparator trim codes: " + " ".join(str(code) for code in comparators))
    return names, data, figures


def stair(folder):
    schedule = stimulus.stair_schedule()
    names, data, figures = _calibrated_run(folder, schedule)
    for mode in ("fast", "slow"):
        codes = capture.sample_codes(names, data, schedule.read_times(mode))
        print(f"{mode} codes: " + " ".join(str(code) for code in codes))
        figures[f"{mode}_missing_codes"] = staircase.missing_codes(codes)
        figures[f"{mode}_order_errors"] = staircase.order_errors(codes)
    return figures


def powerup(folder):
    schedule = stimulus.powerup_schedule()
    names, data, figures = _calibrated_run(folder, schedule)
    codes = capture.sample_codes(names, data, schedule.read_times())
    print("codes: " + " ".join(str(code) for code in codes))
    figures["code_errors"] = staircase.code_errors(codes, schedule.expected())
    return figures


def _marks(path):
    """Solver time and time points at each 'mark' that the cost deck echoes into its log."""
    if not path.is_file():
        raise capture.CaptureError(f"{path}: no such file")
    marks = {}
    current = None
    for line in path.read_text().splitlines():
        line = line.strip()
        if line.startswith("mark "):
            current = line.split()[1]
            marks[current] = {}
        elif current is not None and "=" in line:
            key, _, value = line.partition("=")
            key = key.strip()
            if key in ("Transient analysis time", "Transient timepoints"):
                try:
                    marks[current][key] = float(value)
                except ValueError:
                    raise capture.CaptureError(f"{path}: unreadable line {line!r}") from None
    for name in ("warmup", "speed_low", "slow_start", "stop"):
        if len(marks.get(name, {})) != 2:
            raise capture.CaptureError(f"{path}: mark {name} is missing or incomplete")
    return marks


def cost(folder):
    """CPU seconds of the solver per simulated microsecond, fast, after SPEED falls and slow."""
    schedule = stimulus.cost_schedule()
    marks = _marks(Path(folder) / "run.log")
    events = schedule.events
    stretches = {"fast": ("warmup", "speed_low", events["fast_start"], events["speed_low"]),
                 "wait": ("speed_low", "slow_start", events["speed_low"], events["slow_start"]),
                 "slow": ("slow_start", "stop", events["slow_start"], schedule.stop)}
    figures = {}
    for name, (first, last, start, end) in stretches.items():
        seconds = marks[last]["Transient analysis time"] - marks[first]["Transient analysis time"]
        points = marks[last]["Transient timepoints"] - marks[first]["Transient timepoints"]
        microseconds = (end - start) * 1e6
        figures[f"{name}_cpu_s_per_us"] = round(seconds / microseconds, 1)
        figures[f"{name}_points_per_ns"] = round(points / (microseconds * 1e3), 2)
    names, data = capture.read_wrdata(Path(folder) / "dout.txt")
    for mode in ("fast", "slow"):
        codes = capture.sample_codes(names, data, schedule.read_times(mode))
        print(f"{mode} codes: " + " ".join(str(code) for code in codes))
        figures[f"{mode}_code_errors"] = staircase.code_errors(codes, schedule.expected(mode))
    return figures


def _trim_codes(path, label="trim bits "):
    """Sixteen 4-bit codes from the four lines that the deck echoes into its log under LABEL."""
    if not path.is_file():
        raise capture.CaptureError(f"{path}: no such file")
    groups = {}
    for line in path.read_text().splitlines():
        if line.startswith(label):
            head, _, values = line.partition(":")
            try:
                groups[int(head.split()[-1])] = [float(value) for value in values.split()]
            except ValueError:
                raise capture.CaptureError(f"{path}: unreadable line {line!r}") from None
    if sorted(groups) != [0, 1, 2, 3] or any(len(values) != 16 for values in groups.values()):
        raise capture.CaptureError(f"{path}: the trim bits are not four lines of sixteen")
    values = groups[0] + groups[1] + groups[2] + groups[3]
    high = max(values)
    if high < 0.5:
        raise capture.CaptureError(f"{path}: every trim bit is low")
    bits = [value > high / 2 for value in values]
    return [sum(bits[4 * crossing + bit] << bit for bit in range(4)) for crossing in range(16)]


BENCHES = {"convert": convert, "stair": stair, "powerup": powerup, "cost": cost}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m suwfold.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = BENCHES[argv[0]](folder)
    except capture.CaptureError as error:
        print(f"capture failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
