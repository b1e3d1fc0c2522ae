# giastep

giastep is a 6-bit, fully differential digital step attenuator hard macro for the transmit chain
of a phased-array radio on IHP SG13G2. It attenuates 0 to 31.5 dB in 0.5 dB steps from 0.1 to
10 GHz between 100 ohm differential ports, from a 1.08 to 1.32 V supply over -40 to 85 C, with no
trim. A power-down pin forces full attenuation at once, and a sequencer clocked at 100 MHz latches
the code and releases it two clock edges after power-down falls.

The attenuator is a hybrid chain, most significant bit first. The 16 dB bit is two switched
bridged-T cells and the 8 dB bit a third. The 4 dB and 2 dB bits are switched pi cells. The 1 dB and
0.5 dB bits are single sg13_lv_nmos shunt switches whose on-resistance sets the step; their gates
are driven from `vgh`, a rail that holds a replica switch at a fixed ratio to an rppd resistor so
that their on-resistance follows the resistors instead of the transistors' corner. Four
compensation inductors (modelled as L in series with R at Q = 10, outside the drawn core) absorb
the switches' capacitance. Every resistor is rppd, every signal node sits at 0 V, and each switch
gate is driven rail to rail through its own rppd gate resistor.

## Block diagram

```
 code5..0  le  clk  rst_n  pd
     |      |   |     |     |
 +---v------v---v-----v-----v---+   b5..b0 (1 = attenuate)      +--------+
 | giastep_seq (kit cells)      |------------------------------>| drivers|<-- vgh -- ronref
 +------------------------------+                               +---+----+
                                                                    | gates
 rfin ==L1==[bt8]==L2==[bt8]==L3==[bt8]==L4==[pi4]==[pi2]==[sh1]==[sh05]== rfout
             16 dB (b5)           8 dB (b4)   4 dB   2 dB   1 dB   0.5 dB
                                              (b3)   (b2)   (b1)   (b0)
 core: the seven cells and their drivers, inductor taps as pins
```

## Blocks

| block | file | ports |
|---|---|---|
| `giastep` | `circuits/giastep.sp` | `rfin_p rfin_n rfout_p rfout_n clk rst_n le pd code5..code0 vdd vss` |
| `chain` | `circuits/chain.sp` | `rfin_p rfin_n rfout_p rfout_n b5..b0 vdd vss` |
| `lines` (L1..L4, in `chain.sp`) | `circuits/chain.sp` | `rfin_p rfin_n tap1p tap1n .. tap7p tap7n` |
| `core` | `circuits/core.sp` | `tap1p tap1n .. tap7p tap7n outp outn b5..b0 vdd vgh vss` |
| `bt8`, `pi4`, `pi2` | `circuits/NAME.sp` | `inp inn outp outn b vdd vgh vss` |
| `sh1`, `sh05` | `circuits/NAME.sp` | `p n b vdd vgh vss` (a shunt on the output pair) |
| `drv`, `drvf` | `circuits/drv.sp`, `circuits/drvf.sp` | `b gse gsh vdd vgh vss`, `b gsh vdd vgh vss` |
| `ronref` | `circuits/ronref.sp` | `vdd vgh vss` |
| `giastep_seq` | `rtl/giastep_seq.sv`, placed and routed by the kit's OpenROAD flow (`flow/giastep_seq`, `make sequencer`) and written as `build/giastep_seq.sp` by OpenROAD's `write_cdl` | `b[5:0] clk code[5:0] le pd rst_n VDD VSS` (the order `write_cdl` gives) |
| `control` (in `giastep.sp`) | `circuits/giastep.sp` | the sequencer with its bits in the cells' order |

The core is drawn by `layout/core.py` (`make layout`, into `build/gds/core.gds`), which reads every
device size from the cell files. `doc/core_layout.png` is its picture (`make layout-png`).
`make extracted` writes the core's extracted view that the whole-circuit benches simulate: Magic's
netlist (`signoff extract`) with each transistor's fingers merged into one device
(`scripts/merge_fingers.py`).

## Results

Figures are from the schematic unless marked extracted. Steps and S-parameters come from
`signoff sim signoff/giastep.toml steps sparam --schematic` on revision 60c7bb0's circuits (every row's
corners and seeds); the other rows from `signoff run signoff/giastep.toml` in a fresh clone of
d07fd00, whose circuits differ only in L4 (680 pH there, 550 pH now), which moves none of those
rows' benches beyond the RF chain. Extracted figures are from `signoff run signoff/core.toml` in a
fresh clone of 4719b87 and from `signoff sim` runs of `steps` with the core listed with its layout.

