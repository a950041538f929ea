import re
import subprocess
from pathlib import Path
from typing import NamedTuple

import pytest

from kersamp import stability_bench
from kersamp.stability_bench import INTEGRATOR, PREAMP, Loop, ProbeError, element, probe_cell, subcircuits

CASES = Path(__file__).parent / "cases"
SCHEMATIC = (CASES / "stability_schematic.spice").read_text()
EXTRACTED = (CASES / "stability_extracted.spice").read_text()
PREAMP_SCHEMATIC = (CASES / "stability_preamp_schematic.spice").read_text()
PREAMP_EXTRACTED = (CASES / "stability_preamp_extracted.spice").read_text()


class Cell(NamedTuple):
    loop: Loop
    schematic: str
    extracted: str
    ports: list


CORE = Cell(INTEGRATOR, SCHEMATIC, EXTRACTED, ["pre", "out", "vref", "phi", "ib", "vdd", "vss"])
PRE = Cell(PREAMP, PREAMP_SCHEMATIC, PREAMP_EXTRACTED, ["col", "pre", "vref", "clamp", "clamp_b", "ib", "vdd", "vss"])
BOTH = [pytest.param(CORE, id="int_core"), pytest.param(PRE, id="preamp")]


def probed(text, schematic, loop):
    cells = subcircuits(probe_cell(text, schematic, loop))
    assert list(cells) == [loop.probed]
    ports, body = cells[loop.probed]
    return ports, {line.split()[0].lower(): line for line in body}


def moved_gates(body, loop):
    return sorted(name for name, line in body.items() if name[0] == "x" and element(line)[1][1] == loop.ota_side)


def nodes(line):
    return element(line)[1] if line[0].lower() == "x" else line.split()[1:3]


def deck_output(pm_integrator=96, value="72.5"):
    lines = []
    for phase in ("clamp", "clamp_c1", "sampling", "transfer"):
        lines += ["out_preamp_dc_v = 1.2", "out_integrator_dc_v = 1.2",
                  f"preamp {phase}: loop gain 75 dB at 1 kHz, unity at 13 MHz, margin 84 deg",
                  "pm_preamp_deg = 84.0", "ugf_preamp_mhz = 13.0"]
    for index in range(96):
        lines += ["out_preamp_dc_v = 1.2", "out_integrator_dc_v = 1.2",
                  f"integrator reset code {index % 16}: loop gain 73 dB at 1 kHz, unity at 20 MHz, margin 72 deg",
                  "ugf_integrator_mhz = 20.0"]
        if index < pm_integrator:
            lines.append(f"pm_integrator_deg = {value}")
    return "\n".join(["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", *lines,
                      "Total analysis time (seconds) = 13.7", ""])


def test_spice_numbers():
    assert stability_bench.spice_number("10u") == pytest.approx(1e-5)
    assert stability_bench.spice_number("1.9p") == pytest.approx(1.9e-12)
    assert stability_bench.spice_number("3meg") == pytest.approx(3e6)
    assert stability_bench.spice_number("2M") == pytest.approx(2e-3)
    assert stability_bench.spice_number("4") == 4.0
    with pytest.raises(ProbeError):
        stability_bench.spice_number("wide")


@pytest.mark.parametrize("cell, ota_nets, network_nets", [
    (CORE, ["vref", "vg_ota", "out", "ib", "vdd", "vss"], ["pre", "out", "vref", "vg", "phi", "vss"]),
    (PRE, ["vref", "inn_ota", "pre", "ib", "vdd", "vss"], ["col", "inn", "pre", "clamp", "clamp_b", "vdd", "vss"]),
], ids=["int_core", "preamp"])
def test_schematic_moves_the_ota_input_only(cell, ota_nets, network_nets):
    loop = cell.loop
    ports, body = probed(cell.schematic, cell.schematic, loop)
    assert ports == cell.ports + [loop.network_side, loop.ota_side]
    assert element(body["xota"])[1] == ota_nets
    assert element(body["xnet"])[1] == network_nets
    assert f"v(xota.tail)={{{loop.start['tail']}}}" in body[".nodeset"]
    assert f"v(xota.y14)={{{loop.start['y14']}}}" in body[".nodeset"]
    assert set(re.findall(r"\{(\w+)\}", body[".nodeset"])) <= set(loop.start.values())
    assert len(body) == 3


