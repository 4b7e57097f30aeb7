import re
import tomllib
from pathlib import Path

from kawcap.kits import KitError, coefficient

SIGNOFF = Path(__file__).resolve().parent.parent.parent / "signoff"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")

# Run-time init file of each kit, and the ngspice commands kept from it
SPICEINIT = {
    "sky130": "libs.tech/ngspice/spinit",
    "sg13g2": "libs.tech/ngspice/.spiceinit",
}
INIT_COMMANDS = ("set", "osdi")

MISMATCH = {
    "sky130": ("libs.tech/combined/continuous/models_global.spice", r"\bsw_mm_vth0_{model}\s*=\s*([^\s;]+)"),
    "sg13g2": ("libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib",
               r"\bsg13g2_lv_{kind}_delvto_mm\s*=\s*([^\s;]+)"),
}


def corners(kit_name, path=None):
    path = Path(path) if path else SIGNOFF / f"vco_quantizer_{kit_name}.limits.toml"
    if not path.is_file():
        raise KitError(f"{kit_name}: no limits file {path}")
    try:
        limits = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise KitError(f"{path}: not valid TOML ({error})") from None
    found = limits.get("corner")
    if not isinstance(found, list) or not found:
        raise KitError(f"{path}: no [[corner]] tables")

    names = set()
    for number, corner in enumerate(found, 1):
        where = f"{path}: corner {number}"
        for field, kind in (("name", str), ("process", str), ("vdd", (int, float)), ("temp", (int, float))):
            if field not in corner:
                raise KitError(f"{where}: missing field {field!r}")
            if not isinstance(corner[field], kind) or isinstance(corner[field], bool):
                raise KitError(f"{where}: field {field!r} has the wrong type")
        if corner["process"] not in PROCESSES:
            raise KitError(f"{where}: process {corner['process']!r} is not one of {', '.join(PROCESSES)}")
        if not corner["vdd"] > 0:
            raise KitError(f"{where}: vdd {corner['vdd']} is not positive")
        if corner["name"] in names:
            raise KitError(f"{where}: corner {corner['name']!r} is listed twice")
        names.add(corner["name"])
    return [dict(corner) for corner in found]


def flavours(kit):
    """Flavour: model name, from the kit object."""
    if not kit.flavours:
        raise KitError(f"{kit.name}: no MOS flavours known")
    return {name: model for name, (_, model) in kit.flavours.items()}


def model(kit, flavour):
    known = flavours(kit)
    if flavour not in known:
        raise KitError(f"{kit.name}: unknown flavour {flavour!r} (known: {', '.join(known)})")
    return known[flavour]


def polarity(flavour):
    return -1 if flavour.startswith("pmos") else 1


def header(kit, process):
    if process not in PROCESSES:
        raise KitError(f"{kit.name}: unknown process corner {process!r}")

    if kit.name == "sky130":
        # The combined library loads every device of the kit, 7 to 15 s a run. The fets only need their
        # corner parameters, the global functions (which also refer to the resistor parameters) and the
        # fet models, which load in about 0.2 s and give the same currents.
        folder = kit.model_path().parent / "continuous"
        files = [f"parameters_fet_{process}.spice", "parameters_res_nom.spice", "models_global.spice",
                 "models_fet.spice"]
        lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
        for name in files:
            path = folder / name
            if not path.is_file():
                raise KitError(f"{kit.name}: model file {path} is missing")
            lines.append(f".include {path}")
        return lines

    if kit.name == "sg13g2":
        return [f".lib {kit.model_path()} mos_{process}"]

    raise KitError(f"{kit.name}: no model header")


def spiceinit(kit):
    path = kit.root() / SPICEINIT.get(kit.name, "")
    if kit.name not in SPICEINIT or not path.is_file():
        raise KitError(f"{kit.name}: ngspice init file {path} is missing")
    lines = []
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if words and words[0] in INIT_COMMANDS:
            text = line.strip().replace("$PDK_ROOT/$PDK", str(kit.root()))
            lines.append(text.replace("$PDK_ROOT", str(kit.root().parent)).replace("$PDK", kit.pdk))
    if kit.name == "sg13g2" and not any(line.startswith("osdi") for line in lines):
        raise KitError(f"{kit.name}: no osdi line in {path}")
    return lines


def osdi_files(lines):
    files = []
    for line in lines:
        found = re.match(r"osdi\s+['\"]?([^'\"\s]+)", line)
        if found:
            files.append(Path(found.group(1)))
    return files


def included(lines, folder):
    """Every file that the given deck lines load, followed through nested includes and library sections."""
    found = []

    def visit(path, section):
        if not path.is_file():
            raise KitError(f"model file {path} is missing")
        if (path, section) in seen:
            return
        seen.add((path, section))
        if path not in found:
            found.append(path)
        scan(path.read_text(errors="replace").splitlines(), path.parent, section)

    def scan(text, base, section):
        inside = section is None
        for line in text:
            words = line.split()
            if not words:
                continue
            command = words[0].lower()
            if section is not None and command == ".lib" and len(words) == 2:
                inside = words[1].lower() == section.lower()
                continue
            if section is not None and command == ".endl":
                inside = False
                continue
            if not inside:
                continue
            if command in (".include", ".inc") and len(words) >= 2:
                visit(base / words[1].strip("'\""), None)
            elif command == ".lib" and len(words) >= 3:
                visit(base / words[1].strip("'\""), words[2])

    seen = set()
    scan(lines, Path(folder), None)
    return found


def model_files(kit, process):
    init = spiceinit(kit)
    files = included(header(kit, process), kit.root())
    files += [kit.root() / SPICEINIT[kit.name]] + osdi_files(init)
    for path in files:
        if not path.is_file():
            raise KitError(f"{kit.name}: model file {path} is missing")
    return files


def instance(kit, name, drain, gate, source, bulk, flavour, w_um, l_um, fingers=1):
    """One device line. w_um is the total width over all fingers."""
    device = model(kit, flavour)
    if kit.name == "sky130":
        # models_global.spice sets the scale to 1 um
        return f"{name} {drain} {gate} {source} {bulk} {device} w={w_um:g} l={l_um:g} nf={fingers} mult=1"
    return f"{name} {drain} {gate} {source} {bulk} {device} w={w_um:g}u l={l_um:g}u ng={fingers} m=1"


def vt_matching_mv_um(kit, flavour):
    device = model(kit, flavour)
    relative, pattern = MISMATCH[kit.name]
    kind = "pmos" if polarity(flavour) < 0 else "nmos"
    key = pattern.format(model=re.escape(device), kind=kind)
    value = coefficient(kit, relative, key, f"threshold mismatch coefficient for {device}")
    # sky130 scales it by mismatch_factor, which is 1 in every corner of the library
    return 1000.0 * value
