import copy
import json
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from kawcap import cells, kits
from kawcap.layout.draw import LayoutError, Rules
from kawcap.layout.gds import write_cells
from kawcap.layout.mos import Mos, Slot
from kawcap.layout.router import Channel, Pin
from kawcap.layout.template import Template

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sizing"
LAYOUT = kits.get("sky130").layout


def sizing(**changes):
    data = json.loads((CASES / "sky130.json").read_text())
    for path, value in changes.items():
        cell, *keys = path.split("__")
        table = data["cells"][cell]
        for key in keys[:-1]:
            table = table[key]
        table[keys[-1]] = value
    return cells.check(data)


def read(path, name):
    layout = db.Layout()
    layout.read(str(path))
    assert [cell.name for cell in layout.top_cells()] == [name]
    return layout, layout.cell(name)


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYOUT["layers"][name])))


def gates(layout, cell):
    return region(layout, cell, "diff") & region(layout, cell, "poly")


@pytest.fixture(scope="module")
def checked():
    return sizing()


@pytest.fixture(scope="module")
def written(checked, tmp_path_factory):
    return write_cells(checked, tmp_path_factory.mktemp("gds"))


def test_both_cells_are_written(written):
    for name in cells.laid_out():
        path, width, height = written[name]
        layout, cell = read(path, name)
        assert layout.dbu == pytest.approx(0.001)
        assert width > 0 and height > 0


@pytest.mark.parametrize("name", cells.laid_out())
def test_every_registry_port_is_labelled_on_metal(checked, written, name):
    layout, cell = read(written[name][0], name)
    found = {}
    for metal, pair in LAYOUT["labels"].items():
        drawn = region(layout, cell, metal)
        for shape in cell.shapes(layout.layer(*pair)).each():
            if shape.is_text():
                point = shape.text.trans.disp
                found[shape.text.string] = drawn.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count() > 0
    assert found == {port: True for port in cells.ports(name, checked)}


def test_units_draw_parallel_sources_and_share_one_switch(tmp_path):
    path = write_cells(sizing(tail_unit__units=4), tmp_path)["tail_unit"][0]
    layout, cell = read(path, "tail_unit")
    # four 0.5 x 2 um sources, one 1.68 x 0.5 um switch and the four gates of the enable NAND
    drawn = sorted((each.bbox().width(), each.bbox().height()) for each in gates(layout, cell).each())
    assert drawn.count((2000, 500)) == 4 and drawn.count((500, 1680)) == 1
    assert len(drawn) == 4 + 1 + 4


def test_a_shared_switch_wider_than_the_row_allows_is_split_evenly(tmp_path):
    # 40 units of 0.42 um make 16.8 um, over the 13 um widest device: two fingers of 8.4 um
    path = write_cells(sizing(tail_unit__units=40), tmp_path)["tail_unit"][0]
    layout, cell = read(path, "tail_unit")
    switches = [each.bbox() for each in gates(layout, cell).each() if each.bbox().height() > 5000]
    assert sorted(box.height() for box in switches) == [8400, 8400]


def test_hvt_switch_is_marked(written):
    layout, cell = read(written["tail_unit"][0], "tail_unit")
    marker = region(layout, cell, "hvtp")
    assert marker.count() == 1
    box = next(marker.each()).bbox()
    switch = [diff.bbox() for diff in region(layout, cell, "diff").each() if diff.bbox().overlaps(box)]
    assert len(switch) == 1

    # 0.42 x 0.5 um switch, hvtp 0.18 um around its diffusion
    gate = [each.bbox() for each in gates(layout, cell).each() if each.bbox().inside(box)]
    assert [(each.width(), each.height()) for each in gate] == [(500, 420)]
    assert (box.left, box.bottom, box.right, box.top) == (switch[0].left - 180, switch[0].bottom - 180,
                                                          switch[0].right + 180, switch[0].top + 180)


