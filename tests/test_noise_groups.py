import json

import numpy as np
import pytest

from kersamp import cms, noise_groups
from noise_vectors import FREQ, mos_vectors, resistor_vectors, write_raw

CORNER = 6e6


def test_read_raw_keeps_repeated_names(tmp_path):
    path = tmp_path / "deck.raw"
    flicker = 1e-12 / FREQ
    write_raw(path, mos_vectors("xpix.xm_sf", flicker, 1e-16 * np.ones_like(FREQ)))
    freq, vectors = noise_groups.read_raw(path)
    assert np.array_equal(freq, FREQ)
    assert len(vectors["onoise_n.xpix.xm_sf.nsg13_hv_nmos_flicker"]) == 2
    assert vectors["onoise_n.xpix.xm_sf.nsg13_hv_nmos"][0][0] == pytest.approx(1e-12 + 1e-16)


@pytest.mark.parametrize("garble", ["missing", "short", "ascii", "complex", "no_count"])
def test_read_raw_garbled(tmp_path, garble):
    path = tmp_path / "deck.raw"
    if garble != "missing":
        flags = "complex" if garble == "complex" else "real"
        write_raw(path, resistor_vectors("rsel", np.ones_like(FREQ)), flags=flags)
    if garble == "short":
        path.write_bytes(path.read_bytes()[:-8])
    elif garble == "ascii":
        path.write_bytes(path.read_bytes().replace(b"Binary:", b"Values:"))
    elif garble == "no_count":
        path.write_bytes(path.read_bytes().replace(b"No. Points", b"Points"))
    with pytest.raises(noise_groups.GroupError):
        noise_groups.read_raw(path)


def test_device_spectra_split_flicker_from_white():
    flicker = 4e-12 / FREQ
    white = 2e-16 * np.ones_like(FREQ)
    vectors = {}
    for name, values in [*mos_vectors("xpix.xm_sf", flicker, white), *resistor_vectors("rsel", 3 * white)]:
        vectors.setdefault(name, []).append(values)
    vectors["onoise_spectrum"] = [flicker + 4 * white]
    spectra = noise_groups.device_spectra(vectors)
    assert set(spectra) == {"xpix.xm_sf", "rsel"}
    assert np.allclose(spectra["xpix.xm_sf"]["flicker"], flicker, rtol=1e-9)
    assert np.allclose(spectra["xpix.xm_sf"]["white"], white, rtol=1e-9)
    assert np.allclose(spectra["rsel"]["white"], 3 * white, rtol=1e-12)
    assert not np.any(spectra["rsel"]["flicker"])


def test_device_spectra_reject_bad_vectors():
    white = np.ones_like(FREQ)
    vectors = {name: [values] for name, values in mos_vectors("xpix.xm_sf", 0 * white, white)}
    vectors.pop("onoise_n.xpix.xm_sf.nsg13_hv_nmos_idid")
    with pytest.raises(noise_groups.GroupError):
        noise_groups.device_spectra(vectors)
    with pytest.raises(noise_groups.GroupError):
        noise_groups.device_spectra({"onoise_d.xpix.d1": [white]})
    negative = {name: [values] for name, values in resistor_vectors("rsel", -white)}
    with pytest.raises(noise_groups.GroupError):
        noise_groups.device_spectra(negative)
    # one generator below zero is enough, even when the device's total is positive
    offset = {name: [values.copy()] for name, values in mos_vectors("xpix.xm_sf", 2 * white, white)}
    offset["onoise_n.xpix.xm_sf.nsg13_hv_nmos_rgate"][0][10] = -1e-3
    with pytest.raises(noise_groups.GroupError):
        noise_groups.device_spectra(offset)


def test_groups_of_devices():
    assert noise_groups.group_of("xpre.xota.xm1", "sampling") == "pre_pair"
    assert noise_groups.group_of("xpre.xota.xm17", "sampling") == "pre_mirror"
    assert noise_groups.group_of("xint.xnet.xs1d.xm_p", "sampling") == "ktc1_sampling"
    assert noise_groups.group_of("xint.xnet.xs2.xm_n", "transfer") == "ktc1_transfer"
    assert noise_groups.group_of("xint.xnet.xg8.xpb.xm_n", "transfer") == "switches"
    assert noise_groups.group_of("xint.xnet.xg8.xc_u7.r1", "transfer") == "bench"
    assert noise_groups.group_of("rphi_2d_b", "transfer") == "bench"


@pytest.mark.parametrize("device, deck", [("xhold.xm_n", "sampling"), ("xpre.xota.xm99", "sampling"),
                                          ("xint.xnet.xs1.xm_n", "hold")])
def test_device_without_group_fails(device, deck):
    with pytest.raises(noise_groups.GroupError):
        noise_groups.group_of(device, deck)
    spectra = {device: {"flicker": np.ones(3), "white": np.ones(3)}}
    with pytest.raises(noise_groups.GroupError):
        noise_groups.group_spectra(spectra, deck)


