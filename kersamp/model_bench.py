"""Parameters of the CMS model from block simulations at one corner, and the model's read noise."""

import fnmatch
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

from kersamp import cms, cms_model, cpu, noise_bench, noise_groups
from kersamp.noise_bench import BenchError

ROOT = Path(__file__).resolve().parent.parent
SAMPLING_DECK = ROOT / "benches" / "model_sampling.sp"
TRANSFER_DECK = ROOT / "benches" / "model_transfer.sp"
SETTLING_DECK = ROOT / "benches" / "model_settling.sp"
TOP_NETLIST = ROOT / "cells" / "kersamp.spice"
GROUPS_FILE = "model_groups.json"

M_VALUES = (1, 2, 4, 8, 16, 32, 64, 128)
TABLE_M = (4, 64)
TRANSFER_M = 64

# white part read below every pole, 1/f part where the CMS weights it most
WHITE_BAND = (1e3, 1e5)
FLICKER_BAND = (1e3, 1e5)
# the 1/f fit is kept only if the PSD falls as 1/f within this much in its exponent
SLOPE_TOLERANCE = 0.25
# G_nSF from the model's equation and from the .noise of the floating and driven FD must agree
GNSF_TOLERANCE = 0.1

COLUMN_SOURCE = ("xload.*", "xbias.*")
# every MOS of the preamp: the extraction keeps no OTA instance, and the clamp switch is off while it samples
PREAMP_OTA = ("xpre.*",)
INTEGRATOR = ("xint.*",)
UNIT_SIZE = ("18.2u", "18.2u")


# Decks

def spectra(path):
    freq, vectors = noise_groups.read_raw(path)
    return freq, noise_groups.device_spectra(vectors)


def group_psd(device_spectra, patterns):
    chosen = [name for name in device_spectra if any(fnmatch.fnmatchcase(name, p) for p in patterns)]
    if not chosen:
        raise BenchError(f"no device matches {patterns}")
    flicker = sum(device_spectra[name]["flicker"] for name in chosen)
    white = sum(device_spectra[name]["white"] for name in chosen)
    return flicker, white


def band(freq, low_high):
    inside = (freq >= low_high[0]) & (freq <= low_high[1])
    if np.count_nonzero(inside) < 3:
        raise BenchError(f"fewer than three frequencies in {low_high}")
    return inside


def white_level(freq, white):
    """Median of the white PSD below every pole."""
    return float(np.median(white[band(freq, WHITE_BAND)]))


def flicker_coefficient(freq, flicker, what):
    """Kf of a 1/f PSD Kf / f, with its exponent checked."""
    inside = band(freq, FLICKER_BAND)
    if np.any(flicker[inside] <= 0):
        raise BenchError(f"{what}: no 1/f noise in {FLICKER_BAND} Hz")
    slope = np.polyfit(np.log(freq[inside]), np.log(flicker[inside]), 1)[0]
    if abs(slope + 1) > SLOPE_TOLERANCE:
        raise BenchError(f"{what}: the 1/f part falls as f^{slope:.2f}, not 1/f")
    return float(np.median(flicker[inside] * freq[inside])), float(-slope)


# Netlist

