#!/usr/bin/env python3
"""usage: merge_devices.py EXTRACTED.spice MERGED.spice"""

import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
AREAS = ("ad", "as", "pd", "ps")


class MergeError(ValueError):
    pass


def _parameters(words, line):
    found = {}
    for word in words:
        match = re.fullmatch(rf"(\w+)=({NUMBER})", word)
        if not match:
            raise MergeError(f"not a parameter {word!r} in {line[:80]!r}")
        found[match[1].lower()] = float(match[2])
    return found


def _device(line):
    words = line.split()
    if len(words) < 6:
        raise MergeError(f"too few fields in {line[:80]!r}")
    name, d, g, s, b, model = words[:6]
    values = _parameters(words[6:], line)
    if "w" not in values or "l" not in values:
        raise MergeError(f"a transistor without w or l: {line[:80]!r}")
    if values.get("nf", 1) != 1:
        raise MergeError(f"a transistor that is already several fingers: {line[:80]!r}")
    for key in AREAS:
        values.setdefault(key, 0.0)
    return {"name": name, "d": d, "g": g, "s": s, "b": b, "model": model, **values}


def merge(text):
    """The extracted netlist with the parallel fingers of each transistor joined into one nf device.

    Fingers join when model, gate, bulk, length, finger width and diffusion nets agree in either
    orientation, because an nf device is binned by its finger width. A dummy with every terminal on
    one net is dropped and its junctions move to a kept device on that net. A resistor with both
    ends on one net is dropped too.
    """
    out, groups, dummies, order = [], {}, [], []
    inside = False
    for line in text.split("\n"):
        stripped = line.strip()
        lower = stripped.lower()
        if not stripped or stripped.startswith("*"):
            out.append(line)
        elif lower.startswith(".subckt"):
            if inside:
                raise MergeError("a .subckt inside a .subckt")
            inside = True
            out.append(line)
        elif lower.startswith(".ends"):
            if not inside:
                raise MergeError(".ends without .subckt")
            out += _merged(groups, order, dummies)
            groups, dummies, order = {}, [], []
            inside = False
            out.append(line)
        elif not inside:
            raise MergeError(f"a line outside the subcircuit: {stripped[:80]!r}")
        elif stripped[0] in "xX" and "fet" in stripped.split()[5 if len(stripped.split()) > 5 else -1].lower():
            device = _device(stripped)
            if device["d"] == device["s"] == device["g"]:
                dummies.append(device)
                continue
            key = (device["model"], device["g"], device["b"], frozenset((device["d"], device["s"])), device["l"], device["w"])
            if key not in groups:
                groups[key] = []
                order.append(key)
            groups[key].append(device)
        elif stripped[0] in "xX" and "res_" in stripped.lower():
            words = stripped.split()
            if words[1] != words[2]:
                out.append(line)
        elif stripped[0] in "cC":
            out.append(line)
        else:
            raise MergeError(f"an element that is neither a transistor, a resistor nor a capacitor: {stripped[:80]!r}")
    if inside:
        raise MergeError("the file ends inside a .subckt")
    return "\n".join(out)


def _merged(groups, order, dummies):
    devices = []
    for key in order:
        fingers = groups[key]
        first = fingers[0]
        device = {name: first[name] for name in ("name", "d", "g", "s", "b", "model", "w", "l")}
        device.update({area: 0.0 for area in AREAS})
        for finger in fingers:
            same = finger["d"] == first["d"]
            device["ad"] += finger["ad"] if same else finger["as"]
            device["as"] += finger["as"] if same else finger["ad"]
            device["pd"] += finger["pd"] if same else finger["ps"]
            device["ps"] += finger["ps"] if same else finger["pd"]
        device["nf"] = len(fingers)
        devices.append(device)
    for dummy in dummies:
        net = dummy["d"]
        home = next((device for device in devices if net in (device["d"], device["s"])), None)
        if home is None:
            dummy = dict(dummy, nf=1)
            devices.append(dummy)
            continue
        side = "d" if home["d"] == net else "s"
        home["a" + side] += dummy["ad"] + dummy["as"]
        home["p" + side] += dummy["pd"] + dummy["ps"]
    lines = []
    for device in devices:
        lines.append(f"{device['name']} {device['d']} {device['g']} {device['s']} {device['b']} {device['model']} "
                     f"w={device['w'] * device['nf']:.6g} l={device['l']:.6g} nf={device['nf']} "
                     + " ".join(f"{area}={device[area]:.6g}" for area in AREAS))
    return lines


def main(source, target):
    source, target = Path(source), Path(target)
    if not source.is_file():
        raise MergeError(f"{source}: no such file")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(merge(source.read_text()) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__.strip())
    try:
        main(sys.argv[1], sys.argv[2])
    except (MergeError, OSError) as error:
        sys.exit(f"merge_devices: {error}")
