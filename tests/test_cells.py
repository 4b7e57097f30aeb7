import copy
import json
import subprocess
import sys
from pathlib import Path

import pytest

from kawcap import cells, kits

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sizing"


def fixture(kit):
    return json.loads((CASES / f"{kit}.json").read_text())


# REGISTRY

def test_registry_ports():
    sizing = cells.load(CASES / "sky130.json")
    assert cells.ports("ring_stage", sizing) == ["VDD", "VSS", "RAIL", "INP", "INN", "OUTP", "OUTN"]
    assert cells.ports("tail_unit", sizing) == ["VDD", "VSS", "T", "PHI3", "TRIM", "RAIL"]
    assert cells.ports("ring_check", sizing) == (
        ["VDD", "VSS", "T", "PHI3"] + [f"TRIM{bit}" for bit in range(6)] + ["RAIL"]
        + [f"OUT{stage}{side}" for stage in range(7) for side in "PN"])
    assert cells.laid_out() == ["ring_stage", "tail_unit", "bias", "level_shifter", "restorer", "ring_core",
                                "phase_sampler", "cycle_counter"]
    assert cells.laid_out("sg13g2") == ["ring_stage", "tail_unit"]
    assert cells.ports("ring_core", sizing)[:6] == ["VDD", "VSS", "IBIAS", "VCM", "VIN", "PHI3"]
    assert cells.ports("ring_core", sizing)[-4:] == ["OUT6P", "OUT6N", "RAIL", "T"]


def test_device_bodies_are_ports():
    sizing = cells.load(CASES / "sky130.json")
    for name in cells.sized("sky130"):
        cell = cells.CELLS[name]
        ports = set(cells.ports(name, sizing))
        for device in cell.DEVICES:
            assert device.body in ports
            assert device.kind in ("n", "p")


@pytest.mark.parametrize("python, absent", [(sys.executable, "hdl21"),
                                            (ROOT / ".venv-hdl21" / "bin" / "python", "klayout")])
def test_cell_modules_import_in_both_environments(python, absent):
    script = ("import sys\nfrom kawcap import cells\nfrom kawcap.cells import ring_check, ring_core, ring_stage, tail_unit\n"
              f"assert {absent!r} not in sys.modules\nprint(' '.join(sorted(cells.CELLS)))")
    run = subprocess.run([str(python), "-c", script], capture_output=True, text=True, cwd=ROOT)
    assert run.returncode == 0, run.stderr
    assert run.stdout.split() == ["bias", "cycle_counter", "level_shifter", "phase_sampler", "restorer", "ring_check",
                                  "ring_core", "ring_stage", "tail_unit"]


# SAMPLER AND COUNTER

def test_sampler_and_counter_ports_and_device_counts():
    from kawcap.cells import cycle_counter, phase_sampler

    sizing = cells.load(CASES / "sky130.json")
    assert cells.ports("phase_sampler", sizing) == ["VDD", "VSS", "CLKB", "INP", "INN", "Q"]
    assert len(phase_sampler.DEVICES) == 15
    assert cells.ports("cycle_counter", sizing) == (
        ["VDD", "VSS", "CKA", "CKB", "CLK", "CLKB"] + [f"{word}{bit}" for word in ("CA", "CB", "A", "B")
                                                      for bit in range(3)])
    # three clock inverters (CKAN, CKAP, CLKB), 26 devices a bit and 8 a bit for its two count latches
    assert len(cycle_counter.devices(3)) == 3 * 2 + 26 * 3 + 8 * 3 == 108


@pytest.mark.parametrize("bits", [1, 3, 4])
def test_counter_slots_hold_every_device_once(bits):
    from kawcap.cells import cycle_counter

    names = [device.name for device in cycle_counter.devices(bits)]
    placed = [name for pair in cycle_counter.pairs(bits) for name in pair]
    assert len(names) == len(set(names))
    assert sorted(placed) == sorted(names)


