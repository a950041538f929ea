import json
import re
import shutil

import numpy as np
import pytest

from kersamp import cms, noise_bench, noise_groups
from noise_vectors import mos_vectors, resistor_vectors, write_raw

FREQ = np.geomspace(1.0, 1e10, 401)


SCHEMATIC_CORE = """* cells
.subckt int_core pre out vref ib vdd vss
Xota vref vg out ib vdd vss integrator_ota
Xnet pre out vref vg vdd vss sc_network
.ends int_core
"""

EXTRACTED_CORE = """* int_core, extracted
.subckt int_core pre out vref ib vdd vss
X13 vref phi_1 xnet_c1r vss sg13_hv_nmos w=2u l=0.45u
X27 xnet_c1r xnet_c1l cap_cmim l=18.2u w=18.2u
C5 xnet_c1l vss 3.1f
.ends
"""


def environment(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text(SCHEMATIC_CORE)
    return {
        "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path),
        "SIGNOFF_TEMP": "85", "SIGNOFF_VDD": "3.0", "SIGNOFF_VDDL": "1.08",
    }


def write_psd(path, columns):
    names = ["frequency", *columns]
    rows = np.column_stack([FREQ, *columns.values()])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.10e}" for x in row) for row in rows) + "\n")


def deck_parameters(text):
    return {name.lower(): value for line in text.splitlines() if line.startswith(".param")
            for name, value in noise_bench.PARAMETER.findall(line)}


def deck_variable(text, name):
    found = re.findall(rf"^\s*set {name} = (\S+)$", text, re.M)
    assert len(found) == 1
    return found[0]


def fake_ngspice(level, floating_gain, driven_factor):
    """Stands in for ngspice: white column noise, a given gain, the driven gate quieter by a factor."""
    def run(deck_text, name, workdir):
        vectors = re.search(r"^wrdata \$psd_file (.+)$", deck_text, re.M).group(1).split()
        driven = deck_parameters(deck_text)["floating"] == "0"
        psd = level * np.ones_like(FREQ) / (driven_factor if driven else 1.0)
        write_psd(noise_bench.Path(deck_variable(deck_text, "psd_file")), {vector: psd for vector in vectors})
        return {"sf_gain": floating_gain, "fd_cap": 2.67e-15, "fd_v": 2.5, "col_v": 1.4}
    return run


def test_settings_need_every_variable(tmp_path):
    env = environment(tmp_path)
    assert noise_bench.settings(env)["SIGNOFF_VDD"] == 3.0
    for name in noise_bench.ENVIRONMENT:
        broken = {key: value for key, value in env.items() if key != name}
        with pytest.raises(noise_bench.BenchError):
            noise_bench.settings(broken)
    with pytest.raises(noise_bench.BenchError):
        noise_bench.settings({**env, "SIGNOFF_TEMP": "hot"})


def test_main_fails_without_environment(monkeypatch, capsys):
    for name in noise_bench.ENVIRONMENT:
        monkeypatch.delenv(name, raising=False)
    assert noise_bench.main(["pixel"]) == 1
    assert noise_bench.main(["both"]) == 2
    assert "missing environment" in capsys.readouterr().err


def test_read_columns(tmp_path):
    path = tmp_path / "psd.txt"
    write_psd(path, {"onoise_spectrum": 1e-16 * np.ones_like(FREQ), "other": 2e-16 * np.ones_like(FREQ)})
    columns = noise_bench.read_columns(path, {"total": "onoise_spectrum", "extra": "other"})
    assert columns["extra"][0] == pytest.approx(2e-16)
    assert np.allclose(columns["frequency"], FREQ, rtol=1e-9)


@pytest.mark.parametrize("garble", ["nan", "negative", "zero", "missing_column", "text", "missing_file", "empty"])
def test_read_columns_garbled(tmp_path, garble):
    path = tmp_path / "psd.txt"
    psd = 1e-16 * np.ones_like(FREQ)
    if garble == "nan":
        psd[5] = np.nan
    elif garble == "negative":
        psd[5] = -1e-16
    elif garble == "zero":
        psd[5] = 0.0
    write_psd(path, {"onoise_spectrum" if garble != "missing_column" else "other": psd})
    if garble == "text":
        path.write_text(path.read_text().replace("1.0000000000e-16", "garbage", 1))
    elif garble == "missing_file":
        path.unlink()
    elif garble == "empty":
        path.write_text("")
    with pytest.raises(noise_bench.BenchError):
        noise_bench.read_columns(path, {"total": "onoise_spectrum"})


