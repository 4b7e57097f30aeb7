import json
import math
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from kawcap.model import calibration, circuit, decode, kit, lfsr, paper, studies
from kawcap.model.converter import Converter, run

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "model"
SKY130 = CASES / "sky130_sizing.json"
SG13G2 = CASES / "sg13g2_sizing.json"

# Limits of the model rows in the locked specification
PAPER_LIMITS = {"paper_gd": (0.40, 0.42), "paper_d2_r1": (8.62, 8.66), "paper_d2_r0": (8.21, 8.25)}
EQUATION_1_LIMIT = 1e-6


def simple(**changes):
    values = dict(c_unit_ff=12.0, bits=9, vref=1.0, c_ref_pf=0.0, c_par_pf=0.3, c_in_pf=0.1, period_ns=333.3,
                  phi3_ns=100.0, stages=7, counter_bits=3, window_offset=1, a_cm_levels=3.0, f3_mhz=117.0,
                  kvco_mhz_per_v=1000.0)
    values.update(changes)
    return Converter(**values)


def sizing_copy(tmp_path, change):
    data = json.loads(SKY130.read_text())
    change(data)
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(data))
    return path


# LFSR

def test_lfsr_has_the_maximal_period():
    sequence = lfsr.bits(lfsr.PERIOD + lfsr.STAGES)
    states = lfsr.states(sequence)
    assert len(np.unique(states[:lfsr.PERIOD])) == lfsr.PERIOD
    assert 0 not in states
    assert states[lfsr.PERIOD] == states[0]


def test_lfsr_matches_a_shift_register_stepped_by_hand():
    state = [(lfsr.SEED >> stage) & 1 for stage in range(lfsr.STAGES)]  # stage 1 first
    outputs = []
    for _ in range(500):
        outputs.append(state[19])
        feedback = state[19] ^ state[16]
        state = [feedback] + state[:19]
    assert list(lfsr.bits(500)) == outputs


def test_lfsr_refuses_a_zero_or_oversized_seed():
    for seed in (0, 2 ** 20):
        with pytest.raises(ValueError):
            lfsr.bits(10, seed=seed)


def test_lfsr_output_is_balanced():
    assert abs(lfsr.bits(lfsr.PERIOD).mean() - 0.5) < 1e-5


# DECODE

def counters_stepped(levels_count, power_up, bits=3):
    """Counter A and register B stepped one level at a time, as the circuit does."""
    a, b = power_up, power_up - 1
    out = []
    for whole in range(levels_count):
        index = whole % 14
        if whole > 0 and index == 0:
            a = (a + 1) % 2 ** bits
        if index == 7:
            b = a
        out.append((index, a, b % 2 ** bits))
    return out


@pytest.mark.parametrize("power_up", [0, 5])
def test_sampled_counters_match_counters_stepped_by_hand(power_up):
    stepped = counters_stepped(14 * 20, power_up)
    index, count_a, count_b = decode.sample(np.arange(14 * 20), 7, 3, power_up)
    assert list(zip(index.tolist(), count_a.tolist(), count_b.tolist())) == stepped


@pytest.mark.parametrize("whole", [14 * 5 + 2, 14 * 5 + 3, 14 * 5 + 10, 14 * 5 + 11, 14 * 5 + 13, 14 * 6])
def test_decode_on_each_side_of_the_exclusion_zones(whole):
    for power_up in (0, 5):
        index, count_a, count_b = decode.sample(np.array([whole]), 7, 3, power_up)
        assert decode.phase(index, count_a, count_b, 7, 3)[0] == (whole + 14 * power_up) % 112


def test_advance_falls_in_the_window_and_wraps_just_past_it():
    assert decode.advance(100, 100 + 111, 112, 1) == 223
    assert decode.advance(100, 100 + 112, 112, 1) == 112
    assert decode.advance(5, 3, 14, 0) == 12


def test_decode_refuses_an_index_out_of_range():
    with pytest.raises(ValueError):
        decode.phase(np.array([14]), np.array([0]), np.array([0]), 7, 3)


# CONVERTER

def test_sar_code_is_the_floor_of_the_input_and_the_residue_below_vcm():
    converter = simple()
    c_sense = np.linspace(0.1, 5.5, 400)
    record = run(converter, c_sense)
    u = c_sense * 1000.0 / converter.c_unit_ff
    assert np.array_equal(record.d1, np.floor(u).astype(int))
    residue_lsb = record.residue_v / converter.lsb_v(c_sense)
    assert np.all(residue_lsb <= 1e-12) and np.all(residue_lsb > -1.0)