def test_neighbouring_hvt_switch_fingers_share_one_marker(tmp_path):
    path = write_cells(sizing(tail_unit__units=40), tmp_path)["tail_unit"][0]
    layout, cell = read(path, "tail_unit")
    marker = region(layout, cell, "hvtp")
    # 40 sources, then the two switch fingers
    assert marker.count() == 1
    assert marker.width_check(380).is_empty()
    assert marker.space_check(380).is_empty()
    switches = [each for each in gates(layout, cell).each() if each.bbox().height() == 8400]
    assert len(switches) == 2
    assert all(marker.interacting(db.Region(each)).count() == 1 for each in switches)
    assert (gates(layout, cell) & marker).count() == 2


def test_standard_switch_has_no_marker(tmp_path):
    path = write_cells(sizing(tail_unit__switch__flavour="pmos"), tmp_path)["tail_unit"][0]
    layout, cell = read(path, "tail_unit")
    assert region(layout, cell, "hvtp").is_empty()


def test_snapped_size_is_drawn(tmp_path):
    checked = sizing(ring_stage__driver_n__w=0.4226, ring_stage__keeper_n__l=1.0013)
    path = write_cells(checked, tmp_path)["ring_stage"][0]
    layout, cell = read(path, "ring_stage")
    drawn = sorted((each.bbox().width(), each.bbox().height()) for each in gates(layout, cell).each())
    # drivers 0.425 x 0.15, keepers 0.42 x 1.0, pfets 0.84 x 0.15 and 0.42 x 1.0
    assert drawn == [(150, 425), (150, 425), (150, 840), (150, 840),
                     (1000, 420), (1000, 420), (1000, 420), (1000, 420)]


def test_widest_size_is_drawn_within_tap_reach(tmp_path):
    widest = kits.get("sky130").w_max_um
    path = write_cells(sizing(tail_unit__source__w=widest), tmp_path)["tail_unit"][0]
    layout, cell = read(path, "tail_unit")
    taps = [each.bbox() for each in region(layout, cell, "tap").each()]
    source = max((each.bbox() for each in region(layout, cell, "diff").each()), key=lambda box: box.height())
    assert source.height() == 13000
    reach = min(max(abs(source.top - tap.bottom), abs(source.bottom - tap.top)) for tap in taps)
    assert reach <= 15000


def test_devices_start_within_the_tap_clearance(written):
    for name in cells.laid_out():
        layout, cell = read(written[name][0], name)
        taps = [each.bbox() for each in region(layout, cell, "tap").each()]
        for diff in region(layout, cell, "diff").each():
            box = diff.bbox()
            assert min(min(abs(box.bottom - tap.top), abs(tap.bottom - box.top)) for tap in taps) <= 2000


def row(rules, outer):
    device = Mos("mp", "p", rules.nm(0.42), rules.nm(0.15), "A", "B", "C", body="VDD")
    return Template(rules, "probe", [Slot(p=device)], ["A", "B", "C"], outer={"p": outer})


def test_tap_clearance_holds_three_outer_tracks():
    # ring_stage uses one
    rules = Rules(LAYOUT)
    row(rules, ["A", "C", "X"]).draw()
    with pytest.raises(LayoutError, match=r"start 2\.04 um above their tap, more than the 2 um the sizing allows"):
        row(rules, ["A", "C", "X", "Y"]).draw()


def test_body_off_the_row_rail_is_refused():
    rules = Rules(LAYOUT)
    device = Mos("mp", "p", rules.nm(0.42), rules.nm(0.15), "A", "B", "C", body="RAIL")
    with pytest.raises(LayoutError, match="mp has its body on RAIL"):
        Template(rules, "probe", [Slot(p=device)], ["A"]).draw()


def test_sg13g2_is_not_drawn(tmp_path):
    checked = cells.load(CASES / "sg13g2.json")
    with pytest.raises(LayoutError, match="sg13g2 has no layout rules"):
        write_cells(checked, tmp_path / "gds")
    assert not (tmp_path / "gds").exists()


def test_command_exits_with_the_field(tmp_path):
    data = json.loads((CASES / "sky130.json").read_text())
    data["cells"]["tail_unit"]["units"] = 0
    request = tmp_path / "cells.json"
    request.write_text(json.dumps(data))
    run = subprocess.run([sys.executable, "-m", "kawcap.layout", str(request), str(tmp_path / "gds")],
                         capture_output=True, text=True, cwd=ROOT)
    assert run.returncode != 0
    assert "cells.tail_unit.units" in run.stderr
    assert not (tmp_path / "gds").exists()


