#!/usr/bin/env python3
# Kreslo divider netlister

from pathlib import Path

# ratio 11 : 2 : 65 from VOUT, rhigh units of 2 um by 2 um
SECTIONS = [("VOUT", "PGTAP", 11, "T"), ("PGTAP", "FB", 2, "U"), ("FB", "VSS", 65, "B")]
UNIT = "rhigh w=2u l=2u"


def netlist():
    lines = [
        "* Kreslo feedback divider",
        "* Written by spice/ldo_div.py; edit that script, not this file.",
        "",
        ".subckt ldo_div VOUT PGTAP FB VSS",
        "",
        "* 78 units of about 1.47 kOhm, 115 kOhm in all, 7.8 uA at 0.9 V",
        "* The layout adds a dummy unit at each end of the row, both ends tied to VSS.",
    ]
    count = 0
    for top, bottom, units, prefix in SECTIONS:
        lines += ["", f"* {units} units from {top} to {bottom}"]
        nodes = [top] + [f"{prefix}{i}" for i in range(1, units)] + [bottom]
        for upper, lower in zip(nodes, nodes[1:]):
            count += 1
            lines.append(f"XR{count} {upper} {lower} VSS {UNIT}")
    lines += [".ends"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = Path(__file__).with_name("ldo_div.spice")
    target.write_text(netlist())
    print(f"wrote {target}")
