import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kawcap import kits
from kawcap.devices import Table, TableError, load, tables
from kawcap.kits import KitError, models

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "devices"


def corner(kit_name, name):
    return next(found for found in models.corners(kit_name) if found["name"] == name)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("tables")
    for kit_name in ("sky130", "sg13g2"):
        assert tables.build(kit_name, out, jobs=1, names=["tt"], report=lambda line: None) == 0
    return out


@pytest.fixture(scope="module")
def sky130(built):
    return load("sky130", "tt", built)


@pytest.fixture(scope="module")
def sg13g2(built):
    return load("sg13g2", "tt", built)


def simulate(folder, kit_name, process, temp, body, control):
    kit = kits.get(kit_name)
    text = "\n".join(["* check", *models.header(kit, process), f".temp {temp}", *body, ".control",
                      "set num_threads=1", "set filetype=binary", "set appendwrite", *control, "write out.raw",
                      "quit", ".endc", ".end"]) + "\n"
    tables.run(folder, text, models.spiceinit(kit))
    return tables.read_raw(folder / "out.raw")


def device(kit_name, name, drain, gate, source, bulk, flavour, w, l, fingers=1):
    return models.instance(kits.get(kit_name), name, drain, gate, source, bulk, flavour, w, l, fingers)


def natural_bias(flavour, vgs, vds, vsb, vdd):
    if models.polarity(flavour) > 0:
        source, bulk = 0.3, 0.3 - vsb
        gate, drain = source + vgs, source + vds
    else:
        source, bulk = vdd, vdd + vsb
        gate, drain = source - vgs, source - vds
    return [f"vs s 0 {source}", f"vb b 0 {bulk}", f"vg g 0 {gate}", f"vd d 0 {drain}"]


# SECOND SIMULATIONS
# Natural bias (source off ground, pmos source at the top and body above it) on W = 3 um drawn as three
# fingers of the table's 1 um. A single 3 um finger differs by up to 14 % (3 times for the sky130 hvt
# pmos near threshold), because both kits' models carry narrow-width effects.
OP_POINTS = [
    ("sky130", "nmos", 0.5, 0.75, 1.0, 0.3, 1.8),
    ("sky130", "pmos_hvt", 0.5, 0.8, 1.0, 0.3, 1.8),
    ("sg13g2", "nmos", 0.5, 0.5, 0.6, 0.3, 1.2),
    ("sg13g2", "pmos", 0.5, 0.6, 0.6, 0.3, 1.2),
]


@pytest.mark.parametrize("kit_name, flavour, l, vgs, vds, vsb, vdd", OP_POINTS)
def test_id_scales_with_fingers(built, tmp_path, kit_name, flavour, l, vgs, vds, vsb, vdd):
    body = natural_bias(flavour, vgs, vds, vsb, vdd) + [device(kit_name, "x1", "d", "g", "s", "b", flavour, 3, l,
                                                               fingers=3)]
    plot = simulate(tmp_path, kit_name, "tt", 27, body, ["op"])[0]
    direct = abs(tables.column(plot, "i(vd)")[0]) / 3
    table = load(kit_name, "tt", built).id(flavour, l, vgs, vds, vsb)
    assert table == pytest.approx(direct, rel=0.02, abs=0)


NARROW_POINTS = [
    ("sky130", "nmos", 0.42, 0.15, 0.75, 0.9, 0.0, 1.8),
    ("sky130", "pmos", 0.42, 0.5, 0.8, 0.9, 0.6, 1.8),
    ("sg13g2", "nmos", 0.15, 0.13, 0.5, 0.6, 0.0, 1.2),
    ("sg13g2", "pmos", 0.15, 1.0, 0.6, 0.6, 0.3, 1.2),
]


@pytest.mark.parametrize("kit_name, flavour, w, l, vgs, vds, vsb, vdd", NARROW_POINTS)
def test_narrow_flavour_against_a_narrow_device(built, tmp_path, kit_name, flavour, w, l, vgs, vds, vsb, vdd):
    # the narrow sweep per um against one device of the kit's narrowest width, simulated apart
    body = natural_bias(flavour, vgs, vds, vsb, vdd) + [device(kit_name, "x1", "d", "g", "s", "b", flavour, w, l)]
    plot = simulate(tmp_path, kit_name, "tt", 27, body, ["op"])[0]
    direct = abs(tables.column(plot, "i(vd)")[0]) / w
    table = load(kit_name, "tt", built)
    assert table.id(flavour + "_narrow", l, vgs, vds, vsb) == pytest.approx(direct, rel=0.02, abs=0)


UNIT_POINTS = [
    ("sky130", 2.0, 0.85, 0.9),
    ("sky130", 3.0, 0.95, 1.2),
    ("sg13g2", 2.5, 0.45, 0.6),
]


