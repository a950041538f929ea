import math
from pathlib import Path

import numpy as np
import pytest

from kersamp import model_gain_read
from kersamp.noise_bench import BenchError, printed_values

CASES = Path(__file__).parent / "cases"
RUN_LOG = (CASES / "model_gain_run.log").read_text()

CLOCK = 15.625e-9
EDGE = 2e-9
PHASE_CLOCKS = {"phi_1": (1, 13), "phi_1d": (1, 14), "phi_2": (17, 29), "phi_2d": (17, 30)}

EXTRACTED_CORE = """* int_core, extracted
.subckt int_core pre out vref ib vdd vss
X27 xnet_c1r xnet_c1l cap_cmim l=18.2u w=18.2u
.ends
"""

SCHEMATIC_CORE = """* cells
.subckt int_core pre out vref ib vdd vss
Xota vref vg out ib vdd vss integrator_ota
Xnet pre out vref vg vdd vss sc_network
.ends int_core
"""


def write_phases(folder, short_slot=None, vdd=3.0):
    """The deck's phases at M = 64 as a wrdata file; short_slot ends that reset-frame slot one clock early."""
    slot_starts = []
    for frame in (128, 2352):
        slot_starts += [frame + 32 * sample for sample in range(65)]
    slot_starts = np.array(slot_starts, dtype=float)
    if short_slot is not None:
        slot_starts[short_slot + 1:65] -= 1
    pulses = {name: [(start + first, start + last + 1) for start in slot_starts]
              for name, (first, last) in PHASE_CLOCKS.items()}
    pulses["hold_rst"] = [(2208, 2222)]
    pulses["hold_sig"] = [(4432, 4446)]
    time = np.arange(0, 4500 * CLOCK, CLOCK / 8)
    columns = {}
    for name, clocks in pulses.items():
        corners = [(0.0, 0.0)]
        for rise, fall in clocks:
            corners += [(rise * CLOCK - EDGE / 2, 0.0), (rise * CLOCK + EDGE / 2, vdd),
                        (fall * CLOCK - EDGE / 2, vdd), (fall * CLOCK + EDGE / 2, 0.0)]
        instants, levels = zip(*corners)
        columns[name] = np.interp(time, instants, levels)
    rows = np.column_stack([time, *columns.values()])
    header = " time " + " ".join(f"v({name})" for name in columns)
    np.savetxt(folder / model_gain_read.PHASES_FILE, rows, fmt="%.9e", header=header, comments="")


def environment(tmp_path, core=EXTRACTED_CORE):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text(core)
    return {
        "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path),
        "SIGNOFF_TEMP": "-20", "SIGNOFF_VDD": "3.0", "SIGNOFF_VDDL": "1.08",
    }


def test_filled_deck(tmp_path):
    env = environment(tmp_path)
    text = model_gain_read.fill_deck({**env, "SIGNOFF_VDD": 3.0, "SIGNOFF_VDDL": 1.08})
    lines = text.splitlines()
    assert lines.count(f".include {env['SIGNOFF_HEADER']}") == 1
    assert lines.count(f".include {env['SIGNOFF_NETLIST']}") == 1
    assert lines.index(f".include {env['SIGNOFF_HEADER']}") < lines.index(f".include {env['SIGNOFF_NETLIST']}")
    assert ".param vdd=3 vddl=1.08" in lines
    assert f".include {model_gain_read.FD_MODEL}" in lines
    assert "../cells/" not in text
    assert "v(xint.xnet_c1l)" in text and "electrons=200" in text


def test_filled_deck_with_schematic_core(tmp_path):
    env = {**environment(tmp_path, SCHEMATIC_CORE), "SIGNOFF_VDD": 3.3, "SIGNOFF_VDDL": 1.2}
    text = model_gain_read.fill_deck(env)
    assert "v(xint.xnet.c1l)" in text and "v(xint.xnet.c1r)" in text
    assert "v(xint.xnet_c1" not in text


