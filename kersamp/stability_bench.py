"""Loop gain of both OTAs (benches/stability.sp) on the preamp and integrator core as the channel simulates them."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

from kersamp import cpu

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "stability.sp"
SCHEMATICS = {cell: ROOT / "cells" / f"{cell}.spice" for cell in ("preamp", "int_core")}
HAND_CELLS = [ROOT / "cells" / f"{cell}.spice" for cell in ("preamp", "int_core", "hold")]


class Loop(NamedTuple):
    """Where a cell's loop is broken: the gate of its OTA's inverting input moves from network_side to ota_side."""
    cell: str
    ota: str
    network_side: str
    ota_side: str
    probed: str
    start: dict


# The deck can't set starting points on these nets of an OTA itself, because the schematic names them
# xota.NET and the extraction xota_NET, and a .nodeset on a missing net with a {vdd-...} value stops
# ngspice. The probed cell sets each from the deck's parameter pre_NET or int_NET.
OTA_START = ("tail", "x1", "x2", "x16", "vcn", "vcp", "m1", "y1", "y2", "y12", "y14")

PREAMP = Loop("preamp", "preamp_ota", "inn", "inn_ota", "preamp_probed",
              {net: f"pre_{net}" for net in OTA_START})
INTEGRATOR = Loop("int_core", "integrator_ota", "vg", "vg_ota", "int_core_probed",
                  {net: f"int_{net}" for net in OTA_START})
LOOPS = (PREAMP, INTEGRATOR)

CORNER_FILE = "stability_corner.spice"
CELLS_FILE = "stability_cells.spice"
RUN_DECK = "stability.sp"
RUN_LOG = "stability.log"
ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")

# four preamp phases, and six integrator phases at each of the 16 codes
FIGURES = {
    "out_preamp_dc_v": 100,
    "out_integrator_dc_v": 100,
    "pm_preamp_deg": 4,
    "ugf_preamp_mhz": 4,
    "pm_integrator_deg": 96,
    "ugf_integrator_mhz": 96,
}

# extraction and LVS agree on sizes within 1%
SIZE_TOLERANCE = 0.01

MOS_MODEL = re.compile(r"^sg13_(hv|lv)_[np]mos$")
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
SUMMARY_LINE = re.compile(r"^(preamp|integrator) \w+.*: loop gain ")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# tt as signoff's header gives it, for runs by hand
HAND_HEADER = """* tt, for a run by hand
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerMOShv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.lib {models}/cornerHBT.lib hbt_typ
.lib {models}/cornerDIO.lib dio_tt
.option seed=1 reltol=1e-4 method=gear
.temp 27
.param vdd=3.3
.param vddl=1.2
"""
HAND_OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class ProbeError(Exception):
    pass


# Netlist reading

def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise ProbeError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def logical_lines(text):
    """Lines with comments dropped and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"(^|\s)[$;].*$", "", raw).rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ProbeError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def subcircuits(text):
    """{name: (ports, body lines)} of the top-level subcircuits."""
    found = {}
    current = None
    depth = 0
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            depth += 1
            if depth == 1:
                if len(words) < 2:
                    raise ProbeError(f"subcircuit without a name: {line!r}")
                name = words[1]
                ports = [word for word in words[2:] if "=" not in word]
                current = (ports, [])
                if name in found:
                    raise ProbeError(f"subcircuit {name} is defined twice")
                found[name] = current
                continue
        elif words[0] == ".ends":
            depth -= 1
            if depth < 0:
                raise ProbeError(".ends without .subckt")
            if depth == 0:
                current = None
                continue
        if current is not None:
            current[1].append(line)
    if depth != 0:
        raise ProbeError("a subcircuit has no .ends")
    return found


