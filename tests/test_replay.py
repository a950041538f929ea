"""Replayed read phases (benches/replay_phases.spice) against the sequencer's own trace in Icarus."""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "cms_sequencer.sv"
WRAPPER = ROOT / "benches" / "cosim" / "sequencer_cosim.sv"
TRACE_BENCH = ROOT / "tests" / "cases" / "sequencer_trace_tb.sv"
REPLAY = ROOT / "benches" / "replay_phases.spice"
READ_BODY = ROOT / "benches" / "read_channel.spice"

CLOCK = 15.625e-9
VDDL = 1.2

# The wrapper's output vector from bit 15 down, and the node that each bit drives in the read benches,
# the near end of its logic wire
LINES = {"busy": "busy_o", "done": "done_o", "row_rst": "row_rst_o", "row_tx": "row_tx_o",
         "clamp_n": "clamp_n_o", "phi_r_n": "phi_r_n_o", "phi_1": "phi_1_o", "phi_1d": "phi_1d_o",
         "phi_2": "phi_2_o", "phi_2d": "phi_2d_o", "hold_rst": "hold_rst_o", "hold_sig": "hold_sig_o",
         "c2_3": "c2_3_o", "c2_2": "c2_2_o", "c2_1": "c2_1_o", "c2_0": "c2_0_o"}

TOLERANCE = CLOCK / 16

DECK = """* replayed phases alone
.param vddl={vddl} log2m={log2m} reads={reads}
.param tclk=15.625n tmax={tmax}n mval={{2**log2m}} tread={{(5.5+mval)*1u}}
.param twarm=0.5u tstart1={{twarm+7.5u}}
.param tstart2={{reads > 1 ? tstart1+tread+2u : 1}} tstart3={{reads > 2 ? tstart1+2*(tread+2u) : 2}}
.param tstop={{tstart1+reads*(tread+2u)-0.5u}}
.include {replay}
.tran 1n {{tstop}} 0 20n
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata lines.dat start {nodes}
.endc
.end
"""


def read_body_tmax():
    """The read body's maximum step in ns, which is also d_cosim's output delay in the read benches."""
    found = re.findall(r"^\.param .*\btmax=([0-9.]+)n\b", READ_BODY.read_text(), re.M)
    assert len(found) == 1, f"{READ_BODY} sets tmax {len(found)} times"
    return float(found[0])


def bench_delay():
    """Delay from a clock rise to a bench line's crossing of vddl/2: d_cosim's, then half the 0.5 ns ramp."""
    return read_body_tmax() * 1e-9 + 0.25e-9


def need(tool):
    path = shutil.which(tool)
    assert path, f"{tool} is not installed, so the replay cannot be checked"
    return path


def run(command, folder):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    return result.stdout


def transitions(times, levels):
    """(time, rising) of every change of a 0/1 sequence, the first level being the idle one."""
    found = []
    for index in np.flatnonzero(np.diff(levels)):
        found.append((times[index + 1], bool(levels[index + 1])))
    return found


def sequencer_trace(folder, log2m, reads):
    """Start times and each line's edges from the RTL, as the bench would see them at vddl/2."""
    simulation = folder / "trace.vvp"
    run([need("iverilog"), "-g2012", "-o", str(simulation), str(TRACE_BENCH), str(WRAPPER), str(RTL)], folder)
    output = run([need("vvp"), "-n", str(simulation), f"+log2m={log2m}", f"+reads={reads}"], folder)

    starts, times, vectors = [], [], []
    for line in output.splitlines():
        words = line.split()
        if words[:1] == ["start"]:
            starts.append(float(words[1]) * 1e-9)
        elif words[:1] == ["phases"]:
            if len(words) != 3 or len(words[2]) != 16:
                raise AssertionError(f"unparsed trace line: {line}")
            if set(words[2]) <= {"0", "1"}:
                times.append(float(words[1]) * 1e-9 + bench_delay())
                vectors.append([int(bit) for bit in words[2]])
    assert "end " in output, "the trace bench did not reach its end"
    assert len(starts) == reads + 1 and vectors and not any(vectors[0]), "the trace has no idle start"

    levels = np.array(vectors)
    edges = {name: transitions(np.array(times), levels[:, bit]) for bit, name in enumerate(LINES)}
    return np.array(starts), edges


