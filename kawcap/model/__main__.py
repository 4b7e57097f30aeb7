import argparse
import sys
from dataclasses import replace

import numpy as np

from kawcap.model import circuit, kit, paper, report, studies

# Conversions of the kit set-up in the equation (1) figure
EQUATION_CONVERSIONS = 2 ** 16
COMPARATOR_NOISE_MV = 0.5


def bench(args):
    """The figures of the model bench, as signoff reads them."""
    _, record = paper.record(seed=args.seed)
    figures = paper.figures(record)
    residuals = [studies.residual(record)]
    if args.netlist and not args.sizing:
        raise kit.ModelError("--netlist needs --sizing, whose tail it is checked against")
    if args.sizing:
        model = kit.load(args.sizing)
        if args.netlist:
            circuit.check_tail(model.sizing, args.netlist)
        design = model.design
        rng = np.random.default_rng(args.seed)
        capacitors = rng.uniform(design["c_sense_min_pf"], design["c_sense_max_pf"], EQUATION_CONVERSIONS)
        noisy = replace(model.converter("tt"), comparator_noise_mv=COMPARATOR_NOISE_MV)
        residuals.append(studies.equation_residual(noisy, capacitors, seed=args.seed))
    for name in ("paper_d2_r1", "paper_d2_r0", "paper_gd"):
        print(f"{name} = {figures[name]:.6f}")
    print(f"eq1_residual_lsb = {max(residuals):.3e}")
    return 0


def kit_report(args):
    model = kit.load(args.sizing)
    folder, figures = report.write(model, args.out, args.sizing)
    print(report.summary(model, figures))
    print(f"kawcap: {model.name}: wrote {folder}")
    return 0


def add_arguments(parser):
    parser.add_argument("sizing", help="sizing JSON, as kawcap size writes it")
    parser.add_argument("--out", default="build")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kawcap.model")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("bench", help="print the model bench's figures")
    command.add_argument("--sizing", help="also check equation (1) on this kit's sizing at tt")
    command.add_argument("--netlist", help="tail_unit netlist whose source must be the sizing's")
    command.add_argument("--seed", type=int, default=studies.SEED)
    command.set_defaults(handler=bench)
    command = commands.add_parser("kit", help="plots and datasheet of a kit's sizing")
    add_arguments(command)
    command.set_defaults(handler=kit_report)
    args = parser.parse_args(argv)
    try:
        return args.handler(args)
    except (kit.ModelError, studies.StudyError, circuit.CircuitError, ValueError) as error:
        print(f"kawcap model: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