def element(line):
    """(name, nodes, model, parameters) of an instance line; None for other lines."""
    words = re.sub(r"\s*=\s*", "=", line).split()
    name = words[0].lower()
    if name[0] not in "xm":
        return None
    positional = []
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            parameters[key.lower()] = value
        elif parameters:
            raise ProbeError(f"node after a parameter in {line!r}")
        else:
            positional.append(word.lower())
    if name[0] == "m":
        if len(positional) < 5:
            raise ProbeError(f"MOS line without four nodes and a model: {line!r}")
        return name, positional[:4], positional[4], parameters
    if len(positional) < 2:
        raise ProbeError(f"instance without nodes: {line!r}")
    return name, positional[:-1], positional[-1], parameters


def is_mos(parts):
    name, nodes, model, _ = parts
    return len(nodes) == 4 and (name[0] == "m" or bool(MOS_MODEL.match(model)))


def replace_node(line, index, new):
    """The instance line with its node at index renamed."""
    words = re.sub(r"\s*=\s*", "=", line).split()
    words[1 + index] = new
    return " ".join(words)


def fingers_and_width(parameters):
    copies = int(spice_number(parameters.get("m", "1")))
    return copies * int(spice_number(parameters.get("ng", "1"))), copies * spice_number(parameters["w"])


# The schematic's input device

def input_device(schematic_text, loop):
    """The OTA's instance name, and fingers, total width, length and model of its devices gated by the network side."""
    cells = subcircuits(schematic_text)
    for name in (loop.cell, loop.ota):
        if name not in cells:
            raise ProbeError(f"the schematic has no subcircuit {name}")
    otas = [parts for parts in map(element, cells[loop.cell][1]) if parts and parts[2] == loop.ota]
    if len(otas) != 1:
        raise ProbeError(f"the schematic's {loop.cell} holds {len(otas)} instances of {loop.ota}, not one")
    nodes = otas[0][1]
    ota_ports = cells[loop.ota][0]
    if nodes.count(loop.network_side) != 1 or len(nodes) != len(ota_ports):
        raise ProbeError(f"the schematic's {loop.ota} instance does not take {loop.network_side} on exactly one port")
    port = ota_ports[nodes.index(loop.network_side)]

    devices = [parts for parts in map(element, cells[loop.ota][1]) if parts and is_mos(parts) and parts[1][1] == port]
    if not devices:
        raise ProbeError(f"no device of the schematic's {loop.ota} has its gate on {port}")
    fingers = 0
    width = 0.0
    lengths = set()
    models = set()
    for _, _, model, parameters in devices:
        if "w" not in parameters or "l" not in parameters:
            raise ProbeError(f"an input device of the schematic has no w or l: {parameters}")
        count, total = fingers_and_width(parameters)
        fingers += count
        width += total
        lengths.add(spice_number(parameters["l"]))
        models.add(model)
    if len(lengths) != 1 or len(models) != 1:
        raise ProbeError("the schematic's input devices differ in length or model")
    return {"instance": otas[0][0], "fingers": fingers, "width": width, "length": lengths.pop(),
            "model": models.pop()}


# The probed cell

def check_fingers(found, expected, loop):
    """Every MOS on the network side must be made of fingers of the input device, and together they must be all of it.

    Magic's extraction gives each finger a device of its own, a merged extraction one device with ng fingers.
    """
    net = loop.network_side
    finger = expected["width"] / expected["fingers"]
    listing = ", ".join(f"{name} (w={parameters.get('w')}, ng={parameters.get('ng', '1')}, "
                        f"l={parameters.get('l')}, {model})" for name, _, model, parameters in found)
    if not found:
        raise ProbeError(f"no MOS of {loop.cell} has its gate on {net}")
    fingers = 0
    width = 0.0
    for name, _, model, parameters in found:
        if "w" not in parameters or "l" not in parameters:
            raise ProbeError(f"{name} on {net} has no w or l")
        count, total = fingers_and_width(parameters)
        length = spice_number(parameters["l"])
        fits = count >= 1 and model == expected["model"] \
            and math.isclose(length, expected["length"], rel_tol=SIZE_TOLERANCE) \
            and math.isclose(total / count, finger, rel_tol=SIZE_TOLERANCE)
        if not fits:
            raise ProbeError(f"{name} on {net} is not made of fingers of the input device "
                             f"(w={finger * 1e6:.4g}u each, l={expected['length'] * 1e6:.4g}u, "
                             f"{expected['model']}): {listing}")
        fingers += count
        width += total
    if fingers != expected["fingers"] or not math.isclose(width, expected["width"], rel_tol=SIZE_TOLERANCE):
        raise ProbeError(f"the devices on {net} have {fingers} fingers, {width * 1e6:.4g}u in all, "
                         f"not the input device's {expected['fingers']}, {expected['width'] * 1e6:.4g}u: {listing}")