def subcircuits(text):
    """Subcircuits of a netlist: name -> (ports, element lines), continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    cells = {}
    current = None
    for line in joined:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            ports = [word.lower() for word in words[2:] if "=" not in word]
            current = (words[1].lower(), ports, [])
        elif head == ".ends":
            if current is None:
                raise BenchError(".ends without .subckt")
            cells[current[0]] = (current[1], current[2])
            current = None
        elif current is not None and not head.startswith("."):
            current[2].append(line.split("$")[0].lower())
    return cells


def flatten(cells, name, nets=None, prefix="", shallow=False):
    """Primitive capacitors and MOS of a subcircuit: (kind, path, nodes, parameters).

    shallow keeps to the subcircuit's own elements and skips its instances of other cells.
    """
    if name not in cells:
        raise BenchError(f"no subcircuit {name}")
    ports, lines = cells[name]
    nets = dict(zip(ports, ports)) if nets is None else nets

    def net(node):
        if node in ("0", "gnd"):
            return "0"
        return nets.get(node, f"{prefix}{node}")

    elements = []
    for line in lines:
        words = line.split()
        parameters = dict(word.split("=", 1) for word in words if "=" in word)
        nodes = [word for word in words[1:] if "=" not in word]
        kind = words[0][0]
        if kind == "c":
            elements.append(("c", prefix + words[0], [net(n) for n in nodes[:2]], {"value": nodes[2]}))
        elif kind == "x":
            model = nodes[-1]
            if model == "cap_cmim":
                elements.append(("cmim", prefix + words[0], [net(n) for n in nodes[:2]], parameters))
            elif model.startswith("sg13_"):
                elements.append(("mos", prefix + words[0], [net(n) for n in nodes[:4]], parameters))
            elif shallow:
                continue
            elif model in cells:
                inner_ports = cells[model][0]
                if len(inner_ports) != len(nodes) - 1:
                    raise BenchError(f"{words[0]}: {len(nodes) - 1} nodes for {model}'s {len(inner_ports)} ports")
                mapping = {port: net(node) for port, node in zip(inner_ports, nodes[:-1])}
                elements += flatten(cells, model, mapping, f"{prefix}{words[0]}.")
            else:
                raise BenchError(f"{words[0]}: unknown subcircuit {model}")
    return elements


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", text.lower())
    if not match:
        raise BenchError(f"not a number: {text!r}")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
             "p": 1e-12, "f": 1e-15, "a": 1e-18, None: 1.0}[match.group(2)]
    return float(match.group(1)) * scale


def units(elements, first, second):
    """Capacitor units between two nets, given as predicates."""
    count = 0
    for kind, path, nodes, parameters in elements:
        if kind != "cmim":
            continue
        if (parameters.get("w"), parameters.get("l")) != UNIT_SIZE:
            raise BenchError(f"{path}: not the {UNIT_SIZE[0]} unit")
        a, b = nodes
        if (first(a) and second(b)) or (first(b) and second(a)):
            count += 1
    return count


def wiring(elements, net, exclude=()):
    """Sum of plain capacitors from a net to any net but those excluded."""
    total = 0.0
    for kind, _, nodes, parameters in elements:
        if kind == "c" and net in nodes:
            other = nodes[1] if nodes[0] == net else nodes[0]
            if other not in exclude:
                total += spice_number(parameters["value"])
    return total


def between(elements, first, second):
    """Sum of plain capacitors between two nets, given as predicates."""
    return sum(spice_number(parameters["value"]) for kind, _, nodes, parameters in elements
               if kind == "c" and ((first(nodes[0]) and second(nodes[1])) or (first(nodes[1]) and second(nodes[0]))))


def named(name):
    return lambda node: node == name


def ending(suffix):
    return lambda node: node.endswith(suffix)


def capacitances(netlist_text, top_text, c_unit):
    """Capacitor counts and wiring of the channel, from the netlists the corner simulates."""
    cells = subcircuits(netlist_text)
    top = flatten(subcircuits(top_text), "kersamp", shallow=True)
    integrator = flatten(cells, "int_core")
    preamp = flatten(cells, "preamp")
    hold = flatten(cells, "hold")

    c1_units = units(integrator, ending("c1l"), ending("c1r"))
    c2_units = units(integrator, named("vg"), named("out"))
    groups = {}
    for bit, size in enumerate((1, 2, 4, 8)):
        groups[bit] = units(integrator, re.compile(rf".*xg{size}[._]ga$").match, re.compile(rf".*xg{size}[._]gb$").match)
        if groups[bit] != size:
            raise BenchError(f"C2 group {size} has {groups[bit]} units")
    if c1_units != 1 or c2_units != 1:
        raise BenchError(f"int_core has {c1_units} C1 units and {c2_units} C2 base units, expected 1 and 1")
    values = {
        "c1": c1_units * c_unit + between(integrator, ending("c1l"), ending("c1r")),
        "c2_unit": c_unit,
        "c2_extra": between(integrator, named("vg"), named("out")),
        "c_vg_wiring": wiring(integrator, "vg", exclude=("out",)),
        "c_int_load": (units(integrator, named("out"), named("vss")) * c_unit
                       + wiring(integrator, "out", exclude=("vg",))
                       + wiring(hold, "out") + wiring(top, "out")),
        "c_in": units(preamp, named("col"), ending("inn")) * c_unit,
        "c_f": units(preamp, named("pre"), ending("inn")) * c_unit,
        "c_pre_in_wiring": sum(wiring(preamp, net) for net in {n for _, _, nodes, _ in preamp for n in nodes
                                                               if n.endswith("inn")}),
        "c_pre_out": (units(preamp, named("pre"), named("vss")) * c_unit
                      + wiring(preamp, "pre") + wiring(top, "pre")),
        "c_hold": units(hold, named("vh_sig"), named("vss")) * c_unit,
        "c_column_wiring": wiring(top, "col"),
    }
    for name in ("c_in", "c_f", "c_hold"):
        if values[name] <= 0:
            raise BenchError(f"no capacitor found for {name}")
    return values


def integrator_input(netlist_text):
    """Instance path of the integrator OTA's input device on vg: its schematic name, or the one
    device of the extracted netlist whose gate is vg."""
    cells = subcircuits(netlist_text)
    devices = [(path, nodes) for kind, path, nodes, _ in flatten(cells, "int_core") if kind == "mos"]
    on_gate = [path for path, nodes in devices if nodes[1] == "vg"]
    if len(on_gate) != 1:
        raise BenchError(f"{len(on_gate)} devices of int_core have their gate on vg, expected 1")
    return "xint." + on_gate[0]


def preamp_inputs(netlist_text):
    """Instance paths of the preamp OTA's input devices, the one gated by vref and the one gated by inn."""
    cells = subcircuits(netlist_text)
    devices = [(path, nodes) for kind, path, nodes, _ in flatten(cells, "preamp") if kind == "mos"]
    found = []
    for net in ("vref", "inn"):
        on_gate = [path for path, nodes in devices if nodes[1] == net]
        if len(on_gate) != 1:
            raise BenchError(f"{len(on_gate)} devices of preamp have their gate on {net}, expected 1")
        found.append("xpre." + on_gate[0])
    return found