def test_counter_slots_pair_one_gate_net():
    from kawcap.cells import cycle_counter

    found = {device.name: device for device in cycle_counter.devices(3)}
    for n, p in cycle_counter.pairs(3):
        assert (found[n].kind, found[p].kind) == ("n", "p")
        assert found[n].gate == found[p].gate or {found[n].gate, found[p].gate} == {"CLK", "CLKB"}


# SIZES

def test_fixtures_are_accepted_and_read_back_unchanged():
    for kit in ("sky130", "sg13g2"):
        sizing = cells.check(fixture(kit))
        assert sizing["kit"] == kit
        assert sizing["trim"] == {"bits": 6, "base_units": 40}
        assert cells.check(copy.deepcopy(sizing)) == sizing


def test_flavour_defaults_to_the_kind():
    sizing = cells.check(fixture("sky130"))
    tail = sizing["cells"]["tail_unit"]
    assert tail["switch"]["flavour"] == "pmos_hvt"
    assert tail["source"]["flavour"] == "pmos"
    assert tail["gate_n"]["flavour"] == "nmos"


@pytest.mark.parametrize("kit, key, least", [("sky130", "w", 0.42), ("sky130", "l", 0.15),
                                             ("sg13g2", "w", 0.15), ("sg13g2", "l", 0.13)])
def test_minimum_is_accepted_and_just_below_refused(kit, key, least):
    data = fixture(kit)
    data["cells"]["ring_stage"]["driver_n"][key] = least
    assert cells.check(data)["cells"]["ring_stage"]["driver_n"][key] == least
    data["cells"]["ring_stage"]["driver_n"][key] = round(least - 0.001, 3)
    with pytest.raises(cells.SizeError, match=rf"cells\.ring_stage\.driver_n\.{key} = .* below the kit minimum "
                                              rf"of {least:g} um"):
        cells.check(data)


@pytest.mark.parametrize("value, snapped", [(0.4224, 0.42), (0.4226, 0.425), (0.4225, 0.425),
                                            (0.4201, 0.42), (1.0013, 1.0), (2.9976, 3.0)])
def test_off_grid_sizes_snap_to_the_nearest_point(value, snapped):
    data = fixture("sky130")
    data["cells"]["ring_stage"]["keeper_p"]["w"] = value
    assert cells.check(data)["cells"]["ring_stage"]["keeper_p"]["w"] == snapped


def test_widest_drawable_size():
    kit = kits.get("sky130")
    assert kit.w_max_um == pytest.approx(13.0)
    data = fixture("sky130")
    data["cells"]["tail_unit"]["source"]["w"] = 13.0
    assert cells.check(data)["cells"]["tail_unit"]["source"]["w"] == 13.0
    data["cells"]["tail_unit"]["source"]["w"] = 13.001
    with pytest.raises(cells.SizeError, match=r"cells\.tail_unit\.source\.w = 13\.001 um is above 13 um, "
                                              r"the widest device the sky130 layout can draw"):
        cells.check(data)


def test_longest_size():
    data = fixture("sg13g2")
    data["cells"]["tail_unit"]["source"]["l"] = 20.0
    cells.check(data)
    data["cells"]["tail_unit"]["source"]["l"] = 20.001
    with pytest.raises(cells.SizeError, match=r"cells\.tail_unit\.source\.l = 20\.001 um is above 20 um"):
        cells.check(data)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "0.5", True, None, [0.5]])
def test_size_that_is_no_finite_number_is_refused(value):
    data = fixture("sky130")
    data["cells"]["tail_unit"]["gate_p"]["l"] = value
    with pytest.raises(cells.SizeError, match=r"cells\.tail_unit\.gate_p\.l must be a finite number"):
        cells.check(data)


@pytest.mark.parametrize("value, accepted", [(1, 1), (2.0, 2), (256, 256), (0, None), (257, None),
                                             (1.5, None), (True, None), ("2", None)])
