import math
from dataclasses import replace

import pytest

from kersamp import cms_model

T0 = 500e-9
KT_300 = cms_model.BOLTZMANN * 300.0

NOMINAL = dict(
    temperature_k=300.0, slot_s=T0, gap_slots=5.5,
    gm_sf=1e-4, gmb_sf=1.5e-5, xi_sf=1.0, kf_sf=4e-10, cgs_sf=2e-15, c_fd=2.67e-15, a_sf=0.85,
    gm_cs=2e-5, xi_cs=1.0, kf_cs=1e-10, c_column=1.5e-12,
    gm_pre=1.3e-4, xi_pre=1.0, kf_pre=1e-11, a_pre=1e12, c_in=1e-12, c_f=0.5e-12,
    c_pre_in=0.1e-12, c_pre_load=1.1e-12, sampling_error=0.0,
    gm_int=2.4e-4, xi_int=1.0, kf_int=1e-11, a_int=1e12, c1=0.5e-12, c2_unit=0.5e-12, c2_extra=0.0,
    c_vg=0.1e-12, c_int_load=0.6e-12, c_hold=1e-12,
)


@pytest.fixture
def channel():
    return cms_model.Channel(**NOMINAL)


def pole_of(x_c):
    """Pole frequency for omega_c T0 = x_c."""
    return x_c / (2 * math.pi * T0)


# CMS transfer

def test_cds_at_m1_doubles_the_sampled_white_noise(channel):
    pole = pole_of(300)
    bandwidth = math.pi / 2 * pole
    assert cms_model.f_white(channel, 1, (pole,)) == pytest.approx(2 * bandwidth, rel=0.02)


def test_white_noise_falls_as_one_over_sqrt_m(channel):
    pole = pole_of(300)
    first = cms_model.f_white(channel, 1, (pole,))
    for m in (4, 16, 64, 128):
        assert cms_model.f_white(channel, m, (pole,)) * m == pytest.approx(first, rel=0.02)
    assert math.sqrt(cms_model.f_white(channel, 64, (pole,)) / first) == pytest.approx(1 / 8, rel=0.01)


def test_differential_averager_at_no_gap():
    # Kawahito and Seo, Section 3.2.2, Equation (19): the bracket is 2 ln 2 at R_G = 0
    assert cms_model.f_da(0.0) == pytest.approx(4 * math.log(2), rel=1e-12)


def test_gap_of_a_tenth_of_m_costs_under_5_percent_of_noise():
    # Kawahito and Seo, Section 3.2.2, Figure 8: under 5% more noise while M_G is under 10% of M
    increase = math.sqrt(cms_model.f_da(0.1) / cms_model.f_da(0.0))
    assert 1.03 < increase < 1.05


def test_f_cms_approaches_f_da_at_large_m(channel):
    # Kawahito and Seo, Section 3.2.2: x_c = 30 as in Figure 8, M = 128 with M_G = 16 as in Table 2
    long_gap = replace(channel, gap_slots=16.0)
    assert cms_model.f_cms(long_gap, 128, (pole_of(30),)) == pytest.approx(cms_model.f_da(16 / 128), rel=0.05)


def test_f_cms_above_f_da_at_small_m(channel):
    # Kawahito and Seo, Section 3.2.2: F_CMS is larger than F_DA for a small M (M = 2, M_G = 268 in Table 2)
    long_gap = replace(channel, gap_slots=268.0)
    assert cms_model.f_cms(long_gap, 2, (pole_of(30),)) > cms_model.f_da(268 / 2)


def test_one_over_f_falls_slowly_with_m(channel):
    poles = (pole_of(30),)
    assert 1.0 < cms_model.f_cms(channel, 4, poles) / cms_model.f_cms(channel, 64, poles) < 4.0


# kT/C and gains

def test_ktc_on_a_stiff_node_and_on_an_equal_one():
    c = 0.5e-12
    assert cms_model.switched_ktc(KT_300, c, 1.0) == pytest.approx(KT_300 / c, rel=1e-9)
    assert cms_model.switched_ktc(KT_300, c, 1.0) == pytest.approx(8.28e-9, rel=1e-3)
    assert cms_model.switched_ktc(KT_300, c, c) == pytest.approx(KT_300 / c / 2, rel=1e-12)