# Block simulations

def parameters(env):
    """cms_model.Channel at the corner, with the block figures it came from."""
    workdir = Path(env["SIGNOFF_DIR"])
    kt = cms_model.BOLTZMANN * (env["SIGNOFF_TEMP"] + 273.15)
    netlist_text = Path(env["SIGNOFF_NETLIST"]).read_text()

    plus, minus = preamp_inputs(netlist_text)
    sampling_text = noise_bench.fill_deck(SAMPLING_DECK, env, variables={"pre_plus": plus, "pre_minus": minus})
    sampling = noise_bench.run_ngspice(sampling_text, "model_sampling", workdir)

    def need(name, values, deck):
        return noise_bench.need(values, name, deck)

    noise_bench.check_level(need("pre_v", sampling, "model_sampling"), need("vref_v", sampling, "model_sampling"),
                            noise_bench.OUTPUT_TOLERANCE, "the preamp output")
    if not 0.98 < need("id_cs", sampling, "model_sampling") / need("id_sf", sampling, "model_sampling") < 1.02:
        raise BenchError("the follower and the column load carry different currents")

    device_input = integrator_input(netlist_text)
    code = cms_model.c2_code(TRANSFER_M)
    transfer_text = noise_bench.fill_deck(TRANSFER_DECK, env, {"code": code}, {"int_input": device_input})
    transfer = noise_bench.run_ngspice(transfer_text, "model_transfer", workdir)
    noise_bench.check_level(need("out_v", transfer, "model_transfer"), need("vref_v", transfer, "model_transfer"),
                            noise_bench.OUTPUT_TOLERANCE, "the integrator output")

    plates = noise_bench.c1_plates(env["SIGNOFF_NETLIST"])
    settling_text = noise_bench.fill_deck(SETTLING_DECK, env, variables={"c1_left": plates[0], "c1_right": plates[1]})
    settling_text = settling_text.replace("v(xint.xnet.c1l)", f"v({plates[0]})").replace("v(xint.xnet.c1r)", f"v({plates[1]})")
    settling = noise_bench.run_ngspice(settling_text, "model_settling", workdir)
    settling_error = need("settling_error", settling, "model_settling")
    pre_step = need("pre_step", settling, "model_settling")
    if not 0.01 < pre_step < 0.04:
        raise BenchError(f"the preamp output stepped by {pre_step * 1e3:.3g} mV, not the 20 mV or so of 200 electrons")
    if not 0 <= settling_error < 0.05:
        raise BenchError(f"C1 misses {settling_error:.3%} of the preamp's step, outside 0 to 5%")

    figures = {}
    a_sf = need("a_sf", sampling, "model_sampling")
    gm_sf = need("gm_sf", sampling, "model_sampling")
    gm_cs = need("gm_cs", sampling, "model_sampling")

    # follower and column source at the follower gate, FD driven
    freq, driven = spectra(workdir / "sampling_driven.raw")
    flicker, white = group_psd(driven, ("xpix.xm_sf",))
    kf_sf, _ = flicker_coefficient(freq, flicker / a_sf**2, "follower")
    xi_sf = white_level(freq, white / a_sf**2) * gm_sf / (4 * kt)
    to_own_gate = (gm_sf / gm_cs) ** 2 / a_sf**2
    flicker, white = group_psd(driven, COLUMN_SOURCE)
    kf_cs, _ = flicker_coefficient(freq, flicker * to_own_gate, "column source")
    xi_cs = white_level(freq, white * to_own_gate) * gm_cs / (4 * kt)

    # G_nSF seen by .noise, floating against driven FD
    floating_freq, floating = spectra(workdir / "sampling_floating.raw")
    if not np.array_equal(floating_freq, freq):
        raise BenchError("the floating and driven runs swept different frequencies")
    sources = ("xpix.xm_sf", *COLUMN_SOURCE)
    ratio = sum(group_psd(floating, sources)) / sum(group_psd(driven, sources))
    figures["g_nsf_noise"] = math.sqrt(float(np.median(ratio[band(freq, WHITE_BAND)])))

    # preamp OTA at its summing node
    freq, summing = spectra(workdir / "sampling_summing.raw")
    flicker, white = group_psd(summing, PREAMP_OTA)
    kf_pre, _ = flicker_coefficient(freq, flicker, "preamp OTA")
    gm_pre = need("gm_pre", sampling, "model_sampling")
    xi_pre = white_level(freq, white) * gm_pre / (4 * kt)

    # integrator OTA at vg in the transfer phase
    freq, summing = spectra(workdir / "transfer_summing.raw")
    flicker, white = group_psd(summing, INTEGRATOR)
    kf_int, _ = flicker_coefficient(freq, flicker, "integrator OTA")
    gm_int = need("gm_int", transfer, "model_transfer")
    xi_int = white_level(freq, white) * gm_int / (4 * kt)

    c_unit = need("c_unit", transfer, "model_transfer")
    caps = capacitances(netlist_text, TOP_NETLIST.read_text(), c_unit)
    channel = cms_model.Channel(
        temperature_k=env["SIGNOFF_TEMP"] + 273.15,
        slot_s=cms.SLOT,
        sampling_error=settling_error,
        gap_slots=1.0 + cms.GAP / cms.SLOT,
        gm_sf=gm_sf,
        gmb_sf=need("gmb_sf", sampling, "model_sampling"),
        xi_sf=xi_sf,
        kf_sf=kf_sf,
        cgs_sf=need("cgs_sf", sampling, "model_sampling"),
        c_fd=need("c_fd", sampling, "model_sampling"),
        a_sf=a_sf,
        gm_cs=gm_cs,
        xi_cs=xi_cs,
        kf_cs=kf_cs,
        c_column=caps["c_in"] + caps["c_column_wiring"],
        gm_pre=gm_pre,
        xi_pre=xi_pre,
        kf_pre=kf_pre,
        a_pre=need("a_pre", sampling, "model_sampling"),
        c_in=caps["c_in"],
        c_f=caps["c_f"],
        c_pre_in=need("cgg_pre", sampling, "model_sampling") + caps["c_pre_in_wiring"],
        c_pre_load=caps["c1"] + caps["c_pre_out"],
        gm_int=gm_int,
        xi_int=xi_int,
        kf_int=kf_int,
        a_int=need("a_int", transfer, "model_transfer"),
        c1=caps["c1"],
        c2_unit=caps["c2_unit"],
        c2_extra=caps["c2_extra"],
        c_vg=need("cgg_int", transfer, "model_transfer") + caps["c_vg_wiring"],
        c_int_load=caps["c_int_load"],
        c_hold=caps["c_hold"],
    )
    figures["g_nsf_model"] = cms_model.g_nsf(channel)
    if abs(figures["g_nsf_model"] / figures["g_nsf_noise"] - 1) > GNSF_TOLERANCE:
        raise BenchError(f"G_nSF is {figures['g_nsf_model']:.3f} by its equation and "
                         f"{figures['g_nsf_noise']:.3f} by .noise")
    return channel, figures


