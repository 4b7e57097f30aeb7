import math
import os
from pathlib import Path

import pytest

from kawcap import bench
from kawcap.bench import BenchError, leakage, ring, run_ngspice, shifter

CASES = Path(__file__).parent / "cases" / "bench"
SIZING = Path(__file__).parent / "cases" / "verify" / "sky130_sizing.json"


def ring_columns(frequency_hz, cycles, vdd=1.8, skip=(), extra=(), delay=0.2):
    """A stage-0 difference at frequency_hz, a rail at 0.7 V and a restorer clock that rises delay cycles after
    each rising crossing, except in the cycles of skip, and twice in those of extra."""
    times = [index / (frequency_hz * 400) for index in range(int(400 * (cycles + 0.5)))]
    difference = [math.sin(2 * math.pi * frequency_hz * time - 0.3) for time in times]
    clock = []
    for time in times:
        phase = (frequency_hz * time - 0.3 / (2 * math.pi) - delay) % 1.0
        cycle = int(frequency_hz * time - 0.3 / (2 * math.pi) - delay)
        high = phase < 0.5 and cycle not in skip
        if cycle in extra and 0.25 < phase < 0.3:
            high = False
        clock.append(vdd if high else 0.0)
    return {"time": times, "ring_difference": difference, "v(rail)": [0.7] * len(times), "v(cka)": clock}


# RING

def test_frequency_rail_and_clock_of_a_clean_ring():
    frequency, rail, missed = ring.measure(ring_columns(50e6, 20), 1.8, 4, 10)
    assert frequency == pytest.approx(50.0, rel=1e-3)
    assert rail == pytest.approx(0.7)
    assert missed == 0


@pytest.mark.parametrize("skip, extra", [((7,), ()), ((), (7,)), ((6, 9), ()), ((), (6, 9))])
def test_missed_and_extra_clock_edges_are_counted(skip, extra):
    _, _, missed = ring.measure(ring_columns(50e6, 20, skip=skip, extra=extra), 1.8, 4, 10)
    assert missed == len(skip) + len(extra)


def test_a_clock_slower_than_the_ring_misses_each_cycle_it_skips():
    assert ring.restorer_misses([0, 1, 2, 3, 4], [0.5, 2.5]) == 2
    assert ring.restorer_misses([0, 1, 2, 3, 4], [0.5, 1.5, 2.5, 3.5]) == 0


def test_too_few_cycles_fail():
    with pytest.raises(bench.BenchError, match="rising crossings"):
        ring.measure(ring_columns(50e6, 8), 1.8, 4, 10)


def test_runs_cover_icm_and_three_codes_with_trims_set():
    predicted = {"icm": 1.0, "code0": 50.0, "code32": 200.0, "code63": 300.0}
    found = ring.points(predicted)
    assert [point[0] for point in found] == ["icm", "code0", "code32", "code63"]
    lines = ring.run_lines(1.8, found[2], 200)
    assert "alter vtrim5 = 1.8" in lines and "alter vtrim4 = 0" in lines
    assert "alter @vphi3[pulse] = [ 0 1.8 2n 0.2n 0.2n 1 2 ]" in lines
    # 2 x (8 + 10 + 1) cycles of 5 ns after the 2 ns start, at 1/200 of a cycle
    assert "tran 5e-11 1.92e-07 0 2.5e-11" in lines
    assert "alter @vphi3[pulse] = [ 0 1.8 1 0.2n 0.2n 1 2 ]" in ring.run_lines(1.8, found[0], 200)


def test_misses_are_tallied_at_icm_over_phi3_and_at_the_top_code():
    counted = [(0, False, 1), (0, True, 2), (32, True, 0), (63, True, 10)]
    assert ring.tally(counted) == {"icm": 1, "phi3": 12, "top": 10}
    assert ring.tally([(63, True, 0), (0, True, 3)]) == {"icm": 0, "phi3": 3, "top": 0}
    with pytest.raises(bench.BenchError, match="no run at the top code 63"):
        ring.tally([(0, False, 0), (63, False, 0)])


@pytest.mark.parametrize("highest, message", [(63, None), (47, "trim.highest_code is 47"),
                                              (None, "trim.highest_code")])
