import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "budget"
FAKE = CASES / "fake_ngspice.py"
RUN = Path("signoff", "spec", "ring", "tt")

specification = importlib.util.spec_from_file_location("budget_ring", ROOT / "benches" / "budget" / "ring.py")
budget = importlib.util.module_from_spec(specification)
specification.loader.exec_module(budget)


def signoff_copy(tmp_path, log="time_points = 1000\niterations = 4000\n"):
    """The case sign-off tree, with the command.log that signoff leaves in the run folder."""
    shutil.copytree(CASES / "signoff", tmp_path / "signoff")
    if log is not None:
        (tmp_path / RUN / "command.log").write_text(f"f_icm_mhz = 0.478\n{log}")
    return tmp_path / RUN


def runs(ring_cpu, reference_cpu, ring_points=1000):
    return {"ring": [{"cpu": cpu, "wall": cpu + 1, "time_points": ring_points, "iterations": 4000}
                     for cpu in ring_cpu],
            "reference": [{"cpu": cpu, "wall": cpu + 1, "time_points": 400, "iterations": 1600}
                          for cpu in reference_cpu]}


# SUMMARY

def test_ratio_is_ring_over_reference_pair_by_pair():
    found = budget.summary(runs([60.0, 70.0], [20.0, 35.0]), {})
    assert found["ratio"] == pytest.approx((2.0, 2.5, 3.0))
    assert found["ring_cpu"] == pytest.approx((60.0, 65.0, 70.0))
    assert found["reference_wall"] == pytest.approx((21.0, 28.5, 36.0))


def test_spread_is_the_same_in_either_order():
    assert budget.spread([3.0, 1.0, 2.0]) == budget.spread([2.0, 1.0, 3.0]) == (1.0, 2.0, 3.0)
    assert budget.summary(runs([70.0, 60.0], [35.0, 20.0]), {})["ratio"] == pytest.approx((2.0, 2.5, 3.0))


def test_counts_that_differ_between_runs_fail():
    data = runs([60.0, 61.0], [20.0, 20.0])
    data["ring"][1]["time_points"] = 1001
    with pytest.raises(budget.BudgetError, match="ring: time_points differ"):
        budget.summary(data, {})


@pytest.mark.parametrize("ring_cpu, reference_cpu", [([60.0, 61.0], [20.0]), ([], [])])
def test_runs_that_do_not_pair_up_fail(ring_cpu, reference_cpu):
    with pytest.raises(budget.BudgetError, match="pair up"):
        budget.summary(runs(ring_cpu, reference_cpu), {})


def test_counts_that_differ_from_the_sign_off_run_fail():
    data = runs([60.0], [20.0])
    assert budget.summary(data, {"time_points": 1000, "iterations": 4000})["ring_time_points"] == 1000
    with pytest.raises(budget.BudgetError, match="1000 time_points here and 1001 in the sign-off run"):
        budget.summary(data, {"time_points": 1001, "iterations": 4000})


@pytest.mark.parametrize("log, message", [
    (None, "did not finish"), ("time_points = 1000\n", "no whole count iterations"),
    ("time_points = 1e3\niterations = 4000\n", "no whole count time_points"),
])
def test_a_sign_off_run_without_its_counts_fails(tmp_path, log, message):
    with pytest.raises(budget.BudgetError, match=message):
        budget.recorded(signoff_copy(tmp_path, log))


# NETLIST

def test_devices_and_capacitors_of_the_ring_core_only():
    assert budget.devices(CASES / RUN / "cells.spice") == {"devices": 3, "capacitors": 2}


def test_a_netlist_without_the_whole_cell_fails(tmp_path):
    text = (CASES / RUN / "cells.spice").read_text()
    (tmp_path / "cut.spice").write_text(text.replace(".ends ring_core\n", ""))
    with pytest.raises(budget.BudgetError, match="no whole subcircuit ring_core"):
        budget.devices(tmp_path / "cut.spice")


