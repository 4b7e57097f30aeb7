import math
from dataclasses import dataclass

import numpy as np

from kawcap.model import decode

BOLTZMANN = 1.380649e-23


@dataclass(frozen=True)
class Converter:
    c_unit_ff: float
    bits: int
    vref: float                  # VREF = VDD
    c_ref_pf: float
    c_par_pf: float              # wiring of node X
    c_in_pf: float               # quantizer input seen at X
    period_ns: float
    phi3_ns: float
    stages: int
    counter_bits: int
    window_offset: int
    a_cm_levels: float           # advance outside phi3 (I_CM, disabled-unit leakage, PHI3 edges)
    f3_mhz: float                # ring frequency in phi3 at zero residue
    kvco_mhz_per_v: float        # rise of the phi3 frequency per volt that X sits below VCM
    dac_error: tuple = ()        # relative error of each binary capacitor, LSB first; empty is ideal
    dither_error: float = 0.0    # relative error of the dither unit
    comparator_offset_mv: float = 0.0
    comparator_noise_mv: float = 0.0
    temperature_c: float | None = None  # reset noise of X at this temperature; None leaves it out

    def __post_init__(self):
        for name in ("c_unit_ff", "vref", "period_ns", "phi3_ns"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ValueError(f"converter: {name} {value!r} must be a finite number above zero")
        if self.phi3_ns >= self.period_ns:
            raise ValueError(f"converter: phi3 {self.phi3_ns} ns does not fit the {self.period_ns} ns period")
        if self.dac_error and len(self.dac_error) != self.bits:
            raise ValueError(f"converter: {len(self.dac_error)} DAC errors for {self.bits} bits")
        if self.window_offset < 0 or self.counter_bits < 0:
            raise ValueError("converter: window offset and counter bits must not be negative")

    @property
    def levels(self):
        return 2 * self.stages

    @property
    def window(self):
        return decode.window(self.stages, self.counter_bits)

    @property
    def c_dac_pf(self):
        return 2 ** self.bits * self.c_unit_ff / 1000.0

    def c_x_pf(self, c_sense_pf):
        return self.c_dac_pf + np.asarray(c_sense_pf, dtype=float) + self.c_ref_pf + self.c_par_pf + self.c_in_pf

    def lsb_v(self, c_sense_pf):
        return self.c_unit_ff / 1000.0 * self.vref / self.c_x_pf(c_sense_pf)

    def gain(self, c_sense_pf):
        """G_A in level/LSB: the phi3 advance per LSB of residue."""
        return self.levels * self.kvco_mhz_per_v * self.phi3_ns * 1e-3 * self.lsb_v(c_sense_pf)

    def zero_advance(self):
        """d2_0 in levels: the advance of one conversion at zero residue."""
        return self.a_cm_levels + self.levels * self.f3_mhz * self.phi3_ns * 1e-3


@dataclass
class State:
    whole: int        # whole levels of the ring's phase
    fraction: float   # and the part of a level
    power_up: int     # counter A's value at zero phase


@dataclass
class Record:
    signal: np.ndarray     # (C_SENSE V - C_REF VREF) / (C_u VREF), in LSB
    u: np.ndarray          # the same with the reset noise of X, the input that the SAR sees
    d1: np.ndarray
    r_n: np.ndarray
    q1: np.ndarray         # d1 - u
    q2: np.ndarray         # sampled minus true phase at the end of each conversion, in levels
    q2_start: float        # the same at the sample before the first conversion
    d2: np.ndarray         # decoded advance in [k W, (k + 1) W)
    advance: np.ndarray    # true advance in levels
    d2_0: np.ndarray       # advance at zero residue
    g_a: np.ndarray        # analog gain in level/LSB
    c_x_pf: np.ndarray
    residue_v: np.ndarray  # X - VCM in phi3
    zero: np.ndarray       # zero-residue conversions (no charge transfer, no SAR, no dither)
    overflow: np.ndarray   # whole-level advance outside the decode window
    end: State


def start_state(converter, rng):
    return State(int(rng.integers(converter.window)), float(rng.random()),
                 int(rng.integers(2 ** converter.counter_bits)))


def _broadcast(value, count, name):
    array = np.asarray(value, dtype=float)
    if array.ndim == 0:
        array = np.full(count, float(array))
    if array.shape != (count,):
        raise ValueError(f"{name}: {array.shape[0] if array.ndim else 1} values for {count} conversions")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: a value is not finite")
    return array


def run(converter, c_sense_pf, *, v_sense=None, dither=None, zero=None, f3_scale=1.0, kvco_scale=1.0,
        start=None, seed=1):
    """Convert each C_SENSE (and sampled voltage, VREF unless given) once, in order.

    f3_scale and kvco_scale multiply the phi3 frequency and K_VCO of each conversion. Conversions
    flagged in zero reset X and run the ring without charge transfer, SAR or dither.
    """
    c_sense = np.asarray(c_sense_pf, dtype=float)
    count = c_sense.shape[0] if c_sense.ndim else 1
    c_sense = _broadcast(c_sense, count, "C_SENSE")
    v_sense = _broadcast(converter.vref if v_sense is None else v_sense, count, "sampled voltage")
    f3_scale = _broadcast(f3_scale, count, "frequency scale")
    kvco_scale = _broadcast(kvco_scale, count, "K_VCO scale")
    zero = np.zeros(count, dtype=bool) if zero is None else np.asarray(zero, dtype=bool)
    r_n = np.zeros(count, dtype=np.int64) if dither is None else np.asarray(dither, dtype=np.int64)
    if zero.shape != (count,) or r_n.shape != (count,):
        raise ValueError(f"zero and dither must hold {count} values")
    if np.any((r_n != 0) & (r_n != 1)):
        raise ValueError("dither values must be 0 or 1")
    r_n = np.where(zero, 0, r_n)
    rng = np.random.default_rng(seed)
    state = start if start is not None else start_state(converter, rng)

    # CHARGE SHARING
    c_unit = converter.c_unit_ff / 1000.0
    vref = converter.vref
    c_x = converter.c_x_pf(c_sense)
    lsb = c_unit * vref / c_x
    signal = np.where(zero, 0.0, (c_sense * v_sense - converter.c_ref_pf * vref) / (c_unit * vref))
    reset = np.zeros(count)
    if converter.temperature_c is not None:
        sigma = np.sqrt(BOLTZMANN * (converter.temperature_c + 273.15) / (c_x * 1e-12))
        reset = rng.normal(0.0, 1.0, count) * sigma
    u = signal - reset / lsb
    x = -u * lsb

    # SAR
    errors = np.asarray(converter.dac_error or np.zeros(converter.bits), dtype=float)
    code = np.zeros(count, dtype=np.int64)
    offset = converter.comparator_offset_mv / 1000.0
    noise = converter.comparator_noise_mv / 1000.0
    for bit in reversed(range(converter.bits)):
        trial = x + 2 ** bit * (1.0 + errors[bit]) * lsb
        seen = trial + offset
        if noise > 0:
            seen = seen + rng.normal(0.0, noise, count)
        keep = (seen <= 0.0) & ~zero
        x = np.where(keep, trial, x)
        code |= keep.astype(np.int64) << bit
    x = x - r_n * (1.0 + converter.dither_error) * lsb

    # VCO
    phi3_us = converter.phi3_ns * 1e-3
    d2_0 = converter.a_cm_levels + converter.levels * converter.f3_mhz * f3_scale * phi3_us
    advance = d2_0 - converter.levels * converter.kvco_mhz_per_v * kvco_scale * x * phi3_us
    g_a = converter.levels * converter.kvco_mhz_per_v * kvco_scale * phi3_us * lsb

    # Whole levels and the part of a level are summed apart, so the phase keeps its
    # resolution over a million conversions.
    steps = np.floor(advance)
    parts = np.cumsum(advance - steps) + state.fraction
    carry = np.floor(parts)
    whole = state.whole + np.cumsum(steps.astype(np.int64)) + carry.astype(np.int64)
    fraction = parts - carry

    # SAMPLING AND DECODE
    all_whole = np.concatenate(([state.whole], whole))
    index, count_a, count_b = decode.sample(all_whole, converter.stages, converter.counter_bits, state.power_up)
    sampled = decode.phase(index, count_a, count_b, converter.stages, converter.counter_bits)
    d2 = decode.advance(sampled[:-1], sampled[1:], converter.window, converter.window_offset)
    true_steps = np.diff(all_whole)
    low = converter.window_offset * converter.window
    overflow = (true_steps < low) | (true_steps >= low + converter.window)

    end = State(int(whole[-1]), float(fraction[-1]), state.power_up) if count else state
    return Record(signal=signal, u=u, d1=code, r_n=r_n, q1=code - u, q2=-fraction, q2_start=-state.fraction,
                  d2=d2.astype(float), advance=advance, d2_0=d2_0, g_a=g_a, c_x_pf=c_x, residue_v=x,
                  zero=zero, overflow=overflow, end=end)


def mismatched_dac(bits, unit_sigma, rng):
    """Relative error of each binary capacitor of 2^i units, each unit with the given sigma."""
    return tuple(rng.normal(0.0, unit_sigma / math.sqrt(2 ** bit)) for bit in range(bits))


ARRAYS = ("signal", "u", "d1", "r_n", "q1", "q2", "d2", "advance", "d2_0", "g_a", "c_x_pf", "residue_v", "zero",
          "overflow")


def concatenate(records):
    """One record of several runs made in order, each started where the last ended."""
    joined = {name: np.concatenate([getattr(record, name) for record in records]) for name in ARRAYS}
    return Record(**joined, q2_start=records[0].q2_start, end=records[-1].end)


def part(record, start, end):
    """Conversions start to end of a record. q2_start and end are the whole record's."""
    return Record(**{name: getattr(record, name)[start:end] for name in ARRAYS}, q2_start=record.q2_start,
                  end=record.end)