def test_ring_bench_counts_the_restorer_at_the_sizing_s_highest_code(tmp_path, highest, message):
    import json

    data = json.loads(SIZING.read_text())
    data["corners"]["tt"]["with_wiring"] = {"f_icm_mhz": 1.0, "f_code_mhz": {"0": 50.0, "32": 100.0, "63": 150.0}}
    data["bias"] = {"ibias_ua": 1.0}
    data.setdefault("dac", {})["vcm_ratio"] = 0.5
    if highest is None:
        data["trim"].pop("highest_code", None)
    else:
        data["trim"]["highest_code"] = highest
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(data))
    if message is None:
        assert ring.predictions(path, "tt")[0]["code63"] > 0
    else:
        with pytest.raises(Exception, match=message):
            ring.predictions(path, "tt")


# DECKS AND FILES

def test_instance_follows_the_subcircuit_port_order():
    nodes = bench.instance(CASES / "ring_core_ports.spice", "ring_core", {"VIN": "x", "VDD": "vdd"})
    words = nodes.split()
    assert words[:5] == ["vdd", "vss", "ibias", "vcm", "x"]
    assert words[-2:] == ["rail", "t"] and len(words) == 30


def test_unknown_port_and_missing_subcircuit_fail():
    with pytest.raises(bench.BenchError, match="has no port XIN"):
        bench.instance(CASES / "ring_core_ports.spice", "ring_core", {"XIN": "x"})
    with pytest.raises(bench.BenchError, match="no subcircuit ring_check"):
        bench.instance(CASES / "ring_core_ports.spice", "ring_check", {})


def test_garbled_or_missing_waveform_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="unparsed line"):
        bench.read_columns(CASES / "garbled.dat", ring.COLUMNS)
    with pytest.raises(bench.BenchError, match="no waveform"):
        bench.read_columns(tmp_path / "none.dat", ring.COLUMNS)
    (tmp_path / "other.dat").write_text("time v(x)\n0 1\n1 1\n")
    with pytest.raises(bench.BenchError, match="expected time ring_difference"):
        bench.read_columns(tmp_path / "other.dat", ring.COLUMNS)


@pytest.mark.parametrize("name, value, message", [("VDD", None, "SIGNOFF_VDD is not set"),
                                                   ("VDD", "1.8V", "not a number"),
                                                   ("VDD", "-1.8", "not a positive number"),
                                                   ("NETLIST", "/nowhere.spice", "names no file")])
def test_environment_that_signoff_did_not_give_fails(monkeypatch, name, value, message):
    given = {"CORNER": "tt", "VDD": "1.8", "HEADER": str(SIZING), "NETLIST": str(SIZING), "DIR": "/tmp"}
    given[name] = value
    for key, text in given.items():
        monkeypatch.delenv(f"SIGNOFF_{key}", raising=False)
        if text is not None:
            monkeypatch.setenv(f"SIGNOFF_{key}", text)
    with pytest.raises(bench.BenchError, match=message):
        bench.environment()


def test_figure_that_was_not_measured_fails(capsys):
    bench.figure("g_ls", 0.8)
    assert capsys.readouterr().out == "g_ls = 0.8\n"
    with pytest.raises(bench.BenchError, match="g_ls could not be measured"):
        bench.figure("g_ls", float("nan"))


# LEVEL SHIFTER

def shifter_columns(vb, g_ls, span, dip, kick):
    """T and VB by hand: T sits dip below VB once released, follows VIN with g_ls, and steps by kick when
    PHI3 falls."""
    times, t, b = [], [], []
    for step in range(int(shifter.STOP_NS * 10)):
        time = step * 0.1
        vin = 0.0
        if shifter.UP_NS + 1 <= time <= shifter.DOWN_NS + 1e-9:
            vin = span
        elif shifter.DOWN_NS + 1 <= time <= shifter.BACK_NS + 1e-9:
            vin = -span
        level = vb if time < shifter.RISE_NS else vb - dip + g_ls * vin
        if shifter.FALL_NS <= time < shifter.FALL_NS + 3:
            level = vb - dip + kick
        elif time >= shifter.FALL_NS + 3:
            level = vb
        times.append(time * 1e-9)
        t.append(level)
        b.append(vb - (dip / 3 if shifter.RISE_NS <= time < shifter.RISE_NS + 10 else 0.0))
    return {"time": times, "v(t)": t, "v(ibias)": b, "v(phi3)": [0.0] * len(times)}