@pytest.mark.parametrize("kit_name, w, vgs, vds", UNIT_POINTS)
def test_unit_flavour_against_a_device_of_its_width(built, tmp_path, kit_name, w, vgs, vds):
    # the tail's unit sweep per um against one pfet of that width at 0.5 um, simulated apart
    vdd = 1.8 if kit_name == "sky130" else 1.2
    body = natural_bias("pmos", vgs, vds, 0.0, vdd) + [device(kit_name, "x1", "d", "g", "s", "b", "pmos", w, 0.5)]
    plot = simulate(tmp_path, kit_name, "tt", 27, body, ["op"])[0]
    direct = abs(tables.column(plot, "i(vd)")[0]) / w
    table = load(kit_name, "tt", built)
    assert table.id(tables.unit_flavour("pmos", w), 0.5, vgs, vds) == pytest.approx(direct, rel=0.02, abs=0)
    if (kit_name, w) == ("sky130", 2.0):
        # at this weak-inversion drive the 1 um sweep reads 1.9 times the 2 um device's current per um
        assert table.id("pmos", 0.5, vgs, vds) > 1.5 * direct


def test_unit_flavour_names():
    assert tables.unit_flavour("pmos", 2.0) == "pmos_w2" and tables.unit_flavour("pmos", 2.5) == "pmos_w2p5"


@pytest.mark.parametrize("kit_name, flavour, l, vgs, vds", [("sky130", "nmos", 0.15, 0.7, 0.8),
                                                            ("sg13g2", "pmos", 0.13, 0.55, 0.6)])
def test_gm_and_gds_against_finite_differences(built, tmp_path, kit_name, flavour, l, vgs, vds):
    sign = models.polarity(flavour)
    body = [f"vg g 0 {sign * vgs}", f"vd d 0 {sign * vds}",
            device(kit_name, "x1", "d", "g", "0", "0", flavour, 1, l)]
    step = 0.005
    control = [f"dc vg {sign * (vgs - step):.6g} {sign * (vgs + step):.6g} {sign * 2 * step:.6g}", "write out.raw",
               f"alter vg dc={sign * vgs:.6g}",
               f"dc vd {sign * (vds - step):.6g} {sign * (vds + step):.6g} {sign * 2 * step:.6g}"]
    by_gate, by_drain = simulate(tmp_path, kit_name, "tt", 27, body, control)
    gate_current = np.abs(tables.column(by_gate, "i(vd)"))
    drain_current = np.abs(tables.column(by_drain, "i(vd)"))
    table = load(kit_name, "tt", built)
    assert table.gm(flavour, l, vgs, vds) == pytest.approx((gate_current[1] - gate_current[0]) / (2 * step),
                                                           rel=0.02, abs=0)
    # gds comes from the coarse V_DS grid (0.2 V steps here), so it is only held to 10 %
    assert table.gds(flavour, l, vgs, vds) == pytest.approx((drain_current[1] - drain_current[0]) / (2 * step),
                                                            rel=0.10, abs=0)
    assert table.gm_id(flavour, l, vgs, vds) == pytest.approx(
        table.gm(flavour, l, vgs, vds) / table.id(flavour, l, vgs, vds), rel=1e-9, abs=0)


@pytest.mark.parametrize("kit_name, flavour, vdd", [("sky130", "nmos", 1.8), ("sky130", "pmos", 1.8),
                                                    ("sg13g2", "nmos", 1.2), ("sg13g2", "pmos", 1.2)])
def test_capacitances_against_charge_of_a_step(built, tmp_path, kit_name, flavour, vdd):
    # A 10 mV step on one terminal with the others held, and the charge it draws. cgg at strong
    # inversion (V_GS = VDD); cgd and cdd with the device off, where the drain carries no DC current.
    sign = models.polarity(flavour)
    top = 0 if sign > 0 else vdd
    half = round(vdd / 2, 6)
    step = 0.01

    def level(value):
        return top + sign * value

    body = [f"vs s 0 {top}",
            f"vga ga 0 pwl(0 {level(vdd)} 1n {level(vdd)} 1.5n {level(vdd + step)})",
            f"vda da 0 {level(half)}",
            f"vgb gb 0 pwl(0 {level(0)} 1n {level(0)} 1.5n {level(step)})",
            f"vdb db 0 {level(half)}",
            f"vgc gc 0 {level(0)}",
            f"vdc dc 0 pwl(0 {level(half)} 1n {level(half)} 1.5n {level(half + step)})",
            device(kit_name, "xa", "da", "ga", "s", "s", flavour, 1, 1.0),
            device(kit_name, "xb", "db", "gb", "s", "s", flavour, 1, 1.0),
            device(kit_name, "xc", "dc", "gc", "s", "s", flavour, 1, 1.0)]
    plot = simulate(tmp_path, kit_name, "tt", 27, body, ["tran 1p 12n 0 10p"])
    time = tables.column(plot[0], "time")

    # The step also moves the DC current (2e-10 A at V_GS = 0 on sg13g2), so the DC change after the
    # middle of the step is taken out of the charge.
    def charge(name):
        current = tables.column(plot[0], name)
        current = current - current[0]
        return abs(np.trapezoid(current, time) - current[-1] * (time[-1] - 1.25e-9)) / step

    table = load(kit_name, "tt", built)
    assert table.cgg(flavour, 1.0, vdd, half) == pytest.approx(charge("i(vga)"), rel=0.10, abs=0)
    assert table.cgd(flavour, 1.0, 0.0, half) > 0
    assert table.cgd(flavour, 1.0, 0.0, half) == pytest.approx(charge("i(vdb)"), rel=0.10, abs=0)
    assert table.cdd(flavour, 1.0, 0.0, half) == pytest.approx(charge("i(vdc)"), rel=0.10, abs=0)


