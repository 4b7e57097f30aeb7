from dataclasses import dataclass, replace

import numpy as np

from kawcap import fields
from kawcap.model.converter import Converter

LFSR_STAGES = 20

CONVERTER_FIELDS = ("bits", "c_sense_min_pf", "c_sense_max_pf", "c_ref_pf", "period_ns", "phi3_ns", "osr",
                    "stages", "window_offset", "lfsr_stages", "comparator_offset_mv", "snr_db", "range_pf",
                    "quantization_share", "cap_matching_pct_um", "cap_density_ff_um2")
WHOLE_FIELDS = ("bits", "osr", "stages", "window_offset", "lfsr_stages")
CORNER_FIELDS = ("vdd", "temp", "startup_code", "advance_levels", "advance_cm_levels", "levels_per_lsb", "lsb_mv")

# The model's LSB at X must equal the sizing's to this relative error
LSB_AGREEMENT = 1e-9

# The converter's phase carries every input over 2^17 to 2^18 conversions, so a change in the last
# bits of the sizing (another processor's device tables) moves a decode edge and, through the G_D
# averages, a printed figure. The model therefore reads each number at this precision.
SIGNIFICANT_DIGITS = 8


class ModelError(ValueError):
    pass


@dataclass
class Kit:
    name: str
    sizing: dict

    @property
    def design(self):
        return self.sizing["converter"]

    @property
    def corners(self):
        return list(self.sizing["corners"])

    @property
    def least_gain(self):
        return self.sizing["least_gain"]

    def units(self, code):
        return self.sizing["trim"]["base_units"] + code

    def converter(self, corner="tt", code=None, ideal=False):
        """The converter at a corner and trim code (the start-up code unless given).

        The advances and G_A at the start-up code come from the sizing. Another code scales the
        phi3 frequency along the sizing's f(code) curve with wiring, and K_VCO by the units' gm,
        which grows with their number, times df/dI along that curve. ideal leaves out the
        comparator offset and the reset noise of X.
        """
        design, point = self.design, self.sizing["corners"][corner]
        levels = 2 * design["stages"]
        phi3_us = design["phi3_ns"] * 1e-3
        base = self._base(corner, ideal)
        lsb = float(base.lsb_v(design["c_sense_max_pf"]))
        kvco = point["levels_per_lsb"] / (levels * phi3_us * lsb)
        f3 = base.f3_mhz
        start = point["startup_code"]
        if code is None or code == start:
            return replace(base, kvco_mhz_per_v=kvco)
        curve = self.frequency_curve(corner)
        frequency = curve(self.units(code)) / curve(self.units(start))
        slope = (self.units(code) * curve.deriv()(self.units(code))
                 / (self.units(start) * curve.deriv()(self.units(start))))
        return replace(base, f3_mhz=f3 * frequency, kvco_mhz_per_v=kvco * slope)

    def _base(self, corner, ideal=False):
        design, point = self.design, self.sizing["corners"][corner]
        a_cm = point["advance_cm_levels"]
        f3 = (point["advance_levels"] - a_cm) / (2 * design["stages"] * design["phi3_ns"] * 1e-3)
        return Converter(c_unit_ff=self.sizing["dac"]["c_unit_ff"], bits=design["bits"], vref=point["vdd"],
                         c_ref_pf=design["c_ref_pf"], c_par_pf=self.sizing["dac"]["c_par_pf"],
                         c_in_pf=self.sizing["dac"]["c_in_pf"], period_ns=design["period_ns"],
                         phi3_ns=design["phi3_ns"], stages=design["stages"],
                         counter_bits=self.sizing["counter_bits"], window_offset=design["window_offset"],
                         a_cm_levels=a_cm, f3_mhz=f3, kvco_mhz_per_v=1.0,
                         comparator_offset_mv=0.0 if ideal else design["comparator_offset_mv"],
                         temperature_c=None if ideal else point["temp"])

    def check_lsb(self, corner):
        lsb_mv = float(self._base(corner).lsb_v(self.design["c_sense_max_pf"])) * 1000.0
        given = self.sizing["corners"][corner]["lsb_mv"]
        if abs(lsb_mv / given - 1.0) > LSB_AGREEMENT:
            raise ModelError(f"sizing: corner {corner}: LSB {given} mV, but C_u, C_X and VDD give {lsb_mv:.6g} mV")

    def frequency_curve(self, corner):
        """f against enabled units: the quadratic through the sizing's three codes, with wiring."""
        points = self.sizing["corners"][corner]["with_wiring"]["f_code_mhz"]
        units = [self.units(int(code)) for code in points]
        return np.polynomial.Polynomial.fit(units, [points[code] for code in points], 2)


def load(path):
    try:
        return check(fields.load(path))
    except fields.FieldError as error:
        raise ModelError(str(error)) from None


def check(data):
    """The kit model of a sizing, refused with a FieldError or ModelError that names the field."""
    name = fields.field(data, "kit")
    if not isinstance(name, str):
        raise ModelError(f"sizing: kit: {name!r} is not a name")
    for field in CONVERTER_FIELDS:
        if field in WHOLE_FIELDS:
            fields.whole(data, f"converter.{field}", 0)
        else:
            fields.number(data, f"converter.{field}")
    if data["converter"]["stages"] != 7:
        raise ModelError(f"sizing: converter.stages: {data['converter']['stages']}, the decode reads a 7-stage ring")
    if data["converter"]["lfsr_stages"] != LFSR_STAGES:
        raise ModelError(f"sizing: converter.lfsr_stages: {data['converter']['lfsr_stages']}, "
                         f"the model's register has {LFSR_STAGES}")
    fields.whole(data, "counter_bits", 0)
    fields.whole(data, "trim.bits", 1)
    fields.whole(data, "trim.base_units", 1)
    fields.number(data, "least_gain", positive=True)
    for field in ("c_unit_ff", "c_par_pf", "c_in_pf"):
        fields.number(data, f"dac.{field}", least=0)
    corners = fields.field(data, "corners")
    if not isinstance(corners, dict) or "tt" not in corners:
        raise ModelError("sizing: corners: no tt corner")
    for corner in corners:
        for field in CORNER_FIELDS:
            if field == "startup_code":
                fields.whole(data, f"corners.{corner}.{field}", 0)
            elif field == "temp":
                fields.number(data, f"corners.{corner}.{field}")
            else:
                fields.number(data, f"corners.{corner}.{field}", positive=True)
        points = fields.field(data, f"corners.{corner}.with_wiring.f_code_mhz")
        if not isinstance(points, dict) or len(points) != 3:
            raise ModelError(f"sizing: corners.{corner}.with_wiring.f_code_mhz: three codes expected")
        for code in points:
            if not code.isdigit():
                raise ModelError(f"sizing: corners.{corner}.with_wiring.f_code_mhz: code {code!r}")
            fields.number(data, f"corners.{corner}.with_wiring.f_code_mhz.{code}", positive=True)

    # The LSB is checked on the sizing as written, and the model then runs on the rounded copy
    for corner in corners:
        Kit(name, data).check_lsb(corner)
    return Kit(name, rounded(data))


def rounded(value):
    """A copy of a JSON value with every float at SIGNIFICANT_DIGITS."""
    if isinstance(value, float):
        return float(f"{value:.{SIGNIFICANT_DIGITS}g}")
    if isinstance(value, dict):
        return {key: rounded(item) for key, item in value.items()}
    if isinstance(value, list):
        return [rounded(item) for item in value]
    return value
