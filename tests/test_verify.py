import argparse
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


def sine(frequency_hz, last_crossing, second_frequency_hz=None, switch_crossing=None, seed=7):
    # Rising crossing k of the difference lies at phase 2 pi k + 0.5. The
    # frequency may step at one crossing, and the steps are uneven, as an
    # adaptive transient gives them.
    second_frequency_hz = second_frequency_hz or frequency_hz
    switch = (switch_crossing if switch_crossing is not None else last_crossing) + 0.5 / (2 * math.pi)
    stop_phase = 2 * math.pi * (last_crossing + 0.3) + 0.5
    rng = random.Random(seed)
    times, difference, rail = [], [], []
    t, phase = 0.0, 0.0
    while phase <= stop_phase:
        times.append(t)
        difference.append(1.2 * math.sin(phase - 0.5))
        rail.append(0.7 + 0.05 * math.sin(phase + 1.0))
        t += rng.uniform(0.2, 1.8) / frequency_hz / 60
        cycles = t * frequency_hz
        if cycles > switch:
            cycles = switch + (t - switch / frequency_hz) * second_frequency_hz
        phase = 2 * math.pi * cycles
    return times, difference, rail


def copy_inputs(tmp_path):
    build = tmp_path / "sky130"
    (build / "netlist").mkdir(parents=True)
    shutil.copy(CASES / "sky130_sizing.json", build / "sizing.json")
    shutil.copy(CASES / "ring_check_sky130.spice", build / "netlist" / "ring_check.spice")
    return build


# MEASUREMENT

def test_frequency_and_rail_of_uneven_sine():
    found = verify.measure(*sine(37.3e6, last_crossing=13), 3, 10)
    assert found.cycles == 10
    assert found.frequency_mhz == pytest.approx(37.3, rel=1e-4)
    assert found.rail_v == pytest.approx(0.7, abs=2e-4)


def test_one_cycle_too_few_fails():
    with pytest.raises(verify.VerifyError, match="9 whole cycles"):
        verify.measure(*sine(37.3e6, last_crossing=12), 3, 10)


@pytest.mark.parametrize("step, settled", [(1.002, True), (1.004, False)])
def test_frequency_step_inside_the_window(step, settled):
    waveform = sine(37.3e6, 13, 37.3e6 * step, switch_crossing=8)
    if settled:
        found = verify.measure(*waveform, 3, 10)
        assert found.frequency_mhz == pytest.approx(37.3 * 2 / (1 + 1 / step), rel=1e-4)
    else:
        with pytest.raises(verify.VerifyError, match="not settled"):
            verify.measure(*waveform, 3, 10)


def test_nan_sample_fails():
    times, difference, rail = sine(37.3e6, 20)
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
    assert sizing["corners"]["tt"]["f_code32"] == 262.0
    assert sizing["replica"]["m"] == 2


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
        verify.read_log((CASES / "no_measurement.txt").read_text())


def test_log_with_error_fails():
    text = "Error: no such vector out0p\nring_period = 4.1e-09\nring_rail = 1.19\nring_done\n"
    with pytest.raises(verify.VerifyError, match="no such vector"):
        verify.read_log(text)


def test_log_with_nan_period_fails():
    text = "ring_period = nan\nring_rail = 1.19\nring_done\n"
    with pytest.raises(verify.VerifyError, match="ring_period"):
        verify.read_log(text)


@pytest.mark.parametrize("meas, agrees", [(100.9, True), (101.1, False), (99.0, False)])
def test_crossing_count_against_meas(meas, agrees):
    if agrees:
        verify.check_agreement(100.0, meas)
    else:
        with pytest.raises(verify.VerifyError, match="disagree"):
            verify.check_agreement(100.0, meas)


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
    predicted = sizing["corners"]["ss_cold"]
    points = {point.name: point for point in verify.points(predicted)}
    text = verify.deck(kit, corner, sizing, CASES / "ring_check_sky130.spice", points["kvco_up"])
    assert "vtune t vb 0.005" in text
    assert "ibias vb 0 1.107u" in text
    code = predicted["startup_code"]
    for bit in range(6):
        assert f"vtrim{bit} trim{bit} 0 {'1.62' if (code >> bit) & 1 else '0'}\n" in text
    text = verify.deck(kit, corner, sizing, CASES / "ring_check_sky130.spice", points["icm"])
    assert "vphi3 phi3 0 0\n" in text and "vtrim5 trim5 0 0\n" in text


# NGSPICE

