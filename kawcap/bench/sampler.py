import math

from kawcap import fields
from kawcap.bench import BenchError, DeckTemplate, ROOT, environment, figure, instance, read_columns, run_ngspice
from kawcap.waveform import crossings, sample

TEMPLATE = ROOT / "benches" / "sampler" / "sampler.sp"
# Identical samplers share their systematic offset, which moves a stage's rising and falling
# decisions apart by a fixed share of a level. Codes stay in order while no decision moves half a
# level towards its neighbour's, so a differential worth a quarter level at the lowest I_CM rail
# must be decided by its sign.
SIGN_LEVELS = 0.25
# A stage output's edge spans about two phase levels, a seventh of the ring period.
EDGE_SHARE = 1.0 / 7.0
# Differentials at the sampling instant, in mV, both signs in turn so that Q toggles; "rail" is the
# whole swing, taken well past the edge.
DIFFERENTIALS_MV = ("rail", 100.0, 10.0, 1.0, 0.1, 0.01)
CLOCK_EDGE_NS = 0.1  # CLKB as the count latches' inverter drives the seven samplers
LOAD_FF = 5.0
READ_BEFORE_NS = 0.2
SETTLED = 0.1  # Q within this share of VDD of a rail
OFFSET_STEP_MV = 2.0
OFFSET_SPAN_MV = 200.0
DITHER_STEPS = 5  # near the offset a decision may flip back and forth over this many steps
OFFSET_PERIOD_NS = 20.0
OPTIONS = ".option trtol=2"


def settings(sizing, corner):
    data = fields.load(sizing)
    prefix = f"corners.{corner}"
    rails = [fields.number(data, f"corners.{name}.with_wiring.rail_icm_v", positive=True)
             for name in fields.field(data, "corners")]
    return {
        "period_ns": fields.number(data, "converter.period_ns", positive=True),
        "lowest_rail": min(rails),
        "icm": {"rail": fields.number(data, f"{prefix}.with_wiring.rail_icm_v", positive=True),
                "ring_ns": 1e3 / fields.number(data, f"{prefix}.with_wiring.f_icm_mhz", positive=True)},
        "phi3": {"rail": fields.number(data, f"{prefix}.rail_startup_v", positive=True),
                 "ring_ns": 1e3 / fields.number(data, f"{prefix}.f_startup_mhz", positive=True)},
    }


def differentials(rail):
    """(differential at the sampling instant in V, whether it is the whole swing), alternating in sign."""
    found = []
    for value in DIFFERENTIALS_MV:
        magnitude = 2 * rail if value == "rail" else value / 1000.0
        found += [(magnitude, value == "rail"), (-magnitude, value == "rail")]
    return found


def stimulus(vdd, rail, ring_ns, period_ns):
    """PWL points of CLKB, INP and INN, and each sample as (CLK rising time, differential, whole swing).

    Each sample takes a window of at least a sample period, with CLK rising in its middle. INP rises
    from VSS to the rail and INN falls, crossing where the differential at the CLK edge is the one
    wanted; a whole-swing sample crosses an edge's length before or after CLK rises."""
    edge = EDGE_SHARE * ring_ns
    window = max(period_ns, 4 * edge)
    slope = 2 * rail / edge  # of INP - INN, V/ns
    clkb, inp, inn, samples = [(0.0, vdd)], [(0.0, 0.0)], [(0.0, rail)], []
    for index, (diff, whole) in enumerate(differentials(rail)):
        start = index * window
        rise = start + window / 2
        at = rise + CLOCK_EDGE_NS / 2
        centre = at - (math.copysign(edge, diff) if whole else diff / slope)
        inp += [(start + 1.0, inp[-1][1]), (start + 2.0, 0.0), (centre - edge / 2, 0.0), (centre + edge / 2, rail)]
        inn += [(start + 1.0, inn[-1][1]), (start + 2.0, rail), (centre - edge / 2, rail), (centre + edge / 2, 0.0)]
        clkb += [(rise, vdd), (rise + CLOCK_EDGE_NS, 0.0), (start + window, 0.0),
                 (start + window + CLOCK_EDGE_NS, vdd)]
        samples.append((at, diff, whole))
    return clkb, inp, inn, samples, window


def points(pairs):
    return " ".join(f"{time:.6g}n {value:.6g}" for time, value in pairs)


def deck(env, name, clkb, inp, inn, stop_ns, max_step_ns):
    return DeckTemplate(TEMPLATE.read_text()).substitute(
        corner=env["corner"], segment=name, header=env["header"], netlist=env["netlist"], options=OPTIONS,
        vdd=f"{env['vdd']:g}", clkb=points(clkb), inp=points(inp), inn=points(inn),
        ports=instance(env["netlist"], "phase_sampler", {"VDD": "vdd", "VSS": "vss"}), load_ff=f"{LOAD_FF:g}",
        step_ns=f"{max_step_ns:.4g}", stop_ns=f"{stop_ns:.6g}", max_step_ns=f"{max_step_ns:.4g}")