def test_gnsf_in_both_orders():
    driven = 1e-16 * np.ones_like(FREQ)
    assert noise_bench.gnsf_from_spectra(FREQ, 4 * driven, driven) == pytest.approx(2.0)
    assert noise_bench.gnsf_from_spectra(FREQ, driven, 4 * driven) == pytest.approx(0.5)
    with pytest.raises(noise_bench.BenchError):
        noise_bench.gnsf_from_spectra(FREQ, driven, driven, band=(2e10, 3e10))


def test_pixel_refers_the_column_to_the_gate(tmp_path, monkeypatch):
    level, gain = 4e-16, 0.8
    monkeypatch.setattr(noise_bench, "run_ngspice", fake_ngspice(level, gain, driven_factor=4.0))
    figures = noise_bench.pixel(noise_bench.settings(environment(tmp_path)))

    # white column noise through the preamp pole: 2 sigma^2 / M at the column, / A^2 at the gate
    sample_variance = level * np.pi / 2 * noise_bench.PREAMP_BANDWIDTH / gain**2
    assert figures["read_noise_m64_uv"] == pytest.approx(np.sqrt(2 * sample_variance / 64) * 1e6, rel=0.005)
    assert figures["noise_ratio_m4_m64"] == pytest.approx(4.0, rel=0.02)
    assert figures["g_nsf"] == pytest.approx(2.0)
    assert figures["cg_uv_per_e"] == pytest.approx(60.0, rel=0.001)


def test_pixel_rejects_a_bad_operating_point(tmp_path, monkeypatch):
    monkeypatch.setattr(noise_bench, "run_ngspice", fake_ngspice(4e-16, 1e-7, driven_factor=4.0))
    with pytest.raises(noise_bench.BenchError):
        noise_bench.pixel(noise_bench.settings(environment(tmp_path)))


def test_c2_code_and_gain():
    assert [noise_bench.c2_code(m) for m in (1, 4, 8, 16, 64, 128)] == [0, 0, 0, 1, 7, 15]
    assert [noise_bench.column_gain(m) for m in (4, 8, 64, 128)] == [8, 16, 16, 16]
    for m in (3, 0, 256):
        with pytest.raises(noise_bench.BenchError):
            noise_bench.c2_code(m)


def test_reset_hold_variance():
    kt = 1.380649e-23 * 300.0
    gain = 1.7 / 2 * 16
    expected = (2 * kt / 4e-12 + 2 * kt / 1e-12) / gain**2
    assert noise_bench.reset_hold_variance(64, 26.85, 1.7) == pytest.approx(expected, rel=1e-9)
    assert noise_bench.reset_hold_variance(4, 26.85, 1.7) > expected


