"""Staircase stimuli of the transistor benches, and where their samples land.

The benches include the PWL sources written here, and the post-processing reads
the same schedule, so the levels and sample times live in one place.
"""

from dataclasses import dataclass, field
from pathlib import Path

from . import harness

LSB = 12.5e-3
COMMON_MODE = 0.9
EDGE = 60e-12
FAST_PERIOD = 6.25e-9
SLOW_PERIOD = 25e-9
# the input moves this long after a sampling edge, once the hold has started
STEP_AFTER_EDGE = 0.8e-9
# The input switches are off while it moves, so a slow step costs nothing and saves time steps
INPUT_EDGE = 1e-9
# DOUT of a sample is read half a cycle after the edge that registers it
LATENCY = 2
# RST_N must stay low this long after the supply is up (bias start-up at ss_cold, with margin)
RESET_WAIT = 2.5e-6


def level_voltage(code):
    """Differential input at the middle of a code."""
    return (code - 31.5) * LSB


@dataclass
class Sample:
    edge: int
    differential: float
    expected: int
    mode: str


@dataclass
class Schedule:
    """Clock edges, input levels and control events of one bench run."""

    edges: list = field(default_factory=list)
    periods: list = field(default_factory=list)
    samples: list = field(default_factory=list)
    events: dict = field(default_factory=dict)
    supply_ramp: float = 0.0
    calibration_input: float = None

    def add_cycles(self, count, period):
        start = self.edges[-1] + self.periods[-1] if self.edges else 2e-9
        for cycle in range(count):
            self.edges.append(start + cycle * period)
            self.periods.append(period)

    def add_staircase(self, codes, period, mode, overrange=()):
        for code in codes:
            self.add_cycles(1, period)
            self.samples.append(Sample(len(self.edges) - 1, level_voltage(code), code, mode))
        for differential, expected in overrange:
            self.add_cycles(1, period)
            self.samples.append(Sample(len(self.edges) - 1, differential, expected, mode))

    @property
    def stop(self):
        return self.edges[-1] + self.periods[-1]

    def read_times(self, mode=None):
        """Times at which DOUT holds each sample's code."""
        times = []
        for sample in self.samples:
            if mode is None or sample.mode == mode:
                edge = sample.edge + LATENCY
                times.append(self.edges[edge] + self.periods[edge] / 2)
        return times

    def expected(self, mode=None):
        return [s.expected for s in self.samples if mode is None or s.mode == mode]

    def clock_points(self):
        points = [(0.0, 0.0)]
        for edge, period in zip(self.edges, self.periods):
            points += [(edge, 0.0), (edge + EDGE, 1.0),
                       (edge + period / 2, 1.0), (edge + period / 2 + EDGE, 0.0)]
        return points

    def input_points(self, sign):
        """PWL of INP (sign +1) or INN (sign -1)."""
        first = self.samples[0]
        level = COMMON_MODE + sign * first.differential / 2
        if self.calibration_input is not None:
            start = self.events["input_on"]
            points = [(0.0, self.calibration_input), (start, self.calibration_input),
                      (start + 20e-9, level)]
        else:
            points = [(0.0, level)]
        for previous, sample in zip(self.samples, self.samples[1:]):
            moment = self.edges[previous.edge] + STEP_AFTER_EDGE
            new = COMMON_MODE + sign * sample.differential / 2
            points += [(moment, points[-1][1]), (moment + INPUT_EDGE, new)]
        return points


def _pwl(name, node, points, scale_by_supply=False, per_line=4):
    text = [f"{name} {node} 0 pwl("]
    chunk = []
    for time, value in points:
        value_text = f"{{{value:g}*vdd}}" if scale_by_supply else f"{value:.6g}"
        chunk.append(f"{time:.6e} {value_text}")
        if len(chunk) == per_line:
            text.append("+ " + " ".join(chunk))
            chunk = []
    if chunk:
        text.append("+ " + " ".join(chunk))
    text.append("+ )")
    return "\n".join(text)


def convert_schedule():
    """Fast mode, mid-code trims: 64 levels, then two levels past each end."""
    schedule = Schedule()
    schedule.add_cycles(4, FAST_PERIOD)
    overrange = [(0.41, 63), (0.6, 63), (-0.41, 0), (-0.6, 0)]
    schedule.add_staircase(range(64), FAST_PERIOD, "fast", overrange)
    schedule.add_cycles(LATENCY + 1, FAST_PERIOD)
    schedule.events["reset_release"] = schedule.edges[1] + FAST_PERIOD / 2
    return schedule


