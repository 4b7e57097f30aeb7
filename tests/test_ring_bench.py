import json
import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from kawcap import bench, codes
from kawcap.bench import ring

CASES = Path(__file__).parent / "cases" / "bench"
SIZING = Path(__file__).parent / "cases" / "verify" / "sky130_sizing.json"
PREDICTED = {"icm": 1.0, "code0": 50.0, "code32": 100.0, "code63": 150.0}
SETTLE, MEASURED = ring.SETTLE["startup"], ring.MEASURED["startup"]


def startup_columns(frequency_hz, level, cycles=30, vdd=1.8, drift=0.0):
    """A stage-0 difference at frequency_hz whose frequency grows by drift over the run, a clock that
    rises a fifth of a cycle after it, and T at 0.72 V for two cycles, then at level with a ripple of
    3 mV that averages to zero over whole cycles."""
    times, phases = [], []
    for index in range(400 * cycles):
        time = index / (frequency_hz * 400)
        times.append(time)
        phases.append(frequency_hz * time * (1 + drift * index / (800 * cycles)) - 0.05)
    difference = [math.sin(2 * math.pi * phase) for phase in phases]
    clock = [vdd if (phase - 0.2) % 1.0 < 0.5 else 0.0 for phase in phases]
    t = [0.72 if phase < 2 else level + 0.003 * math.sin(2 * math.pi * phase) for phase in phases]
    return {"time": times, "ring_difference": difference, "v(rail)": [0.7] * len(times), "v(cka)": clock,
            "v(t)": t}


def write_columns(path, columns):
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    path.write_text(" ".join(names) + "\n" + "".join(" ".join(f"{value:.12g}" for value in row) + "\n"
                                                      for row in rows))


def sizing_file(tmp_path, code="keep", g_ls=0.8):
    data = json.loads(SIZING.read_text())
    data["corners"]["tt"]["with_wiring"] = {"f_icm_mhz": 1.0, "f_code_mhz": {"0": 50.0, "32": 100.0, "63": 150.0}}
    data["bias"] = {"ibias_ua": 1.0}
    data.setdefault("dac", {})["vcm_ratio"] = 0.5
    data["trim"]["highest_code"] = 63
    if g_ls is not None:
        data["level_shifter"] = {"g_ls": g_ls}
    if code is None:
        data["corners"]["tt"].pop("startup_code")
    elif code != "keep":
        data["corners"]["tt"]["startup_code"] = code
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(data))
    return path


def corner_deck(code=28, g_ls=0.8):
    env = {"corner": "tt", "vdd": 1.8, "header": "header.spice", "netlist": str(CASES / "ring_core_ports.spice")}
    settings = {"ibias_ua": 1.0, "ibias_scale": 1.0, "vcm_ratio": 0.5}
    given = {"code": code, "g_ls": g_ls, "f_mhz": codes.at_code(PREDICTED, "code", code)}
    return ring.deck(env, settings, PREDICTED, ring.startup_points(given, 0.9))


# K_VCO BY HAND

def test_kvco_at_the_startup_code_by_hand():
    # 10 MHz faster for 10 mV lower T is 1000 MHz/V, and 10 mV of T for 12.5 mV of VIN is G_LS 0.8
    up = ring.measure_startup(startup_columns(100e6, 0.705), SETTLE, MEASURED)
    down = ring.measure_startup(startup_columns(110e6, 0.695), SETTLE, MEASURED)
    assert up == pytest.approx((100.0, 0.705), rel=1e-4)
    assert down == pytest.approx((110.0, 0.695), rel=1e-4)
    found = ring.kvco((0.90625, *up), (0.89375, *down))
    assert found["kvco_startup_mhz_per_v"] == pytest.approx(1000.0, rel=1e-3)
    assert found["f_startup_mhz"] == pytest.approx(105.0, rel=1e-4)
    assert found["t_startup_v"] == pytest.approx(0.700, rel=1e-4)
    assert found["g_ls_startup"] == pytest.approx(0.8, rel=1e-3)


def test_a_ring_that_speeds_up_with_t_reads_a_negative_kvco():
    found = ring.kvco((0.90625, 110.0, 0.705), (0.89375, 100.0, 0.695))
    assert found["kvco_startup_mhz_per_v"] == pytest.approx(-1000.0)


# REFUSALS

@pytest.mark.parametrize("code, message", [(None, "startup_code: missing field"), (64, "64 is outside 0 to 63"),
                                           (-1, "-1 is outside 0 to 63"), (28.0, "not a whole number")])
def test_sizing_without_a_startup_code_in_range_is_refused(tmp_path, code, message):
    with pytest.raises(bench.BenchError, match=message):
        ring.startup(sizing_file(tmp_path, code), "tt", PREDICTED)


def test_sizing_without_g_ls_is_refused(tmp_path):
    with pytest.raises(bench.BenchError, match="level_shifter.g_ls: missing field"):
        ring.startup(sizing_file(tmp_path, g_ls=None), "tt", PREDICTED)


@pytest.mark.parametrize("code, frequency", [(0, 50.0), (28, 93.75), (32, 100.0), (63, 150.0)])
def test_startup_frequency_lies_on_the_predicted_codes(tmp_path, code, frequency):
    given = ring.startup(sizing_file(tmp_path, code), "tt", PREDICTED)
    assert given == {"code": code, "g_ls": 0.8, "f_mhz": pytest.approx(frequency)}


