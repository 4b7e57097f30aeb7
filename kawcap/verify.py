import argparse
import fcntl
import hashlib
import json
import math
import os
import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path
from string import Template

from kawcap import fields, kits
from kawcap.codes import CODES, CodeError, at_code
from kawcap.waveform import SETTLED_PCT, WaveformError, check, halves, mean_between, rising_crossings

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "ring" / "ring.sp"

TRIM_BITS = 6
TUNE_STEP_V = 0.005
AGREEMENT_PCT = 1.0

# The stop time still gives the full cycle count when the ring runs at half
# the predicted frequency.
LENGTH_MARGIN = 2.0

SETTLE_CYCLES = {"icm": 2, "tail": 15}
MEASURED_CYCLES = {"icm": 6, "tail": 10}


# The timing study found trtol=2 without a step limit good on SKY130 at tt, but
# at ff_cold it read the ring 28 % fast. Every point therefore also holds the
# step to a fraction of the predicted period, which keeps K_VCO within 0.3 % of
# a 5 ps run on both kits. The I_CM ring's edges are slow, so the SG13G2 limit
# is not applied to it.
STEP_CONTROL = {
    "sky130": {"options": ".option trtol=2", "max_step": None},
    "sg13g2": {"options": "", "max_step": 100e-12},
}
STEPS_PER_CYCLE = 200

PORTS = (["VDD", "VSS", "T", "PHI3"] + [f"TRIM{bit}" for bit in range(TRIM_BITS)] + ["RAIL"]
         + [f"OUT{stage}{side}" for stage in range(7) for side in "PN"])

FIGURES = [
    # name, heading, unit, in the table
    ("f_icm", "f at I_CM", "MHz", True),
    ("rail_icm", "rail at I_CM", "V", True),
    ("f_code0", "f code 0", "MHz", True),
    ("f_code32", "f code 32", "MHz", True),
    ("f_code63", "f code 63", "MHz", True),
    ("f_startup", "f start-up code", "MHz", True),
    ("kvco", "K_VCO", "MHz/V", True),
    ("kvco_per_f", "K_VCO / f", "1/V", True),
    ("rail_code0", "rail code 0", "V", False),
    ("rail_code32", "rail code 32", "V", False),
    ("rail_code63", "rail code 63", "V", False),
]

# Largest error each figure may show at any corner: the schematic ring, and the extracted ring core
# against the last pass of the sizing
TARGETS_PCT = {
    "schematic": {"f_code0": 10, "f_code32": 10, "f_code63": 10, "f_startup": 10, "kvco": 10, "kvco_per_f": 8},
    "extracted": {"f_startup": 10, "kvco": 15, "f_icm": 25},
}
SIGNOFF_CONFIG = "signoff/vco_quantizer_{kit}.toml"
RING_BENCH = "ring"
SHIFTER_BENCH = "shifter"
SHIFTER_FIGURES = [
    # name, heading, unit
    ("g_ls", "G_LS", ""),
    ("g_ls_error_pct", "G_LS error", "%"),
    ("t_step_rise_mv", "T at release - VB", "mV"),
    ("t_step_rise_error_pct", "against the VB dip", "%"),
    ("t_step_fall_mv", "T step as PHI3 falls", "mV"),
    ("kick_fc_per_lsb", "kick on T", "fC/LSB"),
    ("kick_error_pct", "kick error", "%"),
]


class VerifyError(ValueError):
    pass


class DeckTemplate(Template):
    delimiter = "@"


@dataclass(frozen=True)
class Point:
    name: str
    phi3: bool
    code: int
    tune_v: float
    frequency_mhz: float
    rail_v: float
    settle_cycles: int
    measured_cycles: int


@dataclass(frozen=True)
class Measurement:
    frequency_mhz: float
    rail_v: float
    cycles: int


# SIZING

def load_sizing(path, kit_name, corner_names):
    try:
        return _sizing(fields.load(path), kit_name, corner_names)
    except fields.FieldError as error:
        raise VerifyError(str(error)) from None