def test_code32_run_against_meas(tmp_path):
    kit = kits.get("sky130")
    corner = next(corner for corner in models.corners("sky130") if corner["name"] == "tt")
    sizing = verify.load_sizing(CASES / "sky130_sizing.json", "sky130", ["tt"])
    point = next(point for point in verify.points(sizing["corners"]["tt"]) if point.name == "code32")
    point = dataclasses.replace(point, measured_cycles=4)
    text = verify.deck(kit, corner, sizing, CASES / "ring_check_sky130.spice", point)
    spiceinit = "\n".join(models.spiceinit(kit)) + "\n"
    result = verify.run_point(tmp_path / "code32", text, spiceinit, point)

    assert result["cycles"] == 4
    assert result["frequency_mhz"] == pytest.approx(result["meas_frequency_mhz"], rel=0.01)
    assert result["rail_v"] == pytest.approx(result["meas_rail_v"], abs=0.002)
    assert result["frequency_mhz"] == pytest.approx(262.0, rel=0.3)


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


def test_second_run_in_same_folder_fails(tmp_path):
    with verify.exclusive(tmp_path / "verify"):
        with pytest.raises(verify.VerifyError, match="another kawcap verify"):
            with verify.exclusive(tmp_path / "verify"):
                pass
    with verify.exclusive(tmp_path / "verify"):
        pass


def test_run_exits_non_zero_on_failure(tmp_path):
    build = copy_inputs(tmp_path)
    (build / "sizing.json").write_text("{")
    args = argparse.Namespace(kit="sky130", build=str(tmp_path), jobs=1, corners="tt", extracted=False, runs=None)
    with pytest.raises(SystemExit) as exit_info:
        verify.run(args)
    assert exit_info.value.code == 1


# EXTRACTED RING CORE

def test_bench_log_figures_are_read_and_garbled_ones_fail():
    text = "f_icm_mhz = 0.75\nrail_icm_v = 0.66\nnoise line\nrestorer_missed = 0\n"
    assert verify.read_figures(text, "log") == {"f_icm_mhz": 0.75, "rail_icm_v": 0.66, "restorer_missed": 0.0}
    with pytest.raises(verify.VerifyError, match=r"log: f_icm_mhz = 'abc'"):
        verify.read_figures("f_icm_mhz = abc\n", "log")
    with pytest.raises(verify.VerifyError, match="f_code0_mhz = nan"):
        verify.read_figures("f_code0_mhz = nan\n", "log")


def test_bench_figures_take_the_comparison_names():
    printed = {"f_icm_mhz": 0.8, "rail_icm_v": 0.6, "f_code0_mhz": 50.0, "f_code32_mhz": 150.0,
               "f_code63_mhz": 250.0, "rail_code0_v": 0.9, "restorer_missed": 0.0}
    assert verify.bench_figures(printed) == {"f_icm": 0.8, "rail_icm": 0.6, "f_code0": 50.0, "f_code32": 150.0,
                                             "f_code63": 250.0, "rail_code0": 0.9}


def test_bench_figures_give_the_normalized_gain_by_hand():
    printed = {"f_startup_mhz": 100.0, "kvco_startup_mhz_per_v": 1500.0}
    assert verify.bench_figures(printed) == {"f_startup": 100.0, "kvco": 1500.0, "kvco_per_f": 15.0}


def test_schematic_normalized_gain_by_hand():
    # T from 5 mV below to 5 mV above slows the ring from 101 to 99 MHz: 200 MHz/V over a mean 100 MHz is 2 /V
    results = {"kvco_up": {"frequency_mhz": 99.0, "rail_v": 0.8}, "kvco_down": {"frequency_mhz": 101.0, "rail_v": 0.8}}
    simulated = verify.simulated_figures(results)
    assert simulated["kvco"] == pytest.approx(200.0)
    assert simulated["f_startup"] == pytest.approx(100.0)
    assert simulated["kvco_per_f"] == pytest.approx(2.0)


@pytest.mark.parametrize("error, verdict", [(7.99, "met"), (-8.01, "not met")])
def test_target_either_side_of_its_bound(error, verdict):
    largest = {"kvco_per_f": {"corner": "ss_cold", "error_pct": error}}
    line = [line for line in verify.target_lines(largest, "schematic") if line.startswith("- K_VCO / f")][0]
    assert line.startswith(f"- K_VCO / f within 8 %: {verdict},")


def test_target_of_a_figure_with_no_run_is_not_met():
    lines = verify.target_lines({}, "extracted")
    assert all("not met, no run passed" in line for line in lines) and len(lines) == 3


