"""Put a series L at every top-metal RF segment of the extracted core.

Magic extracts no inductance, so the core's top-metal RF path is in no simulated netlist. This reads
Magic's flat netlist with fingers merged (build/extracted/core_merged.spice) and writes a copy in
which each RF net is split into a tree of nodes joined by series inductors: each tap pin's stub,
each switch bus, the resistors' top-metal leads and pad rows, the column under the bus that pi4 and
pi2 share (m4), the output bus (the output pin) with the fine bits' column under it, and each bt8's
lead to its shunt capacitor's top plate. Each
inductor is its length (the hand table below, read off layout/core.py) times one L an um from the
Palace run of a straight segment of the line pair (make em-segment, scripts/line_lr.py).

A device is placed on a node of its net by its model, the net of its other RF terminal (a MOS's
other drain/source, a resistor's other end) and, where those tie, its width: Magic's device names
are not stable. Every device on a split net must match one entry and every entry must find its
devices, or the script stops. Magic's wiring capacitors of a split net are shared equally among the
nodes named in its CAPS entry. The p and n halves are mirror images, so one table, written with {s}
for p or n, serves both.

    python3 scripts/wiring_inductance.py build/extracted/core_merged.spice -o build/wiring/core_l.spice
"""

import argparse
import sys

from merge_fingers import NetlistError, value

# one line of the pair, mean over 1-10 GHz from make em-segment: Palace 0.18.1 on gds2palace 0.9.2's
# SG13G2_FEM_200um.xml, the pair at the core's 87.28 um spacing, 6 um TopMetal1 + TopMetal2, 198 um
# port to port, 2 um mesh at the edges, order 2 (0.961 pH/um at 1 GHz, 0.938 at 10 GHz). The two
# 81 um port closures are inside that figure, about a fifth of it by the rectangle-loop formula, so
# it stands above a long pair's 0.77 pH/um: a bound from above for the trial.
L_PER_UM = 0.9435e-12   # H an um of one line

RF_TERMINALS = {"sg13_lv_nmos": (0, 2), "sg13_lv_pmos": (0, 2), "rppd": (0, 1), "cap_cmim": (0, 1)}

# Lengths in um, centre line of the current, read off layout/core.py as drawn (build/gds/core.gds).
# A switch's collector bus is fed along its length by the switch's fingers: for the switch the bus
# counts a third of its length (the current falls linearly along it), for anything beyond the bus
# the whole length. A resistor head pad fed from one end counts a third of its width likewise, and a
# pad of width W tapped a and b from its ends (a^3 + b^3) / (3 W^2); a bus fed along its length and
# tapped at its centre counts a twelfth. Narrow pad rows and the wide capacitor plate take the same L
# an um as the 6 um line: high for the plate, low for a 1.9 um row.
BT8_STUB = 6.98       # TopMetal1+2 stub from the bus top (y 58.18) through the vss ring to the pin (65.16)
BT8_BUS = 17.84       # the series switch's collector bus, y 40.34 to 58.18, 6 um TopMetal1
PI4_STUB = 9.02       # tap7's stub, y 56.14 to 65.16
PI4_BUS = 15.80       # pi4's series-switch buses, y 40.34 to 56.14; m4's bus is pi4's output bus
PI2_BUS = 12.74       # pi2's series-switch output bus, y 40.34 to 53.08: the output pin
CAP_PLATE = 17.64     # bt8's cmim top plate on TopMetal1, y 8.48 to 26.12


def tree(*segments):
    return list(segments)


