import dataclasses
import json
import math
import random
import shutil
from pathlib import Path

import pytest

from kawcap import kits, verify
from kawcap.kits import models

CASES = Path(__file__).parent / "cases" / "verify"


def sine(frequency_hz, stop_s, seed=7):
    # Uneven steps, as an adaptive transient gives them
    rng = random.Random(seed)
    times, difference, rail = [], [], []
    t = 0.0
    while t <= stop_s:
        times.append(t)
        phase = 2 * math.pi * frequency_hz * t
        difference.append(1.2 * math.sin(phase - 0.5))
        rail.append(0.7 + 0.05 * math.sin(phase + 1.0))
        t += rng.uniform(0.2, 1.8) / frequency_hz / 60
    return times, difference, rail


def rise_time(frequency_hz, index):
    return (index + 0.5 / (2 * math.pi)) / frequency_hz


def copy_inputs(tmp_path):
    build = tmp_path / "sky130"
    (build / "netlist").mkdir(parents=True)
    shutil.copy(CASES / "sky130_sizing.json", build / "sizing.json")
    shutil.copy(CASES / "ring_check_sky130.spice", build / "netlist" / "ring_check.spice")
    return build


# MEASUREMENT

def test_frequency_and_rail_of_uneven_sine():
    frequency = 37.3e6
    settle, measured = 3, 10
    # Stop between crossing 13 and 14 (counted from 0), so exactly 14 rising crossings are seen
    stop = rise_time(frequency, settle + measured) + 0.3 / frequency
    found = verify.measure(*sine(frequency, stop), settle, measured)
    assert found.cycles == measured
    assert found.frequency_mhz == pytest.approx(37.3, rel=1e-4)
    assert found.rail_v == pytest.approx(0.7, abs=2e-4)


def test_one_cycle_too_few_fails():
    frequency = 37.3e6
    stop = rise_time(frequency, 12) + 0.3 / frequency
    with pytest.raises(verify.VerifyError, match="9 whole cycles"):
        verify.measure(*sine(frequency, stop), 3, 10)


def test_nan_sample_fails():
    times, difference, rail = sine(37.3e6, 1e-6)
    rail[100] = float("nan")
    with pytest.raises(verify.VerifyError, match="NaN"):
        verify.measure(times, difference, rail, 3, 10)


def test_kvco_sign_and_error():
    results = {name: {"frequency_mhz": 100.0, "rail_v": 0.8}
               for name in ("icm", "code0", "code32", "code63")}
    results["kvco_up"] = {"frequency_mhz": 99.0, "rail_v": 0.8}
    results["kvco_down"] = {"frequency_mhz": 101.5, "rail_v": 0.8}
    simulated = verify.simulated_figures(results)
    assert simulated["kvco"] == pytest.approx(2.5 / 0.01)
    assert verify.error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert verify.error_pct(45.0, 50.0) == pytest.approx(-10.0)


def figures(kvco_error, rail_error):
    return {"kvco": {"predicted": 1.0, "simulated": 1.0, "error_pct": kvco_error},
            "rail_icm": {"predicted": 1.0, "simulated": 1.0, "error_pct": rail_error}}


