import math

import numpy as np

from kawcap import cells as registry
from kawcap.cells import snap
from kawcap.sizing import core, samplers
from kawcap.sizing import equations as eq
from kawcap.sizing.equations import Equation, SizingError
from kawcap.sizing.ring import Ring, Tail, drain_current, operating_point

COUNTER_BITS_MAX = 4
SOURCE_LENGTHS_UM = (0.5, 1.0, 2.0, 4.0)
KEEPER_LENGTHS_UM = (0.5, 1.0, 2.0, 4.0)
SWITCH_LENGTHS_UM = (0.5, 1.0, 2.0, 4.0)
SHIFTER_GAINS = (0.8, 0.85, 0.9)  # G_LS tried in turn; C_F grows as G_LS / (1 - G_LS) times C_T
PARASITIC_SHARE = 0.05  # top-plate wiring of node X against C_DAC
# First pass's wiring of node T against the tail gates, less its share to the plate: SKY130 from its
# drawn ring core, SG13G2 an estimate
WIRING_SHARE = {"sky130": 1.0, "sg13g2": 0.1}
IBIAS_TARGET_A = 1e-6
KEEPER_RATIO = 0.25  # a keeper carries at most a quarter of the driver it opposes
SWITCH_DROP_V = 0.1
RAIL_MARGIN = 1.6  # I_CM aims the rail this far above the restorer's need: make verify read SG13G2's hot low-current rails up to 38 % below the model
ESTIMATED_DROP_V = 0.05  # switch drop taken before the switch is sized
AC_VDS_LOW = 0.05  # the tables' lowest drain voltage for capacitances, where a disabled drain node sits
STEP_V = 5e-3  # gate step for the K_VCO difference
SWITCH_VDS_V = 0.025  # the tables' lowest drain voltage, where a closed switch's resistance is read


def gm_id_refusal(needed, ceiling, corner, length):
    """Why a gm/I_D target is refused, or "" when the 125 C table allows it."""
    if needed > ceiling:
        return (f"gm/I_D of {needed:.2f} /V at {corner} needed for the least gain, above the 125 C table's "
                f"{ceiling:.2f} /V at L = {length} um")
    return ""


def budget_refusal(corners, window_levels):
    """The first corner whose phase budget passes W/2, with its largest term, or ""."""
    for name, result in corners.items():
        if result["budget"].result > window_levels / 2:
            largest = max(result["terms"], key=result["terms"].get)
            return (f"phase budget at {name}: {result['budget'].result:.2f} levels against W/2 = "
                    f"{window_levels / 2:g}, largest term {largest} ({result['terms'][largest]:.2f})")
    return ""


def gain_refusal(gains, target):
    """The weakest corner's G_A when it falls below the target, or ""."""
    weakest = min(gains, key=gains.get)
    if gains[weakest] < target:
        return f"least gain at {weakest}: G_A {gains[weakest]:.3f} level/LSB below the target {target:.3f}"
    return ""


def replica_devices(density, width):
    """Whole replica devices of the unit width nearest to the bias target."""
    return max(1, round(IBIAS_TARGET_A / (density * width)))


def switch_resistance(table, switch, vdd, vcm):
    """The closed VIN switch at VCM, its nfet (gate at VDD) beside its pfet (gate at VSS), each with
    its body on its rail."""
    conductance = 0.0
    for kind, (vgs, vsb) in (("n", (vdd - vcm, vcm)), ("p", (vcm, vdd - vcm))):
        device = switch[kind]
        current = table.id(device["flavour"], device["l"], vgs, SWITCH_VDS_V, vsb)
        conductance += current / SWITCH_VDS_V * device["w"] / table.width_um
    return 1 / conductance


def settled_share(tau, phi3):
    """Mean over phi3 of the plate's settled share, 1 - exp(-t / tau): the share of G_LS that the ring
    integrates when the plate moves from VCM to VIN as phi3 begins."""
    return 1 - tau / phi3 * (1 - math.exp(-phi3 / tau))


