import hashlib
import re
from pathlib import Path

SIDES = ("P", "N")
PARTS = ("to_complement", "to_ring", "to_other", "total")
NETS = ("T", "RAIL")

# SPICE scale suffixes, any case; M is milli and MEG is mega
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
_VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumk])?$", re.IGNORECASE)

# Fewest words without an = sign: the name, the nets and the model or value
SHORTEST = {"x": 3, "m": 6, "r": 4}


class ExtractedError(ValueError):
    pass


# READING

def _read(path):
    path = Path(path)
    if not path.is_file():
        raise ExtractedError(f"{path}: no such netlist")
    data = path.read_bytes()
    try:
        text = data.decode()
    except UnicodeDecodeError:
        raise ExtractedError(f"{path}: not a text netlist") from None
    return text, hashlib.sha256(data).hexdigest()[:16]


def _statements(path, text):
    """Lines with their continuations joined, each with the number of its first line."""
    statements = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not statements:
                raise ExtractedError(f"{path}: line {number}: a continuation line with no line before it")
            statements[-1][1] += " " + stripped[1:]
        else:
            statements.append([number, stripped])
    return statements


def _farads(text, where):
    match = _VALUE.match(text)
    if not match:
        raise ExtractedError(f"{where}: capacitor value {text!r} is not a number")
    farads = float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1.0)
    if farads < 0:
        raise ExtractedError(f"{where}: capacitor value {text!r} is negative")
    return farads


def _subcircuit(path, text, cell):
    """Ports and capacitors of one subcircuit. Every line of the file must be one the reader
    knows, inside the cell or not."""
    ports, found, inside, closed = None, [], None, False
    for number, line in _statements(path, text):
        where = f"{path}: line {number}"
        words = line.split()
        keyword = words[0].lower()

        # Subcircuit bounds
        if keyword == ".subckt":
            if inside is not None:
                raise ExtractedError(f"{where}: .subckt inside subcircuit {inside}")
            if len(words) < 2:
                raise ExtractedError(f"{where}: .subckt without a name")
            inside = words[1]
            if inside.lower() == cell.lower():
                if ports is not None:
                    raise ExtractedError(f"{where}: a second .subckt {cell}")
                ports = words[2:]
            continue
        if keyword == ".ends":
            if inside is None:
                raise ExtractedError(f"{where}: .ends outside any subcircuit")
            if len(words) > 1 and words[1].lower() != inside.lower():
                raise ExtractedError(f"{where}: .ends {words[1]} closes subcircuit {inside}")
            closed = closed or inside.lower() == cell.lower()
            inside = None
            continue

        # Capacitors
        if keyword[0] == "c":
            if len(words) != 4:
                raise ExtractedError(f"{where}: capacitor line {line!r} is not a name, two nets and a value")
            farads = _farads(words[3], where)
            if inside is not None and inside.lower() == cell.lower():
                found.append((words[1], words[2], farads))
            continue

        # Devices and resistors
        if keyword[0] in SHORTEST:
            positional = [word for word in words if "=" not in word]
            if len(positional) < SHORTEST[keyword[0]]:
                raise ExtractedError(f"{where}: line {line!r} is too short for its element")
            continue
        raise ExtractedError(f"{where}: unparsed line {line!r}")

    if inside is not None:
        raise ExtractedError(f"{path}: subcircuit {inside} has no .ends")
    if ports is None:
        raise ExtractedError(f"{path}: no .subckt {cell}")
    if not closed:
        raise ExtractedError(f"{path}: {cell} has no .ends")
    return ports, found


def capacitors(path, cell="ring_core"):
    """Every capacitor of the subcircuit as (net, net, farads), the nets as written."""
    text, _ = _read(path)
    return _subcircuit(path, text, cell)[1]


# RING WIRING

def ring_nodes(stages):
    return [f"OUT{stage}{side}" for stage in range(stages) for side in SIDES]


def complement(node):
    return node[:-1] + ("N" if node.endswith("P") else "P")


def ring_wiring(path, layout=None, cell="ring_core", stages=7):
    """Parasitic capacitance in fF on each ring node of the extracted cell, split by the net on the
    other plate: its complement, another ring node or any other net. Also the mean of each part over
    the ring nodes and the totals on T and RAIL. With a layout, a netlist older than it is refused."""
    path = Path(path)
    text, digest = _read(path)
    ports, found = _subcircuit(path, text, cell)

    # Netlist age
    if layout is not None:
        layout = Path(layout)
        if not layout.is_file():
            raise ExtractedError(f"{path}: no layout at {layout} to compare its age with")
        if path.stat().st_mtime_ns < layout.stat().st_mtime_ns:
            raise ExtractedError(f"{path} is older than the layout {layout}: run signoff extract again")

    # Ports
    nodes = ring_nodes(stages)
    given = {port.upper() for port in ports}
    missing = [net for net in nodes + list(NETS) if net not in given]
    if missing:
        raise ExtractedError(f"{path}: {cell} has no port {', '.join(missing)}")

    # Both plates of each capacitor
    sums = {node: dict.fromkeys(PARTS, 0.0) for node in nodes}
    nets = dict.fromkeys(NETS, 0.0)
    for first, second, farads in found:
        first, second = first.upper(), second.upper()
        # A capacitor with both plates on one net holds no charge
        if first == second:
            continue
        femtofarads = farads * 1e15
        for net, other in ((first, second), (second, first)):
            if net in nets:
                nets[net] += femtofarads
            if net not in sums:
                continue
            if other == complement(net):
                part = "to_complement"
            elif other in sums:
                part = "to_ring"
            else:
                part = "to_other"
            sums[net][part] += femtofarads
            sums[net]["total"] += femtofarads

    # Means over the ring
    mean = {part: sum(sums[node][part] for node in nodes) / len(nodes) for part in PARTS}
    return {"cell": cell, "path": str(path), "sha256": digest,
            "nodes_ff": sums, "mean_ff": mean, "nets_ff": nets}