# The switches, the capacitors and the wiring stay on the network side
@pytest.mark.parametrize("cell, moved, kept", [
    (CORE, ["x1", "x3", "x5", "x7"],
     {"x18": ["vg", "phi", "out", "vss"], "x20": ["vg", "out"], "cw0": ["vg", "xota_x2"]}),
    (PRE, ["x4", "x5", "x6", "x7"],
     {"x27": ["inn", "clamp", "pre", "vss"], "x26": ["pre", "inn"], "c0": ["inn", "xota_x2"]}),
], ids=["int_core", "preamp"])
def test_extracted_moves_every_finger_and_nothing_else(cell, moved, kept):
    loop = cell.loop
    ports, body = probed(cell.extracted, cell.schematic, loop)
    assert ports == cell.ports + [loop.network_side, loop.ota_side]
    assert moved_gates(body, loop) == moved
    for name, nets in kept.items():
        assert nodes(body[name]) == nets
    assert f"v(xota_vcp)={{{loop.start['vcp']}}}" in body[".nodeset"]
    assert "xota.vcp" not in body[".nodeset"]
    original = subcircuits(cell.extracted)[loop.cell][1]
    assert len(body) == len(original) + 1


# One finger takes the merged size of all four, the others are commented out
@pytest.mark.parametrize("cell, finger, others, width, merged, wrong", [
    (CORE, "X1 xota_x2 vg xota_tail vss sg13_hv_nmos", ("X3", "X5", "X7"), "w=10u", "w=4e-05 ng=4",
     ["w=4e-05 ng=2", "w=2e-05 ng=2"]),
    (PRE, "X4 xota_x2 inn xota_tail vss sg13_hv_nmos", ("X5", "X6", "X7"), "w=8u", "w=32u ng=4",
     ["w=32u ng=2", "w=16u ng=2"]),
], ids=["int_core", "preamp"])
def test_merged_extraction_moves_its_one_device(cell, finger, others, width, merged, wrong):
    text = cell.extracted
    for name in others:
        text = text.replace(f"\n{name} xota_", f"\n* {name} xota_")
    text = text.replace(f"{finger} {width}", f"{finger} {merged}")
    _, body = probed(text, cell.schematic, cell.loop)
    name = finger.split()[0].lower()
    assert moved_gates(body, cell.loop) == [name]
    assert merged in body[name]

    for size in wrong:
        with pytest.raises(ProbeError):
            probe_cell(text.replace(merged, size), cell.schematic, cell.loop)


@pytest.mark.parametrize("loop", [INTEGRATOR, PREAMP], ids=["int_core", "preamp"])
def test_product_schematic_is_probed_at_the_ota(loop):
    text = stability_bench.SCHEMATICS[loop.cell].read_text()
    _, body = probed(text, text, loop)
    assert element(body["xota"])[1][1] == loop.ota_side
    network = [line for line in subcircuits(text)[loop.cell][1] if line.lower().startswith("xnet ")]
    assert element(body["xnet"])[1] == element(network[0])[1]
    assert loop.network_side in element(body["xnet"])[1]
    device = stability_bench.input_device(text, loop)
    assert device["instance"] == "xota"
    assert device["fingers"] >= 1


@pytest.mark.parametrize("cell, width, length", [(CORE, 40e-6, 1e-6), (PRE, 32e-6, 2e-6)], ids=["int_core", "preamp"])
def test_input_device_of_the_small_schematic(cell, width, length):
    device = stability_bench.input_device(cell.schematic, cell.loop)
    assert device == {"instance": "xota", "fingers": 4, "width": pytest.approx(width),
                      "length": pytest.approx(length), "model": "sg13_hv_nmos"}


