import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from kawcap import kits, passes, sizing

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "passes"
DRAWN = CASES / "ring_core_drawn.spice"
MOVED = CASES / "ring_core_moved.spice"
SMALL = Path(__file__).parent / "cases" / "extracted" / "ring_core_small.spice"


def layout_before(tmp_path, netlist):
    """A layout file one second older than the netlist."""
    layout = tmp_path / "sky130" / "gds" / "ring_core.gds"
    layout.parent.mkdir(parents=True, exist_ok=True)
    layout.write_bytes(b"gds")
    stamp = netlist.stat().st_mtime_ns - 1_000_000_000
    os.utime(layout, ns=(stamp, stamp))
    return layout


# WIRING OF THE DRAWN CORE

def test_drawn_wiring_by_hand(tmp_path):
    # node: (2.49 fF to other nets + 1.6 fF to ring nodes + 2 x 4.0 fF to complements) / 14 nodes;
    # T: 3 fF to VSS, 2.5 fF to RAIL, 0.1 fF to OUT0P and 1.5 fF to the plate
    wiring = sizing.drawn_wiring(DRAWN, layout_before(tmp_path, DRAWN), 2)
    assert wiring["node_ff"] == pytest.approx(12.09 / 14)
    assert wiring["t_ff"] == pytest.approx(7.1)
    assert wiring["t_plate_ff"] == pytest.approx(1.5)
    assert wiring["rail_ff"] == pytest.approx(12.7)
    assert wiring["pass"] == 2 and wiring["source"] == "extracted" and wiring["netlist"] == str(DRAWN)


def test_drawn_wiring_without_the_plate_is_refused(tmp_path):
    with pytest.raises(sizing.SizingError, match="no wiring between T and the plate net xshifter_plate"):
        sizing.drawn_wiring(SMALL, layout_before(tmp_path, SMALL), 2)


def test_drawn_wiring_older_than_its_layout_is_refused(tmp_path):
    netlist = tmp_path / "ring_core.spice"
    shutil.copy(DRAWN, netlist)
    layout = layout_before(tmp_path, netlist)
    stamp = layout.stat().st_mtime_ns + 2_000_000_000
    os.utime(layout, ns=(stamp, stamp))
    with pytest.raises(sizing.SizingError, match="is older than the layout"):
        sizing.drawn_wiring(netlist, layout, 2)


@pytest.mark.parametrize("case, message", [
    ("garbled.spice", "unparsed line"),
    ("other_cell.spice", "no .subckt ring_core"),
    ("missing_net.spice", "has no port OUT4N, T"),
])
def test_size_command_refuses_a_mismatched_netlist(tmp_path, case, message):
    netlist = Path(__file__).parent / "cases" / "extracted" / case
    run = subprocess.run([sys.executable, "-m", "kawcap.cli", "size", str(ROOT / "designs" / "cdc.toml"),
                          "--kit", "sky130", "--build", str(tmp_path), "--extracted", str(netlist),
                          "--layout", str(layout_before(tmp_path, netlist))],
                         capture_output=True, text=True, cwd=ROOT)
    assert run.returncode != 0
    assert "kawcap: sizing sky130: extracted ring core:" in run.stderr and message in run.stderr
    assert not (tmp_path / "sky130" / "sizing.json").exists()


# SETTLING

def wiring(node, t):
    return {"node_ff": node, "t_ff": t}


@pytest.mark.parametrize("read, moved", [
    (wiring(10.21, 100.0), ["ring node wiring"]),
    (wiring(10.19, 100.0), []),
    (wiring(9.79, 100.0), ["ring node wiring"]),
    (wiring(10.0, 102.1), ["wiring of T"]),
    (wiring(10.0, 97.9), ["wiring of T"]),
    (wiring(10.0, 98.1), []),
])
def test_movement_just_either_side_of_the_bound(read, moved):
    found = passes.movement(wiring(10.0, 100.0), read)
    assert [name for _, name in passes.FIGURES if any(line.startswith(name + " ") for line in found)] == moved
    assert len(found) == len(moved)


def fake_steps(netlists, calls):
    """Passes that size and draw nothing and extract the given netlists in turn."""
    order = iter(netlists)

    def size(design, kit, build, wiring, number, source):
        calls.append((number, None if wiring is None else wiring["t_ff"]))
        return number

    def extract(kit):
        return next(order)

    return {"size": size, "draw": lambda kit, build: None, "extract": extract}


def test_passes_settle_when_the_drawn_wiring_holds(tmp_path):
    layout_before(tmp_path, DRAWN)
    calls = []
    result = passes.passes({}, kits.get("sky130"), tmp_path, 3, "cdc.toml", fake_steps([DRAWN, DRAWN, DRAWN], calls))
    assert result == 2
    assert calls == [(1, None), (2, pytest.approx(7.1))]


def test_passes_stop_after_the_most_and_say_what_moved(tmp_path):
    layout_before(tmp_path, DRAWN)
    calls = []
    with pytest.raises(passes.PassError, match=r"not settled after 3 passes: wiring of T 7\.9 fF -> 7\.1 fF"):
        passes.passes({}, kits.get("sky130"), tmp_path, 3, "cdc.toml", fake_steps([DRAWN, MOVED, DRAWN], calls))
    assert [number for number, _ in calls] == [1, 2, 3]


def test_passes_need_two_passes_at_least(capsys):
    args = type("Args", (), {"kit": "sky130", "most": 1, "description": "designs/cdc.toml", "build": "build"})
    assert passes.run(args) == 2
    assert "at least two passes" in capsys.readouterr().err


def test_passes_fail_without_signoff(monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(passes.PassError, match="signoff is not on PATH"):
        passes.extract(kits.get("sky130"))


def test_passes_refuse_a_build_folder_that_signoff_does_not_read(tmp_path, capsys):
    args = type("Args", (), {"kit": "sky130", "most": 3, "description": "designs/cdc.toml", "build": str(tmp_path)})
    assert passes.run(args) == 2
    assert "signoff extract reads the layout from" in capsys.readouterr().err