def test_leakage_against_op_point(built, tmp_path):
    body = ["vg g 0 0", "vd d 0 1.8", device("sky130", "x1", "d", "g", "0", "0", "nmos", 1, 0.15)]
    plot = simulate(tmp_path, "sky130", "tt", 27, body, ["op"])[0]
    assert load("sky130", "tt", built).leak("nmos", 0.15, 1.8) == pytest.approx(
        abs(tables.column(plot, "i(vd)")[0]), rel=0.01, abs=0)


def test_fast_header_matches_combined_library(tmp_path):
    kit = kits.get("sky130")
    body = ["vg g 0 0.9", "vd d 0 1.0", "vgp gp 0 0.9", "vdp dp 0 0.8", "vt t 0 1.8",
            device("sky130", "xn", "d", "g", "0", "0", "nmos", 1, 0.15),
            device("sky130", "xp", "dp", "gp", "t", "t", "pmos_hvt", 1, 0.15),
            ".control", "set num_threads=1", "set filetype=binary", "op", "write out.raw", "quit", ".endc", ".end"]
    fast = ["* fast", *models.header(kit, "tt"), *body]
    full = ["* full", f".lib {kit.model_path()} tt", *body]
    currents = []
    for name, lines in (("fast", fast), ("full", full)):
        tables.run(tmp_path / name, "\n".join(lines) + "\n", models.spiceinit(kit))
        plot = tables.read_raw(tmp_path / name / "out.raw")[0]
        currents.append([tables.column(plot, "i(vd)")[0], tables.column(plot, "i(vdp)")[0]])
    assert abs(currents[0][0]) > 1e-6 and abs(currents[0][1]) > 1e-7
    assert currents[0] == pytest.approx(currents[1], rel=1e-3, abs=0)


# QUERIES ON THE BUILT TABLES
def test_built_table_carries_its_facts(sky130, sg13g2):
    assert {flavour: model for flavour, model in sky130.flavours.items()
            if not flavour.endswith("_narrow") and sky130.widths[flavour] == 1.0} == models.flavours(kits.get("sky130"))
    assert sky130.flavours["pmos_w2p5"] == "sky130_fd_pr__pfet_01v8"
    assert sky130.widths["pmos_w2p5"] == 2.5 and sky130.lengths["pmos_w2p5"] == [0.5]
    assert [sg13g2.widths[name] for name in ("pmos_w2", "pmos_w2p5", "pmos_w3")] == [2.0, 2.5, 3.0]
    assert sky130.flavours["nmos_narrow"] == "sky130_fd_pr__nfet_01v8"
    assert sky130.lengths["pmos_hvt"] == [0.15, 0.25, 0.5, 1.0, 2.0, 4.0]
    assert sky130.lengths["pmos_narrow"] == [0.15, 0.25, 0.5, 1.0]
    assert sky130.widths["nmos_narrow"] == 0.42 and sg13g2.widths["pmos_narrow"] == 0.15
    assert sky130.widths["nmos"] == 1.0
    assert sky130.corner["vdd"] == 1.8 and sky130.corner["process"] == "tt"
    assert sg13g2.lengths["nmos"][0] == 0.13
    assert sg13g2.ngspice.startswith("ngspice-")


def test_length_interpolation_is_log_linear(built, sky130):
    data = json.loads((built / "sky130" / "devices" / "tt.json").read_text())
    # lengths 0.5 and 1 um are indices 2 and 3, V_SB 0, V_DS 0.8 (index 9), V_GS 0.6 (index 60)
    low, high = data["id"]["nmos"][2][0][9][60], data["id"]["nmos"][3][0][9][60]
    assert sky130.id("nmos", math.sqrt(0.5), 0.6, 0.8) == pytest.approx(math.sqrt(low * high), rel=1e-9, abs=0)
    assert sky130.id("nmos", 0.5, 0.6, 0.8) == pytest.approx(low, rel=1e-9, abs=0)
    between = data["id"]["nmos"][2][0][9][61]
    assert sky130.id("nmos", 0.5, 0.605, 0.8) == pytest.approx(math.sqrt(low * between), rel=1e-9, abs=0)


