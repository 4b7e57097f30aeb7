import json
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from kawcap import cli

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sizing"


@pytest.mark.parametrize("case", ["garbled.json", "nokit.json", "not_finite.json", "above_drawable.json",
                                  "below_minimum.json", "units_fraction.json", "no_trim.json",
                                  "hvt_on_sg13g2.json", "missing.json"])
def test_refused_sizing_writes_nothing(tmp_path, case):
    out = tmp_path / "out"
    with pytest.raises(SystemExit) as error:
        cli.main(["build", str(CASES / case), "--out", str(out)])
    assert str(error.value).startswith("kawcap: ")
    assert not out.exists()


def test_hvt_refusal_names_the_field(tmp_path):
    with pytest.raises(SystemExit, match=r"cells\.tail_unit\.switch\.flavour: 'pmos_hvt' is not a flavour of sg13g2"):
        cli.main(["build", str(CASES / "hvt_on_sg13g2.json"), "--out", str(tmp_path / "out")])


def subcircuit(netlist, name):
    found = re.search(rf"^\.SUBCKT {name}\n\+ ([^\n]+)\n(.*?)^\.ENDS", netlist, re.M | re.S)
    assert found, name
    return found.group(1).split(), found.group(2)


def devices(netlist, name):
    found = {}
    body = subcircuit(netlist, name)[1]
    for match in re.finditer(r"^x(\w+)\n\+ ([^\n]+)\n\+ (\S+)\n\+ ([^\n]+)", body, re.M):
        instance, nodes, model, params = match.groups()
        values = dict(re.findall(r"(\w+)='([^']*)'", params))
        found[instance] = (nodes.split(), model, values.get("w"), values.get("l"), values.get("m"))
    return found


def instances(netlist, name):
    body = subcircuit(netlist, name)[1]
    return {instance: (nodes.split(), cell) for instance, nodes, cell
            in re.findall(r"^x(\w+)\n\+ ([^\n]+)\n\+ (\w+)\n\* No parameters", body, re.M)}


def build(sizing, out):
    cli.main(["build", str(sizing), "--out", str(out)])


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    build(CASES / "sky130.json", out)
    return out / "sky130"


