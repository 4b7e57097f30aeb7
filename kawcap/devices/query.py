import bisect
import json
import math
from pathlib import Path

import numpy as np

FORMAT = 1
TINY_A = 1e-18  # lower clamp before taking logs, see Table.id
GM_ID_FLOOR_A = 1e-12
SLACK = 1e-9
CURVES = ("id", "cgg", "cdd", "cgd")
GRIDS = ("vgs", "vds", "vsb", "ac_vgs", "ac_vds")


class TableError(ValueError):
    pass


def load(kit_name, corner_name, root="build"):
    path = Path(root) / kit_name / "devices" / f"{corner_name}.json"
    if not path.is_file():
        raise TableError(f"no device table {path} (python -m kawcap.devices --kit {kit_name} builds it)")
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise TableError(f"{path}: not a readable table ({error})") from None
    return Table(data, str(path), kit_name, corner_name)


def increasing(values, what):
    try:
        array = np.array(values, dtype=float)
    except (TypeError, ValueError):
        raise TableError(f"{what}: not a list of numbers") from None
    if array.ndim != 1 or array.size == 0 or not np.all(np.isfinite(array)):
        raise TableError(f"{what}: not a list of finite numbers")
    if np.any(np.diff(array) <= 0):
        raise TableError(f"{what}: not strictly increasing")
    return array


def locate(grid, value, what):
    """Index and weight of value between two grid points, or a TableError outside the grid."""
    value = float(value)
    if not grid[0] - SLACK <= value <= grid[-1] + SLACK:
        raise TableError(f"{what} {value:g} is outside the table ({grid[0]:g} to {grid[-1]:g})")
    if len(grid) == 1:
        return 0, 0.0
    index = min(max(bisect.bisect_right(grid, value) - 1, 0), len(grid) - 2)
    weight = min(max((value - grid[index]) / (grid[index + 1] - grid[index]), 0.0), 1.0)
    return index, weight


def blend(array, places):
    """Linear interpolation over the leading axes of array, one (index, weight) per axis."""
    block = array[tuple(slice(index, index + 2) for index, _ in places)]
    for _, weight in places:
        if len(block) == 1 or weight == 0:
            block = block[0]
        else:
            block = block[0] * (1 - weight) + block[1] * weight
    return block