def test_extracted_predictions_are_the_wired_ones(tmp_path):
    data = json.loads((CASES / "sky130_sizing.json").read_text())
    wired = data["corners"]["tt"]["with_wiring"] = {
        "f_icm_mhz": 0.5, "rail_icm_v": 0.6, "f_code_mhz": {"0": 40.0, "32": 120.0, "63": 200.0},
        "rail_code_v": {"0": 0.9, "32": 1.0, "63": 1.1}, "f_at_startup_mhz": 80.0, "kvco_mhz_per_v": 1000.0,
        "kvco_per_f_per_v": 12.5}
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(data))
    found = verify.extracted_predictions(path, "sky130", ["tt"])["tt"]
    assert found["f_icm"] == 0.5 and found["f_code32"] == 120.0 and found["rail_code63"] == 1.1
    assert found["f_startup"] == 80.0 and found["kvco"] == 1000.0 and found["kvco_per_f"] == 12.5
    del wired["f_code_mhz"]["63"]
    path.write_text(json.dumps(data))
    with pytest.raises(verify.VerifyError, match=r"corners\.tt\.with_wiring\.f_code_mhz\.63"):
        verify.extracted_predictions(path, "sky130", ["tt"])


def test_extracted_runs_of_a_finished_signoff_run_are_read(tmp_path):
    kit = kits.get("sky130")
    corners = [{"name": "tt"}, {"name": "ss_cold"}]
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "command.log").write_text("f_icm_mhz = 0.7\nrail_icm_v = 0.6\nrestorer_missed = 0\n"
                                                 "restorer_missed_top = 0\nf_startup_mhz = 90\n"
                                                 "kvco_startup_mhz_per_v = 1200\n")
    (tmp_path / "ss_cold").mkdir()
    (tmp_path / "ss_cold" / "command.log").write_text("f_icm_mhz = 0.5\nrestorer_missed = 1\n")
    results, failures = verify.run_extracted(kit, corners, tmp_path)
    assert results["tt"]["f_icm_mhz"] == 0.7
    assert failures == [f"ss_cold: {tmp_path / 'ss_cold' / 'command.log'} has no rail_icm_v"]
    results, failures = verify.run_extracted(kit, [{"name": "ff_hot"}], tmp_path)
    assert results == {} and failures[0].startswith("ff_hot: no ")


def test_shifter_table_marks_a_figure_that_is_missing():
    figures = {name: 1.0 for name, *_ in verify.SHIFTER_FIGURES}
    lines = verify.shifter_table({"tt": figures, "ss_cold": {"g_ls": 0.5}}, ["tt", "ss_cold", "ff_hot"])
    assert lines[2] == "| tt | " + " | ".join(["1"] * len(verify.SHIFTER_FIGURES)) + " |"
    assert lines[3].startswith("| ss_cold | 0.5 | failed")
    assert lines[4] == "| ff_hot | " + " | ".join(["failed"] * len(verify.SHIFTER_FIGURES)) + " |"


def test_a_restorer_miss_at_icm_or_the_top_code_fails_and_one_below_it_does_not():
    misses = {"tt": (0.0, 10.0, 0.0), "ff_hot": (1.0, 0.0, 0.0), "fs_hot": (0.0, 10.0, 10.0),
              "ss_cold": (None, None, None)}
    assert verify.restorer_failures(misses) == ["ff_hot: the restorer missed 1 ring cycles at I_CM",
                                                "fs_hot: the restorer missed 10 ring cycles at the top code"]
    assert verify.restorer_failures({"tt": (0.0, 0.0, 0.0)}) == []


TRIM_GIVEN = {"centre": 168.0, "levels": 14, "phi3": 100e-9, "rest": 700e-9 / 3, "edge": 5.0, "highest": 63}


def ring(f_icm, f_0, f_32, f_63):
    return {"f_icm": f_icm, "f_code0": f_0, "f_code32": f_32, "f_code63": f_63}


def test_needed_code_against_a_hand_figure():
    # I_CM advance 14 x 1 MHz x 233.3 ns = 3.267 levels, so phi3 must give 168 - 3.267 - 5 = 159.73
    # levels, 114.10 MHz over 100 ns: 32 + 14.10 x 31 / 40 = 42.92 between codes 32 and 63
    assert verify.needed_code(ring(1.0, 60.0, 100.0, 140.0), TRIM_GIVEN) == pytest.approx(42.92, abs=0.01)
    # doubling the I_CM frequency asks for 3.267 levels less, 2.33 MHz, 1.81 codes
    assert verify.needed_code(ring(2.0, 60.0, 100.0, 140.0), TRIM_GIVEN) == pytest.approx(41.11, abs=0.01)


def test_needed_code_past_either_end_is_extrapolated():
    # 32 + 14.10 x 31 / 10 = 75.7, and (114.10 - 120) x 32 / 30 = -6.30
    assert verify.needed_code(ring(1.0, 60.0, 100.0, 110.0), TRIM_GIVEN) == pytest.approx(75.69, abs=0.01)
    assert verify.needed_code(ring(1.0, 120.0, 150.0, 180.0), TRIM_GIVEN) == pytest.approx(-6.30, abs=0.01)


