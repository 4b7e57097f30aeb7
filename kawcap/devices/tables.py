import json
import math
import os
import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from kawcap import kits
from kawcap.devices.query import FORMAT, GM_ID_FLOOR_A, TINY_A
from kawcap.kits import KitError, models

WIDTH_UM = 1.0
LENGTHS_UM = {
    "sky130": [0.15, 0.25, 0.5, 1.0, 2.0, 4.0],
    "sg13g2": [0.13, 0.25, 0.5, 1.0, 2.0, 4.0],
}
# Narrow devices carry a different current per um than 1 um ones, so each polarity is also swept
# at the kit's narrowest width over the short lengths that ring stages and switches use.
NARROW_LENGTHS_UM = {
    "sky130": [0.15, 0.25, 0.5, 1.0],
    "sg13g2": [0.13, 0.25, 0.5, 1.0],
}
NARROW = "_narrow"
# The tail's unit source is one drawn channel a trim LSB, and the current per um of a pfet moves with
# its finger width in weak inversion, so the pfet is also swept at these whole-device widths. Only the
# shortest source length is swept, which keeps a kit's tables within their time budget.
UNIT_WIDTHS_UM = (2.0, 2.5, 3.0)
UNIT_LENGTH_UM = 0.5
# A flavour with a longer shortest length (SKY130's low-threshold ones, for the VIN switch) is swept
# from that length up to this one only, which keeps a kit's tables within their time budget.
SWITCH_L_UM = 0.5
VGS_STEP = 0.01
VDS_LIST = [0.025, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6, 1.8]
VSB_LIST = [0.0, 0.3, 0.6, 0.9, 1.2, 1.5]  # a ring pfet's body sits up to VDD above its source
AC_VGS_STEP = 0.1
AC_VDS_LOW = 0.05
# Capacitances are read at the first frequency, and the second must agree within the tolerance, which
# shows that neither the transit time nor the solver's resolution of a small imaginary part shows yet.
FREQUENCIES_HZ = (1e6, 1e7)
FREQUENCY_TOLERANCE = 0.01
CAP_FLOOR_F = 1e-20
# Below this density the drain current is leakage (junction, gate tunnelling, GIDL and the solver's
# gmin). It can fall with V_GS there, and it can even change sign at low V_DS, so the monotonic check
# starts above it. The largest such fall seen on both kits is 2.6e-10 A/um (sg13g2 ff_hot, pmos L = 4).
LEAKAGE_FLOOR_A = 1e-9
MONOTONIC_VDS = 0.1
ON_CURRENT_MIN_A = 1e-7  # at V_GS = V_DS = VDD, catches a dead device or a wrong sign
BOLTZMANN_V_K = 8.617333e-5  # k/q
SIGNIFICANT = 7
SOURCES = [Path(__file__).resolve().parent / name for name in ("__init__.py", "__main__.py", "tables.py",
                                                               "query.py")]
SOURCES.append(Path(models.__file__).resolve())


class DeviceError(RuntimeError):
    pass


# GRIDS
def steps(stop, step, what):
    count = round(stop / step)
    values = [round(index * step, 6) for index in range(count + 1)]
    if abs(count * step - stop) > 1e-9:
        raise DeviceError(f"{what}: {stop} V is not a multiple of {step * 1000:g} mV")
    return values


def grids(corner):
    vdd = float(corner["vdd"])
    vds = [value for value in VDS_LIST if value < vdd - 1e-9] + [round(vdd, 6)]
    ac_vgs = [round(index * AC_VGS_STEP, 6) for index in range(int(vdd / AC_VGS_STEP + 1e-9) + 1)]
    if ac_vgs[-1] < vdd - 1e-9:
        ac_vgs.append(round(vdd, 6))
    return {
        "vgs": steps(vdd, VGS_STEP, f"corner {corner['name']} vdd"),
        "vds": vds,
        "vsb": [value for value in VSB_LIST if value < vdd - 1e-9] + [round(vdd, 6)],
        "ac_vgs": ac_vgs,
        "ac_vds": [AC_VDS_LOW, round(vdd / 2, 6), round(vdd, 6)],
    }