EXTRACTED_GARBLES = {
    "no_core": [("int_core", "int_kern")],
    "no_vg": [(" vg ", " vx ")],
    "narrow_finger": [("X7 xota_tail vg xota_x2 vss sg13_hv_nmos w=10u", "X7 xota_tail vg xota_x2 vss sg13_hv_nmos w=5u")],
    "extra_device": [("X18 vg phi out", "X18 out vg phi")],
    "missing_finger": [("X7 xota_tail vg xota_x2", "X7 xota_tail vref xota_x2")],
    "short_finger": [("X5 xota_x2 vg xota_tail vss sg13_hv_nmos w=10u l=1u",
                      "X5 xota_x2 vg xota_tail vss sg13_hv_nmos w=10u l=0.5u")],
    "pmos_finger": [("X3 xota_tail vg xota_x2 vss sg13_hv_nmos", "X3 xota_tail vg xota_x2 vss sg13_hv_pmos")],
    "no_gate_on_vg": [("xota_x2 vg xota_tail", "xota_x2 vref xota_tail"), ("xota_tail vg xota_x2", "xota_tail vref xota_x2")],
    "vg_ota_taken": [("Cw1 vg vss", "Cw1 vg_ota vss")],
    "vg_port": [("ib vdd vss\n", "ib vdd vss vg\n")],
    "no_ends": [(".ends int_core", "")],
    "ota_net_missing": [("xota_y14", "xota_y15")],
}

SCHEMATIC_GARBLES = {
    "two_otas": [("Xota vref vg out", "Xota2 vref vg out ib vdd vss integrator_ota\nXota vref vg out")],
    "device_on_vg": [("Xnet pre", "XM_extra out vg vss vss sg13_hv_nmos w=1u l=1u\nXnet pre")],
    "no_ota_on_vg": [("Xota vref vg out", "Xota vref vref out")],
}

PREAMP_GARBLES = {
    "no_preamp": [(" preamp ", " preamp_x ")],
    "no_inn": [("inn", "inx")],
    "missing_finger": [("X7 xota_tail inn xota_x2", "X7 xota_tail vref xota_x2")],
    "extra_finger": [("C0 inn", "X29 xota_x2 inn xota_tail vss sg13_hv_nmos w=8u l=2u\nC0 inn")],
    "narrow_finger": [("X6 xota_x2 inn xota_tail vss sg13_hv_nmos w=8u",
                       "X6 xota_x2 inn xota_tail vss sg13_hv_nmos w=4u")],
    "long_finger": [("X5 xota_tail inn xota_x2 vss sg13_hv_nmos w=8u l=2u",
                     "X5 xota_tail inn xota_x2 vss sg13_hv_nmos w=8u l=1u")],
    "pmos_finger": [("X4 xota_x2 inn xota_tail vss sg13_hv_nmos", "X4 xota_x2 inn xota_tail vss sg13_hv_pmos")],
    "clamp_gate_on_inn": [("X27 inn clamp pre", "X27 clamp inn pre")],
    "other_device_on_inn": [("C0 inn", "X29 xota_x2 inn vss vss sg13_hv_nmos w=2u l=0.5u\nC0 inn")],
    "inn_ota_taken": [("C1 inn vss", "C1 inn_ota vss")],
    "inn_port": [("ib vdd vss\n", "ib vdd vss inn\n")],
    "ota_net_missing": [("xota_y14", "xota_y15")],
    "no_ends": [(".ends preamp", "")],
}

PREAMP_SCHEMATIC_GARBLES = {
    "two_otas": [("Xota vref inn pre", "Xota2 vref inn pre ib vdd vss preamp_ota\nXota vref inn pre")],
    "device_on_inn": [("Xnet col", "XM_extra pre inn vss vss sg13_hv_nmos w=1u l=1u\nXnet col")],
    "no_ota_on_inn": [("Xota vref inn pre", "Xota vref vref pre")],
    "ota_net_missing": [("XM14 y14 vcp", "XM14 y15 vcp")],
}


def garbled(text, replacements):
    for old, new in replacements:
        text = text.replace(old, new)
    return text


