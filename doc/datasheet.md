# giastep: 6-bit digital step attenuator, IHP SG13G2

Reference manual. Every figure names the run that made it and whether it comes from the model,
the schematic or the extracted layout. Rows not met are written as such, with their reason.

## What it is

giastep is a fully differential digital step attenuator hard macro for the transmit chain of a
phased-array radio: 0 to 31.5 dB in 64 steps of 0.5 dB, 0.1 to 10 GHz, 100 ohm differential in and
out, characterised to 13 GHz, one 1.08 to 1.32 V supply, -40 to 85 C, no trim. A power-down pin forces full attenuation at
once; a sequencer clocked at 100 MHz latches the code and releases it two clock edges after
power-down falls.

The RF path is a chain of seven cells, most significant bit first: two switched bridged-T cells
for the 16 dB bit and a third for 8 dB, switched pi cells for 4 and 2 dB, and two sg13_lv_nmos shunt
switches for 1 and 0.5 dB whose gates sit on `vgh`, a rail that holds a replica switch at a fixed
ratio to an rppd so that their on-resistance follows the resistors. Five inductors outside the
drawn core (383, 457, 362 and 539 pH between the cells and 296 pH at the output, each the
kit's one-turn inductor2 on TopMetal2 with its leads: the EM-fitted model's spiral and the leads'
hand estimates, `circuits/lines.sp`; `doc/lines_layout.png`) absorb the switches' capacitance. The signal nodes sit at 0 V: the ports are AC-coupled off the macro.

The hard macro is 735.5 by 1039.5 um (0.765 mm2) with its pins on the edges (below); `make macro`
writes its GDS (`build/gds/giastep.gds`) and LEF abstract (`build/macro/giastep.lef`).

## Ports

| port | direction | function |
|---|---|---|
| `rfin_p`, `rfin_n` | RF in | 100 ohm differential input, AC-coupled off the macro, 0 V DC on the pins |
| `rfout_p`, `rfout_n` | RF out | 100 ohm differential output, AC-coupled off the macro |
| `code5` .. `code0` | in | attenuation code, 0.5 dB a count; 0 is the reference state, 63 is 31.5 dB |
| `le` | in | latch enable: `code` is taken on a rising `clk` while `le` = 1 |
| `clk` | in | 100 MHz from the system |
| `rst_n` | in | asynchronous reset, low active: code register to 63, sequencer to powered-down |
| `pd` | in | power-down: 1 forces full attenuation at once; the latched code returns on the second rising `clk` after `pd` falls |
| `vdd`, `vss` | supply | 1.08 to 1.32 V |

## Pins

The drawn macro (`layout/macro.py`, `build/macro/giastep.lef`) is 735.5 by 1039.5 um (0.765 mm2).
Positions are the pins' centres from the macro's lower left corner, in um.

| pin | layer | edge | position |
|---|---|---|---|
| `vss` (ground) | TopMetal2, 10 by 10 um | left | 5.0, 607.7 |
| `rfin_p` | TopMetal2, 10 by 10 um | left | 5.0, 594.7 |
| `rfin_n` | TopMetal2, 10 by 10 um | left | 5.0, 579.7 |
| `vss` (ground) | TopMetal2, 10 by 10 um | left | 5.0, 566.7 |
| `vss` (ground) | TopMetal2, 10 by 10 um | right | 730.5, 607.7 |
| `rfout_p` | TopMetal2, 10 by 10 um | right | 730.5, 594.7 |
| `rfout_n` | TopMetal2, 10 by 10 um | right | 730.5, 579.7 |
| `vss` (ground) | TopMetal2, 10 by 10 um | right | 730.5, 566.7 |
| `vss` | TopMetal2, 10 by 3 um | top | 207.0, 1038.0 |
| `vdd` | TopMetal2, 10 by 3 um | top | 270.5, 1038.0 |
| `clk`, `rst_n`, `le`, `pd`, `code5` .. `code0` | Metal2, 0.2 by 1 um | top | 281.94 to 290.58 in that order, 0.96 apart, y 1038.96 |

![The drawn macro](macro_layout.png)

## Control timing

| event | behaviour | figure (run) |
|---|---|---|
| code load | `code` sampled on a rising `clk` with `le` = 1; the cells follow on that edge | clk to bit 0.47 ns at the routed sequencer's outputs, each loaded with 20 fF; the macro's bit routing is not in this run (`signoff sim signoff/giastep.toml seq_spice --corner tt`, routed sequencer, transistors) |
| `le` = 0 | `code` is ignored; the latched code stays | `seq_tb`: 0 failures in 2575 checked cycles (Icarus, RTL) |
| `pd` rises | full attenuation without the clock | pd to bit 0.29 ns, the same run and loads |
| `pd` falls | the latched code returns on the second rising edge (two-flop synchroniser); `pd` must fall at least the flop's removal time after an edge for that edge to count | wake, below |
| `rst_n` low | code register 63, outputs at full attenuation until a load and two edges | `seq_tb` reset test: 0 unknown output bits |
| `le` during `pd` | the code is latched and appears on wake | `seq_tb` |

