import numpy as np
import pytest

from kersamp import step_measure
from kersamp.waves import MeasureError

VDD = 3.3
SLOT = 500e-9
CLOCK = SLOT / 32
SEGMENT = 6
LEAD = 2 * CLOCK


def integrator(codes, ratios, pedestal=20e-3, packet=100e-3, kick=0.0):
    """The bench's schedule (two reset slots, four samples, the packet arriving in the first sample's transfer)
    around an ideal integrator with the given step ratio for each code. A kick adds a 1 ns spike to out at every
    fall of phi_1d and phi_2d, in proportion to the sample's packet, as the extracted netlist shows."""
    time = np.arange(0, len(codes) * SEGMENT * SLOT, CLOCK / 16)
    slot = np.floor(time / SLOT + 1e-9).astype(int)
    k = (time - slot * SLOT) / CLOCK
    local = slot % SEGMENT
    phi_1d = np.where((k >= 1) & (k < 15), VDD, 0.0)
    phi_2d = np.where((k >= 17) & (k < 31), VDD, 0.0)
    phi_r = np.where(local < 2, VDD, 0.0)
    arrived = (local > 2) | ((local == 2) & (k >= 20))
    pre = 1.2 + pedestal + np.where(arrived, packet, 0.0)
    out = np.full_like(time, 1.2)
    level = 1.2
    for index in range(1, len(time)):
        if phi_r[index] > 0:
            level = 1.2
        elif k[index] >= 20 > k[index - 1]:
            sampled = np.searchsorted(time, slot[index] * SLOT + 13 * CLOCK)
            level += ratios[slot[index] // SEGMENT] * (pre[sampled] - 1.2)
        out[index] = level
    taken = pre[np.searchsorted(time, slot * SLOT + 13 * CLOCK).clip(max=len(time) - 1)]
    spike = ((np.abs(k - 15) < 0.03) | (np.abs(k - 31) < 0.03)) * kick * (taken - 1.2)
    return {"time": time, "out": out + spike * (k > 20), "pre": pre, "vref": np.full_like(time, 1.2),
            "phi_1d": phi_1d, "phi_2d": phi_2d, "phi_r": phi_r}


def test_exact_ratios_give_zero_error():
    codes = [0, 15]
    errors = step_measure.step_errors(integrator(codes, [1, 1 / 16]), VDD / 2, LEAD, codes, 1, 1)
    assert list(errors) == codes
    assert all(abs(error) < 0.01 for error in errors.values())


def test_edge_kicks_are_not_read():
    codes = [0, 15]
    table = integrator(codes, [1, 1 / 16], kick=0.05)
    assert abs(step_measure.step_errors(table, VDD / 2, 1e-12, codes, 1, 1)[15]) > 10
    errors = step_measure.step_errors(table, VDD / 2, LEAD, codes, 1, 1)
    assert all(abs(error) < 0.01 for error in errors.values())


def test_factor_of_two_and_sign():
    codes = [0, 15]
    errors = step_measure.step_errors(integrator(codes, [2.0, -1 / 16]), VDD / 2, LEAD, codes, 1, 1)
    assert errors[0] == pytest.approx(100, abs=0.05)
    assert errors[15] == pytest.approx(-200, abs=0.05)


def test_swapped_groups_show_at_code_3():
    """The 2-unit and 4-unit groups swapped: code 3 selects 1 + 1 + 4 units, so C2 is 6 C1 and not 4 C1."""
    codes = [0, 1, 3, 7, 15]
    ratios = [1, 1 / 2, 1 / 6, 1 / 8, 1 / 16]
    errors = step_measure.step_errors(integrator(codes, ratios), VDD / 2, LEAD, codes, 1, 1)
    assert errors[3] == pytest.approx(-33.33, abs=0.05)
    assert abs(errors[7]) < 0.01 and abs(errors[1]) < 0.01


def test_one_unit_short_at_code_15():
    """C2 of 15 units instead of 16 gives a step 16 / 15 too large."""
    codes = [0, 15]
    errors = step_measure.step_errors(integrator(codes, [1, 1 / 15]), VDD / 2, LEAD, codes, 1, 1)
    assert errors[15] == pytest.approx(6.667, abs=0.01)
    assert abs(errors[0]) < 0.01


def test_wrong_code_count_missing_packet_and_long_lead_fail():
    codes = [0, 15]
    with pytest.raises(MeasureError, match="integrations"):
        step_measure.step_errors(integrator(codes, [1, 1 / 16]), VDD / 2, LEAD, [0, 1, 15], 1, 1)
    with pytest.raises(MeasureError, match="no packet"):
        step_measure.step_errors(integrator(codes, [1, 1 / 16], packet=0.0), VDD / 2, LEAD, codes, 1, 1)
    with pytest.raises(MeasureError, match="lead"):
        step_measure.step_errors(integrator(codes, [1, 1 / 16]), VDD / 2, 20 * CLOCK, codes, 1, 1)


def test_missing_and_garbled_files_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(MeasureError, match="no waveform"):
        step_measure.main(["--codes", "0", "15"])
    header = " time v(out) v(pre) v(vref) v(phi_1d) v(phi_2d) v(phi_r)\n"
    (tmp_path / "step.dat").write_text(header + "0 1.2 1.2 1.2 3.3 x 0\n" * 20)
    with pytest.raises(MeasureError, match="unreadable"):
        step_measure.main(["--codes", "0", "15"])
