import copy
import math
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from kawcap import description, kits
from kawcap import sizing
from kawcap.sizing import core, quantizer
from kawcap.sizing.equations import Equation, SizingError
from kawcap.sizing.ring import Ring, Tail, operating_point

ROOT = Path(__file__).resolve().parent.parent


# REFUSALS

@pytest.mark.parametrize("needed, refused", [(20.39, False), (20.41, True)])
def test_gm_id_target_either_side_of_the_hot_ceiling(needed, refused):
    reason = quantizer.gm_id_refusal(needed, 20.40, "ss_hot", 1.0)
    assert bool(reason) is refused
    if refused:
        assert "above the 125 C table's 20.40 /V" in reason


def result(budget, terms):
    equation, _ = Equation("phase budget", budget, "level", ""), None
    return {"budget": equation, "terms": terms}


@pytest.mark.parametrize("order", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_phase_budget_names_the_failing_corner_in_either_order(order):
    corners = {"tt": result(27.9, {"span excursion": 20.0}),
               "ss_cold": result(28.1, {"span excursion": 22.0, "3 sigma mismatch residue": 5.1})}
    reason = quantizer.budget_refusal({name: corners[name] for name in order}, 56)
    assert reason.startswith("phase budget at ss_cold: 28.10 levels")
    assert "largest term span excursion" in reason


@pytest.mark.parametrize("terms", [{"span excursion": 25.0, "half trim step": 2.0},
                                   {"half trim step": 2.0, "span excursion": 25.0}])
def test_phase_budget_names_the_largest_term_in_either_order(terms):
    assert "largest term span excursion (25.00)" in quantizer.budget_refusal({"tt": result(29.0, terms)}, 56)


def test_phase_budget_at_half_window_passes():
    assert quantizer.budget_refusal({"tt": result(28.0, {"span excursion": 28.0})}, 56) == ""


@pytest.mark.parametrize("gains", [{"tt": 2.7, "ss_hot": 1.954}, {"ss_hot": 1.954, "tt": 2.7}])
def test_least_gain_names_the_weakest_corner_in_either_order(gains):
    assert quantizer.gain_refusal(gains, 1.955).startswith("least gain at ss_hot: G_A 1.954")


def test_least_gain_just_inside_passes():
    assert quantizer.gain_refusal({"tt": 2.7, "ss_hot": 1.956}, 1.955) == ""


# SPECIFICATION INPUT

def limits(tmp_path, text):
    folder = tmp_path / "signoff"
    folder.mkdir()
    (folder / "vco_quantizer_sky130.limits.toml").write_text(text)
    return tmp_path


def test_specification_reads_corners_and_least_gain():
    spec = sizing.specification("sky130")
    assert [corner["name"] for corner in spec["corners"]][:2] == ["tt", "ss_cold"]
    assert spec["least_gain"] == 1.7


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(SizingError, match="no limits file"):
        sizing.specification("sky130", tmp_path)


def test_garbled_limits_file_fails(tmp_path):
    with pytest.raises(SizingError, match="not valid TOML"):
        sizing.specification("sky130", limits(tmp_path, "[[corner]\nname = 'tt'\n"))


def test_limits_without_least_gain_fail(tmp_path):
    text = (ROOT / "signoff" / "vco_quantizer_sky130.limits.toml").read_text().replace('"least_gain"', '"gain"')
    with pytest.raises(SizingError, match="no least_gain row"):
        sizing.specification("sky130", limits(tmp_path, text))


def test_corner_without_span_fails(tmp_path):
    text = (ROOT / "signoff" / "vco_quantizer_sky130.limits.toml").read_text()
    text = text.replace("params = {ibias_scale = 1.0, vres_span_mv = 16}", "params = {ibias_scale = 1.0}")
    with pytest.raises(SizingError, match="tt has no params.vres_span_mv"):
        sizing.specification("sky130", limits(tmp_path, text))


def test_missing_device_tables_fail(tmp_path):
    design = description.load(ROOT / "designs" / "cdc.toml")
    with pytest.raises(SizingError, match="make tables builds them"):
        sizing.size(design, "sky130", tmp_path)


def test_kit_outside_the_description_is_refused(tmp_path):
    design = description.load(ROOT / "designs" / "cdc.toml")
    design["kits"] = ["sky130"]
    with pytest.raises(SizingError, match="'sg13g2' is not in the description's kits"):
        sizing.size(design, "sg13g2", tmp_path)


def test_size_command_refuses_without_writing(tmp_path):
    run = subprocess.run([sys.executable, "-m", "kawcap.cli", "size", str(ROOT / "designs" / "cdc.toml"),
                          "--kit", "sky130", "--build", str(tmp_path)], capture_output=True, text=True, cwd=ROOT)
    assert run.returncode != 0
    assert "kawcap: sizing sky130: device table" in run.stderr
    assert not (tmp_path / "sky130" / "sizing.json").exists()


# TWO CORNERS ON THE KIT'S OWN TABLES
# One corner alone gives the trim no spread to cover, so the weakest corner comes along.

@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    build = tmp_path_factory.mktemp("tables")
    subprocess.run([sys.executable, "-m", "kawcap.devices", "--kit", "sky130", "--out", str(build),
                    "--corners", "tt,ss_hot", "--jobs", "2"], check=True, cwd=ROOT, capture_output=True)
    design = description.load(ROOT / "designs" / "cdc.toml")
    spec = sizing.specification("sky130")
    spec = {**spec, "corners": [corner for corner in spec["corners"] if corner["name"] in ("tt", "ss_hot")]}
    kit = kits.get("sky130")
    tables = sizing.load_tables("sky130", spec["corners"], build)
    return quantizer.Design(design, kit, sizing.facts(kit), tables, spec).run()


def test_typical_sizing_closes(typical):
    assert typical.chosen["counter_bits"] in (2, 3, 4)
    record = typical.result()
    assert record["cells"]["tail_unit"]["units"] >= 1
    assert record["corners"]["tt"]["levels_per_lsb"] >= typical.gain_target


def test_kvco_at_tt_by_hand(typical):
    # K_VCO = s f (gm of the enabled tail) / I, with s = d ln f / d ln I from two ring currents
    plan, result = typical.chosen, typical.chosen["corners"]["tt"]
    table, ring = typical.tables["tt"], typical.rings["tt"]
    source = {"w": plan["width"], "l": plan["length"], "flavour": typical.source}
    tail = Tail(table, source, plan["switch"], plan["units"])
    enabled = plan["base"] + result["startup_code"]
    vsg = result["vsg"]
    frequency, rail, current = operating_point(ring, tail, vsg, enabled, 63 - result["startup_code"],
                                               typical.icm_current("tt"), result["drop"])
    slope = math.log(ring.frequency(current * 1.02)[0] / ring.frequency(current / 1.02)[0]) / (2 * math.log(1.02))
    width = enabled * plan["units"] * plan["width"]
    gm = width * table.gm(typical.source, plan["length"], vsg, 1.8 - rail - result["drop"])
    gds = width * table.gds(typical.source, plan["length"], vsg, 1.8 - rail - result["drop"])
    rail_slope = (ring.rail(current * 1.02) - ring.rail(current / 1.02)) / (2 * math.log(1.02)) / current
    hand = slope * frequency / current * gm / (1 + gds * rail_slope)
    assert result["kvco"] == pytest.approx(hand, rel=0.05)
    # and the gain from it: 14 levels x 100 ns x K_VCO x G_LS in phi3 x LSB, where G_LS in phi3 is
    # G_LS less the plate's settling through the VIN switch
    assert result["g_ls_phi3"] == pytest.approx(plan["g_ls"] * quantizer.settled_share(result["input_tau"], 100e-9))
    assert 0.97 * plan["g_ls"] < result["g_ls_phi3"] < plan["g_ls"]
    assert result["gain"] == pytest.approx(14 * 100e-9 * result["kvco"] * result["g_ls_phi3"] * result["lsb"],
                                           rel=1e-9)


def test_icm_at_tt_by_hand(typical):
    # 3 levels in 233.3 ns is 0.918 MHz; the ring model at I_CM gives it back
    frequency, _ = typical.rings["tt"].frequency(typical.icm_nominal)
    assert frequency == pytest.approx(3.0 / (14 * (1e-6 / 3 - 100e-9)), rel=1e-3)


# WORST-CORNER PICKS

class Ceiling:
    def __init__(self, temp, ceiling):
        self.corner = {"vdd": 1.8, "temp": temp}
        self.ceiling = ceiling

    def gm_id_max(self, flavour, length, vds):
        return self.ceiling


def bare(corners):
    design = quantizer.Design.__new__(quantizer.Design)
    design.corners = [name for name, _ in corners]
    design.corner = {name: {"name": name, "temp": temp, "vdd": 1.8, "params": {"ibias_scale": 1.0}}
                     for name, temp in corners}
    design.levels_per_cycle, design.phi3, design.shifter, design.gain_target = 14, 100e-9, 0.8, 2.0
    return design


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_gm_id_bound_takes_the_neediest_corner_in_either_order(order):
    temps = {"tt": 27.0, "ss_hot": 125.0}
    design = bare([(name, temps[name]) for name in order])
    design.tables = {"tt": Ceiling(27.0, 30.0), "ss_hot": Ceiling(125.0, 20.0)}
    # the same phase and LSB, but ss_hot has the lower log slope, so it needs the larger gm/I_D
    targets = {"tt": {"f_3": 120e6, "slope": 0.9, "lsb": 1.8e-3}, "ss_hot": {"f_3": 120e6, "slope": 0.6, "lsb": 1.8e-3}}
    worst, needed, ceiling = design.gm_id_bound({name: targets[name] for name in order}, 1.0)
    assert worst == "ss_hot"
    assert needed == pytest.approx(2.0 / (14 * 100e-9 * 120e6 * 0.6 * 0.8 * 1.8e-3))
    assert ceiling == 20.0


class Leaky:
    """A ring whose rail current at a given rail is fixed by hand."""

    def __init__(self, at_need):
        self.volts = [0.1, 1.8]
        self.at_need = at_need

    def total_at(self, rail):
        return self.at_need

    def frequency(self, current):
        return 1e6, 0.3


@pytest.mark.parametrize("order", [("tt", "ff_hot"), ("ff_hot", "tt")])
def test_icm_rail_bound_takes_the_leakiest_corner_in_either_order(order, monkeypatch):
    design = bare([(name, 27.0) for name in order])
    design.design = {"vco": {"icm_levels": 3.0}}
    design.rest, design.equations = 233e-9, []
    design.rings = {"tt": Leaky(20e-9), "ff_hot": Leaky(150e-9)}
    monkeypatch.setattr(design, "current_for", lambda name, frequency: 50e-9, raising=False)
    monkeypatch.setattr(design, "restorer_need", lambda name: (0.27, 22.0), raising=False)
    monkeypatch.setattr(design, "icm_current", lambda name: design.icm_nominal, raising=False)
    design.icm()
    assert design.icm_nominal == pytest.approx(150e-9)
    assert design.equations[0].bound == "the restorer's rail at ff_hot"


@pytest.mark.parametrize("rail, refused", [(0.2701, False), (0.2699, True)])
def test_rail_at_icm_either_side_of_the_restorer_need(rail, refused, monkeypatch):
    design = bare([("ff_hot", 125.0)])
    design.design = {"vco": {"icm_levels": 3.0}}
    design.rest, design.equations = 233e-9, []
    ring = Leaky(150e-9)
    monkeypatch.setattr(ring, "frequency", lambda current: (1e6, rail))
    design.rings = {"ff_hot": ring}
    monkeypatch.setattr(design, "current_for", lambda name, frequency: 50e-9, raising=False)
    monkeypatch.setattr(design, "restorer_need", lambda name: (0.27, 22.0), raising=False)
    if refused:
        with pytest.raises(SizingError, match="rail at I_CM at ff_hot: 0.270 V is below the 0.270 V"):
            design.icm()
    else:
        design.icm()


def tail_gates_pf(design):
    """Every tail gate at the typical bias and rail, in pF."""
    plan = design.chosen
    vsg = design.gate_drive("tt", plan["density"], plan["length"])
    vds = 1.8 - plan["targets"]["tt"]["rail"]
    gates = (plan["base"] + 63) * plan["units"] * plan["width"]
    return gates * design.tables["tt"].cgg(design.source, plan["length"], vsg, vds) * 1e12


def test_level_shifter_at_tt_by_hand(typical):
    # C_T is every tail gate at the typical bias plus as much again for wiring (the first pass's
    # share on SKY130); C_F = G_LS / (1 - G_LS) C_T
    plan = typical.chosen
    c_t = tail_gates_pf(typical) * 2.0
    assert plan["c_t"] == pytest.approx(c_t, rel=1e-6)
    assert plan["c_f"] == pytest.approx(c_t * plan["g_ls"] / (1 - plan["g_ls"]), rel=1e-6)
    # C_in is the value the last pass sized with, which the loop holds within 1e-3 of G_LS C_T
    assert plan["c_in"] == pytest.approx(plan["g_ls"] * c_t, rel=1e-3)


def test_edge_charge_at_tt_by_hand(typical):
    # each LSB's drain node (source and switch drains) falls from VDD to the rail plus the switch drop
    plan, result = typical.chosen, typical.chosen["corners"]["tt"]
    table = typical.tables["tt"]
    switch = plan["switch"]
    node = plan["units"] * (plan["width"] * table.cdd("pmos", plan["length"], result["vsg"], 0.05)
                            + switch["w"] * table.cdd(switch["flavour"], switch["l"], 0.0, 0.05))
    middle = plan["targets"]["tt"]["rail"] + result["drop"]
    assert result["edge_charge"] == pytest.approx(node * (1.8 - middle), rel=1e-6)
    assert 0.05e-15 < result["edge_charge"] < 20e-15


def test_ring_supply_at_tt_by_hand(typical):
    # the rail current weighted by the phase lengths of one 333 ns period, plus I_BIAS
    plan, result = typical.chosen, typical.chosen["corners"]["tt"]
    ring, table = typical.rings["tt"], typical.tables["tt"]
    tail = Tail(table, {"w": plan["width"], "l": plan["length"], "flavour": "pmos"}, plan["switch"], plan["units"])
    code, icm = result["startup_code"], typical.icm_current("tt")
    busy = operating_point(ring, tail, result["vsg"], plan["base"] + code, 63 - code, icm, result["drop"])[2]
    idle = operating_point(ring, tail, result["vsg"], 0, plan["base"] + 63, icm, result["drop"])[2]
    assert result["supply"] == pytest.approx((busy * 100 + idle * 233.333) / 333.333 + plan["ibias"], rel=1e-4)


# RING CORE

def test_icm_stack_at_tt_by_hand(typical):
    # the stacks scale one replica device's current, density x width, by stacks over the stack length
    plan = typical.chosen
    unit = plan["density"] * plan["width"]
    stack, stacks = typical.core["bias"]["stack"], typical.core["bias"]["stacks"]
    assert stack * stacks <= 24
    assert typical.icm_drawn == pytest.approx(unit * stacks / stack, rel=1e-12)
    # no set of fewer devices lies between I_CM and 10 % above it
    excess = typical.icm_drawn / typical.icm_nominal - 1
    assert 0 <= excess <= 0.1
    for length in range(1, 25):
        for parallel in range(1, 24 // length + 1):
            if parallel * length < stack * stacks:
                assert not 0 <= unit * parallel / length / typical.icm_nominal - 1 <= 0.1


def stack_design(icm_ua):
    # one replica device carries 1 uA
    added = []
    design = SimpleNamespace(chosen={"density": 1e-6, "width": 1.0}, icm_nominal=icm_ua * 1e-6, add=added.append)
    return design, added


def test_icm_stack_takes_five_devices_just_inside_ten_percent():
    design, added = stack_design(0.2 / 1.099)
    assert core.icm_stack(design)[:2] == (1, 5)
    assert added[0].bound.startswith("fewest replica devices")


def test_icm_stack_just_past_ten_percent_takes_more_devices():
    # 1 of 5 is 10.1 % above, so 2 stacks of 11 (0.09 % above) are the fewest inside
    design, _ = stack_design(0.2 / 1.101)
    assert core.icm_stack(design)[:2] == (2, 11)


def test_icm_stack_never_draws_below_i_cm_when_a_set_lies_above():
    # 1 of 5 lies 2.4 % below, nearer and fewer than 2 of 9, 8.4 % above, which is taken
    assert core.icm_stack(stack_design(0.205)[0])[:2] == (2, 9)


def test_icm_stack_takes_the_nearest_where_none_lies_inside():
    # 0.03 uA needs a stack of 33 for 1 uA devices; 1 of 24, 39 % above, comes nearest
    design, added = stack_design(0.03)
    assert core.icm_stack(design)[:2] == (1, 24)
    assert added[0].bound.startswith("nearest I_CM")


def test_decoupling_by_hand(typical):
    # the start-up code's kick times gm/I_D over 10 % of current, less C_F and C_T, drawn 12 um long
    plan = typical.chosen
    held = (plan["c_f"] + plan["c_t"]) * 1e-12
    needed = max((plan["base"] + result["startup_code"]) * result["t_kick"] * result["gm_id"] / 0.1
                 for result in plan["corners"].values())
    decap = typical.core["bias"]["decap"]
    assert decap["l"] == 12.0
    assert decap["w"] * 12.0 * 2e-15 == pytest.approx(needed - held, abs=0.0051 * 12.0 * 2e-15)
    # and the dip at the start-up code is at most 10 % of the tail current's worth of gate drive
    for name, result in plan["corners"].items():
        assert core.kick_volts(typical, name, result["startup_code"]) * result["gm_id"] <= 0.1 * (1 + 1e-3)


def test_kicked_prediction_lowers_t_by_the_dip(typical):
    # with the dip, the gate drive grows, so every code runs faster, and I_CM is the stacks' own
    bare_figures = typical.ring_check("tt", 2.5)
    kicked = typical.ring_check("tt", 2.5, kicked=True)
    assert (kicked["f_icm_mhz"] > bare_figures["f_icm_mhz"]) == (typical.icm_drawn > typical.icm_nominal)
    for code in ("0", "32", "63"):
        assert kicked["f_code_mhz"][code] > bare_figures["f_code_mhz"][code]


def test_plate_is_drawn_at_c_f(typical):
    plate = typical.core["level_shifter"]["c_f"]
    assert plate["l"] == 12.0
    assert plate["w"] * 12.0 * 2.0 / 1000 == pytest.approx(typical.chosen["c_f"], abs=12.0 * 0.0025 * 2.0 / 1000)


# VIN SWITCH

def test_settled_share_against_hand_figures():
    # tau of 1 ns over 100 ns loses 1 %, and tau equal to phi3 leaves exp(-1)
    assert quantizer.settled_share(1e-9, 100e-9) == pytest.approx(0.99, rel=1e-9)
    assert quantizer.settled_share(100e-9, 100e-9) == pytest.approx(math.exp(-1), rel=1e-9)
    assert quantizer.settled_share(2e-9, 100e-9) < quantizer.settled_share(1e-9, 100e-9)


class SwitchTable:
    width_um = 1.0

    def __init__(self):
        self.asked = []

    def id(self, flavour, length, vgs, vds, vsb=0.0):
        self.asked.append((flavour, length, round(vgs, 6), vds, round(vsb, 6)))
        return {"nmos_lvt": 25e-6, "pmos": 10e-6}[flavour]


def test_switch_resistance_against_a_hand_figure():
    # 25 uA and 10 uA at 25 mV per um: 1 mS x 4 um + 0.4 mS x 6 um = 6.4 mS, 156.25 Ohm
    table = SwitchTable()
    switch = {"n": {"w": 4.0, "l": 0.35, "flavour": "nmos_lvt"}, "p": {"w": 6.0, "l": 0.5, "flavour": "pmos"}}
    assert quantizer.switch_resistance(table, switch, 1.8, 0.8) == pytest.approx(156.25, rel=1e-9)
    # the nfet's gate drive is VDD - VCM over a body VCM below, the pfet's the reverse
    assert table.asked == [("nmos_lvt", 0.35, 1.0, 0.025, 0.8), ("pmos", 0.5, 0.8, 0.025, 1.0)]


def test_input_switch_takes_a_low_threshold_nfet_only_where_the_kit_has_one():
    chosen = core.input_switch({"nmos": 0, "pmos": 0, "nmos_lvt": 0, "pmos_lvt": 0})
    assert chosen["n"]["flavour"] == "nmos_lvt" and chosen["p"]["flavour"] == "pmos"
    assert core.input_switch({"nmos": 0, "pmos": 0})["n"] == {"w": 6.0, "l": 0.5, "flavour": "nmos"}
    with pytest.raises(SizingError, match="VIN switch: the device tables have none of pmos"):
        core.input_switch({"nmos_lvt": 0})


# A SECOND PASS ON DRAWN WIRING

DRAWN = {"pass": 2, "source": "extracted", "netlist": "build/extracted/ring_core.spice", "sha256": "0123456789abcdef",
         "node_ff": 9.0, "node_parts_ff": {"to_other": 2.0, "to_ring": 3.0, "to_complement": 2.0},
         "t_ff": 500.0, "t_plate_ff": 150.0, "rail_ff": 100.0}


@pytest.fixture(scope="module")
def drawn(typical):
    kit = typical.kit
    return quantizer.Design(typical.design, kit, sizing.facts(kit, DRAWN), typical.tables, typical.spec).run()


def test_second_pass_takes_the_drawn_wiring(drawn):
    # C_T is every tail gate plus T's drawn wiring less its share to the plate, which lies in parallel
    # with C_F; the MIM is drawn at C_F less that share
    plan = drawn.chosen
    c_t = tail_gates_pf(drawn) + 0.35
    assert plan["c_t"] == pytest.approx(c_t, rel=1e-6)
    assert drawn.rings["tt"].wiring == pytest.approx(9e-15)
    width = [equation for equation in drawn.equations if equation.name == "C_F width"][0]
    drawn_pf = width.inputs["drawn"][0]
    assert drawn_pf == pytest.approx(plan["c_f"] - 0.15, abs=0.01)


def test_second_pass_names_its_pass_and_netlist(drawn):
    record = [equation for equation in drawn.equations if equation.name == "ring node wiring"][0]
    assert record.result == 9.0
    assert "pass 2" in record.bound and "build/extracted/ring_core.spice" in record.bound
    assert record.inputs["to the complement"] == (2.0, "fF")
    assert drawn.result()["wiring"]["pass"] == 2
    first = [equation for equation in drawn.equations if equation.name == "C_node"][0]
    assert "pass 2" in first.bound


def test_first_pass_names_the_estimate(typical):
    record = [equation for equation in typical.equations if equation.name == "ring node wiring"][0]
    assert record.result == 8.2 and record.bound.startswith("pass 1: the kit's estimate")
    assert typical.result()["wiring"] == {"pass": 1, "source": "estimate", "node_ff": 8.2}


def test_normalized_gain_is_the_ratio_of_the_ring_check(typical):
    check = typical.ring_check("tt", 0.0)
    record = [equation for equation in typical.equations if equation.name == "K_VCO / f" and equation.corner == "tt"][0]
    assert record.result == pytest.approx(check["kvco_mhz_per_v"] / check["f_at_startup_mhz"])
    # the product of its factors stays within the output conductance's few percent of the ratio
    assert record.inputs["product"][0] == pytest.approx(record.result, rel=0.05)


def test_counter_length_two_names_its_weak_inversion_tail(typical):
    reasons = [equation for equation in typical.equations if equation.name == "counter length N"][0].inputs
    assert typical.chosen["counter_bits"] == 3
    assert "the least gain needs gm/I_D" in reasons["N = 2"][0]
    assert "PHI3 edge charge" in reasons["N = 2"][0]


@pytest.mark.parametrize("plate_ff, refused", [(999.0, False), (1000.0, True)])
def test_mim_either_side_of_the_plate_wiring(plate_ff, refused):
    # C_F of 1 pF against 999 and 1000 fF of drawn wiring between T and the plate
    added = []
    design = SimpleNamespace(chosen={"c_f": 1.0}, wiring={"source": "extracted", "t_plate_ff": plate_ff},
                             kit=kits.get("sky130"), snap=lambda value: value, add=added.append)
    if refused:
        with pytest.raises(SizingError, match="exceeds C_F"):
            core.plate_side(design)
    else:
        assert core.plate_side(design) > 0 and added[0].inputs["T to the plate"] == (999.0, "fF")


# UNIT SOURCE

def unit_table():
    widths = {"pmos": 1.0, "pmos_narrow": 0.42, "pmos_w2": 2.0, "pmos_w2p5": 2.5, "pmos_w3": 3.0, "nmos": 1.0}
    lengths = {flavour: [0.15, 0.5, 1.0, 4.0] for flavour in widths}
    lengths.update({"pmos_w2": [0.5], "pmos_w2p5": [0.5], "pmos_w3": [0.5]})
    flavours = {flavour: "nfet" if flavour == "nmos" else "pfet" for flavour in widths}
    return SimpleNamespace(flavours=flavours, widths=widths, lengths=lengths, width_um=1.0)


def unit_design(needed_um, refused=False, settles=True):
    # the LSB needs needed_um at 100 nA/um and scales as one over the density, as a weak-inversion tail does
    design = bare([("tt", 27.0)])
    design.tables = {"tt": unit_table()}
    design.gm_id_bound = lambda targets, length, correction: ("tt", 30.0 if refused else 10.0, 20.0)
    design.density_for = lambda targets, length, correction: 100e-9

    def trim(targets, density, length, width, replica=None):
        lsb = needed_um * (100e-9 / density if settles else 1.0)
        return {"lsb_width": lsb, "replica": replica or 2, "needs": {"tt": 60.0}, "spread": 1.3}

    design.trim = trim
    design.tail_gain = lambda name, target, density, length: (2.0 * (100e-9 / density) ** 0.1, 15.0)
    return design


def test_source_widths_hold_the_unit_sweeps_at_their_length_only():
    design = unit_design(2.0)
    assert design.source_widths(0.5) == [("pmos", 1.0), ("pmos_w2", 2.0), ("pmos_w2p5", 2.5), ("pmos_w3", 3.0)]
    assert design.source_widths(1.0) == [("pmos", 1.0)]


@pytest.mark.parametrize("needed, flavour, width", [(0.9, "pmos", 1.0), (2.0, "pmos_w2", 2.0),
                                                    (2.0001, "pmos_w2p5", 2.5), (2.2, "pmos_w2p5", 2.5)])
def test_unit_source_is_the_narrowest_width_that_holds_the_lsb(needed, flavour, width):
    design = unit_design(needed)
    chosen, why = design.source_device({"tt": {}}, 0.5, {})
    assert why == "" and design.source == flavour
    assert (chosen["width"], chosen["units"]) == (width, 1)
    # the density falls until the LSB is the device exactly
    assert chosen["density"] == pytest.approx(100e-9 * needed / width, rel=1e-4)
    assert chosen["trim"]["lsb_width"] == pytest.approx(width, rel=1e-4)
    assert chosen["needed"] == pytest.approx(needed) and chosen["density_for_gain"] == 100e-9
    assert chosen["gain_after"][1] >= chosen["gain_before"][1]


def test_lsb_wider_than_every_unit_takes_the_fewest_devices():
    # 3.5 um: four of 1 um or two of 2, 2.5 or 3 um; two of 2 um lower the density least
    chosen, _ = unit_design(3.5).source_device({"tt": {}}, 0.5, {})
    assert (chosen["flavour"], chosen["units"]) == ("pmos_w2", 2)
    assert chosen["density"] == pytest.approx(100e-9 * 3.5 / 4.0, rel=1e-4)


def test_unit_source_refused_at_every_width_names_the_gm_id():
    chosen, why = unit_design(2.0, refused=True).source_device({"tt": {}}, 0.5, {})
    assert chosen is None and why.startswith("gm/I_D of 30.00 /V at tt")


def test_unit_source_whose_density_does_not_settle_is_refused():
    chosen, why = unit_design(2.2, settles=False).source_device({"tt": {}}, 0.5, {})
    assert chosen is None and "does not settle" in why


def test_unit_source_and_lsb_mismatch_by_hand(typical):
    plan = typical.chosen
    table = typical.tables["tt"]
    assert table.widths[typical.source] == plan["width"] and plan["units"] == 1
    assert plan["trim"]["lsb_width"] == pytest.approx(plan["width"], rel=1e-3)
    assert plan["ibias"] == pytest.approx(plan["replica"] * plan["width"] * plan["density"], rel=1e-12)
    # one LSB's sigma: gm/I_D times the pfet's sigma(V_T) over the root of its area
    result = plan["corners"]["tt"]
    sigma = result["gm_id"] * typical.facts["vt_matching_mv_um"]["pmos"] / 1000 / math.sqrt(plan["width"] * 0.5)
    assert result["lsb_sigma"] == pytest.approx(sigma, rel=1e-9)
    record = [equation for equation in typical.equations if equation.name == "trim LSB mismatch"
              and equation.corner == "tt"][0]
    assert record.result == pytest.approx(sigma * 2 * result["half_step"], rel=1e-9)
    assert [equation for equation in typical.equations if equation.name == "unit source"][0].result == plan["width"]


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_unit_source_names_the_weakest_gain_in_either_order(order):
    design = unit_design(2.2)
    design.corners = list(order)
    design.tables = {name: unit_table() for name in order}
    design.tail_gain = lambda name, target, density, length: ((1.9 if name == "ss_hot" else 2.7) * 100e-9 / density,
                                                              15.0)
    chosen, _ = design.source_device({name: {} for name in order}, 0.5, {})
    assert chosen["gain_before"] == ("ss_hot", pytest.approx(1.9))
    assert chosen["gain_after"] == ("ss_hot", pytest.approx(1.9 * 2.5 / 2.2, rel=1e-3))
