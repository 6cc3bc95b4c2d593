#!/usr/bin/env python3
# Output noise split by device group

import math
import os
import re
import sys
from pathlib import Path

OUTPUT_TOTAL = "onoise_total"

# The PSP model's induced gate noise (igig) is correlated with its channel noise (idid) and split
# from it by the model's own construction, so both count as white.
FLICKER = re.compile(r"flicker|1/f|1overf")
BLOCKS = {"xbias": "ldo_bias", "xea": "ldo_ea", "xpass": "ldo_pass", "xdiv": "ldo_div", "xpg": "ldo_pg"}

# The per-source entries add up to the total in power. A wider gap means a source was lost.
TOLERANCE = 1e-3

# groups of instances below the macro's blocks, first match wins
GROUPS = [
    ("ldo_ea pair XM1, XM2", r"xea\.xm[12][a-z]?"),
    ("ldo_ea mirror XM3, XM4", r"xea\.xm[34][a-z]?"),
    ("ldo_ea current buffer XCG, XCG1", r"xea\.xcg1?"),
    ("ldo_ea tail XMT, XMB, XMA, XMS, XMSD, XMCAP", r"xea\.(xmt|xmb\d|xma\d|xms|xmsd|xmcap)"),
    ("ldo_ea soft-start snap XSNAP", r"xea\.xsnap"),
    ("ldo_ea soft-start ramp and capacitor", r"xea\.(xramp|xrd|xrn|xrs\d|xpre|xcss)"),
    ("ldo_div resistors", r"xdiv\.xr\d+"),
    ("ldo_pass pass and sense", r"xpass\.(xmpa|xmpb|xms)"),
    ("ldo_pass gate snubber XRSN, XCSN", r"xpass\.(xrsn|xcsn)"),
    ("ldo_pass compensation capacitor XCC", r"xpass\.xcc"),
]


class NoiseSplitError(Exception):
    pass


def parse_print(text):
    """Read ngspice's 'print all' of the noise2 plot as the total and its output entries."""
    total = None
    entries = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith(OUTPUT_TOTAL):
            continue
        name, separator, value = line.rpartition(" = ")
        try:
            value = float(value)
        except ValueError:
            raise NoiseSplitError(f"line {number}: not a number in '{line.strip()}'") from None
        if not separator or not name.strip():
            raise NoiseSplitError(f"line {number}: no 'name = value' in '{line.strip()}'")
        if not math.isfinite(value) or value < 0:
            raise NoiseSplitError(f"line {number}: {value} is no noise voltage")
        name = name.strip()
        if name == OUTPUT_TOTAL:
            if total is not None:
                raise NoiseSplitError(f"line {number}: a second {OUTPUT_TOTAL}")
            total = value
        elif name.startswith(OUTPUT_TOTAL + "_"):
            entries.append((name[len(OUTPUT_TOTAL) + 1:], value))
        else:
            raise NoiseSplitError(f"line {number}: unknown entry '{name}'")
    if total is None:
        raise NoiseSplitError(f"no {OUTPUT_TOTAL}: not the noise2 plot of a .noise run")
    if not entries:
        raise NoiseSplitError("no entry for a device: run .noise with a points-per-summary of 1")
    return total, entries


def split_sources(entries):
    """Separate the device totals from the sources, and give each source its device and kind."""
    names = {name for name, _ in entries}
    devices = set()
    for name in names:
        for match in re.finditer("_", name):
            if name[:match.start()] in names:
                devices.add(name[:match.start()])
    sources = []
    for name, value in entries:
        if name in devices:
            continue
        owners = [name[:match.start()] for match in re.finditer("_", name) if name[:match.start()] in devices]
        if not owners:
            raise NoiseSplitError(f"source '{name}' belongs to no device")
        device = max(owners, key=len)
        sources.append((device, name[len(device) + 1:], value))
    return sources


def instance(device):
    """Turn ngspice's device name (n.xdut.xcore.xea.xm1a.nsg13_lv_nmos) into the instance path."""
    path = device.split(".", 1)[1] if re.match(r"[a-z]\.", device) else device
    parts = path.split(".")
    return ".".join(parts[:-1]) if len(parts) > 1 else path


def group(path):
    inside = re.match(r"xdut\.xcore\.(.*)", path)
    if not inside:
        return "bench"
    below = inside.group(1)
    for label, pattern in GROUPS:
        if re.fullmatch(pattern, below):
            return label
    block = BLOCKS.get(below.split(".")[0], below.split(".")[0])
    named = any(label.startswith(block + " ") for label, _ in GROUPS)
    return f"{block}, other" if named else block


def noise_split(text):
    """Return the total and {group: (white power, flicker power)} in V^2."""
    total, entries = parse_print(text)
    groups = {}
    for device, kind, value in split_sources(entries):
        label = group(instance(device))
        white, flicker = groups.get(label, (0.0, 0.0))
        if FLICKER.search(kind):
            flicker += value ** 2
        else:
            white += value ** 2
        groups[label] = (white, flicker)
    summed = sum(white + flicker for white, flicker in groups.values())
    if abs(summed - total ** 2) > TOLERANCE * total ** 2:
        raise NoiseSplitError(f"the sources add up to {math.sqrt(summed) * 1e6:.3f} uV, "
                              f"not the total's {total * 1e6:.3f} uV")
    return total, groups


def table(total, groups):
    lines = ["| Group | White (uV) | Flicker (uV) | Total (uV) | Share of power (%) |",
             "|---|---|---|---|---|"]
    rows = sorted(groups.items(), key=lambda item: -sum(item[1]))
    for label, (white, flicker) in rows:
        lines.append(f"| {label} | {math.sqrt(white) * 1e6:.2f} | {math.sqrt(flicker) * 1e6:.2f} | "
                     f"{math.sqrt(white + flicker) * 1e6:.2f} | {100 * (white + flicker) / total ** 2:.1f} |")
    white = sum(part[0] for part in groups.values())
    flicker = sum(part[1] for part in groups.values())
    lines.append(f"| all | {math.sqrt(white) * 1e6:.2f} | {math.sqrt(flicker) * 1e6:.2f} | "
                 f"{total * 1e6:.2f} | 100.0 |")
    return "\n".join(lines)


def main(argv):
    paths = [Path(arg) for arg in argv[1:]]
    if not paths:
        if "SIGNOFF_DIR" not in os.environ:
            print("usage: noise_split.py [NOISE2_PRINT ...] (or run as a post with $SIGNOFF_DIR)", file=sys.stderr)
            return 2
        paths = [Path(os.environ["SIGNOFF_DIR"]) / "noise_split.txt"]
    failed = False
    for path in paths:
        try:
            if not path.is_file():
                raise NoiseSplitError("missing")
            total, groups = noise_split(path.read_text())
        except NoiseSplitError as error:
            print(f"noise_split: {path}: {error}", file=sys.stderr)
            failed = True
            continue
        print(f"noise_split: {path}, {total * 1e6:.2f} uVrms over the .noise sweep")
        print(table(total, groups))
        print()
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
