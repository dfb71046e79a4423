#!/usr/bin/env python3
"""Merges the parallel fingers of an extracted netlist into one device each: merged.py IN.spice OUT.spice"""
import re
import sys
from collections import OrderedDict
from pathlib import Path

SUMMED = ("w", "ad", "as", "pd", "ps")
# Magic writes a large perimeter with a suffix (ps=1.02022k)
SUFFIX = {"": 1.0, "k": 1e3, "meg": 1e6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def value(word):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[kmunpf]?)", word.lower())
    if not match:
        raise SystemExit(f"merged.py: '{word}' is not a number")
    return float(match[1]) * SUFFIX[match[2]]


def device(line):
    """(key, parameters) of a MOS line X.. d g s b model k=v ..., or None for any other line."""
    words = line.split()
    if len(words) < 6 or not words[0].lower().startswith("x") or "fet_" not in words[5]:
        return None
    drain, gate, source, body, model = words[1:6]
    params = dict(word.lower().split("=", 1) for word in words[6:])
    if set(params) - set(SUMMED) - {"l", "nf", "m"} or params.get("m", "1") != "1":
        raise SystemExit(f"merged.py: a device line it does not know: {line}")
    # drain and source are interchangeable; fingers of one width and length in parallel merge
    ends = tuple(sorted((drain, source)))
    return (model, gate, body, ends, params["l"], value(params["w"]) / int(params.get("nf", 1))), params


def merge(text):
    groups, out, first = OrderedDict(), [], None
    for line in text.split("\n"):
        found = device(line)
        if found is None:
            out.append(line)
            continue
        key, params = found
        if first is None:
            first = len(out)
        group = groups.setdefault(key, {name: 0.0 for name in SUMMED} | {"nf": 0})
        for name in SUMMED:
            group[name] += value(params.get(name, "0"))
        group["nf"] += int(params.get("nf", 1))
    lines = []
    for index, ((model, gate, body, (end_a, end_b), length, _), group) in enumerate(groups.items()):
        sums = " ".join(f"{name}={group[name]:.6g}" for name in SUMMED)
        lines.append(f"Xm{index} {end_a} {gate} {end_b} {body} {model} l={length} nf={group['nf']} {sums}")
    if first is None:
        return text
    return "\n".join(out[:first] + lines + out[first:])


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merged.py IN.spice OUT.spice")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    text = source.read_text()
    if not re.search(r"(?im)^\.subckt\s", text):
        sys.exit(f"merged.py: no subcircuit in {source}")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(merge(text))


if __name__ == "__main__":
    main()