def test_garbled_request_fails(tmp_path):
    request = tmp_path / "cells.json"
    request.write_text('{"kit": "sky130", "cells": {"ring_stage": ')
    run = subprocess.run([sys.executable, "-m", "kawcap.layout", str(request), str(tmp_path / "gds")],
                         capture_output=True, text=True, cwd=ROOT)
    assert run.returncode != 0
    assert "cannot read" in run.stderr
    assert not (tmp_path / "gds").exists()


def test_short_gate_is_refused_before_drawing(tmp_path):
    data = copy.deepcopy(json.loads((CASES / "sky130.json").read_text()))
    data["cells"]["tail_unit"]["switch"]["l"] = 0.145
    with pytest.raises(cells.SizeError, match=r"cells\.tail_unit\.switch\.l = 0\.145 um is below the kit minimum "
                                              r"of 0\.15 um"):
        cells.check(data)


# CHANNEL

def channel(rules, nets):
    """A channel of nfet pins at x um for each net."""
    pins = [Pin(net, rules.nm(x), db.Box()) for net, xs in nets.items() for x in xs]
    return Channel(rules, "probe", pins, [])


@pytest.mark.parametrize("first, second", [("A", "B"), ("B", "A")])
def test_disjoint_nets_share_a_track(first, second):
    # pads reach 0.16 um past their vias and met2 keeps 0.14 um between them
    rules = Rules(LAYOUT)
    assert channel(rules, {first: [0, 1], second: [1.46, 2]}).rows == [[first, second]]
    assert len(channel(rules, {first: [0, 1], second: [1.455, 2]}).rows) == 2


@pytest.mark.parametrize("first, second", [("A", "B"), ("B", "A")])
def test_overlapping_nets_take_two_tracks(first, second):
    rules = Rules(LAYOUT)
    assert sorted(map(sorted, channel(rules, {first: [0, 1.5], second: [0.5, 2]}).rows)) == [["A"], ["B"]]
    assert sorted(map(sorted, channel(rules, {first: [0, 3], second: [1, 2]}).rows)) == [["A"], ["B"]]


def test_through_net_keeps_a_track_of_its_own():
    rules = Rules(LAYOUT)
    pins = [Pin(net, rules.nm(x), db.Box()) for net, x in (("A", 0), ("A", 1), ("B", 3), ("B", 4))]
    assert Channel(rules, "probe", pins, [], through=["B"]).rows == [["B"], ["A"]]


def pairs(rules, count):
    """Short nets M and N in every pair of slots, under one long gate net L."""
    slots = []
    for index in range(count):
        a = Mos(f"ma{index}", "n", rules.nm(0.42), rules.nm(0.15), "VSS", "L", f"M{index}")
        b = Mos(f"mb{index}", "n", rules.nm(0.42), rules.nm(0.15), "VSS", f"M{index}", f"N{index}")
        c = Mos(f"mc{index}", "p", rules.nm(0.84), rules.nm(0.5), "VDD", f"N{index}", "VDD")
        slots += [Slot(n=a), Slot(b, c)]
    return Template(rules, "probe", slots, ["VDD", "VSS", "L"])


def test_short_nets_share_tracks_in_a_row():
    rules = Rules(LAYOUT)
    template = pairs(rules, 6)
    canvas = template.draw()
    # each M wire ends under the pfet gate of its N
    assert template.channel.rows == [["L"], [f"M{index}" for index in range(6)], [f"N{index}" for index in range(6)]]
    tracks = db.Region(canvas.cell.shapes(canvas.layer(LAYOUT["layers"]["met2"])))
    assert tracks.merged().count() == 13
    assert tracks.space_check(rules.space("met2")).is_empty()


