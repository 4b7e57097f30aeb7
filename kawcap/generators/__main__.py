import sys
from pathlib import Path

from kawcap import cells, kits
from kawcap.generators.netlist import netlister, package, write


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python -m kawcap.generators CELLS.json OUTDIR")
    try:
        sizing = cells.load(argv[0])
    except cells.SizeError as error:
        raise SystemExit(f"generators: {error}")
    kit = kits.get(sizing["kit"])
    pdk = package(kit)

    # Every cell is built and compiled before the first file is written.
    built = {}
    for name in cells.built(kit.name):
        built[name] = cells.CELLS[name].generator(kit, sizing)
        pdk.compile(built[name])

    outdir = Path(argv[1])
    outdir.mkdir(parents=True, exist_ok=True)
    writer = netlister(kit)
    for name, module in built.items():
        path = outdir / f"{name}.spice"
        write(module, path)
        print(f"netlist {path} by {writer}")


if __name__ == "__main__":
    main(sys.argv[1:])