def test_deck_must_include_every_cell(tmp_path):
    env = {**environment(tmp_path), "SIGNOFF_VDD": 3.3, "SIGNOFF_VDDL": 1.2}
    deck = model_gain_read.DECK.read_text()
    with pytest.raises(BenchError):
        model_gain_read.fill_deck(env, deck.replace(".include ../cells/hold.spice\n", ""))
    with pytest.raises(BenchError):
        model_gain_read.fill_deck(env, deck.replace(".include fd_model.spice\n", ""))


def test_known_answer():
    figures = model_gain_read.read_output(RUN_LOG)
    assert figures["gain"] == pytest.approx(16.0, rel=1e-9)
    assert figures["column_step_mv"] == pytest.approx(10.0, rel=1e-9)
    assert figures["output_step_mv"] == pytest.approx(160.0, rel=1e-9)


@pytest.mark.parametrize("before, after", [
    ("output_step_mv = 1.600000000e+02", "output_step_mv = -1.600000000e+02"),
    ("gain = 1.600000000e+01", "gain = 8.000000000e+00"),
    ("column_step_mv = 1.000000000e+01", "column_step_mv = 1.000000000e-03"),
    ("fd_step_mv = 1.200000000e+01", "fd_step_mv = -1.200000000e+01"),
    ("samples = 6.400000000e+01", "samples = 3.200000000e+01"),
    ("gain = 1.600000000e+01", "gain = nan"),
    ("column_step_mv = 1.000000000e+01", "column_step_mv = 1.0000.00e+01"),
    ("output_step_mv = 1.600000000e+02\n", ""),
])
def test_bad_output_fails(before, after):
    assert before in RUN_LOG
    with pytest.raises(BenchError):
        model_gain_read.read_output(RUN_LOG.replace(before, after))


def test_empty_output_fails():
    with pytest.raises(BenchError):
        model_gain_read.read_output("")


def test_transistor_read(tmp_path, monkeypatch):
    env = environment(tmp_path)
    decks = []

    def fake_run(text, name, workdir):
        decks.append(text)
        assert Path(workdir) == tmp_path
        write_phases(tmp_path)
        return printed_values(RUN_LOG)

    monkeypatch.setattr(model_gain_read, "run_ngspice", fake_run)
    figures = model_gain_read.transistor_read(env)
    assert figures["gain"] == pytest.approx(16.0)
    assert figures["schedule_slots"] == 130
    assert figures["schedule_error_ps"] < 100
    assert ".param vdd=3 vddl=1.08" in decks[0]

    def failed_run(text, name, workdir):
        raise BenchError("ngspice failed: error: 2 measures failed")

    monkeypatch.setattr(model_gain_read, "run_ngspice", failed_run)
    with pytest.raises(BenchError):
        model_gain_read.transistor_read(env)
    with pytest.raises(BenchError):
        model_gain_read.transistor_read({key: value for key, value in env.items() if key != "SIGNOFF_NETLIST"})


def test_main_fails_without_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_VDDL"):
        monkeypatch.delenv(name, raising=False)
    assert model_gain_read.main() == 1
    assert "missing environment" in capsys.readouterr().err


def test_slot_of_31_clocks_fails(tmp_path, monkeypatch):
    env = environment(tmp_path)

    def short_run(text, name, workdir):
        write_phases(tmp_path, short_slot=20)
        return printed_values(RUN_LOG)

    monkeypatch.setattr(model_gain_read, "run_ngspice", short_run)
    with pytest.raises(BenchError, match="sample slot for 31.00 clocks"):
        model_gain_read.transistor_read(env)


def test_missing_phases_fail(tmp_path, monkeypatch):
    env = environment(tmp_path)
    monkeypatch.setattr(model_gain_read, "run_ngspice", lambda text, name, workdir: printed_values(RUN_LOG))
    with pytest.raises(BenchError, match="no waveform"):
        model_gain_read.transistor_read(env)