def probe_cell(netlist_text, schematic_text, loop):
    """The probed copy of loop.cell: the OTA's input gate on a port of its own, ota_side, and network_side a port."""
    cells = subcircuits(netlist_text)
    if loop.cell not in cells:
        raise ProbeError(f"the netlist has no subcircuit {loop.cell}")
    ports, body = cells[loop.cell]
    for net in (loop.network_side, loop.ota_side):
        if net in ports:
            raise ProbeError(f"{loop.cell} already has a port {net}")
    words = [word for line in body for word in line.lower().split()[1:] if "=" not in word]
    if loop.ota_side in words:
        raise ProbeError(f"{loop.cell} already has a net {loop.ota_side}")
    if loop.network_side not in words:
        raise ProbeError(f"no device of {loop.cell} connects to {loop.network_side}")
    parsed = [element(line) for line in body]

    otas = [index for index, parts in enumerate(parsed) if parts and parts[2] == loop.ota]
    gates = [index for index, parts in enumerate(parsed)
             if parts and is_mos(parts) and parts[1][1] == loop.network_side]
    lines = list(body)
    if otas:
        # schematic: the OTA instance's node on the network side moves
        if len(otas) != 1:
            raise ProbeError(f"{loop.cell} holds {len(otas)} instances of {loop.ota}, not one")
        if gates:
            raise ProbeError(f"{loop.cell} has devices besides {loop.ota} with their gate on {loop.network_side}")
        if loop.ota not in cells:
            raise ProbeError(f"the netlist has {loop.cell} but not {loop.ota}")
        index = otas[0]
        nodes = parsed[index][1]
        if nodes.count(loop.network_side) != 1:
            raise ProbeError(f"the {loop.ota} instance does not take {loop.network_side} on exactly one port")
        lines[index] = replace_node(body[index], nodes.index(loop.network_side), loop.ota_side)
        ota_nets = {word for line in cells[loop.ota][1] for word in line.lower().split()[1:] if "=" not in word}
        start = {net: f"{parsed[index][0]}.{net}" for net in loop.start if net in ota_nets}
    else:
        # extracted: the gate of every finger on the network side moves
        expected = input_device(schematic_text, loop)
        check_fingers([parsed[index] for index in gates], expected, loop)
        for index in gates:
            lines[index] = replace_node(body[index], 1, loop.ota_side)
        flat_names = {net: f"{expected['instance']}_{net}" for net in loop.start}
        start = {net: name for net, name in flat_names.items() if name in words}
    missing = [net for net in loop.start if net not in start]
    if missing:
        raise ProbeError(f"the OTA in {loop.cell} has no net {', '.join(missing)}")

    header = f".subckt {loop.probed} {' '.join(ports)} {loop.network_side} {loop.ota_side}"
    nodeset = ".nodeset " + " ".join(f"v({name})={{{loop.start[net]}}}" for net, name in start.items())
    return "\n".join([header, *lines, nodeset, f".ends {loop.probed}", ""])


# Runs

