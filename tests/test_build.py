import json
import re
import subprocess
from pathlib import Path

import pytest

from kawcap import cli

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "description"


@pytest.mark.parametrize("case", ["unknown_kit.toml", "missing_phi3.toml", "bits_past_limit.toml",
                                  "not_toml.toml", "length_below_kit.toml"])
def test_refused_description_writes_nothing(tmp_path, case):
    out = tmp_path / "out"
    with pytest.raises(SystemExit) as error:
        cli.main(["build", str(CASES / case), "--kit", "sky130", "--out", str(out)])
    assert str(error.value).startswith("kawcap: ")
    assert not out.exists()


def test_kit_outside_description_is_refused(tmp_path):
    out = tmp_path / "out"
    with pytest.raises(SystemExit, match="nokit"):
        cli.main(["build", str(ROOT / "designs" / "cdc.toml"), "--kit", "nokit", "--out", str(out)])
    assert not out.exists()


def devices(netlist):
    found = {}
    for match in re.finditer(r"^x(\w+)\n\+ ([^\n]+)\n\+ (\S+)\n\+ ([^\n]+)", netlist, re.M):
        name, nodes, model, params = match.groups()
        values = dict(re.findall(r"(\w+)='([^']*)'", params))
        found[name] = (nodes.split(), model, float(values["w"]), float(values["l"]), values["m"])
    return found


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    cli.main(["build", str(ROOT / "designs" / "cdc.toml"), "--kit", "sky130", "--out", str(out)])
    return out / "sky130"


def test_build_writes_sizes_netlists_and_layouts(built):
    request = json.loads((built / "sizes.json").read_text())
    assert request["kit"] == "sky130"
    for cell in ("ring_stage", "tail_unit"):
        assert (built / "netlist" / f"{cell}.spice").is_file()
        assert (built / "gds" / f"{cell}.gds").stat().st_size > 0


def test_ring_stage_netlist(built):
    text = (built / "netlist" / "ring_stage.spice").read_text()
    assert re.search(r"\.SUBCKT ring_stage\n\+ VDD VSS RAIL INP INN OUTP OUTN", text)
    found = devices(text)
    assert len(found) == 8
    assert found["mnp"] == (["OUTP", "INP", "VSS", "VSS"], "sky130_fd_pr__nfet_01v8", 0.42, 0.15, "1")
    assert found["mpp"] == (["OUTP", "INP", "RAIL", "VDD"], "sky130_fd_pr__pfet_01v8", 0.84, 0.15, "1")
    assert found["mkpn"] == (["OUTN", "OUTP", "RAIL", "VDD"], "sky130_fd_pr__pfet_01v8", 0.42, 1.0, "1")
    assert found["mknp"] == (["OUTP", "OUTN", "VSS", "VSS"], "sky130_fd_pr__nfet_01v8", 0.42, 1.0, "1")


def test_tail_unit_netlist(built):
    text = (built / "netlist" / "tail_unit.spice").read_text()
    assert re.search(r"\.SUBCKT tail_unit\n\+ VDD VSS T PHI3 TRIM RAIL", text)
    found = devices(text)
    assert len(found) == 6
    assert found["msrc"] == (["MID", "T", "VDD", "VDD"], "sky130_fd_pr__pfet_01v8", 0.5, 2.0, "1")
    assert found["msw"] == (["RAIL", "ENB", "MID", "VDD"], "sky130_fd_pr__pfet_01v8", 0.42, 0.15, "1")
    assert found["mna"][0] == ["ENB", "PHI3", "STACK", "VSS"]
    assert found["mnb"][0] == ["STACK", "TRIM", "VSS", "VSS"]


@pytest.mark.parametrize("text", ['{"kit": "sky130", "cells": {"ring_stage": {}}}',
                                  '{"kit": "nokit", "cells": {}}', '{"kit": '])
def test_generator_fails_on_bad_request(tmp_path, text):
    request = tmp_path / "sizes.json"
    request.write_text(text)
    run = subprocess.run([str(cli.hdl21_python()), "-m", "kawcap.generators", str(request),
                          str(tmp_path / "netlist")], capture_output=True, text=True, cwd=ROOT)
    assert run.returncode != 0
    assert not list((tmp_path / "netlist").glob("*.spice"))
