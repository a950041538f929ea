"""Sequencer through the ORFS flow on ihp-sg13g2, timed at the slow and fast Liberty corners."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from kersamp import cpu

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "cms_sequencer"

CORNER_LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(ValueError):
    pass


def _single(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"expected one {what} line, found {len(found)}")
    return found[0]


def parse_timing(text):
    """Worst setup and hold slack (ns) from one corner's OpenSTA report."""
    unconstrained = re.search(r"There are (\d+) unconstrained endpoints", text)
    if unconstrained:
        raise ReportError(f"{unconstrained.group(1)} endpoints are not timed")
    slacks = {}
    for check, path_delay in (("setup", "max"), ("hold", "min")):
        value = float(_single(rf"^worst slack {path_delay}\s+({NUMBER})\s*$", text,
                              f"worst slack {path_delay}"))
        if not math.isfinite(value):
            raise ReportError(f"{check} slack is not a number")
        slacks[check] = value
    return slacks


def worst_over_corners(reports):
    """Worst setup and hold slack over the corners, from {corner: report text}."""
    missing = sorted(set(CORNER_LIBS) - set(reports))
    if missing:
        raise ReportError(f"no timing report for {', '.join(missing)}")
    slacks = [parse_timing(text) for text in reports.values()]
    return min(s["setup"] for s in slacks), min(s["hold"] for s in slacks)


def parse_route_check(drc_text, log_text):
    """DRC markers of check_drc plus antenna nets of check_antennas."""
    drc = len(re.findall(r"^violation type:", drc_text, re.MULTILINE))
    if drc == 0 and drc_text.strip():
        raise ReportError("DRC report is not empty but lists no violation")
    antenna = int(_single(r"\[INFO ANT-0002\] Found (\d+) net violations", log_text,
                          "antenna net count"))
    return drc + antenna


# Sequencer outputs in the final netlist

CELL = re.compile(r'\bcell\s*\(\s*"?(\w+)"?\s*\)\s*\{')
PIN = re.compile(r'\bpin\s*\(\s*"?(\w+)"?\s*\)\s*\{')
STATE = re.compile(r'\b(ff|latch)\s*\(\s*"?(\w+)"?\s*,\s*"?(\w+)"?\s*\)')
TOKEN = re.compile(r"\\\S+|[A-Za-z_][\w$]*|\d+'[bBhHdDoO][0-9a-fA-FxXzZ_]+|\d+|[()\[\]{},;.=:]|\S")


class NetlistError(ReportError):
    pass


def read_liberty(text):
    """{cell: (kind, {output pin: function}, [input pins], state variables)}, kind "flop", "latch" or "logic"."""
    starts = list(CELL.finditer(text))
    cells = {}
    for number, start in enumerate(starts):
        end = starts[number + 1].start() if number + 1 < len(starts) else len(text)
        body = text[start.end():end]
        state = STATE.search(body)
        pins = list(PIN.finditer(body))
        outputs, inputs = {}, []
        for index, pin in enumerate(pins):
            chunk = body[pin.end():pins[index + 1].start() if index + 1 < len(pins) else len(body)]
            direction = re.search(r'\bdirection\s*:\s*"?(\w+)"?', chunk)
            if direction is None:
                raise NetlistError(f"Liberty pin {start.group(1)}/{pin.group(1)} has no direction")
            if pin.group(1) in outputs or pin.group(1) in inputs:
                continue
            if direction.group(1) == "input":
                inputs.append(pin.group(1))
            else:
                function = re.search(r'\bfunction\s*:\s*"([^"]*)"', chunk)
                outputs[pin.group(1)] = re.sub(r"\s", "", function.group(1)) if function else ""
        kind = {"ff": "flop", "latch": "latch"}[state.group(1)] if state else "logic"
        cells[start.group(1)] = (kind, outputs, inputs, state.group(2, 3) if state else ())
    if not cells:
        raise NetlistError("the Liberty file holds no cell")
    return cells


def _bits(name, ranges):
    if name not in ranges:
        return [name]
    msb, lsb = ranges[name]
    step = -1 if msb >= lsb else 1
    return [f"{name}[{index}]" for index in range(msb, lsb + step, step)]


def _expression(tokens, ranges):
    """Bits of one connection: a net, a bit of a bus, a whole bus, a constant or a concatenation."""
    if not tokens:
        return []
    if tokens[0] == "{" and tokens[-1] == "}":
        bits, depth, part = [], 0, []
        for token in tokens[1:-1]:
            depth += {"{": 1, "}": -1}.get(token, 0)
            if token == "," and depth == 0:
                bits += _expression(part, ranges)
                part = []
            else:
                part.append(token)
        return bits + _expression(part, ranges)
    if re.fullmatch(r"\d+'[bB][01xXzZ_]+", tokens[0]) and len(tokens) == 1:
        digits = tokens[0].split("'")[1][1:].replace("_", "")
        return [f"1'b{digit}" for digit in digits]
    name = tokens[0]
    if not re.fullmatch(r"\\\S+|[A-Za-z_][\w$]*", name):
        raise NetlistError(f"unreadable connection {' '.join(tokens)}")
    if len(tokens) == 1:
        return _bits(name, ranges)
    if len(tokens) == 4 and tokens[1] == "[" and tokens[2].isdigit() and tokens[3] == "]":
        return [f"{name}[{tokens[2]}]"]
    raise NetlistError(f"unreadable connection {' '.join(tokens)}")


