import numpy as np

# Fibonacci register, x^20 + x^17 + 1 (taps at stages 20 and 17), maximal length 2^20 - 1.
# The output sequence obeys out[n + 20] = out[n] ^ out[n + 3].
STAGES = 20
TAP = 17
PERIOD = 2 ** STAGES - 1
# A start state with both values well mixed: from a state with one bit set this register
# puts out long runs of zeros for the first few hundred outputs.
SEED = 0xACE1F


def bits(count, seed=SEED):
    """The first count outputs (R_n) of the register started at the state seed (stage 1 in bit 0)."""
    if not 0 < seed < 2 ** STAGES:
        raise ValueError(f"LFSR seed {seed} is not a non-zero {STAGES}-bit state")
    if count < 0:
        raise ValueError(f"LFSR count {count} is negative")

    # The stage that is output first is stage 20, so the first 20 outputs are the seed reversed
    out = np.zeros(max(count, STAGES), dtype=np.uint8)
    for stage in range(STAGES):
        out[stage] = (seed >> (STAGES - 1 - stage)) & 1

    lag = STAGES - TAP
    step = STAGES - lag
    for start in range(STAGES, count, step):
        end = min(start + step, count)
        out[start:end] = out[start - STAGES:end - STAGES] ^ out[start - TAP:end - TAP]
    return out[:count]


def states(sequence):
    """The register state seen at each output, as an integer, from a run of outputs."""
    sequence = np.asarray(sequence, dtype=np.int64)
    count = len(sequence) - STAGES + 1
    if count < 1:
        raise ValueError(f"{len(sequence)} outputs are fewer than the {STAGES} stages")
    value = np.zeros(count, dtype=np.int64)
    for stage in range(STAGES):
        value |= sequence[STAGES - 1 - stage:STAGES - 1 - stage + count] << stage
    return value
