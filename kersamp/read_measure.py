"""Figures of a read bench: its schedule, CMS gain, hold flatness, FD droop, read time and power."""

import argparse

import numpy as np

from .waves import MeasureError, command, corner_vdd, edges, level_at, read_table, run_folder, value_at

ELECTRON_UV = 60.0
SETTLE_AFTER_EDGE = 200e-9
FD_SETTLE = 500e-9
QUIET_BEFORE_SAMPLE = 3 * 15.625e-9
CALIBRATION_LEAD = 50e-9
NOMINAL_CMS_GAIN = 16.0
CLOCK = 15.625e-9

# The column is read at clock 13 of a sample, two clocks before phi_1d falls. C1's charge is
# frozen when phi_1 opens at clock 14, and every phase edge kicks the column for some tens of ns,
# so an instant on an edge depends on where the solver put its points.
COLUMN_CLOCK = 13
PHI_1D_FALL_CLOCK = 15

COLUMNS = ("time", "col", "fd", "start", "tx", "phi_1", "phi_1d", "phi_2", "phi_2d", "phi_r", "hold_rst", "hold_sig",
           "vh_rst", "vh_sig", "power")

# The sequencer's schedule: the first and last clock of each phase in a 32-clock sample slot, and the
# hold strobe's clocks in its 16-clock slot. A lost or extra clock moves an edge by a whole clock, and
# the drivers' rise and fall delays differ by far less than a quarter of one.
SLOT_PHASES = {"phi_1": (1, 13), "phi_1d": (1, 14), "phi_2": (17, 29), "phi_2d": (17, 30)}
SLOT_CLOCKS = 32
HOLD_CLOCKS = 14
FRAME_GAP_CLOCKS = 48
SCHEDULE_TOLERANCE = CLOCK / 4


def pulses(time, wave, threshold, name):
    """Rise and fall times of every high pulse of a phase, which starts and ends the run low."""
    rises = edges(time, wave, threshold, True)
    falls = edges(time, wave, threshold, False)
    if len(rises) == 0 or len(rises) != len(falls) or not np.all(falls > rises) or not np.all(rises[1:] > falls[:-1]):
        raise MeasureError(f"{name}: {len(rises)} rises and {len(falls)} falls do not pair into pulses")
    return rises, falls


def schedule(table, threshold):
    """Every sample slot and hold strobe held against the sequencer's schedule.

    Each phase must be high for its number of clocks, phi_2 must rise 16 clocks after phi_1, and the slots
    of a frame must follow each other every 32 clocks. Returns the number of slots and the largest
    departure in seconds; a departure over a quarter clock fails the read.
    """
    time = table["time"]
    found = {name: pulses(time, table[name], threshold, name) for name in (*SLOT_PHASES, "hold_rst", "hold_sig")}
    slots = len(found["phi_1d"][0])
    checks = []
    for name, (first, last) in SLOT_PHASES.items():
        rises, falls = found[name]
        if len(rises) != slots:
            raise MeasureError(f"{name} has {len(rises)} pulses against {slots} of phi_1d")
        checks += [(f"{name} high", rise, (fall - rise) / CLOCK, last - first + 1) for rise, fall in zip(rises, falls)]
    for name in ("hold_rst", "hold_sig"):
        checks += [(f"{name} high", rise, (fall - rise) / CLOCK, HOLD_CLOCKS) for rise, fall in zip(*found[name])]
    phi_1, phi_2 = found["phi_1"][0], found["phi_2"][0]
    offset = SLOT_PHASES["phi_2"][0] - SLOT_PHASES["phi_1"][0]
    checks += [("phi_1 rise to phi_2 rise", rise, (later - rise) / CLOCK, offset) for rise, later in zip(phi_1, phi_2)]
    starts = found["phi_1d"][0]
    for rise, following in zip(starts, starts[1:]):
        gap = (following - rise) / CLOCK
        if gap < FRAME_GAP_CLOCKS:
            checks.append(("sample slot", rise, gap, SLOT_CLOCKS))
    what, instant, clocks, expected = max(checks, key=lambda check: abs(check[2] - check[3]))
    worst = abs(clocks - expected) * CLOCK
    if worst > SCHEDULE_TOLERANCE:
        raise MeasureError(f"{what} for {clocks:.2f} clocks at {instant * 1e6:.4f} us, where the sequencer gives {expected}")
    return slots, worst


