from pathlib import Path

import numpy as np
import pytest

from kersamp import model_bench, noise_bench
from kersamp.noise_bench import BenchError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
UNIT = 0.5e-12


def schematic_netlist():
    return "\n".join((ROOT / "cells" / name).read_text() for name in ("preamp.spice", "int_core.spice", "hold.spice"))


def top_netlist():
    return (ROOT / "cells" / "kersamp.spice").read_text()


def environment(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_VDD": 3.0}


# Decks

def test_transfer_deck_at_the_corner(tmp_path):
    text = noise_bench.fill_deck(model_bench.TRANSFER_DECK, environment(tmp_path), {"code": 7}, {"int_input": "xint.x20"})
    lines = text.splitlines()
    assert f".include {tmp_path / 'header.spice'}" in lines
    assert f".include {tmp_path / 'cells.spice'}" in lines
    assert not any("../cells/" in line or line.startswith(".lib") for line in lines)
    assert ".param vdd=3 code=7" in lines or ".param vdd=3.0 code=7" in lines
    assert "set int_input = xint.x20" in lines


def test_sampling_deck_at_the_corner(tmp_path):
    env = environment(tmp_path)
    env["SIGNOFF_VDD"] = 3.6
    text = noise_bench.fill_deck(model_bench.SAMPLING_DECK, env)
    assert f".include {ROOT / 'benches' / 'fd_model.spice'}" in text
    assert ".param vdd=3.6 rdrive=1e18" in text


def test_a_parameter_the_deck_lacks_fails(tmp_path):
    with pytest.raises(BenchError):
        noise_bench.fill_deck(model_bench.SAMPLING_DECK, environment(tmp_path), {"code": 7})


# Netlist

def test_capacitances_of_the_schematic():
    caps = model_bench.capacitances(schematic_netlist(), top_netlist(), UNIT)
    assert caps["c1"] == pytest.approx(UNIT)
    assert caps["c_in"] == pytest.approx(2 * UNIT)
    assert caps["c_f"] == pytest.approx(UNIT)
    assert caps["c_hold"] == pytest.approx(2 * UNIT)
    assert caps["c2_extra"] == 0.0
    # Cc, the hold's and the top level's wire estimates on out
    assert caps["c_int_load"] == pytest.approx(UNIT + 10e-15 + 30e-15)
    assert caps["c_column_wiring"] == pytest.approx(0.5e-12)


def test_capacitances_of_the_extraction():
    caps = model_bench.capacitances((CASES / "model_extracted.spice").read_text(), top_netlist(), UNIT)
    assert caps["c1"] == pytest.approx(UNIT + 1e-15)
    assert caps["c2_extra"] == pytest.approx(2e-15)
    assert caps["c_vg_wiring"] == pytest.approx(60e-15)
    assert caps["c_int_load"] == pytest.approx(UNIT + 90e-15 + 10e-15 + 30e-15)
    assert caps["c_pre_out"] == pytest.approx(UNIT + 20e-15 + 30e-15)


def test_a_missing_c2_unit_fails():
    text = (CASES / "model_extracted.spice").read_text().replace("X17 xnet_xg8_ga", "X17 xnet_xg8_gx")
    with pytest.raises(BenchError, match="group 8"):
        model_bench.capacitances(text, top_netlist(), UNIT)


def test_a_capacitor_of_another_size_fails():
    text = (CASES / "model_extracted.spice").read_text().replace("X1 xnet_c1r xnet_c1l cap_cmim l=18.2u w=18.2u",
                                                                  "X1 xnet_c1r xnet_c1l cap_cmim l=20u w=18.2u")
    with pytest.raises(BenchError, match="unit"):
        model_bench.capacitances(text, top_netlist(), UNIT)


def test_integrator_input_in_both_netlists():
    assert model_bench.integrator_input(schematic_netlist()) == "xint.xota.xm2"
    assert model_bench.integrator_input((CASES / "model_extracted.spice").read_text()) == "xint.x20"


def test_two_devices_on_vg_fail():
    text = (CASES / "model_extracted.spice").read_text().replace("X21 vg phi_2", "X21 xnet_c1r vg")
    with pytest.raises(BenchError, match="2 devices"):
        model_bench.integrator_input(text)


def test_spice_numbers():
    assert model_bench.spice_number("30f") == pytest.approx(30e-15)
    assert model_bench.spice_number("0.5p") == pytest.approx(0.5e-12)
    assert model_bench.spice_number("2.1263e-16") == pytest.approx(2.1263e-16)
    with pytest.raises(BenchError):
        model_bench.spice_number("5fF")


# Fits

FREQ = np.geomspace(1.0, 1e8, 161)


def test_flicker_and_white_levels():
    kf, white = 3e-10, 4e-17
    kf_fit, slope = model_bench.flicker_coefficient(FREQ, kf / FREQ, "test")
    assert kf_fit == pytest.approx(kf, rel=1e-9)
    assert slope == pytest.approx(1.0, abs=1e-9)
    assert model_bench.white_level(FREQ, white * np.ones_like(FREQ)) == pytest.approx(white)


def test_a_spectrum_that_is_not_one_over_f_fails():
    with pytest.raises(BenchError, match="not 1/f"):
        model_bench.flicker_coefficient(FREQ, 1e-4 / FREQ**2, "test")
    with pytest.raises(BenchError, match="no 1/f"):
        model_bench.flicker_coefficient(FREQ, np.zeros_like(FREQ), "test")