# net: (node, node, length um, what) in a tree from the net's pin (its own name) or root outward.
# Coordinates are the p half's, y from the axis, x from the left edge of pi4's driver (layout/core.py's
# output(), the core's x less 153.6); the n half is its mirror image.
SEGMENTS = {
    # bt8 input (tap1, tap3, tap5) and output (tap2, tap4, tap6) pins
    **{f"tap{k}{{s}}": tree(
        ("", "sw", BT8_STUB + BT8_BUS / 3, "stub 6.98 + a third of the bus 5.95"),
        ("sw", "bot", BT8_BUS * 2 / 3, "rest of the bus to its foot at y 40.34"),
        ("bot", "j", 2.85, "arm lead (3.96 um TopMetal1) down to the bridge's pad row at y 37.69"),
        ("j", "arm", 3.76, "arm lead on down to the t-arm resistor's top pad at y 33.93"),
        ("j", "br", 5.70, "bridge pad row (1.9 um TopMetal1) across, x 20.2 to 25.9"),
    ) for k in (1, 3, 5)},
    **{f"tap{k}{{s}}": tree(
        ("", "sw", BT8_STUB + BT8_BUS / 3, "stub 6.98 + a third of the bus 5.95"),
        ("sw", "bot", BT8_BUS * 2 / 3, "rest of the bus to its foot at y 40.34"),
        ("bot", "arm", 7.20, "bus extension (6 um TopMetal1) down to the t-arm's pad at y 33.3"),
        ("arm", "br", 7.30, "bridge bottom pad row (1.9 um) across, x 25.9 to 33.2"),
    ) for k in (2, 4, 6)},
    # bt8's t-arm midpoint: the metal3 bar (the root) takes both t arms and the shunt resistor; the shunt
    # capacitor's top plate hangs from it by a 4 um TopMetal1 strip, x 31.3 to 35.3 of the cell
    **{f"{cell}_m{{s}}": tree(
        ("", "c", 3.38 + CAP_PLATE / 3, "strip from the metal3 bar's stack (y 29.5) down to the plate's edge at "
                                        "y 26.12 (3.38) + a third of the plate fed from that edge (5.88)"),
    ) for cell in ("x16a", "x16b", "x8")},
    # pi4 input
    "tap7{s}": tree(
        ("", "sw", PI4_STUB + PI4_BUS / 3, "stub 9.02 + a third of the bus 5.27"),
        ("sw", "bot", PI4_BUS * 2 / 3, "rest of the bus to its foot at y 40.34"),
        ("bot", "c", 7.0, "series resistor's top lead, a 2 um strip, from y 40.34 down to pi4's input arm cap's link at y 33.3"),
        ("c", "rs", 7.7, "the strip on down to y 28.96 (4.4) + its 10 um pad fed at its end (3.3)"),
    ),
    # pi4 output, pi2 input: one 6 um bus, x 37.76 to 43.76, pi4's strips on its left edge and pi2's on its
    # right, so the two switches meet across it (the root); the resistors, the arms and pi2's return hang
    # from a TopMetal1 column down from its foot, x 37.76 to 39.86, y 21.39 to 40.34
    "m4{s}": tree(
        ("", "ft", PI4_BUS / 3, "a third of the shared bus, fed along its length, to its foot at y 40.34"),
        ("ft", "c2", 11.38, "the column (3 um with pi2's resistor lead beside it) down to pi2's top pad row at y 28.96"),
        ("c2", "rs2", 5.70, "pi2 series resistor's 20 um top pad row, tapped 1 um from its left end"),
        ("c2", "d", 4.12, "the column on down to pi4's series resistor's bottom pad row at y 24.84"),
        ("d", "a2", 4.15, "pad row (1.9 um TopMetal1) left to pi2's input shunt arm at x 34.66"),
        ("a2", "rs4", 2.23, "on to pi4's resistor: its right end at x 35.76 (3.05 from the column) + a third of its 10 um"),
        ("rs4", "a4", 5.47, "pad row on to pi4's output shunt arm at x 26.96, 11.85 from the column"),
        ("d", "cm", 2.10, "the column's foot at y 22.74: pi2's common-mode return's head"),
    ),
    # pi2 output: its output bus is the output pin (TopMetal1+2, x 50.76 to 56.76, y 40.34 to 53.08, the pin
    # at its centre); a 3 um TopMetal1 column, x 52.26 to 55.26, down from its foot through pi2's series
    # resistor's bottom pad row to the fine bits' joined switch buses on the axis
    "out{s}": tree(
        ("", "sw", PI2_BUS / 12, "pi2's output fingers along the bus, fed at its centre: a third of each half, halves in parallel"),
        ("", "ft", PI2_BUS / 2, "the bus from the pin at its centre down to its foot at y 40.34"),
        ("ft", "r", 15.53, "the fine bits' column down to pi2's series resistor's bottom pad row at y 24.81"),
        ("r", "rs2", 2.90, "that 20 um pad row (TopMetal1 from x 41.56) tapped at x 53.76, 15 and 5 um from its ends"),
        ("r", "c", 10.5, "the column on down to pi2's output arm cap's link at y 14.3"),
        ("c", "f", 8.4, "the column on down to the fine bits' switch buses at y 5.9 (joined on metal2 beside it)"),
    ),
}

