import importlib
import importlib.metadata

import hdl21 as h

DIRECTIONS = {"input": h.Input, "output": h.Output, "inout": h.Inout}


def port(name, direction):
    return DIRECTIONS[direction](name=name)


def module(kit, name, ports, devices, sizes, units=1, capacitors=(), counts=None):
    """A cell from its port list and device table, with the unit count as m on the devices that carry it
    and the count of counts as m on the devices it names."""
    cell = h.Module(name=name)
    nets = {name: cell.add(port(name, direction)) for name, direction in ports}
    for device in devices:
        for net in (device.drain, device.gate, device.source, device.body):
            if net not in nets:
                nets[net] = cell.add(h.Signal(name=net))
        size = sizes[device.size]
        count = (counts or {}).get(device.name, units if device.units else 1)
        factory = kit.hdl21_device(size["flavour"], size["w"], size["l"], count)
        connections = dict(d=nets[device.drain], g=nets[device.gate], s=nets[device.source], b=nets[device.body])
        cell.add(factory(**connections), name=device.name)
    add_capacitors(kit, cell, nets, capacitors, sizes)
    return cell


def package(kit):
    return importlib.import_module(kit.hdl21_package)


def netlister(kit):
    """Who writes the netlists, for the log."""
    versions = (f"{name} {importlib.metadata.version(name)}" for name in ("hdl21", kit.hdl21_package, "vlsirtools"))
    return f"vlsirtools SpiceNetlister ({', '.join(versions)})"


def write(cell, path):
    with open(path, "w") as out:
        h.netlist(cell, out, fmt="spice")


@h.paramclass
class PlateParams:
    w = h.Param(dtype=float, desc="width in um")
    l = h.Param(dtype=float, desc="length in um")


_plates = {}


def capacitor(kit, w, l):
    """The kit's MIM capacitor, top plate first, sized in um as LVS compares it."""
    if kit.capacitor not in _plates:
        _plates[kit.capacitor] = h.ExternalModule(
            name=kit.capacitor, port_list=[h.Inout(name="c0"), h.Inout(name="c1")], paramtype=PlateParams)
    return _plates[kit.capacitor](PlateParams(w=w, l=l))


def add_capacitors(kit, cell, nets, capacitors, sizes):
    for entry in capacitors:
        for net in (entry.top, entry.bottom):
            if net not in nets:
                nets[net] = cell.add(h.Signal(name=net))
        size = sizes[entry.size]
        cell.add(capacitor(kit, size["w"], size["l"])(c0=nets[entry.top], c1=nets[entry.bottom]), name=entry.name)