def test_crossed_wires_are_refused():
    rules = Rules(LAYOUT)
    size = rules.nm(0.42), rules.nm(0.15)
    slots = [Slot(Mos("mn1", "n", *size, "VSS", "X", "A"), Mos("mp1", "p", *size, "VDD", "X", "B")),
             Slot(Mos("mn2", "n", *size, "VSS", "Y", "B"), Mos("mp2", "p", *size, "VDD", "Y", "A"))]
    with pytest.raises(LayoutError, match="cannot order the tracks of A and B"):
        Template(rules, "probe", slots, ["A", "B"]).draw()


def crossing(rules):
    """A over B at one column, and C apart on the right."""
    size = rules.nm(0.42), rules.nm(0.15)
    return [Slot(Mos("mn1", "n", *size, "VSS", "X", "B"), Mos("mp1", "p", *size, "VDD", "X", "A")),
            Slot(Mos("mn2", "n", *size, "VSS", "B", "C"), Mos("mp2", "p", *size, "VDD", "A", "VDD")),
            Slot(Mos("mn3", "n", *size, "VSS", "C", "VSS"))]


def test_an_ordered_track_list_takes_the_lowest_tracks_as_given():
    rules = Rules(LAYOUT)
    template = Template(rules, "probe", crossing(rules), ["A", "B", "C"], order=[["C"], ["B"]])
    template.draw()
    assert template.channel.rows == [["C"], ["B"], ["A"]]


def test_an_order_that_puts_a_pfet_wire_under_its_nfet_wire_is_refused():
    rules = Rules(LAYOUT)
    with pytest.raises(LayoutError, match="puts A under B"):
        Template(rules, "probe", crossing(rules), ["A", "B", "C"], order=[["A"], ["B"]]).draw()


def test_an_ordered_track_of_overlapping_nets_is_refused():
    rules = Rules(LAYOUT)
    with pytest.raises(LayoutError, match="nets B, C of one ordered track overlap"):
        Template(rules, "probe", crossing(rules), ["A", "B", "C"], order=[["B", "C"]]).draw()


def test_an_order_naming_a_net_without_a_track_is_refused():
    rules = Rules(LAYOUT)
    with pytest.raises(LayoutError, match="names X, which has no track"):
        Template(rules, "probe", crossing(rules), ["A", "B", "C"], order=[["X"]]).draw()


# MIM CAPACITORS

def mim_cell(rules, capacitors, ports=("VDD", "VSS", "IN", "A", "B")):
    n = Mos("mn", "n", rules.nm(0.42), rules.nm(0.15), "VSS", "IN", "A")
    p = Mos("mp", "p", rules.nm(0.84), rules.nm(0.15), "VDD", "IN", "A")
    load = Mos("mc", "p", rules.nm(1.0), rules.nm(1.0), "VDD", "B", "VDD")  # a MOS capacitor on the rail
    pass_gate = Mos("mb", "n", rules.nm(0.42), rules.nm(0.15), "VSS", "A", "B")
    template = Template(rules, "probe", [Slot(n, p), Slot(p=load), Slot(n=pass_gate)], list(ports),
                        capacitors=capacitors)
    canvas = template.draw()
    layers = {name: db.Region(canvas.cell.shapes(canvas.layer(LAYOUT["layers"][name]))).merged()
              for name in ("met2", "via2", "met3", "via3", "met4", "capm")}
    labels = {shape.text.string: shape.text.trans.disp
              for shape in canvas.cell.shapes(canvas.layer(LAYOUT["labels"]["met2"])).each() if shape.is_text()}
    return template, layers, labels


def track_of(layers, labels, net):
    point = labels[net]
    return layers["met2"].interacting(db.Region(db.Box(point, point).enlarged(1, 1)))


def plates(layers):
    """The bottom plate's vias down, and the top plate's, through its strap and island."""
    bottom = layers["met3"].interacting(layers["capm"])
    strap = layers["met4"].interacting(layers["via3"] & layers["capm"])
    island = layers["met3"].interacting(layers["via3"].interacting(strap)) - bottom
    return layers["via2"].interacting(bottom), layers["via2"].interacting(island)


