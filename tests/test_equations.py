import math

import pytest

from kawcap.sizing import equations as eq
from kawcap.sizing.equations import SizingError

# SKY130 at tt: 5.5 pF range, 9 bits, 0.47 %um, 2 fF/um2, 2 fF smallest, C_par 5 % of C_DAC
C_UNIT = 1.1 * 5.5 * 1000 / 511  # 11.8395 fF


def test_unit_capacitor_by_hand():
    result = eq.unit_capacitor(5.5, 0.0, 9, 0.47, 2.0, 2.0)
    assert result.result == pytest.approx(11.8395, abs=1e-4)
    assert result.bound == "range bound"
    # sigma of one unit within 0.5 / (3 sqrt(2) sqrt(256)) = 0.7366 %
    assert result.inputs["largest unit sigma"][0] == pytest.approx(0.73657, abs=1e-4)
    assert result.inputs["matching bound"][0] == pytest.approx((0.47 / 0.73657) ** 2 * 2.0, rel=1e-4)


@pytest.mark.parametrize("coefficient, decided", [(1.790, "range bound"), (1.795, "matching bound")])
def test_matching_bound_either_side(coefficient, decided):
    # (1.7921 %um / 0.73657 %)^2 um2 at 2 fF/um2 equals the 11.84 fF range bound
    assert eq.unit_capacitor(5.5, 0.0, 9, coefficient, 2.0, 2.0).bound == decided


def test_smallest_capacitor_decides_a_small_range():
    result = eq.unit_capacitor(0.5, 0.0, 9, 0.47, 2.0, 2.0)
    assert result.bound == "smallest capacitor bound"
    assert result.result == 2.0


def test_lsb_by_hand():
    # C_DAC = 512 C_u = 6.0618 pF, C_X = 6.0618 + 5.5 + 0.3031 = 11.865 pF, G = 0.5109
    result = eq.lsb(C_UNIT, 9, 5.5, 0.0, 0.05 * 512 * C_UNIT / 1000, 0.0, 1.8)
    assert result.inputs["G"][0] == pytest.approx(0.51090, abs=1e-4)
    assert result.result == pytest.approx(1.7961, abs=1e-3)


def test_lsb_follows_supply():
    high = eq.lsb(C_UNIT, 9, 5.5, 0.0, 0.3, 0.0, 1.98).result
    low = eq.lsb(C_UNIT, 9, 5.5, 0.0, 0.3, 0.0, 1.62).result
    assert high / low == pytest.approx(1.98 / 1.62)


def test_x_excursion_by_hand():
    # X falls 5.5 x 1.8 / 11.865 = 0.8344 V at 5.5 pF and an MSB trial lifts it
    # 256 x 11.84 fF x 1.8 / 6.365 pF = 0.8572 V at 0 pF; VCM centres the two.
    equation, vcm = eq.x_excursion(C_UNIT, 9, 0.0, 5.5, 0.0, 0.05 * 512 * C_UNIT / 1000, 0.0, 1.8)
    assert vcm == pytest.approx(0.9 - (0.85716 - 0.83439) / 2, abs=2e-4)
    assert equation.inputs["X lowest"][0] == pytest.approx(vcm - 0.83439, abs=2e-4)
    assert equation.inputs["X highest"][0] == pytest.approx(vcm + 0.85716, abs=2e-4)
    assert equation.result == pytest.approx(54.2, abs=0.2)


def test_x_excursion_just_inside_and_past_the_margin():
    eq.x_excursion(C_UNIT, 9, 0.0, 5.5, 0.0, 0.31, 0.0, 1.8)
    with pytest.raises(SizingError, match="closer than 3 % of VDD"):
        eq.x_excursion(C_UNIT, 9, 0.0, 5.5, 0.0, 0.29, 0.0, 1.8)


def test_x_excursion_with_c_ref_above_the_smallest_sensor():
    # C_REF above C_SENSE lifts X at the start, so the highest X grows
    plain, _ = eq.x_excursion(C_UNIT, 9, 0.0, 5.5, 0.0, 2.0, 0.0, 1.8)
    with_ref, _ = eq.x_excursion(C_UNIT, 9, 0.0, 5.5, 0.5, 2.0, 0.0, 1.8)
    assert with_ref.inputs["X highest"][0] - with_ref.inputs["VCM"][0] > \
        plain.inputs["X highest"][0] - plain.inputs["VCM"][0]


def test_least_gain_by_hand():
    # 5 pF / (2 sqrt(2) 10^(64.2/20)) = 1.090 fF = 0.0921 LSB; sqrt(0.8) of it is 0.0823 LSB,
    # and sqrt(2/12) / (3 G) = 0.0823 gives G = 1.65
    result = eq.least_gain(64.2, 5.0, C_UNIT, 3, 0.8)
    assert result.inputs["allowed rms"][0] == pytest.approx(1.0900, abs=1e-3)
    assert result.result == pytest.approx(1.6526, abs=1e-3)


def test_least_gain_scales_with_osr():
    assert eq.least_gain(64.2, 5.0, C_UNIT, 6, 0.8).result == pytest.approx(1.6526 / 2, abs=1e-3)


def test_window():
    assert eq.window(2, 7, 1) == (56, 84.0)
    assert eq.window(3, 7, 1) == (112, 168.0)


@pytest.mark.parametrize("excursion, closes", [(24.9, True), (25.1, False)])
def test_phase_budget_either_side_of_half_window(excursion, closes):
    # 24.9 + 1.5 + 0.6 + 1 = 28 against W/2 = 28
    budget, terms = eq.phase_budget(excursion, 1.5, 0.6, 1.0, 56)
    assert (budget.result <= 28 + 1e-9) is closes
    assert math.isclose(sum(terms.values()), budget.result)
