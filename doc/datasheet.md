# giastep: 6-bit digital step attenuator, IHP SG13G2

Reference manual. Every figure names the run that made it and whether it comes from the model,
the schematic or the extracted layout. Rows not met are written as such, with their reason.

## What it is

giastep is a fully differential digital step attenuator hard macro for the transmit chain of a
phased-array radio: 0 to 31.5 dB in 64 steps of 0.5 dB, 0.1 to 10 GHz, 100 ohm differential in and
out, one 1.08 to 1.32 V supply, -40 to 85 C, no trim. A power-down pin forces full attenuation at
once; a sequencer clocked at 100 MHz latches the code and releases it two clock edges after
power-down falls.

The RF path is a chain of seven cells, most significant bit first: two switched bridged-T cells
for the 16 dB bit and a third for 8 dB, switched pi cells for 4 and 2 dB, and two sg13_lv_nmos shunt
switches for 1 and 0.5 dB whose gates sit on `vgh`, a rail that holds a replica switch at a fixed
ratio to an rppd so that their on-resistance follows the resistors. Five inductors outside the
drawn core (L in series with R, Q = 10 at 10 GHz; 390, 470, 390 and 550 pH between the cells and
300 pH at the output) absorb the switches' capacitance. The signal nodes sit at 0 V: the ports are AC-coupled off the macro.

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

## Control timing

| event | behaviour | figure (run) |
|---|---|---|
| code load | `code` sampled on a rising `clk` with `le` = 1; the cells follow on that edge | clk to bit 0.47 ns (`signoff sim signoff/giastep.toml seq_spice --corner tt`, routed sequencer, transistors) |
| `le` = 0 | `code` is ignored; the latched code stays | `seq_tb`: 0 failures in 2575 checked cycles (Icarus, RTL) |
| `pd` rises | full attenuation without the clock | pd to bit 0.29 ns (the same run) |
| `pd` falls | the latched code returns on the second rising edge (two-flop synchroniser); `pd` must fall at least the flop's removal time after an edge for that edge to count | wake, below |
| `rst_n` low | code register 63, outputs at full attenuation until a load and two edges | `seq_tb` reset test: 0 unknown output bits |
| `le` during `pd` | the code is latched and appears on wake | `seq_tb` |