def group_table(channel):
    return {str(m): {key: dict(zip(("flicker", "white"), terms))
                     for key, terms in cms_model.noise_terms(channel, m).items()}
            for m in TABLE_M}


def model(env):
    channel, figures = parameters(env)
    noise = {m: cms_model.read_noise(channel, m) for m in M_VALUES}
    table = group_table(channel)
    (Path(env["SIGNOFF_DIR"]) / GROUPS_FILE).write_text(json.dumps(
        {"corner": env.get("SIGNOFF_CORNER", ""), "temp_c": env["SIGNOFF_TEMP"], "vdd": env["SIGNOFF_VDD"],
         "parameters": channel.__dict__, "variance_v2": table}, indent=1) + "\n")

    printed = {f"read_noise_m{m}_uv": value for m, value in noise.items()}
    printed["noise_ratio_m4_m64"] = noise[4] / noise[64]
    printed.update({f"cms_gain_m{m}": cms_model.cms_gain(channel, m) for m in M_VALUES})
    printed["g_nsf"] = figures["g_nsf_model"]
    printed["g_nsf_noise"] = figures["g_nsf_noise"]
    printed["conversion_gain_uv_per_e"] = cms_model.conversion_gain(channel)
    for key, value in (("kf_sf", channel.kf_sf), ("kf_cs", channel.kf_cs), ("kf_pre", channel.kf_pre),
                       ("kf_int", channel.kf_int)):
        printed[f"{key}_v2"] = value
    for key in ("xi_sf", "xi_cs", "xi_pre", "xi_int", "a_pre", "a_int"):
        printed[key] = getattr(channel, key)
    printed["column_pole_mhz"] = cms_model.column_pole(channel) / 1e6
    printed["preamp_pole_mhz"] = cms_model.preamp_pole(channel) / 1e6
    printed["integrator_pole_mhz"] = cms_model.integrator_pole(channel, 64) / 1e6
    for m in TABLE_M:
        for key, parts in table[str(m)].items():
            for part, variance in parts.items():
                printed[f"{key}_{part}_m{m}_uv2"] = variance * 1e12
    return printed


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python3 -m kersamp.model_bench", file=sys.stderr)
        return 2
    try:
        env = noise_bench.settings(names=noise_bench.GROUPS_ENVIRONMENT)
        printed = model(env)
    except (BenchError, cms.NoiseInputError, cms_model.ModelError, noise_groups.GroupError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    cpu.report()
    return 0


if __name__ == "__main__":
    sys.exit(main())
