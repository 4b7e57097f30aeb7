import json
import sys
from pathlib import Path

import hdl21 as h

from kawcap.generators.cells import CELLS


def load_kit(kit):
    if kit == "sky130":
        import sky130_hdl21 as pdk
    elif kit == "sg13g2":
        import ihp_hdl21 as pdk
    else:
        raise SystemExit(f"generators: no Hdl21 package for kit {kit!r}")
    return pdk


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python -m kawcap.generators SIZES.json OUTDIR")
    request = json.loads(Path(argv[0]).read_text())
    outdir = Path(argv[1])
    outdir.mkdir(parents=True, exist_ok=True)

    pdk = load_kit(request["kit"])
    for name, sizes in request["cells"].items():
        if name not in CELLS:
            raise SystemExit(f"generators: no generator for cell {name!r}")
        module = CELLS[name](pdk.primitives, sizes)
        pdk.compile(module)
        path = outdir / f"{name}.spice"
        with path.open("w") as out:
            h.netlist(module, out, fmt="spice")
        print(f"netlist {path} (hdl21, {request['kit']})")


if __name__ == "__main__":
    main(sys.argv[1:])
