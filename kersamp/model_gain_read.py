"""CMS gain at M = 64 from one transistor read of a 200-electron packet (benches/model_gain.sp)."""

import math
import os
import re
import sys
from pathlib import Path

from kersamp import cpu, read_measure, waves
from kersamp.noise_bench import FD_MODEL, ROOT, BenchError, c1_plates, printed_values, run_ngspice, settings

DECK = ROOT / "benches" / "model_gain.sp"
CELLS = ("pixel_sf", "column_load", "bias_gen", "preamp", "int_core", "hold")
SAMPLES = 64
PRINTED = ("samples", "column_step_mv", "output_step_mv", "fd_step_mv", "gain")
PHASES_FILE = "phases.dat"
PHASES = ("time", "phi_1", "phi_1d", "phi_2", "phi_2d", "hold_rst", "hold_sig")
# every slot of both frames, sample 0 included
SLOTS = 2 * (SAMPLES + 1)

# 200 electrons move the column by about 10 mV
MIN_COLUMN_STEP_MV = 1.0
FOLLOWER_GAIN = (0.5, 1.0)
# the deck prints with at least seven digits
PRINTED_GAIN_TOLERANCE = 1e-5

CELL_INCLUDE = re.compile(r"^\.include\s+\.\./cells/(\w+)\.spice\s*$", re.I)
FD_INCLUDE = re.compile(r"^\.include\s+fd_model\.spice\s*$", re.I)


def fill_deck(env, text=None):
    """The deck with the run's header and cells in place of its own cells, vdd and vddl set."""
    text = DECK.read_text() if text is None else text
    lines, cells, fd_model = [], [], False
    for line in text.splitlines():
        cell = CELL_INCLUDE.match(line)
        if cell:
            if not cells:
                lines += [
                    f".include {env['SIGNOFF_HEADER']}",
                    f".include {env['SIGNOFF_NETLIST']}",
                    f".param vdd={env['SIGNOFF_VDD']:g} vddl={env['SIGNOFF_VDDL']:g}",
                ]
            cells.append(cell.group(1))
        elif FD_INCLUDE.match(line):
            lines.append(f".include {FD_MODEL}")
            fd_model = True
        else:
            lines.append(line)
    if sorted(cells) != sorted(CELLS):
        raise BenchError(f"the deck includes the cells {cells}, expected {list(CELLS)}")
    if not fd_model:
        raise BenchError("the deck does not include the FD model")

    # the deck names C1's plates as in the extracted core
    filled = "\n".join(lines) + "\n"
    plates = c1_plates(env["SIGNOFF_NETLIST"])
    return filled.replace("xint.xnet_c1l", plates[0]).replace("xint.xnet_c1r", plates[1])


def figures(values):
    """Gain and steps from the deck's printed values, checked."""
    missing = [name for name in PRINTED if name not in values]
    if missing:
        raise BenchError(f"the deck printed no {', '.join(missing)}")
    for name in PRINTED:
        if not math.isfinite(values[name]):
            raise BenchError(f"{name} is not finite: {values[name]}")
    if values["samples"] != SAMPLES:
        raise BenchError(f"{values['samples']:g} samples a frame were read, expected {SAMPLES}")

    column = values["column_step_mv"]
    output = values["output_step_mv"]
    if column < MIN_COLUMN_STEP_MV:
        raise BenchError(f"the column step is {column:.4g} mV: no packet arrived")
    follower = column / values["fd_step_mv"] if values["fd_step_mv"] > 0 else 0.0
    if not FOLLOWER_GAIN[0] < follower < FOLLOWER_GAIN[1]:
        raise BenchError(f"column step over FD step is {follower:.4g}, outside {FOLLOWER_GAIN}")
    gain = output / column
    if gain <= 0:
        raise BenchError(f"the output step ({output:.4g} mV) has the wrong sign")
    if abs(values["gain"] - gain) > PRINTED_GAIN_TOLERANCE * gain:
        raise BenchError(f"the deck's gain {values['gain']:.7g} differs from the steps' {gain:.7g}")
    return {"gain": gain, "column_step_mv": column, "output_step_mv": output}


def read_output(text):
    """Gain and steps from the deck's printed output."""
    try:
        values = printed_values(text)
    except ValueError as error:
        raise BenchError(f"unreadable number in the deck's output ({error})") from None
    return figures(values)


def schedule(path, vdd):
    """Slot count and worst departure in ps of the phases that the deck wrote, against the sequencer's schedule."""
    try:
        table = waves.read_table(path, PHASES)
        slots, worst = read_measure.schedule(table, vdd / 2)
    except waves.MeasureError as error:
        raise BenchError(f"schedule: {error}") from None
    if slots != SLOTS:
        raise BenchError(f"schedule: {slots} sample slots, expected {SLOTS}")
    return {"schedule_slots": slots, "schedule_error_ps": worst * 1e12}


def transistor_read(env):
    """One M = 64 read at the command bench's corner; the gain, steps and schedule figures."""
    env = settings(env)
    try:
        values = run_ngspice(fill_deck(env), "model_gain", env["SIGNOFF_DIR"])
    except ValueError as error:
        raise BenchError(f"unreadable number in the deck's output ({error})") from None
    result = figures(values)
    result.update(schedule(Path(env["SIGNOFF_DIR"]) / PHASES_FILE, env["SIGNOFF_VDD"]))
    return result


def main():
    try:
        result = transistor_read(os.environ)
    except BenchError as error:
        print(f"model_gain_read: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.7g}")
    cpu.report()
    return 0


if __name__ == "__main__":
    sys.exit(main())
