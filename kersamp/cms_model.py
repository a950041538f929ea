"""Noise and gain model of the CMS read, after Kawahito and Seo, "Noise Reduction Effect of
Multiple-Sampling-Based Signal Readout Circuits for Ultra-Low Noise CMOS Image Sensors", Section 3.

Every noise term is a variance referred to the source-follower gate (V^2). Each white or 1/f
source is a PSD 4 kT xi / gm + Kf / f at its own gate, carried to the gate of the follower by
the gains of the channel and filtered by the band limit of its phase and by the CMS transfer
function |H_CMS|^2 / M^2. Our channel has a preamplifier between the column and C1, so its
noise joins the sampling phase with the noise gain (Cin + Cf + Ci) / Cin.
"""

from dataclasses import dataclass, fields
import math

import numpy as np

from kersamp import cms

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19

# integration range of the F factors, in units of the highest pole
TOP_OVER_POLE = 1e3
LOWEST_FREQUENCY = 1.0


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Channel:
    """Inputs of the model: device and block parameters from simulations at one corner."""

    temperature_k: float
    slot_s: float           # T0, one sample
    gap_slots: float        # MG, reset frame to signal frame less M, in slots

    # pixel source follower and column current source (Section 3.1, Figure 5)
    gm_sf: float
    gmb_sf: float
    xi_sf: float
    kf_sf: float            # V^2, 1/f PSD at the follower gate is kf_sf / f
    cgs_sf: float
    c_fd: float             # FD capacitance seen by a charge, the one that sets uV per electron
    a_sf: float             # follower voltage gain
    gm_cs: float
    xi_cs: float
    kf_cs: float            # referred to the current source's own gate
    c_column: float         # C_V, column line load

    # preamplifier
    gm_pre: float
    xi_pre: float
    kf_pre: float           # input-referred, V^2
    a_pre: float            # open-loop gain at low frequency
    c_in: float
    c_f: float
    c_pre_in: float         # Ci, parasitic at the preamp's summing node
    c_pre_load: float       # at its output in the sampling phase, C1 included
    sampling_error: float   # share of the preamp's step that C1 misses when it opens

    # integrator (Section 3.2.3, Figure 6)
    gm_int: float
    xi_int: float
    kf_int: float
    a_int: float
    c1: float
    c2_unit: float          # C2 = (1 + code) units
    c2_extra: float         # plate-to-plate wiring across C2
    c_vg: float             # parasitic at the summing node vg
    c_int_load: float       # at the integrator output besides the feedback network

    c_hold: float

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
                raise ModelError(f"{field.name} must be a finite number, got {value!r}")
            if field.name in ("c2_extra", "sampling_error"):
                if value < 0:
                    raise ModelError(f"{field.name} must not be negative, got {value}")
            elif value <= 0:
                raise ModelError(f"{field.name} must be positive, got {value}")
        if self.sampling_error >= 1:
            raise ModelError(f"sampling_error must be below 1, got {self.sampling_error}")
        if self.a_sf >= 1:
            raise ModelError(f"a_sf must be below 1, got {self.a_sf}")

    @classmethod
    def from_mapping(cls, values):
        """A Channel from a mapping of names to numbers, every name known and none missing."""
        names = {field.name for field in fields(cls)}
        missing = sorted(names - set(values))
        unknown = sorted(set(values) - names)
        if missing or unknown:
            raise ModelError(f"missing {missing}, unknown {unknown}")
        converted = {}
        for name, value in values.items():
            try:
                converted[name] = float(value)
            except (TypeError, ValueError):
                raise ModelError(f"{name} is not a number: {value!r}") from None
        return cls(**converted)

    @property
    def kt(self):
        return BOLTZMANN * self.temperature_k


# C2 code of the sequencer: G = 2 M C1 / C2 is 2M up to M = 8 and 16 above

