import bisect

from kawcap import fields, kits
from kawcap.bench import BenchError, DeckTemplate, ROOT, environment, figure, instance, read_columns, run_ngspice
from kawcap.kits import models
from kawcap.waveform import crossings, sample

TEMPLATE = ROOT / "benches" / "counter" / "counter.sp"
LEVELS = 14
# The fast clock is the restorer's top code with the prediction error the trim allows for. The slow
# one is the I_CM rate at 0.4 times the prediction, below the 56 % shortfall that the first extracted
# core read at ff_cold, so that the static latches are held longer than any corner needs.
FAST_MARGIN = 1.15
SLOW_SHARE = 0.4
FAST_CLK_CYCLES = 3  # ring cycles a CLK period, plus half a level, so CLK walks over every phase
FAST_SAMPLES = 2 * LEVELS + 2
SLOW_CYCLES = 10
EDGE_NS = 0.05
CLKB_LOAD_FF = 30.0
OUTPUT_LOAD_FF = 5.0
OPTIONS = ".option trtol=2"
READ_BEFORE_NS = 0.2  # the words are read this long before CLK falls
HYSTERESIS = 0.2  # of VDD below half VDD that a clock must fall to before its next rise counts


def settings(sizing, corner):
    data = fields.load(sizing)
    prefix = f"corners.{corner}.with_wiring"
    return {
        "kit": fields.field(data, "kit"),
        "bits": fields.whole(data, "counter_bits", 1, 4),
        "period_ns": fields.number(data, "converter.period_ns", positive=True),
        "fast_mhz": FAST_MARGIN * fields.number(data, f"{prefix}.f_code_mhz.63", positive=True),
        "slow_mhz": SLOW_SHARE * fields.number(data, f"{prefix}.f_icm_mhz", positive=True),
        "inverter_n": fields.number(data, "cells.restorer.logic_n.w", positive=True),
        "inverter_p": fields.number(data, "cells.restorer.logic_p.w", positive=True),
        "length": fields.number(data, "cells.restorer.logic_n.l", positive=True),
    }


def segments(given):
    """The fast and the slow segment's clocks, in ns."""
    fast = 1e3 / given["fast_mhz"]
    slow = 1e3 / given["slow_mhz"]
    step = fast * (FAST_CLK_CYCLES + 0.5 / LEVELS)
    return {
        "fast": {"ck_period_ns": fast, "clk_period_ns": step, "clk_delay_ns": 4 * fast + 0.3 * fast,
                 "stop_ns": 4.3 * fast + FAST_SAMPLES * step + 0.5 * step, "max_step_ns": fast / 50},
        "slow": {"ck_period_ns": slow, "clk_period_ns": given["period_ns"], "clk_delay_ns": given["period_ns"] / 3,
                 "stop_ns": SLOW_CYCLES * slow + slow / 2, "max_step_ns": given["period_ns"] / 40},
    }


def columns(bits):
    names = ["v(cka)", "v(clk)"]
    names += [f"v(ca{bit})" for bit in range(bits)] + [f"v(cb{bit})" for bit in range(bits)]
    names += [f"v(a{bit})" for bit in range(bits)] + [f"v(b{bit})" for bit in range(bits)]
    return names


def deck(env, given, name, clocks):
    kit = kits.get(given["kit"])
    bits = given["bits"]
    vdd = env["vdd"]
    inverter = "\n".join([
        models.instance(kit, "xinvn", "cka", "ckb", "vss", "vss", "nmos", given["inverter_n"], given["length"]),
        models.instance(kit, "xinvp", "cka", "ckb", "vdd", "vdd", "pmos", given["inverter_p"], given["length"]),
    ])
    loads = "\n".join(f"c{word}{bit} {word}{bit} 0 {OUTPUT_LOAD_FF:g}f" for word in ("ca", "cb") for bit in range(bits))
    nets = {"VDD": "vdd", "VSS": "vss"}
    return DeckTemplate(TEMPLATE.read_text()).substitute(
        corner=env["corner"], segment=name, header=env["header"], netlist=env["netlist"], options=OPTIONS,
        vdd=f"{vdd:g}", edge_ns=f"{EDGE_NS:g}", ck_delay_ns=f"{clocks['ck_period_ns'] / 2:.6g}", ck_high_ns=f"{clocks['ck_period_ns'] / 2 - EDGE_NS:.6g}",
        ck_period_ns=f"{clocks['ck_period_ns']:.6g}", inverter=inverter,
        clk_delay_ns=f"{clocks['clk_delay_ns']:.6g}", clk_high_ns=f"{clocks['clk_period_ns'] / 2 - EDGE_NS:.6g}",
        clk_period_ns=f"{clocks['clk_period_ns']:.6g}", ports=instance(env["netlist"], "cycle_counter", nets),
        clkb_load_ff=f"{CLKB_LOAD_FF:g}", loads=loads, print_step_ns=f"{clocks['max_step_ns']:.4g}",
        stop_ns=f"{clocks['stop_ns']:.6g}", max_step_ns=f"{clocks['max_step_ns']:.4g}",
        columns=" ".join(columns(bits)))


# DECODE

def decoded(index, ca, cb, bits):
    """The cycle count that the decode takes at phase index index: A from index 3 to 10, B from
    11 to 13 and B plus one from 0 to 2, where A has just counted and B has not yet copied it."""
    if not 0 <= index < LEVELS:
        raise BenchError(f"phase index {index} is outside 0 to {LEVELS - 1}")
    if 3 <= index <= 10:
        return ca
    if index >= 11:
        return cb
    return (cb + 1) % 2 ** bits


