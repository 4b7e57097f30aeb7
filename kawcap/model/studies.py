import math
from dataclasses import replace

import numpy as np

from kawcap.model import calibration, lfsr, paper
from kawcap.model.converter import concatenate, mismatched_dac, part, run

SEED = 1

# LEAST-GAIN STUDY
GAINS = np.geomspace(0.1, 4.0, 41)
LEAST_GAIN_MEASUREMENTS = 20000
BAND_UNITS = 16           # constant capacitors drawn within 16 C_u below the largest C_SENSE

# SNR AGAINST OSR
OSRS = (1, 2, 3, 4, 6, 8, 12, 16)
OSR_MEASUREMENTS = 4000

# TEST-MODE SINE, as the 40 nm paper's spectrum
SINE_CONVERSIONS = 2 ** 16
SINE_KHZ = 50.0
SINE_AMPLITUDE = 0.45     # of VREF, about VREF / 2, so the offset never takes the SAR to code 0

# CENTRE STUDY
BURST = 64                # zero-residue conversions that measure d2_0
REFRESH = 2 ** 12         # normal conversions between bursts
SETTLE = 2 ** 16
BLOCK = 3 * 512           # conversions averaged into one reading of the constant capacitor
AVERAGE_SHIFT = 12        # time constant of the G_D averages, 2^12 conversions


class StudyError(ValueError):
    pass


def snr_db(resolution_lsb, c_unit_ff, range_pf):
    """The 40 nm paper's SNR: range / 2 / sqrt(2) over the rms resolution."""
    return 20.0 * math.log10(range_pf * 1000.0 / (2.0 * math.sqrt(2.0)) / (resolution_lsb * c_unit_ff))


def rms(values):
    values = np.asarray(values, dtype=float)
    return float(np.sqrt(np.mean(values ** 2)))


def _checked(record, what):
    if np.any(record.overflow):
        raise StudyError(f"{what}: {int(record.overflow.sum())} advances left the decode window")
    return record


def measurement_errors(converter, osr, measurements, band_pf, seed=SEED, sar_alone=False):
    """Error of each measurement (the mean d_out of osr conversions of one constant capacitor), in LSB.

    The capacitors are drawn evenly within band_pf, and the common offset is taken off. G_D is the
    background estimate of the same run, scaled for C_SENSE, and d2_0 is the true one.
    """
    rng = np.random.default_rng(seed)
    capacitors = rng.uniform(band_pf[0], band_pf[1], measurements)
    c_sense = np.repeat(capacitors, osr)
    record = _checked(run(converter, c_sense, dither=lfsr.bits(len(c_sense)), seed=seed + 1), "measurement")
    if sar_alone:
        d_out = record.d1.astype(float)
    else:
        g_d = calibration.scaled_gain(converter, record, record.d2_0)
        d_out = calibration.combine(record.d1, record.d2, record.r_n, g_d, record.d2_0)
    error = (d_out - record.signal).reshape(measurements, osr).mean(axis=1)
    return error - error.mean()


def top_band(kit):
    design = kit.design
    top = design["c_sense_max_pf"]
    return top - BAND_UNITS * kit.sizing["dac"]["c_unit_ff"] / 1000.0, top


def with_gain(converter, gain, c_sense_pf):
    return replace(converter, kvco_mhz_per_v=converter.kvco_mhz_per_v * gain / float(converter.gain(c_sense_pf)))


def crossing(gains, snrs, target):
    """The least gain above which every point meets the target, interpolated in log gain."""
    below = [index for index, value in enumerate(snrs) if value < target]
    if not below:
        return float(gains[0])
    last = max(below)
    if last == len(gains) - 1:
        return None
    low, high = math.log(gains[last]), math.log(gains[last + 1])
    share = (target - snrs[last]) / (snrs[last + 1] - snrs[last])
    return math.exp(low + share * (high - low))