# net: [(node, model, other RF terminal's net, w or None, count)]
DEVICES = {
    **{f"tap{k}{{s}}": [
        ("sw", "sg13_lv_nmos", f"tap{k + 1}{{s}}", None, 1),    # series switch
        ("bot", "rppd", "vss", None, 1),                          # common-mode return, m2 to the bus foot
        ("arm", "rppd", f"{cell}_m{{s}}", None, 1),               # t arm
        ("br", "rppd", f"tap{k + 1}{{s}}", None, 1),              # bridge
    ] for k, cell in ((1, "x16a"), (3, "x16b"), (5, "x8"))},
    **{f"tap{k}{{s}}": [
        ("sw", "sg13_lv_nmos", f"tap{k - 1}{{s}}", None, 1),
        ("arm", "rppd", f"{cell}_m{{s}}", None, 1),
        ("br", "rppd", f"tap{k - 1}{{s}}", None, 1),
    ] for k, cell in ((2, "x16a"), (4, "x16b"), (6, "x8"))},
    **{f"{cell}_m{{s}}": [
        ("", "rppd", f"tap{k}{{s}}", None, 1),                    # t arm to the input
        ("", "rppd", f"tap{k + 1}{{s}}", None, 1),                # t arm to the output
        ("", "rppd", f"{cell}_s{{s}}", None, 1),                  # shunt resistor, metal2 to the bar
        ("c", "cap_cmim", f"{cell}_s{{s}}", None, 1),             # shunt capacitor's top plate
    ] for k, cell in ((1, "x16a"), (3, "x16b"), (5, "x8"))},
    "tap7{s}": [
        ("sw", "sg13_lv_nmos", "m4{s}", None, 1),
        ("bot", "rppd", "vss", None, 1),                          # common-mode return
        ("bot", "rppd", "x4_ai{s}", None, 1),                     # input shunt arm, m2 to the bus foot
        ("rs", "rppd", "m4{s}", None, 1),
        ("c", "cap_cmim", "x4_ai{s}", None, 1),                  # input arm's phase-correction cap
    ],
    "m4{s}": [
        ("", "sg13_lv_nmos", "tap7{s}", None, 1),                 # pi4's series switch
        ("", "sg13_lv_nmos", "out{s}", None, 1),                  # pi2's series switch
        ("rs4", "rppd", "tap7{s}", None, 1),
        ("rs2", "rppd", "out{s}", None, 1),
        ("a4", "rppd", "x4_ao{s}", None, 1),                      # pi4 output shunt arm, metal2 up to the pad row
        ("a2", "rppd", "x2_ai{s}", None, 1),                      # pi2 input shunt arm, likewise
        ("cm", "rppd", "vss", None, 1),                           # pi2 common-mode return
        ("a4", "cap_cmim", "x4_ao{s}", None, 1),                  # the arms' caps, under the pad row beside
        ("a2", "cap_cmim", "x2_ai{s}", None, 1),                  # their arms, top plates up into it
    ],
    "out{s}": [
        ("sw", "sg13_lv_nmos", "m4{s}", None, 1),
        ("r", "rppd", "m4{s}", None, 1),
        ("ft", "rppd", "x2_ao{s}", None, 1),                      # pi2 output shunt arm, metal2 to the bus foot
        ("c", "cap_cmim", "x2_ao{s}", None, 1),                   # its cap, right of the column
        ("f", "sg13_lv_nmos", "out{t}", 3.6e-6, 1),               # 1 dB shunt switch, across the pair
        ("f", "sg13_lv_nmos", "out{t}", 1.8e-6, 1),               # 0.5 dB shunt switch
        ("ft", "rppd", "vss", None, 2),                           # the two fine bits' common-mode returns,
    ],                                                            # metal2 to the bus foot
}

# net: the nodes that share its wiring capacitance (the taps: their switch node)
CAPS = {**{f"{cell}_m{{s}}": ["", "c"] for cell in ("x16a", "x16b", "x8")},
        "m4{s}": ["", "ft", "c2", "d"], "out{s}": ["sw", "ft", "r", "f"]}


class TableError(Exception):
    pass


def expand(segments=None, devices=None, caps=None):
    """the tables written out for p and n: {net: (segments, devices, cap nodes)}"""
    segments = SEGMENTS if segments is None else segments
    devices = DEVICES if devices is None else devices
    caps = CAPS if caps is None else caps
    out = {}
    for key, segs in segments.items():
        nodes = {""}
        for a, b, um, what in segs:
            if a not in nodes or b in nodes or um <= 0:
                raise TableError(f"{key}: segment {a or 'pin'} to {b} does not grow a tree from the pin")
            nodes.add(b)
        for node in [d[0] for d in devices[key]] + caps.get(key, ["sw"]):
            if node not in nodes:
                raise TableError(f"{key}: node {node!r} has no segment")
        for s, t in (("p", "n"), ("n", "p")):
            net = key.format(s=s, t=t)
            devs = [(node, m, o.format(s=s, t=t), w, c) for node, m, o, w, c in devices[key]]
            out[net] = (segs, devs, caps.get(key, ["sw"]))
    return out


