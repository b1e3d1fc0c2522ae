# giastep

giastep is a 6-bit, fully differential digital step attenuator hard macro for the transmit chain
of a phased-array radio on IHP SG13G2. It attenuates 0 to 31.5 dB in 0.5 dB steps from 0.1 to
10 GHz, and is characterised to 13 GHz, between 100 ohm differential ports, from a 1.08 to 1.32 V supply over -40 to 85 C, with no
trim. A power-down pin forces full attenuation at once, and a sequencer clocked at 100 MHz latches
the code and releases it two clock edges after power-down falls.

The attenuator is a hybrid chain, most significant bit first. The 16 dB bit is two switched
bridged-T cells and the 8 dB bit a third. The 4 dB and 2 dB bits are switched pi cells. The 1 dB and
0.5 dB bits are single sg13_lv_nmos shunt switches whose on-resistance sets the step; their gates
are driven from `vgh`, a rail that holds a replica switch at a fixed ratio to an rppd resistor so
that their on-resistance follows the resistors instead of the transistors' corner. Five
compensation inductors outside the drawn core absorb the switches' capacitance, the last of them at
the output. Each is the kit's one-turn inductor2 on TopMetal2, drawn round the core with its leads,
and simulated with the project's model of that PCell, fitted to Palace runs of the drawn sizes. Every
resistor is rppd, every signal node sits at 0 V, and each switch gate is driven rail to rail through
its own rppd gate resistor.

## Block diagram

```
 code5..0  le  clk  rst_n  pd
     |      |   |     |     |
 +---v------v---v-----v-----v---+   b5..b0 (1 = attenuate)      +--------+
 | giastep_seq (kit cells)      |------------------------------>| drivers|<-- vgh -- ronref
 +------------------------------+                               +---+----+
                                                                    | gates
 rfin ==L1==[bt8]==L2==[bt8]==L3==[bt8]==L4==[pi4]==[pi2]==[sh1]==[sh05]==L5== rfout
             16 dB (b5)           8 dB (b4)   4 dB   2 dB   1 dB   0.5 dB
                                              (b3)   (b2)   (b1)   (b0)
 core: the seven cells and their drivers, inductor taps and its output as pins
```

## Blocks

