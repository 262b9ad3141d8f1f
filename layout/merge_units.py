#!/usr/bin/env python3
"""Folds the parallel unit transistors of Magic's DCO netlist into one instance each with m."""

import argparse
import re
import sys
from pathlib import Path

JUNCTION = ("ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    found = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.strip().lower())
    if not found:
        raise ValueError(f"not a number: {text}")
    return float(found.group(1)) * SCALE.get(found.group(2) or "", 1.0)


def merge(lines):
    """Devices with the same terminals, model, w and l become one line with m = their count and
    the mean junction sizes; everything else passes through in order."""
    groups, order, out = {}, [], []
    for line in lines:
        words = line.split()
        if not (words and words[0].startswith("X") and "fet" in line):
            out.append(line)
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        nodes = [word for word in words[1:] if "=" not in word]
        if "m" in params or len(nodes) != 5:
            raise ValueError(f"unexpected device line: {line.strip()}")
        # a transistor is symmetric: drain and source in a fixed order, with their junctions
        if nodes[0] > nodes[2]:
            nodes[0], nodes[2] = nodes[2], nodes[0]
            params["ad"], params["as"] = params["as"], params["ad"]
            params["pd"], params["ps"] = params["ps"], params["pd"]
        key = (tuple(nodes), params["w"], params["l"])
        if key not in groups:
            groups[key] = (words[0], [])
            order.append(key)
            out.append(key)
        groups[key][1].append(params)
    text = []
    for item in out:
        if not isinstance(item, tuple):
            text.append(item.rstrip("\n"))
            continue
        name, members = groups[item]
        nodes, w, l = item
        sizes = " ".join(f"{k}={sum(number(p[k]) for p in members) / len(members):.6g}" for k in JUNCTION)
        m = f" m={len(members)}" if len(members) > 1 else ""
        text.append(f"{name} {' '.join(nodes)} {sizes} w={w} l={l}{m}")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", help="Magic's netlist (signoff extract)")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    lines = Path(args.source).read_text().splitlines(keepends=True)
    if not any(line.lower().startswith(".subckt") for line in lines):
        print(f"error: {args.source} holds no subcircuit", file=sys.stderr)
        return 1
    merged = merge(lines)
    Path(args.output).write_text("\n".join(merged) + "\n")
    before = sum(1 for line in lines if line.startswith("X"))
    after = sum(1 for line in merged if line.startswith("X"))
    print(f"wrote {args.output}: {before} devices folded into {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
