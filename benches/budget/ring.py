import argparse
import os
import re
import shutil
import statistics
import subprocess
import sys
import tempfile
import time
from pathlib import Path

from kawcap.bench import BenchError, transient_counts

HERE = Path(__file__).resolve().parent
REFERENCE = HERE / "reference.sp"
RUN_FILES = ("ring_core.sp", "header.spice", "cells.spice")
DONE = {"ring": "ring_done", "reference": "reference_done"}


class BudgetError(RuntimeError):
    pass


def prepare(run, scratch):
    """Copies of the run's deck, header and netlist, of the sign-off's ngspice start-up file and of
    the reference, in scratch."""
    run = Path(run).resolve()
    for name in RUN_FILES:
        if not (run / name).is_file():
            raise BudgetError(f"{run} has no {name}: name the ring bench's folder of a finished sign-off run")
    for name in RUN_FILES:
        shutil.copy(run / name, scratch / name)

    # signoff keeps the start-up file of its runs beside spec/, as spice/.spiceinit
    spiceinit = run.parents[2] / "spice" / ".spiceinit"
    if not spiceinit.is_file():
        raise BudgetError(f"no {spiceinit}: the run's start-up file sets the compatibility mode, "
                          "which moves the counts")
    shutil.copy(spiceinit, scratch / ".spiceinit")
    deck = (scratch / "ring_core.sp").read_text().replace(str(run), str(scratch))
    (scratch / "ring_core.sp").write_text(deck)

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BudgetError("PDK_ROOT is not set")
    (scratch / "reference.sp").write_text(REFERENCE.read_text().replace("@PDK_ROOT@", pdk_root))
    return {"ring": scratch / "ring_core.sp", "reference": scratch / "reference.sp"}


def devices(netlist, cell="ring_core"):
    """Device instances and parasitic capacitors of a cell in an extracted netlist."""
    counts, inside = {"devices": 0, "capacitors": 0}, False
    for line in Path(netlist).read_text(errors="replace").splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            return counts
        elif inside and words:
            kind = words[0][0].upper()
            if kind == "X":
                counts["devices"] += 1
            elif kind == "C":
                counts["capacitors"] += 1
    raise BudgetError(f"{netlist}: no whole subcircuit {cell}")


def run_once(deck, done, core, ngspice="ngspice"):
    """CPU and wall seconds of one ngspice run of deck on one core, and its transient counts."""
    log = deck.with_suffix(".log")
    with open(log, "w") as output:
        started = time.monotonic()
        try:
            environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(deck.parent))
            process = subprocess.Popen([ngspice, "-b", deck.name], cwd=deck.parent, stdout=output,
                                       stderr=subprocess.STDOUT, env=environment,
                                       preexec_fn=None if core is None else lambda: os.sched_setaffinity(0, {core}))
        except FileNotFoundError:
            raise BudgetError(f"{ngspice} is not on PATH") from None
        _, status, usage = os.wait4(process.pid, 0)
        wall = time.monotonic() - started
    text = log.read_text(errors="replace")
    if os.waitstatus_to_exitcode(status) != 0 or done not in text:
        raise BudgetError(f"{deck.name} failed or stopped early, see {log}")
    errors = [line.strip() for line in text.splitlines() if re.match(r"\s*error\b", line, re.I)]
    if errors:
        raise BudgetError(f"{deck.name}: {errors[0]}")
    try:
        counts = transient_counts(text)
    except BenchError as error:
        raise BudgetError(f"{deck.name}: {error}") from None
    return {"cpu": usage.ru_utime + usage.ru_stime, "wall": wall, **counts}


def recorded(run):
    """The counts that the ring bench printed in the sign-off run."""
    log = Path(run) / "command.log"
    if not log.is_file():
        raise BudgetError(f"no {log}: the sign-off run did not finish")
    found = {}
    for name in ("time_points", "iterations"):
        match = re.search(rf"^{name} = (\d+)$", log.read_text(errors="replace"), re.M)
        if not match:
            raise BudgetError(f"{log} has no whole count {name}")
        found[name] = int(match.group(1))
    return found


def spread(values):
    if not values:
        raise BudgetError("no runs to summarise")
    return min(values), statistics.median(values), max(values)


def summary(runs, signed_off):
    """Each deck's CPU and wall seconds, the pairwise CPU ratio ring / reference, and the counts,
    which must be the same in every run of a deck and, for the ring bench, as in the sign-off run."""
    pairs = list(zip(runs["ring"], runs["reference"]))
    if not pairs or len(runs["ring"]) != len(runs["reference"]):
        raise BudgetError("the ring and reference runs do not pair up")
    found = {}
    for name in ("ring", "reference"):
        for count in ("time_points", "iterations"):
            values = {run[count] for run in runs[name]}
            if len(values) != 1:
                raise BudgetError(f"{name}: {count} differ between runs: {sorted(values)}")
            found[f"{name}_{count}"] = values.pop()
        found[f"{name}_cpu"] = spread([run["cpu"] for run in runs[name]])
        found[f"{name}_wall"] = spread([run["wall"] for run in runs[name]])
    for count, value in signed_off.items():
        if found[f"ring_{count}"] != value:
            raise BudgetError(f"ring bench: {found[f'ring_{count}']} {count} here and {value} in the sign-off run")
    found["ratio"] = spread([ring["cpu"] / reference["cpu"] for ring, reference in pairs])
    return found


def lines(found, corner, pairs, netlist_counts):
    def three(values, digits):
        return " / ".join(f"{value:.{digits}f}" for value in values)

    return [
        f"ring bench, {corner}: {pairs} pairs with the reference, one core, min / median / max",
        f"  ring bench CPU s   {three(found['ring_cpu'], 1)}   wall s {three(found['ring_wall'], 1)}",
        f"  reference CPU s    {three(found['reference_cpu'], 1)}   wall s {three(found['reference_wall'], 1)}",
        f"  ratio of CPU time  {three(found['ratio'], 3)}",
        f"  ring bench: {found['ring_time_points']} accepted time points, {found['ring_iterations']} iterations, "
        f"{netlist_counts['devices']} devices and {netlist_counts['capacitors']} parasitic capacitors",
        f"  reference: {found['reference_time_points']} accepted time points, "
        f"{found['reference_iterations']} iterations",
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/budget/ring.py",
                                     description="Times the ring bench of a sign-off run beside the reference deck.")
    parser.add_argument("run", help="the ring bench's folder of one corner in a finished sign-off run")
    parser.add_argument("--pairs", type=int, default=3)
    parser.add_argument("--core", type=int, default=0, help="the processor both decks run on")
    parser.add_argument("--ngspice", default="ngspice")
    args = parser.parse_args(argv)
    try:
        if args.pairs < 1:
            raise BudgetError(f"--pairs {args.pairs}: at least one pair")
        signed_off = recorded(args.run)
        with tempfile.TemporaryDirectory() as scratch:
            decks = prepare(args.run, Path(scratch))
            netlist_counts = devices(Path(scratch) / "cells.spice")

            # The reference runs once first, so both decks find the kit's models in the file cache
            run_once(decks["reference"], DONE["reference"], args.core, args.ngspice)
            runs = {"ring": [], "reference": []}
            for _ in range(args.pairs):
                for name in ("ring", "reference"):
                    runs[name].append(run_once(decks[name], DONE[name], args.core, args.ngspice))
            found = summary(runs, signed_off)
    except (BudgetError, OSError) as error:
        print(f"ring.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines(found, Path(args.run).name, args.pairs, netlist_counts)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