@pytest.mark.parametrize("frequencies", [(100.0, 100.0, 140.0), (60.0, 100.0, 90.0), (100.0, 60.0, 140.0)])
def test_needed_code_refuses_a_ring_that_does_not_speed_up_with_the_code(frequencies):
    with pytest.raises(verify.VerifyError, match="does not rise"):
        verify.needed_code(ring(1.0, *frequencies), TRIM_GIVEN)


def test_trim_codes_name_the_corner_without_figures(tmp_path, monkeypatch):
    given = {**TRIM_GIVEN, "code": 40, "headroom": 1.3}
    monkeypatch.setattr(verify, "trim_predictions", lambda path, names: {name: given for name in names})
    printed = {"f_icm_mhz": 1.0, "f_code0_mhz": 60.0, "f_code32_mhz": 100.0, "f_code63_mhz": 110.0}
    found, failures = verify.trim_codes(tmp_path, [{"name": "tt"}, {"name": "ss_cold"}],
                                        {"tt": printed, "ss_cold": {"f_icm_mhz": 1.0}})
    assert found["tt"]["predicted"] == 40 and not found["tt"]["in_range"]
    assert failures == ["ss_cold: the ring bench gave no frequency at I_CM and codes 0, 32 and 63"]
    assert verify.code_table(found, ["tt", "ss_cold"])[2:] == ["| tt | 75.7 | 40 | 1.300 | no |",
                                                              "| ss_cold | failed | | | |"]


@pytest.mark.parametrize("f_63, in_range", [(114.095 + 0.01, True), (114.095 - 0.01, False)])
def test_a_needed_code_just_past_the_top_code_is_out_of_the_trim_range(monkeypatch, tmp_path, f_63, in_range):
    # the ring needs 114.095 MHz in phi3 (test_needed_code_against_a_hand_figure): a code-63 frequency
    # just above it puts the need just under 63, one just below it just over 63
    given = {**TRIM_GIVEN, "code": 40, "headroom": 1.3}
    monkeypatch.setattr(verify, "trim_predictions", lambda path, names: {name: given for name in names})
    printed = {"f_icm_mhz": 1.0, "f_code0_mhz": 60.0, "f_code32_mhz": 100.0, "f_code63_mhz": f_63}
    found, failures = verify.trim_codes(tmp_path, [{"name": "tt"}], {"tt": printed})
    assert failures == [] and found["tt"]["in_range"] is in_range
    assert found["tt"]["needed"] == pytest.approx(63, abs=0.1)


def test_a_needed_code_below_zero_is_out_of_the_trim_range(monkeypatch, tmp_path):
    given = {**TRIM_GIVEN, "code": 5, "headroom": 2.0}
    monkeypatch.setattr(verify, "trim_predictions", lambda path, names: {name: given for name in names})
    printed = {"f_icm_mhz": 1.0, "f_code0_mhz": 120.0, "f_code32_mhz": 150.0, "f_code63_mhz": 180.0}
    found, _ = verify.trim_codes(tmp_path, [{"name": "ff_hot"}], {"ff_hot": printed})
    assert found["ff_hot"]["needed"] < 0 and not found["ff_hot"]["in_range"]


def trim_sizing(tmp_path):
    data = json.loads((CASES / "sky130_sizing.json").read_text())
    data["centre_levels"] = 168.0
    data["converter"] = {"phi3_ns": 100.0, "period_ns": 1000.0 / 3, "stages": 7}
    data["trim"].update({"highest_code": 63, "headroom": {"tt": 1.5}})
    data["corners"]["tt"].update({"advance_levels": 167.0, "f_startup_mhz": 114.0, "advance_cm_levels": 3.0,
                                  "startup_code": 28})
    return data


def test_trim_predictions_against_a_hand_edge_advance(tmp_path):
    # 167 levels less 14 x 114 MHz x 100 ns (159.6) less 3 at I_CM leave 4.4 levels of edge charge
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(trim_sizing(tmp_path)))
    found = verify.trim_predictions(path, ["tt"])["tt"]
    assert found["edge"] == pytest.approx(4.4, abs=1e-9)
    assert found["rest"] == pytest.approx(700e-9 / 3, rel=1e-9) and found["code"] == 28


@pytest.mark.parametrize("path, value", [("trim.headroom.tt", None), ("corners.tt.startup_code", 64),
                                         ("corners.tt.advance_cm_levels", "x")])
def test_trim_predictions_refuse_a_missing_or_garbled_field(tmp_path, path, value):
    data = trim_sizing(tmp_path)
    *parents, last = path.split(".")
    table = data
    for key in parents:
        table = table[key]
    if value is None:
        del table[last]
    else:
        table[last] = value
    target = tmp_path / "sizing.json"
    target.write_text(json.dumps(data))
    with pytest.raises(verify.VerifyError, match=path.replace(".", r"\.")):
        verify.trim_predictions(target, ["tt"])