def stair_schedule(calibration_cycles=107, speed_wait=1e-6):
    """Calibration with the inputs at 0 V, fast staircase, SPEED low, slow staircase.

    The run starts from the settled operating point; the power-up case has its own
    schedule.
    """
    schedule = Schedule(calibration_input=0.0)
    schedule.add_cycles(8, FAST_PERIOD)
    schedule.events["reset_release"] = schedule.edges[-1] + FAST_PERIOD / 2
    schedule.add_cycles(calibration_cycles, FAST_PERIOD)
    schedule.events["input_on"] = schedule.edges[-1]
    schedule.add_cycles(4, FAST_PERIOD)
    schedule.add_staircase(range(64), FAST_PERIOD, "fast")
    schedule.add_cycles(LATENCY + 1, FAST_PERIOD)
    schedule.events["speed_low"] = schedule.edges[-1] + FAST_PERIOD / 2
    schedule.add_cycles(int(round(speed_wait / SLOW_PERIOD)), SLOW_PERIOD)
    schedule.add_staircase(range(64), SLOW_PERIOD, "slow")
    schedule.add_cycles(LATENCY + 1, SLOW_PERIOD)
    return schedule


def cost_schedule(warmup_cycles=8, fast_levels=16, wait_cycles=10, slow_levels=6):
    """Mid-code trims: warm-up, a fast stretch of levels, SPEED low, a wait, a slow stretch.

    The cost bench stops at the events ``fast_start``, ``speed_low``, ``slow_start`` and
    at the end, and reads the solver's time at each stop.
    """
    schedule = Schedule()
    schedule.add_cycles(warmup_cycles, FAST_PERIOD)
    schedule.events["reset_release"] = schedule.edges[1] + FAST_PERIOD / 2
    schedule.events["fast_start"] = schedule.edges[-1] + FAST_PERIOD
    schedule.add_staircase(range(8, 8 + 3 * fast_levels, 3), FAST_PERIOD, "fast")
    schedule.add_cycles(LATENCY + 1, FAST_PERIOD)
    schedule.events["speed_low"] = schedule.edges[-1] + FAST_PERIOD / 2
    schedule.add_cycles(wait_cycles, SLOW_PERIOD)
    schedule.events["slow_start"] = schedule.edges[-1] + SLOW_PERIOD
    schedule.add_staircase(range(4, 4 + 10 * slow_levels, 10), SLOW_PERIOD, "slow")
    schedule.add_cycles(LATENCY + 1, SLOW_PERIOD)
    return schedule


def powerup_schedule(supply_ramp=100e-9, reset_wait=RESET_WAIT, calibration_cycles=107):
    """Supply ramp, RST_N released at the published wait, calibration with the inputs at 0 V."""
    schedule = Schedule(supply_ramp=supply_ramp, calibration_input=0.0)
    schedule.add_cycles(int(round((supply_ramp + reset_wait) / FAST_PERIOD)), FAST_PERIOD)
    schedule.events["reset_release"] = schedule.edges[-1] + FAST_PERIOD / 2
    schedule.add_cycles(calibration_cycles, FAST_PERIOD)
    schedule.events["input_on"] = schedule.edges[-1]
    schedule.add_cycles(4, FAST_PERIOD)
    schedule.add_staircase(range(0, 64, 8), FAST_PERIOD, "fast")
    schedule.add_cycles(LATENCY + 1, FAST_PERIOD)
    return schedule


def write_include(schedule, path, title):
    """PWL sources: clks, inps, inns, rstns, speeds and the supply avdd."""
    lines = [f"* {title}", "* Generated by python3 -m suwfold.stimulus; do not edit.", ""]
    lines.append(_pwl("Vclk", "clks", schedule.clock_points(), scale_by_supply=True))
    lines.append(_pwl("Vinp", "inps", schedule.input_points(+1)))
    lines.append(_pwl("Vinn", "inns", schedule.input_points(-1)))
    release = schedule.events["reset_release"]
    lines.append(_pwl("Vrstn", "rstns", [(0, 0), (release, 0), (release + EDGE, 1)], scale_by_supply=True))
    speed_low = schedule.events.get("speed_low")
    speed = [(0, 1)] if speed_low is None else [(0, 1), (speed_low, 1), (speed_low + EDGE, 0)]
    lines.append(_pwl("Vspeed", "speeds", speed, scale_by_supply=True))
    if schedule.supply_ramp:
        lines.append(_pwl("Vsupply", "avdd", [(0, 0), (1e-9, 0), (1e-9 + schedule.supply_ramp, 1)],
                          scale_by_supply=True))
    else:
        lines.append("Vsupply avdd 0 {vdd}")
    for name in ("fast_start", "speed_low", "slow_start"):
        if name in schedule.events:
            lines.append(f".csparam t_{name} = {schedule.events[name]:.6e}")
    lines.append(f".csparam t_stop = {schedule.stop:.6e}")
    lines.append(f".tran 0.2n {schedule.stop:.6e}")
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    root = Path(__file__).resolve().parent.parent / "benches" / "stimuli"
    root.mkdir(parents=True, exist_ok=True)
    harness.write_all(root)
    write_include(convert_schedule(), root / "convert.inc", "convert: 64 levels and four overrange levels, fast mode")
    write_include(stair_schedule(), root / "stair.inc", "stair: calibration, fast and slow staircases")
    write_include(cost_schedule(), root / "cost.inc", "cost: fast levels, SPEED low, a wait, slow levels")
    write_include(powerup_schedule(), root / "powerup.inc", "powerup: supply ramp, reset wait, calibration")


if __name__ == "__main__":
    main()
