import argparse
import json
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


def cell_request(design, kit_name):
    if kit_name not in design["kits"]:
        raise SystemExit(f"kawcap: kit {kit_name!r} is not in the description's kits")
    if kit_name not in design["sizes"]:
        raise SystemExit(f"kawcap: sizes.{kit_name}: missing field")
    return {"kit": kit_name, "cells": design["sizes"][kit_name]}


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
        f"decode window     [{levels * vco['window_cycles']}, "
        f"{levels * (vco['window_cycles'] + 1)}) levels, {vco['stages']} stages",
    ]
    for name in design["kits"]:
        kit = kits.get(name)
        lines.append(f"{name:<17} VDD {kit.vdd_nominal:.2f} V ({kit.vdd_min:.2f} to "
                     f"{kit.vdd_max:.2f}), residue span +/-{kit.residue_span_mv:g} mV")
    return "\n".join(lines)


def build(args):
    design = description.load(args.description)
    request = cell_request(design, args.kit)
    kit = kits.get(args.kit)
    kit.model_path()

    out = Path(args.out) / args.kit
    out.mkdir(parents=True, exist_ok=True)
    sizes = out / "sizes.json"
    sizes.write_text(json.dumps(request, indent=2) + "\n")
    print(summary(design))
    print(f"kawcap: cap matching {kit.cap_matching_pct_um():.2f} %*um from {kit.matching_file}")

    run([hdl21_python(), "-m", "kawcap.generators", sizes, out / "netlist"], "netlists")
    run([sys.executable, "-m", "kawcap.layout", sizes, out / "gds"], "layouts")


def check(args):
    design = description.load(args.description)
    print(summary(design))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kawcap")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("check", help="read a description and print it")
    command.add_argument("description")
    command.set_defaults(handler=check)

    command = commands.add_parser("build", help="write the netlists and layouts of one kit")
    command.add_argument("description")
    command.add_argument("--kit", required=True)
    command.add_argument("--out", default="build")
    command.set_defaults(handler=build)

    args = parser.parse_args(argv)
    try:
        args.handler(args)
    except (description.DescriptionError, kits.KitError) as error:
        raise SystemExit(f"kawcap: {error}") from None


if __name__ == "__main__":
    main()