| row | limit | schematic, tt | schematic, worst corner | extracted core | verdict |
|---|---|---|---|---|---|
| reference insertion loss, 0.1-10 GHz | <= 7 dB | 3.37 dB | 4.00 dB (ss_hot) | not run | met on the schematic |
| RMS amplitude error, 0.1-10 GHz | <= 1.2 dB | 0.30 dB | 0.80 dB (ss_hot) | not run | met on the schematic |
| RMS phase error, 0.1-10 GHz | <= 15 deg | 3.48 deg | 3.57 deg (ff_cold) | not run | met on the schematic |
| differential S11, every state | <= -9 dB | -13.5 dB | -12.1 dB (ff_cold) | not run | met on the schematic |
| differential S22, every state | <= -9 dB | -10.7 dB | -10.5 dB (ss_hot) | not run | met on the schematic |
| smallest step at 6 GHz | >= 0.15 dB | 0.43 dB | 0.200 dB (ff_cold) | 0.332 dB (ff_cold); ss_cold not measured | met on the schematic |
| largest step at 6 GHz | <= 0.85 dB | 0.61 dB | 0.788 dB (ss_hot) | 0.953 dB (ss_hot) | met on the schematic, missed extracted |
| steps, ten seeds at tt | 0.15 to 0.85 dB | 0.41 / 0.70 dB | | not run | met |
| steps, ten seeds at ss_hot and ff_cold (project rows) | 0.15 to 0.85 dB | | 0.165 (ff_cold) / 0.902 dB (ss_hot) | not run | largest missed, pending |
| RMS amplitude error at 6 GHz, ten seeds | <= 1.2 dB | 0.18 dB | | not run | met |
| wake-up after power-down | 0 to 50 ns | | 23.7 ns (ss_cold, `signoff sim`) | not run | met at ss_cold |
| static supply current, any state | <= 10 uA | 2.1 uA | (tt only) | not run | met |
| switch gates at the wrong level (`gate_map`) | 0 | 0 | (tt only) | not run | met |
| whole circuit through the sequencer, code error | <= 1.5 dB | 0.33 dB | 0.57 dB (ss_cold, `signoff sim`, tt and ss_cold only) | not run | met where run |
| input P1dB at 6 GHz (stretch) | >= 5 dBm | 9.2 dBm | 8.9 dBm (ff_cold) | not run | met |
| ronref phase margin, lower of its two loops | >= 45 deg | 62.7 deg | 62.7 deg (tt) | | met |
| ronref start-up | <= 10 us | 5.6 us | 6.6 us (ss_hot) | | met |
| ronref current, droop (project rows) | <= 3 uA, <= 1 % | 1.85 uA, 0.42 % | 1.89 uA, 0.49 % | | met |
| drawn core: DRC, LVS | 0, match | | | 0 errors, match | met |
| drawn core: smallest step (`core_step_min`) | >= 0.15 dB | | | 0.421 (tt), 0.388 (ss_hot), 0.332 (ff_cold); ss_cold not measured | pending at ss_cold |

The drawn core is over its parasitic budgets (1508 fF of wiring against 15 fF a node and 120 fF a
line), and `signoff/giastep.toml` still lists `core` without its layout key, so its binding rows are
judged on the schematic; `signoff/pending` lists each open item with its figure.

## Use

Two commands set up a new machine (Debian, with the kit in `$PDK_ROOT` and the EDA tools on the
path) and run the project:

```
make setup results    # installs the packages, builds the sequencer and the core's layout, runs the sign-off and prints its table
make setup test       # installs the packages, builds, runs the pytest suite and the whole sign-off
```

`make test` is the project's test command; `.ci/run` calls it. It needs `signoff`, the sign-off
command installed on the machine (`signoff help`), which judges every locked row of the
specification from the benches in `benches/` (`signoff/giastep.toml`), and the drawn core's DRC,
LVS, extraction and its row on the extracted netlist (`signoff/core.toml`). Only a run whose last line is SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failure is on the list of open items, `signoff/pending`, which
the test command prints at its end. `signoff sim signoff/giastep.toml BENCH --corner tt` runs one
bench at one corner while designing.

The Python model (`model/`, numpy and scikit-rf) cascades the blocks' own simulations at one
corner into all 64 states. A user gets its files with:

```
make model CORNER=tt            # build/model/tt: state_00.s2p .. state_63.s2p (100 ohm Sdd),
                                # attenuation_phase.csv and noise_figure.csv, all model figures
make model-records CORNER=tt    # adds linearity.csv, step_error.csv and summary.txt over 0.1-10 GHz
make datasheet                  # the plots in doc/, after make results (model at tt, ss_hot, ff_cold)
```

CORNER is tt, ss_hot, ss_cold or ff_cold. Each keeps its log, failures too, in build/model/CORNER.

## Documents

- `doc/design_review.rst`: the review of the plan, each failing case with its fix and its test.
- `doc/review.md`: the result of each test or run that answers the review.
- `doc/design-notes.md`: each design failure met, its cause and its fix.
- `doc/attempts/`: the recorded attempts at a row missed on the extracted core.
- `doc/datasheet.md`: the reference manual: ports, control timing, results and plots.