def word(values, threshold):
    """Bits, least significant first, as a number."""
    return sum(1 << bit for bit, value in enumerate(values) if value > threshold)


def misses(data, vdd, bits):
    """(CLK samples, samples whose decoded count differs from the clock edges counted, the words read).
    The count starts from A before CKA's first rise, taken as the complement of its bits."""
    times = data["time"]
    half = vdd / 2
    rises = crossings(times, data["v(cka)"], half, arm=HYSTERESIS * vdd)
    clk_rises = crossings(times, data["v(clk)"], half, arm=HYSTERESIS * vdd)
    clk_falls = crossings(times, data["v(clk)"], half, rising=False, arm=HYSTERESIS * vdd)
    if len(rises) < 2:
        raise BenchError(f"CKA rose {len(rises)} times: too few to count")
    period = (rises[-1] - rises[0]) / (len(rises) - 1)
    start = rises[0] - period / 4
    mask = 2 ** bits - 1
    initial = mask & ~word([sample(times, data[f"v(a{bit})"], start) for bit in range(bits)], half)
    count, wrong, read = 0, 0, []
    for rise in clk_rises:
        falls = [fall for fall in clk_falls if fall > rise]
        if rise < rises[0] or not falls:
            continue
        at = falls[0] - READ_BEFORE_NS * 1e-9
        edges = bisect.bisect_right(rises, rise)
        last = rises[edges - 1]
        index = min(LEVELS - 1, int(LEVELS * (rise - last) / period))
        ca = word([sample(times, data[f"v(ca{bit})"], at) for bit in range(bits)], half)
        cb = word([sample(times, data[f"v(cb{bit})"], at) for bit in range(bits)], half)
        expected = (initial + edges) & mask
        got = decoded(index, ca, cb, bits)
        count += 1
        wrong += got != expected
        read.append((index, ca, cb, expected))
    if count == 0:
        raise BenchError("no CLK sample after CKA's first rise")
    return count, wrong, read


def word_errors(data, vdd, bits):
    """(CKA cycles, cycles in which A did not count exactly one, cycles in which B did not hold A's
    word from before CKA rose while CKA was high, or did not equal A again before the next rise).
    A is read a twentieth of a period before each rise. B's held word is read midway between the
    rise and the fall, because B opens as CKB rises, ahead of CKA's slow fall."""
    times = data["time"]
    arm = HYSTERESIS * vdd
    rises = crossings(times, data["v(cka)"], vdd / 2, arm=arm)
    falls = crossings(times, data["v(cka)"], vdd / 2, rising=False, arm=arm)
    if len(rises) < 3:
        raise BenchError(f"CKA rose {len(rises)} times: too few to check the count")
    period = (rises[-1] - rises[0]) / (len(rises) - 1)
    early = period / 20

    def read(name, at):
        return word([sample(times, data[f"v({name}{bit})"], at) for bit in range(bits)], vdd / 2)

    mask = 2 ** bits - 1
    counted, copied, cycles = 0, 0, 0
    for before, rise in zip(rises, rises[1:]):
        fall = [edge for edge in falls if before < edge < rise]
        if len(fall) != 1:
            raise BenchError(f"CKA fell {len(fall)} times between two rises")
        cycles += 1
        held, now = read("a", before - early), read("a", rise - early)
        counted += ((held - now) & mask) != 1  # A holds the complement of the count
        copied += read("b", (before + fall[0]) / 2) != held or read("b", rise - early) != now
    return cycles, counted, copied


def settle(data, vdd, bits):
    """The latest change of any bit of A after the CKA rise before it, in phase levels of the CKA
    period: how long the ripple takes."""
    times = data["time"]
    rises = crossings(times, data["v(cka)"], vdd / 2, arm=HYSTERESIS * vdd)
    if len(rises) < 2:
        raise BenchError(f"CKA rose {len(rises)} times: too few to time the ripple")
    period = (rises[-1] - rises[0]) / (len(rises) - 1)
    latest = 0.0
    for bit in range(bits):
        values = data[f"v(a{bit})"]
        for edge in crossings(times, values, vdd / 2) + crossings(times, values, vdd / 2, rising=False):
            if edge > rises[0]:
                last = rises[bisect.bisect_right(rises, edge) - 1]
                latest = max(latest, LEVELS * (edge - last) / period)
    return latest


def main(args):
    env = environment()
    given = settings(args.sizing, env["corner"])
    for name, clocks in segments(given).items():
        run_ngspice(env["dir"], deck(env, given, name, clocks), name, "counter_done")
        data = read_columns(f"{env['dir']}/{name}.dat", columns(given["bits"]))
        count, wrong, _ = misses(data, env["vdd"], given["bits"])
        figure(f"{name}_mhz", given[f"{name}_mhz"])
        figure(f"{name}_samples", count)
        figure(f"{name}_misses", wrong)
        cycles, counted, copied = word_errors(data, env["vdd"], given["bits"])
        figure(f"{name}_cycles", cycles)
        figure(f"{name}_count_errors", counted)
        figure(f"{name}_copy_errors", copied)
        if name == "fast":
            figure("settle_levels", settle(data, env["vdd"], given["bits"]))
    return 0
