import argparse
import sys

from kawcap import fields
from kawcap.bench import BenchError, counter, leakage, ring, sampler, shifter
from kawcap.waveform import WaveformError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kawcap.bench")
    benches = parser.add_subparsers(dest="bench", required=True)
    command = benches.add_parser("ring", help="ring core at I_CM and at codes 0, 32 and 63")
    command.add_argument("--sizing", required=True)
    command.add_argument("--steps-per-cycle", type=int, default=ring.STEPS_PER_CYCLE)
    command.add_argument("--options", default=ring.OPTIONS)
    for name, text in (("shifter", "G_LS and the steps of T and VB at the PHI3 edges"),
                       ("leakage", "charge the ring core takes from node X over the phi2 excursion"),
                       ("counter", "counter A, register B and the count latches at the fastest and slowest clocks")):
        benches.add_parser(name, help=text).add_argument("--sizing", required=True)
    command = benches.add_parser("sampler", help="the phase sampler at the I_CM and phi3 rails, or its offset")
    command.add_argument("--sizing", required=True)
    command.add_argument("--offset", action="store_true", help="sweep a small differential through zero instead")
    args = parser.parse_args(argv)
    try:
        return {"ring": ring.main, "shifter": shifter.main, "leakage": leakage.main,
                "counter": counter.main, "sampler": sampler.main}[args.bench](args)
    except (BenchError, WaveformError, fields.FieldError) as error:
        print(f"kawcap bench {args.bench}: {error}", file=sys.stderr, flush=True)
        return 1


if __name__ == "__main__":
    raise SystemExit(main())
