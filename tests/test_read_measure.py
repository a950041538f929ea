import numpy as np
import pytest

from kersamp import read_measure
from kersamp.waves import MeasureError, read_table

VDD = 3.3
SLOT = 500e-9
CLOCK = SLOT / 32


def pulse(time, begin, end):
    return np.where((time >= begin) & (time < end), VDD, 0.0)


def kicks(time, edges_at, amplitude, decay=10e-9):
    """A column kick at each edge that dies away with the given time constant."""
    wave = np.zeros_like(time)
    for edge in edges_at:
        after = time >= edge
        wave[after] += amplitude * np.exp(-(time[after] - edge) / decay)
    return wave


def synthetic(m, col_steps, out_steps, fd_steps, leak=0.0, hold_kick=0.0, reads=2, warmup=False, kick=0.0, lost=None):
    """Reads on the sequencer's schedule, with square phases and known levels.

    With warmup, a read of one sample with no packet comes first. With kick, every phi_1d edge kicks
    the column, twice as hard in the last signal frame as elsewhere. With lost = (read, sample), that
    slot of the read's reset frame loses its clock 20, inside phi_2, and every later edge comes one
    clock early.
    """
    plan = [(1, 0.0, 0.0, 0.0)] if warmup else []
    plan += [(m, col_steps[read], out_steps[read], fd_steps[read]) for read in range(reads)]
    periods = [(352 + 64 * samples) * CLOCK for samples, *_ in plan]
    # samples fall half a step off the clock grid, so no edge lands on a sample
    time = np.arange(0, sum(periods) + 2e-6 * len(plan) + 2e-6, CLOCK / 8) + CLOCK / 16
    table = {name: np.zeros_like(time) for name in read_measure.COLUMNS if name != "time"}
    table["time"] = time
    table["phi_r"][:] = VDD
    table["col"][:] = 1.6
    table["fd"][:] = 2.8
    table["power"][:] = 0.3e-3
    begin = 1e-6
    for read, ((samples, col_step, out_step, fd_step), period) in enumerate(zip(plan, periods)):
        table["start"] += pulse(time, begin - 4 * CLOCK, begin + 4 * CLOCK)
        reset_frame = begin + 128 * CLOCK
        for frame, frame_start in (("reset", reset_frame), ("signal", reset_frame + (48 + 32 * samples + 128) * CLOCK)):
            for sample in range(samples + 1):
                slot = frame_start + sample * SLOT
                short = lost is not None and frame == "reset" and (read, sample) == tuple(lost)
                table["phi_1"] += pulse(time, slot + CLOCK, slot + 14 * CLOCK)
                table["phi_1d"] += pulse(time, slot + CLOCK, slot + 15 * CLOCK)
                table["phi_2"] += pulse(time, slot + 17 * CLOCK, slot + (29 if short else 30) * CLOCK)
                table["phi_2d"] += pulse(time, slot + 17 * CLOCK, slot + (30 if short else 31) * CLOCK)
                if short:
                    frame_start -= CLOCK
                strength = 2 if frame == "signal" and read == len(plan) - 1 else 1
                table["col"] += kicks(time, (slot + CLOCK, slot + 15 * CLOCK), strength * kick)
            phi_r_low = (time >= frame_start + SLOT) & (time < frame_start + (samples + 1) * SLOT + 16 * CLOCK)
            table["phi_r"][phi_r_low] = 0
            hold = frame_start + (samples + 1) * SLOT
            table["hold_rst" if frame == "reset" else "hold_sig"] += pulse(time, hold, hold + 14 * CLOCK)
        transfer = reset_frame + (48 + 32 * samples) * CLOCK
        table["tx"] += pulse(time, transfer, transfer + 64 * CLOCK)
        after_transfer = (time >= transfer + 32 * CLOCK) & (time < begin + period)
        table["col"] -= np.where(after_transfer, col_step, 0.0)
        fd = np.where(after_transfer, fd_step, 0.0)
        fd += np.where(after_transfer, leak * (time - transfer) / (samples * SLOT), 0.0)
        table["fd"] -= fd
        hold_rst_end = reset_frame + (samples + 1) * SLOT + 14 * CLOCK
        hold_sig_end = hold_rst_end + (48 + 32 * samples + 128) * CLOCK
        table["vh_rst"] = np.where(time >= hold_rst_end, 1.25 + 0.01 * read, table["vh_rst"])
        level = 1.25 + 0.01 * read + out_step
        table["vh_sig"] = np.where(time >= hold_sig_end, level, table["vh_sig"])
        table["vh_sig"] = np.where(time >= hold_sig_end + 2 * CLOCK + 10e-9, level + hold_kick, table["vh_sig"])
        begin += period + 2e-6
    return table