def table_flavours(kit):
    """Table flavour: (the kit flavour it instances, width per finger, lengths)."""
    found = {}
    for flavour in models.flavours(kit):
        shortest = kit.l_min(flavour)
        lengths = LENGTHS_UM[kit.name]
        if shortest > kit.l_min_um:
            lengths = sorted({shortest, *(length for length in lengths if shortest < length <= SWITCH_L_UM)})
        found[flavour] = (flavour, WIDTH_UM, lengths)
    for flavour in ("nmos", "pmos"):
        found[flavour + NARROW] = (flavour, kit.w_min_um, NARROW_LENGTHS_UM[kit.name])
    for width in UNIT_WIDTHS_UM:
        found[unit_flavour("pmos", width)] = ("pmos", width, [UNIT_LENGTH_UM])
    return found


def unit_flavour(flavour, width):
    """Table flavour of a whole device of this width, such as pmos_w2p5 for 2.5 um."""
    return f"{flavour}_w{width:g}".replace(".", "p")


def devices(kit):
    return [(flavour, length) for flavour, (_, _, lengths) in table_flavours(kit).items() for length in lengths]


# DECK
def title_dc(vds, vsb):
    return f"dc vds={vds:g} vsb={vsb:g}"


def title_ac(drive, vgs, vds):
    return f"ac {drive} vgs={vgs:g} vds={vds:g}"


