import sys
from pathlib import Path

from kawcap import cells
from kawcap.layout.draw import LayoutError
from kawcap.layout.gds import write_cells


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python -m kawcap.layout CELLS.json OUTDIR")
    try:
        sizing = cells.load(argv[0])
        written = write_cells(sizing, Path(argv[1]))
    except (cells.SizeError, LayoutError) as error:
        raise SystemExit(f"layout: {error}")
    for name, (path, width, height) in written.items():
        print(f"layout {path} ({width:.3f} x {height:.3f} um)")


if __name__ == "__main__":
    main(sys.argv[1:])
