import math

import pytest

from analytic_table import AnalyticTable
from kawcap.sizing.equations import SizingError
from kawcap.sizing.ring import Ring, Tail, by_width, operating_point

STAGE = {
    "driver_n": {"w": 0.42, "l": 0.15, "flavour": "nmos"},
    "driver_p": {"w": 0.84, "l": 0.15, "flavour": "pmos"},
    "keeper_n": {"w": 0.42, "l": 1.0, "flavour": "nmos"},
    "keeper_p": {"w": 0.42, "l": 1.0, "flavour": "pmos"},
}
SOURCE = {"w": 2.0, "l": 1.0, "flavour": "pmos"}
SWITCH = {"w": 2.0, "l": 0.5, "flavour": "pmos"}


@pytest.fixture(scope="module")
def table():
    return AnalyticTable()


@pytest.fixture(scope="module")
def ring(table):
    return Ring(table, STAGE, 7, 2.5)


def test_node_capacitance_by_hand(ring):
    # per device: w (cdd + cgg + 2 cgd) with cgg = 8 fF/um2 x l, cdd = 1 fF/um, cgd = 0.1 fF/um
    devices = [(0.42, 0.15), (0.84, 0.15), (0.42, 1.0), (0.42, 1.0)]
    hand = 2.5e-15 + sum(w * (1e-15 + 8e-15 * l + 0.2e-15) for w, l in devices)
    assert ring.node_capacitance(0.9) == pytest.approx(hand, rel=1e-9)


def test_frequency_by_hand(table, ring):
    # at a rail V the ring draws C V / t_d with t_d = (C V / 4)(1 / I_rise + 1 / I_fall)
    v = 0.9
    body = 1.8 - v
    rise = 0.84 * (table.id("pmos", 0.15, v, v / 2, body) + table.id("pmos", 0.15, v / 2, v, body)) / 2 \
        - 0.42 * table.id("nmos", 1.0, v / 2, v / 2)
    fall = 0.42 * (table.id("nmos", 0.15, v, v / 2) + table.id("nmos", 0.15, v / 2, v)) / 2 \
        - 0.42 * table.id("pmos", 1.0, v / 2, v / 2, body)
    dynamic = 4 / (1 / rise + 1 / fall)
    leak = 7 * (0.42 * table.id("nmos", 0.15, 0, v) + 0.42 * table.id("nmos", 1.0, 0, v)
                + 0.84 * table.id("pmos", 0.15, 0, v, body) + 0.42 * table.id("pmos", 1.0, 0, v, body))
    frequency, rail = ring.frequency(dynamic + leak)
    assert rail == pytest.approx(v, abs=2e-3)
    assert frequency == pytest.approx(dynamic / (14 * ring.node_capacitance(v) * v), rel=0.01)


def test_frequency_rises_with_current(ring):
    low, _ = ring.frequency(1e-6)
    high, _ = ring.frequency(2e-6)
    assert 1.0 < high / low < 2.0


def test_current_outside_the_rail_range_fails(ring):
    with pytest.raises(SizingError, match="outside the rail currents"):
        ring.frequency(ring.total[-1] * 2)
    with pytest.raises(SizingError, match="outside the rail currents"):
        ring.frequency(ring.total[0] / 2)


def test_operating_point_balances_the_rail(table, ring):
    tail = Tail(table, SOURCE, SWITCH, 1)
    vsg = 0.55
    drop = tail.switch_drop(vsg, 0.8)
    frequency, rail, supplied = operating_point(ring, tail, vsg, 20, 43, 0.1e-6, drop)
    expected = 0.1e-6 + 20 * tail.lsb_current(vsg, rail, drop) + 43 * tail.leak(rail)
    assert supplied == pytest.approx(expected, rel=1e-3)
    assert 0 < drop < 0.1


def test_kvco_by_chain_rule(table, ring):
    # K_VCO = df/dV_SG from two solved points against s f (gm / I_D) I_tail / I at one point
    tail = Tail(table, SOURCE, SWITCH, 1)
    vsg, step, drop = 0.55, 2e-3, 0.02
    up = operating_point(ring, tail, vsg + step, 30, 33, 0.1e-6, drop)[0]
    down = operating_point(ring, tail, vsg - step, 30, 33, 0.1e-6, drop)[0]
    numeric = (up - down) / (2 * step)

    frequency, rail, supplied = operating_point(ring, tail, vsg, 30, 33, 0.1e-6, drop)
    slope = math.log(ring.frequency(supplied * 1.01)[0] / ring.frequency(supplied / 1.01)[0]) / (2 * math.log(1.01))
    vds = 1.8 - rail - drop
    gm = 30 * SOURCE["w"] * table.gm("pmos", 1.0, vsg, vds)
    hand = slope * frequency / supplied * gm
    assert numeric > 0
    assert numeric == pytest.approx(hand, rel=0.05)


class TwoWidths(AnalyticTable):
    """An analytic table with a narrow sweep at 0.4 um that carries half the current per um."""

    def __init__(self):
        super().__init__(flavours=("nmos", "pmos", "nmos_narrow"))
        self.lengths["nmos_narrow"] = [0.15, 1.0]
        self.widths = {"nmos": 1.0, "pmos": 1.0, "nmos_narrow": 0.4}

    def id(self, flavour, l, vgs, vds, vsb=0.0):
        scale = 0.5 if flavour.endswith("_narrow") else 1.0
        return scale * super().id(flavour, l, vgs, vds, vsb)

    def cgg(self, flavour, l, vgs, vds):
        return 2e-15 if flavour.endswith("_narrow") else 1e-15


def test_width_interpolation_by_hand():
    table = TwoWidths()
    wide = table.id("nmos", 0.15, 0.8, 0.9)
    # log-linear in width: at sqrt(0.4) um, halfway in log, the current is 1/sqrt(2) of the wide one
    assert by_width(table, "id", "nmos", 0.15, math.sqrt(0.4), 0.8, 0.9) == pytest.approx(wide / math.sqrt(2))
    assert by_width(table, "cgg", "nmos", 0.15, math.sqrt(0.4), 0.8, 0.9) == pytest.approx(1.5e-15)
    assert by_width(table, "id", "nmos", 0.15, 0.3, 0.8, 0.9) == pytest.approx(wide / 2)
    assert by_width(table, "id", "nmos", 0.15, 2.0, 0.8, 0.9) == pytest.approx(wide)
    # a length the narrow sweep lacks, or a flavour without one, takes the wide sweep
    assert by_width(table, "id", "nmos", 2.0, 0.4, 0.8, 0.9) == pytest.approx(table.id("nmos", 2.0, 0.8, 0.9))
    assert by_width(table, "id", "pmos", 0.15, 0.4, 0.8, 0.9) == pytest.approx(table.id("pmos", 0.15, 0.8, 0.9))
