import json
import tomllib
from pathlib import Path

from kawcap import kits
from kawcap.sizing.equations import SizingError, format_value
from kawcap.sizing.quantizer import Design

ROOT = Path(__file__).resolve().parent.parent.parent

# Smallest drawable MIM side (sky130 capm.1, sg13g2 Cmim.a) and the wiring of one ring node, which
# the device tables miss. The third review estimated 2 to 3 fF. On the extracted SKY130 ring core each
# stage output carries 4.6 to 7.9 fF, 1.2 to 2.0 fF of it against its complement, so SKY130 takes
# 7 fF; the ring then reads 0 to 40 % below the prediction in phi3, most at the cold corners, which
# the kvco_prediction row's pending reason records. SG13G2 keeps the estimate until its ring core is
# drawn.
SMALLEST_CAP_SIDE_UM = {"sky130": 1.0, "sg13g2": 1.14}
RING_WIRING_FF = {"sky130": 7.0, "sg13g2": 2.5}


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


def facts(kit):
    from kawcap.kits import models

    side = SMALLEST_CAP_SIDE_UM[kit.name]
    flavours = models.flavours(kit)
    return {
        "cap_matching_pct_um": kit.cap_matching_pct_um(),
        "smallest_cap_ff": side * side * kit.cap_density_ff_um2,
        "wiring_ff": RING_WIRING_FF[kit.name],
        "vt_matching_mv_um": {flavour: models.vt_matching_mv_um(kit, flavour) for flavour in flavours},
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


def size(design, kit_name, build="build", root=ROOT):
    if kit_name not in design["kits"]:
        raise SizingError(f"kit {kit_name!r} is not in the description's kits")
    kit = kits.get(kit_name)
    spec = specification(kit_name, root)
    tables = load_tables(kit_name, spec["corners"], build)
    return Design(design, kit, facts(kit), tables, spec).run()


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


__all__ = ["SizingError", "format_value", "size", "specification", "table", "write"]
