import numpy as np

from suwfold import stimulus


def test_levels_sit_mid_code():
    assert stimulus.level_voltage(0) == -31.5 * 0.0125
    assert stimulus.level_voltage(63) == 31.5 * 0.0125
    assert np.isclose(stimulus.level_voltage(32) - stimulus.level_voltage(31), 0.0125)


def test_convert_reads_each_sample_two_cycles_later():
    schedule = stimulus.convert_schedule()
    assert schedule.expected()[:64] == list(range(64))
    assert schedule.expected()[64:] == [63, 63, 0, 0]
    first = schedule.samples[0]
    read = schedule.read_times()[0]
    assert np.isclose(read - schedule.edges[first.edge], 2.5 * stimulus.FAST_PERIOD)


def test_input_steps_after_the_sampling_edge():
    schedule = stimulus.convert_schedule()
    points = schedule.input_points(+1)
    second = schedule.samples[1]
    edge = schedule.edges[schedule.samples[0].edge]
    step = [time for time, value in points if np.isclose(value, 0.9 + second.differential / 2)][0]
    assert edge < step < edge + stimulus.FAST_PERIOD / 2
    assert step < schedule.edges[second.edge]


def test_stair_runs_both_modes_in_order():
    schedule = stimulus.stair_schedule()
    fast = schedule.read_times("fast")
    slow = schedule.read_times("slow")
    assert len(fast) == len(slow) == 64
    assert max(fast) < schedule.events["speed_low"] < min(slow)
    assert schedule.events["reset_release"] < schedule.events["input_on"] < min(fast)