@pytest.mark.parametrize("query", [
    lambda t: t.id("nmos", 0.5, -0.001, 0.8),
    lambda t: t.id("nmos", 0.5, 1.801, 0.8),
    lambda t: t.id("nmos", 0.5, 0.6, 0.024),
    lambda t: t.id("nmos", 0.5, 0.6, 1.801),
    lambda t: t.id("nmos", 0.5, 0.6, 0.8, -0.001),
    lambda t: t.id("nmos", 0.5, 0.6, 0.8, 1.801),
    lambda t: t.id("nmos", 0.149, 0.6, 0.8),
    lambda t: t.id("nmos", 4.01, 0.6, 0.8),
    lambda t: t.gm("pmos", 0.5, 1.801, 0.8),
    lambda t: t.gds("pmos", 0.5, 0.6, 0.024),
    lambda t: t.cgg("nmos", 0.5, -0.001, 0.9),
    lambda t: t.cgg("nmos", 0.5, 1.801, 0.9),
    lambda t: t.cdd("nmos", 0.5, 0.6, 0.049),
    lambda t: t.cgd("nmos", 0.5, 0.6, 1.801),
    lambda t: t.cgd("nmos", 0.149, 0.6, 0.9),
    lambda t: t.vgs_at("nmos", 0.5, 1e-3, 0.8),
    lambda t: t.vgs_at("nmos", 0.5, 1e-20, 0.8),
    lambda t: t.vds_for("nmos", 0.5, 0.6, 1.0),
    lambda t: t.id("nmos_zvt", 0.5, 0.6, 0.8),
])
def test_query_outside_the_table_is_refused(sky130, query):
    with pytest.raises(TableError):
        query(sky130)


def test_grid_edges_are_inside(sky130):
    assert sky130.id("nmos", 0.15, 0.0, 0.025) > 0
    assert sky130.id("nmos", 4.0, 1.8, 1.8, 0.9) > 0
    assert sky130.cgg("pmos", 4.0, 1.8, 1.8) > 0


@pytest.mark.parametrize("flavour, l, vds, vsb", [("nmos", 0.15, 0.8, 0.0), ("pmos", 0.7, 1.3, 0.45),
                                                   ("pmos_hvt", 4.0, 0.1, 0.9)])
def test_vgs_at_inverts_id(sky130, flavour, l, vds, vsb):
    for density in (1e-9, 1e-8, 1e-7):
        vgs = sky130.vgs_at(flavour, l, density, vds, vsb)
        assert sky130.id(flavour, l, vgs, vds, vsb) == pytest.approx(density, rel=1e-6, abs=0)
        assert sky130.gm_id_at(flavour, l, density, vds, vsb) == pytest.approx(
            sky130.gm_id(flavour, l, vgs, vds, vsb), rel=1e-9, abs=0)


def test_vds_for_inverts_id(sky130):
    density = sky130.id("nmos", 0.15, 1.8, 0.3)
    assert sky130.vds_for("nmos", 0.15, 1.8, density) == pytest.approx(0.3, abs=1e-9)
    between = math.sqrt(sky130.id("pmos", 1.0, 1.2, 0.4) * sky130.id("pmos", 1.0, 1.2, 0.5))
    assert sky130.vds_for("pmos", 1.0, 1.2, between) == pytest.approx(0.45, abs=1e-9)
    # below the first V_DS a switch is taken as a resistor from the origin
    first = sky130.id("nmos", 0.15, 1.8, 0.025)
    assert sky130.vds_for("nmos", 0.15, 1.8, first / 4) == pytest.approx(0.025 / 4, rel=1e-9, abs=0)


def test_gm_id_ceiling_of_built_tables(built, sky130, sg13g2):
    # The longer sg13g2 device has the steeper subthreshold slope, both ways round
    short, long = sg13g2.gm_id_max("nmos", 0.13, 0.6), sg13g2.gm_id_max("nmos", 4.0, 0.6)
    assert 20 < short < long < 40
    data = json.loads((built / "sky130" / "devices" / "tt.json").read_text())
    current = np.array(data["id"]["pmos"][5][0][9])
    ratio = np.gradient(np.log(current), np.array(data["grid"]["vgs"]))
    assert sky130.gm_id_max("pmos", 4.0, 0.8) == pytest.approx(ratio[current > 1e-12].max(), rel=1e-9, abs=0)
    assert sky130.gm_id_max("nmos", 1.0, 0.9) < 1 / 0.02585  # below 1/U_T at 27 C