def test_gain_against_a_hand_calculation():
    # G_A = 14 levels x K_VCO x phi3 x C_u VREF / C_X at 5 pF: 14 x 1e9 x 1e-7 x 12e-15 / 11.544e-12
    converter = simple()
    hand = 14 * 1000e6 * 100e-9 * 12e-15 * 1.0 / ((512 * 12 + 5000 + 300 + 100) * 1e-15)
    assert float(converter.gain(5.0)) == pytest.approx(hand, rel=1e-12)
    record = run(converter, np.full(2000, 5.0), dither=lfsr.bits(2000))
    ones = record.advance[record.r_n == 1] - record.advance[record.r_n == 1].mean()
    assert (record.advance[record.r_n == 1].mean() - record.advance[record.r_n == 0].mean()) == pytest.approx(hand)
    assert np.all(np.abs(ones) < 1e-9)


def test_overflow_is_flagged_just_past_the_window_and_not_within():
    # A fractional advance A gives whole steps of floor(A) and floor(A) + 1, both of which
    # must lie in [112, 224)
    converter = simple(kvco_mhz_per_v=0.0, a_cm_levels=0.0)
    levels_per_mhz = 14 * 0.1
    for advance, flagged in ((112.5, False), (222.5, False), (111.5, True), (223.5, True)):
        record = run(replace(converter, f3_mhz=advance / levels_per_mhz), np.full(50, 1.0))
        assert record.overflow.any() == flagged, advance


def test_converter_refuses_garbled_inputs():
    converter = simple()
    with pytest.raises(ValueError):
        run(converter, np.array([1.0, float("nan")]))
    with pytest.raises(ValueError):
        run(converter, np.ones(3), dither=np.array([0, 2, 1]))
    with pytest.raises(ValueError):
        run(converter, np.ones(3), dither=np.array([0, 1]))
    with pytest.raises(ValueError):
        simple(phi3_ns=333.3)
    with pytest.raises(ValueError):
        simple(c_unit_ff=float("inf"))


def test_zero_residue_conversions_read_d2_0():
    converter = simple()
    record = run(converter, np.zeros(256), zero=np.ones(256, dtype=bool))
    assert calibration.zero_advance(record) == pytest.approx(converter.zero_advance(), abs=1.0 / 256)


# EQUATION (1)

@pytest.mark.parametrize("ratio", [1.25, 0.8])
def test_equation_1_holds_term_by_term(ratio):
    converter = replace(kit.load(SKY130).converter("tt"), comparator_noise_mv=0.5)
    rng = np.random.default_rng(3)
    record = run(converter, rng.uniform(0.0, 5.5, 20000), dither=lfsr.bits(20000))
    g_d = ratio * float(np.median(record.g_a))
    d_out = calibration.combine(record.d1, record.d2, record.r_n, g_d, record.d2_0)
    expected = calibration.equation_1(record.u, record.q1, record.q2, record.q2_start, record.r_n, record.g_a, g_d)
    assert np.abs(d_out - expected).max() < 1e-9
    # The mismatch terms are large enough that the test would see a dropped term
    assert np.abs(record.q1 * (1 - record.g_a / g_d)).max() > 0.1


def test_equation_1_at_matched_gain_leaves_the_shaped_vco_error_only():
    u, q1, r_n = np.array([10.3]), np.array([-0.3]), np.array([1])
    value = calibration.equation_1(u, q1, np.array([-0.25]), -0.75, r_n, 2.0, 2.0)
    assert value[0] == pytest.approx(10.3 + 0.5 / 2.0)


def test_gain_estimate_in_both_orders_and_refuses_one_group():
    assert calibration.gain([10.0, 12.0], [0, 1]) == 2.0
    assert calibration.gain([12.0, 10.0], [1, 0]) == 2.0
    assert calibration.gain([12.0, 10.0], [0, 1]) == -2.0
    with pytest.raises(ValueError):
        calibration.gain([10.0, 11.0], [0, 0])


@pytest.mark.parametrize("patch", ["keep_dither.patch", "b_without_one.patch"])
def test_bench_catches_a_planted_bug(tmp_path, patch):
    shutil.copytree(ROOT / "kawcap", tmp_path / "kawcap")
    subprocess.run(["patch", "-p1", "-s", "-i", str(CASES / patch)], cwd=tmp_path, check=True)
    result = subprocess.run([sys.executable, "-m", "kawcap.model", "bench", "--sizing", str(SKY130)],
                            cwd=tmp_path, capture_output=True, text=True, check=True)
    residual = float(result.stdout.split("eq1_residual_lsb = ")[1])
    assert residual > EQUATION_1_LIMIT


