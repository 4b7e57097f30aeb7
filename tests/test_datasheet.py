import difflib
import json
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from kawcap.model import report

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "model"
SIZINGS = {"sky130": CASES / "sky130_sizing.json", "sg13g2": CASES / "sg13g2_sizing.json"}

# Each variant scales every float of the sizing and runs the model in its own environment. The
# thread counts reach OpenBLAS and OpenMP, and the SIMD setting leaves numpy its baseline kernels,
# as on a processor without AVX2 or AVX-512.
VARIANTS = {
    "as written": (1.0, {}),
    "1 + 1e-12, four threads": (1.0 + 1e-12, {"OPENBLAS_NUM_THREADS": "4", "OMP_NUM_THREADS": "4"}),
    "1 - 1e-12, baseline SIMD": (1.0 - 1e-12, {"NPY_DISABLE_CPU_FEATURES": "X86_V3 X86_V4"}),
}


def scaled(value, factor):
    if isinstance(value, float):
        return value * factor
    if isinstance(value, dict):
        return {key: scaled(item, factor) for key, item in value.items()}
    if isinstance(value, list):
        return [scaled(item, factor) for item in value]
    return value


def datasheets(package, kit, folder, variants=VARIANTS):
    """The datasheet of each variant, made by the kawcap package under package. Every run reads its
    sizing as sizing.json in its own folder, so the generator line is the same in all."""
    data = json.loads(SIZINGS[kit].read_text())

    def one(name):
        factor, settings = variants[name]
        where = folder / name.replace(" ", "_").replace(",", "")
        where.mkdir(parents=True)
        (where / "sizing.json").write_text(json.dumps(scaled(data, factor), indent=1))
        environment = dict(os.environ, PYTHONPATH=str(package), **settings)
        result = subprocess.run([sys.executable, "-m", "kawcap.model", "kit", "sizing.json", "--out", "out"],
                                cwd=where, env=environment, capture_output=True, text=True)
        assert result.returncode == 0, f"{name}: {result.stderr}"
        return (where / "out" / kit / "model" / "datasheet.md").read_text()

    with ThreadPoolExecutor(max_workers=max(1, min(len(variants), len(os.sched_getaffinity(0))))) as pool:
        return dict(zip(variants, pool.map(one, variants)))


def moved(texts):
    """Lines of each variant's datasheet that differ from the sizing as written."""
    base = texts["as written"].splitlines()
    found = {}
    for name, text in texts.items():
        lines = [line for line in difflib.unified_diff(base, text.splitlines(), lineterm="", n=0)
                 if line[:1] in "+-" and not line.startswith(("+++", "---"))]
        if lines:
            found[name] = lines
    return found


def planted(tmp_path, patch):
    shutil.copytree(ROOT / "kawcap", tmp_path / "package" / "kawcap")
    subprocess.run(["patch", "-p1", "-s", "-i", str(CASES / patch)], cwd=tmp_path / "package", check=True)
    return tmp_path / "package"


# DATASHEETS

@pytest.mark.parametrize("kit", SIZINGS)
def test_datasheet_does_not_move_with_the_last_bits_threads_or_simd(tmp_path, kit):
    texts = datasheets(ROOT, kit, tmp_path)
    assert moved(texts) == {}


def test_a_sizing_read_at_full_precision_moves_the_datasheet(tmp_path):
    variants = {name: VARIANTS[name] for name in ("as written", "1 + 1e-12, four threads")}
    found = moved(datasheets(planted(tmp_path, "read_every_bit.patch"), "sky130", tmp_path / "runs", variants))
    assert "1 + 1e-12, four threads" in found


@pytest.mark.xfail(reason="listed miss: the residual printed in full moves only with another processor's or "
                          "library's arithmetic, and this machine's thread counts and SIMD levels give the same bits")
def test_a_residual_printed_in_full_moves_the_datasheet(tmp_path):
    variants = {name: VARIANTS[name] for name in ("as written", "1 - 1e-12, baseline SIMD")}
    found = moved(datasheets(planted(tmp_path, "residual_in_full.patch"), "sky130", tmp_path / "runs", variants))
    assert found


def test_moved_lines_name_each_variant_that_differs():
    texts = {"as written": "a\nb = 1.85e-12\nc\n", "same": "a\nb = 1.85e-12\nc\n", "other": "a\nb = 1.53e-12\nc\n"}
    assert moved(texts) == {"other": ["-b = 1.85e-12", "+b = 1.53e-12"]}


# RESIDUAL

@pytest.mark.parametrize("value, printed", [
    (1.85e-12, "less than 1e-9 LSB"), (0.0, "less than 1e-9 LSB"), (0.99e-9, "less than 1e-9 LSB"),
    (1.01e-9, "at most 1e-09 LSB"), (3.2e-7, "at most 3.2e-07 LSB"),
])
def test_residual_is_stated_against_the_rounding_bound(value, printed):
    assert report.residual_text(value)[0] == printed


@pytest.mark.parametrize("value", [float("nan"), float("inf"), -1e-12])
def test_a_garbled_residual_fails(value):
    with pytest.raises(ValueError, match="residual"):
        report.residual_text(value)