def test_every_flavour_is_built(sky130, sg13g2):
    for table in (sky130, sg13g2):
        for flavour in table.flavours:
            on = table.id(flavour, table.lengths[flavour][0], table.corner["vdd"], table.corner["vdd"])
            assert 1e-6 < on < 1e-3
            assert table.leak(flavour, table.lengths[flavour][-1], table.corner["vdd"]) < on * 1e-3


def test_low_threshold_flavours_are_swept_from_their_shortest_length_to_the_switch_length(sky130):
    # lvtn gates are at least 0.35 um long, and only the VIN switch uses them
    assert sky130.lengths["nmos_lvt"] == [0.35, 0.5]
    assert sky130.lengths["pmos_lvt"] == [0.35, 0.5]
    assert sky130.lengths["nmos"] == [0.15, 0.25, 0.5, 1.0, 2.0, 4.0]
    with pytest.raises(TableError):
        sky130.id("nmos_lvt", 0.25, 0.9, 0.9)


def test_rebuild_is_skipped_when_up_to_date(built):
    lines = []
    assert tables.build("sky130", built, jobs=1, names=["tt"], report=lines.append) == 0
    assert lines == [f"sky130 {'tt':<8} up to date ({built / 'sky130' / 'devices' / 'tt.json'})"]


# HAND-WRITTEN TABLE
@pytest.fixture
def tiny():
    return Table(json.loads((CASES / "tiny.json").read_text()), "tiny.json")


def test_gm_id_max_picks_the_largest_above_the_floor(tiny):
    # nmos L = 1: log I = -40, -27, -25, -20, -19.5, the largest ratio (130 /V) sits below 1e-12 A/um
    assert tiny.gm_id_max("nmos", 1.0, 0.1) == pytest.approx(75.0, rel=1e-6, abs=0)
    # pmos L = 1: log I = -40, -38, -26, -25, -15, the largest at the top of the sweep
    assert tiny.gm_id_max("pmos", 1.0, 0.1) == pytest.approx(100.0, rel=1e-6, abs=0)


def test_hand_interpolation(tiny):
    assert tiny.id("nmos", 2.0, 0.1, 0.1) == pytest.approx(math.exp((-27 - 28) / 2), rel=1e-6, abs=0)
    assert tiny.id("nmos", 1.0, 0.15, 0.15) == pytest.approx(math.exp((-27 - 25) / 2 + 0.125), rel=1e-6, abs=0)
    assert tiny.gm_id("nmos", 1.0, 0.1, 0.1) == pytest.approx(75.0, rel=1e-6, abs=0)
    assert tiny.gm("nmos", 1.0, 0.1, 0.1) == pytest.approx(75.0 * math.exp(-27), rel=1e-6, abs=0)
    # (I(0.2) - I(0.1)) / 0.1 V at V_GS = 0.4, central between 0.1 and 0.3
    expected = (math.exp(-19.0) - math.exp(-19.5)) / 0.2
    assert tiny.gds("nmos", 1.0, 0.4, 0.2) == pytest.approx(expected, rel=1e-6, abs=0)
    assert tiny.cgg("nmos", 2.0, 0.2, 0.2) == pytest.approx((1.6e-15 + 6.4e-15) / 2, rel=1e-9, abs=0)
    assert tiny.cdd("pmos", 1.0, 0.0, 0.3) == pytest.approx(4e-16, rel=1e-9, abs=0)
    assert tiny.cgd("pmos", 4.0, 0.4, 0.1) == pytest.approx(3.6e-15, rel=1e-9, abs=0)
    assert tiny.leak("pmos", 4.0, 0.3) == pytest.approx(math.exp(-29), rel=1e-6, abs=0)


def test_vgs_at_takes_the_highest_crossing(tiny):
    # nmos L = 4 at V_DS = 0.3: log I = -25, -26, -24, ..., so -25.5 is crossed falling and rising
    assert tiny.vgs_at("nmos", 4.0, math.exp(-25.5), 0.3) == pytest.approx(0.125, abs=1e-9)
    assert tiny.vgs_at("nmos", 4.0, math.exp(-24.5), 0.3) == pytest.approx(0.175, abs=1e-9)


def test_vds_for_takes_the_lowest_crossing(tiny):
    # pmos L = 4 at V_GS = 0.4: log I = -21, -19, -20 over V_DS 0.1, 0.2, 0.3
    # -19.5 is crossed rising at 0.175 V and falling at 0.25 V
    assert tiny.vds_for("pmos", 4.0, 0.4, math.exp(-19.5)) == pytest.approx(0.175, abs=1e-9)
    assert tiny.vds_for("pmos", 4.0, 0.4, math.exp(-21) / 2) == pytest.approx(0.05, abs=1e-9)
    with pytest.raises(TableError, match="at most"):
        tiny.vds_for("pmos", 4.0, 0.4, math.exp(-18.9))


@pytest.mark.parametrize("case, message", [("garbled.json", "not a readable table"),
                                           ("truncated.json", "not a readable table"),
                                           ("short_row.json", "truncated"),
                                           ("nan.json", "NaN")])
