import copy
import math

import numpy as np

from kawcap.sizing.equations import SizingError

STEP_V = 0.02


VDS_FLOOR = 0.025  # the tables' first drain voltage


NARROW = "_narrow"


def by_width(table, figure, flavour, length, width, *bias):
    """A per-um figure of a device of this finger width: between the tables' narrow and full-width
    sweeps, log-linear in width for currents and linear for capacitances, and outside them the
    nearer sweep."""
    narrow = flavour + NARROW
    wide = getattr(table, figure)(flavour, length, *bias)
    lengths = table.lengths.get(narrow)
    if width is None or width >= table.width_um or not lengths or not lengths[0] <= length <= lengths[-1]:
        return wide
    thin = getattr(table, figure)(narrow, length, *bias)
    smallest = table.widths[narrow]
    if width <= smallest:
        return thin
    share = math.log(width / smallest) / math.log(table.width_um / smallest)
    if figure == "id":
        return math.exp((1 - share) * math.log(max(thin, 1e-30)) + share * math.log(max(wide, 1e-30)))
    return (1 - share) * thin + share * wide


def drain_current(table, flavour, length, vgs, vds, vsb=0.0, width=None):
    """Table current per um with V_GS and V_SB kept in range; below the first V_DS the channel is resistive."""
    vgs, vsb = min(max(vgs, 0.0), table.corner["vdd"]), max(vsb, 0.0)
    if vds >= VDS_FLOOR:
        return by_width(table, "id", flavour, length, width, vgs, vds, vsb)
    return by_width(table, "id", flavour, length, width, vgs, VDS_FLOOR, vsb) * max(vds, 0.0) / VDS_FLOOR


def log_interp(x, xs, ys):
    """Interpolate a positive, exponential-looking curve in log space."""
    return float(np.exp(np.interp(x, xs, np.log(np.maximum(ys, 1e-30)))))


class Ring:
    """Rail current, node capacitance and frequency of the current-starved ring at one corner.

    The stage delay is C V / (2 I_eff) for each edge, with I_eff = (I_H + I_L) / 2 of the driver
    net of the opposing keeper, and the differential crossing takes the mean of the rising and
    falling edge. Only the rising edge draws its charge from the rail, so the ring draws
    C V / t_d plus the static leakage of its off devices.
    """

    def __init__(self, table, stage, stages, wiring_ff):
        self.table = table
        self.stage = stage
        self.stages = stages
        self.vdd = vdd = table.corner["vdd"]
        self.wiring = wiring_ff * 1e-15
        self.volts = np.arange(0.1, vdd + 1e-9, STEP_V)
        self.capacitance = np.array([self._node(v) for v in self.volts])
        self.dynamic = np.array([self._dynamic(v) for v in self.volts])
        self.static = np.array([self._static(v) for v in self.volts])
        # Near a dead ring the picoampere currents wobble; the model starts where the rail current
        # rises steadily, and an operating point below that start is refused.
        total = self.dynamic + self.static
        falls = np.nonzero(np.diff(total) <= 0)[0]
        start = int(falls[-1]) + 1 if len(falls) else 0
        if len(total) - start < 10:
            raise SizingError(f"ring at {table.corner['name']}: its rail current does not rise with the rail "
                              "voltage, so the rail has no unique operating point")
        self.volts, self.dynamic, self.static = self.volts[start:], self.dynamic[start:], self.static[start:]
        self.capacitance = self.capacitance[start:]
        self.total = total[start:]

    def _current(self, device, vgs, vds, vsb=0.0):
        size = self.stage[device]
        return size["w"] * drain_current(self.table, size["flavour"], size["l"], vgs, vds, vsb, size["w"])

    def _effective(self, device, v, vsb=0.0):
        high = self._current(device, v, v / 2, vsb)
        low = self._current(device, v / 2, v, vsb)
        return (high + low) / 2

    def _dynamic(self, v):
        # C V / t_d with t_d = (C V / 4)(1 / I_rise + 1 / I_fall), so the node capacitance cancels
        body = self.vdd - v
        rising = self._effective("driver_p", v, body) - self._current("keeper_n", v / 2, v / 2)
        falling = self._effective("driver_n", v) - self._current("keeper_p", v / 2, v / 2, body)
        if rising <= 0 or falling <= 0:
            return 1e-30
        return 4 / (1 / rising + 1 / falling)

    def _static(self, v):
        # Each stage holds one node high (its nfets off) and one low (its pfets off)
        body = self.vdd - v
        off_n = self._current("driver_n", 0.0, v) + self._current("keeper_n", 0.0, v)
        off_p = self._current("driver_p", 0.0, v, body) + self._current("keeper_p", 0.0, v, body)
        return self.stages * (off_n + off_p)

    def _caps(self, device, v):
        size, table = self.stage[device], self.table
        flavour, length = size["flavour"], size["l"]
        cgg = cdd = cgd = 0.0
        for vgs in (0.0, v):
            cgg += by_width(table, "cgg", flavour, length, size["w"], vgs, v / 2) / 2
            cdd += by_width(table, "cdd", flavour, length, size["w"], vgs, v / 2) / 2
            cgd += by_width(table, "cgd", flavour, length, size["w"], vgs, v / 2) / 2
        return size["w"] * cgg, size["w"] * cdd, size["w"] * cgd

    def _node(self, v):
        total = self.wiring
        for device in ("driver_n", "driver_p", "keeper_n", "keeper_p"):
            cgg, cdd, cgd = self._caps(device, v)
            # its drain here, its gate on a node of the other sense, and that gate's twin on
            # this node; each gate-drain pair swings both ends, so it counts twice
            total += cdd + cgg + 2 * cgd
        return total

    def rewired(self, wiring_ff):
        """The same ring with another wiring estimate: only the node capacitance moves."""
        other = copy.copy(self)
        other.capacitance = self.capacitance + (wiring_ff * 1e-15 - self.wiring)
        other.wiring = wiring_ff * 1e-15
        return other

    # OPERATING POINT

    def rail(self, current):
        if not self.total[0] < current < self.total[-1]:
            raise SizingError(f"ring at {self.table.corner['name']}: {current * 1e6:.4g} uA lies outside the "
                              f"rail currents from {self.volts[0]:.2f} V to VDD")
        return float(np.interp(math.log(current), np.log(self.total), self.volts))

    def frequency(self, current):
        v = self.rail(current)
        dynamic = current - log_interp(v, self.volts, self.static)
        node = float(np.interp(v, self.volts, self.capacitance))
        return dynamic / (2 * self.stages * node * v), v

    def node_capacitance(self, v):
        return float(np.interp(v, self.volts, self.capacitance))

    def total_at(self, v):
        return log_interp(v, self.volts, self.total)


