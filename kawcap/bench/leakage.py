from pathlib import Path

from kawcap import fields
from kawcap.bench import (ROOT, TRIM_BITS, DeckTemplate, bias_settings, core_nets, environment, figure, instance,
                          parameter, read_columns, run_ngspice)

TEMPLATE = ROOT / "benches" / "leakage" / "leakage.sp"
PHI1_NS, PHI2_NS = 50.0, 171.0
EDGE_NS = 1.0
MAX_STEP = 0.5e-9
OPTIONS = ".option trtol=2"
COLUMNS = ["v(x)", "v(twin)"]
NETS = core_nets("x")


def settings(sizing, corner):
    data = fields.load(sizing)
    prefix = f"corners.{corner}"
    return {
        **bias_settings(data),
        "period_ns": fields.number(data, "converter.period_ns", positive=True),
        "c_x_pf": fields.number(data, "dac.c_x_pf", positive=True) - fields.number(data, "dac.c_in_pf", positive=True),
        "x_low_v": fields.number(data, f"{prefix}.x_low_v", positive=True),
        "x_high_v": fields.number(data, f"{prefix}.x_high_v", positive=True),
        "lsb_mv": fields.number(data, f"{prefix}.lsb_mv", positive=True),
    }


def schedule(given, vcm, residues):
    """Reset and drive waveforms: per conversion X is reset in phi1, then driven to its lowest and highest
    value and back to VCM + v_res within phi2. Returns the two PWL texts and the sample times in ns."""
    gain = 2.0  # the coupling capacitor equals C_X, so X moves by half the drive
    reset, drive, samples = [(0.0, 1.0)], [(0.0, 0.0)], []
    for index, residue in enumerate(residues):
        start = index * given["period_ns"]
        if index:
            reset += [(start, 0.0), (start + EDGE_NS, 1.0)]
            drive += [(start + EDGE_NS, drive[-1][1]), (start + 2 * EDGE_NS, 0.0)]
        phi2 = start + PHI1_NS
        reset += [(phi2 - EDGE_NS, 1.0), (phi2, 0.0)]
        third = PHI2_NS / 3
        targets = [(phi2 + 10, given["x_low_v"] - vcm), (phi2 + third, given["x_low_v"] - vcm),
                   (phi2 + third + 10, given["x_high_v"] - vcm), (phi2 + 2 * third, given["x_high_v"] - vcm),
                   (phi2 + 2 * third + 10, residue)]
        drive += [(phi2, 0.0)] + [(time, gain * value) for time, value in targets]
        samples.append(phi2 + PHI2_NS - 0.5)
    return pwl(reset), pwl(drive), samples


def pwl(points):
    return " ".join(f"{time:g}n {value:.6g}" for time, value in points)


def main(args):
    env = environment()
    given = settings(args.sizing, env["corner"])
    span = parameter("vres_span_mv") / 1e3
    vdd, vcm = env["vdd"], given["vcm_ratio"] * env["vdd"]
    reset, drive, samples = schedule(given, vcm, (span, -span))
    stop = samples[-1] + 1.0
    text = DeckTemplate(TEMPLATE.read_text()).substitute(
        corner=env["corner"], header=env["header"], netlist=env["netlist"], options=OPTIONS, vdd=f"{vdd:g}",
        ibias_ua=f"{given['ibias_ua'] * parameter('ibias_scale'):.6g}", vcm=f"{vcm:.6g}",
        trims="\n".join(f"vtrim{bit} trim{bit} 0 0" for bit in range(TRIM_BITS)),
        reset_pwl=reset, drive_pwl=drive, c_x=f"{given['c_x_pf']:.6g}", c_c=f"{given['c_x_pf']:.6g}",
        ports=instance(env["netlist"], "ring_core", NETS), print_step="0.5n", stop_ns=f"{stop:g}",
        max_step=f"{MAX_STEP:g}")
    folder = Path(env["dir"])
    run_ngspice(folder, text, "leakage", "leakage_done")
    columns = read_columns(folder / "leakage.dat", COLUMNS)
    figure("vin_error_lsb", worst_error(columns, samples, given["lsb_mv"]))
    return 0


def worst_error(columns, samples, lsb_mv):
    """The largest difference of X and its twin, in LSB, at the sample times (ns)."""
    errors = []
    for sample in samples:
        index = min(range(len(columns["time"])), key=lambda row: abs(columns["time"][row] * 1e9 - sample))
        errors.append(abs(columns["v(x)"][index] - columns["v(twin)"][index]) * 1e3 / lsb_mv)
    return max(errors)