def least_gain(kit, gains=GAINS, measurements=LEAST_GAIN_MEASUREMENTS, seed=SEED):
    """SNR at the OSR against G_A at tt, with quantization alone and with the reset noise and offset."""
    design = kit.design
    osr, c_unit = design["osr"], kit.sizing["dac"]["c_unit_ff"]
    band = top_band(kit)
    top = design["c_sense_max_pf"]
    ideal, real = kit.converter("tt", ideal=True), kit.converter("tt")
    quantization, total = [], []
    for gain in gains:
        for converter, out in ((ideal, quantization), (real, total)):
            errors = measurement_errors(with_gain(converter, gain, top), osr, measurements, band, seed)
            out.append(snr_db(rms(errors), c_unit, design["range_pf"]))
    sar = rms(measurement_errors(ideal, osr, measurements, band, seed, sar_alone=True))
    target = design["snr_db"] - 10.0 * math.log10(design["quantization_share"])
    found = crossing(list(gains), quantization, target)
    return {
        "gains": [float(gain) for gain in gains], "snr_quantization_db": quantization, "snr_total_db": total,
        "snr_hand_db": [snr_db(math.sqrt(2.0 / 12.0) / (osr * gain), c_unit, design["range_pf"]) for gain in gains],
        "sar_alone_lsb": sar, "sar_alone_db": snr_db(sar, c_unit, design["range_pf"]),
        "target_db": design["snr_db"], "quantization_target_db": target, "crossing": found,
        "least_gain": kit.least_gain,
        "deviation_pct": None if found is None else 100.0 * (found / kit.least_gain - 1.0),
    }


def snr_against_osr(kit, osrs=OSRS, measurements=OSR_MEASUREMENTS, seed=SEED):
    design, c_unit = kit.design, kit.sizing["dac"]["c_unit_ff"]
    band = top_band(kit)
    table = {}
    for corner in kit.corners:
        converter = kit.converter(corner)
        table[corner] = [snr_db(rms(measurement_errors(converter, osr, measurements, band, seed)), c_unit,
                                design["range_pf"]) for osr in osrs]
    return {"osrs": list(osrs), "snr_db": table}


# TEST-MODE SINE

def sine(kit, corner="tt", conversions=SINE_CONVERSIONS, seed=SEED, mismatch=True):
    """A sine on C_SENSE in test mode, with a mismatched DAC unless told: d2 by R_n and the d_out spectrum."""
    design = kit.design
    converter = kit.converter(corner)
    if mismatch:
        rng = np.random.default_rng(seed)
        area = kit.sizing["dac"]["c_unit_ff"] / design["cap_density_ff_um2"]
        sigma = design["cap_matching_pct_um"] / 100.0 / math.sqrt(area)
        converter = replace(converter, dac_error=mismatched_dac(design["bits"], sigma, rng),
                            dither_error=float(rng.normal(0.0, sigma)))
    zero = _checked(run(converter, np.zeros(BURST), zero=np.ones(BURST, dtype=bool), seed=seed), "zero residue")
    d2_0 = calibration.zero_advance(zero)
    rate = 1000.0 / design["period_ns"]
    v_sense, cycles = paper.sine(conversions, rate, SINE_KHZ, SINE_AMPLITUDE, converter.vref)
    record = _checked(run(converter, np.full(conversions, design["range_pf"]), v_sense=v_sense,
                          dither=lfsr.bits(conversions), start=zero.end, seed=seed + 1), "sine")
    g_d = calibration.gain(record.d2 - d2_0, record.r_n)
    d_out = calibration.combine(record.d1, record.d2, record.r_n, g_d, d2_0)

    spectrum = np.abs(np.fft.rfft(d_out)) ** 2
    frequency = np.arange(len(spectrum)) * rate / conversions
    signal = spectrum[cycles]
    edge = rate / (2.0 * design["osr"])
    noise = spectrum[1:].sum() - signal
    band = spectrum[1:int(edge * conversions / rate) + 1].sum() - signal
    return {
        "corner": corner, "g_a": float(record.g_a.mean()), "g_d": g_d, "d2_0": d2_0,
        "d2_r1": float(record.d2[record.r_n == 1].mean()), "d2_r0": float(record.d2[record.r_n == 0].mean()),
        "d2": record.d2, "r_n": record.r_n, "frequency_mhz": frequency,
        "spectrum_db": 10.0 * np.log10(np.maximum(spectrum, 1e-30) / signal),
        "sine_khz": cycles * rate * 1000.0 / conversions, "sndr_db": 10.0 * math.log10(signal / noise),
        "sndr_band_db": 10.0 * math.log10(signal / band), "band_khz": edge * 1000.0,
    }


# CENTRE STUDY

SCHEMES = {
    # name: Background options
    "paper": {"subtract": False, "scale": False},
    "centre once": {"subtract": True, "scale": False, "refresh": False},
    "corrected": {"subtract": True, "scale": True, "refresh": True},
}


def _with_bursts(count):
    period = REFRESH + BURST
    return (np.arange(count) % period) < BURST


