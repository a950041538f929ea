"""Read noise by device group, from the .noise contributions of every device, and its table."""

import argparse
import fnmatch
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

# noise generators of a PSP device other than its flicker noise
WHITE_GENERATORS = (
    "idid", "ididedge", "ibd", "ibs", "igd", "igig", "igs",
    "rbulk", "rdrain", "rgate", "rjund", "rjuns", "rsource", "rwell",
)
PSP_GENERATORS = (*WHITE_GENERATORS, "flicker")
RESISTOR_GENERATORS = ("thermal", "1overf")

C1_SWITCHES = ("xint.xnet.xs[12].xm_[np]", "xint.xnet.xs[12]d.xm_[np]")

# key, label, device patterns, decks it applies to (None: every deck)
GROUPS = (
    ("follower", "Follower", ("xpix.xm_sf",), None),
    ("select", "Select switch", ("xpix.xm_sel",), None),
    ("load", "Column load", ("xload.xm_*",), None),
    ("bias", "Bias generator", ("xbias.xm*",), None),
    ("pre_pair", "Preamp input pair", ("xpre.xota.xm1", "xpre.xota.xm2"), None),
    ("pre_mirror", "Preamp mirror, cascodes, tail and bias", ("xpre.xota.xm[3-9]", "xpre.xota.xm1[0-7]"), None),
    ("int_ota", "Integrator OTA", ("xint.xota.xm*",), None),
    ("switches", "Clamp, reset and C2 switches",
     ("xpre.xmc[np]", "xpre.xnet.xmc[np]", "xint.xnet.xsr.xm_[np]", "xint.xnet.xg[1248].x*.xm_[np]"), None),
    ("ktc1_sampling", "kT/C1, sampling (C1 switches)", C1_SWITCHES, ("sampling",)),
    ("ktc1_transfer", "kT/C1, transfer (C1 switches)", C1_SWITCHES, ("transfer",)),
    ("int_reset", "kT/C2, integrator reset", (), ()),
    ("hold", "kT/C, hold", (), ()),
    ("bench", "Bench sources and capacitor series resistors", ("r*", "*.xc*.r1"), None),
)
GROUP_KEYS = tuple(key for key, *_ in GROUPS)
LABELS = {key: label for key, label, *_ in GROUPS}
PARTS = ("flicker", "white")
TABLE_M = (4, 64)
GENERATOR = "python3 -m kersamp.noise_groups"

# a flicker part below this fraction of its device's total is rounding, not a negative PSD
ROUNDING = 1e-9


class GroupError(ValueError):
    pass


# ngspice rawfile

def read_raw(path):
    """Frequency and vectors of a binary ngspice rawfile of one real plot; repeated names are kept as lists."""
    path = Path(path)
    if not path.is_file():
        raise GroupError(f"no rawfile {path}")
    data = path.read_bytes()
    head, marker, body = data.partition(b"Binary:\n")
    if not marker:
        raise GroupError(f"{path}: not a binary rawfile")
    lines = head.decode("ascii", errors="replace").splitlines()
    fields = dict(line.split(":", 1) for line in lines if ":" in line and not line.startswith("\t"))
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise GroupError(f"{path}: no variable or point count") from None
    if fields.get("Flags", "").strip() != "real":
        raise GroupError(f"{path}: expected real data, got flags {fields.get('Flags', '').strip()!r}")
    if "Variables:" not in lines:
        raise GroupError(f"{path}: no variable list")
    start = lines.index("Variables:") + 1
    entries = [line.split("\t") for line in lines[start:start + count]]
    if len(entries) != count or any(len(entry) < 3 for entry in entries):
        raise GroupError(f"{path}: variable list is short or garbled")
    names = [entry[2].lower() for entry in entries]
    if len(body) != count * points * 8:
        raise GroupError(f"{path}: {len(body)} bytes of data, expected {count * points * 8}")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if names[0] != "frequency":
        raise GroupError(f"{path}: first vector is {names[0]}, not frequency")
    vectors = {}
    for index, name in enumerate(names[1:], start=1):
        vectors.setdefault(name, []).append(values[:, index].copy())
    return values[:, 0].copy(), vectors


# Devices

