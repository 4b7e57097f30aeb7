from pathlib import Path

from kawcap import fields
from kawcap.bench import (ROOT, TRIM_BITS, BenchError, DeckTemplate, bias_settings, core_nets, environment, figure,
                          instance, parameter, read_columns, run_ngspice, transient_counts)
from kawcap.codes import CODES, CodeError, at_code
from kawcap.waveform import SETTLED_PCT, halves, mean_between, rising_crossings

TEMPLATE = ROOT / "benches" / "ring" / "ring_core.sp"
# On the extracted core each phi3 run's period settles within 0.01 % in five cycles
SETTLE = {"icm": 2, "code": 8, "startup": 6}
MEASURED = {"icm": 6, "code": 10, "startup": 6}
# The stop time holds every cycle at a third of the predicted frequency at I_CM, where the ring model
# is weakest, at half of it at the codes, and at 0.62 of it at the start-up code, where the extracted
# core has read at most 25 % below the prediction.
LENGTH_MARGIN = {"icm": 3.0, "code": 2.0, "startup": 1.6}
PHI3_START_NS = 2.0
# The convergence study (doc/budget.rst) held every figure within 0.3 % of a run at 800 steps a
# cycle with 100; 150 keeps that where the ring runs up to 40 % faster than predicted.
STEPS_PER_CYCLE = 150
OPTIONS = ".option trtol=2 klu"
COLUMNS = ["ring_difference", "v(rail)", "v(cka)"]
STARTUP_COLUMNS = COLUMNS + ["v(t)"]
# The start-up runs move T this far either side of its value at VCM, VIN this over the sizing's G_LS
T_STEP_V = 0.005


def predictions(sizing, corner):
    """The extracted ring core's figures as the sizing predicts them, with the wiring estimate."""
    data = fields.load(sizing)
    prefix = f"corners.{corner}.with_wiring"
    found = {"icm": fields.number(data, f"{prefix}.f_icm_mhz", positive=True)}
    for code in CODES:
        found[f"code{code}"] = fields.number(data, f"{prefix}.f_code_mhz.{code}", positive=True)
    bits = fields.whole(data, "trim.bits", 1)
    if bits != TRIM_BITS:
        raise BenchError(f"sizing: trim.bits is {bits}, the bench drives {TRIM_BITS}")
    highest = fields.whole(data, "trim.highest_code", 0)
    if highest != CODES[-1]:
        raise BenchError(f"sizing: trim.highest_code is {highest}, the bench counts the restorer at code {CODES[-1]}")
    return found, bias_settings(data)


def startup(sizing, corner, predicted):
    """The corner's start-up code, G_LS and the predicted frequency at that code."""
    try:
        data = fields.load(sizing)
        code = fields.whole(data, f"corners.{corner}.startup_code", CODES[0], CODES[-1])
        g_ls = fields.number(data, "level_shifter.g_ls", positive=True)
    except fields.FieldError as error:
        raise BenchError(str(error)) from None
    try:
        frequency = at_code(predicted, "code", code)
    except CodeError as error:
        raise BenchError(str(error)) from None
    return {"code": code, "g_ls": g_ls, "f_mhz": frequency}


def points(predicted):
    """(name, code, PHI3 high, settle cycles, measured cycles, predicted MHz) of every run."""
    found = [("icm", 0, False, SETTLE["icm"], MEASURED["icm"], predicted["icm"])]
    found += [(f"code{code}", code, True, SETTLE["code"], MEASURED["code"], predicted[f"code{code}"])
              for code in CODES]
    return found


def run_lines(vdd, point, steps_per_cycle, columns=COLUMNS):
    name, code, phi3, settle, measured, frequency = point
    period = 1e-6 / frequency
    margin = LENGTH_MARGIN["startup" if name.startswith("startup") else "code" if phi3 else "icm"]
    stop = margin * (settle + measured + 1) * period + (PHI3_START_NS * 1e-9 if phi3 else 0.0)
    start = f"{PHI3_START_NS:g}n" if phi3 else "1"
    lines = [f"* {name.upper()}", f"alter @vphi3[pulse] = [ 0 {vdd:g} {start} 0.2n 0.2n 1 2 ]"]
    lines += [f"alter vtrim{bit} = {vdd if (code >> bit) & 1 else 0:g}" for bit in range(TRIM_BITS)]
    lines += [f"tran {period / 100:.4g} {stop:.6g} 0 {period / steps_per_cycle:.4g}",
              "let ring_difference = v(out0p) - v(out0n)",
              f"wrdata {name}.dat {' '.join(columns)}"]
    return lines


def startup_points(given, vcm):
    """(point, VIN) of the runs at the start-up code with T above and below its value at VCM."""
    step = T_STEP_V / given["g_ls"]
    point = (given["code"], True, SETTLE["startup"], MEASURED["startup"], given["f_mhz"])
    return [((f"startup_{side}", *point), float(f"{vcm + sign * step:.9g}"))
            for side, sign in (("up", 1), ("down", -1))]


def startup_lines(vdd, point, vin, steps_per_cycle):
    label, *rest = run_lines(vdd, point, steps_per_cycle, STARTUP_COLUMNS)
    return [label, f"alter vvin = {vin:.9g}"] + rest


