import shutil
import subprocess
import sys
from pathlib import Path

from kawcap import description, kits, sizing

ROOT = Path(__file__).resolve().parent.parent
MOST_PASSES = 3
SETTLED_PCT = 2.0  # node wiring and T wiring move less than this between two passes
CELL = "ring_core"
CONFIG = "signoff/vco_quantizer_{kit}.toml"
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"  # where signoff extract writes
FIGURES = (("node_ff", "ring node wiring"), ("t_ff", "wiring of T"))


class PassError(RuntimeError):
    pass


def add_arguments(parser):
    parser.add_argument("description")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--build", default="build")
    parser.add_argument("--most", type=int, default=MOST_PASSES, help="passes before it stops unsettled")


def movement(used, read):
    """Figures whose drawn value moved more than SETTLED_PCT from the one the pass sized with."""
    moved = []
    for key, name in FIGURES:
        before, after = used[key], read[key]
        change = 100 * (after - before) / before
        if abs(change) > SETTLED_PCT:
            moved.append(f"{name} {before:.4g} fF -> {after:.4g} fF ({change:+.1f} %)")
    return moved


# STEPS

def size_pass(design, kit, build, wiring, number, source):
    result = sizing.size(design, kit.name, build, wiring=wiring)
    path = Path(build) / kit.name / "sizing.json"
    written = sizing.write(result, path, source)
    wiring = result.wiring
    print(f"kawcap: {kit.name}: pass {number}: ring node wiring {wiring['node_ff']:.4g} fF ({wiring['source']}), "
          f"T {wiring.get('t_ff', 0.0):.4g} fF, C_T {written['level_shifter']['c_t_pf']:.4g} pF, "
          f"N = {written['counter_bits']}, {written['trim']['base_units']} base LSB; wrote {path}", flush=True)
    return result


def draw(kit, build):
    path = Path(build) / kit.name / "sizing.json"
    command = [sys.executable, "-m", "kawcap.cli", "build", str(path), "--out", str(build)]
    if subprocess.run(command, cwd=ROOT).returncode != 0:
        raise PassError(f"kawcap build {path} failed")


def extract(kit):
    if shutil.which("signoff") is None:
        raise PassError("signoff is not on PATH, so the drawn ring core cannot be extracted")
    command = ["signoff", "extract", CONFIG.format(kit=kit.name), CELL]
    result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        raise PassError(f"{' '.join(command)} failed:\n{result.stdout[-2000:]}")
    return EXTRACTED


def passes(design, kit, build, most, source, steps=None):
    """Size, draw and extract until the ring core's drawn wiring settles; returns the exit code."""
    steps = steps or {"size": size_pass, "draw": draw, "extract": extract}
    layout = Path(build) / kit.name / "gds" / f"{CELL}.gds"
    wiring, moved = None, []
    for number in range(1, most + 1):
        result = steps["size"](design, kit, build, wiring, number, source)
        steps["draw"](kit, build)
        read = sizing.drawn_wiring(steps["extract"](kit), layout, number + 1)
        if wiring is not None:
            moved = movement(wiring, read)
            if not moved:
                print(f"kawcap: {kit.name}: settled after pass {number}: the core drawn from it reads "
                      f"{read['node_ff']:.4g} fF a ring node and {read['t_ff']:.4g} fF on T, within "
                      f"{SETTLED_PCT:g} % of what it was sized with", flush=True)
                return result
        wiring = read
    raise PassError(f"not settled after {most} passes: " + "; ".join(moved or ["only one pass was allowed"]))


def run(args):
    kit = kits.get(args.kit)
    if args.most < 2:
        print(f"kawcap passes: --most {args.most}: at least two passes are needed to read the drawn wiring",
              file=sys.stderr)
        return 2
    if kit.layout is None:
        print(f"kawcap: {kit.name}: no layouts for this kit yet, so the wiring estimate stands")
        return 0
    # signoff extract reads the layout that the sign-off configuration names, under the project's build/
    if Path(args.build).resolve() != EXTRACTED.parents[1]:
        print(f"kawcap passes: --build {args.build}: signoff extract reads the layout from "
              f"{EXTRACTED.parents[1]}, so the passes must build there", file=sys.stderr)
        return 2
    design = description.load(args.description)
    try:
        result = passes(design, kit, args.build, args.most, args.description)
    except (sizing.SizingError, PassError) as error:
        print(f"kawcap passes: {kit.name}: {error}", file=sys.stderr)
        return 1
    print(sizing.table(result))
    return 0
