import pytest

from kawcap import waveform
from kawcap.bench import BenchError, counter, read_columns

VDD = 1.8
BITS = 3
STEPS = 200  # a CKA period
STEP = 20e-12
PERIOD = STEPS * STEP


# SYNTHETIC COUNTER
# An ideal counter: A's complement counts CKA rises, each bit changing delay after the rise; CA and
# CB follow A and register B while CLK is low and hold from CLK rising.

def waveforms(clk_rises, start=5, delay=0.5e-9, miss=None, cycles=95, clk_high=2e-9, opens=0.5):
    times = [index * STEP for index in range(cycles * STEPS)]
    rises = [(start + cycle) * PERIOD for cycle in range(cycles - start)]

    def count_at(time):
        counted = [rise for rise in rises if rise + delay <= time and rise != miss]
        return len(counted)

    def b_at(time):
        # B copies A while CKA is low and holds the count from before each rise while CKA is high
        cycle = int(round(time / STEP)) // STEPS
        high = int(round(time / STEP)) % STEPS < int(opens * STEPS)
        return count_at(cycle * PERIOD - STEP) if high else count_at(time)

    def latch(time, value):
        held = [rise for rise in clk_rises if rise <= time < rise + clk_high]
        return value(held[0]) if held else value(time)

    columns = {"time": times, "v(cka)": [], "v(clk)": []}
    for name in counter.columns(BITS)[2:]:
        columns[name] = []
    for index, time in enumerate(times):
        columns["v(cka)"].append(VDD if index >= start * STEPS and index % STEPS < STEPS // 2 else 0.0)
        high = any(rise <= time < rise + clk_high for rise in clk_rises)
        columns["v(clk)"].append(VDD if high else 0.0)
        a = count_at(time) % 8
        ca = latch(time, lambda at: count_at(at) % 8)
        cb = latch(time, lambda at: b_at(at) % 8)
        b = b_at(time) % 8
        for bit in range(BITS):
            columns[f"v(a{bit})"].append(0.0 if (a >> bit) & 1 else VDD)
            columns[f"v(b{bit})"].append(0.0 if (b >> bit) & 1 else VDD)
            columns[f"v(ca{bit})"].append(VDD if (ca >> bit) & 1 else 0.0)
            columns[f"v(cb{bit})"].append(VDD if (cb >> bit) & 1 else 0.0)
    return columns


def walking(count=28, start=6):
    """CLK rises walking half a level a sample over 3 CKA periods."""
    step = PERIOD * (3 + 0.5 / counter.LEVELS)
    return [(start + 0.013) * PERIOD + index * step for index in range(count)]


# DECODE

@pytest.mark.parametrize("index, expected", [(0, 5), (2, 5), (3, 7), (10, 7), (11, 4), (13, 4)])
def test_decode_takes_each_word_either_side_of_its_zone(index, expected):
    assert counter.decoded(index, 7, 4, BITS) == expected


def test_decode_wraps_b_plus_one():
    assert counter.decoded(1, 0, 7, BITS) == 0


@pytest.mark.parametrize("index", [-1, 14])
def test_decode_refuses_an_index_just_outside(index):
    with pytest.raises(BenchError, match="outside 0 to 13"):
        counter.decoded(index, 0, 0, BITS)


def test_word_least_significant_first():
    assert counter.word([VDD, 0.0, VDD], VDD / 2) == 5
    assert counter.word([0.0, VDD, 0.0], VDD / 2) == 2


# EDGES

def test_a_dip_across_half_vdd_is_one_edge_with_hysteresis():
    times = [0, 1, 2, 3, 4, 5, 6]
    values = [0.0, 1.0, 0.85, 1.0, 1.8, 0.0, 1.8]
    assert len(waveform.crossings(times, values, 0.9)) == 3
    assert waveform.crossings(times, values, 0.9, arm=0.36) == pytest.approx([0.9 + 0.1 / 0.8 * 0, 5.5], abs=0.2)


def test_falling_crossing_by_hand():
    assert waveform.crossings([0.0, 1.0], [1.8, 0.0], 0.9, rising=False) == pytest.approx([0.5])


# COUNT CHECK

def test_ideal_counter_has_no_miss():
    clk = walking()
    count, wrong, read = counter.misses(waveforms(clk), VDD, BITS)
    assert (count, wrong) == (28, 0)
    assert sorted({index for index, *_ in read}) == list(range(counter.LEVELS))


def test_a_missed_clock_edge_is_counted_wrong():
    clk = walking()
    missed = 12 * PERIOD
    count, wrong, _ = counter.misses(waveforms(clk, miss=missed), VDD, BITS)
    # every later sample reads one short, except one in B's zone within the same cycle, where B plus
    # one stands for the count whatever A did at that edge
    later = [rise for rise in clk if rise > missed]
    assert count == 28 and len(later) - 1 <= wrong <= len(later)


def test_a_slow_ripple_is_caught_where_the_decode_reads_a():
    # A that settles 4.5 levels after CKA is still moving when index 3 and 4 read it
    clk = walking()
    _, wrong, read = counter.misses(waveforms(clk, delay=4.5 / 14 * PERIOD), VDD, BITS)
    assert wrong > 0
    assert {index for index, ca, cb, expected in read if counter.decoded(index, ca, cb, BITS) != expected} <= {3, 4}


def test_settle_by_hand():
    data = waveforms(walking(), delay=0.5e-9)
    assert counter.settle(data, VDD, BITS) == pytest.approx(14 * 0.5e-9 / PERIOD, abs=14 * STEP / PERIOD * 1.5)


def test_no_clk_sample_after_the_first_rise_fails():
    data = waveforms([PERIOD])
    with pytest.raises(BenchError, match="no CLK sample"):
        counter.misses(data, VDD, BITS)


def test_too_few_cka_rises_fail():
    data = waveforms([5.5 * PERIOD], cycles=6)
    with pytest.raises(BenchError, match="CKA rose 1 times"):
        counter.misses(data, VDD, BITS)


def test_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / "fast.dat"
    path.write_text("time v(cka) v(clk)\n0 0 0\n1e-9 x 1.8\n")
    with pytest.raises(BenchError, match="header"):
        read_columns(path, counter.columns(BITS))
    path.write_text("time " + " ".join(counter.columns(BITS)) + "\n0 " + "0 " * 10 + "\n1e-9 nan\n")
    with pytest.raises(BenchError, match="unparsed line"):
        read_columns(path, counter.columns(BITS))


# CLOCKS

def test_fast_clk_walks_half_a_level_a_sample():
    given = {"fast_mhz": 250.0, "slow_mhz": 0.4, "period_ns": 333.3}
    fast = counter.segments(given)["fast"]
    walked = (fast["clk_period_ns"] / fast["ck_period_ns"]) % 1 * counter.LEVELS
    assert walked == pytest.approx(0.5)
    assert fast["ck_period_ns"] == pytest.approx(4.0)


@pytest.mark.parametrize("first, second", [(0.1, 0.3), (0.3, 0.1)])
def test_settle_takes_the_latest_bit_in_either_order(first, second):
    # CKA rises at 1, 2 and 3 periods; A0 and A1 change once each after the first rise
    times = [index * PERIOD / 100 for index in range(301)]

    def step(at):
        return [VDD if time >= at * PERIOD else 0.0 for time in times]

    data = {"time": times, "v(cka)": [VDD if (index % 100) < 50 and index >= 50 else 0.0
                                      for index in range(301)],
            "v(a0)": step(1.0 + first), "v(a1)": step(1.0 + second), "v(a2)": [0.0] * 301}
    assert counter.settle(data, VDD, BITS) == pytest.approx(14 * max(first, second), abs=14 * 0.02)


# WORDS

def test_an_ideal_counter_counts_and_copies_every_cycle():
    cycles, counted, copied = counter.word_errors(waveforms(walking()), VDD, BITS)
    assert cycles == 89 and (counted, copied) == (0, 0)


def test_a_missed_edge_is_one_count_error():
    _, counted, copied = counter.word_errors(waveforms(walking(), miss=12 * PERIOD), VDD, BITS)
    assert (counted, copied) == (1, 0)


def test_b_that_follows_a_while_cka_is_high_is_a_copy_error():
    data = waveforms(walking())
    for bit in range(BITS):
        data[f"v(b{bit})"] = list(data[f"v(a{bit})"])
    _, counted, copied = counter.word_errors(data, VDD, BITS)
    assert counted == 0 and copied > 80


def test_too_few_rises_to_check_the_count_fail():
    with pytest.raises(BenchError, match="CKA rose 2 times"):
        counter.word_errors(waveforms([], cycles=7), VDD, BITS)


@pytest.mark.parametrize("opens, errors", [(0.26, 0), (0.24, 1)])
def test_b_may_open_ahead_of_ckas_fall_but_not_before_midway(opens, errors):
    # B opens as CKB rises, ahead of CKA's fall; its held word is read a quarter period after the rise
    _, counted, copied = counter.word_errors(waveforms(walking(), opens=opens), VDD, BITS)
    assert counted == 0 and (copied > 80) == bool(errors)