def device_name(vector):
    """Instance path of a device's total noise vector: onoise_n.xpix.xm_sf.nsg13_hv_nmos is xpix.xm_sf."""
    name = vector[len("onoise_"):]
    mos = re.fullmatch(r"n\.(.+)\.nsg13_hv_[np]mos", name)
    if mos:
        return mos.group(1), "mos"
    inner = re.fullmatch(r"r\.(.+)", name)
    if inner:
        return inner.group(1), "resistor"
    if re.fullmatch(r"r[^.]*", name):
        return name, "resistor"
    raise GroupError(f"unknown kind of noise source {vector}")


def device_spectra(vectors):
    """Flicker and white PSD of every device at the output, from the device totals and their generators.

    The flicker part is the total less the white generators, because PSP names two generators
    "flicker" and a rawfile keeps both under one name.
    """
    totals = {}
    for name in vectors:
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        generator = name.rsplit("_", 1)[-1]
        if generator in PSP_GENERATORS + RESISTOR_GENERATORS and name[: -len(generator) - 1] in vectors:
            continue
        totals[name] = vectors[name]

    spectra = {}
    for vector, copies in totals.items():
        if len(copies) != 1:
            raise GroupError(f"{vector} appears {len(copies)} times")
        device, kind = device_name(vector)
        if device in spectra:
            raise GroupError(f"two noise vectors name the device {device}")
        total = copies[0]
        generators = WHITE_GENERATORS if kind == "mos" else ("thermal",)
        missing = [generator for generator in generators if f"{vector}_{generator}" not in vectors]
        if missing:
            raise GroupError(f"{vector} has no generator {', '.join(missing)}")
        white = sum(vectors[f"{vector}_{generator}"][0] for generator in generators)
        own = [total, *(values for generator in PSP_GENERATORS + RESISTOR_GENERATORS
                        for values in vectors.get(f"{vector}_{generator}", []))]
        if not all(np.all(np.isfinite(values)) for values in own):
            raise GroupError(f"{device}: noise that is not finite")
        if any(np.any(values < 0) for values in own):
            raise GroupError(f"{device}: negative noise")
        flicker = total - white
        if np.any(flicker < -ROUNDING * total):
            raise GroupError(f"{device}: white generators exceed the device total")
        spectra[device] = {"flicker": np.maximum(flicker, 0.0), "white": white}
    if not spectra:
        raise GroupError("no device noise vectors")
    return spectra


def group_of(device, deck):
    matches = [key for key, _, patterns, decks in GROUPS
               if (decks is None or deck in decks) and any(fnmatch.fnmatchcase(device, p) for p in patterns)]
    if len(matches) != 1:
        found = "no group" if not matches else f"groups {', '.join(matches)}"
        raise GroupError(f"device {device} in the {deck} deck matches {found}")
    return matches[0]


def group_spectra(spectra, deck):
    """PSD of each group, flicker and white, summed over its devices."""
    groups = {}
    for device, parts in spectra.items():
        group = groups.setdefault(group_of(device, deck), {part: 0.0 for part in PARTS})
        for part in PARTS:
            group[part] = group[part] + parts[part]
    return groups


def shares(groups, total):
    """Each group's flicker and white PSD as a share of the deck's total PSD, keyed (group, part)."""
    return {(key, part): np.asarray(parts[part]) / total for key, parts in groups.items() for part in PARTS}


# Table

def check_result(result, source):
    for name in ("corner", "temp_c", "vdd", "bench_variance", "direct_variance", "groups"):
        if name not in result:
            raise GroupError(f"{source}: no {name}")
    missing = [key for key in GROUP_KEYS if key not in result["groups"]]
    if missing:
        raise GroupError(f"{source}: no group {', '.join(missing)}")
    unknown = [key for key in result["groups"] if key not in GROUP_KEYS]
    if unknown:
        raise GroupError(f"{source}: unknown group {', '.join(unknown)}")
    for m in TABLE_M:
        try:
            values = [result["bench_variance"][str(m)], result["direct_variance"][str(m)]]
            values += [result["groups"][key][part][str(m)] for key in GROUP_KEYS for part in PARTS]
        except (KeyError, TypeError):
            raise GroupError(f"{source}: a variance at M = {m} is missing") from None
        if any(not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0 for value in values):
            raise GroupError(f"{source}: a variance at M = {m} is negative or not finite")
        if result["bench_variance"][str(m)] <= 0:
            raise GroupError(f"{source}: bench variance at M = {m} is not positive")


