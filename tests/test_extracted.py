import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from kawcap.sizing.extracted import ExtractedError, capacitors, ring_wiring

CASES = Path(__file__).parent / "cases" / "extracted"
SMALL = CASES / "ring_core_small.spice"

ZERO = {"to_complement": 0.0, "to_ring": 0.0, "to_other": 0.0, "total": 0.0}
NODES = {f"OUT{stage}{side}": ZERO for stage in range(7) for side in "PN"} | {
    "OUT0P": {"to_complement": 1.2, "to_ring": 0.3, "to_other": 1.84, "total": 3.34},
    "OUT0N": {"to_complement": 1.2, "to_ring": 0.5, "to_other": 0.0, "total": 1.7},
    "OUT1P": {"to_complement": 0.0, "to_ring": 0.3, "to_other": 0.0, "total": 0.3},
    "OUT3P": {"to_complement": 0.8, "to_ring": 0.0, "to_other": 0.0, "total": 0.8},
    "OUT3N": {"to_complement": 0.8, "to_ring": 0.0, "to_other": 0.0, "total": 0.8},
    "OUT5N": {"to_complement": 0.0, "to_ring": 0.0, "to_other": 0.65, "total": 0.65},
    "OUT6P": {"to_complement": 0.0, "to_ring": 0.5, "to_other": 0.0, "total": 0.5},
}
MEAN = {"to_complement": 4.0 / 14, "to_ring": 1.6 / 14, "to_other": 2.49 / 14, "total": 8.09 / 14}
NETS = {"T": 5.6, "RAIL": 12.7}


# READING

def test_capacitors_as_written():
    found = capacitors(SMALL)
    assert len(found) == 13
    assert found[2] == ("OUT0P", "VDD", pytest.approx(1.5e-15))
    assert found[11] == ("OUT5N", "CKA", pytest.approx(6.5e-16))
    assert found[12] == ("xtrim4_mid", "VDD", pytest.approx(2e-15))


def test_ring_wiring_by_hand():
    wiring = ring_wiring(SMALL)
    assert wiring["nodes_ff"].keys() == NODES.keys()
    for node, parts in NODES.items():
        assert wiring["nodes_ff"][node] == pytest.approx(parts), node
    assert wiring["mean_ff"] == pytest.approx(MEAN)
    assert wiring["nets_ff"] == pytest.approx(NETS)
    assert wiring["cell"] == "ring_core"
    assert wiring["path"] == str(SMALL)
    assert re.fullmatch(r"[0-9a-f]{16}", wiring["sha256"])


# REFUSALS

@pytest.mark.parametrize("name, message", [
    ("absent.spice", "no such netlist"),
    ("garbled.spice", r"line 5: unparsed line 'OUT0P RAIL 2e-16'"),
    ("bad_value.spice", r"line 5: capacitor value '2e-1x6' is not a number"),
    ("negative_value.spice", r"line 5: capacitor value '-2e-16' is negative"),
    ("other_cell.spice", "no .subckt ring_core"),
    ("missing_net.spice", "ring_core has no port OUT4N, T$"),
    ("no_ends.spice", "subcircuit ring_core has no .ends"),
])
def test_refusal(name, message):
    with pytest.raises(ExtractedError, match=message) as error:
        ring_wiring(CASES / name)
    assert str(CASES / name) in str(error.value)


@pytest.fixture
def layout_and_netlist(tmp_path):
    netlist = tmp_path / "ring_core.spice"
    layout = tmp_path / "ring_core.gds"
    shutil.copy(SMALL, netlist)
    layout.write_bytes(b"layout")
    return layout, netlist


def test_netlist_a_second_older_than_layout_fails(layout_and_netlist):
    layout, netlist = layout_and_netlist
    os.utime(layout, (1_700_000_000, 1_700_000_000))
    os.utime(netlist, (1_699_999_999, 1_699_999_999))
    with pytest.raises(ExtractedError, match="is older than the layout"):
        ring_wiring(netlist, layout)


def test_netlist_a_second_newer_than_layout_passes(layout_and_netlist):
    layout, netlist = layout_and_netlist
    os.utime(layout, (1_700_000_000, 1_700_000_000))
    os.utime(netlist, (1_700_000_001, 1_700_000_001))
    assert ring_wiring(netlist, layout)["nets_ff"] == pytest.approx(NETS)


def test_missing_layout_fails(layout_and_netlist):
    layout, netlist = layout_and_netlist
    with pytest.raises(ExtractedError, match="no layout at"):
        ring_wiring(netlist, layout.with_name("absent.gds"))


# NGSPICE

def test_out0p_against_ngspice(tmp_path):
    # The deck ties every net but OUT0P to ground and drives OUT0P with 1 V at 1 MHz
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    run = subprocess.run(["ngspice", "-b", str(CASES / "probe_out0p.spice")],
                         capture_output=True, text=True, cwd=tmp_path, timeout=60)
    match = re.search(r"^mag\(i\(vprobe\)\) = (\S+)$", run.stdout, re.MULTILINE)
    assert run.returncode == 0 and match, run.stdout + run.stderr
    simulated_ff = float(match.group(1)) / (2 * math.pi * 1e6 * 1.0) * 1e15
    assert ring_wiring(SMALL)["nodes_ff"]["OUT0P"]["total"] == pytest.approx(simulated_ff, rel=0.01)
