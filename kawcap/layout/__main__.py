import json
import sys
from pathlib import Path

from kawcap.layout.cells import SizeError, generate
from kawcap.layout.draw import LayoutError


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python -m kawcap.layout SIZES.json OUTDIR")
    try:
        request = json.loads(Path(argv[0]).read_text())
    except (OSError, ValueError) as error:
        raise SystemExit(f"layout: cannot read {argv[0]}: {error}")
    try:
        written = generate(request, Path(argv[1]))
    except (SizeError, LayoutError) as error:
        raise SystemExit(f"layout: {error}")
    for name, (path, width, height) in written.items():
        print(f"layout {path} ({width:.3f} x {height:.3f} um)")


if __name__ == "__main__":
    main(sys.argv[1:])
