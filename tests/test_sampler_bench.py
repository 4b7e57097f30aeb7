import pytest

from kawcap.bench import BenchError, sampler

VDD = 1.8
RAIL = 0.5
RING_NS = 700.0
PERIOD_NS = 333.3


def pwl(points, at):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= at <= t1:
            return v0 + (v1 - v0) * (at - t0) / (t1 - t0) if t1 > t0 else v1
    return points[-1][1]


# STIMULUS

def test_each_sample_presents_its_differential_at_the_clock_edge():
    clkb, inp, inn, samples, window = sampler.stimulus(VDD, RAIL, RING_NS, PERIOD_NS)
    assert window == pytest.approx(4 * RING_NS / 7)
    assert len(samples) == 2 * len(sampler.DIFFERENTIALS_MV)
    for at, diff, whole in samples:
        seen = pwl(inp, at) - pwl(inn, at)
        if whole:
            assert seen == pytest.approx(RAIL if diff > 0 else -RAIL)
        else:
            assert seen == pytest.approx(diff, abs=1e-9)
        assert pwl(clkb, at - 1.0) == VDD and pwl(clkb, at + 1.0) == 0.0


def test_differentials_alternate_in_sign_down_to_10_uv():
    found = sampler.differentials(RAIL)
    assert [diff for diff, _ in found[:2]] == [2 * RAIL, -2 * RAIL]
    assert found[-1][0] == pytest.approx(-1e-5)
    assert all(a * b < 0 for (a, _), (b, _) in zip(found, found[1:]))


# JUDGING

def q_wave(samples, decisions, vdd=VDD, delay=0.3, read=160.0, final=None):
    """Q moving to each decision delay ns after its clock edge; final overrides the level reached."""
    times, values, level = [0.0], [0.0], 0.0
    for (at, _, _), decision, index in zip(samples, decisions, range(len(samples))):
        target = vdd if decision else 0.0
        if final and index in final:
            target = final[index]
        times += [at + delay - 0.05, at + delay + 0.05]
        values += [level, target]
        level = target
    times.append(samples[-1][0] + read + 10)
    values.append(level)
    return {"time": [time * 1e-9 for time in times], "v(q)": values}


SAMPLES = [(100.0, 0.3, True), (400.0, -0.3, True), (700.0, 0.01, False), (1000.0, -0.01, False)]


def test_all_resolved_and_right_by_hand():
    data = q_wave(SAMPLES, [True, False, True, False])
    unresolved, wrong, whole, largest = sampler.judge(data, VDD, SAMPLES, 160.0, 0.1)
    assert (unresolved, wrong) == (0, 0)
    assert whole == pytest.approx(0.3, abs=1e-6) and largest == pytest.approx(0.3, abs=1e-6)


def test_a_level_just_inside_ten_percent_of_a_rail_is_resolved_and_just_outside_is_not():
    inside = q_wave(SAMPLES, [True, False, True, False], final={2: 0.9 * VDD + 0.01})
    outside = q_wave(SAMPLES, [True, False, True, False], final={2: 0.9 * VDD - 0.01})
    assert sampler.judge(inside, VDD, SAMPLES, 160.0, 0.1)[0] == 0
    assert sampler.judge(outside, VDD, SAMPLES, 160.0, 0.1)[0] == 1


def test_a_wrong_sign_counts_only_at_or_past_the_bound():
    # the 10 mV samples decided against their sign: wrong at a 10 mV bound, not at 10.1 mV
    data = q_wave(SAMPLES, [True, False, False, True])
    assert sampler.judge(data, VDD, SAMPLES, 160.0, 0.01)[1] == 2
    assert sampler.judge(data, VDD, SAMPLES, 160.0, 0.0101)[1] == 0


def test_whole_and_largest_delay_pick_the_greater_in_either_order():
    slow_first = [(100.0, 0.3, True), (400.0, -0.3, True)]
    data = q_wave(slow_first, [True, False], delay=0.3)
    data["time"][1:3] = [(100.0 + 0.9 - 0.05) * 1e-9, (100.0 + 0.9 + 0.05) * 1e-9]
    assert sampler.judge(data, VDD, slow_first, 160.0, 0.1)[2] == pytest.approx(0.9, abs=1e-6)
    data = q_wave(slow_first, [True, False], delay=0.3)
    data["time"][3:5] = [(400.0 + 0.9 - 0.05) * 1e-9, (400.0 + 0.9 + 0.05) * 1e-9]
    assert sampler.judge(data, VDD, slow_first, 160.0, 0.1)[2] == pytest.approx(0.9, abs=1e-6)


# OFFSET

def sweeps(switch_up, switch_down, step=2.0, span=10.0):
    levels = [-span + index * step for index in range(int(2 * span / step) + 1)]
    up = [(level, level > switch_up) for level in levels]
    down = [(level, level > switch_down) for level in reversed(levels[:-1])]
    return up + down


def test_offset_is_the_mean_of_both_switching_points_by_hand():
    assert sampler.offset_from(sweeps(3.0, -1.0)) == pytest.approx((3.0 - 1.0) / 2)
    assert sampler.offset_from(sweeps(-1.0, 3.0)) == pytest.approx((3.0 - 1.0) / 2)


def test_dither_near_the_offset_averages_and_wide_dither_fails():
    decisions = sweeps(0.5, 0.5)
    decisions[5] = (decisions[5][0], True)  # 0 mV: a lone early high
    assert sampler.offset_from(decisions) == pytest.approx((-1.0 + 1.0 + 1.0) / 3 / 2 + 0.5, abs=1.0)
    spread = sweeps(9.0, 0.5)
    spread[1] = (spread[1][0], True)
    spread[2] = (spread[2][0], False)
    with pytest.raises(BenchError, match="changed over"):
        sampler.offset_from(spread)


def test_a_sweep_that_never_switches_fails():
    with pytest.raises(BenchError, match="changed 0 times"):
        sampler.offset_from(sweeps(50.0, 50.0))


def test_too_few_samples_fail():
    with pytest.raises(BenchError, match="too few"):
        sampler.offset_from([(0.0, True), (1.0, True)])


def test_offset_stimulus_steps_through_zero_and_back():
    clkb, inp, inn, samples = sampler.offset_stimulus(VDD, RAIL, 2.0, 10.0, 20.0)
    levels = [level for _, level in samples]
    assert levels[0] == -10.0 and levels[len(levels) // 2] == 10.0 and levels[-1] == -10.0
    for at, level in samples:
        assert (pwl(inp, at) - pwl(inn, at)) * 1000 == pytest.approx(level, abs=1e-9)
        assert (pwl(inp, at) + pwl(inn, at)) / 2 == pytest.approx(RAIL / 2)