def _sizing(data, kit_name, corner_names):
    if fields.field(data, "kit") != kit_name:
        raise VerifyError(f"sizing: kit: {data['kit']!r}, expected {kit_name!r}")
    bits = fields.whole(data, "trim.bits", 1)
    if bits != TRIM_BITS:
        raise VerifyError(f"sizing: trim.bits: {bits}, the ring check drives {TRIM_BITS}")
    sizing = {
        "kit": kit_name,
        "base_units": fields.whole(data, "trim.base_units", 1),
        "ibias_ua": fields.number(data, "bias.ibias_ua", positive=True),
        "replica": {
            "w": fields.number(data, "bias.replica.w", positive=True),
            "l": fields.number(data, "bias.replica.l", positive=True),
            "m": fields.whole(data, "bias.replica.m", 1),
            "flavour": fields.field(data, "bias.replica.flavour"),
        },
        "icm_ua": fields.number(data, "icm.current_ua", positive=True),
        "corners": {},
    }

    for name in corner_names:
        prefix = f"corners.{name}"
        predicted = {
            "startup_code": fields.whole(data, f"{prefix}.startup_code", 0, 2 ** TRIM_BITS - 1),
            "f_icm": fields.number(data, f"{prefix}.f_icm_mhz", positive=True),
            "rail_icm": fields.number(data, f"{prefix}.rail_icm_v", positive=True),
            "kvco": fields.number(data, f"{prefix}.kvco_mhz_per_v", nonzero=True),
            "f_startup": fields.number(data, f"{prefix}.f_at_startup_mhz", positive=True),
            "kvco_per_f": fields.number(data, f"{prefix}.kvco_per_f_per_v", nonzero=True),
        }
        for code in CODES:
            predicted[f"f_code{code}"] = fields.number(data, f"{prefix}.f_code_mhz.{code}", positive=True)
            predicted[f"rail_code{code}"] = fields.number(data, f"{prefix}.rail_code_v.{code}", positive=True)
        sizing["corners"][name] = predicted
    return sizing


def check_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise VerifyError(f"no ring_check netlist at {path} (kawcap build writes it)")
    lines = path.read_text(errors="replace").splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == "ring_check":
            ports = words[2:]
            for following in lines[index + 1:]:
                if not following.startswith("+"):
                    break
                ports += following[1:].split()
            ports = [port for port in ports if "=" not in port]
            if [port.upper() for port in ports] != PORTS:
                raise VerifyError(f"{path}: ring_check ports {' '.join(ports)}, "
                                  f"expected {' '.join(PORTS)}")
            return path
    raise VerifyError(f"{path}: no subcircuit ring_check")


# POINTS

def points(predicted):
    tail = (SETTLE_CYCLES["tail"], MEASURED_CYCLES["tail"])
    result = [Point("icm", False, 0, 0.0, predicted["f_icm"], predicted["rail_icm"],
                    SETTLE_CYCLES["icm"], MEASURED_CYCLES["icm"])]
    for code in CODES:
        result.append(Point(f"code{code}", True, code, 0.0, predicted[f"f_code{code}"],
                            predicted[f"rail_code{code}"], *tail))
    code = predicted["startup_code"]
    try:
        frequency, rail = at_code(predicted, "f_code", code), at_code(predicted, "rail_code", code)
    except CodeError as error:
        raise VerifyError(str(error)) from None
    result.append(Point("kvco_up", True, code, TUNE_STEP_V, frequency, rail, *tail))
    result.append(Point("kvco_down", True, code, -TUNE_STEP_V, frequency, rail, *tail))
    return result


# DECK

def deck(kit, corner, sizing, netlist, point):
    from kawcap.kits import models

    vdd = float(corner["vdd"])
    scale = corner.get("params", {}).get("ibias_scale")
    if isinstance(scale, bool) or not isinstance(scale, (int, float)) or not scale > 0:
        raise VerifyError(f"corner {corner['name']}: params.ibias_scale {scale!r} "
                          "is not a positive number")
    period = 1e-6 / point.frequency_mhz
    stop_time = LENGTH_MARGIN * (point.settle_cycles + point.measured_cycles + 1) * period
    step = STEP_CONTROL[kit.name]
    max_step = period / STEPS_PER_CYCLE
    if point.phi3 and step["max_step"]:
        max_step = min(max_step, step["max_step"])

    replica = sizing["replica"]
    device = models.instance(kit, "xreplica", "vb", "vb", "vdd", "vdd", replica["flavour"],
                             replica["w"], replica["l"])
    # The kit line carries m=1 on SG13G2 and no m on SKY130
    device = re.sub(r"\s+m=1$", "", device) + f" m={replica['m']}"

    values = {
        "point": point.name,
        "corner": corner["name"],
        "kit": kit.name,
        "header": "\n".join(models.header(kit, corner["process"])),
        "netlist": str(Path(netlist).resolve()),
        "temp": f"{float(corner['temp']):g}",
        "options": step["options"],
        "vdd": f"{vdd:g}",
        "rail_start": f"{point.rail_v:.4g}",
        "phi3": f"{vdd if point.phi3 else 0.0:g}",
        "ibias_ua": f"{sizing['ibias_ua'] * scale:.6g}",
        "replica": device,
        "tune_v": f"{point.tune_v:g}",
        "icm_ua": f"{sizing['icm_ua']:.6g}",
        "print_step": f"{period / 100:.4g}",
        "stop_time": f"{stop_time:.6g}",
        "max_step": f"{max_step:.4g}",
        "first_rise": str(point.settle_cycles + 1),
        "last_rise": str(point.settle_cycles + 1 + point.measured_cycles),
        "measured_cycles": str(point.measured_cycles),
    }
    for bit in range(TRIM_BITS):
        on = point.phi3 and (point.code >> bit) & 1
        values[f"trim{bit}"] = f"{vdd if on else 0.0:g}"
    return DeckTemplate(TEMPLATE.read_text()).substitute(values)