def test_broken_table_files_are_refused(tmp_path, case, message):
    folder = tmp_path / "sky130" / "devices"
    folder.mkdir(parents=True)
    shutil.copy(CASES / case, folder / "tt.json")
    with pytest.raises(TableError, match=message):
        load("sky130", "tt", tmp_path)


@pytest.mark.parametrize("field, value, message", [("format", 2, "format"), ("kit", "nokit", "kit"),
                                                   ("corner", {"name": "ss_cold"}, "corner"),
                                                   ("id", {"nmos": []}, "id of nmos has shape")])
def test_wrong_table_is_refused(tmp_path, field, value, message):
    data = json.loads((CASES / "tiny.json").read_text())
    data[field] = value
    folder = tmp_path / "sky130" / "devices"
    folder.mkdir(parents=True)
    (folder / "tt.json").write_text(json.dumps(data))
    with pytest.raises(TableError, match=message):
        load("sky130", "tt", tmp_path)


def test_missing_table_and_wrong_names_are_refused(tmp_path):
    with pytest.raises(TableError, match="no device table"):
        load("sky130", "tt", tmp_path)
    folder = tmp_path / "sky130" / "devices"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "tiny.json", folder / "ss_cold.json")
    with pytest.raises(TableError, match="'ss_cold' was asked for"):
        load("sky130", "ss_cold", tmp_path)


def test_unknown_flavour_is_refused(tiny):
    with pytest.raises(TableError, match="unknown flavour 'pmos_hvt'"):
        tiny.id("pmos_hvt", 1.0, 0.1, 0.1)


# BUILDER CHECKS
def synthetic(fall_from, fall_to, vds_index=1, on=1e-5):
    grid = {"vgs": [0.0, 0.3, 0.6, 0.9], "vds": [0.05, 0.1], "vsb": [0.0]}
    current = np.array([[[[1e-12, 1e-10, 1e-8, 1e-6], [1e-12, 1e-10, 1e-8, on]]]])
    current[0, 0, vds_index, 1:3] = [fall_from, fall_to]
    return grid, {"nmos": current}


def test_falling_current_above_the_leakage_floor_fails():
    grid, current = synthetic(1.01e-9, 1.0e-9)
    with pytest.raises(tables.DeviceError, match="falls with V_GS"):
        tables.check(grid, current, {}, 27.0)
    grid, current = synthetic(0.99e-9, 0.98e-9)
    tables.check(grid, current, {}, 27.0)
    grid, current = synthetic(1e-8, 1e-9, vds_index=0)  # V_DS below 0.1 V
    tables.check(grid, current, {}, 27.0)


def test_weak_on_current_or_nan_fails():
    grid, current = synthetic(1e-10, 1e-8, on=0.99e-7)
    with pytest.raises(tables.DeviceError, match="on current"):
        tables.check(grid, current, {}, 27.0)
    grid, current = synthetic(1e-10, 1e-8, on=1.01e-7)
    tables.check(grid, current, {}, 27.0)
    current["nmos"][0, 0, 0, 0] = np.nan
    with pytest.raises(tables.DeviceError, match="NaN"):
        tables.check(grid, current, {}, 27.0)
    grid, current = synthetic(1e-10, 1e-8)
    with pytest.raises(tables.DeviceError, match="NaN"):
        tables.check(grid, current, {"cgg": {"nmos": np.array([np.nan])}}, 27.0)


def test_gm_id_above_thermal_limit_fails():
    # 1/U_T is 38.66 /V at 27 C, so a decade in 59.5 mV is just past it and a decade in 60.5 mV is not
    grid = {"vgs": [0.0, 0.1, 0.2], "vds": [0.1], "vsb": [0.0]}
    for decade_v, fails in ((0.0595, True), (0.0605, False)):
        current = {"nmos": 1e-6 * 10 ** ((np.array([[[[0.0, 0.1, 0.2]]]]) - 0.2) / decade_v)}
        if fails:
            with pytest.raises(tables.DeviceError, match="above 1/U_T"):
                tables.check(grid, current, {}, 27.0)
        else:
            tables.check(grid, current, {}, 27.0)
    # the same slope is allowed at -40 C, where 1/U_T is 49.8 /V, and below 0.1 V of V_DS
    steep = {"nmos": 1e-6 * 10 ** ((np.array([[[[0.0, 0.1, 0.2]]]]) - 0.2) / 0.0595)}
    tables.check(grid, steep, {}, -40.0)
    tables.check(dict(grid, vds=[0.099]), steep, {}, 27.0)


@pytest.fixture(scope="module")
def raw_plots(built):
    folder = built / "sky130" / "devices" / "tt"
    return tables.read_raw(folder / "dc.raw"), tables.read_raw(folder / "ac.raw")