# RUNS

@pytest.mark.parametrize("missing, message", [
    (RUN / "cells.spice", "no cells.spice"), (Path("signoff", "spice", ".spiceinit"), "start-up file"),
])
def test_a_run_without_its_netlist_or_start_up_file_fails(tmp_path, missing, message):
    run = signoff_copy(tmp_path)
    (tmp_path / missing).unlink()
    (tmp_path / "scratch").mkdir()
    with pytest.raises(budget.BudgetError, match=message):
        budget.prepare(run, tmp_path / "scratch")


def test_the_copies_include_each_other_and_the_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kits")
    run = signoff_copy(tmp_path)
    text = (run / "ring_core.sp").read_text().replace("RUN", str(run))
    (run / "ring_core.sp").write_text(text)
    (tmp_path / "scratch").mkdir()
    decks = budget.prepare(run, tmp_path / "scratch")
    assert f".include {tmp_path / 'scratch' / 'cells.spice'}" in decks["ring"].read_text()
    assert ".lib /kits/sky130A/libs.tech/combined/sky130.lib.spice tt" in decks["reference"].read_text()
    assert (tmp_path / "scratch" / ".spiceinit").read_text() == "set num_threads=1\nset ngbehavior=hsa\n"


def test_a_missing_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    (tmp_path / "scratch").mkdir()
    with pytest.raises(budget.BudgetError, match="PDK_ROOT"):
        budget.prepare(signoff_copy(tmp_path), tmp_path / "scratch")


def test_cpu_time_against_the_fakes_own_account(tmp_path, monkeypatch):
    deck = tmp_path / "ring_core.sp"
    shutil.copy(CASES / RUN / "ring_core.sp", deck)
    found, own = {}, {}
    for spin in ("0", "0.5"):
        monkeypatch.setenv("FAKE_CPU_S", spin)
        found[spin] = budget.run_once(deck, "ring_done", None, str(FAKE))
        own[spin] = float(deck.with_suffix(".log").read_text().split("fake_cpu = ")[1].split()[0])

    # A second measurement: what the fake counted itself. The interpreter's start and exit, which
    # it cannot count, are in both runs and drop out of the difference.
    assert found["0.5"]["cpu"] - found["0"]["cpu"] == pytest.approx(own["0.5"] - own["0"], rel=0.1)
    assert found["0.5"]["wall"] >= 0.9 * found["0.5"]["cpu"]
    assert (found["0.5"]["time_points"], found["0.5"]["iterations"]) == (1000, 4000)


@pytest.mark.parametrize("failure, message", [
    ("exit", "failed or stopped early"), ("counts", "no transient timepoints"),
])
def test_a_failed_run_or_one_without_counts_fails(tmp_path, monkeypatch, failure, message):
    monkeypatch.setenv("FAKE_FAIL", failure)
    deck = tmp_path / "ring_core.sp"
    shutil.copy(CASES / RUN / "ring_core.sp", deck)
    with pytest.raises(budget.BudgetError, match=message):
        budget.run_once(deck, "ring_done", None, str(FAKE))


def test_a_whole_benchmark_on_the_fake(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_CPU_S", "0.05")
    monkeypatch.setenv("PDK_ROOT", "/nowhere")
    assert budget.main([str(signoff_copy(tmp_path)), "--pairs", "2", "--core", "0", "--ngspice", str(FAKE)]) == 0
    out = capsys.readouterr().out
    assert "tt: 2 pairs with the reference" in out
    assert "ring bench: 1000 accepted time points, 4000 iterations, 3 devices and 2 parasitic capacitors" in out
    assert "reference: 400 accepted time points, 1600 iterations" in out


def test_no_pairs_fails(tmp_path, capsys):
    assert budget.main([str(signoff_copy(tmp_path)), "--pairs", "0", "--ngspice", str(FAKE)]) == 1
    assert "at least one pair" in capsys.readouterr().err