def read_netlist(text):
    """Output port bits, the instances as (cell, name, {pin: net}), and the nets' drivers so far.

    A driver is ("input", port), ("assign", net) or ("constant", value); the cells' own come later.
    """
    text = re.sub(r"//[^\n]*|/\*.*?\*/|\(\*.*?\*\)", " ", text, flags=re.S)
    starts, ends = list(re.finditer(r"\bmodule\b", text)), list(re.finditer(r"\bendmodule\b", text))
    if len(starts) != 1 or len(ends) != 1:
        raise NetlistError("the netlist must hold exactly one module")
    body = text[starts[0].start():ends[0].start()]
    statements = [TOKEN.findall(statement) for statement in body.split(";")]
    if statements[-1]:
        raise NetlistError(f"the netlist ends in an unfinished statement: {' '.join(statements[-1][:8])}")

    header = statements[0]
    if len(header) < 4 or header[2] != "(" or header[-1] != ")":
        raise NetlistError(f"unreadable module header {' '.join(header[:8])}")
    ports = set(header[3:-1:2])

    ranges, directions, connections, assigns = {}, {}, [], []
    for tokens in statements[1:-1]:
        if not tokens:
            continue
        keyword = tokens[0]
        if keyword in ("input", "output", "inout", "wire"):
            names = tokens[1:]
            if names[:1] == ["["]:
                if len(names) < 5 or names[4] != "]":
                    raise NetlistError(f"unreadable range in {' '.join(tokens)}")
                width = (int(names[1]), int(names[3]))
                names = names[5:]
            else:
                width = None
            for name in names[::2]:
                if width:
                    ranges[name] = width
                if keyword != "wire":
                    directions[name] = keyword
            if names[1::2] != [","] * (len(names) // 2):
                raise NetlistError(f"unreadable declaration {' '.join(tokens)}")
        elif keyword == "assign":
            if "=" not in tokens:
                raise NetlistError(f"unreadable assign {' '.join(tokens)}")
            equals = tokens.index("=")
            assigns.append((tokens[1:equals], tokens[equals + 1:]))
        else:
            if len(tokens) < 4 or tokens[2] != "(" or tokens[-1] != ")":
                raise NetlistError(f"unreadable statement {' '.join(tokens[:8])}")
            arguments, pins, index = tokens[3:-1], {}, 0
            while index < len(arguments):
                if arguments[index] == ",":
                    index += 1
                    continue
                if arguments[index:index + 1] != ["."] or arguments[index + 2:index + 3] != ["("]:
                    raise NetlistError(f"{tokens[1]} is not connected by pin names")
                depth = 0
                for end in range(index + 2, len(arguments)):
                    depth += {"(": 1, ")": -1}.get(arguments[end], 0)
                    if depth == 0:
                        break
                if depth != 0 or arguments[index + 1] in pins:
                    raise NetlistError(f"unreadable pin {arguments[index + 1]} of {tokens[1]}")
                pins[arguments[index + 1]] = arguments[index + 3:end]
                index = end + 1
            connections.append((tokens[0], tokens[1], pins))

    drivers = {}
    for port, direction in directions.items():
        if direction == "input":
            for bit in _bits(port, ranges):
                drivers.setdefault(bit, []).append(("input", port))
    for left, right in assigns:
        left_bits, right_bits = _expression(left, ranges), _expression(right, ranges)
        if len(left_bits) != len(right_bits) or not left_bits:
            raise NetlistError(f"assign of {len(right_bits)} bits to {len(left_bits)}")
        for bit, source in zip(left_bits, right_bits):
            driver = ("constant", source) if source.startswith("1'b") else ("assign", source)
            drivers.setdefault(bit, []).append(driver)
    instances = []
    for cell, instance, pins in connections:
        nets = {}
        for pin, tokens in pins.items():
            bits = _expression(tokens, ranges)
            if len(bits) > 1:
                raise NetlistError(f"{instance}.{pin} takes {len(bits)} bits")
            if bits:
                nets[pin] = bits[0]
        instances.append((cell, instance, nets))
    if ports != set(directions):
        raise NetlistError(f"ports without a direction or directions without a port: {sorted(ports ^ set(directions))}")
    outputs = [bit for port, direction in directions.items() if direction == "output" for bit in _bits(port, ranges)]
    if not outputs:
        raise NetlistError("the netlist has no output port")
    return outputs, instances, drivers


def outputs_not_from_flop(netlist_text, liberty_text):
    """{output bit: what drives it} for every output that does not come straight from a flip-flop.

    Straight means from a flip-flop's Q (or Q_N) through nothing but buffers and delay cells, which
    the flow adds at ports and for hold. An inverter or any other gate between them counts against
    the output, and so does a latch, a tie cell or an input port.
    """
    cells = read_liberty(liberty_text)
    outputs, instances, drivers = read_netlist(netlist_text)
    for cell, instance, nets in instances:
        if cell not in cells:
            raise NetlistError(f"{instance} is a {cell}, which the Liberty file does not hold")
        _, cell_outputs, inputs, _ = cells[cell]
        for pin, net in nets.items():
            if pin not in cell_outputs and pin not in inputs:
                raise NetlistError(f"{instance} connects {pin}, which {cell} does not have")
            if pin in cell_outputs:
                drivers.setdefault(net, []).append(("cell", instance, cell, pin, nets))

    offending = {}
    for bit in outputs:
        net, seen = bit, set()
        while True:
            if net in seen:
                raise NetlistError(f"output {bit} runs into a loop at {net}")
            seen.add(net)
            found = drivers.get(net, [])
            if len(found) != 1:
                raise NetlistError(f"output {bit} can't be traced: net {net} has {len(found)} drivers")
            driver = found[0]
            if driver[0] == "assign":
                net = driver[1]
                continue
            if driver[0] != "cell":
                offending[bit] = f"{driver[0]} {driver[1]}"
                break
            _, instance, cell, pin, nets = driver
            kind, cell_outputs, inputs, state = cells[cell]
            if kind == "flop" and cell_outputs[pin] in state:
                break
            if kind == "logic" and len(inputs) == 1 and len(cell_outputs) == 1 and cell_outputs[pin] == inputs[0]:
                if inputs[0] not in nets:
                    raise NetlistError(f"output {bit} can't be traced: {instance}.{inputs[0]} is open")
                net = nets[inputs[0]]
                continue
            offending[bit] = f"{instance} ({cell})"
            break
    return offending


def run(command, log, env):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=WORK, env=env, stdout=stream,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise SystemExit(f"{' '.join(map(str, command[:2]))} failed ({result.returncode}), see {log}")
    return Path(log).read_text(errors="replace")


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise SystemExit("FLOW_HOME is not set")
    platform_dir = Path(flow_home) / "platforms" / PLATFORM

    # Start clean, so that nothing stale is timed
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(WORK / folder, ignore_errors=True)
    WORK.mkdir(parents=True, exist_ok=True)

    # Yosys's abc can hang with a long TMPDIR
    env = dict(os.environ, TMPDIR="/tmp")
    log_dir = WORK / "logs" / PLATFORM / DESIGN / "base"
    results = WORK / "results" / PLATFORM / DESIGN / "base"

    # RTL to the routed, extracted design (6_final.odb and .spef, no GDS)
    run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={FLOW / 'config.mk'}",
         f"WORK_HOME={WORK}", str(log_dir / "6_report.log")],
        WORK / "flow.log", env)

    # Each corner in a session of its own
    openroad = ["openroad", "-exit", "-no_init", "-no_splash"]
    reports = {}
    for corner, lib in CORNER_LIBS.items():
        corner_env = dict(env, KERSAMP_LIB=str(platform_dir / "lib" / lib),
                          KERSAMP_RESULTS=str(results), KERSAMP_SDC=str(FLOW / "constraint.sdc"))
        reports[corner] = run(openroad + [str(FLOW / "sta_corner.tcl")],
                              WORK / f"sta_{corner}.log", corner_env)

    drc_file = WORK / "route_drc.rpt"
    drc_file.unlink(missing_ok=True)
    check_env = dict(env, KERSAMP_RESULTS=str(results), KERSAMP_DRC_FILE=str(drc_file))
    check_log = run(openroad + [str(FLOW / "route_check.tcl")], WORK / "route_check.log", check_env)
    if not drc_file.exists():
        raise SystemExit(f"check_drc wrote no {drc_file}")

    setup, hold = worst_over_corners(reports)
    violations = parse_route_check(drc_file.read_text(), check_log)
    netlist = results / "6_final.v"
    if not netlist.is_file():
        raise SystemExit(f"the flow wrote no {netlist}")
    try:
        offending = outputs_not_from_flop(netlist.read_text(),
                                          (platform_dir / "lib" / CORNER_LIBS["slow"]).read_text())
    except ReportError as error:
        raise SystemExit(f"{netlist}: {error}") from None
    for bit, driver in offending.items():
        print(f"output {bit} is driven by {driver}, not by a flip-flop", file=sys.stderr)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    print(f"outputs_not_from_flop = {len(offending)}")
    cpu.report()


if __name__ == "__main__":
    main()
