#!/usr/bin/env python3
"""List the largest noise sources of the noise bench."""

import math
import pathlib
import re
import sys

COUNT = 5
INSTANTS = (("az", "noise_az.txt", "az_scale"), ("crossing", "noise_crossing.txt", "crossing_scale"))

# Integrated noise of one generator, as ngspice prints it after "noise ... 1":
#   onoise_total.m.PATH.MODEL = value        a MOSFET (PATH.MODEL.id and such are its parts)
#   onoise_total_r.PATH.rbody = value        a kit resistor's body or head (_thermal, _1overf are parts)
MOSFET = re.compile(r"^onoise_total\.m\.(?P<path>\S+)\.msky130_\w+\s*=\s*(?P<value>\S+)$")
RESISTOR = re.compile(r"^onoise_total_r\.(?P<path>\S+)\.(?:rbody|rhead)\s*=\s*(?P<value>\S+)$")
ENTRY = re.compile(r"^(\w+)\s*=\s*(\S+)$")


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise SystemExit(f"noise_top: {where}: '{text}' is not a number")
    if not math.isfinite(value) or value < 0:
        raise SystemExit(f"noise_top: {where}: '{text}' is not a noise figure")
    return value


def sources(path):
    """Noise power of each device in one listing, keyed by its instance path."""
    if not path.is_file():
        raise SystemExit(f"noise_top: {path} is missing")
    power = {}
    total = None
    for line in path.read_text().splitlines():
        line = line.strip()
        if line.startswith("onoise_total ") or line.startswith("onoise_total="):
            total = number(line.split("=", 1)[1].strip(), path.name)
            continue
        match = MOSFET.match(line) or RESISTOR.match(line)
        if match:
            value = number(match["value"], path.name)
            power[match["path"]] = power.get(match["path"], 0.0) + value * value
    if total is None or not power:
        raise SystemExit(f"noise_top: {path.name} holds no integrated noise listing")
    return total, power


def scales(path):
    if not path.is_file():
        raise SystemExit(f"noise_top: {path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        match = ENTRY.match(line.strip())
        if match:
            found[match[1]] = number(match[2], path.name)
    return found


def largest(power, count=COUNT):
    """The count largest sources, largest first, as (path, power)."""
    return sorted(power.items(), key=lambda item: (-item[1], item[0]))[:count]


def main(folder):
    folder = pathlib.Path(folder)
    factor = scales(folder / "noise_scale.txt")
    for instant, listing, scale_name in INSTANTS:
        if scale_name not in factor:
            raise SystemExit(f"noise_top: noise_scale.txt has no {scale_name}")
        total, power = sources(folder / listing)
        print(f"noise_top: five largest sources at the {instant} instant, uV at the sensor")
        for rank, (path, value) in enumerate(largest(power), 1):
            share = 100 * value / (total * total)
            microvolts = math.sqrt(value) * factor[scale_name]
            print(f"  {instant} {rank}: {path} {microvolts:.1f} uV, {share:.0f}% of the power")
            print(f"{instant}_source{rank}_uv = {microvolts:.2f}")


if __name__ == "__main__":
    import os
    main(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
