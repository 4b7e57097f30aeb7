import hdl21 as h


def _device(primitives, kind, size, units=1):
    params = primitives.MosParams(w=size["w"], l=size["l"], m=units)
    if kind == "n":
        return primitives.NMOS_1p8V_STD(params)
    return primitives.PMOS_1p8V_STD(params)


def ring_stage(primitives, sizes):
    # The drivers invert INP to OUTP and INN to OUTN, so seven stages in a plain
    # loop oscillate. The keepers are a weak cross-coupled pair on the same tail
    # rail and hold the two outputs complementary.
    driver_n, driver_p = sizes["driver_n"], sizes["driver_p"]
    keeper_n, keeper_p = sizes["keeper_n"], sizes["keeper_p"]

    @h.module
    class ring_stage:
        VDD, VSS, RAIL = h.Inouts(3)
        INP, INN = h.Inputs(2)
        OUTP, OUTN = h.Outputs(2)

        # DRIVERS
        mnp = _device(primitives, "n", driver_n)(d=OUTP, g=INP, s=VSS, b=VSS)
        mpp = _device(primitives, "p", driver_p)(d=OUTP, g=INP, s=RAIL, b=VDD)
        mnn = _device(primitives, "n", driver_n)(d=OUTN, g=INN, s=VSS, b=VSS)
        mpn = _device(primitives, "p", driver_p)(d=OUTN, g=INN, s=RAIL, b=VDD)

        # KEEPERS
        mknp = _device(primitives, "n", keeper_n)(d=OUTP, g=OUTN, s=VSS, b=VSS)
        mkpp = _device(primitives, "p", keeper_p)(d=OUTP, g=OUTN, s=RAIL, b=VDD)
        mknn = _device(primitives, "n", keeper_n)(d=OUTN, g=OUTP, s=VSS, b=VSS)
        mkpn = _device(primitives, "p", keeper_p)(d=OUTN, g=OUTP, s=RAIL, b=VDD)

    return ring_stage


def tail_unit(primitives, sizes):
    # The source sits at VDD so that its gate drive is VDD - T. The switch
    # conducts only while PHI3 and TRIM are both high (ENB low).
    units = int(sizes["units"])
    source, switch = sizes["source"], sizes["switch"]
    gate_n, gate_p = sizes["gate_n"], sizes["gate_p"]

    @h.module
    class tail_unit:
        VDD, VSS = h.Inouts(2)
        T, PHI3, TRIM = h.Inputs(3)
        RAIL = h.Inout()
        MID, ENB, STACK = h.Signals(3)

        # CURRENT SOURCE
        msrc = _device(primitives, "p", source, units)(d=MID, g=T, s=VDD, b=VDD)
        msw = _device(primitives, "p", switch, units)(d=RAIL, g=ENB, s=MID, b=VDD)

        # ENABLE GATE
        mpa = _device(primitives, "p", gate_p)(d=ENB, g=PHI3, s=VDD, b=VDD)
        mpb = _device(primitives, "p", gate_p)(d=ENB, g=TRIM, s=VDD, b=VDD)
        mna = _device(primitives, "n", gate_n)(d=ENB, g=PHI3, s=STACK, b=VSS)
        mnb = _device(primitives, "n", gate_n)(d=STACK, g=TRIM, s=VSS, b=VSS)

    return tail_unit


CELLS = {"ring_stage": ring_stage, "tail_unit": tail_unit}
