from kawcap.cells import ring_stage, tail_unit

NAME = "ring_check"
STAGES = 7
DEVICES = ()
UNITS = False
LAID_OUT = False


def ports(sizing):
    bits = sizing["trim"]["bits"]
    found = [("VDD", "inout"), ("VSS", "inout"), ("T", "input"), ("PHI3", "input")]
    found += [(f"TRIM{bit}", "input") for bit in range(bits)]
    found.append(("RAIL", "inout"))
    for stage in range(STAGES):
        found += [(f"OUT{stage}P", "output"), (f"OUT{stage}N", "output")]
    return found


def generator(kit, sizing):
    import hdl21 as h

    from kawcap.generators.netlist import port

    trim = sizing["trim"]
    check = h.Module(name=NAME)
    nets = {name: check.add(port(name, direction)) for name, direction in ports(sizing)}

    # RING
    # Every stage inverts, so stage 6 closes the loop into stage 0 without a crossing.
    stage = ring_stage.generator(kit, sizing)
    for index in range(STAGES):
        previous = (index - 1) % STAGES
        check.add(stage()(VDD=nets["VDD"], VSS=nets["VSS"], RAIL=nets["RAIL"],
                          INP=nets[f"OUT{previous}P"], INN=nets[f"OUT{previous}N"],
                          OUTP=nets[f"OUT{index}P"], OUTN=nets[f"OUT{index}N"]), name=f"stage{index}")

    # TAIL
    # The base is enabled by PHI3 alone and trim bit b carries 2^b LSBs; an LSB is the
    # tail unit cell's own count of source and switch devices.
    per_lsb = sizing["cells"][tail_unit.NAME]["units"]
    variants = {}

    def tail(units):
        if units not in variants:
            variants[units] = tail_unit.generator(kit, sizing, units, f"tail_unit_x{units}")
        return variants[units]

    common = {name: nets[name] for name in ("VDD", "VSS", "T", "PHI3", "RAIL")}
    check.add(tail(trim["base_units"] * per_lsb)()(TRIM=nets["VDD"], **common), name="base")
    for bit in range(trim["bits"]):
        check.add(tail(2 ** bit * per_lsb)()(TRIM=nets[f"TRIM{bit}"], **common), name=f"trim{bit}")
    return check