def test_reset_and_hold_are_sampled_twice(channel):
    gain = cms_model.gate_to_output(channel, 64)
    c2 = 8 * channel.c2_unit
    assert cms_model.integrator_reset(channel, 64) == pytest.approx(2 * KT_300 / c2 / gain**2, rel=1e-9)
    assert cms_model.hold(channel, 64) == pytest.approx(2 * KT_300 / channel.c_hold / gain**2, rel=1e-9)


def test_ideal_gain_is_2m_c1_over_c2(channel):
    assert cms_model.cms_gain(channel, 1) == pytest.approx(2.0, rel=1e-6)
    assert cms_model.cms_gain(channel, 4) == pytest.approx(8.0, rel=1e-6)
    assert cms_model.cms_gain(channel, 64) == pytest.approx(16.0, rel=1e-6)
    assert cms_model.cms_gain(channel, 128) == pytest.approx(16.0, rel=1e-6)


def test_finite_integrator_gain_to_first_order(channel):
    a = 1000.0
    finite = replace(channel, a_int=a)
    c1, c2, cvg = channel.c1, 8 * channel.c2_unit, channel.c_vg
    expected = (c2 + c1 + cvg) / (a * c2) + 63 * c1 / (2 * a * c2)
    deficit = 1 - cms_model.cms_gain(finite, 64) / 16.0
    assert deficit == pytest.approx(expected, rel=0.05)


def test_sampling_error_scales_the_gain(channel):
    assert cms_model.cms_gain(replace(channel, sampling_error=0.01), 64) == pytest.approx(16.0 * 0.99, rel=1e-6)


def test_finite_preamp_gain(channel):
    finite = replace(channel, a_pre=100.0)
    beta = 0.5 / 1.6
    assert cms_model.preamp_gain(finite) == pytest.approx(2.0 / (1 + 1 / (beta * 100.0)), rel=1e-12)


def test_noise_gain_of_the_follower(channel):
    assert cms_model.g_nsf(channel) == pytest.approx(1 + 0.85 * 2.0 / 2.67, rel=1e-12)
    assert cms_model.conversion_gain(channel) == pytest.approx(60.0, rel=0.001)


def test_terms_add_up_and_ratio_is_above_one(channel):
    total = sum(sum(parts) for parts in cms_model.noise_terms(channel, 64).values())
    assert cms_model.read_noise(channel, 64) == pytest.approx(math.sqrt(total) * 1e6, rel=1e-12)
    assert cms_model.noise_ratio(channel) > 1.0


def test_more_follower_flicker_raises_the_m64_noise(channel):
    noisy = replace(channel, kf_sf=4 * channel.kf_sf)
    follower = cms_model.noise_terms(channel, 64)["follower"][0]
    assert cms_model.noise_terms(noisy, 64)["follower"][0] == pytest.approx(4 * follower, rel=1e-9)


# Bad inputs

def test_from_mapping_round_trip():
    assert cms_model.Channel.from_mapping(NOMINAL) == cms_model.Channel(**NOMINAL)


@pytest.mark.parametrize("change", [
    {"drop": "kf_sf"}, {"add": ("kf_typo", 1.0)}, {"set": ("gm_sf", "fast")}, {"set": ("gm_sf", float("nan"))},
    {"set": ("c1", -0.5e-12)}, {"set": ("a_sf", 1.2)}, {"set": ("sampling_error", 1.0)}, {"set": ("gm_int", None)},
])
def test_missing_or_garbled_parameters_fail(change):
    values = dict(NOMINAL)
    if "drop" in change:
        del values[change["drop"]]
    if "add" in change:
        values[change["add"][0]] = change["add"][1]
    if "set" in change:
        values[change["set"][0]] = change["set"][1]
    with pytest.raises(cms_model.ModelError):
        cms_model.Channel.from_mapping(values)


@pytest.mark.parametrize("m", [0, 3, 256, 4.0])
def test_m_must_be_a_power_of_two(channel, m):
    with pytest.raises(cms_model.ModelError):
        cms_model.read_noise(channel, m)


def test_poles_must_be_positive(channel):
    with pytest.raises(cms_model.ModelError):
        cms_model.f_cms(channel, 4, (0.0,))
