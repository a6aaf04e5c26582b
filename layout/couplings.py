"""Coupling capacitances of the extracted core, each beside its mirror image about x = 0."""

import argparse
import sys

# nets that the mirror about x = 0 exchanges; every other net is its own image
MIRROR_PAIRS = [
    ("c2", "cs"), ("pre_p", "pre_n"), ("set_b", "rst_b"), ("xset", "xrst"), ("set", "rst"),
    ("q", "q_b"), ("xsr_set_mid", "xsr_rst_mid"), ("sthr", "ssig"), ("sthr_b", "ssig_b"),
    ("pre2", "pres"), ("pre2_b", "pres_b"),
]
MIRROR = {a: b for a, b in MIRROR_PAIRS} | {b: a for a, b in MIRROR_PAIRS}

# the comparator's nets whose couplings are listed by default
WATCHED = ["c2", "cs", "pre_p", "pre_n", "set_b", "rst_b", "xset", "xrst", "latch", "cd"]


class ParseError(ValueError):
    pass


def read(path):
    """Coupling capacitors of a Magic netlist as {(a, b): farad} with a < b. Ground capacitors
    and devices are skipped. A capacitor line that can't be read is an error."""
    couplings = {}
    with open(path) as netlist:
        text = netlist.read()
    if ".subckt" not in text.lower():
        raise ParseError(f"{path}: no subcircuit")
    for number, line in enumerate(text.splitlines(), 1):
        if not line or line[0] not in "Cc":
            continue
        fields = line.split()
        if len(fields) != 4:
            raise ParseError(f"{path}:{number}: capacitor line with {len(fields)} fields")
        _, a, b, value = fields
        try:
            farad = float(value)
        except ValueError:
            raise ParseError(f"{path}:{number}: value {value!r}") from None
        if farad < 0:
            raise ParseError(f"{path}:{number}: negative capacitance")
        key = tuple(sorted((a, b)))
        couplings[key] = couplings.get(key, 0.0) + farad
    if not couplings:
        raise ParseError(f"{path}: no capacitors")
    return couplings


def image(pair):
    return tuple(sorted(MIRROR.get(net, net) for net in pair))


def table(couplings, nets=WATCHED, floor=0.05e-15):
    """Rows (a, b, fF, mirror a, mirror b, mirror fF) for every coupling between two watched
    nets, or a watched net and any signal net, above floor. A pair and its image are one row."""
    rows, seen = [], set()
    for pair in sorted(couplings):
        if pair in seen or not (set(pair) & set(nets)):
            continue
        if {"vdd", "vss"} & set(pair):
            continue
        other = image(pair)
        seen.update((pair, other))
        value, mirrored = couplings[pair], couplings.get(other, 0.0)
        if max(value, mirrored) < floor:
            continue
        if other == pair:
            rows.append((*pair, value * 1e15, *other, value * 1e15))
            continue
        rows.append((*pair, value * 1e15, *other, mirrored * 1e15))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="+", help="extracted netlists, compared column by column")
    parser.add_argument("--nets", default=",".join(WATCHED))
    parser.add_argument("--pairs", help="a-b,c-d: print only these couplings and their images")
    args = parser.parse_args(argv)
    try:
        sets = [read(path) for path in args.netlist]
    except (OSError, ParseError) as error:
        sys.exit(f"couplings.py: {error}")

    if args.pairs:
        keys = [tuple(sorted(item.split("-"))) for item in args.pairs.split(",")]
    else:
        keys = []
        for couplings in sets:
            for a, b, *_ in table(couplings, args.nets.split(",")):
                if (a, b) not in keys:
                    keys.append((a, b))
    for key in keys:
        other = image(key)
        cells = []
        for couplings in sets:
            cells.append(f"{couplings.get(key, 0.0) * 1e15:7.3f} {couplings.get(other, 0.0) * 1e15:7.3f}")
        label = f"{key[0]}-{key[1]}" if other == key else f"{key[0]}-{key[1]} / {other[0]}-{other[1]}"
        print(f"{label:32s} " + "   ".join(cells))


if __name__ == "__main__":
    main()