class Design:
    """One kit's quantizer sizing from the description, the kit's device tables and the specification."""

    source = "pmos"  # table flavour of the tail's unit source, the replica and the I_CM stacks

    def __init__(self, design, kit, facts, tables, spec):
        self.design = design
        self.kit = kit
        self.facts = facts
        self.tables = tables  # corner name: Table
        self.spec = spec
        self.corners = [corner["name"] for corner in spec["corners"]]
        self.corner = {corner["name"]: corner for corner in spec["corners"]}
        self.equations = []
        self._drives = {}
        timing, vco = design["timing"], design["vco"]
        self.period = 1e-6 / timing["sample_rate_mhz"]
        self.phi3 = timing["phi3_ns"] * 1e-9
        self.rest = self.period - self.phi3
        self.stages = vco["stages"]
        self.levels_per_cycle = 2 * self.stages
        self.trim_codes = 2 ** vco["trim_bits"]
        self.prediction = vco["prediction_error_pct"] / 100.0
        self.input_switch = core.input_switch(tables[self.corners[0]].flavours)

    def snap(self, value):
        # the build snaps again with the same function, so predictions and drawn sizes agree
        return snap(value, self.kit.grid_um)

    def add(self, equation):
        self.equations.append(equation)
        return equation

    # CONVERTER

    def converter(self):
        design, kit = self.design, self.kit
        sensor, sar = design["sensor"], design["sar"]
        unit = self.add(eq.unit_capacitor(sensor["c_sense_max_pf"], sensor["c_ref_pf"], sar["bits"],
                                          self.facts["cap_matching_pct_um"], kit.cap_density_ff_um2,
                                          self.facts["smallest_cap_ff"]))
        self.c_unit = unit.result
        self.c_dac = 2 ** sar["bits"] * self.c_unit / 1000.0
        self.c_par = PARASITIC_SHARE * self.c_dac
        least = self.add(eq.least_gain(design["resolution"]["snr_db"], design["resolution"]["range_pf"],
                                       self.c_unit, design["timing"]["osr"],
                                       design["resolution"]["quantization_share"]))
        self.least_gain = least.result
        bound = max(self.least_gain, self.spec["least_gain"])
        self.gain_target = bound * (1 + self.prediction)
        self.add(Equation("gain target", self.gain_target, "level/LSB",
                          "the larger of the least gain and the specification, plus the prediction error",
                          {"least gain": (self.least_gain, "level/LSB"),
                           "specification": (self.spec["least_gain"], "level/LSB"),
                           "prediction error": (100 * self.prediction, "%")}))

    def lsb_volts(self, name, c_in_pf, record=False):
        sensor, sar = self.design["sensor"], self.design["sar"]
        vdd = self.corner[name]["vdd"]
        equation = eq.lsb(self.c_unit, sar["bits"], sensor["c_sense_max_pf"], sensor["c_ref_pf"],
                          self.c_par, c_in_pf, vdd, name)
        if record:
            self.add(equation)
        return equation.result / 1000.0

    def excursion(self, c_in_pf):
        sensor, sar = self.design["sensor"], self.design["sar"]
        ratios = []
        for name in self.corners:
            equation, vcm = eq.x_excursion(self.c_unit, sar["bits"], sensor["c_sense_min_pf"],
                                           sensor["c_sense_max_pf"], sensor["c_ref_pf"], self.c_par,
                                           c_in_pf, self.corner[name]["vdd"], name)
            self.add(equation)
            ratios.append(vcm / self.corner[name]["vdd"])
        self.vcm_ratio = ratios[0]

    # RING STAGE

    def ring_stage(self):
        kit = self.kit
        typical = self.tables[self.corners[0]]
        vdd = typical.corner["vdd"]
        width_n = self.snap(max(kit.w_min_um, 2 * kit.l_min_um))
        test = 0.6 * vdd
        ratio = (typical.id("nmos", kit.l_min_um, test, test / 2)
                 / typical.id("pmos", kit.l_min_um, test, test / 2, vdd - test))
        # a chain is fastest for its capacitance with the pfet wider by the root of the current ratio
        width_p = self.snap(max(kit.w_min_um, width_n * math.sqrt(ratio)))
        self.add(Equation("ring pfet width", width_p, "um",
                          "nfet width times the root of the n/p current ratio at 0.6 VDD, typical corner",
                          {"nfet": (width_n, "um"), "current ratio n/p": (ratio, ""), "length": (kit.l_min_um, "um")}))

        # The keeper is held to its share over the phi3 rails, which lie above half VDD. At the low
        # I_CM rails the ring model itself weighs keeper against driver, and a ring that it finds
        # stalled there has no I_CM operating point.
        lowest = {name: 0.5 * self.corner[name]["vdd"] for name in self.corners}
        keeper = None
        for length in KEEPER_LENGTHS_UM:
            worst = 0.0
            for name in self.corners:
                table = self.tables[name]
                top = table.corner["vdd"]
                for v in np.linspace(lowest[name], top, 5):
                    keeper_n = kit.w_min_um * drain_current(table, "nmos", length, v / 2, v / 2, 0.0, kit.w_min_um)
                    driver_p = width_p * drain_current(table, "pmos", kit.l_min_um, v, v / 2, top - v, width_p)
                    keeper_p = kit.w_min_um * drain_current(table, "pmos", length, v / 2, v / 2, top - v,
                                                            kit.w_min_um)
                    driver_n = width_n * drain_current(table, "nmos", kit.l_min_um, v, v / 2, 0.0, width_n)
                    worst = max(worst, keeper_n / driver_p, keeper_p / driver_n)
            if worst <= KEEPER_RATIO:
                keeper = length
                break
        if keeper is None:
            raise SizingError(f"ring stage: no keeper length up to {KEEPER_LENGTHS_UM[-1]} um keeps the keeper "
                              f"under {KEEPER_RATIO:g} of the driver (largest share {worst:.2f})")
        self.add(Equation("keeper length", keeper, "um", f"keeper at most {KEEPER_RATIO:g} of the driver it "
                          "opposes, every corner, rails from VDD / 2 to VDD",
                          {"largest share": (worst, ""), "width": (kit.w_min_um, "um")}))
        self.stage = self.stage_sizes(width_n, width_p, keeper)
        self.build_rings()
        self.add(self.wiring_record())
        for name in self.corners:
            ring = self.rings[name]
            self.add(Equation("C_node", ring.node_capacitance(0.6 * ring.vdd) * 1e15, "fF",
                              f"device tables at 0.6 VDD plus the ring node wiring of pass {self.wiring['pass']}",
                              {"wiring": (self.facts["wiring_ff"], "fF")}, name))

    def wiring_record(self):
        """Where this pass's wiring came from: the estimate, or the extracted netlist of the ring core
        that the previous pass drew."""
        wiring = self.wiring
        if wiring["source"] != "extracted":
            return Equation("ring node wiring", wiring["node_ff"], "fF",
                            f"pass {wiring['pass']}: the kit's estimate; T takes {WIRING_SHARE[self.kit.name]:g} "
                            "times the tail gates in wiring", {})
        parts = wiring["node_parts_ff"]
        return Equation("ring node wiring", wiring["node_ff"], "fF",
                        f"pass {wiring['pass']}: mean over the ring nodes of {wiring['netlist']} "
                        f"(sha256 {wiring['sha256']}), the complement counted twice", {
                            "to the complement": (parts["to_complement"], "fF"),
                            "to other ring nodes": (parts["to_ring"], "fF"),
                            "to other nets": (parts["to_other"], "fF"),
                            "T": (wiring["t_ff"], "fF"), "T to the plate": (wiring["t_plate_ff"], "fF"),
                            "RAIL": (wiring["rail_ff"], "fF")})

    @property
    def wiring(self):
        return self.facts["wiring"]

    def t_capacitance(self, gates_pf):
        """C_T in pF from the tail gates: with the drawn wiring of T where a pass read it, else the
        kit's share of the gates."""
        if self.wiring["source"] == "extracted":
            return gates_pf + (self.wiring["t_ff"] - self.wiring["t_plate_ff"]) * 1e-3
        return gates_pf * (1 + WIRING_SHARE[self.kit.name])

    def stage_sizes(self, width_n, width_p, keeper):
        kit = self.kit
        return {
            "driver_n": {"w": width_n, "l": kit.l_min_um, "flavour": "nmos"},
            "driver_p": {"w": width_p, "l": kit.l_min_um, "flavour": "pmos"},
            "keeper_n": {"w": kit.w_min_um, "l": keeper, "flavour": "nmos"},
            "keeper_p": {"w": kit.w_min_um, "l": keeper, "flavour": "pmos"},
        }

    def build_rings(self):
        self.rings = {name: Ring(self.tables[name], self.stage, self.stages, self.facts["wiring_ff"])
                      for name in self.corners}

    def icm_guess(self, name):
        frequency = self.design["vco"]["icm_levels"] / (self.levels_per_cycle * self.rest)
        return self.current_for(self.corners[0], frequency) * self.corner[name]["params"]["ibias_scale"]

    def current_for(self, name, frequency):
        """Ring current for a frequency, by bisection on the ring model."""
        ring = self.rings[name]
        low, high = math.log(ring.total[0] * 1.0001), math.log(ring.total[-1] * 0.9999)
        if ring.frequency(math.exp(high))[0] < frequency:
            raise SizingError(f"ring at {name}: {frequency / 1e6:.4g} MHz is beyond the ring at VDD")
        if ring.frequency(math.exp(low))[0] > frequency:
            raise SizingError(f"ring at {name}: {frequency / 1e6:.4g} MHz is below the ring's lowest rail")
        for _ in range(50):
            middle = (low + high) / 2
            if ring.frequency(math.exp(middle))[0] < frequency:
                low = middle
            else:
                high = middle
        return math.exp((low + high) / 2)

    # I_CM

    def restorer_need(self, name):
        """The rail at which the level restorer's pfet pair switches fully: 6 n U_T at that corner."""
        table = self.tables[name]
        ceiling = table.gm_id_max("pmos", 0.5, table.corner["vdd"] / 2)
        return 6.0 / ceiling, ceiling

    def icm(self):
        """I_CM as the larger of the description's levels at tt and the current that holds every
        corner's rail RAIL_MARGIN times the restorer's need; hot leakage of the ring can claim most of it."""
        vco = self.design["vco"]
        typical = self.corners[0]
        frequency = vco["icm_levels"] / (self.levels_per_cycle * self.rest)
        levels_bound = self.current_for(typical, frequency)
        rail_bound, decided = 0.0, typical
        for name in self.corners:
            ring = self.rings[name]
            need, _ = self.restorer_need(name)
            if RAIL_MARGIN * need < ring.volts[0]:
                continue
            current = ring.total_at(RAIL_MARGIN * need) / self.corner[name]["params"]["ibias_scale"]
            if current > rail_bound:
                rail_bound, decided = current, name
        self.icm_nominal = max(levels_bound, rail_bound)
        bound = (f"{vco['icm_levels']:g} levels in phi1 and phi2 at the typical corner"
                 if levels_bound >= rail_bound else f"the restorer's rail at {decided}")
        self.add(Equation("I_CM", self.icm_nominal * 1e6, "uA", bound, {
            "levels bound": (levels_bound * 1e6, "uA"), "rail bound": (rail_bound * 1e6, "uA"),
            "f_cm at tt": (frequency / 1e6, "MHz"), "time at I_CM": (self.rest * 1e9, "ns")}))
        self.icm_rail = {}
        for name in self.corners:
            ring = self.rings[name]
            current = self.icm_current(name)
            frequency, rail = ring.frequency(current)
            need, ceiling = self.restorer_need(name)
            self.icm_rail[name] = rail
            self.add(Equation("rail at I_CM", rail, "V", f"at least 6 n U_T = {need:.3f} V for the restorer's pfet pair",
                              {"I_CM": (current * 1e6, "uA"), "gm/I_D ceiling": (ceiling, "1/V")}, name))
            if rail < need * (1 - 1e-6):
                raise SizingError(f"rail at I_CM at {name}: {rail:.3f} V is below the {need:.3f} V that the "
                                  "level restorer's pfet pair needs to switch fully")

    def icm_current(self, name):
        return self.icm_nominal * self.corner[name]["params"]["ibias_scale"]

    # TAIL

    def tail_targets(self, centre, c_in_pf, edge=None):
        """Per corner: the phi3 current that puts the zero-residue advance at the centre, with its rail and
        log slope. edge holds each corner's levels from the PHI3 edge charge of an earlier pass."""
        edge = edge or {}
        targets = {}
        for name in self.corners:
            ring = self.rings[name]
            icm = self.icm_current(name)
            f_cm, _ = ring.frequency(icm)
            advance_cm = self.levels_per_cycle * f_cm * self.rest
            f_3 = (centre - advance_cm - edge.get(name, 0.0)) / (self.levels_per_cycle * self.phi3)
            if f_3 <= 0:
                raise SizingError(f"phi3 at {name}: I_CM ({advance_cm:.1f} levels) and the PHI3 edge charge "
                                  f"({edge.get(name, 0.0):.1f} levels) leave nothing of the centre of {centre:g} levels")
            total = self.current_for(name, f_3)
            up = ring.frequency(total * 1.01)[0]
            down = ring.frequency(total / 1.01)[0]
            slope = math.log(up / down) / (2 * math.log(1.01))
            rail = ring.rail(total)
            rail_slope = (ring.rail(total * 1.01) - ring.rail(total / 1.01)) / (2 * math.log(1.01))
            targets[name] = {"f_3": f_3, "current": total - icm, "rail": rail, "slope": slope,
                             "rail_slope": rail_slope, "share": (total - icm) / total,
                             "advance_cm": advance_cm, "edge": edge.get(name, 0.0),
                             "lsb": self.lsb_volts(name, c_in_pf)}
        return targets

    def edge_levels(self, targets, density, length, needs):
        """Levels that the drain nodes of the enabled tail add as they fall from VDD at the PHI3 edge."""
        levels = {}
        for name, target in targets.items():
            table, ring = self.tables[name], self.rings[name]
            top = table.corner["vdd"]
            vsg = self.gate_drive(name, density, length)
            middle = target["rail"] + ESTIMATED_DROP_V
            per_um = 2 * table.cdd(self.source, length, vsg, AC_VDS_LOW) * (top - middle)
            levels[name] = needs[name] * per_um / (ring.node_capacitance(target["rail"]) * target["rail"])
        return levels

    def gate_drive(self, name, density, length):
        """|V_GS| of the diode-connected replica at the corner's bias current density."""
        key = (name, self.source, density, length)
        if key not in self._drives:
            table = self.tables[name]
            target = density * self.corner[name]["params"]["ibias_scale"]
            vsg = table.corner["vdd"] / 2
            for _ in range(4):
                vsg = table.vgs_at(self.source, length, target, vsg)
            self._drives[key] = vsg
        return self._drives[key]

    def tail_gain(self, name, target, density, length):
        """G_A estimated from the ring's log slope and the tail's gm/I_D, less what the tail's output
        conductance gives back as the rail and the switch drop rise with the current."""
        table = self.tables[name]
        vsg = self.gate_drive(name, density, length)
        vds = max(table.corner["vdd"] - target["rail"] - ESTIMATED_DROP_V, 0.05)
        current = table.id(self.source, length, vsg, vds)
        gm_id = table.gm(self.source, length, vsg, vds) / current
        gds_id = table.gds(self.source, length, vsg, vds) / current
        gm_id /= 1 + gds_id * (ESTIMATED_DROP_V + target["share"] * target["rail_slope"])
        gain = self.levels_per_cycle * self.phi3 * target["f_3"] * target["slope"] * gm_id * self.shifter * target["lsb"]
        return gain, gm_id

    def density_for(self, targets, length, correction=None):
        """Largest nominal current density whose gm/I_D holds the gain target at every corner, or None.
        correction holds, per corner, the exact gain of an earlier plan over this estimate."""
        correction = correction or {}

        def holds(density):
            return all(self.tail_gain(name, target, density, length)[0] * correction.get(name, 1.0)
                       >= self.gain_target for name, target in targets.items())

        # between twenty times the off current and half the on current of every corner
        floor, ceiling = 0.0, math.inf
        for name in self.corners:
            table, scale = self.tables[name], self.corner[name]["params"]["ibias_scale"]
            top = table.corner["vdd"]
            floor = max(floor, 20 * table.id(self.source, length, 0.0, top / 2) / scale)
            ceiling = min(ceiling, 0.5 * table.id(self.source, length, top, top) / scale)
        low, high = math.log(floor), math.log(ceiling)
        if not holds(math.exp(low)):
            return None
        for _ in range(40):
            middle = (low + high) / 2
            if holds(math.exp(middle)):
                low = middle
            else:
                high = middle
        return math.exp(low)

    def gm_id_bound(self, targets, length, correction=None):
        """The gm/I_D the gain target needs at its weakest corner, against the 125 C table's ceiling."""
        correction = correction or {}
        needed = {}
        for name, target in targets.items():
            per_gm_id = self.levels_per_cycle * self.phi3 * target["f_3"] * target["slope"] * self.shifter * target["lsb"]
            needed[name] = self.gain_target / (per_gm_id * correction.get(name, 1.0))
        worst = max(needed, key=needed.get)
        hot = [name for name in self.corners if self.corner[name]["temp"] >= 125.0] or [worst]
        ceiling = min(self.tables[name].gm_id_max(self.source, length, self.tables[name].corner["vdd"] / 2) for name in hot)
        return worst, needed[worst], ceiling

    # TRIM

    def trim(self, targets, density, length, width, replica=None):
        """Tail LSB width and base units so the codes cover every corner's need with the margins. The
        replica's mismatch counts at its drawn area, whole devices of the unit width."""
        typical = self.tables[self.corners[0]]
        needs = {}
        for name, target in targets.items():
            table = self.tables[name]
            vsg = self.gate_drive(name, density, length)
            vds = max(table.corner["vdd"] - target["rail"] - ESTIMATED_DROP_V, 0.05)
            needs[name] = target["current"] / table.id(self.source, length, vsg, vds)

        # replica mismatch against the tail moves every corner's need alike
        replica = replica or replica_devices(density, width)
        vt_sigma = self.facts["vt_matching_mv_um"]["pmos"] / 1000.0
        vsg = self.gate_drive(self.corners[0], density, length)
        gm_id = typical.gm(self.source, length, vsg, vsg) / typical.id(self.source, length, vsg, vsg)
        mirror_sigma = gm_id * vt_sigma / math.sqrt(replica * width * length)
        spread = (1 + self.prediction) * (1 + 3 * mirror_sigma)
        low, high = min(needs.values()) / spread, max(needs.values()) * spread
        lsb_width = (high - low) / (self.trim_codes - 1)
        base = max(1, math.floor(low / lsb_width))
        return {"needs": needs, "lsb_width": lsb_width, "base": base, "mirror_sigma": mirror_sigma,
                "spread": spread, "replica": replica}

    def source_widths(self, length):
        """(table flavour, width) of every whole-device width that the tables hold for the tail's pfet
        at this length, narrowest first: the full-width sweep and the unit sweeps of the same model."""
        table = self.tables[self.corners[0]]
        model = table.flavours["pmos"]
        found = [("pmos", table.width_um)]
        for flavour, width in table.widths.items():
            if (flavour != "pmos" and table.flavours.get(flavour) == model and width > table.width_um
                    and any(abs(length - value) < 1e-9 for value in table.lengths[flavour])):
                found.append((flavour, width))
        return sorted(found, key=lambda item: item[1])

    def source_device(self, targets, length, correction):
        """The tail's unit source at one length: the narrowest width the tables hold whose one device
        covers the LSB at the density that the gain allows. The density is then lowered until the LSB is
        that device exactly, so the trim range stays the designed one. Where no width covers it, the
        LSB takes the fewest devices of one width. Returns the choice, or None and the reason."""
        why, options = "", []
        widths = self.source_widths(length)
        for flavour, width in widths:
            self.source = flavour
            worst, needed, ceiling = self.gm_id_bound(targets, length, correction)
            refusal = gm_id_refusal(needed, ceiling, worst, length)
            if refusal:
                why = refusal
                continue
            density = self.density_for(targets, length, correction)
            if density is None:
                why = (f"no bias density in the tables gives the gain target at every corner once the output "
                       f"conductance is counted ({width:g} um source)")
                continue
            trim = self.trim(targets, density, length, width)
            units = max(1, math.ceil(trim["lsb_width"] / width - 1e-6))
            options.append({"flavour": flavour, "width": width, "units": units, "density": density, "trim": trim,
                            "bound": (worst, needed, ceiling)})
            if units == 1:
                break
        if not options:
            return None, why

        chosen = min(options, key=lambda option: (option["units"], option["width"]))
        self.source = chosen["flavour"]
        density, trim = self.fit_density(targets, chosen, length)
        if density is None:
            return None, (f"the density that makes the LSB {chosen['units']} device(s) of {chosen['width']:g} um "
                          f"does not settle ({trim['lsb_width']:.4g} um)")

        def weakest_gain(at):
            gains = {name: self.tail_gain(name, target, at, length)[0] * correction.get(name, 1.0)
                     for name, target in targets.items()}
            weakest = min(gains, key=gains.get)
            return weakest, gains[weakest]

        chosen.update({"needed": chosen["trim"]["lsb_width"], "density_for_gain": chosen["density"],
                       "density": density, "trim": trim, "widths": [width for _, width in widths],
                       "gain_before": weakest_gain(chosen["density"]), "gain_after": weakest_gain(density)})
        return chosen, ""

    def fit_density(self, targets, chosen, length):
        """Lower the density until the trim's LSB is exactly the chosen devices, with the replica count
        of the first density. Returns None and the last trim where it does not settle."""
        drawn = chosen["units"] * chosen["width"]
        density, trim = chosen["density"], chosen["trim"]
        for _ in range(12):
            density *= trim["lsb_width"] / drawn
            trim = self.trim(targets, density, length, chosen["width"], trim["replica"])
            if abs(trim["lsb_width"] / drawn - 1) < 1e-4:
                return density, trim
        return None, trim

    @staticmethod
    def devices(trim, density, width, units):
        """The LSB as whole devices of a width that the tables hold, and the replica of the same device."""
        base = max(1, math.floor(min(trim["needs"].values()) / trim["spread"] / (units * width)))
        return {"units": units, "width": width, "replica": trim["replica"], "base": base,
                "ibias": trim["replica"] * width * density}

    def switch(self, tail, density, length, targets):
        """Shortest switch length, at its narrowest width that keeps the drop small, whose disabled units
        add at most half the phase budget's margin to the I_CM advance at every corner. A plain pfet is
        tried before a high-threshold one, which starves at the cold corners."""
        kit = self.kit
        bound = 0.5 * self.design["vco"]["margin_levels"]
        flavours = [flavour for flavour in ("pmos", "pmos_hvt") if flavour in self.tables[self.corners[0]].flavours]
        total = (tail["base"] + self.trim_codes - 1) * tail["units"]
        source = {"w": tail["width"], "l": length, "flavour": self.source}
        widths = sorted({self.snap(kit.w_min_um * factor) for factor in (1, 2, 3, 4, 6, 8)}
                        | {self.snap(tail["width"] * factor) for factor in (1, 2, 4)})
        worst = None
        for flavour, switch_length in ((flavour, length) for flavour in flavours for length in SWITCH_LENGTHS_UM):
            for width in widths:
                switch = {"w": width, "l": switch_length, "flavour": flavour}
                drops, levels = [], []
                for name in self.corners:
                    table, ring = self.tables[name], self.rings[name]
                    vsg = self.gate_drive(name, density, length)
                    drops.append(Tail(table, source, switch, tail["units"]).switch_drop(vsg, targets[name]["rail"]))
                    icm = self.icm_current(name)
                    rail = self.icm_rail[name]
                    leak = total * width * drain_current(table, flavour, switch_length, 0.0, table.corner["vdd"] - rail,
                                                         0.0, width)
                    advance = self.levels_per_cycle * ring.frequency(icm + leak)[0] * self.rest
                    levels.append(advance * leak / (icm + leak))
                if max(drops) > SWITCH_DROP_V:
                    continue
                if worst is None or max(levels) < worst[0]:
                    worst = (max(levels), switch, max(drops))
                if max(levels) <= bound:
                    self.switch_record = Equation(
                        "tail switch", switch_length, "um",
                        f"leakage of the disabled units adds at most {bound:g} level to A_cm, "
                        f"drop at most {SWITCH_DROP_V:g} V, every corner",
                        {"flavour": (flavour, ""), "width": (width, "um"), "largest leak": (max(levels), "level"),
                         "largest drop": (max(drops), "V"), "units": (total, "")})
                    return switch
                break
        if worst is None:
            raise SizingError(f"tail switch: no {' or '.join(flavours)} up to {SWITCH_LENGTHS_UM[-1]} um keeps its drop "
                              f"under {SWITCH_DROP_V:g} V")
        raise SizingError(f"tail switch: the disabled units' leakage adds {worst[0]:.2f} level to A_cm even with "
                          f"{worst[1]['w']:g}/{worst[1]['l']:g} um {worst[1]['flavour']}, above {bound:g} level")

    # EVALUATION

    def evaluate(self, name, plan, centre, window_levels):
        """Start-up code, advance, gain, excursion and phase budget at one corner from the operating points."""
        table, ring = self.tables[name], self.rings[name]
        length, density = plan["length"], plan["density"]
        source = {"w": plan["width"], "l": length, "flavour": self.source}
        tail = Tail(table, source, plan["switch"], plan["units"])
        vsg = self.gate_drive(name, density, length)
        icm = self.icm_current(name)
        base, codes = plan["base"], self.trim_codes
        top = table.corner["vdd"]
        rail_guess = plan["targets"][name]["rail"]
        drop = tail.switch_drop(vsg, rail_guess)

        # edge charge of one LSB: its drain node falls from VDD to the on level
        middle = rail_guess + drop
        node = plan["units"] * (plan["width"] * table.cdd(self.source, length, vsg, 0.05)
                                + plan["switch"]["w"] * table.cdd(plan["switch"]["flavour"], plan["switch"]["l"], 0.0, 0.05))
        edge_charge = node * (top - middle)
        kick = plan["units"] * plan["width"] * table.cgd(self.source, length, vsg, top - middle) * (top - middle)

        idle_f, idle_rail, idle_current = operating_point(ring, tail, vsg, 0, base + codes - 1, icm, drop)
        advance_cm = self.levels_per_cycle * idle_f * self.rest

        def point(code, gate):
            frequency, rail, _ = operating_point(ring, tail, gate, base + code, codes - 1 - code, icm, drop)
            edge = (base + code) * edge_charge / (ring.node_capacitance(rail) * rail)
            return self.levels_per_cycle * frequency * self.phi3 + advance_cm + edge, frequency, rail

        advances = [point(code, vsg)[0] for code in range(codes)]
        code = int(np.argmin([abs(value - centre) for value in advances]))
        advance, f_3, rail = point(code, vsg)
        busy_current = operating_point(ring, tail, vsg, base + code, codes - 1 - code, icm, drop)[2]
        ibias = plan["ibias"] * self.corner[name]["params"]["ibias_scale"]
        supply = (busy_current * self.phi3 + idle_current * self.rest) / self.period + ibias
        neighbour = code + 1 if code + 1 < codes else code - 1
        half_step = abs(advances[neighbour] - advance) / 2
        kvco = (point(code, vsg + STEP_V)[1] - point(code, vsg - STEP_V)[1]) / (2 * STEP_V)
        lsb = self.lsb_volts(name, plan["c_in"])
        settled, tau, resistance = self.shifter_settling(name, plan)
        shifter = self.shifter * settled
        gain = self.levels_per_cycle * self.phi3 * kvco * shifter * lsb
        span = self.corner[name]["params"]["vres_span_mv"] / 1000.0
        swing = shifter * span
        excursion = max(abs(point(code, vsg - swing)[0] - advance), abs(point(code, vsg + swing)[0] - advance))

        vt_sigma = self.facts["vt_matching_mv_um"]["pmos"] / 1000.0
        gm_id = table.gm(self.source, length, vsg, top - rail - drop) / table.id(self.source, length, vsg, top - rail - drop)
        lsb_sigma = gm_id * vt_sigma / math.sqrt(plan["units"] * plan["width"] * length)
        mismatch = 0.5 * 3 * lsb_sigma * math.sqrt(codes - 1) * 2 * half_step

        budget, terms = eq.phase_budget(excursion, half_step, mismatch, self.design["vco"]["margin_levels"],
                                        window_levels, name)
        codes_seen = {c: point(c, vsg) for c in (0, codes // 2, codes - 1)}
        return {
            "startup_code": code, "advance": advance, "advance_cm": advance_cm, "vsg": vsg, "vb_v": top - vsg,
            "f_3": f_3, "rail_3": rail, "kvco": kvco, "gain": gain, "lsb": lsb, "excursion": excursion,
            "half_step": half_step, "mismatch": mismatch, "lsb_sigma": lsb_sigma, "budget": budget, "terms": terms,
            "f_icm": idle_f, "rail_icm": idle_rail, "drop": drop, "gm_id": gm_id,
            "edge_charge": edge_charge, "t_kick": kick, "codes": codes_seen, "lowest": advances[0],
            "highest": advances[-1], "supply": supply, "g_ls_phi3": shifter, "input_tau": tau,
            "input_resistance": resistance,
        }

    def shifter_settling(self, name, plan):
        """(share of G_LS that phi3 integrates, time constant, switch resistance) at one corner."""
        sensor, sar = self.design["sensor"], self.design["sar"]
        table = self.tables[name]
        vdd = table.corner["vdd"]
        _, vcm = eq.x_excursion(self.c_unit, sar["bits"], sensor["c_sense_min_pf"], sensor["c_sense_max_pf"],
                                sensor["c_ref_pf"], self.c_par, plan["c_in"], vdd, name)
        resistance = switch_resistance(table, self.input_switch, vdd, vcm)
        tau = resistance * plan["c_f"] * plan["c_t"] / (plan["c_f"] + plan["c_t"]) * 1e-12
        return settled_share(tau, self.phi3), tau, resistance

    # COUNTER LENGTH

    def plan(self, counter_bits):
        """Size the tail for one counter length at the smallest level-shifter gain that closes."""
        why = ""
        for shifter in SHIFTER_GAINS:
            self.shifter = shifter
            plan, why = self.corrected(counter_bits)
            if plan:
                return plan, ""
        return None, why

    def corrected(self, counter_bits):
        """Correct the gain estimate by the exact operating points until the plan closes or fails."""
        correction, why = {}, ""
        for _ in range(4):
            try:
                plan, why = self.attempt(counter_bits, correction)
            except SizingError as error:
                return None, str(error)
            if plan is None:
                return None, why
            if plan["closes"]:
                return plan, ""
            for name, result in plan["corners"].items():
                estimate = self.tail_gain(name, plan["targets"][name], plan["density"], plan["length"])[0]
                correction[name] = result["gain"] / estimate
        return None, why

    def attempt(self, counter_bits, correction):
        """Size the tail and level shifter for one counter length; returns the plan or the reason it fails."""
        offset = self.design["vco"]["window_offset"]
        window_levels, centre = eq.window(counter_bits, self.stages, offset)
        c_in, edge, reasons = 0.0, {}, []
        for _ in range(4):
            targets = self.tail_targets(centre, c_in, edge)
            chosen = None
            for length in SOURCE_LENGTHS_UM:
                source, why = self.source_device(targets, length, correction)
                if source is None:
                    reasons.append(why if why.startswith("gm/I_D") else f"L = {length} um: {why}")
                    continue
                devices = self.devices(source["trim"], source["density"], source["width"], source["units"])
                chosen = (length, source["density"], source["trim"], devices, source)
                break
            if chosen is None:
                return None, reasons[-1]
            length, density, trim, devices, source = chosen
            worst, needed, ceiling = source["bound"]
            typical = self.tables[self.corners[0]]
            vsg = self.gate_drive(self.corners[0], density, length)
            vds = typical.corner["vdd"] - targets[self.corners[0]]["rail"]
            gates = (devices["base"] + self.trim_codes - 1) * devices["units"] * devices["width"]
            c_t = self.t_capacitance(gates * typical.cgg(self.source, length, vsg, vds) * 1e12)
            c_f = c_t * self.shifter / (1 - self.shifter)
            updated = self.shifter * c_t
            # the source and an equal switch drain each hang one drain capacitance on the node
            moved = self.edge_levels(targets, density, length, trim["needs"])
            # edge over phi3 charge is 2 C_dd dV / (J phi3), the density alone: no width saves a weak-inversion tail
            for name in moved:
                if moved[name] >= centre - targets[name]["advance_cm"]:
                    return None, (f"phi3 at {name}: the least gain needs gm/I_D of {needed:.2f} /V at {worst} "
                                  f"against the 125 C table's {ceiling:.2f} /V at L = {length} um, so the tail "
                                  f"runs at {density * 1e9:.3g} nA/um and needs {trim['needs'][name]:.0f} um, whose "
                                  f"PHI3 edge charge ({moved[name]:.1f} levels) leaves nothing of the centre of "
                                  f"{centre:g} levels")
            settled = all(abs(moved[name] - edge.get(name, 0.0)) < 0.05 for name in moved)
            if abs(updated - c_in) < 1e-3 * max(updated, 1e-6) and settled:
                break
            c_in, edge = updated, moved
        plan = {"counter_bits": counter_bits, "window": window_levels, "centre": centre, "length": length,
                "density": density, "base": devices["base"], "units": devices["units"], "width": devices["width"],
                "replica": devices["replica"], "ibias": devices["ibias"], "trim": trim, "targets": targets,
                "c_t": c_t, "c_f": c_f, "c_in": c_in, "g_ls": self.shifter, "source": source}
        plan["switch"] = self.switch(devices, density, length, targets)
        plan["corners"] = {name: self.evaluate(name, plan, centre, window_levels) for name in self.corners}
        plan["closes"] = False
        refusal = budget_refusal(plan["corners"], window_levels)
        if refusal:
            return None, refusal
        for name, result in plan["corners"].items():
            if not result["lowest"] < centre < result["highest"]:
                return None, f"trim at {name}: codes 0 to {self.trim_codes - 1} give {result['lowest']:.1f} to " \
                             f"{result['highest']:.1f} levels, not the centre {centre:g}"
        refusal = gain_refusal({name: result["gain"] for name, result in plan["corners"].items()}, self.gain_target)
        if refusal:
            return plan, refusal
        plan["closes"] = True
        return plan, ""

    def run(self):
        self.converter()
        self.ring_stage()
        self.icm()
        failures = []
        for counter_bits in range(1, COUNTER_BITS_MAX + 1):
            plan, why = self.plan(counter_bits)
            if plan:
                self.chosen = plan
                self.source = plan["source"]["flavour"]
                break
            failures.append(f"N = {counter_bits}: {why}")
        else:
            raise SizingError(f"counter length: the design does not close at N = {COUNTER_BITS_MAX}. "
                              + "; ".join(failures))
        self.failures = failures
        self.record()
        return self

    # RECORD

    def record(self):
        plan = self.chosen
        self.add(Equation("counter length N", plan["counter_bits"], "bit",
                          "smallest N whose phase budget and least gain close at every corner",
                          {"W": (plan["window"], "level"), "centre": (plan["centre"], "level"),
                           **{f"N = {index + 1}": (why.split(": ", 1)[1], "") for index, why in enumerate(self.failures)}}))
        source = plan["source"]
        weakest, before = source["gain_before"]
        _, after = source["gain_after"]
        self.add(Equation("unit source", source["width"], "um",
                          "narrowest width in the device tables whose one device covers the LSB at the density "
                          "that the gain allows; the density is then lowered until the LSB is that device exactly",
                          {"LSB needed": (source["needed"], "um"), "devices per LSB": (source["units"], ""),
                           "widths in the tables": (", ".join(f"{width:g}" for width in source["widths"]), "um"),
                           "density for the gain": (source["density_for_gain"] * 1e9, "nA/um"),
                           "density taken": (plan["density"] * 1e9, "nA/um"),
                           f"estimated G_A at {weakest}": (f"{before:.4g} to {after:.4g}", "level/LSB")}))
        self.add(Equation("tail current density", plan["density"] * 1e9, "nA/um",
                          "the unit source's LSB exactly, at or below the strongest inversion that holds the gain "
                          "target at the weakest corner", {"source length": (plan["length"], "um")}))
        self.add(Equation("trim", plan["base"], "base LSB",
                          "codes cover every corner's need times prediction error and 3 sigma mirror mismatch",
                          {"LSB width": (plan["units"] * plan["width"], "um"), "devices per LSB": (plan["units"], ""),
                           "margin factor": (plan["trim"]["spread"], ""),
                           "mirror sigma": (100 * plan["trim"]["mirror_sigma"], "%")}))
        self.add(Equation("I_BIAS", plan["ibias"] * 1e6, "uA", "replica of whole tail devices near 1 uA",
                          {"replica devices": (plan["replica"], "")}))
        self.add(Equation("C_F", plan["c_f"], "pF", f"smallest G_LS that closes, G_LS = {plan['g_ls']:g}", {
            "C_T": (plan["c_t"], "pF"), "C_in at X": (plan["c_in"], "pF")}))
        self.add(self.switch_record)
        self.excursion(plan["c_in"])
        # HEADROOM
        # The halved-tail fault fails only where the top code has under about 1.5 times the need.
        top = (plan["base"] + self.trim_codes - 1) * plan["units"] * plan["width"]
        self.headroom = {name: top / need for name, need in plan["trim"]["needs"].items()}
        for name, need in plan["trim"]["needs"].items():
            self.add(Equation("trim headroom", self.headroom[name], "", "top code against the corner's need",
                              {"top width": (top, "um"), "need": (need, "um")}, name))
        self.add(Equation("highest search code", self.trim_codes - 1, "",
                          "no cap: the slow corners need the top of the range, so the restorer counts "
                          "the top code at every corner", {}))
        for name, result in plan["corners"].items():
            self.lsb_volts(name, plan["c_in"], record=True)
            self.add(result["budget"])
            step = 2 * result["half_step"]
            self.add(Equation("trim LSB mismatch", result["lsb_sigma"] * step, "level",
                              f"one LSB's sigma against half a trim step ({result['half_step']:.4g} level)", {
                                  "sigma": (100 * result["lsb_sigma"], "%"),
                                  "area": (plan["units"] * plan["width"] * plan["length"], "um2"),
                                  "3 sigma": (3 * result["lsb_sigma"] * step, "level")}, name))
            self.add(Equation("G_LS in phi3", result["g_ls_phi3"], "", "G_LS less the plate's settling on VIN "
                              "through the switch, averaged over phi3", {
                                  "G_LS": (plan["g_ls"], ""), "switch": (result["input_resistance"] / 1e3, "kOhm"),
                                  "tau": (result["input_tau"] * 1e9, "ns")}, name))
            self.add(Equation("G_A", result["gain"], "level/LSB", f"at least {self.gain_target:.3f}", {
                "K_VCO": (result["kvco"] / 1e6, "MHz/V"), "start-up code": (result["startup_code"], ""),
                "gm/I_D": (result["gm_id"], "1/V")}, name))
            self.add(Equation("ring core supply", result["supply"] * 1e6, "uA",
                              "mean of the phi3 and I_CM rail currents plus I_BIAS; restorer and counters not built",
                              {}, name))
            self.add(Equation("A_cm", result["advance_cm"], "level", "I_CM plus the disabled units' leakage", {
                "f_cm": (result["f_icm"] / 1e6, "MHz"), "rail": (result["rail_icm"], "V")}, name))
            self.normalized_gain(name)
            self.add(Equation("PHI3 edge charge", result["edge_charge"] * 1e15, "fC/LSB",
                              "into the rail as each enabled LSB turns on; T is still held at VB then",
                              {"T step if T floated": (result["t_kick"] * 1e15, "fC/LSB")}, name))
            if self.wiring["source"] == "extracted":
                ring = self.rings[name]
                rise = result["rail_3"] - result["rail_icm"]
                level = ring.node_capacitance(result["rail_3"]) * result["rail_3"]
                self.add(Equation("rail wiring charge", self.wiring["rail_ff"] * 1e-15 * rise / level, "level",
                                  "taken from phi3 as the rail rises and given back at I_CM after the sample, "
                                  "so the advance of a conversion does not move", {
                                      "RAIL": (self.wiring["rail_ff"], "fF"), "rail rise": (rise, "V")}, name))
        self.core = core.cells(self) if "ring_core" in registry.built(self.kit.name) else {}
        if "phase_sampler" in registry.built(self.kit.name):
            self.core.update(samplers.cells(self))

    def cells(self):
        kit, plan = self.kit, self.chosen
        logic = self.snap(max(kit.w_min_um, 2 * kit.l_min_um))
        stage = {device: {"w": size["w"], "l": size["l"]} for device, size in self.stage.items()}
        return {
            "ring_stage": stage,
            "tail_unit": {
                "source": {"w": plan["width"], "l": plan["length"]},
                "switch": dict(plan["switch"]),
                "gate_n": {"w": logic, "l": kit.l_min_um},
                "gate_p": {"w": logic, "l": kit.l_min_um},
                "units": plan["units"],
            },
            **self.core,
        }

    def ring_check(self, name, wiring_ff, kicked=False):
        """What the ring check bench should read at one corner: the ring at I_CM with every unit
        disabled, at codes 0, 32 and 63, and K_VCO at the start-up code, for a given node wiring.
        kicked is the ring core as drawn: T lower by the VB dip of each code's turn-on, since T is
        released after the units are enabled, and I_CM from its stacks."""
        plan, result = self.chosen, self.chosen["corners"][name]
        table = self.tables[name]
        ring = self.rings[name].rewired(wiring_ff)
        source = {"w": plan["width"], "l": plan["length"], "flavour": self.source}
        tail = Tail(table, source, plan["switch"], plan["units"])
        vsg, drop, icm = result["vsg"], result["drop"], self.icm_current(name)
        if kicked:
            icm *= self.icm_drawn / self.icm_nominal
        base, top = plan["base"], self.trim_codes - 1
        f_icm, rail_icm, _ = operating_point(ring, tail, vsg, 0, base + top, icm, drop)

        def gate(code):
            return vsg + (core.kick_volts(self, name, code) if kicked else 0.0)

        codes = {code: operating_point(ring, tail, gate(code), base + code, top - code, icm, drop)
                 for code in (0, self.trim_codes // 2, top)}
        code = result["startup_code"]
        at_code = operating_point(ring, tail, gate(code), base + code, top - code, icm, drop)[0]
        up = operating_point(ring, tail, gate(code) + STEP_V, base + code, top - code, icm, drop)[0]
        down = operating_point(ring, tail, gate(code) - STEP_V, base + code, top - code, icm, drop)[0]
        kvco = (up - down) / (2 * STEP_V)
        return {
            "rail_icm_v": rail_icm,
            "f_icm_mhz": f_icm / 1e6,
            "f_code_mhz": {str(code): value[0] / 1e6 for code, value in codes.items()},
            "rail_code_v": {str(code): value[1] for code, value in codes.items()},
            "f_at_startup_mhz": at_code / 1e6,
            "kvco_mhz_per_v": kvco / 1e6,
            "kvco_per_f_per_v": kvco / at_code,
        }

    def normalized_gain(self, name):
        """K_VCO / f at the start-up code on the schematic ring, split into the tail's gm/I_D at its
        drain voltage, the tail's share of the rail current and the ring's d ln f / d ln I. Wiring
        scales f and K_VCO alike, so this ratio is the part of K_VCO that no wiring moves."""
        plan, result = self.chosen, self.chosen["corners"][name]
        table, ring = self.tables[name], self.rings[name].rewired(0.0)
        source = {"w": plan["width"], "l": plan["length"], "flavour": self.source}
        tail = Tail(table, source, plan["switch"], plan["units"])
        vsg, drop, icm = result["vsg"], result["drop"], self.icm_current(name)
        base, top, code = plan["base"], self.trim_codes - 1, result["startup_code"]
        _, rail, supplied = operating_point(ring, tail, vsg, base + code, top - code, icm, drop)
        vds = table.corner["vdd"] - rail - drop
        gm_id = table.gm(self.source, plan["length"], vsg, vds) / table.id(self.source, plan["length"], vsg, vds)
        share = (base + code) * tail.lsb_current(vsg, rail, drop) / supplied
        slope = math.log(ring.frequency(supplied * 1.01)[0] / ring.frequency(supplied / 1.01)[0]) / (2 * math.log(1.01))
        ratio = self.ring_check(name, 0.0)["kvco_per_f_per_v"]
        self.add(Equation("K_VCO / f", ratio, "1/V", "schematic ring at the start-up code, no wiring", {
            "gm/I_D": (gm_id, "1/V"), "tail share": (share, ""), "d ln f / d ln I": (slope, ""),
            "product": (gm_id * share * slope, "1/V"), "V_DS": (vds, "V")}, name))

    def x_range(self, name):
        """Lowest and highest X at a corner, as the excursion equation found them."""
        for equation in self.equations:
            if equation.name == "X margin to the rails" and equation.corner == name:
                return {"x_low_v": equation.inputs["X lowest"][0], "x_high_v": equation.inputs["X highest"][0]}
        raise SizingError(f"no X excursion at {name}")

    def model_inputs(self):
        """The description's items that the behavioural model needs beside the sizes."""
        design = self.design
        timing, resolution = design["timing"], design["resolution"]
        return {
            "bits": design["sar"]["bits"],
            "c_sense_min_pf": design["sensor"]["c_sense_min_pf"],
            "c_sense_max_pf": design["sensor"]["c_sense_max_pf"],
            "c_ref_pf": design["sensor"]["c_ref_pf"],
            "period_ns": 1000.0 / timing["sample_rate_mhz"],
            "phi3_ns": timing["phi3_ns"],
            "osr": timing["osr"],
            "stages": design["vco"]["stages"],
            "window_offset": design["vco"]["window_offset"],
            "lfsr_stages": design["calibration"]["lfsr_stages"],
            "comparator_offset_mv": design["sar"]["comparator_offset_mv"],
            "snr_db": resolution["snr_db"],
            "range_pf": resolution["range_pf"],
            "quantization_share": resolution["quantization_share"],
            "cap_matching_pct_um": self.facts["cap_matching_pct_um"],
            "cap_density_ff_um2": self.kit.cap_density_ff_um2,
        }

    def result(self):
        plan = self.chosen
        corners = {}
        for name, result in plan["corners"].items():
            # The ring check runs on the schematic, which has no wiring, so its figures lead; the
            # same figures with the wiring estimate are what the extracted block should read.
            corners[name] = {
                "vdd": self.corner[name]["vdd"],
                "temp": self.corner[name]["temp"],
                "startup_code": result["startup_code"],
                "vb_v": result["vb_v"],
                **self.ring_check(name, 0.0),
                "with_wiring": self.ring_check(name, self.facts["wiring_ff"], kicked=bool(self.core)),
                "f_startup_mhz": result["f_3"] / 1e6,
                "ring_supply_ua": result["supply"] * 1e6,
                "rail_startup_v": result["rail_3"],
                "advance_levels": result["advance"],
                "advance_cm_levels": result["advance_cm"],
                "levels_per_lsb": result["gain"],
                "lsb_mv": result["lsb"] * 1000.0,
                "span_excursion_levels": result["excursion"],
                "half_step_levels": result["half_step"],
                "mismatch_levels": result["mismatch"],
                "phase_budget_levels": result["budget"].result,
                "switch_drop_v": result["drop"],
                "edge_charge_fc": result["edge_charge"] * 1e15,
                **({"vb_dip_mv": core.kick_volts(self, name, result["startup_code"]) * 1e3} if self.core else {}),
                "t_kick_fc": result["t_kick"] * 1e15,
                **self.x_range(name),
            }
        return {
            "kit": self.kit.name,
            "counter_bits": plan["counter_bits"],
            "window_levels": plan["window"],
            "centre_levels": plan["centre"],
            "least_gain": self.least_gain,
            "gain_target": self.gain_target,
            "converter": self.model_inputs(),
            "dac": {"c_unit_ff": self.c_unit, "c_dac_pf": self.c_dac, "c_par_pf": self.c_par,
                    "c_x_pf": self.c_dac + self.design["sensor"]["c_sense_max_pf"] + self.design["sensor"]["c_ref_pf"]
                    + self.c_par + plan["c_in"],
                    "c_in_pf": plan["c_in"], "vcm_ratio": self.vcm_ratio},
            "bias": {"ibias_ua": plan["ibias"] * 1e6, "density_na_um": plan["density"] * 1e9,
                     "replica": {"w": plan["width"], "l": plan["length"], "m": plan["replica"], "flavour": "pmos"}},
            "icm": {"current_ua": self.icm_nominal * 1e6,
                    **({"stack": self.core["bias"]["stack"], "drawn_ua": self.icm_drawn * 1e6} if self.core else {})},
            "trim": {"bits": self.design["vco"]["trim_bits"], "base_units": plan["base"],
                     "headroom": dict(self.headroom), "highest_code": self.trim_codes - 1},
            "wiring": dict(self.wiring),
            "level_shifter": {"c_f_pf": plan["c_f"], "c_t_pf": plan["c_t"], "g_ls": plan["g_ls"],
                              **({"c_vb_pf": self.decap * 1e12} if self.core else {})},
            "cells": self.cells(),
            "corners": corners,
            "equations": [equation.record() for equation in self.equations],
        }
