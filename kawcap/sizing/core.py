from kawcap.sizing.equations import Equation, SizingError

DIP_SHARE = 0.1  # tail current moved by the turn-on kick on VB at the start-up code
STACK_DEVICES_MAX = 24
# Every stack device is evaluated at every time step of every bench. A drawn I_CM up to this much above
# the sizing's still holds the restorer's rail, which only rises with the current.
STACK_TOLERANCE = 0.1
PLATE_L_UM = 12.0  # both MIMs fit the height of the ring core's slow half, so its channel stays short
# VIN SWITCH
# A regular-threshold nfet barely conducts at VCM at ss_cold, so the nfet is a low-threshold one where
# the kit has it. A low-threshold pfet leaks hundreds of nA at the hot fast corners with X at its
# highest, so the pfet stays regular. Both hold off over the whole X excursion at 125 C.
INPUT_SWITCH = {
    "n": ({"w": 4.0, "l": 0.35, "flavour": "nmos_lvt"}, {"w": 6.0, "l": 0.5, "flavour": "nmos"}),
    "p": ({"w": 6.0, "l": 0.5, "flavour": "pmos"},),
}
DELAY_L_UM = 1.0  # the two gates that hold the shifter's release back behind EN
HOLD_W_UM = 4.0  # T follows VB through the hold switch within a fraction of that delay
PRECHARGE_W_UM = 2.0  # the plate stays at VCM while the rail and EN move under C_F
DRIVER_W_UM = {"n": 2.0, "p": 4.0}  # EN drives every tail unit's enable gate across the row
RESTORER_TAIL_UA = 2.0
# With one boost unit and a minimum first inverter the restorer missed every cycle at the top code at
# ff_hot and fs_hot. About 1 uA of boost and an nfet three times the minimum in the first inverter then
# counted to 228 MHz at ff_hot, but the core sized on its drawn wiring runs 260 MHz there at code 63
# and missed 10 cycles; 2 uA counts them all.
RESTORER_BOOST_UA = 2.0
RESTORER_SKEW = 3