# MEASUREMENT

def measure(times, difference, rail, settle_cycles, measured_cycles):
    try:
        check(times, rail)
        crossings = rising_crossings(times, difference)
    except WaveformError as error:
        raise VerifyError(str(error)) from None
    seen = len(crossings) - settle_cycles - 1
    if seen < measured_cycles:
        raise VerifyError(f"{max(seen, 0)} whole cycles after {settle_cycles} settling cycles, "
                          f"{measured_cycles} needed ({len(crossings)} rising crossings in all)")
    window = crossings[settle_cycles:settle_cycles + measured_cycles + 1]
    start, end = window[0], window[-1]
    first, second = halves(window)
    if abs(second - first) > SETTLED_PCT / 100 * first:
        raise VerifyError(f"not settled: {first / 1e6:.5g} MHz then {second / 1e6:.5g} MHz "
                          f"over the measured cycles")
    return Measurement(measured_cycles / (end - start) / 1e6,
                       mean_between(times, rail, start, end), measured_cycles)


def read_waveform(path):
    path = Path(path)
    if not path.is_file():
        raise VerifyError(f"no waveform {path}")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or lines[0].split() != ["time", "ring_difference", "v(rail)"]:
        raise VerifyError(f"{path}: unexpected header {lines[0] if lines else ''!r}")
    columns = ([], [], [])
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            row = [float(word) for word in words]
        except ValueError:
            row = []
        if len(row) != 3:
            raise VerifyError(f"{path}:{number}: unparsed line {line!r}")
        for column, value in zip(columns, row):
            column.append(value)
    return columns


def read_log(text):
    if "ring_done" not in text:
        raise VerifyError("ngspice stopped before the end of the deck")
    errors = [line.strip() for line in text.splitlines() if re.match(r"\s*error\b", line, re.I)]
    if errors:
        raise VerifyError(f"ngspice: {errors[0]}")
    found = {}
    for name in ("ring_period", "ring_rail"):
        match = re.search(rf"^\s*{name}\s*=\s*(\S+)", text, re.M)
        if not match:
            raise VerifyError(f"ngspice log has no {name}")
        try:
            found[name] = float(match.group(1))
        except ValueError:
            raise VerifyError(f"ngspice log: {name} = {match.group(1)!r}") from None
        if not math.isfinite(found[name]) or (name == "ring_period" and found[name] <= 0):
            raise VerifyError(f"ngspice log: {name} = {found[name]}")
    return 1e-6 / found["ring_period"], found["ring_rail"]


def check_agreement(frequency_mhz, meas_frequency_mhz):
    if abs(frequency_mhz - meas_frequency_mhz) > AGREEMENT_PCT / 100 * meas_frequency_mhz:
        raise VerifyError(f"crossing count {frequency_mhz:.5g} MHz and ngspice meas "
                          f"{meas_frequency_mhz:.5g} MHz disagree")


# RUNS

def run_point(folder, deck_text, spiceinit, point):
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("ring.log", "ring.dat"):
        (folder / name).unlink(missing_ok=True)
    (folder / "ring.sp").write_text(deck_text)
    (folder / ".spiceinit").write_text(spiceinit)

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    started = time.monotonic()
    try:
        result = subprocess.run(["ngspice", "-b", "ring.sp"], cwd=folder, env=environment,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                errors="replace")
    except FileNotFoundError:
        raise VerifyError("ngspice is not on PATH") from None
    seconds = time.monotonic() - started
    (folder / "ring.log").write_text(result.stdout)
    if result.returncode != 0:
        raise VerifyError(f"ngspice exit code {result.returncode}, see {folder / 'ring.log'}")

    if "ring_done" not in result.stdout:
        raise VerifyError(f"ngspice stopped before the end of the deck, see {folder / 'ring.log'}")
    measured = measure(*read_waveform(folder / "ring.dat"),
                       point.settle_cycles, point.measured_cycles)
    meas_frequency, meas_rail = read_log(result.stdout)
    check_agreement(measured.frequency_mhz, meas_frequency)
    return {
        "frequency_mhz": measured.frequency_mhz,
        "rail_v": measured.rail_v,
        "meas_frequency_mhz": meas_frequency,
        "meas_rail_v": meas_rail,
        "cycles": measured.cycles,
        "predicted_frequency_mhz": point.frequency_mhz,
        "seconds": round(seconds, 2),
    }