def parse(dc, ac):
    kit = kits.get("sky130")
    return tables.parse(kit, tables.grids(corner("sky130", "tt")), dc, ac, 27.0)


def test_raw_output_parses(raw_plots):
    current, caps = parse(*raw_plots)
    assert current["nmos"].shape == (6, 7, 15, 181)
    assert caps["cgd"]["pmos_hvt"].shape == (6, 3, 19)


def test_missing_column_fails(raw_plots):
    dc, ac = list(raw_plots[0]), raw_plots[1]
    title, flags, names, array = dc[7]
    keep = [index for index, name in enumerate(names) if name != "i(vd3)"]
    dc[7] = (title, flags, [names[index] for index in keep], array[:, keep])
    with pytest.raises(tables.DeviceError, match="no output column"):
        parse(dc, ac)


def test_missing_or_misplaced_plot_fails(raw_plots):
    dc, ac = raw_plots
    with pytest.raises(tables.DeviceError, match="plots"):
        parse(dc[:-1], ac)
    with pytest.raises(tables.DeviceError, match="expected"):
        parse([dc[1], dc[0], *dc[2:]], ac)


def test_nan_in_output_fails(raw_plots):
    dc = list(raw_plots[0])
    title, flags, names, array = dc[20]
    array = array.copy()
    array[5, names.index("i(vd3)")] = np.nan
    dc[20] = (title, flags, names, array)
    with pytest.raises(tables.DeviceError, match="NaN"):
        parse(dc, raw_plots[1])


def test_frequency_dependent_capacitance_fails(raw_plots):
    ac = list(raw_plots[1])
    title, flags, names, array = ac[30]
    array = array.copy()
    column = names.index("i(vg4)")
    array[1, column] = array[1, column].real + 1.03j * array[1, column].imag
    ac[30] = (title, flags, names, array)
    with pytest.raises(tables.DeviceError, match="cgg"):
        parse(raw_plots[0], ac)


