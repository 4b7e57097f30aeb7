import numpy as np

# Counter A counts the passes through index 0 and register B copies A on the pass through
# index 7. A counter is read only where its last edge is at least three levels from the sampled
# index: A for 3 to 10, B for 11 to 13 and B + 1 for 0 to 2.
B_FROM = 11
B_PLUS_ONE_TO = 2


def window(stages, counter_bits):
    return 2 * stages * 2 ** counter_bits


def sample(phase, stages, counter_bits, power_up=0):
    """Johnson index p, counter A and register B sampled at the continuous phases given in levels."""
    levels = 2 * stages
    whole = np.floor(np.asarray(phase, dtype=float)).astype(np.int64)
    index = whole % levels
    size = 2 ** counter_bits
    count_a = (whole // levels + power_up) % size
    count_b = ((whole - levels // 2) // levels + power_up) % size
    return index, count_a, count_b


def phase(index, count_a, count_b, stages, counter_bits):
    """The sampled phase modulo W from the Johnson index and the counter that has settled."""
    levels = 2 * stages
    index = np.asarray(index)
    if np.any((index < 0) | (index >= levels)):
        raise ValueError(f"phase index outside 0 to {levels - 1}")
    size = 2 ** counter_bits
    if counter_bits == 0:
        return index.astype(np.int64)
    if levels != 14:
        raise ValueError("the counter read rule is set for a 7-stage ring")
    count = np.where(index >= B_FROM, count_b,
                     np.where(index <= B_PLUS_ONE_TO, (np.asarray(count_b) + 1) % size, count_a))
    return (count * levels + index).astype(np.int64)


def advance(previous, current, window_levels, offset):
    """d2: the first difference of the sampled phase, taken into [k W, (k + 1) W)."""
    return offset * window_levels + np.mod(np.asarray(current) - np.asarray(previous), window_levels)