def judge(data, vdd, samples, read_ns, bound_v):
    """(unresolved, wrong, whole-swing delay in ns, largest delay in ns) of the samples: Q is read
    read_ns after each CLK edge, resolved within SETTLED of a rail, and wrong where the differential
    is at least bound_v and Q disagrees with its sign. A delay counts where Q moved."""
    times, q = data["time"], data["v(q)"]
    rises = crossings(times, q, vdd / 2)
    falls = crossings(times, q, vdd / 2, rising=False)
    unresolved, wrong, whole_delay, largest = 0, 0, 0.0, 0.0
    for at, diff, whole in samples:
        value = sample(times, q, (at + read_ns) * 1e-9)
        high, low = value > (1 - SETTLED) * vdd, value < SETTLED * vdd
        if not (high or low):
            unresolved += 1
            continue
        if abs(diff) >= bound_v and high != (diff > 0):
            wrong += 1
        moved = [edge for edge in (rises if high else falls) if at * 1e-9 < edge < (at + read_ns) * 1e-9]
        if moved:
            delay = (moved[0] - at * 1e-9) * 1e9
            largest = max(largest, delay)
            if whole:
                whole_delay = max(whole_delay, delay)
    return unresolved, wrong, whole_delay, largest


def offset_stimulus(vdd, rail, step_mv, span_mv, period_ns):
    """A differential stepped up from -span to +span and back, one step a CLK period, around half the
    rail: PWL points of CLKB, INP and INN, and each sample as (CLK rising time, differential)."""
    steps = int(round(2 * span_mv / step_mv))
    levels = [-span_mv + index * step_mv for index in range(steps + 1)]
    levels += levels[-2::-1]
    common = rail / 2
    clkb, inp, inn, samples = [(0.0, vdd)], [], [], []
    for index, level in enumerate(levels):
        start = index * period_ns
        half = level / 2000.0
        inp += [(start + 0.5, common + half), (start + period_ns - 0.5, common + half)]
        inn += [(start + 0.5, common - half), (start + period_ns - 0.5, common - half)]
        rise = start + period_ns / 2
        clkb += [(rise, vdd), (rise + CLOCK_EDGE_NS, 0.0), (start + period_ns, 0.0),
                 (start + period_ns + CLOCK_EDGE_NS, vdd)]
        samples.append((rise + CLOCK_EDGE_NS / 2, level))
    inp.insert(0, (0.0, inp[0][1]))
    inn.insert(0, (0.0, inn[0][1]))
    return clkb, inp, inn, samples


def offset_from(decisions):
    """The input offset in mV from (differential in mV, Q high) samples of an up and a down sweep.
    Each sweep's switching point is the mean of the midpoints of its changes of decision, which must be
    odd in number and lie within DITHER_STEPS samples of one another; the offset is the mean of the two
    sweeps' points."""
    half = len(decisions) // 2 + 1
    if len(decisions) < 4:
        raise BenchError(f"{len(decisions)} offset samples are too few for two sweeps")
    points = []
    for sweep in (decisions[:half], decisions[half - 1:]):
        changes = [index for index in range(1, len(sweep)) if sweep[index][1] != sweep[index - 1][1]]
        if len(changes) % 2 == 0:
            raise BenchError(f"the sampler's decision changed {len(changes)} times in one sweep, an odd number needed")
        if changes[-1] - changes[0] > DITHER_STEPS:
            raise BenchError(f"the sampler's decision changed over {changes[-1] - changes[0]} samples of one sweep")
        points.append(sum((sweep[index][0] + sweep[index - 1][0]) / 2 for index in changes) / len(changes))
    return sum(points) / 2


def main(args):
    env = environment()
    given = settings(args.sizing, env["corner"])
    vdd = env["vdd"]
    if args.offset:
        rail = given["icm"]["rail"]
        clkb, inp, inn, samples = offset_stimulus(vdd, rail, OFFSET_STEP_MV, OFFSET_SPAN_MV, OFFSET_PERIOD_NS)
        stop = samples[-1][0] + OFFSET_PERIOD_NS / 2
        run_ngspice(env["dir"], deck(env, "offset", clkb, inp, inn, stop, 0.05), "offset", "sampler_done")
        data = read_columns(f"{env['dir']}/offset.dat", ["v(clkb)", "v(inp)", "v(inn)", "v(q)"])
        read = OFFSET_PERIOD_NS / 2 - READ_BEFORE_NS
        decisions = [(level, sample(data["time"], data["v(q)"], (at + read) * 1e-9) > vdd / 2) for at, level in samples]
        offset = offset_from(decisions)
        figure("offset_mv", offset)
        figure("offset_levels", offset / 1000.0 / given["lowest_rail"])
        return 0
    bound = SIGN_LEVELS * given["lowest_rail"]
    total, unresolved_all = 0, 0
    for name in ("icm", "phi3"):
        condition = given[name]
        clkb, inp, inn, samples, window = stimulus(vdd, condition["rail"], condition["ring_ns"], given["period_ns"])
        stop = len(samples) * window
        run_ngspice(env["dir"], deck(env, name, clkb, inp, inn, stop, min(0.5, window / 400)), name,
                    "sampler_done")
        data = read_columns(f"{env['dir']}/{name}.dat", ["v(clkb)", "v(inp)", "v(inn)", "v(q)"])
        unresolved, wrong, whole, largest = judge(data, vdd, samples, given["period_ns"] / 2 - READ_BEFORE_NS,
                                                  bound)
        total += len(samples)
        unresolved_all += unresolved
        figure(f"{name}_rail_v", condition["rail"])
        figure(f"{name}_unresolved", unresolved)
        figure(f"{name}_wrong", wrong)
        figure(f"{name}_delay_ns", whole)
        figure(f"{name}_delay_max_ns", largest)
    figure("resolved_fraction", (total - unresolved_all) / total)
    return 0
