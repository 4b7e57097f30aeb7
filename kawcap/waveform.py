import bisect
import math

SETTLED_PCT = 0.3  # the two halves of a run's measured cycles must agree this closely


class WaveformError(ValueError):
    pass


def check(times, values):
    if len(times) < 2 or len(times) != len(values):
        raise WaveformError(f"waveform has {len(times)} times and {len(values)} values, "
                            "at least two of each and as many of one as of the other needed")
    if not all(math.isfinite(value) for column in (times, values) for value in column):
        raise WaveformError("waveform holds a NaN or infinite sample")
    for index in range(1, len(times)):
        if times[index] < times[index - 1]:
            raise WaveformError(f"time runs backwards at sample {index} ({times[index - 1]:g} to {times[index]:g})")


def rising_crossings(times, values):
    """Times at which values rise through zero, interpolated between samples."""
    check(times, values)

    # A crossing counts only after the signal has been below a tenth of its
    # peak, so a step that grazes zero cannot add a cycle.
    peak = max(abs(value) for value in values)
    if peak == 0:
        return []
    armed, crossings = False, []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if before < -0.1 * peak:
            armed = True
        if armed and before < 0 <= after:
            fraction = -before / (after - before)
            crossings.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
            armed = False
    return crossings


def interpolate(times, values, at):
    if not times[0] <= at <= times[-1]:
        raise WaveformError(f"{at:g} lies outside the waveform ({times[0]:g} to {times[-1]:g})")
    for index in range(1, len(times)):
        if times[index] >= at:
            span = times[index] - times[index - 1]
            fraction = (at - times[index - 1]) / span if span > 0 else 1.0
            return values[index - 1] + fraction * (values[index] - values[index - 1])
    return values[-1]


def mean_between(times, values, start, end):
    """Time average of the piecewise-linear waveform from start to end."""
    check(times, values)
    if not start < end:
        raise WaveformError(f"mean from {start:g} to {end:g}: the window is empty")
    inside = [(t, v) for t, v in zip(times, values) if start < t < end]
    samples = ([(start, interpolate(times, values, start))] + inside
               + [(end, interpolate(times, values, end))])
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(samples, samples[1:]))
    return area / (end - start)


def halves(window):
    """Frequencies of the first and the second half of the cycles that the crossings in window bound."""
    cycles = len(window) - 1
    half = cycles // 2
    return half / (window[half] - window[0]), (cycles - half) / (window[-1] - window[half])


def sample(times, values, at):
    """values at time at, interpolated between the samples either side, found by bisection."""
    index = bisect.bisect_left(times, at)
    if index <= 0 or index >= len(times):
        raise WaveformError(f"no sample around {at:g} s")
    t0, t1 = times[index - 1], times[index]
    fraction = (at - t0) / (t1 - t0) if t1 > t0 else 1.0
    return values[index - 1] + fraction * (values[index] - values[index - 1])


def crossings(times, values, level, rising=True, arm=0.0):
    """Times at which values pass level, rising or falling. With arm, a crossing counts only after
    values have been arm beyond level on the other side, so that a dip back across level on a slow
    edge is not a second edge."""
    found, armed = [], arm == 0.0
    sign = 1 if rising else -1
    for index in range(1, len(times)):
        before, after = sign * (values[index - 1] - level), sign * (values[index] - level)
        if before <= -arm:
            armed = True
        if armed and before < 0 <= after:
            fraction = before / (before - after)
            found.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
            armed = arm == 0.0
    return found