def simulated_figures(results):
    # Figures whose runs all passed
    figures = {}
    if "icm" in results:
        figures["f_icm"] = results["icm"]["frequency_mhz"]
        figures["rail_icm"] = results["icm"]["rail_v"]
    for code in CODES:
        if f"code{code}" in results:
            figures[f"f_code{code}"] = results[f"code{code}"]["frequency_mhz"]
            figures[f"rail_code{code}"] = results[f"code{code}"]["rail_v"]
    if "kvco_up" in results and "kvco_down" in results:
        up, down = results["kvco_up"]["frequency_mhz"], results["kvco_down"]["frequency_mhz"]
        figures["kvco"] = (down - up) / (2 * TUNE_STEP_V)
        figures["f_startup"] = (up + down) / 2
        figures["kvco_per_f"] = figures["kvco"] / figures["f_startup"]
    return figures


def target_lines(largest, kind, figures=FIGURES):
    """Each target of this kind of check against the largest error of its figure; a figure with no
    passed run at any corner is not met."""
    headings = {name: heading for name, heading, *_ in figures}
    lines = []
    for name, bound in TARGETS_PCT[kind].items():
        entry = largest.get(name)
        if entry is None:
            lines.append(f"- {headings[name]} within {bound:g} %: not met, no run passed")
            continue
        verdict = "met" if abs(entry["error_pct"]) <= bound else "not met"
        lines.append(f"- {headings[name]} within {bound:g} %: {verdict}, largest {entry['error_pct']:+.1f} % "
                     f"at {entry['corner']}")
    return lines


def error_pct(simulated, predicted):
    return 100.0 * (simulated - predicted) / predicted


def compare(predicted, simulated, shown=FIGURES):
    figures = {}
    for name, *_ in shown:
        value = simulated.get(name)
        figures[name] = {
            "predicted": predicted[name],
            "simulated": value,
            "error_pct": None if value is None else error_pct(value, predicted[name]),
        }
    return figures


def largest_errors(corners):
    # Largest error magnitude of each figure, the first corner winning a tie
    largest = {}
    for corner, figures in corners.items():
        for name, figure in figures.items():
            error = figure["error_pct"]
            if error is None:
                continue
            if name not in largest or abs(error) > abs(largest[name]["error_pct"]):
                largest[name] = {"corner": corner, "error_pct": error}
    return largest


# REPORT

def _cell(figure, unit):
    digits = 3 if unit == "V" else 4
    predicted = f"{figure['predicted']:.{digits}g}"
    if figure["simulated"] is None:
        return f"{predicted} / failed"
    return f"{predicted} / {figure['simulated']:.{digits}g} ({figure['error_pct']:+.1f} %)"


def table(corners, figures=FIGURES):
    shown = [(name, heading, unit) for name, heading, unit, in_table in figures if in_table]
    lines = ["| corner | " + " | ".join(f"{heading} ({unit})" for _, heading, unit in shown) + " |",
             "|---" * (len(shown) + 1) + "|"]
    for corner, figures in corners.items():
        lines.append(f"| {corner} | "
                     + " | ".join(_cell(figures[name], unit) for name, _, unit in shown) + " |")
    return lines


def largest_lines(largest, figures=FIGURES):
    lines = []
    for name, heading, unit, _ in figures:
        if name in largest:
            entry = largest[name]
            lines.append(f"- {heading}: {entry['error_pct']:+.1f} % at {entry['corner']}")
    return lines


def _digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:16]


def _shown(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(Path.cwd()))
    except ValueError:
        return str(path)