def test_pixel_deck_filled_in(tmp_path):
    env = noise_bench.settings(environment(tmp_path))
    text, vectors = noise_bench.pixel_deck(env, "floating", tmp_path / "psd.txt")
    lines = text.splitlines()
    assert lines[0].startswith("Kersamp")
    assert lines[1:3] == [f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    assert f".include {noise_bench.FD_MODEL}" in lines
    assert not [line for line in lines if line.startswith(".lib") or line.startswith(".include ../cells")]
    assert deck_parameters(text) == {"vdd": "3.0", "floating": "1"}
    assert deck_variable(text, "psd_file") == str(tmp_path / "psd.txt")
    assert "noise v(col) iin" in text and "klu" not in text.lower()
    assert vectors["total"] == "onoise_spectrum"

    driven, _ = noise_bench.pixel_deck(env, "driven", tmp_path / "psd.txt")
    assert deck_parameters(driven)["floating"] == "0"
    with pytest.raises(noise_bench.BenchError):
        noise_bench.pixel_deck(env, "open", tmp_path / "psd.txt")


def write_deck(tmp_path, text):
    """A deck in tmp_path/benches whose ../cells includes stand for the project's cells."""
    (tmp_path / "benches").mkdir(exist_ok=True)
    (tmp_path / "cells").mkdir(exist_ok=True)
    (tmp_path / "cells" / "divider.spice").write_text(".subckt divider a b\nR1 a b 1k\nR2 b 0 1k\n.ends\n")
    deck = tmp_path / "benches" / "deck.sp"
    deck.write_text(text)
    return deck


SMALL_DECK = """Divider at vdd or at a tenth of it
.lib cornerRES.lib res_typ
.include ../cells/divider.spice
.param vdd=3.3 closed=0
Vsupply top 0 {closed ? vdd : vdd / 10}
Xdiv top half divider
.control
set label = half
op
echo "$label = $&v(half)"
.endc
.end
"""


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_filled_deck_runs_at_the_corner(tmp_path, monkeypatch):
    monkeypatch.setattr(noise_bench, "CELLS", tmp_path / "cells")
    deck = write_deck(tmp_path, SMALL_DECK)
    env = {**environment(tmp_path), "SIGNOFF_VDD": 3.0, "SIGNOFF_NETLIST": str(tmp_path / "cells" / "divider.spice")}
    text = noise_bench.fill_deck(deck, env, {"closed": 1}, {"label": "middle"})
    assert noise_bench.run_ngspice(text, "filled", tmp_path) == {"middle": pytest.approx(1.5)}
    text = noise_bench.fill_deck(deck, env)
    assert noise_bench.run_ngspice(text, "default", tmp_path) == {"half": pytest.approx(0.15)}


@pytest.mark.parametrize("change, parameters, variables", [
    (("", ""), {"open": 1}, {}),
    (("", ""), {}, {"psd_file": "psd.txt"}),
    ((".param vdd=3.3 closed=0", ".param closed=0"), {}, {}),
    (("{closed ? vdd : vdd / 10}", "{closed ? vdd : vdd / ten}"), {}, {}),
    (("echo \"$label", "echo \"$name"), {}, {}),
    (("set label = half", "set label = half\nset label = half"), {}, {"label": "x"}),
    ((".include ../cells/divider.spice", ".include ../cells/divider.spice\n.include missing.spice"), {}, {}),
    ((".lib cornerRES.lib res_typ\n.include ../cells/divider.spice\n", ""), {}, {}),
])
def test_a_deck_that_does_not_fit_fails(tmp_path, monkeypatch, change, parameters, variables):
    monkeypatch.setattr(noise_bench, "CELLS", tmp_path / "cells")
    deck = write_deck(tmp_path, SMALL_DECK.replace(*change))
    with pytest.raises(noise_bench.BenchError):
        noise_bench.fill_deck(deck, noise_bench.settings(environment(tmp_path)), parameters, variables)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_run_ngspice(tmp_path):
    good = "divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.control\nop\necho \"half = $&v(b)\"\n.endc\n.end\n"
    assert noise_bench.run_ngspice(good, "good", tmp_path)["half"] == pytest.approx(0.5)
    broken = "broken\nV1 a 0 1\nX1 a b missing_cell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(noise_bench.BenchError):
        noise_bench.run_ngspice(broken, "broken", tmp_path)


def test_white_level_in_cms_units():
    # the figures are uVrms: 1e-16 V2/Hz over 6 MHz at M = 1 is about 0.03 mV
    psd = 1e-16 * cms.single_pole(FREQ, 6e6)
    assert noise_bench.noise_figures(FREQ, psd, (1,))[1] == pytest.approx(np.sqrt(2e-16 * np.pi / 2 * 6e6) * 1e6, rel=0.005)


@pytest.mark.parametrize("m, code, closed", [(4, 0, ("phi_2", "phi_2d")), (64, 7, ("phi_2", "phi_2d")),
                                           (128, 15, ("phi_2", "phi_2d")), (None, 7, ("phi_1", "phi_1d"))])
def test_channel_deck_phases(tmp_path, m, code, closed):
    env = noise_bench.settings(environment(tmp_path))
    if m is None:
        text, _ = noise_bench.sampling_deck(env, tmp_path / "psd.txt")
    else:
        text, _ = noise_bench.transfer_deck(env, m, tmp_path / "psd.txt")
    parameters = deck_parameters(text)
    assert parameters["vdd"] == "3.0" and parameters["code"] == str(code)
    for phase in noise_bench.PHASES:
        assert parameters[f"{phase}_on"] == ("1" if phase in closed else "0")
    assert "Lc2_path out xint.vg 1e16" in text.splitlines()
    with pytest.raises(noise_bench.BenchError):
        noise_bench.phase_parameters(("phi_3",), 7)


# Groups mode

GROUP_GAIN = 1.7
SF_FLICKER = 4e-12
WHITE_LEVEL = 1e-16


def channel_devices(deck, switch=1.0):
    """Device vectors of a fake deck and their total, PSDs at C1, every one band-limited by the preamp."""
    pole = cms.single_pole(FREQ, noise_bench.PREAMP_BANDWIDTH)
    white = WHITE_LEVEL * pole
    if deck == "sampling":
        devices = [mos_vectors("xpix.xm_sf", SF_FLICKER / FREQ * pole, white),
                   mos_vectors("xpre.xota.xm1", 0 * white, 2 * white),
                   mos_vectors("xint.xnet.xs1.xm_n", 0 * white, switch * white),
                   resistor_vectors("rsel", 0.01 * white)]
    else:
        devices = [mos_vectors("xint.xota.xm1", 0 * white, white, kind="pmos"),
                   mos_vectors("xint.xnet.xs2.xm_n", 0 * white, 0.5 * switch * white)]
    return devices


def fake_channel(stray=None, raw=True, missing_share=0.0, switch=1.0):
    """Stands in for ngspice on the channel decks, with a rawfile of device vectors when the deck asks."""
    def run(deck_text, name, workdir):
        kind = "sampling" if name == "sampling" else "transfer"
        devices = channel_devices(kind, switch) + ([stray] if stray else [])
        total = sum(vectors[0][1] for vectors in devices) * (1 + missing_share)
        write_psd(noise_bench.Path(deck_variable(deck_text, "psd_file")), {"onoise_spectrum": total})
        if deck_variable(deck_text, "write_raw") == "1" and raw:
            write_raw(noise_bench.Path(deck_variable(deck_text, "raw_file")),
                      [("onoise_spectrum", total), *(vector for vectors in devices for vector in vectors)])
        return {"channel_gain": GROUP_GAIN, "sf_gain": 0.85, "fd_v": 2.5, "col_v": 1.8,
                "pre_v": 1.2, "out_v": 1.2, "vref_v": 1.2}
    return run


def group_environment(tmp_path):
    return noise_bench.settings({**environment(tmp_path), "SIGNOFF_CORNER": "tt"}, noise_bench.GROUPS_ENVIRONMENT)


def test_groups_known_answer(tmp_path, monkeypatch):
    monkeypatch.setattr(noise_bench, "run_ngspice", fake_channel())
    env = group_environment(tmp_path)
    figures = noise_bench.groups(env)
    data = json.loads((tmp_path / noise_bench.GROUPS_FILE).read_text())
    groups = data["groups"]

    # white at C1 through the preamp pole, referred to the gate: 2 sigma^2 / M / A^2
    for m in (4, 64):
        white = 2 * WHITE_LEVEL * np.pi / 2 * noise_bench.PREAMP_BANDWIDTH / m / GROUP_GAIN**2
        assert groups["pre_pair"]["white"][str(m)] == pytest.approx(2 * white, rel=0.005)
        assert groups["follower"]["white"][str(m)] == pytest.approx(white, rel=0.005)
        assert groups["ktc1_sampling"]["white"][str(m)] == pytest.approx(white, rel=0.005)
        assert groups["ktc1_transfer"]["white"][str(m)] == pytest.approx(0.5 * white, rel=0.005)
        assert groups["int_ota"]["white"][str(m)] == pytest.approx(white, rel=0.005)
        assert groups["pre_pair"]["flicker"][str(m)] == pytest.approx(0, abs=1e-9 * white)
        flicker = SF_FLICKER / FREQ * cms.single_pole(FREQ, noise_bench.PREAMP_BANDWIDTH) / GROUP_GAIN**2
        assert groups["follower"]["flicker"][str(m)] == pytest.approx(cms.read_variance(FREQ, flicker, m), rel=1e-3)
        reset, hold = noise_bench.reset_hold_terms(m, 85.0, GROUP_GAIN)
        assert groups["int_reset"]["white"][str(m)] == reset
        assert groups["hold"]["white"][str(m)] == hold

    # the bench's own total, as the channel mode computes it
    monkeypatch.setattr(noise_bench, "run_ngspice", fake_channel())
    channel = noise_bench.channel(noise_bench.settings(environment(tmp_path)))
    for name in ("read_noise_m64_uv", "read_noise_m4_uv", "noise_ratio_m4_m64"):
        assert figures[name] == pytest.approx(channel[name], rel=1e-12)
    assert figures["groups_error_pct"] < 1e-6
    assert figures["int_ota_m64_uv"] == pytest.approx(np.sqrt(groups["int_ota"]["white"]["64"]) * 1e6)


def test_groups_fail_on_a_device_without_group(tmp_path, monkeypatch):
    stray = mos_vectors("xhold.xs_rst.xm_n", 0 * FREQ, 1e-18 * np.ones_like(FREQ))
    monkeypatch.setattr(noise_bench, "run_ngspice", fake_channel(stray=stray))
    with pytest.raises(noise_groups.GroupError):
        noise_bench.groups(group_environment(tmp_path))


def test_groups_fail_without_rawfile(tmp_path, monkeypatch):
    monkeypatch.setattr(noise_bench, "run_ngspice", fake_channel(raw=False))
    with pytest.raises(noise_groups.GroupError):
        noise_bench.groups(group_environment(tmp_path))


def test_groups_fail_when_devices_miss_part_of_the_total(tmp_path, monkeypatch):
    monkeypatch.setattr(noise_bench, "run_ngspice", fake_channel(missing_share=0.01))
    with pytest.raises(noise_bench.BenchError):
        noise_bench.groups(group_environment(tmp_path))


def test_groups_fail_when_the_c1_switches_make_no_noise(tmp_path, monkeypatch):
    monkeypatch.setattr(noise_bench, "run_ngspice", fake_channel(switch=0.0))
    with pytest.raises(noise_bench.BenchError):
        noise_bench.groups(group_environment(tmp_path))


def test_groups_need_the_corner(monkeypatch, tmp_path, capsys):
    for name, value in environment(tmp_path).items():
        monkeypatch.setenv(name, value)
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert noise_bench.main(["groups"]) == 1
    assert "SIGNOFF_CORNER" in capsys.readouterr().err


def test_channel_decks_write_a_rawfile_only_when_asked(tmp_path):
    env = noise_bench.settings(environment(tmp_path))
    plain, _ = noise_bench.sampling_deck(env, tmp_path / "psd.txt")
    raw, _ = noise_bench.sampling_deck(env, tmp_path / "psd.txt", tmp_path / "sampling.raw")
    assert deck_variable(plain, "write_raw") == "0"
    assert deck_variable(raw, "write_raw") == "1"
    assert deck_variable(raw, "raw_file") == str(tmp_path / "sampling.raw")


def test_reset_hold_terms_add_up():
    reset, hold = noise_bench.reset_hold_terms(4, 85.0, 1.7)
    assert reset + hold == pytest.approx(noise_bench.reset_hold_variance(4, 85.0, 1.7), rel=1e-12)
    assert hold / reset == pytest.approx(noise_bench.C1 / noise_bench.C_HOLD)


def test_c1_plates_follow_the_netlist(tmp_path):
    netlist = tmp_path / "extracted.spice"
    netlist.write_text(SCHEMATIC_CORE)
    assert noise_bench.c1_plates(netlist) == ("xint.xnet.c1l", "xint.xnet.c1r")
    netlist.write_text(EXTRACTED_CORE)
    assert noise_bench.c1_plates(netlist) == ("xint.xnet_c1l", "xint.xnet_c1r")
    env = noise_bench.settings({**environment(tmp_path), "SIGNOFF_NETLIST": str(netlist)})
    text, _ = noise_bench.transfer_deck(env, 64, tmp_path / "psd.txt")
    assert (deck_variable(text, "c1_left"), deck_variable(text, "c1_right")) == ("xint.xnet_c1l", "xint.xnet_c1r")


@pytest.mark.parametrize("text", ["* cells\n", EXTRACTED_CORE.replace("xnet_c1l", "c1_left")])
def test_c1_plates_fail_without_the_core(tmp_path, text):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    with pytest.raises(noise_bench.BenchError):
        noise_bench.c1_plates(netlist)