def node_name(net, node):
    return net if node == "" else f"{net}_w{node}"


def width(params):
    return value(params["w"]) if "w" in params else None


def parse_device(line):
    """(name, nets, model, params) of an X line, or None"""
    f = line.split()
    if not f or f[0][0] not in "xX":
        return None
    k = next((i for i, w in enumerate(f) if "=" in w), len(f))
    params = dict(w.split("=", 1) for w in f[k:])
    return f[0], f[1:k - 1], f[k - 1], params


def insert(lines, l_per_um, table=None):
    """the netlist's lines with the RF nets split; returns (lines, [(net, node a, node b, um, L)])"""
    table = table or expand()
    used = {net: [0] * len(spec[1]) for net, spec in table.items()}
    out, inductors = [], []
    ends = None
    for idx, line in enumerate(lines):
        dev = parse_device(line)
        if line.lower().startswith(".ends"):
            ends = len(out)
        if dev and dev[2] in RF_TERMINALS:
            name, nets, model, params = dev
            terms = RF_TERMINALS[model]
            old, nets = nets, list(nets)
            for a in terms:
                net = old[a]
                if net not in table:
                    continue
                other = old[terms[1] if a == terms[0] else terms[0]]
                hits = [i for i, (node, m, o, w, c) in enumerate(table[net][1])
                        if m == model and o == other and (w is None or abs(width(params) - w) < 1e-9)
                        and used[net][i] < c]
                if not hits:
                    raise TableError(f"{name} ({model}, {net} to {other}, w={params.get('w')}) is in no entry of {net}")
                used[net][hits[0]] += 1
                nets[a] = node_name(net, table[net][1][hits[0]][0])
            line = " ".join([name] + nets + [model] + [f"{k}={v}" for k, v in params.items()]) + "\n"
        elif line[:1] in "cC" and not line.lower().startswith(".") and len(line.split()) == 4:
            name, a, b, val = line.split()
            split = [t for t in (a, b) if t in table]
            if split:
                nodes_a = [node_name(a, n) for n in table[a][2]] if a in table else [a]
                nodes_b = [node_name(b, n) for n in table[b][2]] if b in table else [b]
                share = float(val) / (len(nodes_a) * len(nodes_b))
                for i, na in enumerate(nodes_a):
                    for j, nb in enumerate(nodes_b):
                        out.append(f"{name}_{i}{j} {na} {nb} {share:.6g}\n")
                continue
        out.append(line)
    for net, spec in table.items():
        for i, (node, m, o, w, c) in enumerate(spec[1]):
            if used[net][i] != c:
                raise TableError(f"{net}: entry {node or 'pin'} ({m} to {o}) found {used[net][i]} of {c} devices")
    if ends is None:
        raise TableError("no .ends in the netlist")
    added = [f"* series L of the top-metal RF wiring, {l_per_um * 1e12:.4f} pH an um (scripts/wiring_inductance.py)\n"]
    for net, (segs, _, _) in table.items():
        for a, b, um, what in segs:
            val = um * l_per_um
            inductors.append((net, a, b, um, val))
            added.append(f"Lw_{net}_{b} {node_name(net, a)} {node_name(net, b)} {val:.6g}   $ {um:.2f} um: {what}\n")
    return out[:ends] + added + out[ends:], inductors


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("netlist")
    ap.add_argument("-o", "--out", required=True)
    ap.add_argument("--l-per-um", type=float, default=L_PER_UM, help="H an um of one line")
    a = ap.parse_args(argv)
    try:
        lines, inductors = insert(open(a.netlist).readlines(), a.l_per_um)
    except (OSError, TableError, NetlistError) as e:
        print(f"wiring_inductance: {e}", file=sys.stderr)
        return 1
    open(a.out, "w").writelines(lines)
    totals = {}
    for net, _, _, um, val in inductors:
        t = totals.setdefault(net, [0.0, 0.0])
        t[0] += um
        t[1] += val
    for net, (um, val) in totals.items():
        print(f"{net:7s} {um:7.1f} um {val * 1e12:7.1f} pH")
    print(f"wiring_inductance: {len(inductors)} inductors, {sum(v for *_, v in inductors) * 1e12:.0f} pH in all -> {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