# PAPER SET-UP

def test_paper_figures_fall_within_the_rows():
    _, record = paper.record()
    figures = paper.figures(record)
    for name, (low, high) in PAPER_LIMITS.items():
        assert low <= figures[name] <= high, name
    # The difference of the means is G_A to within the estimate's noise
    assert figures["paper_gd"] == pytest.approx(paper.GAIN, abs=0.003)
    assert float(record.g_a[0]) == pytest.approx(paper.GAIN, rel=1e-12)


def bench(*arguments):
    return subprocess.run([sys.executable, "-m", "kawcap.model", "bench", *arguments], cwd=ROOT,
                          capture_output=True, text=True)


@pytest.mark.parametrize("gain, mean_r0, outside", [
    (0.425, 8.23, ["paper_gd"]), (0.395, 8.23, ["paper_gd"]),
    (0.41, 8.255, ["paper_d2_r0", "paper_d2_r1"]), (0.41, 8.205, ["paper_d2_r0", "paper_d2_r1"]),
])
def test_paper_set_up_just_past_a_row_bound_leaves_the_row(monkeypatch, gain, mean_r0, outside):
    monkeypatch.setattr(paper, "GAIN", gain)
    monkeypatch.setattr(paper, "MEAN_R0", mean_r0)
    figures = paper.figures(paper.record()[1])
    for name, (low, high) in PAPER_LIMITS.items():
        assert (not low <= figures[name] <= high) == (name in outside), name


def test_bench_prints_the_four_figures():
    result = bench("--sizing", str(SKY130), "--netlist", str(CASES / "tail_magic_style.spice"))
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["paper_d2_r1", "paper_d2_r0", "paper_gd", "eq1_residual_lsb"]


