"""Merge a transistor's fingers in an extracted netlist into one multi-finger device.

Magic writes every finger of a multi-finger MOS as its own device with its own junction areas.
In ngspice that multiplies the transient's work by the finger count (idle ran over 30 minutes on
the extracted core against 4 on the schematic). Fingers that share gate, bulk, length and finger
width, and whose drain and source are the same two nets in either order, are one device of the
schematic: they become one line with w = the sum, ng = the count, and ad, as, pd, ps summed
(totals over the fingers, as the kit's model reads them with ng). Every other line, capacitors
and resistors included, is copied unchanged. The result is the netlist that signoff/giastep.toml
names as the core's extracted view; Magic's own stays the one that signoff/core.toml judges.

    python3 scripts/merge_fingers.py build/extracted/core.spice -o build/extracted/core_merged.spice
"""

import argparse
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("ad", "as", "pd", "ps")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class NetlistError(Exception):
    pass


def value(text):
    m = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)([fpnum]?)", text.strip().lower())
    if not m:
        raise NetlistError(f"not a number: {text!r}")
    return float(m.group(1)) * UNITS[m.group(2)]


def parse_mos(line):
    """(name, drain, gate, source, bulk, model, {param: text}) of a MOS line, or None."""
    fields = line.split()
    if not fields or fields[0][0] not in "xX" or len(fields) < 6 or fields[5] not in MOS_MODELS:
        return None
    params = {}
    for field in fields[6:]:
        if "=" not in field:
            raise NetlistError(f"a MOS parameter without '=': {line.strip()!r}")
        key, text = field.split("=", 1)
        params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"a MOS without {key}: {line.strip()!r}")
        value(params[key])
    if "ng" in params and params["ng"] != "1":
        raise NetlistError(f"already multi-finger, not Magic's per-finger output: {line.strip()!r}")
    return fields[0], fields[1], fields[2], fields[3], fields[4], fields[5], params


def merge(lines):
    """The netlist's lines with parallel fingers merged, in the order of each group's first finger."""
    groups = {}
    out = []
    in_subckt = False
    for line in lines:
        head = line.split()[0].lower() if line.split() else ""
        if head == ".subckt":
            in_subckt = True
        elif head == ".ends":
            in_subckt = False
        mos = parse_mos(line)
        if mos is None:
            out.append(line.rstrip("\n"))
            continue
        if not in_subckt:
            raise NetlistError(f"a device outside any subcircuit: {line.strip()!r}")
        name, d, g, s, b, model, params = mos
        key = (model, g, b, frozenset((d, s)), value(params["w"]), value(params["l"]),
               tuple(sorted((k, v) for k, v in params.items() if k not in SUMMED + ("w", "ng"))))
        if key in groups:
            if d != groups[key]["d"]:
                params = swapped(params)
            groups[key]["fingers"].append(params)
        else:
            groups[key] = {"name": name, "d": d, "s": s, "fingers": [params]}
            out.append(key)
    return [line if isinstance(line, str) else device(groups[line], line) for line in out]


def swapped(params):
    """A finger's parameters seen from its other end: drain and source areas exchanged."""
    pairs = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
    return {pairs.get(k, k): v for k, v in params.items()}


def device(group, key):
    model, g, b = key[0], key[1], key[2]
    fingers = group["fingers"]
    first = fingers[0]
    width = sum(value(p["w"]) for p in fingers)
    fields = [group["name"], group["d"], g, group["s"], b, model]
    for k, v in first.items():
        if k in SUMMED:
            fields.append(f"{k}={sum(value(p[k]) for p in fingers if k in p):.6g}")
        elif k == "w":
            fields.append(f"w={width:.6g}")
        else:
            fields.append(f"{k}={v}")
    fields.append(f"ng={len(fingers)}")
    return " ".join(fields)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            lines = handle.readlines()
        if not any(line.split()[:1] and line.split()[0].lower() == ".subckt" for line in lines):
            raise NetlistError(f"{args.netlist}: no subcircuit")
        merged = merge(lines)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    before = sum(1 for line in lines if parse_mos(line))
    after = sum(1 for line in merged if line.split()[5:6] and line.split()[5] in MOS_MODELS)
    with open(args.output, "w") as handle:
        handle.write(f"* {args.netlist} with each transistor's fingers merged by scripts/merge_fingers.py\n")
        handle.write("\n".join(merged) + "\n")
    print(f"merge_fingers: {before} fingers into {after} transistors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