def test_shifter_figures_against_a_hand_waveform():
    given = {"g_ls": 0.8, "c_held_pf": 1.0, "base": 10, "code": 10, "vb_dip_mv": 2.0, "t_kick_fc": 0.5}
    found = shifter.measure(shifter_columns(0.8, 0.78, 0.016, 0.002, 0.01), given, 0.016)
    assert found["g_ls"] == pytest.approx(0.78, rel=1e-3)
    assert found["g_ls_error_pct"] == pytest.approx(-2.5, abs=0.1)
    assert found["t_step_rise_mv"] == pytest.approx(-2.0, abs=1e-3)
    assert found["t_step_rise_error_pct"] == pytest.approx(0.0, abs=0.1)
    # 10 mV on 1 pF over 20 LSB is 0.5 fC per LSB
    assert found["kick_fc_per_lsb"] == pytest.approx(0.5, rel=1e-3)
    assert found["vb_dip_mv"] == pytest.approx(2 / 3, rel=1e-3)


def test_shifter_gain_of_the_opposite_sign_is_reported_as_measured():
    given = {"g_ls": 0.8, "c_held_pf": 1.0, "base": 10, "code": 10, "vb_dip_mv": 2.0, "t_kick_fc": 0.5}
    found = shifter.measure(shifter_columns(0.8, -0.78, 0.016, 0.002, 0.01), given, 0.016)
    assert found["g_ls"] == pytest.approx(-0.78, rel=1e-3)


# INPUT LEAKAGE

def test_leakage_schedule_drives_x_over_its_excursion_in_phi2():
    given = {"period_ns": 333.3, "x_low_v": 0.1, "x_high_v": 1.7}
    reset, drive, samples = leakage.schedule(given, 0.9, (0.016, -0.016))
    assert samples == pytest.approx([220.5, 553.8])
    values = [float(word) for word in drive.split()[1::2]]
    # the coupling capacitor equals C_X, so the drive is twice the move of X
    assert min(values) == pytest.approx(2 * (0.1 - 0.9))
    assert max(values) == pytest.approx(2 * (1.7 - 0.9))
    assert values.count(0.032) == 2 and values.count(-0.032) == 1
    assert reset.split()[:4] == ["0n", "1", "49n", "1"]


@pytest.mark.parametrize("first, second", [(0.9004, 0.8990), (0.8990, 0.9004)])
def test_leakage_takes_the_larger_difference_in_either_order(first, second):
    # twin at 0.9 V: 0.4 mV and 1.0 mV from it, at an LSB of 2 mV
    columns = {"time": [0.0, 220.5e-9, 300e-9, 553.8e-9], "v(x)": [0.9, first, 0.9, second],
               "v(twin)": [0.9, 0.9, 0.9, 0.9]}
    assert leakage.worst_error(columns, [220.5, 553.8], 2.0) == pytest.approx(0.5)


# COUNTS

RUSAGE = """No. of Data Rows : 5068
Transient timepoints = 5068
Transient iterations = 12609
No. of Data Rows : 2032
Transient timepoints = 7100
Transient iterations = 17601
ring_done
"""


def test_counts_are_the_last_totals_that_rusage_printed():
    assert bench.transient_counts(RUSAGE) == {"time_points": 7100, "iterations": 17601}


@pytest.mark.parametrize("log, message", [
    ("ring_done\n", "no transient timepoints"),
    (RUSAGE.replace("Transient iterations", "Transient steps"), "no transient iterations"),
    (RUSAGE.replace("= 7100", "= 7.1e3"), "'7.1e3'"),
])
def test_missing_or_garbled_counts_fail(log, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.transient_counts(log)


def test_a_count_prints_every_digit(capsys):
    bench.figure("time_points", 1234567)
    bench.figure("f_code0_mhz", 45.41151234)
    assert capsys.readouterr().out == "time_points = 1234567\nf_code0_mhz = 45.4115\n"


# ABORTED RUNS

@pytest.mark.parametrize("line", ["doAnalyses: TRAN:  Timestep too small; time = 8.19438e-06, timestep = 6.25e-22",
                                  "tran simulation(s) aborted"])
def test_an_aborted_transient_fails_although_the_deck_ran_to_its_end(tmp_path, monkeypatch, line):
    # ngspice goes on after an aborted transient, so the end marker alone does not show a good run
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text(f"#!/bin/sh\necho '{line}'\necho deck_done\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:{os.environ['PATH']}")
    with pytest.raises(BenchError, match="ngspice: .*(too small|aborted)"):
        run_ngspice(tmp_path / "run", "* deck\n.end\n", "deck", "deck_done")