def garbled_cases(cell, text, garbles):
    """One case a garble of text, named after the cell and the garble."""
    return [pytest.param(cell, garbled(text, garbles[name]), id=f"{cell.loop.cell}-{name}") for name in sorted(garbles)]


def no_ota_case(cell):
    """The schematic cut off before its OTA's subcircuit."""
    text = cell.schematic[:cell.schematic.index(f".subckt {cell.loop.ota}")]
    return pytest.param(cell, text, id=f"{cell.loop.cell}-no_ota")


@pytest.mark.parametrize("cell, text", garbled_cases(CORE, EXTRACTED, EXTRACTED_GARBLES)
                         + garbled_cases(PRE, PREAMP_EXTRACTED, PREAMP_GARBLES))
def test_garbled_extraction_fails(cell, text):
    assert text != cell.extracted
    with pytest.raises(ProbeError):
        probe_cell(text, cell.schematic, cell.loop)


@pytest.mark.parametrize("cell, text", [no_ota_case(CORE)] + garbled_cases(CORE, SCHEMATIC, SCHEMATIC_GARBLES)
                         + [no_ota_case(PRE)] + garbled_cases(PRE, PREAMP_SCHEMATIC, PREAMP_SCHEMATIC_GARBLES))
def test_garbled_schematic_fails(cell, text):
    assert text != cell.schematic
    with pytest.raises(ProbeError):
        probe_cell(text, cell.schematic, cell.loop)


@pytest.mark.parametrize("cell", BOTH)
def test_reference_schematic_without_input_device_fails(cell):
    for reference in (cell.schematic.replace("XM2 x2 inn tail", "XM2 x2 inp tail"),
                      cell.schematic.replace(cell.loop.ota, "other_ota")):
        assert reference != cell.schematic
        with pytest.raises(ProbeError):
            probe_cell(cell.extracted, reference, cell.loop)


def test_both_cells_probed_from_one_netlist(tmp_path):
    netlist = EXTRACTED + PREAMP_EXTRACTED
    schematics = {"int_core": SCHEMATIC, "preamp": PREAMP_SCHEMATIC}
    stability_bench.write_inputs(tmp_path, "* tt\n", ["cells.spice"], netlist, schematics)
    cells = subcircuits((tmp_path / "stability_cells.spice").read_text())
    assert list(cells) == ["preamp_probed", "int_core_probed"]
    assert cells["preamp_probed"][0][-2:] == ["inn", "inn_ota"]
    assert cells["int_core_probed"][0][-2:] == ["vg", "vg_ota"]


# The deck

def test_deck_takes_both_probed_cells():
    lines = [line.lower() for line in stability_bench.logical_lines(stability_bench.DECK.read_text())]
    parameters = {word.split("=")[0] for line in lines if line.startswith(".param") for word in line.split()[1:]}
    for loop in (PREAMP, INTEGRATOR):
        assert set(loop.start.values()) <= parameters
        instances = [line.split() for line in lines if line.startswith("x") and line.split()[-1] == loop.probed]
        assert len(instances) == 1
        assert instances[0][-3:-1] == [loop.network_side, loop.ota_side]
    assert not any(name in line for line in lines for name in ("preamp_ota", "preamp_network", "xpre_ota"))


def test_figures_pass_through():
    kept = stability_bench.figures(deck_output())
    assert kept.count("pm_integrator_deg = 72.5") == 96
    assert sum(line.startswith("pm_preamp_deg") for line in kept) == 4
    assert sum(line.startswith("integrator reset code") for line in kept) == 96
    assert not any("Total analysis" in line or "TEMP" in line for line in kept)


@pytest.mark.parametrize("output", [deck_output(pm_integrator=95), deck_output(value="nan"), deck_output(value="x"),
                                    deck_output() + "pm_integrator_deg = 72.5\n", ""])
def test_figures_missing_or_garbled_fail(output):
    with pytest.raises(ProbeError):
        stability_bench.figures(output)