def icm_stack(design):
    """I_CM from parallel series stacks of replica devices: the unit current times stacks over the stack
    length. The fewest devices from I_CM up to STACK_TOLERANCE above it are taken, else the nearest I_CM
    of at most STACK_DEVICES_MAX devices."""
    plan = design.chosen
    unit = plan["density"] * plan["width"]
    choices = [(stacks, length) for length in range(1, STACK_DEVICES_MAX + 1)
               for stacks in range(1, STACK_DEVICES_MAX // length + 1)]

    def excess(choice):
        return unit * choice[0] / choice[1] / design.icm_nominal - 1

    def error(choice):
        return abs(excess(choice))

    close = [choice for choice in choices if 0 <= excess(choice) <= STACK_TOLERANCE]
    if close:
        stacks, length = min(close, key=lambda choice: (choice[0] * choice[1], error(choice)))
        bound = f"fewest replica devices from I_CM to {100 * STACK_TOLERANCE:g} % above it"
    else:
        stacks, length = min(choices, key=lambda choice: (error(choice), choice[0] * choice[1]))
        bound = f"nearest I_CM of at most {STACK_DEVICES_MAX} replica devices"
    drawn = unit * stacks / length
    design.icm_drawn = drawn
    design.add(Equation("I_CM stack", length, "device", bound, {
        "parallel stacks": (stacks, ""), "unit current": (unit * 1e6, "uA"), "I_CM": (design.icm_nominal * 1e6, "uA"),
        "drawn I_CM": (drawn * 1e6, "uA"), "error": (100 * (drawn / design.icm_nominal - 1), "%")}))
    return stacks, length, drawn


def held_capacitance(design):
    """What T adds to VB while it is held: C_F, whose plate sits at VCM then, and C_T."""
    plan = design.chosen
    return (plan["c_f"] + plan["c_t"]) * 1e-12


def decoupling(design):
    """C_VB so that the tail's turn-on kick, which lands on VB while T is still held, moves the
    tail current by at most DIP_SHARE at the start-up code at every corner."""
    plan = design.chosen
    held = held_capacitance(design)
    needed, decided = 0.0, design.corners[0]
    for name, result in plan["corners"].items():
        charge = (plan["base"] + result["startup_code"]) * result["t_kick"]
        total = charge * result["gm_id"] / DIP_SHARE
        if total > needed:
            needed, decided = total, name
    c_vb = max(needed - held, 0.0)
    side = max(design.snap(c_vb * 1e15 / design.kit.cap_density_ff_um2 / PLATE_L_UM), PLATE_L_UM)
    drawn = side * PLATE_L_UM * design.kit.cap_density_ff_um2 * 1e-15
    design.decap = drawn
    design.add(Equation("C_VB", drawn * 1e12, "pF",
                        f"turn-on kick moves the tail current by at most {100 * DIP_SHARE:g} % at the start-up code",
                        {"needed with C_F and C_T": (needed * 1e12, "pF"), "held C_F + C_T": (held * 1e12, "pF"),
                         "width": (side, "um"), "length": (PLATE_L_UM, "um")}, decided))
    for name, result in plan["corners"].items():
        design.add(Equation("VB dip at PHI3", kick_volts(design, name, result["startup_code"]) * 1e3, "mV",
                            "kick of the enabled units on VB and C_F + C_T, at the start-up code", {
                                "kick": (result["t_kick"] * 1e15, "fC/LSB"),
                                "units": (plan["base"] + result["startup_code"], "LSB")}, name))
    return side


def kick_volts(design, name, code):
    """The dip of VB, and of T released with it, when the units of a code turn on."""
    plan = design.chosen
    result = plan["corners"][name]
    return (plan["base"] + code) * result["t_kick"] / (design.decap + held_capacitance(design))


def plate_side(design):
    """Width of C_F at the plate length, less the drawn wiring between T and the plate where a pass read it."""
    plan = design.chosen
    wiring = design.wiring["t_plate_ff"] if design.wiring["source"] == "extracted" else 0.0
    mim = plan["c_f"] - wiring * 1e-3
    if mim <= 0:
        raise SizingError(f"C_F: the wiring between T and the plate ({wiring:.4g} fF) exceeds C_F "
                          f"({plan['c_f'] * 1e3:.4g} fF)")
    side = design.snap(mim * 1e3 / design.kit.cap_density_ff_um2 / PLATE_L_UM)
    design.add(Equation("C_F width", side, "um", f"MIM of C_F, {PLATE_L_UM:g} um long", {
        "C_F": (plan["c_f"], "pF"), "T to the plate": (wiring, "fF"),
        "drawn": (side * PLATE_L_UM * design.kit.cap_density_ff_um2 / 1000, "pF")}))
    return side


def input_switch(flavours):
    """The VIN switch's nfet and pfet, the first choice of each whose flavour the kit has."""
    found = {}
    for kind, choices in INPUT_SWITCH.items():
        known = [dict(choice) for choice in choices if choice["flavour"] in flavours]
        if not known:
            raise SizingError(f"VIN switch: the device tables have none of "
                              f"{', '.join(choice['flavour'] for choice in choices)}")
        found[kind] = known[0]
    return found


def restorer_units(design, current_ua=RESTORER_TAIL_UA):
    plan = design.chosen
    unit = plan["density"] * plan["width"]
    return max(1, round(current_ua * 1e-6 / unit))


def cells(design):
    """Sizes of the bias, level shifter and restorer."""
    kit, plan = design.kit, design.chosen
    minimum = {"w": design.snap(max(kit.w_min_um, 2 * kit.l_min_um)), "l": kit.l_min_um}
    replica = {"w": plan["width"], "l": plan["length"]}
    stacks, stack, _ = icm_stack(design)
    plate = plate_side(design)
    decap = decoupling(design)
    return {
        "bias": {"replica": dict(replica), "icm": dict(replica), "decap": {"w": decap, "l": PLATE_L_UM},
                 "units": plan["replica"], "stack": stack, "stacks": stacks},
        "level_shifter": {
            "logic_n": dict(minimum), "logic_p": dict(minimum),
            "nor_p": {"w": design.snap(2 * minimum["w"]), "l": kit.l_min_um},
            "delay_n": {"w": minimum["w"], "l": DELAY_L_UM}, "delay_p": {"w": minimum["w"], "l": DELAY_L_UM},
            "input_n": dict(design.input_switch["n"]),
            "input_p": dict(design.input_switch["p"]),
            "driver_n": {"w": DRIVER_W_UM["n"], "l": kit.l_min_um},
            "driver_p": {"w": DRIVER_W_UM["p"], "l": kit.l_min_um},
            "precharge_n": {"w": PRECHARGE_W_UM, "l": kit.l_min_um},
            "precharge_p": {"w": PRECHARGE_W_UM, "l": kit.l_min_um},
            "hold_n": {"w": HOLD_W_UM, "l": kit.l_min_um},
            "c_f": {"w": plate, "l": PLATE_L_UM},
        },
        "restorer": {
            "tail": dict(replica), "boost_switch": dict(minimum),
            "pair": dict(minimum), "load": {"w": minimum["w"], "l": 0.5},
            "logic_n": dict(minimum), "logic_p": dict(minimum),
            "skew_n": {"w": design.snap(RESTORER_SKEW * minimum["w"]), "l": kit.l_min_um},
            "units": restorer_units(design), "boost": restorer_units(design, RESTORER_BOOST_UA),
        },
    }
