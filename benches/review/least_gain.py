import math
import random
import sys

CONVERSIONS = 3
TRIALS = 20000
CENTRE = 21.0


def rms_error(gain, rng):
    # A constant input, no dither or noise: the OSR-3 mean of d1 + (d2 - centre) / gain
    total = 0.0
    for _ in range(TRIALS):
        code = 100.0 + rng.random()
        residue = code - math.floor(code)
        phase = rng.random() * 14.0
        sampled = [math.floor(phase)]
        for _ in range(CONVERSIONS):
            phase += CENTRE + gain * (residue - 0.5)
            sampled.append(math.floor(phase))
        d2 = [later - earlier for earlier, later in zip(sampled, sampled[1:])]
        mean = math.floor(code) + 0.5 + sum((value - CENTRE) / gain for value in d2) / CONVERSIONS
        total += (mean - code) ** 2
    return math.sqrt(total / TRIALS)


def main():
    rng = random.Random(1)
    print(f"sar_alone_lsb = {1 / math.sqrt(12):.3f}")
    for gain in (0.1, 0.41, 0.47, 0.71):
        print(f"gain = {gain:.2f} level/LSB  rms_error_lsb = {rms_error(gain, rng):.3f}"
              f"  hand = {math.sqrt(2 / 12) / (CONVERSIONS * gain):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