def test_equal_t_values_are_refused():
    with pytest.raises(bench.BenchError, match="T reads 0.7 V in both start-up runs"):
        ring.kvco((0.90625, 100.0, 0.7), (0.89375, 110.0, 0.7))


def test_a_ring_still_speeding_up_is_refused():
    # 6 % over 30 cycles is 0.6 % between the halves of the measured cycles, 3 cycles apart, and 1 % is 0.1 %
    with pytest.raises(bench.BenchError, match="not settled"):
        ring.measure_startup(startup_columns(100e6, 0.7, drift=0.06), SETTLE, MEASURED)
    assert ring.measure_startup(startup_columns(100e6, 0.7, drift=0.01), SETTLE, MEASURED)[0] > 0


def test_too_few_cycles_in_a_startup_run_are_refused():
    with pytest.raises(bench.BenchError, match="rising crossings, 13 needed"):
        ring.measure_startup(startup_columns(100e6, 0.7, cycles=10), SETTLE, MEASURED)


def test_garbled_or_missing_t_column_is_refused(tmp_path):
    columns = startup_columns(100e6, 0.7, cycles=3)
    del columns["v(t)"]
    write_columns(tmp_path / "short.dat", columns)
    with pytest.raises(bench.BenchError, match=r"expected time ring_difference v\(rail\) v\(cka\) v\(t\)"):
        bench.read_columns(tmp_path / "short.dat", ring.STARTUP_COLUMNS)
    columns["v(t)"] = [0.7] * len(columns["time"])
    write_columns(tmp_path / "garbled.dat", columns)
    lines = (tmp_path / "garbled.dat").read_text().splitlines()
    lines[100] = lines[100].rsplit(" ", 1)[0] + " nan"
    (tmp_path / "garbled.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(bench.BenchError, match="garbled.dat:101: unparsed line"):
        bench.read_columns(tmp_path / "garbled.dat", ring.STARTUP_COLUMNS)


# DECK

def test_deck_moves_vin_either_side_of_vcm_at_the_startup_code():
    text = corner_deck()
    assert "vvin vin 0 0.9\n" in text
    before, startup = text.split("* STARTUP_UP\n")
    up, down = startup.split("* STARTUP_DOWN\n")
    assert "* CODE63" in before and "vvin =" not in before.split(".control")[1]
    assert down.index("wrdata startup_down.dat") < down.index("rusage tranpoints traniter")

    # T moves 5 mV over G_LS 0.8: VIN 6.25 mV either side of VCM
    assert up.splitlines()[0] == "alter vvin = 0.90625"
    assert down.splitlines()[0] == "alter vvin = 0.89375"

    # code 28 sets bits 2, 3 and 4; 1.6 x (6 + 6 + 1) cycles of 10.667 ns (93.75 MHz) after the 2 ns start
    for run in (up, down):
        lines = run.splitlines()
        assert "alter @vphi3[pulse] = [ 0 1.8 2n 0.2n 0.2n 1 2 ]" in lines
        assert [f"alter vtrim{bit} = {1.8 if bit in (2, 3, 4) else 0:g}" for bit in range(6)] == lines[2:8]
        assert "tran 1.067e-10 2.23867e-07 0 7.111e-11" in lines
    assert "wrdata startup_up.dat ring_difference v(rail) v(cka) v(t)" in up
    assert "wrdata startup_down.dat ring_difference v(rail) v(cka) v(t)" in down


def test_vin_follows_the_sizing_s_g_ls():
    text = corner_deck(code=63, g_ls=0.5)
    assert "alter vvin = 0.91\n" in text and "alter vvin = 0.89\n" in text


# WHOLE BENCH

def test_bench_prints_the_startup_figures(tmp_path, monkeypatch, capsys):
    given = {"CORNER": "tt", "VDD": "1.8", "HEADER": str(CASES / "ring_core_ports.spice"),
             "NETLIST": str(CASES / "ring_core_ports.spice"), "DIR": str(tmp_path / "run"), "IBIAS_SCALE": "1"}
    for name, value in given.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    decks = []

    def ngspice(folder, text, name, done):
        decks.append(text)
        folder.mkdir()
        for run, frequency, level in (("icm", 1e6, 0.7), ("code0", 50e6, 0.7), ("code32", 100e6, 0.7),
                                      ("code63", 150e6, 0.7), ("startup_up", 100e6, 0.705),
                                      ("startup_down", 110e6, 0.695)):
            columns = startup_columns(frequency, level)
            if not run.startswith("startup"):
                del columns["v(t)"]
            write_columns(folder / f"{run}.dat", columns)
        return "Transient timepoints = 100\nTransient iterations = 300\nring_done\n"

    monkeypatch.setattr(ring, "run_ngspice", ngspice)
    args = SimpleNamespace(sizing=sizing_file(tmp_path), steps_per_cycle=ring.STEPS_PER_CYCLE, options=ring.OPTIONS)
    assert ring.main(args) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert "alter vvin = 0.90625" in decks[0]
    assert float(printed["f_code32_mhz"]) == pytest.approx(100.0, rel=1e-4)
    assert float(printed["f_startup_mhz"]) == pytest.approx(105.0, rel=1e-4)
    assert float(printed["t_startup_v"]) == pytest.approx(0.7, rel=1e-4)
    assert float(printed["kvco_startup_mhz_per_v"]) == pytest.approx(1000.0, rel=1e-3)
    assert float(printed["g_ls_startup"]) == pytest.approx(0.8, rel=1e-3)
    assert printed["time_points"] == "100"