The sequencer is placed and routed by the kit's OpenROAD flow at the slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) Liberty corners with a 5% derate; the whole-circuit benches simulate it as routed
(OpenROAD's `write_cdl` of the routed design).

## Results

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

## Plots

Made by `make datasheet` (`scripts/datasheet.py`) in the clone of the sign-off run of 4b3b559, from the model's files at tt, ss_hot and ff_cold and
from the sign-off run's values and wake waveform.

![Attenuation of every state](plot_attenuation.png)

![RMS amplitude and phase error](plot_error.png)

![Worst S11 and S22](plot_match.png)

![Steps at 6 GHz](plot_steps.png)

![Wake from power-down](plot_wake.png)

![The drawn core](core_layout.png)

![The drawn inductors L1 to L5 round the core](lines_layout.png)

![ronref drawn](ronref_layout.png)

## The model

`model/` cascades the blocks' own S-parameters, simulated at one corner by the `model` bench, into
the 64 states with scikit-rf, and gives per state a Touchstone file (100 ohm Sdd), the attenuation
and phase over 0.1 to 10 GHz and the noise figure of a passive network at the corner's temperature
(F = 1 + (1/G - 1) T / 290 K, G the available gain). `make model CORNER=tt` writes them to
`build/model/tt`; `make model-records CORNER=tt` adds the RMS errors and the step error at every
frequency. Each file says that it holds model figures.

## Open items

Each is a row of `signoff/pending`, printed by every sign-off run.

- **The drawn core is over its parasitic budgets**: 1356 fF of wiring in all against 15 fF a node
  and 120 fF a line; 66 fF on the node between the 4 dB and 2 dB cells, 49 fF on the output and 40 to
  41 fF on each tap; series-switch terminals estimated at 0.20 to 0.37 ohm against 0.1 ohm; substrate
  ties one column at each switch's end. The output half is redrawn, the rest is not.
- **Crossings of the ranges** (outside CI, `doc/review.md`, the extracted views of 4b3b559): with the
  range centred, the step rows (the smallest step at 6 GHz -0.008 dB at ss transistors with bcs
  passives, 1.08 V, 85 C; the largest at 12 GHz 0.940 dB at ff, wcs, 1.32 V, -40 C), the RMS amplitude
  error (1.23 and 1.32 dB) and ronref's 3 uA current miss at some of the six crossings; each is a row
  of `signoff/pending`. The attenuation is monotonic at 6 GHz at every crossing but that ss, bcs one.
- **Crossings in CI** (`signoff/crossings.toml`): slow transistors with wcs passives at 1.32 V, -40 C
  give an RMS amplitude error of 1.359 dB (limit 1.2 dB), and fast transistors with bcs passives at
  1.08 V a smallest step at 6 GHz of 0.135 dB at -40 C and 0.037 dB at 85 C (limit 0.15 dB), because
  the bridged-T and pi cells' gates swing to the supply. Putting their shunt gates on `vgh` met both
  at -40 C in three attempts but each broke rows that hold at the four corners
  (`doc/attempts/crossings-1.md` to `-3.md`).
- **Wide-line spacing rules** (a `tool:` row): signoff's DRC, through the kit's deck, reports no
  M1.e, M1.f, Mn.e, Mn.f or TM2.bR place, since the deck's check is shielded by the metal's own
  edges; `make wide-spacing` (`scripts/wide_spacing.py`) runs them unshielded on core, lines, ronref
  and the macro in `make test`, and finds none.

Not in any simulation, and written down here as hand estimates:

- The macro's supplies reach the core through metal2 and metal3 strips 2.8 um wide and about 330 um
  long, about 12 ohm each at about 0.1 ohm a square; extraction is capacitance only. The static current is a
  few uA, and a fine bit's gate charge (26 fC, `doc/design-notes.md`) drawn in 0.1 ns through 12 ohm
  would move vdd by about 3 mV.
- The RF pins sit 13 um beyond the lines' outer leads: about 3 pH a lead at 0.25 pH/um, whose
  capacitance is in the macro's extracted netlist and whose inductance is not.
- The macro's own row is `func` at tt alone; every corner is taken on the leaf blocks' extracted views
  in `signoff/giastep.toml`.
