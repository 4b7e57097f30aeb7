from kawcap.cells import bias, level_shifter, restorer, ring_stage, tail_unit
from kawcap.cells.device import Nets

NAME = "ring_core"
KITS = ("sky130",)
STAGES = 7
DEVICES = ()
UNITS = False
LAID_OUT = True


def ports(sizing):
    bits = sizing["trim"]["bits"]
    found = [("VDD", "inout"), ("VSS", "inout"), ("IBIAS", "inout"), ("VCM", "input"), ("VIN", "input"),
             ("PHI3", "input")]
    found += [(f"TRIM{bit}", "input") for bit in range(bits)]
    found += [("CKA", "output"), ("CKB", "output")]
    for stage in range(STAGES):
        found += [(f"OUT{stage}P", "output"), (f"OUT{stage}N", "output")]
    found += [("RAIL", "inout"), ("T", "inout")]
    return found


def tails(sizing):
    """(instance, LSB count, TRIM net) of the base and each trim bit. The base has EN on both inputs of its
    enable gate, so EN alone enables it."""
    trim = sizing["trim"]
    found = [("base", trim["base_units"], "EN")]
    found += [(f"trim{bit}", 2 ** bit, f"TRIM{bit}") for bit in range(trim["bits"])]
    return found


def folded():
    """Stage order along the row, 0 6 1 5 2 4 3, so that no stage output runs past more than one stage."""
    order = []
    for low, high in zip(range(STAGES), reversed(range(STAGES))):
        if low > high:
            break
        order += [low] if low == high else [low, high]
    return order


def stage_nets(index):
    previous = (index - 1) % STAGES
    return {"VDD": "VDD", "VSS": "VSS", "RAIL": "RAIL", "INP": f"OUT{previous}P", "INN": f"OUT{previous}N",
            "OUTP": f"OUT{index}P", "OUTN": f"OUT{index}N"}


def generator(kit, sizing):
    import hdl21 as h

    from kawcap.generators.netlist import port

    core = h.Module(name=NAME)
    nets = {name: core.add(port(name, direction)) for name, direction in ports(sizing)}
    for name in ("EN",):
        nets[name] = core.add(h.Signal(name=name))

    # BIAS AND LEVEL SHIFTER
    # IBIAS is the replica's diode node, VB of the cells below.
    core.add(bias.generator(kit, sizing)()(VDD=nets["VDD"], VSS=nets["VSS"], VB=nets["IBIAS"], RAIL=nets["RAIL"]),
             name="bias")
    core.add(level_shifter.generator(kit, sizing)()(
        VDD=nets["VDD"], VSS=nets["VSS"], PHI3=nets["PHI3"], VCM=nets["VCM"], VIN=nets["VIN"], VB=nets["IBIAS"],
        T=nets["T"], EN=nets["EN"]), name="shifter")

    # TAIL
    per_lsb = sizing["cells"][tail_unit.NAME]["units"]
    variants = {}
    for instance, lsbs, trim in tails(sizing):
        units = lsbs * per_lsb
        if units not in variants:
            variants[units] = tail_unit.generator(kit, sizing, units, f"tail_unit_x{units}")
        core.add(variants[units]()(VDD=nets["VDD"], VSS=nets["VSS"], T=nets["T"], PHI3=nets["EN"],
                                   TRIM=nets[trim], RAIL=nets["RAIL"]), name=instance)

    # RING
    stage = ring_stage.generator(kit, sizing)
    for index in range(STAGES):
        core.add(stage()(**{port: nets[net] for port, net in stage_nets(index).items()}), name=f"stage{index}")

    # RESTORER
    core.add(restorer.generator(kit, sizing)()(
        VDD=nets["VDD"], VSS=nets["VSS"], VB=nets["IBIAS"], EN=nets["EN"], INP=nets["OUT0P"], INN=nets["OUT0N"],
        CKA=nets["CKA"], CKB=nets["CKB"]), name="restorer")
    return core


def plan(rules, sizing):
    from kawcap.layout.join import Joined
    from kawcap.layout.template import Template

    sizes = sizing["cells"]
    shared = {"VDD": "VDD", "VSS": "VSS"}
    joined = ["RAIL", "EN", "IBIAS"]

    # SLOW HALF
    # The shifter, bias and tail carry the MIMs, whose length sets this half's height. The replica
    # is drawn beside the tail units it is matched to.
    shifter = Nets({**shared, "PHI3": "PHI3", "VCM": "VCM", "VIN": "VIN", "VB": "IBIAS", "T": "T", "EN": "EN"},
                   "ls_")
    slow = level_shifter.slots(rules, sizes[level_shifter.NAME], shifter)
    biased = Nets({**shared, "VB": "IBIAS", "RAIL": "RAIL"}, "bias_")
    slow += bias.slots(rules, sizes[bias.NAME], biased)
    per_lsb = sizes[tail_unit.NAME]["units"]
    for instance, lsbs, trim in tails(sizing):
        nets = Nets({**shared, "T": "T", "PHI3": "EN", "TRIM": trim, "RAIL": "RAIL"}, f"{instance}_")
        slow += tail_unit.slots(rules, sizes[tail_unit.NAME], lsbs * per_lsb, nets)
    capacitors = (level_shifter.capacitors(sizes[level_shifter.NAME], shifter)
                  + bias.capacitors(sizes[bias.NAME], biased))
    left = Template(rules, NAME, slow, [], outer={"p": ["RAIL"]}, through=["RAIL"], capacitors=capacitors,
                    edges={"EN": "right", "IBIAS": "right"})

    # RING
    # The restorer and the ring stages have a short channel of their own, so every stage output
    # stays a few fF.
    fast = restorer.slots(rules, sizes[restorer.NAME], Nets(
        {**shared, "VB": "IBIAS", "EN": "EN", "INP": "OUT0P", "INN": "OUT0N", "CKA": "CKA", "CKB": "CKB"},
        "restorer_"))
    for index in folded():
        fast += ring_stage.slots(rules, sizes[ring_stage.NAME], Nets(stage_nets(index), f"stage{index}_"))
    right = Template(rules, NAME, fast, [], outer={"p": ["RAIL"]}, through=["RAIL"],
                     edges={"EN": "left", "IBIAS": "left"})
    return Joined(rules, NAME, left, right, joined, [name for name, _ in ports(sizing)])
