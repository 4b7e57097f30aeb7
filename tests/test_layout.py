import copy
import json
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from kawcap.layout.cells import PORTS, SizeError, generate
from kawcap.layout.tech import SKY130

SIZES = {
    "kit": "sky130",
    "cells": {
        "ring_stage": {"driver_n": {"w": 0.42, "l": 0.15}, "driver_p": {"w": 0.84, "l": 0.15},
                       "keeper_n": {"w": 0.42, "l": 1.0}, "keeper_p": {"w": 0.42, "l": 1.0}},
        "tail_unit": {"source": {"w": 0.5, "l": 2.0}, "switch": {"w": 0.42, "l": 0.15},
                      "gate_n": {"w": 0.42, "l": 0.15}, "gate_p": {"w": 0.42, "l": 0.15}, "units": 1},
    },
}


def read(path, name):
    layout = db.Layout()
    layout.read(str(path))
    assert [cell.name for cell in layout.top_cells()] == [name]
    return layout, layout.cell(name)


def region(layout, cell, pair):
    return db.Region(cell.begin_shapes_rec(layout.layer(*pair)))


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    return generate(copy.deepcopy(SIZES), tmp_path_factory.mktemp("gds"))


def test_both_cells_are_written(written):
    for name in PORTS:
        path, width, height = written[name]
        layout, cell = read(path, name)
        assert layout.dbu == pytest.approx(0.001)
        assert width > 0 and height > 0


@pytest.mark.parametrize("name", sorted(PORTS))
def test_every_port_is_labelled_on_metal(written, name):
    layout, cell = read(written[name][0], name)
    found = {}
    for metal, pair in SKY130["labels"].items():
        drawn = region(layout, cell, SKY130["layers"][metal])
        for shape in cell.shapes(layout.layer(*pair)).each():
            if shape.is_text():
                point = shape.text.trans.disp
                found[shape.text.string] = drawn.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count() > 0
    assert found == {port: True for port in PORTS[name]}


def test_units_draw_parallel_copies(tmp_path):
    sizes = copy.deepcopy(SIZES)
    sizes["cells"]["tail_unit"]["units"] = 4
    path = generate(sizes, tmp_path)["tail_unit"][0]
    layout, cell = read(path, "tail_unit")
    gates = region(layout, cell, SKY130["layers"]["diff"]) & region(layout, cell, SKY130["layers"]["poly"])
    assert gates.count() == 4 + 2 * 4


def test_missing_size_is_named(tmp_path):
    sizes = copy.deepcopy(SIZES)
    del sizes["cells"]["ring_stage"]["keeper_p"]
    with pytest.raises(SizeError, match=r"cells\.ring_stage\.keeper_p is missing"):
        generate(sizes, tmp_path)
    assert not list(tmp_path.iterdir())


def test_short_gate_is_refused(tmp_path):
    sizes = copy.deepcopy(SIZES)
    sizes["cells"]["tail_unit"]["switch"]["l"] = 0.145
    with pytest.raises(SizeError, match=r"cells\.tail_unit\.switch\.l = 0\.145 um is below the kit minimum of 0\.15 um"):
        generate(sizes, tmp_path)


def test_command_exits_with_the_field(tmp_path):
    sizes = copy.deepcopy(SIZES)
    sizes["cells"]["tail_unit"]["units"] = 0
    request = tmp_path / "sizes.json"
    request.write_text(json.dumps(sizes))
    run = subprocess.run([sys.executable, "-m", "kawcap.layout", str(request), str(tmp_path / "gds")],
                         capture_output=True, text=True, cwd=Path(__file__).parents[1])
    assert run.returncode != 0
    assert "cells.tail_unit.units" in run.stderr


def test_garbled_request_fails(tmp_path):
    request = tmp_path / "sizes.json"
    request.write_text('{"kit": "sky130", "cells": {"ring_stage": ')
    run = subprocess.run([sys.executable, "-m", "kawcap.layout", str(request), str(tmp_path / "gds")],
                         capture_output=True, text=True, cwd=Path(__file__).parents[1])
    assert run.returncode != 0
    assert "cannot read" in run.stderr
    assert not (tmp_path / "gds").exists()