def c2_code(m):
    if not isinstance(m, (int, np.integer)) or m < 1 or m > 128 or m & (m - 1):
        raise ModelError(f"M must be a power of two from 1 to 128, got {m!r}")
    return max(m // 8, 1) - 1


def c2(ch, m):
    return (1 + c2_code(m)) * ch.c2_unit + ch.c2_extra


# Source follower, Section 3.2.2

def g_nsf(ch):
    """Noise gain of the follower, G_nSF = 1 + A Cgs / C_FD (Equation (11))."""
    return 1.0 + ch.a_sf * ch.cgs_sf / ch.c_fd


def conversion_gain(ch):
    """uV per electron at the follower gate."""
    return ELECTRON / ch.c_fd * 1e6


def column_pole(ch):
    """omega_cSF / 2 pi: the follower's output conductance, lowered by G_nSF, into C_V (Equation (12))."""
    return (ch.gm_sf + ch.gmb_sf) / (g_nsf(ch) * ch.c_column) / (2 * math.pi)


# Preamplifier

def preamp_feedback(ch):
    return ch.c_f / (ch.c_in + ch.c_f + ch.c_pre_in)


def preamp_gain(ch):
    """Closed-loop gain from the column to C1, with the finite open-loop gain."""
    return ch.c_in / ch.c_f / (1.0 + 1.0 / (preamp_feedback(ch) * ch.a_pre))


def preamp_pole(ch):
    beta = preamp_feedback(ch)
    load = ch.c_pre_load + ch.c_f * (1.0 - beta)
    return beta * ch.gm_pre / load / (2 * math.pi)


def preamp_noise_gain(ch):
    """From the OTA's input to the column, (Cin + Cf + Ci) / Cin."""
    return (ch.c_in + ch.c_f + ch.c_pre_in) / ch.c_in


def gate_to_c1(ch):
    """G_1: from the follower gate to the voltage across C1."""
    return ch.a_sf * preamp_gain(ch)


# Integrator, Section 3.2.3

def beta_a(ch, m):
    """Feedback factor in the transfer phase (Equation (21))."""
    c_2 = c2(ch, m)
    return c_2 / (c_2 + ch.c1 + ch.c_vg)


def load_transfer(ch, m):
    """C_L,trns: output load in the transfer phase (Equation (23))."""
    c_2 = c2(ch, m)
    return ch.c_int_load + c_2 * (ch.c1 + ch.c_vg) / (c_2 + ch.c1 + ch.c_vg)


def integrator_pole(ch, m):
    """omega_cA / 2 pi = beta_A gm_A / C_L,trns (Equation (22))."""
    return beta_a(ch, m) * ch.gm_int / load_transfer(ch, m) / (2 * math.pi)


def integrator_gain(ch, m):
    """Output over C1's sampled voltage after M transfers, with the finite gain A.

    Charge at vg is kept across each transfer with vg = -Vout / A, so
    Vout' = alpha Vout + C1 Vin / D with D = C2 + (C2 + C1 + Cvg) / A and
    alpha = (C2 + (C2 + Cvg) / A) / D.
    """
    c_2 = c2(ch, m)
    d = c_2 + (c_2 + ch.c1 + ch.c_vg) / ch.a_int
    alpha = (c_2 + (c_2 + ch.c_vg) / ch.a_int) / d
    return ch.c1 / d * (1.0 - alpha**m) / (1.0 - alpha)


def cms_gain(ch, m):
    """Column step to output step."""
    return preamp_gain(ch) * (1.0 - ch.sampling_error) * integrator_gain(ch, m)


def gate_to_output(ch, m):
    return ch.a_sf * cms_gain(ch, m)


# Transfer functions

def band_limit(freq, poles):
    response = np.ones_like(np.asarray(freq, dtype=float))
    for pole in poles:
        response = response * cms.single_pole(freq, pole)
    return response


def frequency_grid(poles):
    top = TOP_OVER_POLE * max(poles)
    return np.geomspace(LOWEST_FREQUENCY, top, 2000)


def check_poles(poles):
    if not poles or any(not math.isfinite(pole) or pole <= 0 for pole in poles):
        raise ModelError(f"poles must be positive and finite, got {poles}")


def f_cms(ch, m, poles):
    """F_CMS(M, M_G, omega_c T0) (Equation (17)): the 1/f power left by the CMS.

    integral of |H_band(f)|^2 |H_CMS(f)|^2 / M^2 df / f, one-sided, so that a 1/f PSD Kf / f
    gives the variance Kf F_CMS.
    """
    check_poles(poles)
    freq = frequency_grid(poles)
    psd = band_limit(freq, poles) / freq
    return cms.read_variance(freq, psd, m, ch.slot_s, gap(ch))


def f_white(ch, m, poles):
    """The white-noise counterpart: integral of |H_band|^2 |H_CMS|^2 / M^2 df, in Hz.

    With a band limit far above 1 / T0 it is the noise bandwidth times 2 / M.
    """
    check_poles(poles)
    freq = frequency_grid(poles)
    return cms.read_variance(freq, band_limit(freq, poles), m, ch.slot_s, gap(ch))


def f_da(ratio):
    """F_DA(R_G) of the differential averager (Equation (19)), the limit of F_CMS for large M.

    Here in the one-sided form of f_cms, twice the bracket of the paper's equation, so that
    F_DA(0) = 4 ln 2.
    """
    def term(x):
        return 0.5 * x * x * math.log(x) if x > 0 else 0.0
    if ratio < 0:
        raise ModelError(f"R_G must not be negative, got {ratio}")
    return 2.0 * (term(ratio) + term(2.0 + ratio) - 2.0 * term(1.0 + ratio))


def gap(ch):
    """cms.frame_delay's gap: Td = (M + M_G) T0 = (M + 1) T0 + gap."""
    return (ch.gap_slots - 1.0) * ch.slot_s


# Noise terms, each (1/f variance, white variance) at the follower gate

def sampling_follower(ch, m):
    """Follower and column current source through the column and preamp (Equations (13) to (18)).

    The current source's noise current joins the follower's at the column (Equation (5)), so it
    reaches the follower gate scaled by gm_cs / gm_sf, and both take G_nSF.
    """
    poles = (column_pole(ch), preamp_pole(ch))
    gain = g_nsf(ch) ** 2
    flicker = f_cms(ch, m, poles)
    white = f_white(ch, m, poles)
    to_gate = (ch.gm_cs / ch.gm_sf) ** 2
    return {
        "follower": (gain * ch.kf_sf * flicker, gain * 4 * ch.kt * ch.xi_sf / ch.gm_sf * white),
        "column_source": (gain * ch.kf_cs * to_gate * flicker,
                          gain * 4 * ch.kt * ch.xi_cs / ch.gm_cs * to_gate * white),
    }


def sampling_preamp(ch, m):
    poles = (preamp_pole(ch),)
    gain = (preamp_noise_gain(ch) / ch.a_sf) ** 2
    return (gain * ch.kf_pre * f_cms(ch, m, poles),
            gain * 4 * ch.kt * ch.xi_pre / ch.gm_pre * f_white(ch, m, poles))


def switched_ktc(kt, c_sampled, c_node):
    """kT/C left on a capacitor whose switches close a loop through a node capacitance.

    The switches' noise is kT over the series capacitance, and the capacitor keeps its share,
    kT / C * C_node / (C + C_node). It is kT / C when the node is a stiff source.
    """
    return kt / c_sampled * c_node / (c_sampled + c_node)


def sampling_ktc(ch, m):
    """kT/C1 when C1 opens after sampling, once a sample in both frames (Equation (15)).

    C1's loop runs through the preamp output, which above the preamp's bandwidth is held
    only by its own capacitance.
    """
    c_node = ch.c_pre_load - ch.c1
    return 2 * switched_ktc(ch.kt, ch.c1, c_node) / m / gate_to_c1(ch) ** 2


def transfer_ota(ch, m):
    """Integrator OTA noise left on C1 when it opens after the transfer (Equations (24) to (27))."""
    poles = (integrator_pole(ch, m),)
    gain = 1.0 / gate_to_c1(ch) ** 2
    return (gain * ch.kf_int * f_cms(ch, m, poles),
            gain * 4 * ch.kt * ch.xi_int / ch.gm_int * f_white(ch, m, poles))


def transfer_ktc(ch, m):
    """kT/C1 when C1 opens after the transfer; its loop runs through vg, C2 and the output load."""
    c_2 = c2(ch, m)
    c_node = ch.c_vg + c_2 * ch.c_int_load / (c_2 + ch.c_int_load)
    return 2 * switched_ktc(ch.kt, ch.c1, c_node) / m / gate_to_c1(ch) ** 2


def integrator_reset(ch, m):
    """kT/C2 at each of the two resets, referred through the whole gain (Equation (9))."""
    return 2 * ch.kt / c2(ch, m) / gate_to_output(ch, m) ** 2


def hold(ch, m):
    """kT/C of the two hold capacitors, as the ADC's sampling in Equation (32)."""
    return 2 * ch.kt / ch.c_hold / gate_to_output(ch, m) ** 2


GROUPS = (
    ("follower", "Follower"),
    ("column_source", "Column current source and its bias"),
    ("preamp", "Preamp OTA"),
    ("ktc1_sampling", "kT/C1, sampling"),
    ("int_ota", "Integrator OTA"),
    ("ktc1_transfer", "kT/C1, transfer"),
    ("int_reset", "kT/C2, integrator reset"),
    ("hold", "kT/C, hold"),
)


def noise_terms(ch, m):
    """Every term as (1/f, white) variance at the gate (Equation (36), in V^2)."""
    c2_code(m)
    terms = dict(sampling_follower(ch, m))
    terms["preamp"] = sampling_preamp(ch, m)
    terms["ktc1_sampling"] = (0.0, sampling_ktc(ch, m))
    terms["int_ota"] = transfer_ota(ch, m)
    terms["ktc1_transfer"] = (0.0, transfer_ktc(ch, m))
    terms["int_reset"] = (0.0, integrator_reset(ch, m))
    terms["hold"] = (0.0, hold(ch, m))
    return terms


def read_noise(ch, m):
    """uVrms at the follower gate."""
    return math.sqrt(sum(flicker + white for flicker, white in noise_terms(ch, m).values())) * 1e6


def noise_ratio(ch, low=4, high=64):
    return read_noise(ch, low) / read_noise(ch, high)