@pytest.fixture(scope="module")
def built_sg13g2(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    build(CASES / "sg13g2.json", out)
    return out / "sg13g2"


def netlist(folder, cell):
    return (folder / "netlist" / f"{cell}.spice").read_text()


def test_build_writes_sizes_netlists_and_layouts(built):
    sizing = json.loads((built / "cells.json").read_text())
    assert sizing["kit"] == "sky130"
    assert sizing["cells"]["tail_unit"]["switch"] == {"w": 0.42, "l": 0.5, "flavour": "pmos_hvt"}
    drawn = ["bias", "cycle_counter", "level_shifter", "phase_sampler", "restorer", "ring_core", "ring_stage",
             "tail_unit"]
    for cell in drawn + ["ring_check"]:
        assert (built / "netlist" / f"{cell}.spice").is_file()
    assert sorted(path.name for path in (built / "gds").iterdir()) == [f"{cell}.gds" for cell in drawn]
    for cell in drawn:
        assert (built / "gds" / f"{cell}.gds").stat().st_size > 0


def test_mim_is_written_top_plate_first_in_um(built):
    text = netlist(built, "level_shifter")
    found = re.search(r"xxcf\s*\n\+ (\S+) (\S+)\s*\n\+ sky130_fd_pr__cap_mim_m3_1\s*\n\+ w='([\d.]+)' l='([\d.]+)'",
                      text)
    assert found and found.groups() == ("T", "PLATE", "8.0", "8.0")
    assert "mf=" not in text


def test_sg13g2_build_writes_netlists_only(tmp_path, capfd):
    build(CASES / "sg13g2.json", tmp_path)
    printed = capfd.readouterr().out
    assert "sg13g2: layouts are not drawn for this kit yet" in printed
    for cell in ("ring_stage", "tail_unit", "ring_check"):
        assert re.search(rf"netlist \S+/{cell}\.spice by vlsirtools SpiceNetlister \(hdl21 [\d.]+, ihp_hdl21 [\d.]+",
                         printed)
    assert sorted(path.name for path in (tmp_path / "sg13g2").iterdir()) == ["cells.json", "netlist"]


def test_ring_stage_netlist(built):
    text = netlist(built, "ring_stage")
    found = devices(text, "ring_stage")
    assert subcircuit(text, "ring_stage")[0] == ["VDD", "VSS", "RAIL", "INP", "INN", "OUTP", "OUTN"]
    assert len(found) == 8
    assert found["mnp"] == (["OUTP", "INP", "VSS", "VSS"], "sky130_fd_pr__nfet_01v8", "0.42", "0.15", "1")
    assert found["mpp"] == (["OUTP", "INP", "RAIL", "VDD"], "sky130_fd_pr__pfet_01v8", "0.84", "0.15", "1")
    assert found["mkpn"] == (["OUTN", "OUTP", "RAIL", "VDD"], "sky130_fd_pr__pfet_01v8", "0.42", "1", "1")
    assert found["mknp"] == (["OUTP", "OUTN", "VSS", "VSS"], "sky130_fd_pr__nfet_01v8", "0.42", "1", "1")


def test_tail_unit_netlist(built):
    text = netlist(built, "tail_unit")
    found = devices(text, "tail_unit")
    assert subcircuit(text, "tail_unit")[0] == ["VDD", "VSS", "T", "PHI3", "TRIM", "RAIL"]
    assert len(found) == 6
    assert found["msrc"] == (["MID", "T", "VDD", "VDD"], "sky130_fd_pr__pfet_01v8", "0.5", "2", "1")
    assert found["msw"] == (["RAIL", "ENB", "MID", "VDD"], "sky130_fd_pr__pfet_01v8_hvt", "0.42", "0.5", "1")
    assert found["mna"][0] == ["ENB", "PHI3", "STACK", "VSS"]
    assert found["mnb"][0] == ["STACK", "TRIM", "VSS", "VSS"]
    assert found["mpa"][0] == ["ENB", "PHI3", "VDD", "VDD"]
    assert found["mpb"][0] == ["ENB", "TRIM", "VDD", "VDD"]


def test_sky130_multiplies_by_m_only(built):
    # LVS multiplies by m, so mult must stay 1 whatever the unit count
    text = netlist(built, "ring_check")
    assert set(re.findall(r"mult='([^']*)'", text)) == {"1"}


def test_sg13g2_netlists(built_sg13g2):
    found = devices(netlist(built_sg13g2, "ring_stage"), "ring_stage")
    assert found["mnp"] == (["OUTP", "INP", "VSS", "VSS"], "sg13_lv_nmos", "0.3u", "0.13u", "1")
    assert found["mpp"] == (["OUTP", "INP", "RAIL", "VDD"], "sg13_lv_pmos", "0.6u", "0.13u", "1")
    assert found["mkpn"] == (["OUTN", "OUTP", "RAIL", "VDD"], "sg13_lv_pmos", "0.3u", "1u", "1")
    found = devices(netlist(built_sg13g2, "tail_unit"), "tail_unit")
    assert found["msw"] == (["RAIL", "ENB", "MID", "VDD"], "sg13_lv_pmos", "0.3u", "1u", "1")
    assert found["msrc"] == (["MID", "T", "VDD", "VDD"], "sg13_lv_pmos", "0.5u", "2u", "1")
    assert {model for _, model, *_ in found.values()} == {"sg13_lv_nmos", "sg13_lv_pmos"}


# The units of a bit share one switch of their summed width, in fingers of at most 13 um on SKY130
# (its layout's widest device) and of any width on SG13G2, which has no layout yet.
SHARED_SWITCHES = {
    "sky130": {40: ("8.4", "2"), 32: ("6.72", "2"), 16: ("6.72", "1"), 8: ("3.36", "1"), 4: ("1.68", "1"),
               2: ("0.84", "1"), 1: ("0.42", "1")},
    "sg13g2": {40: ("12u", "1"), 32: ("9.6u", "1"), 16: ("4.8u", "1"), 8: ("2.4u", "1"), 4: ("1.2u", "1"),
               2: ("0.6u", "1"), 1: ("0.3u", "1")},
}


@pytest.mark.parametrize("kit, switch", [("sky130", "sky130_fd_pr__pfet_01v8_hvt"), ("sg13g2", "sg13_lv_pmos")])
def test_unit_count_is_m_on_both_kits(built, built_sg13g2, kit, switch):
    folder = {"sky130": built, "sg13g2": built_sg13g2}[kit]
    text = netlist(folder, "ring_check")
    alone = devices(netlist(folder, "tail_unit"), "tail_unit")["msw"]
    for units, (width, fingers) in SHARED_SWITCHES[kit].items():
        found = devices(text, f"tail_unit_x{units}")
        assert found["msrc"][4] == str(units)
        assert found["msw"][1:] == (switch, width, alone[3], fingers)
        assert {found[name][4] for name in ("mpa", "mpb", "mna", "mnb")} == {"1"}


def test_ring_check(built):
    text = netlist(built, "ring_check")
    ports = ["VDD", "VSS", "T", "PHI3", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "TRIM5", "RAIL",
             "OUT0P", "OUT0N", "OUT1P", "OUT1N", "OUT2P", "OUT2N", "OUT3P", "OUT3N", "OUT4P", "OUT4N",
             "OUT5P", "OUT5N", "OUT6P", "OUT6N"]
    assert subcircuit(text, "ring_check")[0] == ports
    assert re.findall(r"^\.SUBCKT (\w+)", text, re.M) == [
        "ring_stage", "tail_unit_x40", "tail_unit_x1", "tail_unit_x2", "tail_unit_x4", "tail_unit_x8",
        "tail_unit_x16", "tail_unit_x32", "ring_check"]

    found = instances(text, "ring_check")
    assert len(found) == 14
    for stage in range(7):
        before = (stage - 1) % 7
        assert found[f"stage{stage}"] == (["VDD", "VSS", "RAIL", f"OUT{before}P", f"OUT{before}N",
                                           f"OUT{stage}P", f"OUT{stage}N"], "ring_stage")
    assert found["base"] == (["VDD", "VSS", "T", "PHI3", "VDD", "RAIL"], "tail_unit_x40")
    for bit in range(6):
        assert found[f"trim{bit}"] == (["VDD", "VSS", "T", "PHI3", f"TRIM{bit}", "RAIL"], f"tail_unit_x{2 ** bit}")

    # 7 stages of 8 devices and 7 tails of 6, with 40 + 63 source and switch units
    counts = {name: len(devices(text, name)) for name in re.findall(r"^\.SUBCKT (\w+)", text, re.M)}
    assert counts["ring_stage"] == 8 and counts["ring_check"] == 0
    assert sum(counts[cell] for _, cell in found.values()) == 7 * 8 + 7 * 6
    units = sum(int(devices(text, cell)["msrc"][4]) for name, (_, cell) in found.items() if cell != "ring_stage")
    assert units == 40 + 63


def test_netlister_is_named(tmp_path, capfd):
    build(CASES / "sky130.json", tmp_path)
    printed = capfd.readouterr().out
    for cell in ("ring_stage", "tail_unit", "ring_check"):
        assert re.search(rf"netlist \S+/{cell}\.spice by vlsirtools SpiceNetlister \(hdl21 [\d.]+, sky130_hdl21 [\d.]+",
                         printed)
    assert "layout " in printed


def test_snapped_size_is_the_same_in_every_view(tmp_path):
    data = json.loads((CASES / "sky130.json").read_text())
    data["cells"]["ring_stage"]["driver_n"]["w"] = 0.4226
    data["cells"]["ring_stage"]["keeper_n"]["l"] = 1.0013
    sizing = tmp_path / "sizing.json"
    sizing.write_text(json.dumps(data))
    build(sizing, tmp_path / "out")
    folder = tmp_path / "out" / "sky130"

    checked = json.loads((folder / "cells.json").read_text())["cells"]["ring_stage"]
    assert checked["driver_n"] == {"w": 0.425, "l": 0.15, "flavour": "nmos"}
    assert checked["keeper_n"] == {"w": 0.42, "l": 1.0, "flavour": "nmos"}

    found = devices(netlist(folder, "ring_stage"), "ring_stage")
    assert found["mnp"][2:4] == ("0.425", "0.15") and found["mnn"][2:4] == ("0.425", "0.15")
    assert found["mknp"][2:4] == ("0.42", "1") and found["mknn"][2:4] == ("0.42", "1")

    layout = db.Layout()
    layout.read(str(folder / "gds" / "ring_stage.gds"))
    cell = layout.top_cell()
    regions = [db.Region(cell.begin_shapes_rec(layout.layer(*pair))) for pair in ((65, 20), (66, 20))]
    drawn = sorted((gate.bbox().width(), gate.bbox().height()) for gate in (regions[0] & regions[1]).each())
    assert drawn.count((150, 425)) == 2
    assert drawn.count((1000, 420)) == 4


@pytest.mark.parametrize("text", ['{"kit": "sky130", "cells": {"ring_stage": {}}}',
                                  '{"kit": "nokit", "cells": {}}', '{"kit": '])
def test_generator_fails_on_bad_request(tmp_path, text):
    request = tmp_path / "cells.json"
    request.write_text(text)
    run = subprocess.run([str(cli.hdl21_python()), "-m", "kawcap.generators", str(request),
                          str(tmp_path / "netlist")], capture_output=True, text=True, cwd=ROOT)
    assert run.returncode != 0
    assert run.stderr.strip().splitlines()[-1].startswith("generators: ")
    assert not (tmp_path / "netlist").exists()


def test_ring_check_counts_devices_per_lsb(tmp_path):
    # a tail unit of two devices doubles every variant: the base of 40 LSBs holds 80 devices
    sizing = json.loads((CASES / "sky130.json").read_text())
    sizing["cells"]["tail_unit"]["units"] = 2
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(sizing))
    build(path, tmp_path / "out")
    text = netlist(tmp_path / "out" / "sky130", "ring_check")
    found = instances(text, "ring_check")
    assert found["base"][1] == "tail_unit_x80"
    assert [found[f"trim{bit}"][1] for bit in range(6)] == [f"tail_unit_x{2 ** (bit + 1)}" for bit in range(6)]
    assert devices(text, "tail_unit_x80")["msrc"][4] == "80"