The sequencer is placed and routed by the kit's OpenROAD flow at the slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) Liberty corners with a 5% derate; the whole-circuit benches simulate it as routed
(OpenROAD's `write_cdl` of the routed design).

## Results

Extracted: the sign-off run of revision 0550c96 (`.ci/run` in a clean clone, 8 cores): the core as
Magic's extraction of `layout/core.py` with each transistor's fingers merged (`make extracted`),
ronref and the routed sequencer's kit cells as schematics. Schematic: `signoff sim
signoff/giastep.toml steps sparam --schematic --samples 0` at the four corners, same cells (the cells
are trimmed for the extracted core, so the schematic is off-centre). Model: `make model-records
CORNER=tt|ss_hot|ff_cold` on the same circuits. Corners: tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C, wcs
passives), ss_cold (1.08 V, -40 C, wcs), ff_cold (1.32 V, -40 C, bcs); ten fixed mismatch seeds.

| row | limit | extracted, tt | extracted, worst corner | schematic, tt / worst | verdict (extracted) |
|---|---|---|---|---|---|
| reference insertion loss, 0.1-10 GHz | <= 7 dB | 4.10 dB | 4.63 dB (ss_hot) | 3.49 / 3.86 dB (ss_hot) | met |
| RMS amplitude error, 0.1-10 GHz | <= 1.2 dB | 0.63 dB | 1.14 dB (ff_cold, 0.1 GHz) | 0.72 / 1.24 dB (ff_cold) | met |
| RMS phase error, 0.1-10 GHz | <= 15 deg | 10.75 deg | 11.23 deg (ss_hot) | 4.07 / 4.56 deg (ss_hot) | met |
| differential S11, every state | <= -9 dB | -13.68 dB | -12.34 dB (ss_hot) | -10.32 / -9.20 dB (ff_cold) | met |
| differential S22, every state | <= -9 dB | -8.72 dB | -8.44 dB (ss_hot) | -8.88 / -8.83 dB (ss_cold) | **not met** (pending) |
| smallest step at 6 GHz | >= 0.15 dB | 0.453 dB | 0.354 dB (ff_cold) | 0.311 / 0.156 dB (ff_cold) | met |
| largest step at 6 GHz | <= 0.85 dB | 0.602 dB | 0.755 dB (ss_cold) | 0.640 / 0.700 dB (ff_cold) | met |
| steps, ten seeds at tt | 0.15 to 0.85 dB | 0.382 / 0.699 dB | | not run | met |
| steps, ten seeds at ss_hot and ff_cold (project rows) | 0.15 to 0.85 dB | | 0.295 (ff_cold) / 0.709 dB (ss_hot) | not run | met |
| RMS amplitude error at 6 GHz, ten seeds at tt | <= 1.2 dB | 0.43 dB worst seed | | not run | met |
| wake-up after power-down | 0 to 50 ns | 22.4 ns | 23.4 ns (ss_cold and ss_hot; ss_cold from the clean-clone run of 2eec7b2, where wake may run 90 minutes and took 51) | not run | met |
| static supply current, any state | <= 10 uA | 3.56 uA | (tt only) | not run | met |
| switch gates at the wrong level (`gate_map`) | 0 | 0 | (tt only) | not run | met |
| whole circuit through the sequencer, code error | <= 1.5 dB | 0.58 dB | 1.48 dB (ff_cold) | not run | met, 0.02 dB of room |
| input P1dB at 6 GHz (stretch) | >= 5 dBm | 11.5 dBm | 11.1 dBm (ff_cold) | not run | met |
| ronref phase margin, lower of its two loops | >= 45 deg | 65.8 deg | 64.4 deg (ff_cold) | | met |
| ronref start-up | <= 10 us | 4.2 us | 5.3 us (ss_hot) | | met |
| ronref current, droop (project rows) | <= 3 uA, <= 1 % | 2.28 uA, 0.42 % | 2.31 uA (ss_hot), 0.46 % (ss_cold) | | met |
| model minus transistors, RMS amplitude error at 6 GHz | -0.2 to 0.2 dB | -0.001 dB | +0.003 dB (ss_hot) | | met |
| sequencer bench: failures, checked cycles, reset unknowns | 0, >= 1000, 0 | 0, 2575, 0 | (RTL, Icarus) | | met |
| sequencer after routing: setup, hold slack, violations | >= 0, >= 0, 0 | 5.25 ns, 0.26 ns, 0 | (slow and fast Liberty, 5 % derate) | | met |
| drawn core: DRC, LVS, `core_step_min` (Magic's own netlist) | 0, match, >= 0.15 dB | 0 errors, match | every corner met (`signoff/core.toml`) | | met |
| drawn core: wiring capacitance | 15 fF a node, 120 fF a line | 1551 fF in all; worst nodes m4p/m4n 83 fF, outp 72 fF, taps 40 fF | | | **over budget** (pending) |

Model figures (`make model-records`): RMS amplitude error 0.64 dB (tt, 0.1 GHz), 0.71 dB (ss_hot,
7.8 GHz), 1.15 dB (ff_cold, 0.1 GHz); RMS phase error 10.5 to 11.3 deg at 10 GHz; noise figure of
the reference state 2.3 to 3.6 dB at tt over 0.1 to 10 GHz (1.8 to 4.6 dB over the three corners).
The steps are held at 6 GHz; at 10 GHz the model gives a largest step of 1.09 dB at tt and at 0.1 GHz
a smallest of 0.09 dB at ss_hot (`step_error.csv`).

## Plots

Made by `make datasheet` (`scripts/datasheet.py`) from the model's files at tt, ss_hot and ff_cold and
from the sign-off run's values and wake waveform.

![Attenuation of every state](plot_attenuation.png)

![RMS amplitude and phase error](plot_error.png)

![Worst S11 and S22](plot_match.png)

![Steps at 6 GHz](plot_steps.png)

![Wake from power-down](plot_wake.png)

![The drawn core](core_layout.png)

## The model

`model/` cascades the blocks' own S-parameters, simulated at one corner by the `model` bench, into
the 64 states with scikit-rf, and gives per state a Touchstone file (100 ohm Sdd), the attenuation
and phase over 0.1 to 10 GHz and the noise figure of a passive network at the corner's temperature
(F = 1 + (1/G - 1) T / 290 K, G the available gain). `make model CORNER=tt` writes them to
`build/model/tt`; `make model-records CORNER=tt` adds the RMS errors and the step error at every
frequency. Each file says that it holds model figures.

## Open items

Each is a row of `signoff/pending`, printed by every sign-off run.

- **S22 is not met on the extracted core**: -8.44 to -8.72 dB at 9 to 10 GHz against -9 dB, at every
  corner (sign-off run above). The output half (pi4, pi2, the fine bits) carries about 80 fF of
  wiring on its inner node and 70 fF on the output node; L4 at 680 and 800 pH did not reach it
  (`doc/attempts/s22-1.md`, `s22-2.md`).
- **The drawn core is over its parasitic budgets**: 1551 fF of wiring in all against 15 fF a node
  and 120 fF a line; 40 to 83 fF on each tap and inner node; series-switch terminals estimated at
  0.26 to 0.37 ohm against 0.1 ohm (a run with 0.25 ohm added at every terminal, ss_hot, still
  gave 0.43 to 0.64 dB steps); substrate ties one column at each switch's end.
- **One crossing of the ranges is not mended**: at ss transistors with bcs passives, 1.08 V,
  -40 C, the steps bench's operating point fails on the schematic.
- **ronref draws 3.2 to 3.7 uA at the hot crossings** (ff and ss with bcs passives, 85 C), over its
  3 uA share of the static budget; the whole circuit's static current stays within its 10 uA.
