import numpy as np
import pytest

from kersamp import swing_measure
from kersamp.waves import MeasureError


def test_flat_range_is_found():
    levels = np.arange(0.5, 2.6, 0.05)
    gains = np.where((levels > 0.82) & (levels < 2.38), 0.125, 0.12)
    length, reference, low, high = swing_measure.swing(levels, gains, 1.8)
    assert reference == pytest.approx(0.125)
    assert low == pytest.approx(0.85)
    assert high == pytest.approx(2.35)
    assert length == pytest.approx(1.5)


def test_order_of_steps_does_not_matter():
    levels = np.arange(0.5, 2.6, 0.05)
    gains = np.where(levels < 2.0, 1.0, 0.95)
    forward = swing_measure.swing(levels, gains, 1.5)
    backward = swing_measure.swing(levels[::-1].copy(), gains[::-1].copy(), 1.5)
    assert forward == pytest.approx(backward)
    assert forward[3] == pytest.approx(1.95)


def test_half_percent_passes_and_two_percent_fails():
    levels = np.arange(1.0, 2.0, 0.05)
    gains = np.ones_like(levels)
    gains[-1] = 0.995
    assert swing_measure.swing(levels, gains, 1.5)[0] == pytest.approx(0.95)
    gains[-1] = 0.98
    assert swing_measure.swing(levels, gains, 1.5)[0] == pytest.approx(0.90)


def staircase(started=False):
    """Eight packets of -0.4 V, then packets of +0.4 V, at a step ratio of one eighth.

    With started, phi_1d is already high at t = 0, as the bench starts it, and its first pulse reaches back to 0.
    """
    vdd, clock, slot_time = 3.3, 500e-9 / 32, 500e-9
    time = np.arange(0, 40 * slot_time, clock / 4)
    slot = np.floor(time / slot_time + 1e-9).astype(int)
    k = np.round((time - slot * slot_time) / clock).astype(int)
    phi_1d = np.where((k >= 1) & (k <= 14), vdd, 0.0)
    if started:
        phi_1d[(slot == 0) & (k < 1)] = vdd
    phi_2d = np.where((k >= 17) & (k <= 30), vdd, 0.0)
    phi_r = np.where(slot < 2, vdd, 0.0)
    pre = 1.2 + np.where(slot < 10, -0.4, 0.4)
    done = np.where(k >= 20, slot, slot - 1)
    out = 1.2 + 0.125 * np.array([sum(pre[int(s) * 128 + 60] - 1.2 for s in range(2, n + 1)) for n in done])
    return {"time": time, "out": out, "pre": pre, "vref": np.full_like(time, 1.2), "phi_1d": phi_1d, "phi_2d": phi_2d, "phi_r": phi_r}


def test_staircase_steps_from_waveforms():
    levels, gains, packets = swing_measure.steps(staircase(), 3.3 / 2)
    assert np.allclose(gains, 0.125, rtol=1e-6)
    assert np.count_nonzero(packets < 0) == 8
    assert levels.min() == pytest.approx(1.2 - 8 * 0.05 + 0.025, abs=1e-6)
    assert len(gains) == 38


def test_phase_high_from_the_start_adds_no_sample():
    plain = swing_measure.steps(staircase(), 3.3 / 2)[:2]
    started = swing_measure.steps(staircase(started=True), 3.3 / 2)[:2]
    assert np.array_equal(plain[0], started[0])
    assert np.array_equal(plain[1], started[1])


def test_no_mid_scale_step_fails():
    with pytest.raises(MeasureError, match="mid-scale"):
        swing_measure.swing(np.array([0.5, 0.6]), np.array([1.0, 1.0]), 1.8)


def test_falling_steps_neither_shorten_the_swing_nor_go_unreported():
    levels = np.concatenate([np.arange(1.175, 0.4, -0.05), np.arange(0.425, 2.8, 0.05)])
    packets = np.where(np.arange(len(levels)) < 16, -0.4, 0.4)
    gains = np.where(packets < 0, 0.12545, 0.12407)
    gains = np.where(levels > 2.65, 0.1220, gains)
    length, reference, low, high = swing_measure.swing(*swing_measure.rising(levels, gains, packets), 1.825)
    assert reference == pytest.approx(0.12407)
    assert low == pytest.approx(0.425)
    assert high == pytest.approx(2.625)
    assert swing_measure.falling_gain_pct(levels, gains, packets) == pytest.approx(1.112, abs=0.01)


def test_rising_needs_rising_steps():
    levels = np.arange(1.175, 0.4, -0.05)
    with pytest.raises(MeasureError, match="rising"):
        swing_measure.rising(levels, np.ones_like(levels), -0.4 * np.ones_like(levels))