def test_truncated_raw_file_fails(built, tmp_path):
    data = (built / "sky130" / "devices" / "tt" / "ac.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[:-100])
    with pytest.raises(tables.DeviceError, match="truncated"):
        tables.read_raw(tmp_path / "cut.raw")
    with pytest.raises(tables.DeviceError, match="no output"):
        tables.read_raw(tmp_path / "none.raw")


def test_ngspice_error_fails(tmp_path):
    with pytest.raises(tables.DeviceError, match="unknown subckt"):
        tables.run(tmp_path, "* bad\nx1 a b 0 0 nomodel\nva a 0 1\nvb b 0 1\n.control\nop\n.endc\n.end\n", [])


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    stale = tmp_path / "sky130" / "devices" / "tt.json"
    stale.parent.mkdir(parents=True)
    stale.write_text("{}")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(tables.DeviceError, match="not on PATH"):
        tables.build_corner(kits.get("sky130"), corner("sky130", "tt"), tmp_path, force=True)
    assert not stale.exists()
    result = subprocess.run([sys.executable, "-m", "kawcap.devices", "--kit", "sky130", "--out", str(tmp_path)],
                            capture_output=True, text=True, env={"PATH": str(tmp_path), "PDK_ROOT": str(
                                kits.get("sky130").root().parent)})
    assert result.returncode != 0 and "ngspice" in result.stderr


def test_unknown_corner_is_refused(tmp_path):
    result = subprocess.run([sys.executable, "-m", "kawcap.devices", "--kit", "sky130", "--out", str(tmp_path),
                             "--corners", "tt,nocorner"], capture_output=True, text=True)
    assert result.returncode != 0 and "nocorner" in result.stderr
    assert not (tmp_path / "sky130").exists()


def test_freshness_in_both_orders(tmp_path):
    older, newer = tmp_path / "older", tmp_path / "newer"
    older.write_text("a")
    newer.write_text("b")
    stamp = older.stat().st_mtime
    os.utime(newer, (stamp + 10, stamp + 10))
    assert tables.fresh(newer, [older])
    assert not tables.fresh(older, [newer])
    assert not tables.fresh(tmp_path / "absent.json", [older])
    with pytest.raises(tables.DeviceError, match="missing"):
        tables.fresh(newer, [tmp_path / "gone.spice"])


# GRIDS AND CORNERS
def test_grids_follow_the_corner():
    low = tables.grids(corner("sky130", "ss_cold"))
    assert low["vds"][-3:] == [1.4, 1.6, 1.62]
    assert low["ac_vgs"][-3:] == [1.5, 1.6, 1.62]
    assert low["ac_vds"] == [0.05, 0.81, 1.62]
    assert len(low["vgs"]) == 163 and low["vgs"][-1] == 1.62
    nominal = tables.grids(corner("sky130", "tt"))
    assert nominal["vds"][-2:] == [1.6, 1.8] and nominal["ac_vgs"][-2:] == [1.7, 1.8]
    high = tables.grids(corner("sg13g2", "ff_hot"))
    assert high["vds"][-3:] == [1.0, 1.2, 1.32]
    with pytest.raises(tables.DeviceError, match="10 mV"):
        tables.grids({"name": "odd", "vdd": 1.625})


def test_corners_in_file_order():
    names = [found["name"] for found in models.corners("sky130")]
    assert names == ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf_cold", "fs_hot"]
    assert corner("sg13g2", "ff_cold")["vdd"] == 1.32 and corner("sg13g2", "ff_cold")["temp"] == -40


@pytest.mark.parametrize("text, message", [
    ("[[corner]]\nname = 'tt'\nprocess = 'tt'\ntemp = 27\n", "missing field 'vdd'"),
    ("[[corner]]\nname = 'tt'\nprocess = 'xx'\nvdd = 1.8\ntemp = 27\n", "process"),
    ("[[corner]]\nname = 'tt'\nprocess = 'tt'\nvdd = '1.8'\ntemp = 27\n", "wrong type"),
    ("kind = 'analog'\n", "no \\[\\[corner\\]\\]"),
    ("[[corner]\nname = 'tt'\n", "not valid TOML"),
])
def test_bad_corner_tables_are_refused(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(KitError, match=message):
        models.corners("sky130", path)
    with pytest.raises(KitError, match="no limits file"):
        models.corners("sky130", tmp_path / "absent.toml")


# MODEL HEADERS
def test_headers_name_the_corner_files():
    sky130 = kits.get("sky130")
    lines = models.header(sky130, "ss")
    assert any(line.endswith("continuous/parameters_fet_ss.spice") for line in lines)
    assert not any("sky130.lib.spice" in line for line in lines)
    sg13g2 = kits.get("sg13g2")
    assert models.header(sg13g2, "fs") == [f".lib {sg13g2.model_path()} mos_fs"]
    files = [path.name for path in models.model_files(sg13g2, "fs")]
    assert {"cornerMOSlv.lib", "sg13g2_moslv_mod.lib", "sg13g2_moslv_parm.lib", "psp103.osdi"} <= set(files)
    with pytest.raises(KitError, match="unknown process"):
        models.header(sky130, "typical")


def test_sg13g2_init_loads_osdi_from_the_kit():
    kit = kits.get("sg13g2")
    lines = models.spiceinit(kit)
    assert any(line.startswith("osdi") and f"{kit.root()}/libs.tech/ngspice/osdi/psp103.osdi" in line
               for line in lines)
    assert not any("$PDK" in line for line in lines)


def test_missing_init_file_fails(tmp_path, monkeypatch):
    (tmp_path / "ihp-sg13g2").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="init file"):
        models.spiceinit(kits.get("sg13g2"))


# THRESHOLD MATCHING
@pytest.mark.parametrize("kit_name, flavour, value", [("sky130", "pmos", 5.856), ("sky130", "pmos_hvt", 5.5),
                                                      ("sky130", "nmos", 3.356), ("sky130", "nmos_lvt", 5.456),
                                                      ("sg13g2", "nmos", 3.9),
                                                      ("sg13g2", "pmos", 2.2)])
def test_vt_matching_read_from_models(kit_name, flavour, value):
    assert models.vt_matching_mv_um(kits.get(kit_name), flavour) == pytest.approx(value, rel=1e-9, abs=0)


def fake_mismatch(tmp_path, monkeypatch, kit_name, text):
    kit = kits.get(kit_name)
    path = tmp_path / kit.pdk / models.MISMATCH[kit_name][0]
    path.parent.mkdir(parents=True)
    if text is not None:
        path.write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return kit


@pytest.mark.parametrize("kit_name, flavour, text, message", [
    ("sky130", "nmos", "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356x-03 ;\n", "unreadable"),
    ("sky130", "pmos", "+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_hvt = 5.5e-03 ;\n", "no threshold mismatch"),
    ("sky130", "nmos", "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 0.2 ;\n", "outside"),
    ("sg13g2", "pmos", ".param sg13g2_lv_pmos_delvto_mm  = 'x'\n", "unreadable"),
    ("sg13g2", "nmos", ".param sg13g2_lv_pmos_delvto_mm  = 0.0022\n", "no threshold mismatch"),
    ("sg13g2", "nmos", None, "missing"),
])
def test_garbled_or_missing_vt_matching_fails(tmp_path, monkeypatch, kit_name, flavour, text, message):
    kit = fake_mismatch(tmp_path, monkeypatch, kit_name, text)
    with pytest.raises(KitError, match=message):
        models.vt_matching_mv_um(kit, flavour)


def test_unknown_flavour_has_no_matching():
    with pytest.raises(KitError, match="unknown flavour"):
        models.vt_matching_mv_um(kits.get("sg13g2"), "pmos_hvt")