def markdown(kit_name, report):
    lines = [
        f"# Ring check, {kit_name}",
        "",
        f"Predictions of {report['sizing']} (sha256 {report['sizing_sha256']}) against ngspice "
        f"on the schematic netlist {report['netlist']} (sha256 {report['netlist_sha256']}). "
        "Each cell gives the predicted and simulated value and the error (sim - predicted) / "
        "predicted. K_VCO is -df/dV_T at the start-up code from T moved by "
        f"+/-{TUNE_STEP_V * 1000:g} mV.",
        "",
    ]
    if report["netlist_older_than_sizing"]:
        lines += ["The netlist is older than the sizing, so the build may not match it.", ""]
    lines += table(report["figures"])
    lines += ["", "Largest errors:", ""] + largest_lines(report["largest"])
    lines += ["", "Targets:", ""] + target_lines(report["largest"], "schematic")
    if report["failures"]:
        lines += ["", "Failed runs:", ""] + [f"- {failure}" for failure in report["failures"]]
    return "\n".join(lines) + "\n"


# COMMAND

def add_arguments(parser):
    parser.add_argument("--kit", required=True, help="kit name (sky130 or sg13g2)")
    parser.add_argument("--build", default="build", help="build folder (default build)")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1,
                        help="ngspice runs at once (default: every core)")
    parser.add_argument("--corners", help="comma-separated corner names (default: all seven)")
    parser.add_argument("--extracted", action="store_true",
                        help="run the ring bench through signoff sim on the extracted ring core instead")
    parser.add_argument("--runs", help="with --extracted: the spec folder of a finished signoff run, whose "
                                       "ring/CORNER and shifter/CORNER command.log files are read instead of "
                                       "running signoff sim")