| block | file | ports |
|---|---|---|
| `giastep` | `circuits/giastep.sp` | `rfin_p rfin_n rfout_p rfout_n clk rst_n le pd code5..code0 vdd vss` |
| `chain` | `circuits/chain.sp` | `rfin_p rfin_n rfout_p rfout_n b5..b0 vdd vss` |
| `lines` (L1..L5) | `circuits/lines.sp` | `rfin_p rfin_n tap1p tap1n .. tap7p tap7n outp outn rfout_p rfout_n vss` |
| `core` | `circuits/core.sp` | `tap1p tap1n .. tap7p tap7n outp outn b5..b0 vdd vgh vss` |
| `bt8`, `pi4`, `pi2` | `circuits/NAME.sp` | `inp inn outp outn b vdd vgh vss` |
| `sh1`, `sh05` | `circuits/NAME.sp` | `p n b vdd vgh vss` (a shunt on the output pair) |
| `drv`, `drvf` | `circuits/drv.sp`, `circuits/drvf.sp` | `b gse gsh vdd vgh vss`, `b gsh vdd vgh vss` |
| `ronref` | `circuits/ronref.sp` | `vdd vgh drive set setgate vss` (the loops close outside the cell: `drive` to `vgh` and `set` to `setgate`, by wires in `chain.sp`) |
| `inductor2` (the kit's spiral PCell; the kit has no model) | `circuits/inductor2.sp`, coefficients in `circuits/inductor2_fit.inc` (`make em`) | `p m sub`, parameters `w s d nr_r` |
| `giastep_seq` | `rtl/giastep_seq.sv`, placed and routed by the kit's OpenROAD flow (`flow/giastep_seq`, `make sequencer`) and written as `build/giastep_seq.sp` by OpenROAD's `write_cdl` | `b[5:0] clk code[5:0] le pd rst_n VDD VSS` (the order `write_cdl` gives) |
| `control` (in `giastep.sp`) | `circuits/giastep.sp` | the sequencer with its bits in the cells' order |
| the drawn macro's schematic | `circuits/macro.sp` | `giastep.sp` with the routed sequencer's netlist, for LVS of `layout/macro.py` |
| `giastep_noind` | `circuits/giastep_noind.sp` | the macro without its spirals (the lines' nets as ports), the view that Magic extracts |

The core is drawn by `layout/core.py` (`make layout`, into `build/gds/core.gds`), which reads every
device size from the cell files. `doc/core_layout.png` is its picture (`make layout-png`). The
inductors are drawn by `layout/lines.py` (`make layout`, into `build/gds/lines.gds`, in the core's
coordinates), which reads their sizes from `circuits/lines.sp` and the taps from the core's labels,
and prints each lead's length and the inductance estimate that sized it; `doc/lines_layout.png`
shows them round the core. `signoff/lines.toml` signs off their DRC, LVS and Q; since Magic cannot
extract a spiral, their extracted view is the project's own netlist (`make extracted`: the
inductor2 devices with each lead's inductance estimate as `lxp` and `lxm`, the leads' resistance and
Magic's capacitance of the leads alone). `doc/inductor-em.md` records the model's fit and the EM
check of the leads' estimates.

![L1 to L5 drawn round the core (make layout-png)](doc/lines_layout.png)

ronref is drawn by `layout/ronref.py` (`make layout`, into `build/gds/ronref.gds`), which reads every
device size from `circuits/ronref.sp`; `signoff/ronref.toml` signs off its DRC, LVS and static current,
and the whole-circuit benches simulate Magic's extraction of it (`doc/ronref_layout.png`).

The whole macro is drawn by `layout/macro.py` (`make macro`, into `build/gds/giastep.gds`, top cell
`giastep`, with its LEF abstract `build/macro/giastep.lef`): the core and the lines at their common
origin, the routed sequencer (the flow's own `6_final.gds`) over L3 and ronref under it, the bits on
metal1 and the supplies in a 3 um corridor from the core's left edge north to the sequencer, vgh and
the supplies south to ronref, each crossing the lines' tracks at right angles; the control, vdd and
vss pins on the top edge, the RF pins on topmetal2 at the left and right edges between two vss pins
(ground, signal, signal, ground), the ends of a vss arm round the lines. `doc/macro_layout.png` is its
picture. `signoff/macro.toml` signs off its DRC, its LVS against `giastep.sp`, its LEF and `func` at tt
on its own extracted view (`make extracted`: Magic's extraction of the macro drawn without its
spirals, fingers merged, joined to the lines' spirals by `scripts/macro_netlist.py`).

![The whole macro (make layout-png)](doc/macro_layout.png)

`make extracted` writes the core's extracted view that the whole-circuit benches simulate: Magic's
netlist (`signoff extract`) with each transistor's fingers merged into one device
(`scripts/merge_fingers.py`).

## Results

The same table as in `doc/datasheet.md`, which also has the ports, the pins, the control timing and the plots.

The sign-off run of revision 4b3b559 (`.ci/run` in a clean clone with an empty HOME, 8 cores): the
core as Magic's extraction of `layout/core.py` with each transistor's fingers merged, ronref as
Magic's extraction of `layout/ronref.py`, L1 to L5 as the kit's inductor2 drawn by `layout/lines.py`
with the EM-fitted model and the leads' estimates (`make extracted`), the routed sequencer's kit cells
as their schematics (signoff's table calls such a mixed netlist "schematic"; ronref's own benches,
with no other block, read "met"). Corners: tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C, wcs passives),
ss_cold (1.08 V, -40 C, wcs), ff_cold (1.32 V, -40 C, bcs); ten fixed mismatch seeds. Every one of the
37 rows of `signoff/giastep.toml` is met and `signoff/core.toml`, `signoff/lines.toml`,
`signoff/ronref.toml` and `signoff/macro.toml` pass, every fault caught; `signoff/crossings.toml` is
open on its two pending rows. The targets are the project's own margins inside the limits.

| row | limit | target | tt | worst corner | verdict |
|---|---|---|---|---|---|
| reference insertion loss, 0.1-10 GHz | <= 7 dB | <= 4.5 dB at ss_hot | 3.89 dB | 4.53 dB (ss_hot) | met, **target not reached** |
| RMS amplitude error, 0.1-10 GHz | <= 1.2 dB | <= 1.0 dB | 0.53 dB | 0.98 dB (ff_cold) | met, target met |
| RMS phase error, 0.1-10 GHz | <= 15 deg | <= 11 deg | 8.53 deg | 9.02 deg (ff_cold) | met, target met |
| differential S11, every state | <= -9 dB | <= -10 dB | -15.46 dB | -13.59 dB (ss_hot) | met, target met |
| differential S22, every state | <= -9 dB | <= -10 dB | -11.23 dB | -10.87 dB (ss_hot) | met, target met |
| smallest step at 6 GHz | >= 0.15 dB | >= 0.3 dB | 0.449 dB | 0.302 dB (ff_cold) | met, target met |
| largest step at 6 GHz | <= 0.85 dB | <= 0.7 dB | 0.593 dB | 0.691 dB (ss_cold) | met, target met |
| steps, ten seeds at tt | 0.15 to 0.85 dB | | 0.415 / 0.641 dB | | met |
| steps, ten seeds at ss_hot, ss_cold and ff_cold (project rows) | 0.15 to 0.85 dB | | | 0.262 dB (ff_cold) / 0.748 dB (ss_cold) | met |
| RMS amplitude error at 6 GHz, ten seeds at tt | <= 1.2 dB | | 0.23 dB worst seed | | met |
| wake-up after power-down | 0 to 50 ns | <= 30 ns | 22.5 ns | 23.5 ns (ss_cold) | met, target met |
| static supply current, any state | <= 10 uA | | 3.47 uA | (tt only) | met |
| switch gates at the wrong level (`gate_map`) | 0 | | 0 | (tt only) | met |
| whole circuit through the sequencer, code error | <= 1.5 dB | <= 1.3 dB | 0.36 dB | 1.15 dB (ff_cold; code 63 reads 32.65 dB there and 30.35 dB at ss_hot) | met, target met |
| the same on the drawn macro's extracted view (`signoff/macro.toml`) | <= 1.5 dB | | 0.37 dB | (tt only) | met |
| input P1dB at 6 GHz (stretch) | >= 5 dBm | | 12.3 dBm | 11.8 dBm (ff_cold) | met |
| ronref phase margin, lower of its two loops | >= 45 deg | | 58.1 deg | 56.1 deg (ff_cold) | met |
| ronref start-up | <= 10 us | | 4.8 us | 6.4 us (ss_hot) | met |
| ronref current, droop (project rows) | <= 3 uA, <= 1 % | | 2.49 uA, 0.53 % | 2.54 uA (ss_hot), 0.58 % (ss_cold) | met |
| model minus transistors, RMS amplitude error at 6 GHz | -0.2 to 0.2 dB | | -0.0019 dB | +0.0024 dB (ss_hot) | met |
| sequencer bench: failures, checked cycles, reset unknowns | 0, >= 1000, 0 | | 0, 2575, 0 | (RTL, Icarus) | met |
| sequencer after routing: setup, hold slack, violations | >= 0, >= 0, 0 | | 5.26 ns, 0.33 ns, 0 | (slow and fast Liberty, 5 % derate) | met |
| 0.1-13 GHz (project rows): reference loss, RMS amplitude, RMS phase | <= 7 dB, <= 1.2 dB, <= 15 deg | | 4.46 dB, 0.53 dB, 12.73 deg | 5.12 dB (ss_hot), 0.98 dB (ff_cold), 13.02 deg (ff_cold) | met |
| 0.1-13 GHz (project rows): S11, S22 | <= -9 dB | | -13.21 dB, -10.22 dB | -13.21 dB (tt), -9.59 dB (ss_hot) | met |
| steps at 12 GHz (project rows) | 0.15 to 0.85 dB | | 0.408 / 0.625 dB | 0.298 dB (ss_hot) / 0.781 dB (ss_cold) | met |
| drawn core: DRC, LVS, `core_step_min` (Magic's own netlist) | 0, match, >= 0.15 dB | | 0 errors, match | 0.237 dB (ff_cold) | met |
| drawn inductors: DRC, LVS, worst Q at 10 GHz with the leads | 0, match, >= 10 | | 0 errors, match | 13.15 (ss_hot) | met |
| drawn ronref: DRC, LVS, its static current | 0, match, <= 3 uA | | 0 errors, match, 2.49 uA | 2.54 uA (ss_hot) | met |
| drawn macro: DRC, LVS, LEF | 0, match, signoff's LEF check | | 0 errors, match, passed | | met |
| drawn core: wiring capacitance | | 15 fF a node, 120 fF a line | 1356 fF in all; m4p/m4n 66 fF, outp 49 fF, taps 40 to 41 fF | | **over budget** (pending) |
| crossings of the ranges, steps (outside CI, the extracted views of 4b3b559) | 0.15 to 0.85 dB | | | -0.008 dB (ss, bcs, 1.08 V, 85 C); 0.940 dB at 12 GHz (ff, wcs, 1.32 V, -40 C) | **not met at four of six** (pending) |
| crossings in CI (`signoff/crossings.toml`, extracted views as above, same run): RMS amplitude error; smallest step at 6 GHz | <= 1.2 dB; >= 0.15 dB | | | 1.357 dB (ss, wcs, 1.32 V, -40 C); 0.135 dB (ff, bcs, 1.08 V, -40 C) and 0.037 dB (the same at 85 C); its other rows met | **not met** (pending; three attempts in `doc/attempts/`) |

Model figures (`make model-records` at tt, ss_hot and ff_cold, run by `make datasheet` in the clone
of the same sign-off run, 4b3b559): RMS amplitude error 0.54 dB (tt, worst at 0.1 GHz), 0.68 dB (ss_hot,
5.2 GHz), 0.99 dB (ff_cold, 0.1 GHz); RMS phase error 7.7 to 8.7 deg, worst at 10 GHz; noise figure of
the reference state 1.9 to 3.9 dB at tt over 0.1 to 10 GHz (1.4 to 5.0 dB over the three corners). The
steps are held at 6 GHz. Over 0.1 to 10 GHz the model's largest step is 0.66 dB (tt), 0.74 dB (ss_hot,
9.7 GHz) and 0.70 dB (ff_cold), and its smallest is 0.18 dB (tt), 0.14 dB (ss_hot) and 0.07 dB
(ff_cold), each smallest at 0.1 GHz (`step_error.csv`); no row holds the steps at 0.1 GHz, and the
cause of the low-frequency spread was not studied.

Every open item is in `signoff/pending`, which each sign-off run prints, and in the datasheet.

## Use

Two commands set up a new machine (Debian, with the kit in `$PDK_ROOT` and the EDA tools on the
path) and run the project:

```
make setup results    # installs the packages, builds the sequencer, the layouts and the macro, runs the whole-circuit sign-off and prints its table
make setup test       # installs the packages, builds, runs the pytest suite and the whole sign-off
```

`make test` is the project's test command; `.ci/run` calls it. It needs `signoff`, the sign-off
command installed on the machine (`signoff help`), which judges every locked row of the
specification from the benches in `benches/` (`signoff/giastep.toml`), and each drawn block's DRC,
LVS, extraction and its own row on the extracted netlist: the core (`signoff/core.toml`), the
inductors (`signoff/lines.toml`), ronref (`signoff/ronref.toml`) and the whole macro with its LEF
(`signoff/macro.toml`). `signoff/crossings.toml` holds `sparam`'s and `steps`' rows, at the locked
limits, at crossings of the supply and temperature ranges that the four corners leave out: both at
slow transistors at 1.32 V and fast ones at 1.08 V, both at -40 C with their own passives, and
`steps`' at fast transistors with bcs passives at 1.08 V, 85 C. `make test`
runs the six configurations at once and prints each log whole
when all are done. Before them it runs `make wide-spacing`: the kit's wide-line spacing rules
(M1.e, M1.f, Mn.e, Mn.f, TM2.bR), which signoff's DRC through the kit's deck does not report, run
unshielded on each drawn block and the macro (`scripts/wide_spacing.py`; a `tool:` row of
`signoff/pending`). Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list of open items, `signoff/pending`, which
the test command prints at its end. `signoff sim signoff/giastep.toml BENCH --corner tt` runs one
bench at one corner while designing.

A user gets the hard macro's views with:

```
make macro                      # build/gds/giastep.gds (top cell giastep) and build/macro/giastep.lef
```

The Python model (`model/`, numpy and scikit-rf) cascades the blocks' own simulations at one
corner into all 64 states. A user gets its files with:

```
make model CORNER=tt            # build/model/tt: state_00.s2p .. state_63.s2p (100 ohm Sdd),
                                # attenuation_phase.csv and noise_figure.csv, all model figures
make model-records CORNER=tt    # adds linearity.csv, step_error.csv and summary.txt over 0.1-10 GHz
make datasheet                  # the plots in doc/, after make results (model at tt, ss_hot, ff_cold)
```

CORNER is tt, ss_hot, ss_cold or ff_cold. model-records runs model first; each step keeps its log,
failures too, in build/model/CORNER: model.log, and records.log for the records step.

Four recorded runs stay outside CI, each keeping its log in `build/`:

```
make em-segment          # Palace (PyPI palace-solver and gds2palace, in a venv in build/) on a straight
                         # segment of the core's RF line: its series L and R per um
make em                  # Palace on the kit's inductor2 PCell alone at each covered size, the fit of
                         # inductor2's model (circuits/inductor2_fit.inc), a convergence run and the P-N pair
make em-leads            # Palace on L2 and L4 with their drawn leads, against the model and the leads' estimates
make wiring-inductance   # the extracted core with a series L at every RF segment, sparam, steps and
                         # func at ss_hot and ff_cold, with and without the L
```

Every bench runs ngspice with the KLU solver (`[spice]` in the configurations); no
bench runs `.noise`, which KLU does not support.

## Documents

- `doc/design_review.rst`: the review of the plan, each failing case with its fix and its test.
- `doc/review.md`: the result of each test or run that answers the review.
- `doc/design-notes.md`: each design failure met, its cause and its fix.
- `doc/attempts/`: the recorded attempts at a row missed on the extracted core.
- `doc/inductor-em.md`: the record of `make em`: inductor2's model, its fit to Palace and its figures.
- `doc/datasheet.md`: the reference manual: ports, control timing, results and plots.
