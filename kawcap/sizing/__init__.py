import json
import tomllib
from pathlib import Path

from kawcap import kits
from kawcap.sizing.equations import SizingError, format_value
from kawcap.sizing.quantizer import Design

ROOT = Path(__file__).resolve().parent.parent.parent

# Smallest drawable MIM side (sky130 capm.1, sg13g2 Cmim.a) and the first pass's wiring of one ring
# node, which the device tables miss. SKY130 starts from what the drawn core reads, its complement
# counted twice (kawcap passes reads it again on every build); SG13G2 keeps the third review's
# estimate until its ring core is drawn.
SMALLEST_CAP_SIDE_UM = {"sky130": 1.0, "sg13g2": 1.14}
RING_WIRING_FF = {"sky130": 8.2, "sg13g2": 2.5}

# The level shifter's free plate inside the ring core. Wiring between it and T lies in parallel with
# C_F, not on C_T.
PLATE_NET = "xshifter_plate"


def specification(kit_name, root=ROOT):
    """Corners and the least-gain bound from the kit's locked limits file."""
    from kawcap.kits import models

    path = Path(root) / "signoff" / f"vco_quantizer_{kit_name}.limits.toml"
    try:
        corners = models.corners(kit_name, path)
    except kits.KitError as error:
        raise SizingError(str(error)) from None
    for corner in corners:
        params = corner.get("params")
        for key in ("ibias_scale", "vres_span_mv"):
            if not isinstance(params, dict) or key not in params:
                raise SizingError(f"{path}: corner {corner['name']} has no params.{key}")
    rows = {row.get("name"): row for row in tomllib.loads(path.read_text()).get("spec", [])}
    if "least_gain" not in rows or "min" not in rows["least_gain"]:
        raise SizingError(f"{path}: no least_gain row with a min")
    return {"corners": corners, "least_gain": float(rows["least_gain"]["min"])}


def facts(kit, wiring=None):
    """Kit facts for the sizing. wiring holds what an earlier pass read from the extracted ring
    core (drawn_wiring); without it the ring nodes take the estimate and T its share."""
    from kawcap.kits import models

    side = SMALLEST_CAP_SIDE_UM[kit.name]
    flavours = models.flavours(kit)
    found = {
        "cap_matching_pct_um": kit.cap_matching_pct_um(),
        "smallest_cap_ff": side * side * kit.cap_density_ff_um2,
        "wiring_ff": RING_WIRING_FF[kit.name],
        "vt_matching_mv_um": {flavour: models.vt_matching_mv_um(kit, flavour) for flavour in flavours},
        "wiring": {"pass": 1, "source": "estimate", "node_ff": RING_WIRING_FF[kit.name]},
    }
    if wiring is not None:
        found["wiring_ff"] = wiring["node_ff"]
        found["wiring"] = dict(wiring)
    return found


def drawn_wiring(path, layout, pass_number):
    """The wiring of the extracted ring core for the next pass. A node's coupling to its complement
    counts twice, because the two swing in opposite directions at once; coupling to any other ring
    node counts once, because those edges come a stage apart."""
    from kawcap.sizing import extracted

    try:
        read = extracted.ring_wiring(path, layout=layout)
        plate = sum(farads for first, second, farads in extracted.capacitors(path)
                    if {first.upper(), second.upper()} == {"T", PLATE_NET.upper()}) * 1e15
    except extracted.ExtractedError as error:
        raise SizingError(f"extracted ring core: {error}") from None
    if not plate > 0:
        raise SizingError(f"extracted ring core: {path}: no wiring between T and the plate net {PLATE_NET}")
    mean = read["mean_ff"]
    return {
        "pass": pass_number,
        "source": "extracted",
        "netlist": str(path),
        "sha256": read["sha256"],
        "node_ff": mean["to_other"] + mean["to_ring"] + 2 * mean["to_complement"],
        "node_parts_ff": {part: mean[part] for part in ("to_other", "to_ring", "to_complement")},
        "t_ff": read["nets_ff"]["T"],
        "t_plate_ff": plate,
        "rail_ff": read["nets_ff"]["RAIL"],
    }


def load_tables(kit_name, corners, build):
    from kawcap.devices import query

    tables = {}
    for corner in corners:
        try:
            tables[corner["name"]] = query.load(kit_name, corner["name"], build)
        except query.TableError as error:
            raise SizingError(f"device table: {error} (make tables builds them)") from None
    return tables


def size(design, kit_name, build="build", root=ROOT, wiring=None):
    if kit_name not in design["kits"]:
        raise SizingError(f"kit {kit_name!r} is not in the description's kits")
    kit = kits.get(kit_name)
    spec = specification(kit_name, root)
    tables = load_tables(kit_name, spec["corners"], build)
    return Design(design, kit, facts(kit, wiring), tables, spec).run()


def write(sizing, path, description_path):
    result = sizing.result()
    result["description"] = str(description_path)
    result["generator"] = "kawcap size"
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result, indent=1) + "\n")
    return result


def table(sizing):
    """The equations as a text table: name, corner, result, deciding bound, inputs."""
    rows = [("equation", "corner", "result", "bound", "inputs")]
    rows += [equation.row() for equation in sizing.equations]
    widths = [max(len(row[index]) for row in rows) for index in range(4)]
    lines = []
    for row in rows:
        lines.append("  ".join(cell.ljust(width) for cell, width in zip(row[:4], widths)) + "  " + row[4])
    return "\n".join(lines)


__all__ = ["SizingError", "drawn_wiring", "format_value", "size", "specification", "table", "write"]