def deck(kit, corner, grid):
    process, vdd = corner["process"], float(corner["vdd"])
    lines = [f"* {kit.name} MOS tables at corner {corner['name']}"]
    lines += models.header(kit, process)
    lines += [f".temp {corner['temp']:g}", ""]

    # Sources drive the nmos terminals, and the pmos ones follow with the sign reversed, so one
    # sweep biases both with their sources on ground.
    lines += [
        "vgn gn 0 dc 0 ac 0",
        "vdn dn 0 dc 0.1 ac 0",
        "vbn bn 0 dc 0",
        "egp gp 0 gn 0 -1",
        "edp dp 0 dn 0 -1",
        "ebp bp 0 bn 0 -1",
        "",
    ]
    saved = []
    flavours = table_flavours(kit)
    for index, (flavour, length) in enumerate(devices(kit)):
        side = "p" if models.polarity(flavour) < 0 else "n"
        instanced, width, _ = flavours[flavour]
        lines.append(f"vd{index} d{side} d{index} 0")
        lines.append(f"vg{index} g{side} g{index} 0")
        lines.append(models.instance(kit, f"x{index}", f"d{index}", f"g{index}", "0", f"b{side}", instanced,
                                     width, length))
        saved += [f"i(vd{index})", f"i(vg{index})"]

    lines += ["", ".control", "set num_threads=1", "set filetype=binary", "set appendwrite",
              "save v(gn) v(dn) v(bn) " + " ".join(saved)]

    # DC SWEEPS
    for vsb in grid["vsb"]:
        for vds in grid["vds"]:
            lines += [f"alter vbn dc={-vsb:g}", f"alter vdn dc={vds:g}", f"dc vgn 0 {vdd:g} {VGS_STEP:g}",
                      f"set curplottitle=\"{title_dc(vds, vsb)}\"", "write dc.raw", "destroy all"]

    # AC POINTS
    lines += ["alter vbn dc=0"]
    for vds in grid["ac_vds"]:
        for vgs in grid["ac_vgs"]:
            lines += [f"alter vdn dc={vds:g}", f"alter vgn dc={vgs:g}"]
            for drive, gate, drain in (("gate", 1, 0), ("drain", 0, 1)):
                lines += [f"alter @vgn[acmag]={gate}", f"alter @vdn[acmag]={drain}",
                          f"ac dec 1 {FREQUENCIES_HZ[0]:g} {FREQUENCIES_HZ[1]:g}",
                          f"set curplottitle=\"{title_ac(drive, vgs, vds)}\"", "write ac.raw", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# RUN
def ngspice():
    path = shutil.which("ngspice")
    if not path:
        raise DeviceError("ngspice is not on PATH")
    return path


def ngspice_version():
    result = subprocess.run([ngspice(), "--version"], capture_output=True, text=True)
    for line in result.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip(" *")
    raise DeviceError(f"no version line from {ngspice()} --version")


def run(folder, deck_text, init_lines):
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("dc.raw", "ac.raw", "ngspice.log"):
        (folder / name).unlink(missing_ok=True)
    (folder / "deck.sp").write_text(deck_text)
    (folder / ".spiceinit").write_text("\n".join(init_lines) + "\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run([ngspice(), "-b", "-o", "ngspice.log", "deck.sp"], cwd=folder, env=environment,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log = (folder / "ngspice.log").read_text(errors="replace") if (folder / "ngspice.log").exists() else ""
    errors = [line for line in (log + result.stdout + result.stderr).splitlines()
              if re.search(r"\berror\b", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit code {result.returncode}"
        raise DeviceError(f"ngspice failed in {folder}: {detail}")
    return log


# RAW FILES
def read_raw(path):
    """Plots of an ngspice binary raw file, as (title, flags, names, array of points by variables)."""
    path = Path(path)
    if not path.is_file():
        raise DeviceError(f"no output {path}")
    data = path.read_bytes()
    plots = []
    position = 0
    while position < len(data):
        end = data.find(b"Binary:\n", position)
        if end < 0:
            raise DeviceError(f"{path}: truncated header at byte {position}")
        fields, names = {}, []
        listing = False
        for line in data[position:end].decode(errors="replace").splitlines():
            if listing and line.startswith("\t"):
                parts = line.split("\t")
                if len(parts) < 3:
                    raise DeviceError(f"{path}: unparsed variable line {line!r}")
                names.append(parts[2])
                continue
            listing = False
            key, _, value = line.partition(":")
            fields[key.strip()] = value.strip()
            if key.strip() == "Variables":
                listing = True
        try:
            points, count = int(fields["No. Points"]), int(fields["No. Variables"])
            complex_data = "complex" in fields["Flags"]
            title = fields["Title"]
        except (KeyError, ValueError):
            raise DeviceError(f"{path}: unparsed header at byte {position}") from None
        if len(names) != count:
            raise DeviceError(f"{path}: {title}: {len(names)} variables listed, {count} declared")
        position = end + len(b"Binary:\n")
        kind = np.complex128 if complex_data else np.float64
        size = points * count * np.dtype(kind).itemsize
        if position + size > len(data):
            raise DeviceError(f"{path}: {title}: data truncated")
        array = np.frombuffer(data[position:position + size], dtype=kind).reshape(points, count)
        position += size
        plots.append((title, fields["Flags"], names, array))
    return plots


def column(plot, name):
    title, _, names, array = plot
    if name not in names:
        raise DeviceError(f"plot {title!r}: no output column {name}")
    return array[:, names.index(name)]


def expect_plots(plots, titles, what):
    if len(plots) != len(titles):
        raise DeviceError(f"{what}: {len(plots)} plots, {len(titles)} expected")
    for plot, title in zip(plots, titles):
        if plot[0] != title:
            raise DeviceError(f"{what}: plot {plot[0]!r} where {title!r} was expected")


def parse(kit, grid, dc_plots, ac_plots, temp):
    flavours = table_flavours(kit)
    flavour_list = list(flavours)
    device_index = {device: index for index, device in enumerate(devices(kit))}
    vgs = np.array(grid["vgs"])

    # DC
    expect_plots(dc_plots, [title_dc(vds, vsb) for vsb in grid["vsb"] for vds in grid["vds"]], "dc sweeps")
    current = {flavour: np.empty((len(flavours[flavour][2]), len(grid["vsb"]), len(grid["vds"]), len(vgs)))
               for flavour in flavour_list}
    plot_iter = iter(dc_plots)
    for b, vsb in enumerate(grid["vsb"]):
        for d, vds in enumerate(grid["vds"]):
            plot = next(plot_iter)
            swept = column(plot, "v(gn)")
            if len(swept) != len(vgs) or np.max(np.abs(swept - vgs)) > 1e-9:
                raise DeviceError(f"plot {plot[0]!r}: V_GS sweep of {len(swept)} points differs from the grid")
            if abs(column(plot, "v(dn)")[0] - vds) > 1e-9 or abs(column(plot, "v(bn)")[0] + vsb) > 1e-9:
                raise DeviceError(f"plot {plot[0]!r}: drain or body bias differs from its title")
            for flavour in flavour_list:
                sign = models.polarity(flavour)
                _, width, lengths = flavours[flavour]
                for k, length in enumerate(lengths):
                    index = device_index[(flavour, length)]
                    current[flavour][k, b, d] = sign * column(plot, f"i(vd{index})") / width

    # AC
    titles = [title_ac(drive, gate, drain) for drain in grid["ac_vds"] for gate in grid["ac_vgs"]
              for drive in ("gate", "drain")]
    expect_plots(ac_plots, titles, "ac points")
    caps = {name: {flavour: np.empty((len(flavours[flavour][2]), len(grid["ac_vds"]), len(grid["ac_vgs"])))
                   for flavour in flavour_list} for name in ("cgg", "cdd", "cgd")}
    plot_iter = iter(ac_plots)
    omega = 2 * math.pi * np.array(FREQUENCIES_HZ)
    for d in range(len(grid["ac_vds"])):
        for g in range(len(grid["ac_vgs"])):
            gate_plot, drain_plot = next(plot_iter), next(plot_iter)
            for plot in (gate_plot, drain_plot):
                frequency = column(plot, "frequency").real
                if len(frequency) != 2 or np.max(np.abs(frequency / FREQUENCIES_HZ - 1)) > 1e-9:
                    raise DeviceError(f"plot {plot[0]!r}: frequencies {frequency} differ from {FREQUENCIES_HZ}")
            for flavour in flavour_list:
                sign = models.polarity(flavour)
                _, width, lengths = flavours[flavour]
                for k, length in enumerate(lengths):
                    index = device_index[(flavour, length)]
                    values = {
                        "cgg": sign * column(gate_plot, f"i(vg{index})").imag / omega,
                        "cgd": -sign * column(gate_plot, f"i(vd{index})").imag / omega,
                        "cdd": sign * column(drain_plot, f"i(vd{index})").imag / omega,
                    }
                    for name, pair in values.items():
                        if abs(pair[1] - pair[0]) > FREQUENCY_TOLERANCE * abs(pair[0]) + CAP_FLOOR_F:
                            raise DeviceError(f"{name} of {flavour} L={length:g} at plot {gate_plot[0]!r}: "
                                              f"{pair[0]:.4g} F at {FREQUENCIES_HZ[0]:g} Hz but "
                                              f"{pair[1]:.4g} F at {FREQUENCIES_HZ[1]:g} Hz")
                        caps[name][flavour][k, d, g] = pair[0] / width
    check(grid, current, caps, temp)
    return current, caps


# CHECKS
def check(grid, current, caps, temp):
    vds = np.array(grid["vds"])
    ceiling = 1 / (BOLTZMANN_V_K * (temp + 273.15))  # 1/U_T, the weak-inversion limit of gm/I_D
    for flavour, array in current.items():
        if not np.all(np.isfinite(array)):
            raise DeviceError(f"{flavour}: NaN or infinite drain current")
        weakest = array[:, 0, -1, -1].min()
        if not weakest > ON_CURRENT_MIN_A:
            raise DeviceError(f"{flavour}: on current {weakest:.3g} A/um at V_GS = V_DS = VDD is below "
                              f"{ON_CURRENT_MIN_A:g} A/um")
        falling = (np.diff(array, axis=-1) < 0) & (array[..., :-1] > LEAKAGE_FLOOR_A)
        falling[:, :, vds < MONOTONIC_VDS - 1e-9, :] = False
        if np.any(falling):
            k, b, d, g = np.argwhere(falling)[0]
            raise DeviceError(f"{flavour}: drain current falls with V_GS at length index {k}, "
                              f"V_SB {grid['vsb'][b]}, V_DS {vds[d]}, V_GS {grid['vgs'][g]} to "
                              f"{grid['vgs'][g + 1]}")
        # Below 0.1 V of V_DS the gate current of sg13g2 can cancel the channel current, which sends the
        # ratio past the limit at a few pA, so the limit is held where the monotonic check holds.
        ratio = np.gradient(np.log(np.maximum(array, TINY_A)), np.array(grid["vgs"]), axis=-1)
        steep = (ratio > ceiling) & (array > GM_ID_FLOOR_A)
        steep[:, :, vds < MONOTONIC_VDS - 1e-9, :] = False
        if np.any(steep):
            k, b, d, g = np.argwhere(steep)[0]
            raise DeviceError(f"{flavour}: gm/I_D {ratio[k, b, d, g]:.1f} /V is above 1/U_T = {ceiling:.1f} /V "
                              f"at length index {k}, V_SB {grid['vsb'][b]}, V_DS {vds[d]}, "
                              f"V_GS {grid['vgs'][g]}")
    for name, per_flavour in caps.items():
        for flavour, array in per_flavour.items():
            if not np.all(np.isfinite(array)):
                raise DeviceError(f"{flavour}: NaN or infinite {name}")


# TABLE FILE
def rounded(array):
    return [float(f"{value:.{SIGNIFICANT}g}") for value in array] if array.ndim == 1 else \
        [rounded(part) for part in array]


def table(kit, corner, grid, current, caps, version):
    flavours = table_flavours(kit)
    kit_models = models.flavours(kit)
    flavour_map = {flavour: kit_models[instanced] for flavour, (instanced, _, _) in flavours.items()}
    return {
        "format": FORMAT,
        "kit": kit.name,
        "corner": corner,
        "ngspice": version,
        "width_um": WIDTH_UM,
        "frequency_hz": FREQUENCIES_HZ[0],
        "flavours": flavour_map,
        "lengths_um": {flavour: list(lengths) for flavour, (_, _, lengths) in flavours.items()},
        "widths_um": {flavour: width for flavour, (_, width, _) in flavours.items()},
        "grid": grid,
        "id": {flavour: rounded(array) for flavour, array in current.items()},
        **{name: {flavour: rounded(array) for flavour, array in per_flavour.items()}
           for name, per_flavour in caps.items()},
    }


def inputs(kit, corner, limits):
    return models.model_files(kit, corner["process"]) + [Path(limits)] + SOURCES


def fresh(output, sources):
    """True when output exists and is newer than every source. A missing source is an error."""
    newest = 0.0
    for path in sources:
        if not Path(path).is_file():
            raise DeviceError(f"input {path} is missing")
        newest = max(newest, Path(path).stat().st_mtime)
    return Path(output).is_file() and Path(output).stat().st_mtime > newest


def build_corner(kit, corner, out, force=False, version=None, limits=None):
    started = time.monotonic()
    limits = limits or models.SIGNOFF / f"vco_quantizer_{kit.name}.limits.toml"
    folder = Path(out) / kit.name / "devices"
    output = folder / f"{corner['name']}.json"
    if not force and fresh(output, inputs(kit, corner, limits)):
        return output, None

    # A table that is out of date must not outlive a failed rebuild
    output.unlink(missing_ok=True)
    grid = grids(corner)
    run_folder = folder / corner["name"]
    run(run_folder, deck(kit, corner, grid), models.spiceinit(kit))
    current, caps = parse(kit, grid, read_raw(run_folder / "dc.raw"), read_raw(run_folder / "ac.raw"),
                          float(corner["temp"]))
    written = table(kit, corner, grid, current, caps, version or ngspice_version())

    partial = output.with_suffix(".json.partial")
    partial.write_text(json.dumps(written, separators=(",", ":")))
    partial.replace(output)
    return output, time.monotonic() - started


def build(kit_name, out="build", jobs=None, force=False, names=None, report=print):
    """Builds the tables of one kit. Returns the number of corners that failed."""
    kit = kits.get(kit_name)
    limits = models.SIGNOFF / f"vco_quantizer_{kit_name}.limits.toml"
    selected = models.corners(kit_name, limits)
    if names:
        known = {corner["name"] for corner in selected}
        unknown = [name for name in names if name not in known]
        if unknown:
            raise KitError(f"{kit_name}: unknown corner {', '.join(unknown)} (known: {', '.join(sorted(known))})")
        selected = [corner for corner in selected if corner["name"] in names]
    version = ngspice_version()

    def one(corner):
        try:
            output, seconds = build_corner(kit, corner, out, force, version, limits)
        except (DeviceError, KitError, OSError) as error:
            return corner["name"], None, None, error
        return corner["name"], output, seconds, None

    failed = 0
    with ThreadPoolExecutor(max_workers=max(1, jobs or os.cpu_count() or 1)) as pool:
        for name, output, seconds, error in pool.map(one, selected):
            if error:
                failed += 1
                report(f"{kit_name} {name:<8} FAILED: {error}")
            elif seconds is None:
                report(f"{kit_name} {name:<8} up to date ({output})")
            else:
                report(f"{kit_name} {name:<8} {seconds:6.1f} s ({output})")
    return failed
