from pathlib import Path

from kawcap import fields
from kawcap.bench import (ROOT, TRIM_BITS, DeckTemplate, bias_settings, core_nets, environment, figure, instance,
                          parameter, read_columns, run_ngspice)
from kawcap.waveform import mean_between

TEMPLATE = ROOT / "benches" / "shifter" / "shifter.sp"
RISE_NS, FALL_NS, EDGE_NS = 2.0, 102.0, 0.2
UP_NS, DOWN_NS, BACK_NS = 30.0, 50.0, 70.0
STOP_NS = 140.0
MAX_STEP = 20e-12
OPTIONS = ".option trtol=2"
COLUMNS = ["v(t)", "v(ibias)", "v(phi3)"]
NETS = core_nets("vin")


def settings(sizing, corner):
    data = fields.load(sizing)
    prefix = f"corners.{corner}"
    return {
        **bias_settings(data),
        "g_ls": fields.number(data, "level_shifter.g_ls", positive=True),
        "c_held_pf": (fields.number(data, "level_shifter.c_f_pf", positive=True)
                      + fields.number(data, "level_shifter.c_t_pf", positive=True)),
        "base": fields.whole(data, "trim.base_units", 1),
        "code": fields.whole(data, f"{prefix}.startup_code", 0, 2 ** TRIM_BITS - 1),
        "vb_dip_mv": fields.number(data, f"{prefix}.vb_dip_mv", positive=True),
        "t_kick_fc": fields.number(data, f"{prefix}.t_kick_fc", positive=True),
    }


def trims(code, vdd):
    return "\n".join(f"vtrim{bit} trim{bit} 0 {vdd if (code >> bit) & 1 else 0:g}" for bit in range(TRIM_BITS))


def deck(env, given, span):
    vdd, vcm = env["vdd"], given["vcm_ratio"] * env["vdd"]
    return DeckTemplate(TEMPLATE.read_text()).substitute(
        corner=env["corner"], header=env["header"], netlist=env["netlist"], options=OPTIONS, vdd=f"{vdd:g}",
        ibias_ua=f"{given['ibias_ua'] * given['ibias_scale']:.6g}", vcm=f"{vcm:.6g}",
        vin_high=f"{vcm + span:.6g}", vin_low=f"{vcm - span:.6g}",
        up_ns=f"{UP_NS:g}", up_end_ns=f"{UP_NS + 1:g}", down_ns=f"{DOWN_NS:g}", down_end_ns=f"{DOWN_NS + 1:g}",
        back_ns=f"{BACK_NS:g}", back_end_ns=f"{BACK_NS + 1:g}",
        rise_ns=f"{RISE_NS:g}", rise_end_ns=f"{RISE_NS + EDGE_NS:g}", fall_ns=f"{FALL_NS:g}",
        fall_end_ns=f"{FALL_NS + EDGE_NS:g}", trims=trims(given["code"], vdd),
        ports=instance(env["netlist"], "ring_core", NETS), print_step="0.05n", stop_ns=f"{STOP_NS:g}",
        max_step=f"{MAX_STEP:g}")


def window(columns, name, start_ns, end_ns, pick):
    values = [value for time, value in zip(columns["time"], columns[name]) if start_ns <= time * 1e9 <= end_ns]
    if not values:
        raise ValueError(f"no sample of {name} between {start_ns} and {end_ns} ns")
    return pick(values)


def measure(columns, given, span):
    def mean(name, start_ns, end_ns):
        return mean_between(columns["time"], columns[name], start_ns * 1e-9, end_ns * 1e-9)

    vb = mean("v(ibias)", 0.0, RISE_NS - 0.5)
    t_zero = mean("v(t)", UP_NS - 10, UP_NS)
    t_high = mean("v(t)", DOWN_NS - 10, DOWN_NS)
    t_low = mean("v(t)", BACK_NS - 10, BACK_NS)
    t_end = mean("v(t)", FALL_NS - 10, FALL_NS - 0.5)
    peak = window(columns, "v(t)", FALL_NS, FALL_NS + 8, max)
    units = given["base"] + given["code"]
    g_ls = (t_high - t_low) / (2 * span)
    dip = window(columns, "v(ibias)", RISE_NS, RISE_NS + 15, min) - vb
    fall_step = peak - t_end
    kick = fall_step * given["c_held_pf"] * 1e3 / units
    return {
        "g_ls": g_ls,
        "g_ls_error_pct": 100 * (g_ls / given["g_ls"] - 1),
        "t_step_rise_mv": (t_zero - vb) * 1e3,
        "t_step_rise_error_pct": 100 * ((vb - t_zero) * 1e3 / given["vb_dip_mv"] - 1),
        "vb_dip_mv": -dip * 1e3,
        "t_step_fall_mv": fall_step * 1e3,
        "kick_fc_per_lsb": kick,
        "kick_error_pct": 100 * (kick / given["t_kick_fc"] - 1),
        "vb_bump_mv": (window(columns, "v(ibias)", FALL_NS, STOP_NS, max) - vb) * 1e3,
    }


def main(args):
    env = environment()
    given = settings(args.sizing, env["corner"])
    given["ibias_scale"] = parameter("ibias_scale")
    span = parameter("vres_span_mv") / 1e3
    folder = Path(env["dir"])
    run_ngspice(folder, deck(env, given, span), "shifter", "shifter_done")
    for name, value in measure(read_columns(folder / "shifter.dat", COLUMNS), given, span).items():
        figure(name, value)
    return 0
