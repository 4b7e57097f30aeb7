import argparse
import os
import subprocess
import sys
from pathlib import Path

from kawcap import description, kits

ROOT = Path(__file__).resolve().parent.parent


def hdl21_python():
    value = os.environ.get("KAWCAP_HDL21_PYTHON")
    path = Path(value) if value else ROOT / ".venv-hdl21" / "bin" / "python"
    if not path.exists():
        raise SystemExit(f"kawcap: no Hdl21 environment at {path} (make venvs builds it)")
    return path


def run(command, what):
    print(f"kawcap: {what}: {' '.join(str(part) for part in command)}", flush=True)
    result = subprocess.run(command, cwd=ROOT)
    if result.returncode != 0:
        raise SystemExit(f"kawcap: {what} failed with exit code {result.returncode}")


def summary(design):
    timing, vco = design["timing"], design["vco"]
    period_ns = 1000.0 / timing["sample_rate_mhz"]
    levels = 2 * vco["stages"]
    lines = [
        f"kits              {', '.join(design['kits'])}",
        f"sensing range     {design['sensor']['c_sense_min_pf']:g} to "
        f"{design['sensor']['c_sense_max_pf']:g} pF, C_REF {design['sensor']['c_ref_pf']:g} pF",
        f"conversion        {period_ns:.1f} ns, OSR {timing['osr']}, "
        f"{design['sar']['bits']}-bit SAR",
        f"phases            phi1 {timing['phi1_ns']:g} ns, phi2 {timing['phi2_ns']:g} ns, "
        f"phi3 {timing['phi3_ns']:g} ns, gaps {timing['gaps_ns']:g} ns",
        f"decode window     [{vco['window_offset']} W, {vco['window_offset'] + 1} W), W = {levels} 2^N levels, "
        f"{vco['stages']} stages",
        f"target            {design['resolution']['snr_db']:g} dB at OSR {timing['osr']} over "
        f"{design['resolution']['range_pf']:g} pF",
    ]
    for name in design["kits"]:
        kit = kits.get(name)
        lines.append(f"{name:<17} VDD {kit.vdd_nominal:.2f} V ({kit.vdd_min:.2f} to "
                     f"{kit.vdd_max:.2f}), residue span +/-{kit.residue_span_mv:g} mV")
    return "\n".join(lines)


def build(args):
    from kawcap import cells

    try:
        sizing = cells.load(args.sizing)
    except cells.SizeError as error:
        raise SystemExit(f"kawcap: {args.sizing}: {error}") from None
    kit = kits.get(sizing["kit"])
    kit.model_path()
    python = hdl21_python()

    out = Path(args.out) / kit.name
    out.mkdir(parents=True, exist_ok=True)
    checked = out / "cells.json"
    cells.dump(sizing, checked)
    print(f"kawcap: {kit.name}: sizes from {args.sizing}, snapped to {kit.grid_um:g} um in {checked}")

    run([python, "-m", "kawcap.generators", checked, out / "netlist"], "netlists")
    if kit.layout is None:
        print(f"kawcap: {kit.name}: layouts are not drawn for this kit yet (no layout rules), netlists only")
        return
    run([sys.executable, "-m", "kawcap.layout", checked, out / "gds"], "layouts")


def size(args):
    from kawcap import sizing

    design = description.load(args.description)
    try:
        wiring = None
        if args.extracted:
            layout = args.layout or Path(args.build) / args.kit / "gds" / "ring_core.gds"
            wiring = sizing.drawn_wiring(args.extracted, layout, args.pass_number)
        result = sizing.size(design, args.kit, args.build, wiring=wiring)
    except sizing.SizingError as error:
        raise SystemExit(f"kawcap: sizing {args.kit}: {error}") from None
    print(sizing.table(result))
    path = Path(args.build) / args.kit / "sizing.json"
    written = sizing.write(result, path, args.description)
    print(f"kawcap: {args.kit}: N = {written['counter_bits']}, W = {written['window_levels']} levels, "
          f"I_BIAS {written['bias']['ibias_ua']:.3f} uA, I_CM {written['icm']['current_ua']:.4f} uA, "
          f"{written['trim']['base_units']} base LSB; wrote {path}")


def check(args):
    design = description.load(args.description)
    print(summary(design))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kawcap")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("check", help="read a description and print it")
    command.add_argument("description")
    command.set_defaults(handler=check)

    command = commands.add_parser("size", help="size one kit's quantizer from the description")
    command.add_argument("description")
    command.add_argument("--kit", required=True)
    command.add_argument("--build", default="build")
    command.add_argument("--extracted", help="extracted netlist of the ring core drawn by the previous pass")
    command.add_argument("--layout", help="that ring core's GDS (default BUILD/KIT/gds/ring_core.gds)")
    command.add_argument("--pass", dest="pass_number", type=int, default=2,
                         help="the number of this pass, printed with the wiring")
    command.set_defaults(handler=size)

    from kawcap import passes

    command = commands.add_parser("passes", help="size, draw and extract the ring core until its wiring settles")
    passes.add_arguments(command)
    command.set_defaults(handler=lambda args: sys.exit(passes.run(args)))

    from kawcap import verify

    command = commands.add_parser("verify", help="run the ring check bench at every corner against the sizing")
    verify.add_arguments(command)
    command.set_defaults(handler=lambda args: verify.run(args))

    from kawcap.model import __main__ as model

    command = commands.add_parser("model", help="behavioural model of a sizing's kit: studies, plots and datasheet")
    model.add_arguments(command)
    command.set_defaults(handler=lambda args: sys.exit(model.main(["kit", args.sizing, "--out", args.out])))

    command = commands.add_parser("build", help="write the netlists and layouts of a sizing's kit")
    command.add_argument("sizing", help="sizing JSON, as kawcap size writes it")
    command.add_argument("--out", default="build")
    command.set_defaults(handler=build)

    args = parser.parse_args(argv)
    try:
        args.handler(args)
    except (description.DescriptionError, kits.KitError) as error:
        raise SystemExit(f"kawcap: {error}") from None


if __name__ == "__main__":
    main()