def load_results(paths):
    results = []
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise GroupError(f"no result file {path}")
        try:
            result = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise GroupError(f"{path}: not JSON ({error})") from None
        check_result(result, path)
        results.append(result)
    if not results:
        raise GroupError("no result files given")
    return results


def uv2(variance):
    """V^2 as uV^2, three significant figures and no exponent."""
    value = variance * 1e12
    if value == 0:
        return "0"
    if value >= 100:
        return f"{value:.0f}"
    if value >= 0.01:
        return f"{value:.3g}"
    return "< 0.01"


def simple_table(header, rows, indent="   "):
    widths = [max(len(str(row[column])) for row in [header, *rows]) for column in range(len(header))]
    rule = indent + "  ".join("=" * width for width in widths)
    lines = [rule, indent + "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += [indent + "  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    lines.append(rule)
    return lines


def summed(result, m):
    return sum(result["groups"][key][part][str(m)] for key in GROUP_KEYS for part in PARTS)


def corner_table(result):
    rows = []
    for key in GROUP_KEYS:
        group = result["groups"][key]
        rows.append([LABELS[key], *(uv2(group[part][str(m)]) for m in TABLE_M for part in PARTS)])
    totals = [sum(result["groups"][key][part][str(m)] for key in GROUP_KEYS) for m in TABLE_M for part in PARTS]
    rows.append(["Total", *(uv2(value) for value in totals)])
    header = ["Group", *(f"{part}, M = {m}" for m in TABLE_M for part in ("1/f", "white"))]
    title = f"{result['corner']}, {result['vdd']:g} V, {result['temp_c']:g} C"
    return [f".. table:: {title}", "", *simple_table(header, rows)]


def summary_table(results):
    rows = []
    for result in results:
        bench = {m: result["bench_variance"][str(m)] for m in TABLE_M}
        ota = {m: sum(result["groups"]["int_ota"][part][str(m)] for part in PARTS) for m in TABLE_M}
        rows.append([
            result["corner"],
            *(f"{math.sqrt(bench[m]) * 1e6:.1f}" for m in TABLE_M),
            f"{math.sqrt(bench[4] / bench[64]):.3f}",
            *(f"{math.sqrt(ota[m]) * 1e6:.1f}" for m in TABLE_M),
            f"{math.sqrt(bench[64] - ota[64]) * 1e6:.1f}",
            f"{math.sqrt((bench[4] - ota[4]) / (bench[64] - ota[64])):.3f}",
        ])
    header = ["Corner", "M = 4", "M = 64", "M = 4 over M = 64", "OTA, M = 4", "OTA, M = 64",
              "M = 64 without OTA", "Ratio without OTA"]
    return [".. table:: Read noise and the integrator OTA's part of it (uVrms)", "", *simple_table(header, rows)]


def closure_table(results):
    rows = []
    for result in results:
        bench = {m: result["bench_variance"][str(m)] for m in TABLE_M}
        split = max(abs(summed(result, m) / bench[m] - 1) for m in TABLE_M)
        direct = max(abs(result["direct_variance"][str(m)] / bench[m] - 1) for m in TABLE_M)
        rows.append([result["corner"], f"{split:.1e}", f"{direct:.1e}"])
    header = ["Corner", "Sum of the groups", "Groups integrated one by one"]
    return [".. table:: Largest relative difference from the bench's own total variance, M = 4 and 64", "",
            *simple_table(header, rows)]


def table_text(results):
    lines = [
        f".. Generated by {GENERATOR} from the noise_groups bench, one noise_groups.json a corner.",
        ".. Do not edit by hand.",
        "",
        "Read noise at the source-follower gate, a .noise estimate of the schematic passed through the CMS",
        "transfer function. The group tables give variances in uV2, and their integrator reset and hold rows",
        "are the bench's analytical kT/C terms.",
        "",
        *summary_table(results),
        "",
        *closure_table(results),
    ]
    for result in results:
        lines += ["", *corner_table(result)]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Table of read noise by device group")
    parser.add_argument("results", nargs="+", help="noise_groups.json of each corner, in table order")
    parser.add_argument("--out", help="file to write (default: standard output)")
    args = parser.parse_args(argv)
    try:
        text = table_text(load_results(args.results))
    except GroupError as error:
        print(f"noise_groups: {error}", file=sys.stderr)
        return 1
    if args.out:
        Path(args.out).write_text(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
