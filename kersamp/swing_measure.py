"""Integrator swing from a staircase of equal charge packets: the output range with flat step gain."""

import argparse

import numpy as np

from .waves import MeasureError, command, corner_vdd, edges, level_at, read_table, run_folder, value_at

COLUMNS = ("time", "out", "pre", "vref", "phi_1d", "phi_2d", "phi_r")
TOLERANCE = 0.01


def transfers(table, threshold):
    """(sampling instant, output before and after its transfer, packet pre - vref) for every integrated sample.

    A sample is taken when phi_1d falls with phi_r low. The output is read then, and again when phi_2d falls at the
    end of the transfer that follows, before phi_r can close again.
    """
    time = table["time"]
    taken = edges(time, table["phi_1d"], threshold, False)
    taken = taken[~level_at(time, table["phi_r"], taken, threshold)]
    ends = edges(time, table["phi_2d"], threshold, False)
    found = []
    for instant in taken:
        later = ends[ends > instant]
        if len(later):
            packet = value_at(time, table["pre"], instant) - value_at(time, table["vref"], instant)
            found.append((instant, value_at(time, table["out"], instant), value_at(time, table["out"], later[0]), packet))
    if not found:
        raise MeasureError("no integrated sample")
    return tuple(np.array(column) for column in zip(*found))


def steps(table, threshold):
    """(output level at the middle of each step, step gain, packet) for every integrated sample."""
    _, low, high, packets = transfers(table, threshold)
    if len(packets) < 5:
        raise MeasureError(f"{len(packets)} integrated samples; a staircase needs many")
    if np.any(np.abs(packets) < 1e-3):
        raise MeasureError("a packet of under 1 mV: the input did not move")
    return (low + high) / 2, (high - low) / packets, packets


def rising(levels, gains, packets):
    """The steps of the rising staircase, which alone crosses the whole output range with one input packet.

    The falling steps only bring the output to the bottom. Their packets sit on the other side of vref at the
    input, where the sampling switches inject a little differently, so mixing them in would judge the input
    range, not the output swing.
    """
    up = packets > 0
    if np.count_nonzero(up) < 5:
        raise MeasureError(f"{np.count_nonzero(up)} rising steps; a staircase needs many")
    return levels[up], gains[up]


def falling_gain_pct(levels, gains, packets):
    """Gain of the falling steps against the rising ones at the same output levels, in percent."""
    down = packets < 0
    if not np.any(down):
        raise MeasureError("no falling step")
    band = (levels >= levels[down].min()) & (levels <= levels[down].max())
    up = band & ~down
    if not np.any(up):
        raise MeasureError("no rising step at the levels of the falling ones")
    return (np.median(gains[down]) / np.median(gains[up]) - 1) * 100


def swing(levels, gains, middle):
    """Length of the contiguous output range around middle over which every step gain is within 1% of the gain there.

    The mid-scale gain is the median of the gains of the steps within 0.1 V of middle. The range runs from the lowest
    to the highest step level reached, in level order, without passing a step outside the band.
    """
    order = np.argsort(levels)
    levels, gains = levels[order], gains[order]
    near = np.abs(levels - middle) <= 0.1
    if not np.any(near):
        raise MeasureError(f"no step within 0.1 V of mid-scale {middle:.3f} V")
    reference = np.median(gains[near])
    good = np.abs(gains / reference - 1) <= TOLERANCE
    centre = int(np.argmin(np.abs(levels - middle)))
    if not good[centre]:
        return 0.0, reference, middle, middle
    low = centre
    while low > 0 and good[low - 1]:
        low -= 1
    high = centre
    while high < len(levels) - 1 and good[high + 1]:
        high += 1
    return levels[high] - levels[low], reference, levels[low], levels[high]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", default="swing.dat")
    parser.add_argument("--vref", type=float, default=1.2)
    args = parser.parse_args(argv)
    vdd = corner_vdd()
    table = read_table(run_folder() / args.file, COLUMNS)
    levels, gains, packets = steps(table, vdd / 2)
    # Mid-scale lies halfway between the reset level and the highest level the plan asks for, vdd - 0.55 V.
    length, reference, low, high = swing(*rising(levels, gains, packets), (args.vref + vdd - 0.55) / 2)
    print(f"swing_v = {length:.6g}")
    print(f"swing_low_v = {low:.6g}")
    print(f"swing_high_v = {high:.6g}")
    print(f"mid_gain = {reference:.6g}")
    print(f"falling_gain_pct = {falling_gain_pct(levels, gains, packets):.6g}")
    return 0


if __name__ == "__main__":
    command(main)