def test_group_spectra_add_devices():
    spectra = {
        "xload.xm_in_b": {"flicker": np.array([1.0, 2.0]), "white": np.array([0.5, 0.5])},
        "xload.xm_out_b": {"flicker": np.array([3.0, 4.0]), "white": np.array([0.25, 0.25])},
        "xpix.xm_sf": {"flicker": np.array([10.0, 20.0]), "white": np.array([1.0, 1.0])},
    }
    groups = noise_groups.group_spectra(spectra, "sampling")
    assert np.array_equal(groups["load"]["flicker"], [4.0, 6.0])
    assert np.array_equal(groups["load"]["white"], [0.75, 0.75])
    assert set(groups) == {"load", "follower"}


def test_split_variance_known_answer():
    flicker = 1e-10 / FREQ * cms.single_pole(FREQ, CORNER)
    white = 1e-16 * cms.single_pole(FREQ, CORNER)
    total = flicker + white
    for m in (4, 64):
        parts = cms.split_variance(FREQ, total, {"flicker": flicker / total, "white": white / total,
                                                 "quarter": 0.25 * np.ones_like(FREQ),
                                                 "none": np.zeros_like(FREQ)}, m)
        whole = cms.read_variance(FREQ, total, m)
        assert parts["flicker"] + parts["white"] == pytest.approx(whole, rel=1e-12)
        assert parts["quarter"] == pytest.approx(whole / 4, rel=1e-12)
        assert parts["none"] == 0
        # white through one pole: 2 sigma^2 / M
        assert parts["white"] == pytest.approx(2 * 1e-16 * np.pi / 2 * CORNER / m, rel=0.005)
        assert parts["flicker"] == pytest.approx(cms.read_variance(FREQ, flicker, m), rel=1e-3)


def test_split_variance_rejects_bad_shares():
    psd = np.ones_like(FREQ)
    with pytest.raises(cms.NoiseInputError):
        cms.split_variance(FREQ, psd, {"short": np.ones(3)}, 4)
    with pytest.raises(cms.NoiseInputError):
        cms.split_variance(FREQ, psd, {"nan": np.full_like(FREQ, np.nan)}, 4)


def result(corner="tt", scale=1.0):
    groups = {key: {part: {"4": 0.0, "64": 0.0} for part in noise_groups.PARTS} for key in noise_groups.GROUP_KEYS}
    groups["follower"]["flicker"] = {"4": 7.2e-9 * scale, "64": 4.0e-9 * scale}
    groups["follower"]["white"] = {"4": 8e-10, "64": 5e-11}
    groups["int_ota"]["white"] = {"4": 1e-9, "64": 1e-10}
    bench = {m: sum(groups[key][part][m] for key in groups for part in noise_groups.PARTS) for m in ("4", "64")}
    return {"corner": corner, "temp_c": 27.0, "vdd": 3.3, "channel_gain": 1.7, "bench_variance": bench,
            "direct_variance": dict(bench), "device_closure": 0.0, "groups": groups}


def test_table_text(tmp_path):
    files = []
    for corner, scale in (("tt", 1.0), ("ss_hot", 2.0)):
        files.append(tmp_path / f"{corner}.json")
        files[-1].write_text(json.dumps(result(corner, scale)))
    out = tmp_path / "table.rst"
    assert noise_groups.main([*map(str, files), "--out", str(out)]) == 0
    text = out.read_text()
    assert text.startswith(".. Generated by python3 -m kersamp.noise_groups")
    assert ".. table:: tt, 3.3 V, 27 C" in text and ".. table:: ss_hot, 3.3 V, 27 C" in text
    follower = [line.split() for line in text.splitlines() if line.strip().startswith("Follower")]
    assert follower[0][1:] == ["7200", "800", "4000", "50"]
    assert follower[1][1:] == ["14400", "800", "8000", "50"]
    # tt: sqrt(9.0e-9) = 94.9 uV at M = 4, sqrt(4.15e-9) = 64.4 uV at M = 64
    summary = [line.split() for line in text.splitlines() if line.strip().startswith("tt ")]
    assert summary[0][1:4] == ["94.9", "64.4", "1.473"]
    assert summary[0][4:6] == ["31.6", "10.0"]


@pytest.mark.parametrize("garble", ["missing_file", "not_json", "no_group", "negative", "no_m", "no_direct"])
def test_table_rejects_bad_input(tmp_path, garble, capsys):
    path = tmp_path / "tt.json"
    data = result()
    if garble == "no_group":
        del data["groups"]["hold"]
    elif garble == "negative":
        data["groups"]["load"]["white"]["64"] = -1e-12
    elif garble == "no_m":
        del data["groups"]["load"]["white"]["4"]
    elif garble == "no_direct":
        del data["direct_variance"]
    if garble != "missing_file":
        path.write_text("{" if garble == "not_json" else json.dumps(data))
    assert noise_groups.main([str(path)]) == 1
    assert "noise_groups:" in capsys.readouterr().err
