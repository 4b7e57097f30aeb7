import math

from kawcap.kits import models
from kawcap.sizing.equations import Equation, SizingError
from kawcap.sizing.ring import drain_current

OFFSET_LEVELS = 0.1  # 3 sigma sampler offset, as a shift of the sampled phase
KEEPER_LENGTHS_UM = (0.5, 1.0, 2.0, 4.0)
KEEPER_SHARE = 0.25  # the SR latch's pfet against the nfet that writes over it
CLOCK_FANOUT = 4
# The inverters that drive A and the slave's input, and the slave's transmission gate, are three
# times the minimum, the pfets twice that: the fastest of the counter's sizings tried, whose A still
# settles up to 3.8 levels after CKA at 1.15 times the top code's frequency at ss_cold.
DRIVE = 3
# A count latch's clocked pair, long enough that its node holds the half period of the sample clock
# at 125 C (a 0.15 um pair let a held low rise 0.6 to 0.9 V in 200 ns at ff_hot and fs_hot).
LATCH_GATE_L_UM = 0.5


def offset_area(a_vt_mv_um, rail_v):
    """Gate area of each pfet of the sampler's pair in um2, and its allowed 3 sigma offset in mV.

    A stage's differential output swings by twice the rail over a transition of about two phase
    levels, so an offset of one rail moves the sampled phase by about one level."""
    allowed_mv = OFFSET_LEVELS * rail_v * 1000.0
    sigma_mv = allowed_mv / 3.0
    return float((math.sqrt(2.0) * a_vt_mv_um / sigma_mv) ** 2), float(allowed_mv)


def keeper_length(design, writers, keeper_kind):
    """Shortest feedback length whose current at full gate drive and half VDD across stays within
    KEEPER_SHARE of the minimum writers' at every corner, and the largest share found."""
    kit = design.kit
    width = kit.w_min_um
    other = {"n": "nmos", "p": "pmos"}
    worst = 0.0
    for length in KEEPER_LENGTHS_UM:
        worst = 0.0
        for name in design.corners:
            table = design.tables[name]
            vdd = table.corner["vdd"]
            writer = sum(drain_current(table, other[kind], kit.l_min_um, vdd, vdd / 2, 0.0, width) for kind in writers)
            keeper = drain_current(table, other[keeper_kind], length, vdd, vdd / 2, 0.0, width)
            worst = max(worst, keeper / writer)
        if worst <= KEEPER_SHARE:
            return length, worst
    raise SizingError(f"SR latch: no length up to {KEEPER_LENGTHS_UM[-1]:g} um keeps the {keeper_kind}fet "
                      f"feedback under {KEEPER_SHARE:g} of what writes it (share {worst:.2f})")


def cells(design):
    """Sizes of the phase sampler and the cycle counter, with their equations."""
    kit = design.kit
    minimum = {"w": design.snap(max(kit.w_min_um, 2 * kit.l_min_um)), "l": kit.l_min_um}

    # SAMPLER PAIR
    rails = {name: design.ring_check(name, design.facts["wiring_ff"])["rail_icm_v"] for name in design.corners}
    lowest = min(rails, key=rails.get)
    a_vt = models.vt_matching_mv_um(kit, "pmos")
    area, allowed = offset_area(a_vt, rails[lowest])
    pair_w = design.snap(float(max(minimum["w"], area / kit.l_min_um)))
    pair_sigma = math.sqrt(2.0) * a_vt / math.sqrt(pair_w * kit.l_min_um)
    design.add(Equation("sampler pair width", pair_w, "um",
                        f"3 sigma offset of the input pair within {OFFSET_LEVELS:g} level at the lowest I_CM rail", {
                            "rail": (rails[lowest], "V"), "corner": (lowest, ""), "offset allowed": (allowed, "mV"),
                            "A_VT": (a_vt, "mV um"), "length": (kit.l_min_um, "um"),
                            "3 sigma offset": (3 * pair_sigma, "mV")}))
    # The cross-coupled pfets carry the pair's current into the decision nodes, so their mismatch
    # adds to the input's about one for one; at the minimum size they tripled the offset's spread.
    design.add(Equation("sampler cross pfet width", pair_w, "um",
                        "the input pair's area, so that the two pairs' offsets add to sqrt(2) times the input's",
                        {"3 sigma offset of both": (3 * math.sqrt(2.0) * pair_sigma, "mV"),
                         "quarter level at the lowest rail": (250.0 * rails[lowest], "mV")}))

    # LATCH FEEDBACK
    hold, hold_share = keeper_length(design, "n", "p")
    design.add(Equation("SR latch pfet length", hold, "um",
                        f"pfet at most {KEEPER_SHARE:g} of the nfet that sets the latch, every corner",
                        {"share": (hold_share, ""), "width": (kit.w_min_um, "um")}))

    # CLOCK
    samplers = 7
    bits = design.chosen["counter_bits"]
    load = samplers * (pair_w + 2 * minimum["w"]) + 2 * bits * minimum["w"]
    clock_n = design.snap(float(max(minimum["w"], load / CLOCK_FANOUT / 3)))
    design.add(Equation("CLKB inverter nfet", clock_n, "um",
                        f"fan-out {CLOCK_FANOUT} into the samplers' tails and resets and the count latches, "
                        "the pfet twice as wide", {"gate width driven": (load, "um")}))
    return {
        "phase_sampler": {
            "tail": {"w": pair_w, "l": kit.l_min_um}, "pair": {"w": pair_w, "l": kit.l_min_um},
            "cross_p": {"w": pair_w, "l": kit.l_min_um}, "cross_n": {"w": design.snap(2 * minimum["w"]), "l": kit.l_min_um},
            "clear": dict(minimum),
            "write": dict(minimum), "hold_n": dict(minimum), "hold_p": {"w": minimum["w"], "l": hold},
        },
        "cycle_counter": {
            "logic_n": dict(minimum), "logic_p": dict(minimum),
            "drive_n": {"w": design.snap(DRIVE * minimum["w"]), "l": kit.l_min_um},
            "drive_p": {"w": design.snap(2 * DRIVE * minimum["w"]), "l": kit.l_min_um},
            "clock_n": {"w": clock_n, "l": kit.l_min_um}, "clock_p": {"w": design.snap(2 * clock_n), "l": kit.l_min_um},
            "gate_n": {"w": minimum["w"], "l": LATCH_GATE_L_UM}, "gate_p": {"w": minimum["w"], "l": LATCH_GATE_L_UM},
            "bits": bits,
        },
    }