@pytest.mark.parametrize("order", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_largest_error_in_both_orders(order):
    corners = {"tt": figures(4.0, -7.5), "ss_cold": figures(-9.0, 2.0)}
    largest = verify.largest_errors({name: corners[name] for name in order})
    assert largest["kvco"] == {"corner": "ss_cold", "error_pct": -9.0}
    assert largest["rail_icm"] == {"corner": "tt", "error_pct": -7.5}


# INPUTS

def test_sizing_fixture_loads():
    sizing = verify.load_sizing(CASES / "sky130_sizing.json", "sky130", ["tt", "ss_cold"])
    assert sizing["corners"]["tt"]["f_code32"] == 559.0
    assert sizing["replica"]["m"] == 4


@pytest.mark.parametrize("name, message", [
    ("missing.json", "no sizing"),
    ("garbled_sizing.json", "not valid JSON"),
    ("sizing_without_kvco.json", "corners.tt.kvco_mhz_per_v: missing field"),
])
def test_bad_sizing_fails(name, message):
    with pytest.raises(verify.VerifyError, match=message):
        verify.load_sizing(CASES / name, "sky130", ["tt"])


def test_sizing_of_other_kit_fails():
    with pytest.raises(verify.VerifyError, match="kit"):
        verify.load_sizing(CASES / "sky130_sizing.json", "sg13g2", ["tt"])


def test_log_without_measurement_fails():
    with pytest.raises(verify.VerifyError, match="no ring_period"):
        verify.read_log((CASES / "no_measurement.log").read_text())


def test_log_with_error_fails():
    text = "Error: no such vector out0p\nring_period = 4.1e-09\nring_rail = 1.19\nring_done\n"
    with pytest.raises(verify.VerifyError, match="no such vector"):
        verify.read_log(text)


def test_garbled_waveform_fails():
    with pytest.raises(verify.VerifyError, match="unparsed line"):
        verify.read_waveform(CASES / "garbled.dat")


def test_netlist_with_swapped_ports_fails():
    with pytest.raises(verify.VerifyError, match="ports"):
        verify.check_netlist(CASES / "ring_check_swapped.spice")
    verify.check_netlist(CASES / "ring_check_sky130.spice")


def test_deck_drives_code_and_tune():
    kit = kits.get("sky130")
    corner = next(corner for corner in models.corners("sky130") if corner["name"] == "ss_cold")
    sizing = verify.load_sizing(CASES / "sky130_sizing.json", "sky130", ["ss_cold"])
    points = {point.name: point for point in verify.points(sizing["corners"]["ss_cold"])}
    text = verify.deck(kit, corner, sizing, CASES / "ring_check_sky130.spice", points["kvco_up"])
    assert "vtune t vb 0.005" in text
    assert "ibias vb 0 1.8u" in text
    # start-up code 30 is 011110
    assert [f"vtrim{bit} trim{bit} 0 {'1.62' if (30 >> bit) & 1 else '0'}" in text
            for bit in range(6)] == [True] * 6
    text = verify.deck(kit, corner, sizing, CASES / "ring_check_sky130.spice", points["icm"])
    assert "vphi3 phi3 0 0" in text and "vtrim5 trim5 0 0" in text


# NGSPICE

def test_code32_run_against_meas(tmp_path):
    kit = kits.get("sky130")
    corner = next(corner for corner in models.corners("sky130") if corner["name"] == "tt")
    sizing = verify.load_sizing(CASES / "sky130_sizing.json", "sky130", ["tt"])
    point = next(point for point in verify.points(sizing["corners"]["tt"]) if point.name == "code32")
    point = dataclasses.replace(point, settle_cycles=2, measured_cycles=4)
    text = verify.deck(kit, corner, sizing, CASES / "ring_check_sky130.spice", point)
    spiceinit = "\n".join(models.spiceinit(kit)) + "\n"
    result = verify.run_point(tmp_path / "code32", text, spiceinit, point)

    assert result["cycles"] == 4
    assert result["frequency_mhz"] == pytest.approx(result["meas_frequency_mhz"], rel=0.01)
    assert result["rail_v"] == pytest.approx(result["meas_rail_v"], abs=0.002)
    assert result["frequency_mhz"] == pytest.approx(559.0, rel=0.3)


def test_verify_command_at_tt(tmp_path, capsys):
    build = copy_inputs(tmp_path)
    code = verify.main(["--kit", "sky130", "--build", str(tmp_path), "--corners", "tt"])
    assert code == 0, capsys.readouterr().out

    report = json.loads((build / "verify.json").read_text())
    assert report["status"] == "pass"
    points, tt = report["points"]["tt"], report["figures"]["tt"]
    kvco = (points["kvco_down"]["frequency_mhz"] - points["kvco_up"]["frequency_mhz"]) / 0.01
    assert tt["kvco"]["simulated"] == pytest.approx(kvco)
    assert tt["kvco"]["simulated"] > 0
    assert tt["f_code32"]["simulated"] == points["code32"]["frequency_mhz"]
    assert points["icm"]["frequency_mhz"] < points["code0"]["frequency_mhz"]
    assert points["code0"]["frequency_mhz"] < points["code32"]["frequency_mhz"]
    assert "| tt |" in (build / "verify.md").read_text()


def test_verify_command_fails_without_netlist(tmp_path, capsys):
    build = copy_inputs(tmp_path)
    (build / "netlist" / "ring_check.spice").unlink()
    assert verify.main(["--kit", "sky130", "--build", str(tmp_path), "--corners", "tt"]) == 1
    assert "no ring_check netlist" in capsys.readouterr().out
    assert not (build / "verify.json").exists()


def test_unknown_corner_fails(tmp_path, capsys):
    copy_inputs(tmp_path)
    assert verify.main(["--kit", "sky130", "--build", str(tmp_path), "--corners", "nokit"]) == 1
    assert "unknown corner" in capsys.readouterr().out
