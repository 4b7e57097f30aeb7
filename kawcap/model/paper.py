import math
from dataclasses import replace

import numpy as np

from kawcap.model import lfsr
from kawcap.model.converter import Converter, run

# SET UP FROM THE 40 NM PAPER
C_UNIT_FF = 12.0        # Section II
BITS = 9
VREF = 1.0              # 1 V supply, Section III
C_SENSE_PF = 5.0        # test mode, Section III
C_REF_PF = 0.0
STAGES = 7              # one 14-level cycle, no counter
SAMPLE_RATE_MHZ = 3.0
SINE_KHZ = 50.0
GAIN = 0.41             # G_A, Section III
MEAN_R0 = 8.23          # mean d2 for R_n = 0, Section III; it fixes d2_0

# The paper gives neither the phi3 length, the I_CM advance nor C_par. Only G_A and d2_0 reach
# the reproduced figures, so these values are placeholders of our own.
PHI3_NS = 100.0
A_CM_LEVELS = 1.0
C_PAR_PF = 0.0

CONVERSIONS = lfsr.PERIOD    # one whole period of the register, so R_n is balanced
SINE_AMPLITUDE = 0.45   # of VREF, about VREF / 2


def converter():
    # Without redundancy the SAR leaves X up to one LSB below VCM, so the mean residue
    # for R_n = 0 is half an LSB.
    d2_0 = MEAN_R0 - 0.5 * GAIN
    levels = 2 * STAGES
    phi3_us = PHI3_NS * 1e-3
    draft = Converter(c_unit_ff=C_UNIT_FF, bits=BITS, vref=VREF, c_ref_pf=C_REF_PF, c_par_pf=C_PAR_PF,
                      c_in_pf=0.0, period_ns=1000.0 / SAMPLE_RATE_MHZ, phi3_ns=PHI3_NS, stages=STAGES,
                      counter_bits=0, window_offset=0, a_cm_levels=A_CM_LEVELS,
                      f3_mhz=(d2_0 - A_CM_LEVELS) / (levels * phi3_us), kvco_mhz_per_v=1.0)
    kvco = GAIN / float(draft.gain(C_SENSE_PF))
    return replace(draft, kvco_mhz_per_v=kvco)


def sine(count, sample_rate_mhz, frequency_khz, amplitude, vref):
    """Test-mode voltage on C_SENSE: a coherent sine about VREF / 2, with an odd number of cycles."""
    cycles = round(frequency_khz * 1e-3 * count / sample_rate_mhz)
    cycles += 1 - cycles % 2
    n = np.arange(count)
    return vref * (0.5 + amplitude * np.sin(2.0 * math.pi * cycles * n / count)), cycles


def record(conversions=CONVERSIONS, seed=1):
    setup = converter()
    v_sense, _ = sine(conversions, SAMPLE_RATE_MHZ, SINE_KHZ, SINE_AMPLITUDE, VREF)
    result = run(setup, np.full(conversions, C_SENSE_PF), v_sense=v_sense, dither=lfsr.bits(conversions),
                 seed=seed)
    if np.any(result.overflow):
        raise ValueError(f"paper set-up: {int(result.overflow.sum())} advances left the 14-level window")
    return setup, result


def figures(result):
    """The two d2 averages and G_D of the model set up as the paper, from its record."""
    ones = result.d2[result.r_n == 1].mean()
    zeros = result.d2[result.r_n == 0].mean()
    return {"paper_d2_r1": float(ones), "paper_d2_r0": float(zeros), "paper_gd": float(ones - zeros)}
