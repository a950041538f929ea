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


def fake_ngspice(level, floating_gain, driven_factor):
    """Stands in for ngspice: white column noise, a given gain, the driven gate quieter by a factor."""
    def run(deck_text, name, workdir):
        match = re.search(r"^wrdata (\S+) (.+)$", deck_text, re.M)
        vectors = match.group(2).split()
        psd = level * np.ones_like(FREQ) / (driven_factor if "driven" in name else 1.0)
        write_psd(noise_bench.Path(match.group(1)), {vector: psd for vector in vectors})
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


def test_pixel_deck_text(tmp_path):
    env = noise_bench.settings(environment(tmp_path))
    text, vectors = noise_bench.pixel_deck(env, "floating", tmp_path / "psd.txt")
    assert text.splitlines()[0].startswith("Kersamp")
    assert f".include {env['SIGNOFF_HEADER']}" in text
    assert "noise v(col) iin" in text and "klu" not in text.lower()
    assert vectors["total"] == "onoise_spectrum"
    with pytest.raises(noise_bench.BenchError):
        noise_bench.pixel_deck(env, "open", tmp_path / "psd.txt")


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


def test_transfer_deck_phases(tmp_path):
    env = noise_bench.settings(environment(tmp_path))
    text, _ = noise_bench.transfer_deck(env, 64, tmp_path / "psd.txt")
    for line in ("Vphi_2 phi_2_src 0 3.0", "Vphi_2d phi_2d_src 0 3.0", "Vphi_1 phi_1_src 0 0",
                 "Vc2_2 c2_2_src 0 3.0", "Vc2_3 c2_3_src 0 0", noise_bench.C2_PATH):
        assert line in text.splitlines()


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
        psd_file = re.search(r"^wrdata (\S+) ", deck_text, re.M).group(1)
        write_psd(noise_bench.Path(psd_file), {"onoise_spectrum": total})
        write = re.search(r"^write (\S+)$", deck_text, re.M)
        if write and raw:
            write_raw(noise_bench.Path(write.group(1)),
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
    assert not re.search(r"^write ", plain, re.M)
    assert f"write {tmp_path / 'sampling.raw'}" in raw.splitlines()
    assert raw.replace(f"set filetype=binary\nwrite {tmp_path / 'sampling.raw'}\n", "") == plain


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
    assert "v(xint.xnet_c1l, xint.xnet_c1r)" in text


@pytest.mark.parametrize("text", ["* cells\n", EXTRACTED_CORE.replace("xnet_c1l", "c1_left")])
def test_c1_plates_fail_without_the_core(tmp_path, text):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    with pytest.raises(noise_bench.BenchError):
        noise_bench.c1_plates(netlist)