def test_units(value, accepted):
    data = fixture("sky130")
    data["cells"]["tail_unit"]["units"] = value
    if accepted is None:
        with pytest.raises(cells.SizeError, match=r"cells\.tail_unit\.units"):
            cells.check(data)
    else:
        assert cells.check(data)["cells"]["tail_unit"]["units"] == accepted


def test_trim_bits():
    data = fixture("sky130")
    data["trim"]["bits"] = 10
    assert cells.check(data)["trim"]["bits"] == 10
    for bits in (0, 11):
        data["trim"]["bits"] = bits
        with pytest.raises(cells.SizeError, match=r"trim\.bits"):
            cells.check(data)


def test_hvt_flavour_is_refused_on_sg13g2():
    with pytest.raises(cells.SizeError, match=r"cells\.tail_unit\.switch\.flavour: 'pmos_hvt' is not a flavour "
                                              r"of sg13g2 \(known: nmos, pmos\)"):
        cells.load(CASES / "hvt_on_sg13g2.json")


@pytest.mark.parametrize("flavour", ["lvt", ["pmos"], None])
def test_unknown_flavour_is_refused(flavour):
    data = fixture("sky130")
    data["cells"]["tail_unit"]["switch"]["flavour"] = flavour
    with pytest.raises(cells.SizeError, match=r"cells\.tail_unit\.switch\.flavour"):
        cells.check(data)


@pytest.mark.parametrize("length, refused", [(0.345, True), (0.35, False)])
def test_low_threshold_gate_just_under_its_shortest_length_is_refused(length, refused):
    # lvtn gates are at least 0.35 um long, where other sky130 gates may be 0.15 um
    data = fixture("sky130")
    data["cells"]["level_shifter"]["input_n"] = {"w": 4.0, "l": length, "flavour": "nmos_lvt"}
    if refused:
        with pytest.raises(cells.SizeError, match=r"cells\.level_shifter\.input_n\.l = 0\.345 um is below the "
                                                  r"kit minimum of 0\.35 um"):
            cells.check(data)
    else:
        assert cells.check(data)["cells"]["level_shifter"]["input_n"]["l"] == 0.35


def test_flavour_of_the_wrong_kind_is_refused():
    data = fixture("sky130")
    data["cells"]["ring_stage"]["driver_n"]["flavour"] = "pmos_hvt"
    with pytest.raises(cells.SizeError, match=r"cells\.ring_stage\.driver_n\.flavour: 'pmos_hvt' is a p-channel"):
        cells.check(data)


@pytest.mark.parametrize("change, field", [
    (lambda data: data["cells"]["ring_stage"].pop("keeper_p"), r"cells\.ring_stage\.keeper_p is missing"),
    (lambda data: data["cells"]["ring_stage"]["keeper_p"].pop("l"), r"cells\.ring_stage\.keeper_p\.l is missing"),
    (lambda data: data["cells"]["ring_stage"]["keeper_p"].update(width=1), r"cells\.ring_stage\.keeper_p\.width"),
    (lambda data: data["cells"]["tail_unit"].update(spare={}), r"cells\.tail_unit\.spare"),
    (lambda data: data["cells"].update(comparator={}), r"cells\.comparator is not a known field"),
    (lambda data: data["cells"].pop("tail_unit"), r"cells\.tail_unit is missing"),
    (lambda data: data["cells"].update(ring_stage=[]), r"cells\.ring_stage must be a table"),
    (lambda data: data.pop("kit"), r"kit is missing"),
    (lambda data: data["trim"].pop("base_units"), r"trim\.base_units is missing"),
])
def test_missing_or_unknown_field_is_named(change, field):
    data = fixture("sky130")
    change(data)
    with pytest.raises(cells.SizeError, match=field):
        cells.check(data)


