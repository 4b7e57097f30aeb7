import numpy as np


def combine(d1, d2, r_n, g_d, d2_0):
    """d_out = d1 - R_n + (d2 - d2_0) / G_D.

    The known dither is taken off d1. Equation (1) of the 40 nm paper carries
    -R_n (1 - G_A / G_D), which is only so when d_out subtracts R_n.
    """
    return np.asarray(d1) - np.asarray(r_n) + (np.asarray(d2) - d2_0) / g_d


def equation_1(u, q1, q2, q2_start, r_n, g_a, g_d):
    """Equation (1) of the 40 nm paper, term by term, in LSB."""
    q2 = np.asarray(q2, dtype=float)
    shaped = np.diff(np.concatenate(([q2_start], q2)))
    mismatch = 1.0 - np.asarray(g_a) / g_d
    return np.asarray(u) + np.asarray(q1) * mismatch + shaped / g_d - np.asarray(r_n) * mismatch


def node_x_estimate(converter, d1):
    """C_X in pF as the digital side sees it: C_SENSE from d1 (VREF sampled), the rest from the design."""
    c_sense = np.asarray(d1, dtype=float) * converter.c_unit_ff / 1000.0 + converter.c_ref_pf
    return converter.c_x_pf(c_sense)


def gain(d2, r_n, weight=None):
    """G_D = mean(d2 | R_n = 1) - mean(d2 | R_n = 0), of weighted d2 when weights are given."""
    d2 = np.asarray(d2, dtype=float)
    r_n = np.asarray(r_n)
    values = d2 if weight is None else d2 * weight
    ones, zeros = values[r_n == 1], values[r_n == 0]
    if len(ones) == 0 or len(zeros) == 0:
        raise ValueError("the gain estimate needs conversions with R_n = 1 and with R_n = 0")
    return float(ones.mean() - zeros.mean())


def scaled_gain(converter, record, d2_0):
    """G_D of each conversion, from the batch estimate scaled for C_SENSE by way of d1.

    Each d2, less d2_0, is weighted by C_X(d1) / C_DAC, so the estimate is of the gain at
    C_X = C_DAC and holds whatever C_SENSE each conversion had.
    """
    normal = ~record.zero
    c_x = node_x_estimate(converter, record.d1)
    reference = gain((record.d2 - d2_0)[normal], record.r_n[normal], (c_x / converter.c_dac_pf)[normal])
    return reference * converter.c_dac_pf / c_x


def zero_advance(record):
    """d2_0 as measured: the mean d2 of the zero-residue conversions of a record."""
    if not np.any(record.zero):
        raise ValueError("the record holds no zero-residue conversions")
    return float(record.d2[record.zero].mean())


class Background:
    """The calibration as logic would run it, one conversion at a time.

    Each R_n group keeps an exponential average of d2 with a time constant of 2^shift
    conversions. With subtract set, d2_0 comes from the zero-residue bursts (the first burst
    only, when refresh is off) and is taken off d2 first. With scale set, every d2 is weighted
    by C_X(d1) / C_DAC, so the averages hold the gain at C_X = C_DAC. Without either it is the
    40 nm paper's scheme: d_out = d1 - R_n + d2 / G_D with G_D from the raw averages.
    gain_guess and d2_0_guess start the averages, gain_guess in the averages' own terms.
    """

    def __init__(self, converter, gain_guess, d2_0_guess, shift=12, subtract=True, scale=True, refresh=True):
        if scale and not subtract:
            raise ValueError("G_D can be scaled for C_SENSE only with d2_0 subtracted")
        self.converter = converter
        self.rate = 2.0 ** -shift
        self.subtract = subtract
        self.scale = scale
        self.refresh = refresh
        self.measured = False
        self.d2_0 = d2_0_guess if subtract else 0.0
        centre = 0.0 if subtract else d2_0_guess
        self.means = [centre + 0.5 * gain_guess, centre + 1.5 * gain_guess]
        self.burst = []

    def rescale(self, ratio):
        """After a trim change: G_D times the ratio of enabled tail units, and the averages restart there."""
        if not self.subtract:
            raise ValueError("the averages can be rescaled only with d2_0 subtracted")
        self.means = [mean * ratio for mean in self.means]

    def process(self, record):
        d_out = np.full(len(record.d1), np.nan)
        if self.scale:
            weight = node_x_estimate(self.converter, record.d1) / self.converter.c_dac_pf
        else:
            weight = np.ones(len(record.d1))
        # Plain lists, because the centre study runs this loop over 2^18 conversions
        d1, d2, r_n, zero = (record.d1.tolist(), record.d2.tolist(), record.r_n.tolist(), record.zero.tolist())
        weight = weight.tolist()
        out = d_out.tolist()
        means, rate = self.means, self.rate
        for n in range(len(d1)):
            if zero[n]:
                self.burst.append(d2[n])
                continue
            if self.burst:
                if self.subtract and (self.refresh or not self.measured):
                    self.d2_0 = sum(self.burst) / len(self.burst)
                    self.measured = True
                self.burst = []
            g_d = (means[1] - means[0]) / weight[n]
            out[n] = d1[n] - r_n[n] + (d2[n] - self.d2_0) / g_d
            group = r_n[n]
            means[group] += ((d2[n] - self.d2_0) * weight[n] - means[group]) * rate
        return np.array(out)