def write_inputs(folder, corner_text, includes, netlist_text, schematic_texts):
    """The corner and the cells that the deck includes. schematic_texts gives each probed cell's schematic."""
    folder = Path(folder)
    probed = [probe_cell(netlist_text, schematic_texts[loop.cell], loop) for loop in LOOPS]
    (folder / CORNER_FILE).write_text(corner_text)
    cells = [f".include {path}" for path in includes]
    (folder / CELLS_FILE).write_text("\n".join(["* the channel's cells, then the probed preamp and core", *cells, "",
                                                *probed]))


def figures(text):
    """The deck's figure and summary lines. Each figure must come as often as the deck prints it, and be finite."""
    kept = []
    counts = {name: 0 for name in FIGURES}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in FIGURES:
            try:
                value = float(match.group(2))
            except ValueError:
                raise ProbeError(f"not a number: {line.strip()!r}") from None
            if not math.isfinite(value):
                raise ProbeError(f"not finite: {line.strip()!r}")
            counts[match.group(1)] += 1
            kept.append(line.strip())
        elif SUMMARY_LINE.match(line):
            kept.append(line.strip())
    short = [f"{name} ({count} of {FIGURES[name]})" for name, count in counts.items() if count != FIGURES[name]]
    if short:
        raise ProbeError(f"figures missing or extra: {', '.join(short)}")
    return kept


def run_deck(folder):
    folder = Path(folder)
    result = subprocess.run(["ngspice", "-b", RUN_DECK], cwd=folder, capture_output=True, text=True)
    (folder / RUN_LOG).write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if re.search(r"\berror\b", line, re.I) or line.startswith("stability:")]
    if result.returncode != 0 or errors:
        raise ProbeError(f"ngspice failed (exit {result.returncode}): {errors[:3]}; see {folder / RUN_LOG}")
    return figures(result.stdout)


def schematic_texts():
    return {cell: path.read_text() for cell, path in SCHEMATICS.items()}


def signoff_run(environ):
    missing = [name for name in ENVIRONMENT if not environ.get(name)]
    if missing:
        raise ProbeError(f"missing environment: {', '.join(missing)}")
    header, netlist = Path(environ["SIGNOFF_HEADER"]), Path(environ["SIGNOFF_NETLIST"])
    for path in (header, netlist, *SCHEMATICS.values(), DECK):
        if not path.is_file():
            raise ProbeError(f"no file {path}")
    folder = Path(environ["SIGNOFF_DIR"])
    corner = f"* {environ['SIGNOFF_CORNER']}\n.include {header}\n"
    write_inputs(folder, corner, [netlist], netlist.read_text(), schematic_texts())
    shutil.copyfile(DECK, folder / RUN_DECK)
    return run_deck(folder)


def hand_inputs(folder, environ):
    """Everything a run by hand at tt needs in folder, from the schematics."""
    pdk = environ.get("PDK_ROOT")
    if not pdk:
        raise ProbeError("PDK_ROOT is not set")
    kit = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    source = "\n".join(path.read_text() for path in HAND_CELLS)
    write_inputs(folder, HAND_HEADER.format(models=kit / "models"), HAND_CELLS, source, schematic_texts())

    # a run by hand has no signoff to load the kit's PSP
    osdi = [f"osdi {kit / 'osdi' / name}" for name in HAND_OSDI]
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", *osdi, ""]))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kersamp.stability_bench")
    parser.add_argument("--write", metavar="FOLDER",
                        help="only write the files for a run by hand at tt, from the schematics")
    args = parser.parse_args(argv)
    try:
        if args.write:
            hand_inputs(args.write, os.environ)
            print(f"cd {args.write} && ngspice {os.path.relpath(DECK, args.write)}")
            return 0
        lines = signoff_run(os.environ)
    except (ProbeError, OSError) as error:
        print(f"stability_bench: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    cpu.report()
    return 0


if __name__ == "__main__":
    sys.exit(main())