@pytest.mark.parametrize("case, message", [
    ("garbled.json", r"cannot read .*garbled\.json"),
    ("missing.json", r"cannot read .*missing\.json"),
    ("nokit.json", r"kit: unknown kit 'nokit'"),
    ("not_finite.json", r"cells\.tail_unit\.source\.w must be a finite number, not nan"),
    ("above_drawable.json", r"cells\.ring_stage\.driver_p\.w = 13\.005 um is above 13 um"),
    ("below_minimum.json", r"cells\.tail_unit\.switch\.l = 0\.145 um is below the kit minimum of 0\.15 um"),
    ("units_fraction.json", r"cells\.tail_unit\.units must be a whole number"),
    ("no_trim.json", r"trim is missing"),
])
def test_refused_sizing_files(case, message):
    with pytest.raises(cells.SizeError, match=message):
        cells.load(CASES / case)


def test_sizing_that_is_not_an_object_is_refused(tmp_path):
    path = tmp_path / "sizing.json"
    path.write_text("[1, 2]")
    with pytest.raises(cells.SizeError, match="must be a table"):
        cells.load(path)


# RING CORE CELLS

@pytest.mark.parametrize("value, accepted", [(2.0, 2.0), (400.0, 400.0), (1.995, None), (400.005, None),
                                             (20.5261, 20.525)])
def test_capacitor_side(value, accepted):
    data = fixture("sky130")
    data["cells"]["level_shifter"]["c_f"]["w"] = value
    if accepted is None:
        with pytest.raises(cells.SizeError, match=r"cells\.level_shifter\.c_f\.w = .* is outside 2 to 400 um"):
            cells.check(data)
    else:
        assert cells.check(data)["cells"]["level_shifter"]["c_f"]["w"] == accepted


@pytest.mark.parametrize("value, accepted", [(1, 1), (64, 64), (0, None), (65, None), (2.5, None)])
def test_icm_stack_length(value, accepted):
    data = fixture("sky130")
    data["cells"]["bias"]["stack"] = value
    if accepted is None:
        with pytest.raises(cells.SizeError, match=r"cells\.bias\.stack must be a whole number from 1 to 64"):
            cells.check(data)
    else:
        assert cells.check(data)["cells"]["bias"]["stack"] == accepted


@pytest.mark.parametrize("change, field", [
    (lambda data: data["cells"]["level_shifter"].pop("c_f"), r"cells\.level_shifter\.c_f is missing"),
    (lambda data: data["cells"]["level_shifter"]["c_f"].update(area=4), r"cells\.level_shifter\.c_f\.area"),
    (lambda data: data["cells"]["bias"]["decap"].update(w="10"), r"cells\.bias\.decap\.w must be a finite number"),
    (lambda data: data["cells"].pop("restorer"), r"cells\.restorer is missing"),
])
def test_ring_core_sizes_missing_or_garbled(change, field):
    data = fixture("sky130")
    change(data)
    with pytest.raises(cells.SizeError, match=field):
        cells.check(data)


def test_ring_core_cells_are_not_sized_on_sg13g2_yet():
    data = fixture("sg13g2")
    data["cells"]["bias"] = fixture("sky130")["cells"]["bias"]
    with pytest.raises(cells.SizeError, match=r"cells\.bias is not a known field"):
        cells.check(data)


def test_stack_chains_from_vdd_to_the_rail():
    from kawcap.cells import bias

    devices = bias.stack({"stack": 3, "stacks": 2})
    assert [(device.source, device.drain) for device in devices] == [
        ("VDD", "ICM0_1"), ("ICM0_1", "ICM0_2"), ("ICM0_2", "RAIL"), ("VDD", "ICM1_1"), ("ICM1_1", "ICM1_2"),
        ("ICM1_2", "RAIL")]
    assert {device.gate for device in devices} == {"VB"}


def test_ring_core_folds_the_stages_and_enables_the_base_by_en():
    from kawcap.cells import ring_core

    assert ring_core.folded() == [0, 6, 1, 5, 2, 4, 3]
    sizing = cells.check(fixture("sky130"))
    assert ring_core.tails(sizing)[:2] == [("base", 40, "EN"), ("trim0", 1, "TRIM0")]
    assert ring_core.stage_nets(0)["INP"] == "OUT6P"