def frames(table, m, threshold):
    """Each read's reset and signal sampling instants, and its hold edges.

    A read is a hold_rst strobe followed by a hold_sig strobe. Its integrated samples are the falls of phi_1d
    taken while phi_r is low: those before the hold_rst strobe belong to the reset frame, and those between
    the two strobes to the signal frame. A first read of one sample is the benches' warm-up read and is left out.
    """
    time = table["time"]
    rst_falls = edges(time, table["hold_rst"], threshold, False)
    sig_falls = edges(time, table["hold_sig"], threshold, False)
    rst_rises = edges(time, table["hold_rst"], threshold, True)
    sig_rises = edges(time, table["hold_sig"], threshold, True)
    if len(rst_falls) != len(sig_falls) or len(rst_falls) == 0 or len(rst_rises) != len(rst_falls) or len(sig_rises) != len(sig_falls):
        raise MeasureError(f"hold strobes: {len(rst_rises)} reset and {len(sig_rises)} signal")
    if not np.all(rst_falls < sig_rises) or not np.all(sig_falls[:-1] < rst_rises[1:]):
        raise MeasureError("hold strobes out of order")
    samples = edges(time, table["phi_1d"], threshold, False)
    integrated = samples[~level_at(time, table["phi_r"], samples, threshold)]
    phi_r_rises = edges(time, table["phi_r"], threshold, True)
    found = []
    for index, (rst_rise, rst_fall, sig_rise, sig_fall) in enumerate(zip(rst_rises, rst_falls, sig_rises, sig_falls)):
        begin = sig_falls[index - 1] if index else time[0]
        reset = integrated[(integrated > begin) & (integrated < rst_rise)]
        signal = integrated[(integrated > rst_fall) & (integrated < sig_rise)]
        if index == 0 and m != 1 and len(reset) == 1 and len(signal) == 1:
            continue
        if len(reset) != m or len(signal) != m:
            raise MeasureError(f"read {index + 1}: {len(reset)} reset and {len(signal)} signal samples, expected {m} each")
        after = phi_r_rises[phi_r_rises > sig_fall]
        if len(after) == 0:
            raise MeasureError(f"read {index + 1}: phi_r never rises after the signal hold")
        found.append({"reset": reset, "signal": signal, "hold_rst": rst_fall, "hold_sig": sig_fall, "phi_r": after[0]})
    return found


def column_instants(falls, clock=COLUMN_CLOCK):
    """Instants at the given clock of each sample, from its phi_1d fall."""
    return falls - (PHI_1D_FALL_CLOCK - clock) * CLOCK


def frame_step(time, wave, read, clock=COLUMN_CLOCK):
    """Mean over the reset frame's samples less the mean over the signal frame's."""
    reset = value_at(time, wave, column_instants(read["reset"], clock))
    signal = value_at(time, wave, column_instants(read["signal"], clock))
    return np.mean(reset) - np.mean(signal)


def measure(table, m, vdd):
    """Figures of a dark read followed by a packet read; the last two reads in the table are taken."""
    threshold = vdd / 2
    time = table["time"]
    reads = frames(table, m, threshold)
    if len(reads) < 2:
        raise MeasureError(f"{len(reads)} read in the run; a dark read and a packet read are needed")
    figures, steps = {}, []
    for read in reads[-2:]:
        col_step = frame_step(time, table["col"], read)
        col_step_early = frame_step(time, table["col"], read, COLUMN_CLOCK - 1)
        fd_step = frame_step(time, table["fd"], read)
        steps.append((col_step, col_step_early, fd_step, output_step(time, table, read)))
    (col_dark, early_dark, fd_dark, out_dark), (col_packet, early_packet, fd_packet, out_packet) = steps
    col_step, fd_step, out_step = col_packet - col_dark, fd_packet - fd_dark, out_packet - out_dark
    if abs(col_step) < 1e-6:
        raise MeasureError(f"the column moved by {col_step * 1e6:.3g} uV between the reads: no packet arrived")
    figures["cms_gain"] = out_step / col_step
    figures["cms_gain_clock12"] = out_step / (early_packet - early_dark)
    figures["col_step_mv"] = col_step * 1e3
    figures["out_step_mv"] = out_step * 1e3
    figures["fd_step_mv"] = fd_step * 1e3
    figures["sf_gain"] = col_step / fd_step
    figures["packet_e"] = fd_step * 1e6 / ELECTRON_UV
    figures["dark_out_mv"] = out_dark * 1e3

    figures.update(packet_figures(table, reads[-1], fd_packet, vdd))
    return figures


def schedule_figures(table, vdd):
    """The schedule check as figures, for every read post."""
    slots, worst = schedule(table, vdd / 2)
    return {"schedule_slots": slots, "schedule_error_ps": worst * 1e12}


def output_step(time, table, read):
    """vh_sig less vh_rst as the ADC sees them, after the phi_r edge that follows the signal hold."""
    adc = read["phi_r"] + SETTLE_AFTER_EDGE
    return value_at(time, table["vh_sig"], adc) - value_at(time, table["vh_rst"], adc)


