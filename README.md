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
| `core` | `circuits/core.sp` | `tap1p tap1n .. tap7p tap7n outp outn b5..b0 vdd vgh vss` |
| `bt8`, `pi4`, `pi2`, `sh1`, `sh05` | `circuits/NAME.sp` | `inp inn outp outn b vdd vgh vss` |
| `drv`, `drvf` | `circuits/drv.sp`, `circuits/drvf.sp` | `b gse gsh vdd vgh vss`, `b gsh vdd vgh vss` |
| `ronref` | `circuits/ronref.sp` | `vdd vgh vss` |
| `giastep_seq` | `rtl/giastep_seq.sv`, built to `build/giastep_seq.sp` | `clk rst_n le pd code[5:0] b[5:0]` |

## Results

All figures are from the schematic (estimated wire loads, no extracted layout), from the sign-off
run `signoff run signoff/giastep.toml` made by `make test` in a fresh clone of revision 045a186 (`.ci/run`, empty HOME).
The worst corner is named beside the worst figure; mismatch rows are ten fixed seeds at tt.

| row | limit | tt | worst over corners | verdict |
|---|---|---|---|---|
| reference insertion loss, 0.1-10 GHz | <= 7 dB | 4.26 dB | 4.84 dB (ss_hot) | met |
| RMS amplitude error, 0.1-10 GHz | <= 1.2 dB | 0.35 dB | 0.64 dB (ff_cold) | met |
| RMS phase error, 0.1-10 GHz | <= 15 deg | 6.0 deg | 7.3 deg (ff_cold) | met |
| differential S11, every state | <= -9 dB | -13.8 dB | -12.4 dB (ss_hot) | met |
| differential S22, every state | <= -9 dB | -11.8 dB | -10.7 dB (ss_hot) | met |
| smallest step at 6 GHz | >= 0.15 dB | 0.46 dB | 0.166 dB (ff_cold) | met |
| largest step at 6 GHz | <= 0.85 dB | 0.61 dB | 0.83 dB (ss_hot) | met |
| smallest / largest step, mismatch | 0.15 to 0.85 dB | 0.44 / 0.65 dB (worst seeds) | | met |
| RMS amplitude error at 6 GHz, mismatch | <= 1.2 dB | 0.18 dB (worst seed) | | met |
| wake-up after power-down | 0 to 50 ns | 22.8 ns | 23.8 ns (ss_cold) | met |
| static supply current, any state | <= 10 uA | 3.0 uA | (tt only) | met |
| input P1dB at 6 GHz (stretch) | >= 5 dBm | 9.9 dBm | 9.4 dBm (ff_cold) | met |
| switch gates at the wrong level for their bit (project row `gate_map`) | 0 | 0 | (tt only) | met |
| whole circuit through the sequencer, code error | <= 1.5 dB | 0.23 dB | 0.72 dB (ff_cold) | met |
| ronref phase margin (pull-up loop) | >= 45 deg | 64 deg | 62 deg (ff_cold) | met |
| ronref start-up | <= 10 us | 4.0 us | 5.1 us (ss_hot) | met |
| model against transistors | +-0.2 dB | | | open: the model is not built |
| sequencer bench and flow | | | | open: not built |

The run ends SIGNOFF OPEN: every failure is a row whose bench is not built yet, listed in
`signoff/pending`. The ronref phase margin is that of its pull-up loop, broken at `vbreak`; the
margin of its slow amplifier's loop is not yet a committed bench (`ronref-slow-loop` in
`signoff/pending`). Sign-off notes that `ronref_loop` took its operating point from a transient: the
bench asks for it (`optran`, a 10 us supply ramp, read at 30 us, after start-up's 5.1 us worst),
because a plain operating point diverged at ss_cold.

## Use

Two commands set up a new machine (Debian, with the kit in `$PDK_ROOT` and the EDA tools on the
path) and run the project:

```
make setup results    # installs the packages, builds the sequencer, runs the sign-off and prints its table
make setup test       # installs the packages, builds, runs the pytest suite and the whole sign-off
```

`make test` is the project's test command; `.ci/run` calls it. It needs `signoff`, the sign-off
command installed on the machine (`signoff help`), which judges every locked row of the
specification from the benches in `benches/`. Only a run whose last line is SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failure is on the list of open items, `signoff/pending`, which
the test command prints at its end. `signoff sim signoff/giastep.toml BENCH --corner tt` runs one
bench at one corner while designing.

The parts not yet built are on that list: the Python model and its agreement row, the sequencer's
own bench and its flow, the drawn core and its extraction, and the planted faults that go with
them.

## Documents

- `doc/design_review.rst`: the review of the plan, each failing case with its fix and its test.
- `doc/review.md`: the result of each test or run that answers the review.
- `doc/design-notes.md`: each design failure met, its cause and its fix.
