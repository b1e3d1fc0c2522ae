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
ratio to an rppd so that their on-resistance follows the resistors. Four inductors outside the
drawn core (L in series with R, Q = 10 at 10 GHz; 390, 470, 390 and 550 pH) absorb the switches'
capacitance. The signal nodes sit at 0 V: the ports are AC-coupled off the macro.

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
| code load | `code` sampled on a rising `clk` with `le` = 1; the cells follow on that edge | clk to switch-gate bit 0.47 ns at tt (`seq_spice`, routed sequencer, tt) |
| `le` = 0 | `code` is ignored; the latched code stays | `seq_tb`: 0 failures in 2575 checked cycles (Icarus, RTL) |
| `pd` rises | full attenuation without the clock | pd to bit 0.29 ns at tt (`seq_spice`) |
| `pd` falls | the latched code returns on the second rising edge (two-flop synchroniser); `pd` must fall at least the flop's removal time after an edge for that edge to count | wake, below |
| `rst_n` low | code register 63, outputs at full attenuation until a load and two edges | `seq_tb` reset test: 0 unknown output bits |
| `le` during `pd` | the code is latched and appears on wake | `seq_tb` |

The sequencer is placed and routed by the kit's OpenROAD flow at the slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) Liberty corners with a 5% derate; the whole-circuit benches simulate it as routed
(OpenROAD's `write_cdl` of the routed design).

## Results

RESULTS_TABLE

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