def deck(env, settings, predicted, startup_runs, steps_per_cycle=STEPS_PER_CYCLE, options=OPTIONS):
    vdd = env["vdd"]
    nets = core_nets()
    runs = []
    for point in points(predicted):
        runs += run_lines(vdd, point, steps_per_cycle) + [""]

    # VIN stays where the last run left it, so the start-up runs come last
    for point, vin in startup_runs:
        runs += startup_lines(vdd, point, vin, steps_per_cycle) + [""]

    return DeckTemplate(TEMPLATE.read_text()).substitute(
        corner=env["corner"], header=env["header"], netlist=env["netlist"], options=options, vdd=f"{vdd:g}",
        ibias_ua=f"{settings['ibias_ua'] * settings['ibias_scale']:.6g}",
        vcm=f"{settings['vcm_ratio'] * vdd:.6g}",
        trims="\n".join(f"vtrim{bit} trim{bit} 0 0" for bit in range(TRIM_BITS)),
        ports=instance(env["netlist"], "ring_core", nets), runs="\n".join(runs))


def restorer_misses(ring, clock):
    """Ring cycles in which the restorer's clock did not rise exactly once, each cycle running from
    one rising crossing of the stage-0 outputs to the next."""
    misses = 0
    for start, end in zip(ring, ring[1:]):
        misses += sum(start <= edge < end for edge in clock) != 1
    return misses


def tally(counted):
    """Missed cycles at I_CM, over every phi3 code and at the top code, from (code, PHI3 high, missed)
    of each run."""
    misses = {"icm": 0, "phi3": 0, "top": None}
    for code, phi3, missed in counted:
        misses["phi3" if phi3 else "icm"] += missed
        if phi3 and code == CODES[-1]:
            misses["top"] = missed
    if misses["top"] is None:
        raise BenchError(f"no run at the top code {CODES[-1]} with PHI3 high")
    return misses


def cycles(columns, settle, measured):
    """The rising crossings of the stage-0 outputs that bound the measured cycles."""
    crossings = rising_crossings(columns["time"], columns["ring_difference"])
    if len(crossings) < settle + measured + 1:
        raise BenchError(f"{len(crossings)} rising crossings, {settle + measured + 1} needed")
    return crossings[settle:settle + measured + 1]


def measure(columns, vdd, settle, measured):
    times = columns["time"]
    window = cycles(columns, settle, measured)
    clock = [time for time in rising_crossings(times, [value - vdd / 2 for value in columns["v(cka)"]])]
    frequency = measured / (window[-1] - window[0]) / 1e6
    rail = mean_between(times, columns["v(rail)"], window[0], window[-1])
    return frequency, rail, restorer_misses(window, clock)


def measure_startup(columns, settle, measured):
    """Frequency in MHz and mean T over the measured cycles of a start-up run."""
    window = cycles(columns, settle, measured)
    first, second = halves(window)
    if abs(second - first) > SETTLED_PCT / 100 * first:
        raise BenchError(f"not settled: {first / 1e6:.5g} MHz then {second / 1e6:.5g} MHz over the measured cycles")
    frequency = measured / (window[-1] - window[0]) / 1e6
    return frequency, mean_between(columns["time"], columns["v(t)"], window[0], window[-1])


def kvco(up, down):
    """Start-up figures from (VIN, MHz, mean T) of the runs with T above and below its value at VCM.
    A higher T leaves the tail less current, so K_VCO is positive when the ring slows."""
    (vin_up, f_up, t_up), (vin_down, f_down, t_down) = up, down
    if t_up == t_down:
        raise BenchError(f"T reads {t_up:.6g} V in both start-up runs: K_VCO cannot be taken")
    return {"f_startup_mhz": (f_up + f_down) / 2,
            "t_startup_v": (t_up + t_down) / 2,
            "kvco_startup_mhz_per_v": -(f_up - f_down) / (t_up - t_down),
            "g_ls_startup": (t_up - t_down) / (vin_up - vin_down)}


def main(args):
    env = environment()
    predicted, settings = predictions(args.sizing, env["corner"])
    settings["ibias_scale"] = parameter("ibias_scale")
    startup_runs = startup_points(startup(args.sizing, env["corner"], predicted),
                                  settings["vcm_ratio"] * env["vdd"])
    folder = Path(env["dir"])
    text = deck(env, settings, predicted, startup_runs, args.steps_per_cycle, args.options)
    log = run_ngspice(folder, text, "ring_core", "ring_done")
    counted = []
    for name, code, phi3, settle, measured, _ in points(predicted):
        columns = read_columns(folder / f"{name}.dat", COLUMNS)
        frequency, rail, missed = measure(columns, env["vdd"], settle, measured)
        counted.append((code, phi3, missed))
        figure(f"f_{name}_mhz", frequency)
        figure(f"rail_{name}_v", rail)
    misses = tally(counted)
    figure("restorer_missed", misses["icm"])
    figure("restorer_missed_phi3", misses["phi3"])
    figure("restorer_missed_top", misses["top"])

    # START-UP CODE
    found = []
    for (name, _, _, settle, measured, _), vin in startup_runs:
        frequency, t = measure_startup(read_columns(folder / f"{name}.dat", STARTUP_COLUMNS), settle, measured)
        found.append((vin, frequency, t))
    for name, value in kvco(*found).items():
        figure(name, value)

    for name, count in transient_counts(log).items():
        figure(name, count)
    return 0
