"""The wiring-inductance trial: sparam, steps and func with and without the core's top-metal L.

Writes a scratch copy of signoff/giastep.toml in the run folder whose core is the L netlist
(scripts/wiring_inductance.py) as its schematic and has no layout or extracted key (signoff takes
no L in an extracted view), then runs `signoff sim CONFIG sparam steps func --corner C1,C2 --samples 0` on
that copy and on signoff/giastep.toml, every corner in one run so that signoff keeps its cores busy
past the long func transient, and prints the figures side by side. Outside CI: make wiring-inductance.

    python3 scripts/wiring_trial.py build/wiring/core_l.spice build/wiring --corners ss_hot,ff_cold
"""
import argparse
import re
import subprocess
import sys
from pathlib import Path

CONFIG = Path("signoff/giastep.toml")
FIGURES = [("sparam", "il_ref_db"), ("sparam", "rms_amp_db"), ("sparam", "rms_phase_deg"), ("sparam", "s11_db"),
           ("sparam", "s22_db"), ("sparam", "il_ref_13g_db"), ("sparam", "rms_amp_13g_db"),
           ("sparam", "rms_phase_13g_deg"), ("sparam", "s11_13g_db"), ("sparam", "s22_13g_db"),
           ("steps", "step_min_db"), ("steps", "step_max_db"), ("steps", "step_min_12g_db"),
           ("steps", "step_max_12g_db"), ("func", "code_err_db")]
BENCHES = sorted({bench for bench, _ in FIGURES}, key=[b for b, _ in FIGURES].index)
LINE = re.compile(r"^(\w+) (\w+): (.*)$")


def scratch_config(text, netlist):
    """the configuration with the core's layout and extracted keys dropped and its schematic the netlist"""
    m = re.search(r'\[\[cell\]\]\nname = "core"\n(.*?)(?=\n\[)', text, re.S)
    if not m:
        raise ValueError(f"{CONFIG}: no [[cell]] core block")
    body = m.group(1)
    if "layout" not in body or "schematic" not in body:
        raise ValueError(f"{CONFIG}: the core block has no layout or no schematic")
    core = f'[[cell]]\nname = "core"\nschematic = ["{netlist}"]\n'
    return text[:m.start()] + core + text[m.end():]


def figures(stdout):
    """{(bench, corner): {name: value}} from signoff sim's summary lines"""
    out = {}
    for line in stdout.splitlines():
        m = LINE.match(line.strip())
        if m and m.group(1) in BENCHES:
            out[(m.group(1), m.group(2))] = {k: float(v) for k, v in re.findall(r"(\w+)=([-+\d.eE]+)", m.group(3))}
    return out


def run(config, corners, out, log):
    cmd = ["signoff", "sim", str(config), *BENCHES, "--corner", corners, "--samples", "0", "-j", "3",
           "--out", str(out)]
    p = subprocess.run(cmd, capture_output=True, text=True)
    log.write(f"$ {' '.join(cmd)}\n{p.stdout}{p.stderr}exit {p.returncode}\n\n")
    log.flush()
    return p.returncode, figures(p.stdout)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("netlist", help="the core with its wiring L")
    ap.add_argument("out", help="run folder")
    ap.add_argument("--corners", default="ss_hot,ff_cold")
    a = ap.parse_args(argv)
    out = Path(a.out)
    out.mkdir(parents=True, exist_ok=True)
    scratch = out / "giastep_wiring_l.toml"
    scratch.write_text(scratch_config(CONFIG.read_text(), a.netlist))   # its paths are the project root's
    status, rows = 0, []
    with open(out / "trial.log", "w") as log:
        got = {}
        for label, config in (("with L", scratch), ("without L", CONFIG)):
            rc, figs = run(config, a.corners, out / ("base" if config == CONFIG else "wiring_l"), log)
            status |= rc != 0 and not figs
            got[label] = figs
        for corner in a.corners.split(","):
            for bench, name in FIGURES:
                a0 = got["without L"].get((bench, corner), {}).get(name)
                a1 = got["with L"].get((bench, corner), {}).get(name)
                rows.append((corner, f"{bench}.{name}", a0, a1))
    print(f"{'corner':8s} {'figure':22s} {'without L':>10s} {'with L':>10s} {'change':>8s}")
    for corner, name, a0, a1 in rows:
        f = lambda v: f"{v:10.4f}" if v is not None else f"{'-':>10s}"
        d = f"{a1 - a0:+8.4f}" if a0 is not None and a1 is not None else f"{'-':>8s}"
        print(f"{corner:8s} {name:22s} {f(a0)} {f(a1)} {d}")
        status |= a0 is None or a1 is None
    print(f"wiring_trial: logs in {out / 'trial.log'}")
    return 1 if status else 0


if __name__ == "__main__":
    sys.exit(main())