def environment(tmp_path, netlist_text):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* tt\n.param vdd=3.3\n")
    netlist.write_text(netlist_text)
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path),
            "SIGNOFF_CORNER": "tt"}


def fake_ngspice(monkeypatch, stdout, returncode=0):
    calls = []

    def run(command, cwd, capture_output, text):
        calls.append((command, cwd))
        return subprocess.CompletedProcess(command, returncode, stdout, "")
    monkeypatch.setattr(stability_bench.subprocess, "run", run)
    return calls


def small_schematics(monkeypatch):
    monkeypatch.setitem(stability_bench.SCHEMATICS, "int_core", CASES / "stability_schematic.spice")
    monkeypatch.setitem(stability_bench.SCHEMATICS, "preamp", CASES / "stability_preamp_schematic.spice")


def test_signoff_run_writes_what_the_deck_includes(tmp_path, monkeypatch):
    calls = fake_ngspice(monkeypatch, deck_output())
    env = environment(tmp_path, SCHEMATIC + PREAMP_SCHEMATIC)
    small_schematics(monkeypatch)
    kept = stability_bench.signoff_run(env)
    assert len(kept) == 4 * 5 + 96 * 5
    assert calls == [(["ngspice", "-b", "stability.sp"], tmp_path)]
    assert f".include {env['SIGNOFF_HEADER']}" in (tmp_path / "stability_corner.spice").read_text()
    cells = (tmp_path / "stability_cells.spice").read_text()
    assert f".include {env['SIGNOFF_NETLIST']}" in cells
    assert ".subckt int_core_probed" in cells and ".subckt preamp_probed" in cells
    deck = (tmp_path / "stability.sp").read_text()
    assert ".include stability_corner.spice" in deck and ".include stability_cells.spice" in deck


@pytest.mark.parametrize("stdout, returncode", [
    (deck_output(), 1),
    ("Error on line 12\n" + deck_output(), 0),
    ("stability: an output is off its bias point in preamp phase clamp\n", 1),
    (deck_output(pm_integrator=40), 0),
])
def test_signoff_run_fails_with_ngspice(tmp_path, monkeypatch, stdout, returncode):
    fake_ngspice(monkeypatch, stdout, returncode)
    small_schematics(monkeypatch)
    with pytest.raises(ProbeError):
        stability_bench.signoff_run(environment(tmp_path, SCHEMATIC + PREAMP_SCHEMATIC))


@pytest.mark.parametrize("netlist", [SCHEMATIC, PREAMP_EXTRACTED])
def test_signoff_run_needs_both_cells(tmp_path, monkeypatch, netlist):
    calls = fake_ngspice(monkeypatch, deck_output())
    small_schematics(monkeypatch)
    with pytest.raises(ProbeError):
        stability_bench.signoff_run(environment(tmp_path, netlist))
    assert calls == []


def test_main_fails_without_environment_or_netlist(tmp_path, monkeypatch, capsys):
    for name in stability_bench.ENVIRONMENT:
        monkeypatch.delenv(name, raising=False)
    assert stability_bench.main([]) == 1
    assert "missing environment" in capsys.readouterr().err

    env = environment(tmp_path, "* cells\n")
    Path(env["SIGNOFF_NETLIST"]).unlink()
    for name, value in env.items():
        monkeypatch.setenv(name, value)
    assert stability_bench.main([]) == 1
    assert "no file" in capsys.readouterr().err


def test_hand_inputs(tmp_path):
    stability_bench.hand_inputs(tmp_path, {"PDK_ROOT": "/opt/pdk"})
    corner = (tmp_path / "stability_corner.spice").read_text()
    assert ".param vdd=3.3" in corner and "cornerMOShv.lib mos_tt" in corner
    assert "psp103.osdi" in (tmp_path / ".spiceinit").read_text()
    cells = (tmp_path / "stability_cells.spice").read_text()
    assert ".subckt int_core_probed" in cells and ".subckt preamp_probed" in cells
    with pytest.raises(ProbeError):
        stability_bench.hand_inputs(tmp_path, {})