def test_bench_fails_on_a_garbled_missing_or_mismatched_input(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"kit": "sky130", "converter": ')
    for arguments in (["--sizing", str(garbled)], ["--sizing", str(tmp_path / "missing.json")],
                      ["--sizing", str(SKY130), "--netlist", str(CASES / "tail_wider.spice")],
                      ["--netlist", str(CASES / "tail_magic_style.spice")]):
        result = bench(*arguments)
        assert result.returncode == 1 and result.stderr.startswith("kawcap model:"), arguments
        assert result.stdout == "", arguments


# SIZING READER

@pytest.mark.parametrize("change, message", [
    (lambda data: data["converter"].pop("phi3_ns"), "converter.phi3_ns: missing field"),
    (lambda data: data["converter"].update(osr="3"), "converter.osr"),
    (lambda data: data["converter"].update(lfsr_stages=19), "lfsr_stages"),
    (lambda data: data["converter"].update(stages=9), "stages"),
    (lambda data: data["corners"]["ff_hot"].update(levels_per_lsb=float("nan")), "levels_per_lsb"),
    (lambda data: data["corners"]["tt"]["with_wiring"]["f_code_mhz"].pop("32"), "three codes"),
    (lambda data: data.pop("counter_bits"), "counter_bits: missing field"),
])
def test_sizing_reader_refuses_a_missing_or_garbled_field(tmp_path, change, message):
    with pytest.raises(kit.ModelError, match=message):
        kit.load(sizing_copy(tmp_path, change))


def test_sizing_reader_refuses_an_lsb_that_c_x_does_not_give(tmp_path):
    path = sizing_copy(tmp_path, lambda data: data["corners"]["tt"].update(
        lsb_mv=data["corners"]["tt"]["lsb_mv"] * 1.01))
    with pytest.raises(kit.ModelError, match="LSB"):
        kit.load(path).converter("tt")


@pytest.mark.parametrize("scale, refused", [(1 + 2e-9, True), (1 - 2e-9, True), (1 + 0.5e-9, False)])
def test_lsb_is_checked_on_the_sizing_as_written_not_on_the_rounded_copy(tmp_path, scale, refused):
    # 2e-9 is past the LSB agreement but vanishes in the model's 8 significant digits
    path = sizing_copy(tmp_path, lambda data: data["corners"]["ff_hot"].update(
        lsb_mv=data["corners"]["ff_hot"]["lsb_mv"] * scale))
    if refused:
        with pytest.raises(kit.ModelError, match="corner ff_hot: LSB"):
            kit.load(path)
    else:
        kit.load(path)


def test_rounded_copy_keeps_eight_digits_and_leaves_other_values_alone():
    data = {"a": 1.23456784999, "b": [0.000123456786, 7, True, "tt"], "c": {"d": 5.0}}
    assert kit.rounded(data) == {"a": 1.2345678, "b": [0.00012345679, 7, True, "tt"], "c": {"d": 5.0}}
    assert isinstance(kit.rounded(data)["b"][1], int) and kit.rounded(data)["b"][2] is True


def test_sizing_reader_refuses_text_that_is_not_json(tmp_path):
    path = tmp_path / "sizing.json"
    path.write_text("kit = sky130\n")
    with pytest.raises(kit.ModelError, match="not valid JSON"):
        kit.load(path)


@pytest.mark.parametrize("path", [SKY130, SG13G2])
def test_kvco_from_g_a_agrees_with_the_sizing_tail_figure(path):
    # Second calculation: G_A back to K_VCO at X, against K_VCO at T times G_LS
    model = kit.load(path)
    for corner in model.corners:
        point = model.sizing["corners"][corner]
        at_t = point["with_wiring"]["kvco_mhz_per_v"] * model.sizing["level_shifter"]["g_ls"]
        assert model.converter(corner).kvco_mhz_per_v == pytest.approx(at_t, rel=1e-6), corner


def test_trim_step_follows_the_frequency_curve():
    model = kit.load(SKY130)
    code = model.sizing["corners"]["tt"]["startup_code"]
    here, up = model.converter("tt"), model.converter("tt", code + 1)
    curve = model.frequency_curve("tt")
    assert up.f3_mhz / here.f3_mhz == pytest.approx(curve(model.units(code + 1)) / curve(model.units(code)))
    # Fewer than the units' ratio, because the rail rises with current
    assert 1.0 < up.f3_mhz / here.f3_mhz < model.units(code + 1) / model.units(code)


# NETLIST CHECK

@pytest.mark.parametrize("name, width", [("tail_magic_style.spice", 1.0), ("tail_hdl21_style.spice", 1.0),
                                         ("tail_within_grid.spice", 1.004)])
def test_tail_source_is_read_from_either_netlist_style(name, width):
    assert circuit.tail_source(CASES / name) == (pytest.approx(width), 0.5)
    circuit.check_tail(kit.load(SKY130).sizing, CASES / name)


@pytest.mark.parametrize("name, message", [("tail_wider.spice", "tail source"), ("tail_garbled.spice", "unparsed"),
                                           ("tail_no_source.spice", "no device"), ("absent.spice", "no netlist")])
def test_tail_check_refuses_a_wrong_garbled_or_missing_netlist(name, message):
    with pytest.raises(circuit.CircuitError, match=message):
        circuit.check_tail(kit.load(SKY130).sizing, CASES / name)


def test_tail_check_refuses_a_netlist_without_the_cell(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt ring_stage A B\nX0 A B A A pfet w=1 l=1\n.ends\n")
    with pytest.raises(circuit.CircuitError, match="no subcircuit"):
        circuit.tail_source(path)


# NOISE AND SNR

def test_snr_against_the_hand_figure_of_the_target():
    # 64.2 dB over 5 pF is 1.09 fF rms, 0.092 LSB of 11.84 fF
    sigma_ff = 5000.0 / (2 * math.sqrt(2)) / 10 ** (64.2 / 20)
    assert studies.snr_db(sigma_ff / 11.84, 11.84, 5.0) == pytest.approx(64.2, abs=1e-9)
    assert sigma_ff == pytest.approx(1.09, abs=0.005)


@pytest.mark.parametrize("gain", [1.0, 1.7, 3.0])
def test_vco_quantization_noise_at_osr_3_against_the_hand_figure(gain):
    model = kit.load(SKY130)
    ideal = studies.with_gain(model.converter("tt", ideal=True), gain, 5.5)
    errors = studies.measurement_errors(ideal, 3, 20000, studies.top_band(model))
    hand = math.sqrt(2.0 / 12.0) / (3 * gain)
    assert studies.rms(errors) == pytest.approx(hand, rel=0.1)


def test_sar_alone_error_is_a_uniform_lsb():
    model = kit.load(SKY130)
    errors = studies.measurement_errors(model.converter("tt", ideal=True), 3, 20000, studies.top_band(model),
                                        sar_alone=True)
    assert studies.rms(errors) == pytest.approx(1 / math.sqrt(12), rel=0.03)


def test_crossing_picks_the_least_gain_above_which_all_points_meet():
    gains = [1.0, 2.0, 4.0, 8.0]
    assert studies.crossing(gains, [60.0, 66.0, 64.0, 67.0], 65.0) == pytest.approx(math.exp(
        math.log(4.0) + (65.0 - 64.0) / 3.0 * (math.log(8.0) - math.log(4.0))))
    assert studies.crossing(gains, [66.0, 67.0, 68.0, 69.0], 65.0) == 1.0
    assert studies.crossing(gains, [60.0, 61.0, 62.0, 64.9], 65.0) is None
    # Unequal values in the other order: the first point fails, the rest meet
    assert studies.crossing(gains, [64.0, 67.0, 66.0, 65.5], 65.0) == pytest.approx(math.exp(
        math.log(1.0) + (65.0 - 64.0) / 3.0 * (math.log(2.0) - math.log(1.0))))


def test_least_gain_study_finds_the_sizing_least_gain_within_ten_percent():
    model = kit.load(SKY130)
    study = studies.least_gain(model, gains=np.geomspace(1.2, 2.4, 9), measurements=8000)
    assert study["crossing"] is not None
    assert abs(study["deviation_pct"]) < 10.0


def test_sine_sndr_in_band_against_first_order_shaping_by_hand():
    # q2 is white with 1/12 level^2; (1 - z^-1) leaves 2/3 - (2 / pi) sin(pi / 3) of it below fs / 6
    model = kit.load(SKY130)
    sine = studies.sine(model, mismatch=False)
    amplitude = studies.SINE_AMPLITUDE * model.design["range_pf"] * 1000.0 / model.sizing["dac"]["c_unit_ff"]
    noise = (1.0 / 12.0) / sine["g_a"] ** 2 * (2.0 / 3.0 - 2.0 / math.pi * math.sin(math.pi / 3.0))
    hand = 10.0 * math.log10(amplitude ** 2 / 2.0 / noise)
    assert sine["sndr_band_db"] == pytest.approx(hand, abs=1.0)
    assert sine["g_d"] == pytest.approx(sine["g_a"], rel=0.02)
    assert sine["d2_0"] == pytest.approx(model.converter("tt").zero_advance(), abs=1.0 / studies.BURST + 0.02)


# CENTRE STUDY

def test_drift_is_the_spread_of_block_readings_and_needs_two_blocks():
    values = np.concatenate((np.zeros(studies.BLOCK), np.full(studies.BLOCK, 0.25), np.full(studies.BLOCK, -0.5)))
    assert studies.drift(values, 0) == pytest.approx(0.75)
    assert studies.drift(values[::-1].copy(), 0) == pytest.approx(0.75)
    with pytest.raises(studies.StudyError):
        studies.drift(np.zeros(studies.BLOCK), 0)


def test_centre_correction_holds_a_constant_capacitor():
    model = kit.load(SKY130)
    results = studies.centre(model)
    for event, row in results.items():
        assert row["corrected"] < 0.2, event
        assert row["paper"] > 10 * row["corrected"], event

    # By hand, the paper's scheme moves the reading by d2_0 (1 / G_A(5 pF) - 1 / G_A(1 pF))
    converter = model.converter("tt")
    hand = converter.zero_advance() * (1.0 / float(converter.gain(5.0)) - 1.0 / float(converter.gain(1.0)))
    assert results["C_SENSE 5 pF to 1 pF"]["paper"] == pytest.approx(hand, rel=0.25)


def test_background_rescale_needs_the_centre_subtracted():
    converter = simple()
    with pytest.raises(ValueError):
        calibration.Background(converter, 1.0, 170.0, subtract=False, scale=True)
    with pytest.raises(ValueError):
        calibration.Background(converter, 1.0, 170.0, subtract=False, scale=False).rescale(1.04)


# KIT REPORT

def test_kit_report_writes_plots_and_datasheet(tmp_path):
    result = subprocess.run([sys.executable, "-m", "kawcap.model", "kit", str(SG13G2), "--out", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    folder = tmp_path / "sg13g2" / "model"
    for name in ("least_gain.png", "snr_osr.png", "d2_histogram.png", "spectrum.png"):
        assert (folder / name).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n", name
    text = (folder / "datasheet.md").read_text()
    for heading in ("## Corners", "## Least gain", "## Centre study", "## Equation (1)", "## The paper's set-up"):
        assert heading in text
    figures = json.loads((folder / "model.json").read_text())
    assert abs(figures["least_gain"]["deviation_pct"]) < 10.0
    assert figures["equation_1"] < EQUATION_1_LIMIT
    assert "least-gain crossing" in result.stdout
