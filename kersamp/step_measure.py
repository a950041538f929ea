"""Integrator step per sample against C1 / C2 = 1 / (1 + code), read where the phases are quiet."""

import argparse

import numpy as np

from .waves import MeasureError, command, corner_vdd, edges, level_at, read_table, run_folder, value_at

COLUMNS = ("time", "out", "pre", "vref", "phi_1d", "phi_2d", "phi_r")


def samples(table, threshold, lead):
    """(instant, output step, packet pre - vref) for every integrated sample.

    A sample is integrated when phi_1d falls with phi_r low. Its packet and the output before the transfer are read
    `lead` seconds before that fall, and the output after the transfer `lead` before the next fall of phi_2d.
    The edges kick out and pre for some ns, and in an extracted netlist by up to 1 mV at code 15, so no value is
    taken on an edge.
    """
    time = table["time"]
    taken = edges(time, table["phi_1d"], threshold, False)
    taken = taken[~level_at(time, table["phi_r"], taken, threshold)]
    ends = edges(time, table["phi_2d"], threshold, False)
    found = []
    for instant in taken:
        later = ends[ends > instant]
        if not len(later):
            continue
        start = instant - lead
        if start < time[0] or later[0] - lead < instant:
            raise MeasureError(f"a lead of {lead * 1e9:.3g} ns reaches past the sample at {instant * 1e6:.4g} us")
        packet = value_at(time, table["pre"], start) - value_at(time, table["vref"], start)
        step = value_at(time, table["out"], later[0] - lead) - value_at(time, table["out"], start)
        found.append((instant, step, packet))
    if not found:
        raise MeasureError("no integrated sample")
    return tuple(np.array(column) for column in zip(*found))


def step_errors(table, threshold, lead, codes, before, after):
    """Error of each code's step ratio in percent of C1 / C2.

    Each code has its own run of samples between two phi_r pulses. The first `before` samples see the pedestal and
    the last `after` the packet on top of it, so the pedestal, the offset and the switches' injection drop out.
    """
    instants, steps, packets = samples(table, threshold, lead)
    resets = edges(table["time"], table["phi_r"], threshold, False)
    if len(resets) != len(codes):
        raise MeasureError(f"{len(resets)} integrations, expected {len(codes)}")
    bounds = list(resets) + [np.inf]
    errors = {}
    for code, begin, end in zip(codes, bounds[:-1], bounds[1:]):
        chosen = (instants > begin) & (instants < end)
        step, packet = steps[chosen], packets[chosen]
        if len(step) < before + after:
            raise MeasureError(f"code {code}: {len(step)} samples, expected at least {before + after}")
        moved = np.mean(packet[-after:]) - np.mean(packet[:before])
        if abs(moved) < 1e-3:
            raise MeasureError(f"code {code}: the input moved by {moved * 1e3:.3g} mV, no packet arrived")
        ratio = (np.mean(step[-after:]) - np.mean(step[:before])) / moved
        errors[code] = (ratio * (1 + code) - 1) * 100
    return errors


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", default="step.dat")
    parser.add_argument("--codes", type=int, nargs="+", required=True)
    parser.add_argument("--before", type=int, default=1)
    parser.add_argument("--after", type=int, default=1)
    parser.add_argument("--lead-ns", type=float, default=31.25, help="reading ahead of each fall, two 64 MHz clocks")
    args = parser.parse_args(argv)
    vdd = corner_vdd()
    table = read_table(run_folder() / args.file, COLUMNS)
    errors = step_errors(table, vdd / 2, args.lead_ns * 1e-9, args.codes, args.before, args.after)
    for code, error in errors.items():
        print(f"step_error_code{code}_pct = {error:.6g}")
        print(f"step_error_pct = {error:.6g}")
    return 0


if __name__ == "__main__":
    command(main)