class Tail:
    """The tail units on the rail at one corner: source at VDD with its gate on T, switch in series."""

    def __init__(self, table, source, switch, units_per_lsb):
        self.table = table
        self.source = source
        self.switch = switch
        self.units = units_per_lsb
        self.vdd = table.corner["vdd"]
        self._curves = {}

    def switch_drop(self, vsg, rail):
        """Voltage across the switch where it passes what the source pushes, by bisection on its drain node."""
        table, source, switch, vdd = self.table, self.source, self.switch, self.vdd
        low, high = rail, vdd
        for _ in range(30):
            middle = (low + high) / 2
            pushed = source["w"] * drain_current(table, source["flavour"], source["l"], vsg, vdd - middle,
                                                 0.0, source["w"])
            passed = switch["w"] * drain_current(table, switch["flavour"], switch["l"], middle, middle - rail,
                                                 vdd - middle, switch["w"])
            if pushed > passed:
                low = middle
            else:
                high = middle
        return (low + high) / 2 - rail

    def lsb_current(self, vsg, rail, drop):
        """Current of one LSB of tail at gate drive vsg; the source sees VDD - rail - drop."""
        source = self.source
        return self.units * source["w"] * drain_current(self.table, source["flavour"], source["l"], vsg,
                                                         self.vdd - rail - drop, 0.0, source["w"])

    def leak(self, rail):
        """Current of one disabled LSB: its switch off, the drain node pulled to VDD."""
        switch = self.switch
        return self.units * switch["w"] * drain_current(self.table, switch["flavour"], switch["l"], 0.0,
                                                        self.vdd - rail, 0.0, switch["w"])

    def curves(self, volts, vsg, drop):
        """LSB current and leakage over a grid of rail voltages, kept for each gate drive."""
        key = (round(vsg, 12), round(drop, 12))
        if key not in self._curves:
            self._curves[key] = np.array([self.lsb_current(vsg, rail, drop) for rail in volts])
        if "leak" not in self._curves:
            self._curves["leak"] = np.array([self.leak(rail) for rail in volts])
        return self._curves[key], self._curves["leak"]


def operating_point(ring, tail, vsg, enabled, disabled, icm, drop=0.0):
    """Solve the rail where the ring takes I_CM plus the enabled tail plus the disabled units' leakage.
    enabled and disabled count LSBs of tail. Returns the frequency, the rail and the rail current."""
    pushed, leaking = tail.curves(ring.volts, vsg, drop)
    excess = ring.total - (icm + enabled * pushed + disabled * leaking)
    if excess[0] > 0:
        raise SizingError(f"ring at {ring.table.corner['name']}: the supply cannot reach the lowest rail")
    if excess[-1] < 0:
        raise SizingError(f"ring at {ring.table.corner['name']}: the tail pushes the rail to VDD")
    index = int(np.nonzero(excess >= 0)[0][0])
    low, high = ring.volts[index - 1], ring.volts[index]
    share = -excess[index - 1] / (excess[index] - excess[index - 1])
    rail = low + share * (high - low)

    # refine on the tables between the two grid points
    def balance(v):
        supplied = icm + disabled * tail.leak(v)
        if enabled:
            supplied += enabled * tail.lsb_current(vsg, v, drop)
        return ring.total_at(v) - supplied

    for _ in range(3):
        here = balance(rail)
        if abs(here) < 1e-6 * ring.total_at(rail):
            break
        nudge = balance(rail + 1e-4)
        rail -= here * 1e-4 / (nudge - here)
        rail = min(max(rail, low), high)
    supplied = ring.total_at(rail)
    dynamic = supplied - log_interp(rail, ring.volts, ring.static)
    frequency = dynamic / (2 * ring.stages * ring.node_capacitance(rail) * rail)
    return frequency, rail, supplied