def packet_figures(table, last, fd_packet, vdd):
    """Hold flatness, FD movement, read time and power of the read that carries the packet."""
    threshold = vdd / 2
    time = table["time"]
    figures = {}
    edge = last["phi_r"]
    before, after = value_at(time, table["vh_sig"], [edge, edge + SETTLE_AFTER_EDGE])
    figures["vh_sig_move_uv"] = abs(after - before) * 1e6

    tx_falls = edges(time, table["tx"], threshold * table["tx"].max() / vdd, False)
    tx_falls = tx_falls[(tx_falls > last["hold_rst"]) & (tx_falls < last["signal"][0])]
    if len(tx_falls) != 1:
        raise MeasureError(f"{len(tx_falls)} transfer pulses between the reset hold and the signal frame")
    # The column settles for a few of its time constants after the pulse, and the follower's gate capacitance
    # drags the FD with it, so the FD is read once that has died away. Every switching edge kicks the supply and
    # the preamplifier, and the FD follows for a few nanoseconds, so the last reading is taken three clocks
    # before the last signal sample, while the sampling switches rest.
    fd_transfer, fd_last = value_at(time, table["fd"], [tx_falls[0] + FD_SETTLE, last["signal"][-1] - QUIET_BEFORE_SAMPLE])
    figures["fd_move_pct"] = abs(fd_last - fd_transfer) / abs(fd_packet) * 100

    starts = edges(time, table["start"], threshold * table["start"].max() / vdd, True)
    starts = starts[starts < last["reset"][0]]
    if len(starts) == 0:
        raise MeasureError("no start edge before the last read")
    figures["read_time_us"] = (last["hold_sig"] - starts[-1]) * 1e6
    window = (time >= starts[-1]) & (time <= last["hold_sig"])
    figures["power_mw"] = np.trapezoid(table["power"][window], time[window]) / (time[window][-1] - time[window][0]) * 1e3
    return figures


def packet_read(table, m, vdd):
    """Figures of one packet read with no dark read: its time, the FD movement and the raw output step."""
    reads = frames(table, m, vdd / 2)
    if len(reads) != 1:
        raise MeasureError(f"{len(reads)} reads in the run; the bench makes one packet read")
    read = reads[0]
    time = table["time"]
    fd_packet = frame_step(time, table["fd"], read)
    if abs(fd_packet) < 1e-5:
        raise MeasureError("the FD moved by less than 10 uV: no packet arrived")
    figures = {
        "out_step_mv": output_step(time, table, read) * 1e3,
        "col_step_mv": frame_step(time, table["col"], read) * 1e3,
        "packet_e": fd_packet * 1e6 / ELECTRON_UV,
    }
    figures.update(packet_figures(table, read, fd_packet, vdd))
    return figures


def offset(table, m, vdd):
    """Offset of a zero-signal read, referred to the follower gate.

    A bench transfer after the read moves a packet onto the FD, which gives the follower's gain from this
    run's own devices. The CMS gain is taken as its nominal 16, which the gain rows hold within 2%.
    """
    threshold = vdd / 2
    time = table["time"]
    reads = frames(table, m, threshold)
    if len(reads) != 1:
        raise MeasureError(f"{len(reads)} reads in the run; the offset bench makes one")
    read = reads[0]
    level = threshold * table["tx"].max() / vdd
    rises = edges(time, table["tx"], level, True)
    falls = edges(time, table["tx"], level, False)
    rises, falls = rises[rises > read["hold_sig"]], falls[falls > read["hold_sig"]]
    if len(rises) != 1 or len(falls) != 1 or falls[0] < rises[0]:
        raise MeasureError(f"{len(rises)} calibration pulses after the read, expected one")
    before, after = rises[0] - CALIBRATION_LEAD, falls[0] + FD_SETTLE
    col_before, col_after = value_at(time, table["col"], [before, after])
    fd_before, fd_after = value_at(time, table["fd"], [before, after])
    if abs(fd_before - fd_after) < 1e-5:
        raise MeasureError("the calibration pulse moved no charge onto the FD")
    sf_gain = (col_before - col_after) / (fd_before - fd_after)
    dark_out = output_step(time, table, read)
    return {"offset_mv": dark_out / (NOMINAL_CMS_GAIN * sf_gain) * 1e3, "dark_out_mv": dark_out * 1e3, "sf_gain": sf_gain}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--m", type=int, required=True, help="samples a frame")
    parser.add_argument("--file", default="read.dat", help="wrdata file in SIGNOFF_DIR")
    parser.add_argument("--only", nargs="*", help="figures to print")
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--offset", action="store_true", help="one zero-signal read after a calibration transfer")
    mode.add_argument("--single", action="store_true", help="one packet read with no dark read")
    args = parser.parse_args(argv)
    vdd = corner_vdd()
    table = read_table(run_folder() / args.file, COLUMNS)
    figures = schedule_figures(table, vdd)
    if args.offset:
        figures.update(offset(table, args.m, vdd))
    elif args.single:
        figures.update(packet_read(table, args.m, vdd))
    else:
        figures.update(measure(table, args.m, vdd))
    for name, value in figures.items():
        if not args.only or name in args.only:
            print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    command(main)
