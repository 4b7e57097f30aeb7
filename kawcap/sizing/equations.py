import math
from dataclasses import dataclass, field


class SizingError(ValueError):
    pass


@dataclass
class Equation:
    name: str
    result: float
    unit: str
    bound: str  # what decided the result
    inputs: dict = field(default_factory=dict)  # name: (value, unit)
    corner: str = ""

    def row(self):
        given = ", ".join(f"{name} {format_value(value)} {unit}".rstrip()
                          for name, (value, unit) in self.inputs.items())
        return self.name, self.corner, f"{format_value(self.result)} {self.unit}".rstrip(), self.bound, given

    def record(self):
        return {"name": self.name, "corner": self.corner, "result": self.result, "unit": self.unit,
                "bound": self.bound, "inputs": {name: {"value": value, "unit": unit}
                                                for name, (value, unit) in self.inputs.items()}}


def format_value(value):
    if isinstance(value, str):
        return value
    if isinstance(value, int):
        return str(value)
    if value == 0 or 1e-3 <= abs(value) < 1e5:
        return f"{value:.4g}"
    return f"{value:.3e}"


# DAC UNIT CAPACITOR

def unit_capacitor(c_sense_max_pf, c_ref_pf, bits, matching_pct_um, density_ff_um2, smallest_ff):
    """C_u as the largest of the range, matching and smallest-capacitor bounds, in fF."""
    steps = 2 ** bits - 1
    range_ff = 1.1 * (c_sense_max_pf - c_ref_pf) * 1000.0 / steps

    # Mid-code DNL: the MSB against the other units, a pair of half arrays, each of
    # 2^(B-1) units whose one-capacitor sigma is read from the kit; 3 sigma within 0.5 LSB.
    sigma_unit = 0.5 / (3.0 * math.sqrt(2.0) * math.sqrt(2 ** (bits - 1)))
    area_um2 = (matching_pct_um / 100.0 / sigma_unit) ** 2
    matching_ff = area_um2 * density_ff_um2

    bounds = {"range": range_ff, "matching": matching_ff, "smallest capacitor": smallest_ff}
    decided = max(bounds, key=bounds.get)
    return Equation("C_u", bounds[decided], "fF", f"{decided} bound", {
        "range bound": (range_ff, "fF"), "matching bound": (matching_ff, "fF"),
        "smallest capacitor": (smallest_ff, "fF"), "sigma(C)/C per um": (matching_pct_um, "%um"),
        "largest unit sigma": (100.0 * sigma_unit, "%")})


# CHARGE SHARING

def node_x(c_unit_ff, bits, c_sense_pf, c_ref_pf, c_par_pf, c_in_pf):
    """Capacitance of node X in pF: the DAC with its dither unit, the sensor, C_REF, wiring and the quantizer input."""
    c_dac = 2 ** bits * c_unit_ff / 1000.0
    return c_dac, c_dac + c_sense_pf + c_ref_pf + c_par_pf + c_in_pf


def lsb(c_unit_ff, bits, c_sense_max_pf, c_ref_pf, c_par_pf, c_in_pf, vdd, corner=""):
    c_dac, c_x = node_x(c_unit_ff, bits, c_sense_max_pf, c_ref_pf, c_par_pf, c_in_pf)
    gain = c_dac / c_x
    value = gain * vdd / 2 ** bits
    return Equation("LSB at X", value * 1000.0, "mV", "G VREF / 2^B at the largest C_SENSE, VREF = VDD", {
        "C_DAC": (c_dac, "pF"), "C_X": (c_x, "pF"), "G": (gain, ""), "VREF": (vdd, "V")}, corner)


# X EXCURSION

def x_excursion(c_unit_ff, bits, c_sense_min_pf, c_sense_max_pf, c_ref_pf, c_par_pf, c_in_pf, vdd, corner=""):
    """Lowest and highest X over the sensing range and every trial, with VCM chosen to centre them."""
    lows, highs = [], []
    for c_sense in (c_sense_min_pf, c_sense_max_pf):
        _, c_x = node_x(c_unit_ff, bits, c_sense, c_ref_pf, c_par_pf, c_in_pf)
        start = -(c_sense - c_ref_pf) * vdd / c_x
        lows.append(start)
        highs.append(start + 2 ** (bits - 1) * c_unit_ff / 1000.0 * vdd / c_x)
    below, above = min(lows), max(highs)
    vcm = vdd / 2.0 - (below + above) / 2.0
    margin = min(vcm + below, vdd - (vcm + above))
    least = 0.03 * vdd
    equation = Equation("X margin to the rails", margin * 1000.0, "mV",
                        f"at least 3 % of VDD ({least * 1000.0:.1f} mV)", {
                            "X lowest": (vcm + below, "V"), "X highest": (vcm + above, "V"),
                            "VCM": (vcm, "V"), "VCM / VDD": (vcm / vdd, "")}, corner)
    if margin < least:
        raise SizingError(f"X excursion at {corner or 'VDD ' + format(vdd, 'g')}: X comes "
                          f"{margin * 1000.0:.1f} mV from a rail, closer than 3 % of VDD "
                          f"({least * 1000.0:.1f} mV)")
    return equation, vcm


# LEAST GAIN

def least_gain(snr_db, range_pf, c_unit_ff, osr, quantization_share):
    """G_A for which the telescoped OSR mean, sqrt(2/12) / (OSR G_A) LSB rms, fits its share of the target noise."""
    sigma_ff = range_pf * 1000.0 / (2.0 * math.sqrt(2.0) * 10 ** (snr_db / 20.0))
    sigma_lsb = sigma_ff / c_unit_ff
    quantization_lsb = math.sqrt(quantization_share) * sigma_lsb
    gain = math.sqrt(2.0 / 12.0) / (osr * quantization_lsb)
    return Equation("least gain", gain, "level/LSB", "target SNR at the OSR", {
        "SNR": (snr_db, "dB"), "range": (range_pf, "pF"), "allowed rms": (sigma_ff, "fF"),
        "allowed rms in LSB": (sigma_lsb, "LSB"), "quantization share": (quantization_share, ""),
        "quantization rms": (quantization_lsb, "LSB"), "OSR": (osr, "")})


# DECODE WINDOW

def window(counter_bits, stages, offset):
    levels = 2 * stages * 2 ** counter_bits
    return levels, (offset + 0.5) * levels


def phase_budget(excursion, half_step, mismatch, margin, window_levels, corner=""):
    """span excursion + half a trim step + 3 sigma mismatch residue + margin against W/2, in levels."""
    terms = {"span excursion": excursion, "half trim step": half_step,
             "3 sigma mismatch residue": mismatch, "margin": margin}
    total = sum(terms.values())
    return Equation("phase budget", total, "level", f"at most W/2 = {window_levels / 2:g}",
                    {name: (value, "level") for name, value in terms.items()}, corner), terms
