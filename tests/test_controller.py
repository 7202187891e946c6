import math
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
OFFSETS = CASES / "controller_offsets.txt"


def _run(tmp_path, offsets):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed"
    binary = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", f'-DOFFSETS="{offsets}"', "-o", str(binary),
                    str(CASES / "adc_ctrl_tb.sv"), str(ROOT / "rtl" / "adc_ctrl.sv")],
                   check=True, capture_output=True, text=True)
    return subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=60)


def _codes(text, name):
    codes = {int(index): int(code) for index, code in re.findall(rf"^{name} (\d+) code (\d+)$", text, re.M)}
    assert sorted(codes) == list(range(16)), f"no {name} codes in the output"
    return [codes[index] for index in range(16)]


def _expected(offsets):
    """Nearest codes: a comparator threshold of offset + code - 8 steps, a crossing of
    offset + code - 7.5 pair steps plus a quarter of its comparator's residual."""
    comparators = [min(15, max(0, math.floor(8.5 - offset))) for offset in offsets[:16]]
    pairs = []
    for crossing, offset in enumerate(offsets[16:]):
        comparator = 4 * (crossing % 4) + 2
        residual = offsets[comparator] + comparators[comparator] - 8
        pairs.append(min(15, max(0, math.floor(8 - offset - 0.25 * residual))))
    return comparators, pairs


def test_calibration_codes_and_cycle_count(tmp_path):
    result = _run(tmp_path, OFFSETS)
    assert result.returncode == 0, result.stderr
    offsets = [float(line) for line in OFFSETS.read_text().split()]
    comparators, pairs = _expected(offsets)
    assert _codes(result.stdout, "comparator") == comparators
    assert _codes(result.stdout, "pair") == pairs
    assert re.search(r"^done_cycles (\d+)$", result.stdout, re.M).group(1) == "99"
    assert re.search(r"^cal 0 calc 0 dec 0 sel 0000$", result.stdout, re.M)


def test_offsets_reach_both_ends_of_the_trims():
    comparators, pairs = _expected([float(line) for line in OFFSETS.read_text().split()])
    assert {0, 15} <= set(comparators)
    assert {0, 15} <= set(pairs)


def test_missing_offsets_fail(tmp_path):
    short = tmp_path / "short.txt"
    short.write_text("\n".join(OFFSETS.read_text().split()[:20]) + "\n")
    result = _run(tmp_path, short)
    assert result.returncode != 0 or "FATAL" in result.stdout + result.stderr
