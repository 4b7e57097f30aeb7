import os
import re
from dataclasses import dataclass
from pathlib import Path


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Kit:
    name: str
    signoff_kit: str
    pdk: str
    nmos: str
    pmos: str
    capacitor: str
    cap_density_ff_um2: float
    vdd_nominal: float
    vdd_min: float
    vdd_max: float
    temp_min: float
    temp_max: float
    l_min_um: float
    w_min_um: float
    residue_span_mv: float
    model_lib: str
    matching_file: str
    matching_pattern: str
    grid_um: float
    w_max_um: float
    l_max_um: float
    units_max: int
    flavours: dict  # flavour: (kind, model)
    hdl21_package: str
    hdl21_device: object  # (flavour, w, l, units) -> an Hdl21 instance factory, run in .venv-hdl21 only
    layout: dict = None  # rule table of our layout generator, None where nothing is drawn yet
    flavour_l_min_um: dict = None  # flavour: its shortest length, where longer than l_min_um

    def l_min(self, flavour):
        return max(self.l_min_um, (self.flavour_l_min_um or {}).get(flavour, 0.0))

    def flavour(self, name, kind, where):
        """The model of flavour name for an n or p device, or a KitError naming the field where it was asked for."""
        if name not in self.flavours:
            raise KitError(f"{where}: {name!r} is not a flavour of {self.name} "
                           f"(known: {', '.join(sorted(self.flavours))})")
        found, model = self.flavours[name]
        if found != kind:
            raise KitError(f"{where}: {name!r} is a {found}-channel flavour, the device is {kind}-channel")
        return model

    def root(self):
        value = os.environ.get("PDK_ROOT")
        if not value:
            raise KitError(f"{self.name}: PDK_ROOT is not set")
        path = Path(value) / self.pdk
        if not path.is_dir():
            raise KitError(f"{self.name}: no kit at {path}")
        return path

    def model_path(self):
        path = self.root() / self.model_lib
        if not path.is_file():
            raise KitError(f"{self.name}: model file {path} is missing")
        return path

    def cap_matching_pct_um(self):
        # sigma(C)/C of one capacitor times sqrt(area), read from the kit's own mismatch model
        return 100.0 * coefficient(self, self.matching_file, self.matching_pattern, "capacitor mismatch coefficient")


def coefficient(kit, relative, pattern, what):
    """A number read at run time from one of the kit's model files, in (0, 0.1)."""
    path = kit.root() / relative
    if not path.is_file():
        raise KitError(f"{kit.name}: mismatch model {path} is missing")
    found = re.search(pattern, path.read_text(errors="replace"))
    if not found:
        raise KitError(f"{kit.name}: no {what} in {path}")
    try:
        value = float(found.group(1))
    except ValueError:
        raise KitError(f"{kit.name}: unreadable {what} {found.group(1)!r} in {path}") from None
    if not 0 < value < 0.1:
        raise KitError(f"{kit.name}: {what} {value} in {path} is outside (0, 0.1)")
    return value


def get(name):
    from kawcap.kits import sg13g2, sky130

    kits = {kit.name: kit for kit in (sky130.KIT, sg13g2.KIT)}
    if name not in kits:
        raise KitError(f"unknown kit {name!r}: known kits are {', '.join(sorted(kits))}")
    return kits[name]


def names():
    return ["sky130", "sg13g2"]
