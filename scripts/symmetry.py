#!/usr/bin/env python3
"""Pair symmetry of the extracted transconductor."""
import argparse
import re
import sys
from pathlib import Path

PARTNERS = [("inp", "inn"), ("outp", "outn"), ("rp", "rn"), ("gp", "gn"), ("tp", "tn"),
            ("mp", "mn"), ("fp", "fn")]
GROUNDS = {"vss", "vsubs", "sub", "substrate", "0"}
ABSOLUTE_FF = 1.0
RELATIVE = 0.02

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}

# Magic names an unlabelled net after a corner of its lowest tile (a_2120_n8318#)
POSITIONAL = re.compile(r"^[aw]_n?\d+_n?\d+#$|^label\d+x$")


class SymmetryError(Exception):
    pass


def partner_map():
    swap = {}
    for p, n in PARTNERS:
        swap[p], swap[n] = n, p
    return swap


def farads(text, line):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)", text.lower())
    if not match:
        raise SymmetryError(f"no capacitance in {line!r}")
    number, suffix = float(match[1]), match[2]
    if not suffix:
        return number
    for key in sorted(SUFFIXES, key=len, reverse=True):
        if suffix.startswith(key):
            return number * SUFFIXES[key]
    raise SymmetryError(f"unknown unit {suffix!r} in {line!r}")


def read_capacitors(path, cell):
    if not path.is_file():
        raise SymmetryError(f"{path}: no such file")
    lines = []
    for raw in path.read_text(errors="replace").splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)

    inside, found, capacitors, nets = False, False, [], set()
    for line in lines:
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt" and len(tokens) > 1 and tokens[1] == cell:
            inside, found = True, True
            nets.update(net.lower() for net in tokens[2:])
        elif head == ".ends" and inside:
            inside = False
        elif inside and head.startswith("c"):
            if len(tokens) < 4:
                raise SymmetryError(f"capacitor with too few fields: {line!r}")
            a, b = tokens[1].lower(), tokens[2].lower()
            capacitors.append((a, b, farads(tokens[3], line)))
            nets.update((a, b))
        elif inside:
            nets.update(token.lower() for token in tokens[1:] if "=" not in token)
    if not found:
        raise SymmetryError(f"{path}: no .subckt {cell}")
    if inside:
        raise SymmetryError(f"{path}: .subckt {cell} has no .ends")
    if not capacitors:
        raise SymmetryError(f"{path}: .subckt {cell} holds no capacitor")
    return capacitors, nets


def totals(capacitors):
    couplings, grounds = {}, {}
    for a, b, value in capacitors:
        if a == b:
            continue
        if a in GROUNDS and b in GROUNDS:
            continue
        if a in GROUNDS or b in GROUNDS:
            net = b if a in GROUNDS else a
            grounds[net] = grounds.get(net, 0.0) + value
        else:
            key = tuple(sorted((a, b)))
            couplings[key] = couplings.get(key, 0.0) + value
    return couplings, grounds


def passes(first, second):
    difference = abs(first - second)
    return difference <= ABSOLUTE_FF * 1e-15 or difference <= RELATIVE * max(abs(first), abs(second))


def compare(capacitors, nets):
    swap = partner_map()
    positional = sorted(net for net in nets if POSITIONAL.match(net))
    if positional:
        raise SymmetryError("nets named by position have no known partner, so the extraction "
                            f"was not matched to the schematic: {', '.join(positional[:6])}")
    absent = sorted(net for net in swap if net not in nets)
    if absent:
        raise SymmetryError(f"paired nets missing from the extraction: {', '.join(absent)}")
    mirror = lambda net: swap.get(net, net)

    couplings, grounds = totals(capacitors)
    p_side = {p for p, _ in PARTNERS}
    rows, seen = [], set()
    for key in sorted(couplings, key=lambda key: (-sum(net in p_side for net in key), key)):
        image = tuple(sorted(map(mirror, key)))
        if image == key or key in seen:
            continue
        seen.update((key, image))
        rows.append((f"{key[0]}-{key[1]}", couplings[key], f"{image[0]}-{image[1]}",
                     couplings.get(image, 0.0)))
    for p, n in PARTNERS:
        rows.append((f"{p}-ground", grounds.get(p, 0.0), f"{n}-ground", grounds.get(n, 0.0)))
    return rows


def print_table(rows):
    print(f"{'pair':<16} {'fF':>9} {'mirror':<16} {'fF':>9} {'diff fF':>9}  result")
    misses = 0
    for name, value, image, image_value in rows:
        ok = passes(value, image_value)
        misses += not ok
        print(f"{name:<16} {value * 1e15:9.3f} {image:<16} {image_value * 1e15:9.3f} "
              f"{abs(value - image_value) * 1e15:9.3f}  {'pass' if ok else 'MISS'}")
    print(f"{len(rows)} pairs compared, {misses} missed "
          f"(limit {ABSOLUTE_FF:g} fF or {RELATIVE * 100:g}% of the larger)")
    return misses


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path, help="extracted netlist with schematic net names")
    parser.add_argument("--cell", default="nevlin_ota")
    args = parser.parse_args()
    try:
        capacitors, nets = read_capacitors(args.netlist, args.cell)
        print(f"read {len(capacitors)} capacitors of {args.cell} from {args.netlist}")
        rows = compare(capacitors, nets)
    except SymmetryError as error:
        print(f"symmetry.py: error: {error}", file=sys.stderr)
        sys.exit(2)
    sys.exit(1 if print_table(rows) else 0)


if __name__ == "__main__":
    main()