def test_gain_of_a_known_read():
    table = synthetic(4, col_steps=(0.0, 1.0e-3), out_steps=(0.0, 16.0e-3), fd_steps=(0.0, 1.2e-3))
    figures = read_measure.measure(table, 4, VDD)
    assert figures["cms_gain"] == pytest.approx(16.0, rel=1e-3)
    assert figures["col_step_mv"] == pytest.approx(1.0, rel=1e-3)
    assert figures["packet_e"] == pytest.approx(20.0, rel=1e-3)
    assert figures["sf_gain"] == pytest.approx(1.0 / 1.2, rel=1e-3)
    assert figures["power_mw"] == pytest.approx(0.3, rel=1e-6)
    assert figures["read_time_us"] == pytest.approx(5.5 + 4, abs=0.1)


def test_schedule_of_a_read():
    table = synthetic(4, col_steps=(0.0, 1.0e-3), out_steps=(0.0, 16.0e-3), fd_steps=(0.0, 1.2e-3), warmup=True)
    figures = read_measure.schedule_figures(table, VDD)
    # two slots in each frame of the warm-up read, five in each frame of the two reads
    assert figures["schedule_slots"] == 2 * 2 + 2 * 2 * 5
    assert figures["schedule_error_ps"] < 1000


def test_a_slot_of_31_clocks_fails():
    table = synthetic(4, col_steps=(0.0, 1.0e-3), out_steps=(0.0, 16.0e-3), fd_steps=(0.0, 1.2e-3), lost=(1, 2))
    with pytest.raises(MeasureError, match=r"phi_2d? high for 1[23]\.00 clocks"):
        read_measure.schedule(table, VDD / 2)
    # the gain itself reads on, so only the schedule check shows the lost clock
    assert read_measure.measure(table, 4, VDD)["cms_gain"] == pytest.approx(16.0, rel=1e-3)


def test_a_long_or_shifted_phase_fails():
    table = synthetic(4, col_steps=(0.0, 1.0e-3), out_steps=(0.0, 16.0e-3), fd_steps=(0.0, 1.2e-3))
    time = table["time"]
    slot = read_measure.pulses(time, table["phi_1d"], VDD / 2, "phi_1d")[0][3] - CLOCK
    late = table["phi_2d"] + pulse(time, slot + 31 * CLOCK, slot + 32 * CLOCK)
    with pytest.raises(MeasureError, match="phi_2d high for 15.00 clocks"):
        read_measure.schedule(dict(table, phi_2d=late), VDD / 2)
    shifted = np.interp(time - CLOCK, time, table["phi_2"])
    with pytest.raises(MeasureError, match="phi_2 rise"):
        read_measure.schedule(dict(table, phi_2=shifted), VDD / 2)
    unpaired = table["hold_sig"].copy()
    unpaired[time > time[-1] - 2 * CLOCK] = VDD
    with pytest.raises(MeasureError, match="hold_sig"):
        read_measure.schedule(dict(table, hold_sig=unpaired), VDD / 2)


def test_column_kicks_at_the_edges_are_not_read():
    table = synthetic(4, col_steps=(0.0, 1.0e-3), out_steps=(0.0, 16.0e-3), fd_steps=(0.0, 1.2e-3), kick=1e-3)
    figures = read_measure.measure(table, 4, VDD)
    assert figures["cms_gain"] == pytest.approx(16.0, rel=1e-3)
    assert figures["cms_gain_clock12"] == pytest.approx(16.0, rel=1e-3)
    # the same column read on the phi_1d fall takes the kicks in
    reads = read_measure.frames(table, 4, VDD / 2)
    on_edge = [read_measure.frame_step(table["time"], table["col"], read, read_measure.PHI_1D_FALL_CLOCK) for read in reads]
    assert abs(16e-3 / (on_edge[1] - on_edge[0]) - 16.0) > 1.0


def test_warmup_read_is_left_out():
    table = synthetic(4, col_steps=(0.0, 1.0e-3), out_steps=(0.0, 16.0e-3), fd_steps=(0.0, 1.2e-3), warmup=True)
    assert len(read_measure.frames(table, 4, VDD / 2)) == 2
    assert read_measure.measure(table, 4, VDD)["cms_gain"] == pytest.approx(16.0, rel=1e-3)


def test_single_packet_read():
    table = synthetic(4, col_steps=(1.0e-3,), out_steps=(16.0e-3,), fd_steps=(1.2e-3,), reads=1, warmup=True)
    figures = read_measure.packet_read(table, 4, VDD)
    assert figures["packet_e"] == pytest.approx(20.0, rel=1e-3)
    assert figures["out_step_mv"] == pytest.approx(16.0, rel=1e-3)
    assert figures["read_time_us"] == pytest.approx(5.5 + 4, abs=0.1)
    with pytest.raises(MeasureError, match="one packet read"):
        read_measure.packet_read(synthetic(4, (0.0, 1e-3), (0.0, 16e-3), (0.0, 1.2e-3)), 4, VDD)
    with pytest.raises(MeasureError, match="no packet"):
        read_measure.packet_read(synthetic(4, (0.0,), (0.0,), (0.0,), reads=1), 4, VDD)