@contextmanager
def exclusive(folder):
    # Two runs in one build folder would overwrite each other's waveforms
    folder.mkdir(parents=True, exist_ok=True)
    with (folder / ".lock").open("w") as lock:
        try:
            fcntl.flock(lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            raise VerifyError(f"another kawcap verify is running in {folder}") from None
        yield


def select_corners(kit_name, wanted):
    from kawcap.kits import models

    corners = models.corners(kit_name)
    if not wanted:
        return corners
    names = [name.strip() for name in wanted.split(",") if name.strip()]
    known = {corner["name"]: corner for corner in corners}
    unknown = [name for name in names if name not in known]
    if unknown or not names:
        raise VerifyError(f"unknown corner {', '.join(unknown) or wanted!r}: "
                          f"known corners are {', '.join(known)}")
    return [known[name] for name in names]


def verify_kit(args):
    from kawcap.kits import models

    kit = kits.get(args.kit)
    if kit.name not in STEP_CONTROL:
        raise VerifyError(f"no time step setting for kit {kit.name!r}")
    if args.jobs < 1:
        raise VerifyError(f"--jobs {args.jobs}: must be at least 1")
    build = Path(args.build) / kit.name
    corners = select_corners(kit.name, args.corners)
    sizing_path = build / "sizing.json"
    sizing = load_sizing(sizing_path, kit.name, [corner["name"] for corner in corners])
    netlist = check_netlist(build / "netlist" / "ring_check.spice")
    stale = netlist.stat().st_mtime < sizing_path.stat().st_mtime
    if stale:
        print(f"kawcap verify: warning: {netlist} is older than {sizing_path}", flush=True)
    flavours = models.flavours(kit)
    if sizing["replica"]["flavour"] not in flavours:
        raise VerifyError(f"sizing: bias.replica.flavour: {sizing['replica']['flavour']!r} "
                          f"is not one of {', '.join(flavours)}")
    spiceinit = "\n".join(models.spiceinit(kit)) + "\n"

    jobs = []
    for corner in corners:
        for point in points(sizing["corners"][corner["name"]]):
            text = deck(kit, corner, sizing, netlist, point)
            folder = build / "verify" / corner["name"] / point.name
            jobs.append((corner["name"], point, folder, text, spiceinit))

    def attempt(job):
        corner_name, point, folder, text, spiceinit = job
        try:
            result = run_point(folder, text, spiceinit, point)
        except VerifyError as error:
            print(f"kawcap verify: {corner_name}/{point.name} failed: {error}", flush=True)
            return job, None, str(error)
        print(f"kawcap verify: {corner_name}/{point.name} {result['seconds']:.1f} s, "
              f"{result['frequency_mhz']:.4g} MHz, rail {result['rail_v']:.3f} V", flush=True)
        return job, result, None

    with exclusive(build / "verify"), ThreadPoolExecutor(max_workers=args.jobs) as pool:
        outcomes = list(pool.map(attempt, jobs))

    results, failures = {corner["name"]: {} for corner in corners}, []
    for (corner_name, point, *_), result, error in outcomes:
        if error is None:
            results[corner_name][point.name] = result
        else:
            failures.append(f"{corner_name}/{point.name}: {error}")

    figures = {}
    for corner in corners:
        name = corner["name"]
        figures[name] = compare(sizing["corners"][name], simulated_figures(results[name]))

    report = {
        "kit": kit.name,
        "status": "fail" if failures else "pass",
        "sizing": _shown(sizing_path),
        "sizing_sha256": _digest(sizing_path),
        "netlist": _shown(netlist),
        "netlist_sha256": _digest(netlist),
        "netlist_older_than_sizing": stale,
        "tune_step_v": TUNE_STEP_V,
        "figures": figures,
        "largest": largest_errors(figures),
        "points": results,
        "failures": failures,
    }
    (build / "verify.json").write_text(json.dumps(report, indent=2) + "\n")
    text = markdown(kit.name, report)
    (build / "verify.md").write_text(text)
    print("\n".join(table(figures)))
    print("\nLargest errors:")
    print("\n".join(largest_lines(report["largest"])))
    print("\nTargets:")
    print("\n".join(target_lines(report["largest"], "schematic")))
    if failures:
        print(f"kawcap verify: {len(failures)} of {len(jobs)} runs failed")
        return 1
    return 0


# EXTRACTED

def extracted_predictions(path, kit_name, corner_names):
    """The sizing's figures with the wiring estimate and the VB dip, which the extracted ring core should read."""
    try:
        data = fields.load(path)
        if fields.field(data, "kit") != kit_name:
            raise VerifyError(f"sizing: kit: {data['kit']!r}, expected {kit_name!r}")
        found = {}
        for name in corner_names:
            prefix = f"corners.{name}.with_wiring"
            predicted = {"f_icm": fields.number(data, f"{prefix}.f_icm_mhz", positive=True),
                         "rail_icm": fields.number(data, f"{prefix}.rail_icm_v", positive=True)}
            for code in CODES:
                predicted[f"f_code{code}"] = fields.number(data, f"{prefix}.f_code_mhz.{code}", positive=True)
                predicted[f"rail_code{code}"] = fields.number(data, f"{prefix}.rail_code_v.{code}", positive=True)
            predicted["f_startup"] = fields.number(data, f"{prefix}.f_at_startup_mhz", positive=True)
            predicted["kvco"] = fields.number(data, f"{prefix}.kvco_mhz_per_v", nonzero=True)
            predicted["kvco_per_f"] = fields.number(data, f"{prefix}.kvco_per_f_per_v", nonzero=True)
            found[name] = predicted
        return found
    except fields.FieldError as error:
        raise VerifyError(str(error)) from None


def read_figures(text, where):
    """Figures a bench printed as "name = value", one a line."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise VerifyError(f"{where}: {match.group(1)} = {match.group(2)!r}") from None
        if not math.isfinite(value):
            raise VerifyError(f"{where}: {match.group(1)} = {value}")
        found[match.group(1)] = value
    return found


def bench_figures(figures):
    """The ring bench's printed figures under the names of the comparison."""
    found = {}
    for name, printed in (("f_icm", "f_icm_mhz"), ("rail_icm", "rail_icm_v"),
                          *((f"f_code{code}", f"f_code{code}_mhz") for code in CODES),
                          *((f"rail_code{code}", f"rail_code{code}_v") for code in CODES),
                          ("f_startup", "f_startup_mhz"), ("kvco", "kvco_startup_mhz_per_v")):
        if printed in figures:
            found[name] = figures[printed]
    if "f_startup" in found and "kvco" in found:
        found["kvco_per_f"] = found["kvco"] / found["f_startup"]
    return found


def run_extracted(kit, corners, runs=None, bench=RING_BENCH,
                  needed=("f_icm_mhz", "rail_icm_v", "restorer_missed", "restorer_missed_top", "f_startup_mhz",
                          "kvco_startup_mhz_per_v")):
    """A bench's printed figures at each corner, from signoff sim or from the folder of a finished
    signoff run, and the failures met on the way."""
    failures = []
    if runs is None:
        config = SIGNOFF_CONFIG.format(kit=kit.name)
        command = ["signoff", "sim", config, bench]
        if len(corners) == 1:
            command += ["--corner", corners[0]["name"]]
        print(f"kawcap verify: {' '.join(command)}", flush=True)
        try:
            result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                    errors="replace")
        except FileNotFoundError:
            raise VerifyError("signoff is not on PATH") from None
        print(result.stdout, end="", flush=True)
        if result.returncode != 0:
            failures.append(f"signoff sim exit code {result.returncode}")
        runs = Path("build") / "signoff" / f"{Path(config).stem}.sim.{bench}" / "spec" / bench
    else:
        print(f"kawcap verify: the {bench} bench's runs in {runs}", flush=True)
    results = {}
    for corner in corners:
        log = runs / corner["name"] / "command.log"
        if not log.is_file():
            failures.append(f"{corner['name']}: no {log}")
            continue
        figures = read_figures(log.read_text(errors="replace"), log)
        missing = [name for name in needed if name not in figures]
        if missing:
            failures.append(f"{corner['name']}: {log} has no {missing[0]}")
        results[corner["name"]] = figures
    return results, failures


