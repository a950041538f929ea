"""Read noise at the source-follower gate: .noise estimates passed through the CMS transfer function."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from kersamp import cms, cpu, noise_groups

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
BENCHES = ROOT / "benches"
FD_MODEL = BENCHES / "fd_model.spice"
PIXEL_DECK = BENCHES / "noise_pixel.sp"
SAMPLING_DECK = BENCHES / "noise_sampling.sp"
TRANSFER_DECK = BENCHES / "noise_transfer.sp"

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19

# The pixel decks stop at the column line, so the preamp's closed-loop bandwidth is
# applied here as one pole. The channel decks simulate the preamp itself.
PREAMP_BANDWIDTH = 6e6

GNSF_BAND = (1e3, 1e5)
M_VALUES = (4, 64, 128)
ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_VDDL")
GROUPS_ENVIRONMENT = (*ENVIRONMENT, "SIGNOFF_CORNER")
GROUPS_FILE = "noise_groups.json"

# channel values that the analytical terms use
C1 = 0.5e-12
C_HOLD = 1.0e-12
PREAMP_GAIN = 2.0
OUTPUT_TOLERANCE = 0.1

# the groups must close on the bench's total within this fraction of the variance
GROUPS_TOLERANCE = 1e-6
# each group integrated on its own, with its own log-log interpolation
DIRECT_TOLERANCE = 0.01

# wrdata columns of the decks
PIXEL_VECTORS = {"total": "onoise_spectrum", "sf_total": "sf_total", "sf_white": "sf_white",
                 "load": "load_total", "select": "sel_total"}
CHANNEL_VECTORS = {"total": "onoise_spectrum"}

GATES = ("floating", "driven")
PHASES = ("phi_r", "phi_1", "phi_1d", "phi_2", "phi_2d")


class BenchError(Exception):
    pass


# Settings and ngspice

def settings(environ=None, names=ENVIRONMENT):
    environ = os.environ if environ is None else environ
    missing = [name for name in names if not environ.get(name)]
    if missing:
        raise BenchError(f"missing environment: {', '.join(missing)}")
    values = {name: environ[name] for name in names}
    for name in ("SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_VDDL"):
        try:
            values[name] = float(values[name])
        except ValueError:
            raise BenchError(f"{name} is not a number: {values[name]!r}") from None
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(values[name]).is_file():
            raise BenchError(f"{name} names no file: {values[name]}")
    if not FD_MODEL.is_file():
        raise BenchError(f"no FD model at {FD_MODEL}")
    return values


def run_ngspice(deck_text, name, workdir):
    """Write and run one deck; return its printed name = value lines."""
    workdir = Path(workdir)
    deck = workdir / f"{name}.sp"
    log = workdir / f"{name}.log"
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, capture_output=True, text=True)
    output = result.stdout + result.stderr
    log.write_text(output)
    errors = [line for line in output.splitlines() if re.search(r"\berror\b", line, re.I)]
    if result.returncode != 0 or errors:
        raise BenchError(f"ngspice failed on {deck} (exit {result.returncode}): {errors[:3]}; see {log}")
    return printed_values(result.stdout)


def printed_values(text):
    values = {}
    for match in re.finditer(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M):
        values[match.group(1).lower()] = float(match.group(2))
    return values


def read_columns(path, wanted):
    """Columns of a wrdata file (wr_singlescale, wr_vecnames) by vector name, all positive and finite."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no PSD file {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise BenchError(f"{path}: too few lines")
    names = [name.lower() for name in lines[0].split()]
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise BenchError(f"{path}: unreadable number ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise BenchError(f"{path}: expected {len(names)} columns")
    columns = {"frequency": rows[:, 0]}
    for key, vector in wanted.items():
        if vector.lower() not in names:
            raise BenchError(f"{path}: no column {vector}")
        columns[key] = rows[:, names.index(vector.lower())]
    for key, values in columns.items():
        if not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise BenchError(f"{path}: column {key} has a value that is not positive and finite")
    return columns


def need(values, name, deck):
    if name not in values:
        raise BenchError(f"{deck} printed no {name}")
    return values[name]


def check_level(value, target, tolerance, what):
    if abs(value - target) > tolerance:
        raise BenchError(f"{what} sits at {value:.4g} V, more than {tolerance} V from {target:.4g} V")


# Decks

PARAMETER = re.compile(r"([A-Za-z_]\w*)\s*=\s*(\{[^}]*\}|[^\s{}]+)")
SETTING = re.compile(r"^(\s*set\s+)([A-Za-z_]\w*)(\s*=\s*)\S+\s*$", re.I)
FUNCTION = re.compile(r"^\.func\s+\w+\s*\(([^)]*)\)", re.I)
EXPRESSION = re.compile(r"\{([^}]*)\}")
NAME = re.compile(r"(?<![\w.])([A-Za-z_]\w*)(?!\w|\s*\()")
VARIABLE = re.compile(r"\$([A-Za-z_]\w*)")


def spice_value(value):
    text = repr(value) if isinstance(value, float) else str(value)
    if not text or re.search(r"[\s{}]", text):
        raise BenchError(f"{text!r} can't stand as a deck value")
    return text


def fill_deck(path, env, parameters=None, variables=None):
    """The deck at this corner: signoff's models and cells in place of its own, and the given values.

    parameters set .param values, variables the 'set' lines of the control block. Each must be
    defined exactly once in the deck, so that a misspelt name fails instead of leaving a default.
    """
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no deck {path}")
    values = {(".param", "vdd"): env["SIGNOFF_VDD"]}
    values.update({(".param", name.lower()): value for name, value in (parameters or {}).items()})
    values.update({("set", name.lower()): value for name, value in (variables or {}).items()})
    values = {key: spice_value(value) for key, value in values.items()}
    found = dict.fromkeys(values, 0)

    def set_parameter(match):
        key = (".param", match.group(1).lower())
        if key not in values:
            return match.group(0)
        found[key] += 1
        return f"{match.group(1)}={values[key]}"

    lines = path.read_text().splitlines()
    if not lines:
        raise BenchError(f"{path} is empty")
    filled = [lines[0]]
    cells_at = None
    control = False
    for line in lines[1:]:
        words = line.split()
        keyword = words[0].lower() if words else ""
        setting = SETTING.match(line) if control else None

        # models and cells come from signoff, the deck's other includes by their full path
        if keyword in (".lib", ".include"):
            included = (path.parent / words[-1]).resolve()
            if keyword == ".lib" or included.parent == CELLS.resolve():
                cells_at = len(filled) if cells_at is None else cells_at
                continue
            if len(words) != 2 or not included.is_file():
                raise BenchError(f"{path}: {line!r} names no file")
            line = f".include {included}"
        elif keyword == ".param":
            line = line[:6] + PARAMETER.sub(set_parameter, line[6:])
        elif keyword in (".control", ".endc"):
            control = keyword == ".control"
        elif setting and ("set", setting.group(2).lower()) in values:
            key = ("set", setting.group(2).lower())
            found[key] += 1
            line = f"{setting.group(1)}{setting.group(2)}{setting.group(3)}{values[key]}"
        filled.append(line)

    if cells_at is None:
        raise BenchError(f"{path} includes no cells to put signoff's netlist in place of")
    filled[cells_at:cells_at] = [f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    twice = [name for (_, name), count in found.items() if count != 1]
    if twice:
        raise BenchError(f"{path} does not define exactly once: {', '.join(twice)}")
    check_names(path, filled, Path(env["SIGNOFF_HEADER"]).read_text().splitlines())
    return "\n".join(filled) + "\n"


def check_names(path, lines, header):
    """Fail on a parameter or control variable that the deck and the header leave undefined."""
    parameters = {name.lower() for line in [*header, *lines] if line.lower().startswith((".param", ".subckt"))
                  for name, _ in PARAMETER.findall(line)}
    variables = {match.group(2).lower() for line in lines if (match := SETTING.match(line))}
    control = False
    for line in lines:
        keyword = line.split()[0].lower() if line.split() else ""
        if keyword in (".control", ".endc"):
            control = keyword == ".control"
            continue
        if keyword.startswith("*"):
            continue
        if control:
            unknown = {name.lower() for name in VARIABLE.findall(line)} - variables
        else:
            expressions = EXPRESSION.findall(line)
            if keyword in (".if", ".elseif"):
                expressions.append(line)
            known = parameters
            function = FUNCTION.match(line)
            if function:
                known = parameters | {name.strip().lower() for name in function.group(1).split(",")}
            unknown = {name.lower() for text in expressions for name in NAME.findall(text)} - known
        if unknown:
            raise BenchError(f"{path} uses {', '.join(sorted(unknown))}, which it does not define: {line.strip()!r}")


# Pixel mode

def pixel_deck(env, gate, psd_file):
    """Pixel on the column, loaded by the preamp's 1 pF input and the column wire."""
    if gate not in GATES:
        raise BenchError(f"unknown gate {gate!r}")
    text = fill_deck(PIXEL_DECK, env, {"floating": int(gate == "floating")}, {"psd_file": psd_file})
    return text, PIXEL_VECTORS


def noise_figures(freq, gate_psd, m_values=M_VALUES):
    """uVrms at the gate for each M."""
    return {m: cms.read_noise(freq, gate_psd, m) * 1e6 for m in m_values}


def gnsf_from_spectra(freq, floating_psd, driven_psd, band=GNSF_BAND):
    """sqrt of the floating-gate to driven-gate column PSD ratio, median over the band."""
    freq = np.asarray(freq, dtype=float)
    inside = (freq >= band[0]) & (freq <= band[1])
    if not np.any(inside):
        raise BenchError(f"no frequency in {band}")
    ratio = np.asarray(floating_psd, dtype=float)[inside] / np.asarray(driven_psd, dtype=float)[inside]
    if not np.all(np.isfinite(ratio)) or np.any(ratio <= 0):
        raise BenchError("G_nSF ratio is not positive and finite")
    return float(np.sqrt(np.median(ratio)))


def follower_gain(values, deck):
    gain = need(values, "sf_gain", deck)
    if not 0.5 < gain < 1.0:
        raise BenchError(f"follower gain {gain} is outside 0.5 to 1")
    return gain


def check_fd(env, values, deck):
    # gate leakage of a few 1e-17 A across the 1e15 ohm path moves the FD by tens of mV when hot
    check_level(need(values, "fd_v", deck), env["SIGNOFF_VDD"] - 0.5, 0.1, "the FD")


def pixel(env):
    workdir = Path(env["SIGNOFF_DIR"])
    spectra = {}
    values = {}
    for gate in ("floating", "driven"):
        psd_file = workdir / f"pixel_{gate}_psd.txt"
        text, vectors = pixel_deck(env, gate, psd_file)
        values[gate] = run_ngspice(text, f"pixel_{gate}", workdir)
        spectra[gate] = read_columns(psd_file, vectors)

    floating = spectra["floating"]
    freq = floating["frequency"]
    if not np.array_equal(freq, spectra["driven"]["frequency"]):
        raise BenchError("the two pixel decks swept different frequencies")
    gain = follower_gain(values["floating"], "pixel_floating")
    check_fd(env, values["floating"], "pixel_floating")

    # column PSD to the follower gate, band-limited by the preamp (one pole, applied here)
    to_gate = cms.single_pole(freq, PREAMP_BANDWIDTH) / gain**2
    total = noise_figures(freq, floating["total"] * to_gate)
    sf_all = cms.read_variance(freq, floating["sf_total"] * to_gate, 64)
    sf_white = cms.read_variance(freq, floating["sf_white"] * to_gate, 64)

    return {
        "read_noise_m64_uv": total[64],
        "read_noise_m4_uv": total[4],
        "noise_ratio_m4_m64": total[4] / total[64],
        "read_noise_m128_uv": total[128],
        "g_nsf": gnsf_from_spectra(freq, floating["total"], spectra["driven"]["total"]),
        "sf_flicker_m64_uv": np.sqrt(max(sf_all - sf_white, 0.0)) * 1e6,
        "sf_thermal_m64_uv": np.sqrt(sf_white) * 1e6,
        "load_m64_uv": cms.read_noise(freq, floating["load"] * to_gate, 64) * 1e6,
        "select_m64_uv": cms.read_noise(freq, floating["select"] * to_gate, 64) * 1e6,
        "sf_gain": gain,
        "cg_uv_per_e": ELECTRON / need(values["floating"], "fd_cap", "pixel_floating") * 1e6,
        "col_v": need(values["floating"], "col_v", "pixel_floating"),
    }


# Channel mode

def c2_code(m):
    """C2 = (1 + code) C1, so that G = 2 M C1 / C2 is 2M up to M = 8 and 16 above."""
    if m < 1 or m > 128 or m & (m - 1):
        raise BenchError(f"M must be a power of two from 1 to 128, got {m}")
    return max(m // 8, 1) - 1


def column_gain(m):
    return 2.0 * m / (c2_code(m) + 1)


def phase_parameters(closed, code):
    """Deck parameters that close the given int_core phases and set the C2 code."""
    unknown = set(closed) - set(PHASES)
    if unknown:
        raise BenchError(f"unknown phase {', '.join(sorted(unknown))}")
    if not 0 <= code <= 15:
        raise BenchError(f"C2 code {code} is outside 0 to 15")
    return {"code": code, **{f"{phase}_on": int(phase in closed) for phase in PHASES}}


def channel_variables(env, psd_file, raw_file):
    left, right = c1_plates(env["SIGNOFF_NETLIST"])
    variables = {"c1_left": left, "c1_right": right, "psd_file": psd_file, "write_raw": int(raw_file is not None)}
    if raw_file is not None:
        variables["raw_file"] = raw_file
    return variables


def c1_plates(netlist):
    """C1's plates as the bench reaches them: xint.xnet.c1l in the schematic, xint.xnet_c1l once extracted."""
    text = Path(netlist).read_text().lower()
    body = re.search(r"^\.subckt\s+int_core\s.*?^\.ends", text, re.M | re.S)
    if body is None:
        raise BenchError(f"no int_core subcircuit in {netlist}")
    body = body.group(0)
    if re.search(r"^xnet\s", body, re.M):
        return "xint.xnet.c1l", "xint.xnet.c1r"
    if re.search(r"\sxnet_c1l\s", body) and re.search(r"\sxnet_c1r\s", body):
        return "xint.xnet_c1l", "xint.xnet_c1r"
    raise BenchError(f"int_core in {netlist} has neither its Xnet instance nor the nets xnet_c1l and xnet_c1r")


def c1_voltage(plates):
    return f"v({plates[0]}, {plates[1]})"


def sampling_deck(env, psd_file, raw_file=None):
    """Pixel, preamp with the clamp open and C1 sampling pre, at the C2 code of M = 64; output across C1."""
    text = fill_deck(SAMPLING_DECK, env, phase_parameters(("phi_1", "phi_1d"), c2_code(64)),
                     channel_variables(env, psd_file, raw_file))
    return text, CHANNEL_VECTORS


def transfer_deck(env, m, psd_file, raw_file=None):
    """int_core in the transfer phase at the C2 code of M; output across C1."""
    text = fill_deck(TRANSFER_DECK, env, phase_parameters(("phi_2", "phi_2d"), c2_code(m)),
                     channel_variables(env, psd_file, raw_file))
    return text, CHANNEL_VECTORS


def reset_hold_variance(m, temp_c, channel_gain):
    """Analytical: integrator reset and hold kT/C, each sampled twice, referred to the gate.

    Each is sqrt(2 kT / C) / G at the output, where G = A_ch G_col / 2 is the gain from the
    gate to the integrator output (A_ch: gate to C1, G_col: 2 M C1 / C2 from the column).
    """
    kt = BOLTZMANN * (temp_c + 273.15)
    c2 = C1 * (c2_code(m) + 1)
    gain = channel_gain / PREAMP_GAIN * column_gain(m)
    return (2 * kt / c2 + 2 * kt / C_HOLD) / gain**2


def reset_hold_terms(m, temp_c, channel_gain):
    """The two terms of reset_hold_variance, integrator reset and hold."""
    kt = BOLTZMANN * (temp_c + 273.15)
    gain = channel_gain / PREAMP_GAIN * column_gain(m)
    return 2 * kt / (C1 * (c2_code(m) + 1)) / gain**2, 2 * kt / C_HOLD / gain**2


def channel_runs(env, m_values, raw=False):
    """Sampling deck and a transfer deck for each M, checked; their PSDs and the gain from the gate to C1."""
    workdir = Path(env["SIGNOFF_DIR"])
    psd_file = workdir / "sampling_psd.txt"
    raw_files = {}
    if raw:
        raw_files["sampling"] = workdir / "sampling.raw"
    text, vectors = sampling_deck(env, psd_file, raw_files.get("sampling"))
    values = run_ngspice(text, "sampling", workdir)
    sampling = read_columns(psd_file, vectors)
    check_fd(env, values, "sampling")
    follower_gain(values, "sampling")
    vref = need(values, "vref_v", "sampling")
    check_level(need(values, "pre_v", "sampling"), vref, OUTPUT_TOLERANCE, "the preamp output")
    check_level(need(values, "out_v", "sampling"), vref, OUTPUT_TOLERANCE, "the integrator output")
    channel_gain = need(values, "channel_gain", "sampling")
    if not 1.0 < channel_gain < 2.0:
        raise BenchError(f"gain from the gate to C1 is {channel_gain}, not near 2 A")

    freq = sampling["frequency"]
    transfers = {}
    for m in m_values:
        psd_file = workdir / f"transfer_m{m}_psd.txt"
        if raw:
            raw_files[m] = workdir / f"transfer_m{m}.raw"
        text, vectors = transfer_deck(env, m, psd_file, raw_files.get(m))
        transfer_values = run_ngspice(text, f"transfer_m{m}", workdir)
        check_level(need(transfer_values, "out_v", f"transfer_m{m}"), vref, OUTPUT_TOLERANCE,
                    "the integrator output")
        transfer = read_columns(psd_file, vectors)
        if not np.array_equal(transfer["frequency"], freq):
            raise BenchError("the sampling and transfer decks swept different frequencies")
        transfers[m] = transfer["total"]

    return {"freq": freq, "channel_gain": channel_gain, "sampling": sampling["total"],
            "transfer": transfers, "raw": raw_files}


def channel(env):
    runs = channel_runs(env, M_VALUES)
    freq = runs["freq"]
    channel_gain = runs["channel_gain"]
    sampled = runs["sampling"] / channel_gain**2
    figures = {}
    parts = {}
    for m in M_VALUES:
        parts[m] = {
            "sampling": cms.read_variance(freq, sampled, m),
            "transfer": cms.read_variance(freq, runs["transfer"][m] / channel_gain**2, m),
            "reset_hold": reset_hold_variance(m, env["SIGNOFF_TEMP"], channel_gain),
        }
        figures[m] = np.sqrt(sum(parts[m].values())) * 1e6

    return {
        "read_noise_m64_uv": figures[64],
        "read_noise_m4_uv": figures[4],
        "noise_ratio_m4_m64": figures[4] / figures[64],
        "read_noise_m128_uv": figures[128],
        "sampling_m64_uv": np.sqrt(parts[64]["sampling"]) * 1e6,
        "transfer_m64_uv": np.sqrt(parts[64]["transfer"]) * 1e6,
        "reset_hold_m64_uv": np.sqrt(parts[64]["reset_hold"]) * 1e6,
        "channel_gain": channel_gain,
    }


# Groups mode

def deck_groups(raw_file, freq, total):
    """Group PSDs of one deck from its rawfile, checked against the bench's own total PSD."""
    raw_freq, vectors = noise_groups.read_raw(raw_file)
    if raw_freq.shape != freq.shape or not np.allclose(raw_freq, freq, rtol=1e-9, atol=0):
        raise BenchError(f"{raw_file} and its PSD file swept different frequencies")
    if "onoise_spectrum" not in vectors:
        raise BenchError(f"{raw_file} has no onoise_spectrum")
    spectrum = vectors["onoise_spectrum"][0]
    if not np.allclose(spectrum, total, rtol=1e-9, atol=0):
        raise BenchError(f"{raw_file} and its PSD file hold different totals")
    spectra = noise_groups.device_spectra(vectors)
    device_sum = sum(parts["flicker"] + parts["white"] for parts in spectra.values())
    closure = float(np.max(np.abs(device_sum / spectrum - 1)))
    if closure > GROUPS_TOLERANCE:
        raise BenchError(f"{raw_file}: the devices add up to the total PSD only within {closure:.2e}")
    return spectra, spectrum, closure


def groups(env):
    """Variance at the gate of every device group, flicker and white, at M = 4 and 64."""
    runs = channel_runs(env, noise_groups.TABLE_M, raw=True)
    freq = runs["freq"]
    channel_gain = runs["channel_gain"]
    decks = {"sampling": ("sampling", runs["sampling"], runs["raw"]["sampling"])}
    for m in noise_groups.TABLE_M:
        decks[m] = ("transfer", runs["transfer"][m], runs["raw"][m])

    split = {}
    closure = 0.0
    for name, (kind, total, raw_file) in decks.items():
        spectra, spectrum, deck_closure = deck_groups(raw_file, freq, total)
        closure = max(closure, deck_closure)
        grouped = noise_groups.group_spectra(spectra, kind)
        split[name] = (grouped, noise_groups.shares(grouped, spectrum))

    result = {key: {part: {str(m): 0.0 for m in noise_groups.TABLE_M} for part in noise_groups.PARTS}
              for key in noise_groups.GROUP_KEYS}
    bench = {}
    direct = {}
    for m in noise_groups.TABLE_M:
        direct[m] = 0.0
        for name, total in (("sampling", runs["sampling"]), (m, runs["transfer"][m])):
            grouped, shares = split[name]
            psd = total / channel_gain**2
            for (key, part), variance in cms.split_variance(freq, psd, shares, m).items():
                result[key][part][str(m)] += variance
            for key, parts in grouped.items():
                group_psd = (parts["flicker"] + parts["white"]) / channel_gain**2
                if np.any(group_psd):
                    direct[m] += cms.read_variance(freq, group_psd, m)
        reset, hold = reset_hold_terms(m, env["SIGNOFF_TEMP"], channel_gain)
        result["int_reset"]["white"][str(m)] = reset
        result["hold"]["white"][str(m)] = hold
        direct[m] += reset + hold

        bench[m] = (cms.read_variance(freq, runs["sampling"] / channel_gain**2, m)
                    + cms.read_variance(freq, runs["transfer"][m] / channel_gain**2, m)
                    + reset_hold_variance(m, env["SIGNOFF_TEMP"], channel_gain))

    # a switch model can give an on device no thermal noise, or a negative one
    for key in ("ktc1_sampling", "ktc1_transfer"):
        if not all(result[key]["white"][str(m)] > 0 for m in bench):
            raise BenchError(f"the C1 switches give no white noise in {key}")

    summed = {m: sum(result[key][part][str(m)] for key in result for part in noise_groups.PARTS)
              for m in noise_groups.TABLE_M}
    groups_error = max(abs(summed[m] / bench[m] - 1) for m in bench)
    direct_error = max(abs(direct[m] / bench[m] - 1) for m in bench)
    if groups_error > GROUPS_TOLERANCE:
        raise BenchError(f"the groups differ from the bench total by {groups_error:.2e} of the variance")
    if direct_error > DIRECT_TOLERANCE:
        raise BenchError(f"the groups integrated one by one differ from the bench total by {direct_error:.2%}")

    output = {
        "corner": env["SIGNOFF_CORNER"], "temp_c": env["SIGNOFF_TEMP"], "vdd": env["SIGNOFF_VDD"],
        "channel_gain": channel_gain,
        "bench_variance": {str(m): bench[m] for m in bench},
        "direct_variance": {str(m): direct[m] for m in direct},
        "device_closure": closure,
        "groups": result,
    }
    (Path(env["SIGNOFF_DIR"]) / GROUPS_FILE).write_text(json.dumps(output, indent=1) + "\n")

    def rms(key, m):
        return np.sqrt(sum(result[key][part][str(m)] for part in noise_groups.PARTS)) * 1e6

    ota = {m: sum(result["int_ota"][part][str(m)] for part in noise_groups.PARTS) for m in bench}
    figures = {
        "read_noise_m64_uv": np.sqrt(bench[64]) * 1e6,
        "read_noise_m4_uv": np.sqrt(bench[4]) * 1e6,
        "noise_ratio_m4_m64": np.sqrt(bench[4] / bench[64]),
        "groups_error_pct": 100 * groups_error,
        "direct_error_pct": 100 * direct_error,
        "int_ota_m64_uv": rms("int_ota", 64),
        "int_ota_m4_uv": rms("int_ota", 4),
        "ratio_without_int_ota": np.sqrt((bench[4] - ota[4]) / (bench[64] - ota[64])),
    }
    figures.update({f"{key}_m64_uv": rms(key, 64) for key in noise_groups.GROUP_KEYS if key != "int_ota"})
    figures["flicker_m64_uv"] = np.sqrt(sum(result[key]["flicker"]["64"] for key in result)) * 1e6
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    modes = {
        "pixel": (pixel, ENVIRONMENT),
        "channel": (channel, ENVIRONMENT),
        "groups": (groups, GROUPS_ENVIRONMENT),
    }
    if len(argv) != 1 or argv[0] not in modes:
        print("usage: python3 -m kersamp.noise_bench pixel|channel|groups", file=sys.stderr)
        return 2
    function, names = modes[argv[0]]
    try:
        figures = function(settings(names=names))
    except (BenchError, cms.NoiseInputError, noise_groups.GroupError) as error:
        print(f"noise_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    cpu.report()
    return 0


if __name__ == "__main__":
    sys.exit(main())
