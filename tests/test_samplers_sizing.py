import math
from types import SimpleNamespace

import pytest

from kawcap.sizing import samplers
from kawcap.sizing.equations import SizingError


def test_offset_area_by_hand():
    # 0.1 level of a 0.49 V rail is 49 mV at 3 sigma; sigma of the pair sqrt(2) * 5.856 / sqrt(WL)
    area, allowed = samplers.offset_area(5.856, 0.49)
    assert allowed == pytest.approx(49.0)
    assert area == pytest.approx((math.sqrt(2) * 5.856 / (49.0 / 3)) ** 2, rel=1e-12)
    assert area == pytest.approx(0.2571, abs=1e-4)


def design(shares):
    """Corners whose keeper current at each length is shares[corner][length] times the writer's."""
    tables = {name: SimpleNamespace(corner={"vdd": 1.8}, name=name) for name in shares}
    kit = SimpleNamespace(w_min_um=0.42, l_min_um=0.15)
    return SimpleNamespace(kit=kit, corners=list(shares), tables=tables)


@pytest.fixture
def currents(monkeypatch):
    def install(shares):
        def drain_current(table, flavour, length, vgs, vds, vsb, width):
            if length == 0.15:
                return 1.0
            return shares[table.name][length]
        monkeypatch.setattr(samplers, "drain_current", drain_current)
    return install


def test_keeper_takes_the_shortest_length_within_the_share(currents):
    shares = {"tt": {0.5: 0.26, 1.0: 0.2, 2.0: 0.1, 4.0: 0.05},
              "ss_cold": {0.5: 0.2, 1.0: 0.1, 2.0: 0.05, 4.0: 0.02}}
    currents(shares)
    assert samplers.keeper_length(design(shares), "n", "p") == (1.0, 0.2)


def test_keeper_share_just_at_the_limit_passes_and_just_past_fails(currents):
    shares = {"tt": {0.5: 0.25, 1.0: 0.1, 2.0: 0.1, 4.0: 0.1}}
    currents(shares)
    assert samplers.keeper_length(design(shares), "n", "p")[0] == 0.5
    shares = {"tt": {0.5: 0.2501, 1.0: 0.1, 2.0: 0.1, 4.0: 0.1}}
    currents(shares)
    assert samplers.keeper_length(design(shares), "n", "p")[0] == 1.0


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_keeper_takes_the_worst_corner_in_either_order(currents, order):
    values = {"a": {0.5: 0.3, 1.0: 0.2, 2.0: 0.1, 4.0: 0.1}, "b": {0.5: 0.1, 1.0: 0.1, 2.0: 0.1, 4.0: 0.1}}
    shares = {name: values[name] for name in order}
    currents(shares)
    assert samplers.keeper_length(design(shares), "n", "p") == (1.0, 0.2)


def test_no_length_within_the_share_is_refused(currents):
    shares = {"tt": {0.5: 0.9, 1.0: 0.8, 2.0: 0.6, 4.0: 0.3}}
    currents(shares)
    with pytest.raises(SizingError, match=r"no length up to 4 um .*\(share 0.30\)"):
        samplers.keeper_length(design(shares), "n", "p")