def verify_extracted(args, kit, corners):
    build = Path(args.build) / kit.name
    sizing_path = build / "sizing.json"
    predicted = extracted_predictions(sizing_path, kit.name, [corner["name"] for corner in corners])
    try:
        data = fields.load(sizing_path)
        wiring = {"pass": fields.whole(data, "wiring.pass", 1), "source": fields.field(data, "wiring.source")}
    except fields.FieldError as error:
        raise VerifyError(str(error)) from None
    runs = Path(args.runs) if args.runs else None
    results, failures = run_extracted(kit, corners, runs / RING_BENCH if runs else None)
    figures, misses = {}, {}
    for corner in corners:
        name = corner["name"]
        printed = results.get(name, {})
        figures[name] = compare(predicted[name], bench_figures(printed))
        misses[name] = (printed.get("restorer_missed"), printed.get("restorer_missed_phi3"),
                        printed.get("restorer_missed_top"))
    failures += restorer_failures(misses)
    codes, troubles = trim_codes(sizing_path, corners, results)
    failures += troubles
    shifted, troubles = run_extracted(kit, corners, runs / SHIFTER_BENCH if runs else None, SHIFTER_BENCH,
                                      [name for name, *_ in SHIFTER_FIGURES])
    failures += troubles
    report = {"kit": kit.name, "status": "fail" if failures else "pass", "sizing": _shown(sizing_path),
              "sizing_sha256": _digest(sizing_path), "figures": figures,
              "largest": largest_errors(figures), "restorer_missed": misses, "points": results,
              "shifter": shifted, "trim_codes": codes, "failures": failures}
    (build / "verify_extracted.json").write_text(json.dumps(report, indent=2) + "\n")
    source = f"the sign-off run in {runs}" if runs else "signoff sim"
    lines = [f"# Ring core check, {kit.name}, extracted", "",
             f"Predictions of {report['sizing']} (sha256 {report['sizing_sha256']}) with the wiring of pass "
             f"{wiring['pass']} ({wiring['source']}) and the VB dip, against the ring bench of {source} on the "
             "extracted ring core. K_VCO is -df/dT at the start-up code, T read from the labelled node with VIN "
             "a few millivolts either side of VCM. "
             "Each cell gives the predicted and simulated value and the error (sim - predicted) / predicted.", ""]
    lines += table(figures)
    lines += ["", "Largest errors:", ""] + largest_lines(report["largest"])
    lines += ["", "Targets:", ""] + target_lines(report["largest"], "extracted")
    lines += ["", "Restorer: measured ring cycles without exactly one rising edge of CKA, at I_CM, in phi3 "
              "(codes 0, 32 and 63 together) and at the top code 63: "
              + ", ".join(f"{name} " + " and ".join("failed" if value is None else format(value, "g") for value in pair)
                          for name, pair in misses.items())]
    lines += ["", "Trim: the code at which the extracted core reaches the centre, from the ring bench's "
              "frequencies at codes 0, 32 and 63 and at I_CM with the predicted PHI3 edge charge, beside the "
              "start-up code the sizing predicts and the sizing's headroom (top code against the corner's "
              "need). A needed code outside 0 to 63 is beyond the trim range.", ""]
    lines += code_table(codes, [corner["name"] for corner in corners])
    lines += ["", "Level shifter at the start-up code (shifter bench): G_LS against the sizing's, "
              "T against VB just after T is released, against the predicted VB dip, and the step of T and the "
              "tail's kick on it as PHI3 falls.", ""]
    lines += shifter_table(shifted, [corner["name"] for corner in corners])
    if failures:
        lines += ["", "Failed runs:", ""] + [f"- {failure}" for failure in failures]
    (build / "verify_extracted.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines[4:]))
    return 1 if failures else 0


def trim_predictions(path, corner_names):
    """Per corner: the centre and phase lengths, the predicted start-up code, headroom, and the PHI3 edge
    advance at that code (the advance less its phi3 and I_CM parts)."""
    try:
        data = fields.load(path)
        centre = fields.number(data, "centre_levels", positive=True)
        phi3 = fields.number(data, "converter.phi3_ns", positive=True) * 1e-9
        period = fields.number(data, "converter.period_ns", positive=True) * 1e-9
        levels = 2 * fields.whole(data, "converter.stages", 1)
        highest = fields.whole(data, "trim.highest_code", 1)
        found = {}
        for name in corner_names:
            prefix = f"corners.{name}"
            advance = fields.number(data, f"{prefix}.advance_levels", positive=True)
            f_3 = fields.number(data, f"{prefix}.f_startup_mhz", positive=True) * 1e6
            cm = fields.number(data, f"{prefix}.advance_cm_levels", positive=True)
            found[name] = {"centre": centre, "phi3": phi3, "rest": period - phi3, "levels": levels,
                           "highest": highest, "edge": advance - levels * f_3 * phi3 - cm,
                           "code": fields.whole(data, f"{prefix}.startup_code", 0, highest),
                           "headroom": fields.number(data, f"trim.headroom.{name}", positive=True)}
        return found
    except fields.FieldError as error:
        raise VerifyError(str(error)) from None


def needed_code(measured, given):
    """The code at which the ring's advance reaches the centre, with the measured I_CM advance and the
    predicted edge advance, interpolated in the measured frequencies at codes 0, 32 and 63 and extrapolated
    past either end from the nearest two."""
    points = [(code, measured[f"f_code{code}"] * 1e6) for code in CODES]
    if any(high <= low for (_, low), (_, high) in zip(points, points[1:])):
        raise VerifyError("the ring's frequency does not rise from code 0 to 32 to 63: "
                          + ", ".join(f"{frequency / 1e6:g} MHz" for _, frequency in points))
    advance_cm = given["levels"] * measured["f_icm"] * 1e6 * given["rest"]
    wanted = (given["centre"] - advance_cm - given["edge"]) / (given["levels"] * given["phi3"])
    (low_code, low), (high_code, high) = points[:2] if wanted <= points[1][1] else points[1:]
    return low_code + (wanted - low) * (high_code - low_code) / (high - low)


def trim_codes(path, corners, results):
    """The needed and predicted code at each corner, and the corners whose figures could not give one."""
    given = trim_predictions(path, [corner["name"] for corner in corners])
    found, failures = {}, []
    for corner in corners:
        name = corner["name"]
        measured = bench_figures(results.get(name, {}))
        if not all(key in measured for key in ("f_icm", *(f"f_code{code}" for code in CODES))):
            failures.append(f"{name}: the ring bench gave no frequency at I_CM and codes 0, 32 and 63")
            continue
        try:
            need = needed_code(measured, given[name])
        except VerifyError as error:
            failures.append(f"{name}: {error}")
            continue
        found[name] = {"needed": need, "predicted": given[name]["code"], "headroom": given[name]["headroom"],
                       "in_range": 0 <= need <= given[name]["highest"]}
    return found, failures


def code_table(codes, corner_names):
    lines = ["| corner | needed code | predicted code | headroom | in the trim range |", "|---|---|---|---|---|"]
    for name in corner_names:
        if name not in codes:
            lines.append(f"| {name} | failed | | | |")
            continue
        entry = codes[name]
        lines.append(f"| {name} | {entry['needed']:.1f} | {entry['predicted']} | {entry['headroom']:.3f} | "
                     f"{'yes' if entry['in_range'] else 'no'} |")
    return lines


def restorer_failures(misses):
    """Corners whose restorer missed a ring cycle at I_CM or at the top code; misses at the lower codes
    in phi3 are only reported, in the sum over the three codes."""
    found = []
    for name, (icm, _, top) in misses.items():
        if icm:
            found.append(f"{name}: the restorer missed {icm:g} ring cycles at I_CM")
        if top:
            found.append(f"{name}: the restorer missed {top:g} ring cycles at the top code")
    return found


def shifter_table(results, corner_names):
    lines = ["| corner | " + " | ".join(f"{heading} ({unit})" if unit else heading
                                      for _, heading, unit in SHIFTER_FIGURES) + " |",
             "|---" * (len(SHIFTER_FIGURES) + 1) + "|"]
    for name in corner_names:
        figures = results.get(name, {})
        cells = [f"{figures[key]:.3g}" if key in figures else "failed" for key, *_ in SHIFTER_FIGURES]
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return lines


def handle(args):
    try:
        if args.extracted:
            kit = kits.get(args.kit)
            return verify_extracted(args, kit, select_corners(kit.name, args.corners))
        return verify_kit(args)
    except (VerifyError, kits.KitError) as error:
        print(f"kawcap verify: {error}", flush=True)
        return 1


def run(args):
    code = handle(args)
    if code:
        raise SystemExit(code)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kawcap verify")
    add_arguments(parser)
    return handle(parser.parse_args(argv))