def _segment(converter, c_sense_pf, dither, start, seed, f3_scale=1.0):
    count = len(dither)
    return _checked(run(converter, np.full(count, c_sense_pf), dither=dither, zero=_with_bursts(count),
                        f3_scale=f3_scale, start=start, seed=seed), "centre study")


def _backends(converter, record, c_sense_pf, events=()):
    """d_out of each scheme; events are (conversion, unit ratio) trim changes for the corrected one."""
    d2_0 = converter.zero_advance()
    raw = float(converter.gain(c_sense_pf))
    weight = float(converter.c_x_pf(c_sense_pf)) / converter.c_dac_pf
    out = {}
    for name, options in SCHEMES.items():
        guess = raw * weight if options["scale"] else raw
        background = calibration.Background(converter, guess, d2_0, AVERAGE_SHIFT, **options)
        pieces, done = [], 0
        for at, ratio in events:
            pieces.append(background.process(part(record, done, at)))
            if options["scale"]:
                background.rescale(ratio)
            done = at
        pieces.append(background.process(part(record, done, len(record.d1))))
        out[name] = np.concatenate(pieces)
    return out


def drift(d_out, start):
    """Largest minus smallest reading of a constant capacitor, each the mean of a block of conversions."""
    values = d_out[start:]
    values = values[~np.isnan(values)]
    blocks = len(values) // BLOCK
    if blocks < 2:
        raise StudyError("fewer than two blocks to compare")
    means = values[:blocks * BLOCK].reshape(blocks, BLOCK).mean(axis=1)
    return float(means.max() - means.min())


def centre(kit, corner="tt", seed=SEED):
    """Apparent drift of a constant capacitor under three events, for each scheme, in LSB."""
    design = kit.design
    top = design["range_pf"]
    small = 1.0
    converter = kit.converter(corner)
    results = {}

    # One register runs through each study, as on chip
    dither = lfsr.bits(4 * SETTLE)

    # C_SENSE steps from 5 pF to 1 pF
    first = _segment(converter, top, dither[:SETTLE], None, seed)
    second = _segment(converter, small, dither[SETTLE:2 * SETTLE], first.end, seed + 1)
    record = concatenate([first, second])
    outputs = _backends(converter, record, top)
    results["C_SENSE 5 pF to 1 pF"] = {name: drift(value, SETTLE) for name, value in outputs.items()}

    # The phi3 frequency drifts by 5 % at constant K_VCO
    ramp = 2 * SETTLE
    scale = np.concatenate((np.ones(SETTLE), np.linspace(1.0, 1.05, ramp), np.full(SETTLE, 1.05)))
    record = _segment(converter, top, dither[:len(scale)], None, seed + 2, f3_scale=scale)
    outputs = _backends(converter, record, top)
    results["phi3 frequency +5 %"] = {name: drift(value, SETTLE) for name, value in outputs.items()}

    # Trim code one step up between measurements
    code = kit.sizing["corners"][corner]["startup_code"]
    other = code + 1 if code < 2 ** kit.sizing["trim"]["bits"] - 1 else code - 1
    first = _segment(converter, top, dither[:SETTLE], None, seed + 3)
    second = _segment(kit.converter(corner, other), top, dither[SETTLE:2 * SETTLE], first.end, seed + 4)
    record = concatenate([first, second])
    ratio = kit.units(other) / kit.units(code)
    outputs = _backends(converter, record, top, events=[(SETTLE, ratio)])
    results[f"trim code {code} to {other}"] = {name: drift(value, SETTLE // 2) for name, value in outputs.items()}
    return results


# EQUATION (1)

def equation_residual(converter, c_sense_pf, v_sense=None, seed=SEED):
    """Convert the capacitors once, with the LFSR dither, and return the equation (1) residual."""
    count = len(c_sense_pf)
    record = run(converter, c_sense_pf, v_sense=v_sense, dither=lfsr.bits(count), seed=seed)
    return residual(record)


def residual(record):
    """Largest difference between d_out and equation (1) over a record, G_D 25 % above and 20 % below G_A."""
    _checked(record, "equation (1)")
    worst = 0.0
    for ratio in (1.25, 0.8):
        g_d = ratio * float(np.median(record.g_a))
        d_out = calibration.combine(record.d1, record.d2, record.r_n, g_d, record.d2_0)
        expected = calibration.equation_1(record.u, record.q1, record.q2, record.q2_start, record.r_n,
                                          record.g_a, g_d)
        difference = np.abs(d_out - expected)
        if not np.all(np.isfinite(difference)):
            raise StudyError("equation (1): a difference is not finite")
        worst = max(worst, float(difference.max()))
    return worst