def replay_trace(folder, replay, log2m, reads):
    """Start times and each line's edges at vddl/2 from ngspice, with the replay's sources alone."""
    deck = folder / "replay.sp"
    deck.write_text(DECK.format(vddl=VDDL, log2m=log2m, reads=reads, tmax=read_body_tmax(), replay=replay,
                                nodes=" ".join(LINES.values())))
    run([need("ngspice"), "-b", str(deck)], folder)

    table = np.loadtxt(folder / "lines.dat", skiprows=1)
    header = (folder / "lines.dat").read_text().split("\n", 1)[0].split()
    assert header == ["time", "start", *LINES.values()], header
    time = table[:, 0]
    above = table[:, 1:] > VDDL / 2
    crossings = {}
    for column, name in enumerate(["start", *LINES]):
        found = []
        for index in np.flatnonzero(np.diff(above[:, column].astype(int))):
            low, high = table[index, column + 1], table[index + 1, column + 1]
            fraction = (VDDL / 2 - low) / (high - low)
            found.append((time[index] + fraction * (time[index + 1] - time[index]), bool(above[index + 1, column])))
        crossings[name] = found
    starts = np.array([instant for instant, rising in crossings.pop("start") if rising])
    return starts, crossings


def misses(sequencer, replay):
    """Every edge of the replay that is missing, extra, or off the sequencer's by more than the tolerance.

    Each edge is counted in clocks from the start before it, in its own trace.
    """
    sequencer_starts, sequencer_edges = sequencer
    replay_starts, replay_edges = replay
    found = []
    if len(replay_starts) != len(sequencer_starts):
        found.append(f"{len(replay_starts)} starts against {len(sequencer_starts)}")
        return found

    def clocks(starts, instant):
        before = starts[starts <= instant]
        return len(before), (instant - before[-1]) / CLOCK if len(before) else np.nan

    for name in LINES:
        expected, got = sequencer_edges[name], replay_edges[name]
        if len(expected) != len(got):
            found.append(f"{name}: {len(got)} edges against {len(expected)}")
            continue
        for (want, want_rising), (have, have_rising) in zip(expected, got):
            read, want_clocks = clocks(sequencer_starts, want)
            replay_read, have_clocks = clocks(replay_starts, have)
            if want_rising != have_rising or read != replay_read or not abs(have_clocks - want_clocks) <= TOLERANCE / CLOCK:
                kind = "rise" if want_rising else "fall"
                found.append(f"{name}: {kind} of read {read} at {want_clocks:.3f} clocks from its start, "
                             f"the replay's at {have_clocks:.3f} clocks of read {replay_read}")
    return found


@pytest.mark.parametrize("log2m, reads", [(6, 2), (4, 3), (7, 1)])
def test_replay_follows_the_sequencer(tmp_path, log2m, reads):
    sequencer = sequencer_trace(tmp_path, log2m, reads)
    slots = 2 * (2 + reads * (2 ** log2m + 1))
    assert len(sequencer[1]["phi_1"]) == 2 * slots
    assert misses(sequencer, replay_trace(tmp_path, REPLAY, log2m, reads)) == []


# Faults made in a copy of the replay: every edge one clock late, and phi_2d one clock too long
FAULTS = {
    "one_clock_late": (".param latency={tclk+tmax}", ".param latency={2*tclk+tmax}"),
    "phi_2d_to_clock_31": ("slot_phase first=17 last=30", "slot_phase first=17 last=31"),
}


@pytest.mark.parametrize("fault", FAULTS)
def test_a_wrong_replay_is_caught(tmp_path, fault):
    original, changed = FAULTS[fault]
    text = REPLAY.read_text()
    assert text.count(original) == 1, f"{original!r} is not in the replay"
    wrong = tmp_path / "wrong_phases.spice"
    wrong.write_text(text.replace(original, changed))

    sequencer = sequencer_trace(tmp_path, 6, 1)
    found = misses(sequencer, replay_trace(tmp_path, wrong, 6, 1))
    assert found
    if fault == "phi_2d_to_clock_31":
        assert {miss.split(":")[0] for miss in found} == {"phi_2d"}