def test_mim_is_drawn_at_its_size_on_its_tracks():
    rules = Rules(LAYOUT)
    template, layers, labels = mim_cell(rules, [("c1", "A", "B", 5.0, 8.0)])
    assert [(box.width(), box.height()) for box in (each.bbox() for each in layers["capm"].each())] == [(5000, 8000)]
    bottom, top = plates(layers)
    assert bottom.count() == 1 and top.count() == 1
    assert track_of(layers, labels, "B").interacting(bottom).count() == 1
    assert track_of(layers, labels, "A").interacting(top).count() == 1
    assert track_of(layers, labels, "A").interacting(bottom).is_empty()
    assert track_of(layers, labels, "B").interacting(top).is_empty()
    assert (layers["capm"] - layers["met3"]).is_empty()


def test_mim_plate_on_a_net_without_pins_gets_a_track():
    rules = Rules(LAYOUT)
    template, layers, labels = mim_cell(rules, [("c1", "X", "B", 2.0, 2.0)], ports=("VDD", "VSS", "IN", "X"))
    assert "X" in template.channel.nets
    _, top = plates(layers)
    assert track_of(layers, labels, "X").interacting(top).count() == 1


def test_mim_on_a_rail_is_refused():
    rules = Rules(LAYOUT)
    with pytest.raises(LayoutError, match="the capacitor c1 needs VSS on a channel track"):
        mim_cell(rules, [("c1", "A", "VSS", 2.0, 2.0)])


def test_mim_bottom_plate_lands_on_the_pfet_rail():
    rules = Rules(LAYOUT)
    template, layers, _ = mim_cell(rules, [("c1", "B", "VDD", 4.0, 3.0)])
    bottom, _ = plates(layers)
    assert bottom.count() == 1
    # the via down sits on the VDD rail
    height = template.height
    centre = next(bottom.each()).bbox().center().y
    assert height - rules.nm(LAYOUT["rail_width"]) <= centre <= height
    with pytest.raises(LayoutError, match="the capacitor c1 needs VDD on a channel track"):
        mim_cell(rules, [("c1", "VDD", "B", 4.0, 3.0)])


# EDGES AND JOINS

def halves(rules, left_edges, right_edges, through=()):
    """Two rows that share nets J and K: an inverter pair on each side."""
    size = rules.nm(0.42), rules.nm(0.15)
    left = [Slot(Mos("mn1", "n", *size, "VSS", "IN", "J"), Mos("mp1", "p", *size, "VDD", "IN", "J")),
            Slot(Mos("mn2", "n", *size, "VSS", "J", "K"), Mos("mp2", "p", *size, "VDD", "J", "K"))]
    right = [Slot(Mos("mn3", "n", *size, "VSS", "K", "OUT"), Mos("mp3", "p", *size, "VDD", "K", "OUT")),
             Slot(Mos("mn4", "n", *size, "VSS", "J", "Z"), Mos("mp4", "p", *size, "VDD", "J", "Z"))]
    return (Template(rules, "probe", left, [], through=through, edges=left_edges),
            Template(rules, "probe", right, [], through=through, edges=right_edges))


@pytest.mark.parametrize("edge, ends", [("left", (0, None)), ("right", (None, "width"))])
def test_edge_net_runs_on_to_its_edge_only(edge, ends):
    rules = Rules(LAYOUT)
    left, _ = halves(rules, {"J": edge}, {})
    _, ports = left.assemble()
    box = ports["J"][1]
    low, high = ends
    if low is not None:
        assert box.left == low and box.right < left.width
    else:
        assert box.right == left.width and box.left > 0


def test_joined_halves_carry_their_nets_across():
    from kawcap.layout.join import Joined

    rules = Rules(LAYOUT)
    left, right = halves(rules, {"J": "right", "K": "right"}, {"J": "left"}, through=["K"])
    canvas = Joined(rules, "probe", left, right, ["J", "K"], ["VDD", "VSS", "IN", "OUT", "Z"]).draw()
    met1 = db.Region(canvas.cell.shapes(canvas.layer(LAYOUT["layers"]["met1"])))
    met2 = db.Region(canvas.cell.shapes(canvas.layer(LAYOUT["layers"]["met2"])))
    assert met1.space_check(rules.space("met1")).is_empty()
    assert met2.space_check(rules.space("met2")).is_empty()
    # the rails are one piece each across the gap
    rails = met1.merged().interacting(db.Region(db.Box(0, 0, canvas.cell.bbox().right, 1)))
    assert rails.count() == 1


