import math
import os
import re
import subprocess
from pathlib import Path
from string import Template

ROOT = Path(__file__).resolve().parent.parent.parent


TRIM_BITS = 6


class BenchError(RuntimeError):
    pass


def core_nets(vin="vin"):
    """Deck nets of the ring core's driven ports; the others keep their own names in lower case."""
    return {"VDD": "vdd", "VSS": "vss", "IBIAS": "ibias", "VCM": "vcm", "VIN": vin, "PHI3": "phi3",
            **{f"TRIM{bit}": f"trim{bit}" for bit in range(TRIM_BITS)}}


def bias_settings(data):
    """I_BIAS and VCM / VDD, which every ring core deck needs."""
    from kawcap import fields

    return {"ibias_ua": fields.number(data, "bias.ibias_ua", positive=True),
            "vcm_ratio": fields.number(data, "dac.vcm_ratio", positive=True)}


class DeckTemplate(Template):
    delimiter = "@"


def environment(names=("CORNER", "VDD", "HEADER", "NETLIST", "DIR")):
    """The corner as signoff hands it to a command bench."""
    found = {}
    for name in names:
        value = os.environ.get(f"SIGNOFF_{name}")
        if not value:
            raise BenchError(f"SIGNOFF_{name} is not set: run the bench through signoff")
        found[name.lower()] = value
    found["vdd"] = positive(found["vdd"], "SIGNOFF_VDD")
    for name in ("header", "netlist"):
        if not Path(found[name]).is_file():
            raise BenchError(f"SIGNOFF_{name.upper()} names no file: {found[name]}")
    return found


def parameter(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        raise BenchError(f"SIGNOFF_{name.upper()} is not set: the corner has no params.{name}")
    return positive(value, f"SIGNOFF_{name.upper()}")


def positive(text, what):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{what} = {text!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise BenchError(f"{what} = {text!r} is not a positive number")
    return value


def subcircuit_ports(path, name):
    """Port names of a subcircuit, in the order of its .subckt line."""
    lines = Path(path).read_text(errors="replace").splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name:
            ports = words[2:]
            for following in lines[index + 1:]:
                if not following.startswith("+"):
                    break
                ports += following[1:].split()
            return [port for port in ports if "=" not in port]
    raise BenchError(f"{path}: no subcircuit {name}")


def instance(path, name, nets):
    """The node list of an instance, each port on the net nets gives it (lower case of the port by default)."""
    ports = subcircuit_ports(path, name)
    unknown = sorted(set(nets) - {port.upper() for port in ports})
    if unknown:
        raise BenchError(f"{path}: {name} has no port {unknown[0]}")
    return " ".join(nets.get(port.upper(), port.lower()) for port in ports)


def run_ngspice(folder, deck, name, done):
    """Run a deck with one thread in folder, and return its log. A missing end marker or an ngspice
    error fails the run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True, errors="replace",
                                env=dict(os.environ, OMP_NUM_THREADS="1"))
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    (folder / f"{name}.log").write_text(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"ngspice exit code {result.returncode}, see {folder / name}.log")
    if done not in result.stdout:
        raise BenchError(f"ngspice stopped before the end of the deck, see {folder / name}.log")
    errors = [line.strip() for line in result.stdout.splitlines()
              if re.match(r"\s*error\b", line, re.I) or re.search(r"timestep too small|simulation\(s\) aborted", line, re.I)]
    if errors:
        raise BenchError(f"ngspice: {errors[0]}")
    return result.stdout


def transient_counts(log):
    """Accepted time points and Newton iterations of every transient of a run, from the counts that
    ngspice's rusage prints, which add up over the transients of one session."""
    found = {}
    for name, words in (("time_points", "Transient timepoints"), ("iterations", "Transient iterations")):
        values = re.findall(rf"^{words}\s*=\s*(\S+)\s*$", log, re.M)
        if not values:
            raise BenchError(f"ngspice printed no {words.lower()}: the deck needs rusage tranpoints traniter")
        if not values[-1].isdigit():
            raise BenchError(f"ngspice: {words} = {values[-1]!r}")
        found[name] = int(values[-1])
    return found


def read_columns(path, names):
    """A wrdata file with a header line, as {name: column}."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no waveform {path}")
    lines = path.read_text(errors="replace").splitlines()
    header = lines[0].split() if lines else []
    if header != ["time"] + names:
        raise BenchError(f"{path}: header {' '.join(header)!r}, expected time {' '.join(names)}")
    columns = [[] for _ in header]
    for number, line in enumerate(lines[1:], start=2):
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            row = []
        if len(row) != len(header) or not all(math.isfinite(value) for value in row):
            raise BenchError(f"{path}:{number}: unparsed line {line!r}")
        for column, value in zip(columns, row):
            column.append(value)
    if len(columns[0]) < 2:
        raise BenchError(f"{path}: fewer than two samples")
    return dict(zip(header, columns))


def figure(name, value):
    if value is None or not math.isfinite(value):
        raise BenchError(f"{name} could not be measured")
    print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}", flush=True)