def test_dark_read_is_subtracted_and_half_gain_shows():
    table = synthetic(4, col_steps=(0.2e-3, 1.2e-3), out_steps=(3.0e-3, 11.0e-3), fd_steps=(0.0, 1.2e-3))
    figures = read_measure.measure(table, 4, VDD)
    assert figures["cms_gain"] == pytest.approx(8.0, rel=1e-3)
    assert figures["dark_out_mv"] == pytest.approx(3.0, rel=1e-3)


def test_swapped_sign_gives_negative_gain():
    table = synthetic(4, col_steps=(0.0, -1.0e-3), out_steps=(0.0, 16.0e-3), fd_steps=(0.0, 1.2e-3))
    assert read_measure.measure(table, 4, VDD)["cms_gain"] == pytest.approx(-16.0, rel=1e-3)


def test_hold_kick_and_fd_leak_are_seen():
    table = synthetic(4, col_steps=(0.0, 1.0e-3), out_steps=(0.0, 16.0e-3), fd_steps=(0.0, 1.2e-3), leak=1.2e-6, hold_kick=50e-6)
    figures = read_measure.measure(table, 4, VDD)
    assert figures["vh_sig_move_uv"] == pytest.approx(50.0, rel=0.02)
    # from 0.5 us after the 1 us pulse to three clocks before the last signal sample
    span = 2e-6 + 4 * SLOT + 12 * CLOCK - 1.5e-6
    assert figures["fd_move_pct"] == pytest.approx(100 * 1.2e-6 * span / (4 * SLOT) / 1.2e-3, rel=0.01)


def test_wrong_sample_count_fails():
    table = synthetic(4, col_steps=(0.0, 1.0e-3), out_steps=(0.0, 16.0e-3), fd_steps=(0.0, 1.2e-3))
    with pytest.raises(MeasureError, match="samples"):
        read_measure.measure(table, 8, VDD)


def test_one_read_fails():
    table = synthetic(4, col_steps=(1.0e-3,), out_steps=(16.0e-3,), fd_steps=(1.2e-3,), reads=1)
    with pytest.raises(MeasureError, match="dark read"):
        read_measure.measure(table, 4, VDD)


def test_no_packet_fails():
    table = synthetic(4, col_steps=(0.0, 0.0), out_steps=(0.0, 0.0), fd_steps=(0.0, 0.0))
    with pytest.raises(MeasureError, match="no packet"):
        read_measure.measure(table, 4, VDD)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(MeasureError, match="no waveform"):
        read_table(tmp_path / "absent.dat", read_measure.COLUMNS)
    names = " ".join(read_measure.COLUMNS)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(names + "\n" + "\n".join("1 2 3" for _ in range(20)))
    with pytest.raises(MeasureError):
        read_table(garbled, read_measure.COLUMNS)
    nan = tmp_path / "nan.dat"
    nan.write_text(names + "\n" + "\n".join(" ".join(["nan"] * len(read_measure.COLUMNS)) for _ in range(20)))
    with pytest.raises(MeasureError):
        read_table(nan, read_measure.COLUMNS)
    missing = tmp_path / "missing.dat"
    missing.write_text("time v(col)\n" + "\n".join("1 2" for _ in range(20)))
    with pytest.raises(MeasureError, match="column"):
        read_table(missing, read_measure.COLUMNS)


def calibrated_single_read(dark_out, sf_gain):
    """One read whose signal hold sits dark_out above the reset hold, then a transfer pulse that moves the FD 1.2 mV."""
    table = synthetic(4, col_steps=(0.0,), out_steps=(dark_out,), fd_steps=(0.0,), reads=1)
    time = table["time"]
    table["tx"][:] = 0.0
    # the read ends near 10.5 us; the calibration pulse runs from 11 us to 12 us
    table["tx"] = np.where((time >= 11e-6) & (time < 12e-6), VDD, table["tx"])
    moved = time >= 11.5e-6
    table["fd"] = table["fd"] - np.where(moved, 1.2e-3, 0.0)
    table["col"] = table["col"] - np.where(moved, 1.2e-3 * sf_gain, 0.0)
    return table


def test_offset_of_a_single_read():
    figures = read_measure.offset(calibrated_single_read(4.0e-3, 0.85), 4, VDD)
    assert figures["sf_gain"] == pytest.approx(0.85, rel=1e-3)
    assert figures["dark_out_mv"] == pytest.approx(4.0, rel=1e-3)
    assert figures["offset_mv"] == pytest.approx(4.0 / (16 * 0.85), rel=1e-3)
    negative = read_measure.offset(calibrated_single_read(-4.0e-3, 0.85), 4, VDD)
    assert negative["offset_mv"] == pytest.approx(-4.0 / (16 * 0.85), rel=1e-3)


def test_offset_needs_its_calibration_and_one_read():
    table = calibrated_single_read(1e-3, 0.85)
    table["tx"][:] = 0.0
    with pytest.raises(MeasureError, match="calibration"):
        read_measure.offset(table, 4, VDD)
    two = synthetic(4, col_steps=(0.0, 1e-3), out_steps=(0.0, 16e-3), fd_steps=(0.0, 1.2e-3))
    with pytest.raises(MeasureError, match="one"):
        read_measure.offset(two, 4, VDD)