def test_join_of_a_net_that_stops_short_fails():
    from kawcap.layout.join import Joined

    rules = Rules(LAYOUT)
    left, right = halves(rules, {"J": "right"}, {"J": "left", "K": "left"})
    with pytest.raises(LayoutError, match="the track of K does not reach the left cell's inner edge"):
        Joined(rules, "probe", left, right, ["J", "K"], ["VDD"]).draw()


def test_join_whose_stubs_cross_in_every_order_is_refused():
    from kawcap.layout.join import Joined

    rules = Rules(LAYOUT)
    left, right = halves(rules, {"J": "right", "K": "right"}, {"J": "left", "K": "left"})
    with pytest.raises(LayoutError, match="the stubs of J, K cross in every order"):
        Joined(rules, "probe", left, right, ["J", "K"], ["VDD"]).draw()


class Stand:
    """A cell that only has its nets' tracks, for the join alone."""

    def __init__(self, width, height, tracks):
        self.width, self.height, self.tracks = width, height, tracks

    def assemble(self):
        from kawcap.layout.draw import Sheet

        return Sheet(), {net: ("met2", db.Box(0, y - 130, self.width, y + 130)) for net, y in self.tracks.items()}


@pytest.mark.parametrize("apart", [305, 0])
def test_join_keeps_a_metal_space_between_the_ends_of_neighbouring_stubs(apart):
    # J's left stub ends one jog before K's right stub begins, at 0.305 um or 0 um below it
    from kawcap.layout.join import Joined

    rules = Rules(LAYOUT)
    left = Stand(20000, 12000, {"J": 5510, "K": 9000})
    right = Stand(10000, 12000, {"J": 2000, "K": 5510 + apart})
    canvas = Joined(rules, "probe", left, right, ["J", "K"], []).draw()
    met2 = db.Region(canvas.cell.shapes(canvas.layer(LAYOUT["layers"]["met2"])))
    assert met2.space_check(rules.space("met2")).is_empty()


# THRESHOLD MARKERS

def pfet_pair(flavours):
    """Two pfets in a row, of the given flavours in that order, with nfets under them."""
    rules = Rules(LAYOUT)
    size = rules.nm(1.0), rules.nm(0.35)
    slots = [Slot(Mos(f"mn{index}", "n", *size, "VSS", f"G{index}", f"D{index}"),
                  Mos(f"mp{index}", "p", *size, "VDD", f"G{index}", f"D{index}", flavour=flavour))
             for index, flavour in enumerate(flavours)]
    template = Template(rules, "probe", slots, [])
    canvas = template.draw()
    return rules, canvas


@pytest.mark.parametrize("flavours", [("pmos_lvt", "pmos"), ("pmos", "pmos_lvt")])
def test_lvtn_keeps_clear_of_a_regular_pfet_beside_it(flavours):
    # lvtn.3b: 0.235 um from the other pfet's source and drain, over 0.18 um of enclosure
    rules, canvas = pfet_pair(flavours)
    lvtn = db.Region(canvas.cell.shapes(canvas.layer(LAYOUT["layers"]["lvtn"])))
    diff = db.Region(canvas.cell.shapes(canvas.layer(LAYOUT["layers"]["diff"])))
    nwell = db.Region(canvas.cell.shapes(canvas.layer(LAYOUT["layers"]["nwell"])))
    pfets = (diff & nwell).outside(lvtn)
    assert lvtn.count() == 1 and pfets.count() == 1
    assert lvtn.separation_check(pfets, 235).is_empty()


def test_two_regular_pfets_keep_the_diffusion_space():
    rules, canvas = pfet_pair(("pmos", "pmos"))
    diff = db.Region(canvas.cell.shapes(canvas.layer(LAYOUT["layers"]["diff"])))
    nwell = db.Region(canvas.cell.shapes(canvas.layer(LAYOUT["layers"]["nwell"])))
    boxes = sorted(each.bbox() for each in (diff & nwell).each())
    assert boxes[1].left - boxes[0].right == rules.space("diff")