class Table:
    def __init__(self, data, source="table", kit_name=None, corner_name=None):
        self.source = source
        if not isinstance(data, dict):
            raise TableError(f"{source}: not a device table")
        if data.get("format") != FORMAT:
            raise TableError(f"{source}: format {data.get('format')!r}, this reader takes {FORMAT}")
        self.kit = data.get("kit")
        self.corner = data.get("corner")
        if kit_name is not None and self.kit != kit_name:
            raise TableError(f"{source}: table of kit {self.kit!r}, {kit_name!r} was asked for")
        if not isinstance(self.corner, dict) or any(key not in self.corner
                                                    for key in ("name", "process", "vdd", "temp")):
            raise TableError(f"{source}: corner without name, process, vdd and temp")
        if corner_name is not None and self.corner["name"] != corner_name:
            raise TableError(f"{source}: table of corner {self.corner['name']!r}, {corner_name!r} was asked for")
        self.ngspice = data.get("ngspice")
        self.width_um = data.get("width_um")
        if not isinstance(self.width_um, (int, float)) or not self.width_um > 0:
            raise TableError(f"{source}: no width_um")
        self.widths = data.get("widths_um", {})
        if not isinstance(self.widths, dict):
            raise TableError(f"{source}: widths_um is not a table")

        self.flavours = data.get("flavours")
        if not isinstance(self.flavours, dict) or not self.flavours:
            raise TableError(f"{source}: no flavours")
        grid = data.get("grid")
        if not isinstance(grid, dict):
            raise TableError(f"{source}: no grid")
        self.grid = {name: increasing(grid.get(name), f"{source}: grid {name}") for name in GRIDS}
        for name in ("vgs", "vds"):
            if len(self.grid[name]) < 2:
                raise TableError(f"{source}: grid {name} needs two points at least")

        lengths = data.get("lengths_um")
        if not isinstance(lengths, dict):
            raise TableError(f"{source}: no lengths_um")
        self.lengths = {}
        self._data = {}
        for flavour in self.flavours:
            self.lengths[flavour] = [float(value) for value in
                                     increasing(lengths.get(flavour), f"{source}: lengths of {flavour}")]
            if self.lengths[flavour][0] <= 0:
                raise TableError(f"{source}: lengths of {flavour} must be positive")
            self._data[flavour] = self._arrays(data, flavour)

    def _arrays(self, data, flavour):
        count = len(self.lengths[flavour])
        shapes = {
            "id": (count, len(self.grid["vsb"]), len(self.grid["vds"]), len(self.grid["vgs"])),
            "cgg": (count, len(self.grid["ac_vds"]), len(self.grid["ac_vgs"])),
        }
        shapes["cdd"] = shapes["cgd"] = shapes["cgg"]
        arrays = {"log_length": np.log(self.lengths[flavour])}
        for name in CURVES:
            block = data.get(name)
            if not isinstance(block, dict) or flavour not in block:
                raise TableError(f"{self.source}: no {name} of {flavour}")
            try:
                array = np.array(block[flavour], dtype=float)
            except (TypeError, ValueError):
                raise TableError(f"{self.source}: {name} of {flavour} is truncated or not numeric") from None
            if array.shape != shapes[name]:
                raise TableError(f"{self.source}: {name} of {flavour} has shape {array.shape}, "
                                 f"the grid gives {shapes[name]}")
            if not np.all(np.isfinite(array)):
                raise TableError(f"{self.source}: {name} of {flavour} holds NaN or infinity")
            arrays[name] = array

        # Leakage of the wrong sign and currents below TINY_A read as TINY_A
        arrays["log_id"] = np.log(np.maximum(arrays["id"], TINY_A))
        arrays["gm_id"] = np.gradient(arrays["log_id"], self.grid["vgs"], axis=3)
        arrays["gds"] = np.gradient(arrays["id"], self.grid["vds"], axis=2)
        return arrays

    # PLACES
    def _flavour(self, flavour):
        if flavour not in self._data:
            raise TableError(f"{self.source}: unknown flavour {flavour!r} (known: {', '.join(self.flavours)})")
        return self._data[flavour]

    def _length(self, arrays, flavour, l):
        if not l > 0:
            raise TableError(f"{flavour}: length {l} um is not positive")
        return locate(arrays["log_length"], math.log(l), f"{flavour}: log of length {l} um")

    def _dc(self, flavour, l, vgs, vds, vsb):
        arrays = self._flavour(flavour)
        places = [self._length(arrays, flavour, l), locate(self.grid["vsb"], vsb, f"{flavour}: V_SB"),
                  locate(self.grid["vds"], vds, f"{flavour}: V_DS"),
                  locate(self.grid["vgs"], vgs, f"{flavour}: V_GS")]
        return arrays, places

    def _curve(self, flavour, l, vds, vsb):
        """log I_D and gm/I_D over the V_GS grid at one length, V_DS and V_SB."""
        arrays = self._flavour(flavour)
        places = [self._length(arrays, flavour, l), locate(self.grid["vsb"], vsb, f"{flavour}: V_SB"),
                  locate(self.grid["vds"], vds, f"{flavour}: V_DS")]
        return blend(arrays["log_id"], places), blend(arrays["gm_id"], places)

    # DC
    def id(self, flavour, l, vgs, vds, vsb=0.0):
        arrays, places = self._dc(flavour, l, vgs, vds, vsb)
        return float(math.exp(blend(arrays["log_id"], places)))

    def gm_id(self, flavour, l, vgs, vds, vsb=0.0):
        arrays, places = self._dc(flavour, l, vgs, vds, vsb)
        return float(blend(arrays["gm_id"], places))

    def gm(self, flavour, l, vgs, vds, vsb=0.0):
        return self.gm_id(flavour, l, vgs, vds, vsb) * self.id(flavour, l, vgs, vds, vsb)

    def gds(self, flavour, l, vgs, vds, vsb=0.0):
        arrays, places = self._dc(flavour, l, vgs, vds, vsb)
        return float(blend(arrays["gds"], places))

    def leak(self, flavour, l, vds):
        return self.id(flavour, l, 0.0, vds, 0.0)

    def vgs_at(self, flavour, l, density, vds, vsb=0.0):
        if not density > 0:
            raise TableError(f"{flavour}: current density {density} A/um is not positive")
        log_id, _ = self._curve(flavour, l, vds, vsb)
        target = math.log(density)
        low, high = np.minimum(log_id[:-1], log_id[1:]), np.maximum(log_id[:-1], log_id[1:])
        found = np.nonzero((low <= target) & (target <= high))[0]
        if not found.size:
            raise TableError(f"{flavour}: {density:g} A/um is outside the table at L = {l:g} um, "
                             f"V_DS = {vds:g} V, V_SB = {vsb:g} V ({math.exp(log_id.min()):.3g} to "
                             f"{math.exp(log_id.max()):.3g} A/um)")
        # The highest crossing, because leakage can fall with V_GS near V_GS = 0
        index = found[-1]
        vgs = self.grid["vgs"]
        span = log_id[index + 1] - log_id[index]
        weight = 0.0 if span == 0 else (target - log_id[index]) / span
        return float(vgs[index] + weight * (vgs[index + 1] - vgs[index]))

    def gm_id_at(self, flavour, l, density, vds, vsb=0.0):
        return self.gm_id(flavour, l, self.vgs_at(flavour, l, density, vds, vsb), vds, vsb)

    def gm_id_max(self, flavour, l, vds):
        log_id, gm_id = self._curve(flavour, l, vds, 0.0)
        above = log_id > math.log(GM_ID_FLOOR_A)
        if not above.any():
            raise TableError(f"{flavour}: no current above {GM_ID_FLOOR_A:g} A/um at L = {l:g} um, "
                             f"V_DS = {vds:g} V")
        return float(gm_id[above].max())

    def vds_for(self, flavour, l, vgs, current_density, vsb=0.0):
        """The V_DS that carries current_density at this V_GS. Below the first V_DS of the grid the
        current is taken as linear in V_DS from zero at V_DS = 0, which is where triode switches sit."""
        if not current_density > 0:
            raise TableError(f"{flavour}: current density {current_density} A/um is not positive")
        arrays = self._flavour(flavour)
        places = [self._length(arrays, flavour, l), locate(self.grid["vsb"], vsb, f"{flavour}: V_SB")]
        index, weight = locate(self.grid["vgs"], vgs, f"{flavour}: V_GS")
        log_id = blend(np.moveaxis(blend(arrays["log_id"], places), 1, 0), [(index, weight)])
        vds = self.grid["vds"]
        target = math.log(current_density)
        if target <= log_id[0]:
            return float(vds[0] * current_density / math.exp(log_id[0]))
        for step in range(len(vds) - 1):
            if log_id[step] <= target <= log_id[step + 1]:
                fraction = (target - log_id[step]) / (log_id[step + 1] - log_id[step])
                return float(vds[step] + fraction * (vds[step + 1] - vds[step]))
        raise TableError(f"{flavour}: L = {l:g} um at V_GS = {vgs:g} V carries at most "
                         f"{math.exp(log_id.max()):.3g} A/um up to V_DS = {vds[-1]:g} V, "
                         f"{current_density:g} A/um was asked for")

    # CAPACITANCES
    def _cap(self, name, flavour, l, vgs, vds):
        arrays = self._flavour(flavour)
        places = [self._length(arrays, flavour, l), locate(self.grid["ac_vds"], vds, f"{flavour}: V_DS"),
                  locate(self.grid["ac_vgs"], vgs, f"{flavour}: V_GS")]
        return float(blend(arrays[name], places))

    def cgg(self, flavour, l, vgs, vds):
        return self._cap("cgg", flavour, l, vgs, vds)

    def cdd(self, flavour, l, vgs, vds):
        return self._cap("cdd", flavour, l, vgs, vds)

    def cgd(self, flavour, l, vgs, vds):
        return self._cap("cgd", flavour, l, vgs, vds)
