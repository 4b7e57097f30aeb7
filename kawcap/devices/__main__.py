import argparse
import sys

from kawcap.devices import tables
from kawcap.kits import KitError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kawcap.devices",
                                     description="Builds the MOS device tables of one kit from ngspice sweeps.")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--out", default="build")
    parser.add_argument("--jobs", type=int, default=None, help="corners run at once (default: every core)")
    parser.add_argument("--force", action="store_true", help="rebuild corners that are up to date")
    parser.add_argument("--corners", default=None, help="comma-separated corner names (default: all)")
    args = parser.parse_args(argv)
    if args.jobs is not None and args.jobs < 1:
        parser.error("--jobs must be at least 1")

    names = [name.strip() for name in args.corners.split(",") if name.strip()] if args.corners else None
    try:
        failed = tables.build(args.kit, args.out, args.jobs, args.force, names)
    except (KitError, tables.DeviceError) as error:
        print(f"devices: {error}", file=sys.stderr)
        return 2
    if failed:
        print(f"devices: {failed} corner(s) failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
