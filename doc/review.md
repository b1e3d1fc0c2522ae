# Review table

Each finding of the plan's review (`doc/design_review.rst`) with the test or run that answers it
and what that run gave. The rows D1 to R1 keep the figures of the first landing, from the schematic
with estimated wire loads; the rows K1 to K5 and R2 are from the runs they name, K1 and R2 on the
cells as trimmed on the extracted core; the rows E1 to E7 are from the runs they name, on the cells
as re-trimmed with L5. "Sign-off run" in
rows D1 to R1 is `signoff run signoff/giastep.toml` from `.ci/run` in a fresh clone of revision 045a186, at the
four corners of the locked limits (tt; ss_hot 1.08 V 85 C wcs; ss_cold 1.08 V -40 C wcs; ff_cold
1.32 V -40 C bcs) and ten fixed mismatch seeds at tt where a row asks for them.

| id | test or run | result |
|---|---|---|
| D1 | netlists: every series switch in `bt8.sp`, `pi4.sp`, `pi2.sp` has its own gate rppd; `sparam` in the sign-off run | met: one gate resistor per switch; reference loss 4.26 dB at tt, 4.84 dB at ss_hot; S11 -13.8 dB at tt |
| D2 | `benches/cells.sp` (hand run, tt) and `steps` in the sign-off run | met: relative steps at 6 GHz bt8 8.00, pi4 4.07, pi2 2.04, sh1 1.01, sh05 0.52 dB; steps 0.46 to 0.61 dB at tt |
| D3 | `benches/cells.sp` (hand run, tt); `sparam` in the sign-off run | met: bt8's relative phase 1.2 degrees at 10 GHz with its 0.3 pF correction; RMS phase error 6.0 degrees at tt, 7.3 at ff_cold |
| D4 | `wake` in the sign-off run, each line driven from 50 ohm through 1 nF | met: wake 22.1 to 23.8 ns over the four corners; common-mode return 1.43 kohm a line (seven 10 kohm rppd) |
| D5 | `steps` at every corner and ten mismatch seeds; `ronref_loop`, `ronref_start` in the sign-off run | met, with little margin: steps 0.166 dB (ff_cold) to 0.83 dB (ss_hot), 0.44 to 0.65 dB over the ten seeds; phase margin of the pull-up loop 62 to 70 degrees, start-up 3.2 to 5.1 us |
| D6 | `func` and `sparam` at ss_hot and ff_cold in the sign-off run | met: func code error 0.56 dB at ss_hot and 0.72 dB at ff_cold, where code 63 reads 30.94 and 32.22 dB; RMS amplitude error 0.32 dB at ss_hot and 0.64 dB at ff_cold |
| D7 | `func`, `wake` and their post-script tests (`tests/test_func_post.py`, `tests/test_wake_post.py`) | met: the tests check that pd doing nothing, a crossing before the edge and a short run give no value, and that a known exponential gives its time |
| D8 | `sparam` at ss_hot in the sign-off run | met: 0.32 dB, against a budget of 1.0 dB |
| D9 | `sparam` at 0.1 GHz, ss_hot, in the sign-off run | met: S11 -12.4 dB, worst over states and frequency; reference loss 4.84 dB |
| D10 | `wake` at ss_cold in the sign-off run | met: 23.8 ns, of which 20 ns is the synchroniser's two clock cycles |
| D11 | per-bench wall time (below) | not met: the benches took 77 CPU-minutes in all against the plan's 45, `wake` alone 43; the whole of `.ci/run` (set-up, pytest and sign-off) took 19 minutes of wall time on 8 cores, within the 30-minute aim |
| R1 | `idle`: every code loaded through the sequencer, each cell's gate levels compared with its bit in every state and in power-down; the count of wrong gates is the project's row `gate_map` (at most 0), and any wrong gate leaves `idd_static` with no value; planted fault `seq_b4_b2_swapped` | met: no wrong gate in the 64 states and power-down, 3.0 uA worst at tt in the sign-off run. The planted b4/b2 swap gives 128 wrong gates ("state 4: x8.gsh is high") and fails `gate_map`: the sign-off run's faults check passed 2 of 2 |
| R2 | `signoff run signoff/core.toml` in the sign-off run of 0550c96 | met: DRC clean, LVS match, core_step_min met at the four corners on Magic's own extracted netlist (SIGNOFF PASS for core) |
| K1 | the project's rows `step_min_mismatch_extremes`, `step_max_mismatch_extremes`, ten seeds at ss_hot and ff_cold, extracted core, in the sign-off run of 0550c96 | met: the smallest step over the twenty runs is 0.295 dB (ff_cold) and the largest 0.709 dB (ss_hot); without mismatch 0.354 to 0.755 dB over the four corners. The carry steps were re-centred at their cause (bt8's shunt switch at 20 um) and every cell trimmed on the extracted core (design notes; `doc/attempts/step_max-2.md`) |
| K2 | hand estimates beside the terminals in `layout/core.py`; `steps` at ss_hot with 0.25 ohm at every series-switch terminal | partly met: with 0.25 ohm added in series at both terminals of all ten series switches of the extracted core (merged fingers), `signoff sim signoff/giastep.toml steps --corner ss_hot` on a scratch copy gave 0.429 to 0.644 dB against 0.435 to 0.646 dB without; the hand estimates are still 0.26 ohm (bt8), 0.29 ohm (pi4) and 0.37 ohm (pi2) a terminal against 0.1 ohm (`layout-budget` in `signoff/pending`); again on the cells as re-trimmed with L5, with 0.25 ohm at both terminals of the ten series switches in the extracted netlist of the sign-off run of 6784abf (`steps` decks run by hand): 0.417 to 0.642 dB at ss_hot, 0.318 to 0.627 dB at ff_cold and 0.413 to 0.714 dB at ss_cold, against 0.417-0.653, 0.302-0.655 and 0.413-0.695 dB without; the 0.7 dB target is passed by 0.014 dB at ss_cold |
| K3 | `idle` with the sequencer, core, inductors and ronref at its top level; planted fault `seq_b4_b2_swapped`; sign-off run of 0550c96, extracted core | met: no wrong gate, 3.56 uA at tt; `idle_post` reads the gate nets by the extracted core's flat names (`v(xcore.x16a_gsh)`); the planted swap gives 128 wrong gates and fails `gate_map` |
| K4 | `chain.sp` includes `ronref.sp`; `signoff run signoff/core.toml`, clean-clone run of 4719b87 (core) or d07fd00 (giastep) | met: the core's configuration lists `core` alone and its `steps` runs |
| K5 | `layout/core.py` reads every device size from the cell files; `pi2_shunt_at_pi4` with `build = "make layout extracted"`; a layout fault `layout_x8_on_b3` caught by lvs; sign-off run of 0550c96 | met: the giastep faults check passed 4 of 4 (`pi2_shunt_at_pi4` gives step_max 1.22 to 1.39 dB on the rebuilt extracted core, `model_l3_at_tap6` a model delta of -2.39 to -3.73 dB, `seq_pd_on_clock` 480 failures in `seq_tb`, `seq_b4_b2_swapped` 128 wrong gates) and the core's 1 of 1 (`layout_x8_on_b3` fails lvs) |
| E1 | L5 = 300 pH at Q 10 (`circuits/chain.sp`, the model's `l5`), the output half redrawn, every cell re-trimmed on the extracted core (`doc/design-notes.md`, `doc/attempts/s22-3.md`); the sign-off run of 6784abf, four corners, ten seeds where a row asks | met: S22 -12.12 dB (ss_hot) to -12.79 dB, S11 -12.02 to -14.12 dB; `func` 1.18 dB at ss_hot and 1.16 dB at ff_cold (code 63 at 30.32 and 32.66 dB; 1.77 dB with L5 and the old trim); steps 0.302 to 0.695 dB nominal over the four corners, 0.251 (ff_cold) to 0.769 dB (ss_cold) over the thirty seeds at the extremes; RMS amplitude error 0.84 dB, RMS phase 9.70 degrees, reference loss 4.32 dB at ss_hot. Every budget-table target of the extracted core is met but the wiring (`layout-budget`) and, with K2's 0.25 ohm a terminal, the largest step at ss_cold (0.714 dB against 0.7; row K2) |
| E2 | KLU in both configurations after every bench at tt and ss_cold was run with each solver (identical figures but `idle`'s worst current, 3.5627 against 3.5636 uA); faults aimed at `step_max_tt` and `model_agree_tt`; `idle` at 1 ns steps; the operating-point share of `steps` measured; the tables below from the clean-clone `.ci/run` of 80a88cd (configurations one after another) and of 29fc579 (the five configurations at once, ronref drawn and the macro signed off) | met, with little room: the run of 29fc579 took 24.6 minutes of wall time and 146 CPU-minutes (user and system time of `.ci/run` and its children, `/usr/bin/time`) against 30 and 150, every fault and the five configurations included. The run of 80a88cd, with three configurations one after another, had taken 31.3 minutes and 139 CPU-minutes: the core's own `steps` at ss_cold ran 9.0 minutes on one core while seven stood idle (its operating points take ngspice's transient fallback in 27 states of 64, design notes). Running the configurations at once took the wall time under 30 minutes; eight cores then carry up to about thirteen runs, which stretches each run's wall time by 10 to 25 % and the CPU time by a few percent. The operating points are the whole of a `steps` run (38.7 s against 38.5 s with the `sp` analyses left out, on 6784abf) and were not cut. On 2 cores the same work is about 75 minutes |
| E3 | `signoff run signoff/lines.toml` on the drawn inductors (`layout/lines.py`: inductor2, one turn, w 10 um, in the core's coordinates; `circuits/lines.sp` with the same sizes; the extracted view the project's own, `make extracted`), with the inductor2 model of `circuits/inductor2.sp` fitted to `make em` (Palace, nine sizes, `doc/inductor-em.md`); clean-clone `.ci/run` of 80a88cd | met: SIGNOFF PASS for `lines`. DRC clean, LVS matches all ten inductor2, pex takes the own netlist (464 fF of lead capacitance, 20 lead resistors); the worst Q at 10 GHz is 11.50 (ss_hot; 12.79 at best, limit 10). The fit's worst S11 error over 0.1-20 GHz is 0.023 dB and 1.30 degrees; the mesh halved once moved S11 by 0.005 dB and 0.33 degrees; the P-N pair gives k = -0.0089, left out; `tests/test_inductor_fit.py` fails on a drawn size outside the nine covered. Both faults caught by LVS (`lines_n_labels_unmirrored`, `lines_l2_on_n_tap`). The leads' estimates were checked by `make em-leads` on L2 and L4 (`doc/inductor-em.md`) |
| E4 | `sparam` to 13 GHz and `steps` at 12 GHz, four corners, extracted core with the drawn inductors and the cells as centred for the range (design notes); the project's 13 GHz rows in the clean-clone `.ci/run` of 80a88cd | met: 0.1-13 GHz, reference loss 5.35 dB (ss_hot), RMS amplitude error 0.99 dB (ff_cold), RMS phase 13.06 degrees (ff_cold; 16.3 before the cell work), S11 -13.03 dB (ff_cold), S22 -9.50 dB (ss_hot); steps at 12 GHz 0.301 dB (ss_hot) to 0.761 dB (ss_cold; 0.93 dB before). Every 0.1-10 GHz row is met in the same run |
| E5 | `benches/ronref_dc.sp` reads the supply current and node voltages alone (rref from a copy of the reference resistor in the bench, no probe of the cell's own devices); `signoff run signoff/ronref.toml` and `signoff run signoff/macro.toml` on 4306a9c to c8ac84a with the sequencer's hold margin raised (runs by hand on the working tree, before the clean-clone run) | met: `ronref_idd` is measured on the extracted cell, 1.59 (ss_cold) to 2.54 uA (ss_hot) against 3 uA; ronref DRC clean, LVS match (87 devices), its fault `ronref_stack_on_reference` caught by LVS. The macro's extracted view is the project's netlist: Magic's extraction of the macro drawn without its spirals, fingers merged, joined to the lines' inductor2 devices and leads (`scripts/macro_netlist.py`); its schematic `circuits/macro.sp` is `giastep.sp` with the routed sequencer's netlist. SIGNOFF PASS for the macro: DRC clean, LVS match by the kit's KLayout deck (for inductor2), the LEF check, `func` at tt 0.372 dB on the extracted macro, `macro_code1_code2_swapped` caught by LVS. On the extracted ronref the fast loop's margin fell to 56.1 to 64.6 degrees (67.9 to 75.2 on the schematic) and `ronref_start` needed KLU's default pivrel (design notes) |
| E6 | `make em-segment` (Palace 0.18.1 through gds2palace 0.9.2, SG13G2_FEM_200um stack, 198 um of the pair as the core draws it, 2 um edge mesh, 0.1-20 GHz adaptive, three processes, 8.7 minutes); `make wiring-inductance` again with the drawn inductors and their leads (the `lines` view as signed off) on the core as centred for the range: 96 series inductors (the pi arms' phase-correction cmims now placed on their own nodes), 721 pH a line in all at 0.94 pH/um, at ss_hot and ff_cold, nominal `sparam`, `steps` and `func`; then ten seeds of `steps` with the L at ss_hot, ss_cold and ff_cold (`signoff sim` on the trial's scratch configuration, `--samples 10`) | met: every row holds, the 13 GHz rows too. With the L at ss_hot: reference loss 4.62 dB (4.67 without), RMS phase 5.24 degrees (8.17), 8.48 degrees over 0.1-13 GHz (12.58), S22 -11.01 dB (-10.91), -9.60 dB over 0.1-13 GHz (-9.50), `func` 1.08 dB (1.14), steps at 12 GHz 0.419 to 0.761 dB (0.301 to 0.690). At ff_cold: RMS amplitude error 0.99 dB (0.99), `func` 1.26 dB (1.16), smallest step 0.306 dB (0.301), S22 -11.54 dB (-11.14). Over the thirty seeds with the L: steps 0.185 dB (ff_cold, seed 1) to 0.702 dB (ss_cold, seed 8), RMS amplitude error at 6 GHz at most 0.75 dB; nominal ss_cold with the L, largest step at 12 GHz 0.843 dB against 0.85. 0.94 pH/um and 1.67 mohm/um a line is an upper bound (the ports' end closures are inside it). Before KLU's pivrel was set (design notes) the L netlist at ff_cold found no operating point |
| E7 | ss_cold in `step_min_mismatch_extremes` and `step_max_mismatch_extremes`; the sign-off run of 6784abf | met: at ss_cold the ten seeds give 0.385 to 0.439 dB (smallest) and 0.642 to 0.769 dB (largest); before the re-trim they gave 0.690 to 0.837 dB |
| X1 | `signoff/crossings.toml` (ss, wcs, 1.32 V, -40 C and ff, bcs, 1.08 V, -40 C; extracted core, ronref and lines) in the clean-clone run of f214246; three attempts on a scratch configuration (`doc/attempts/crossings-1.md` to `-3.md`) | not met: RMS amplitude error 1.362 dB, smallest step 0.133 dB; every other row of the configuration met; no attempt kept (pending) |
| X2 | the crossings' `steps` and `sparam` (below) and `signoff/crossings.toml` on 4b3b559 | smallest step at the four bcs crossings 0.135, 0.037, -0.008, 0.080 dB, each at least its 2.1 um gap figure; under 0.15 (pending) |

## Bench times

Wall time of each run in the clean-clone `.ci/run` of 80a88cd (8 cores, signoff running eight
at a time, one thread each, the configurations one after another, the machine running no other
simulation), from the file times of each run's folder. The whole `.ci/run` took 31.3 minutes and 139
CPU-minutes (`/usr/bin/time`), within the 150 CPU-minute budget and 1.3 minutes over the 30-minute
aim. The core's configuration ran first and alone, and its `steps` at ss_cold (537 s) held the
other seven cores idle for about seven minutes.

| bench | tt | ss_hot | ss_cold | ff_cold | CPU-minutes |
|---|---|---|---|---|---|
| `sparam` (64 states, 0.1-13 GHz) | 44 s | 38 s | 79 s | 49 s | 3.5 |
| `steps`, nominal (6 and 12 GHz) | 34 s | 35 s | 67 s | 40 s | 2.9 |
| `steps`, ten seeds each at tt, ss_hot, ss_cold, ff_cold | 24 to 35 s | 26 to 41 s | 56 to 132 s | 39 to 49 s | 34.5 |
| `func` | 201 s | 212 s | 199 s | 178 s | 13.2 |
| `wake` (two runs) | 603 s | 619 s | 624 s | 648 s | 41.6 |
| `idle` | 321 s | | | | 5.4 |
| `p1db` | 78 s | 76 s | 83 s | 67 s | 5.1 |
| `model` | 46 s | 44 s | 98 s | 55 s | 4.1 |
| `ronref_loop`, `ronref_start`, `ronref_dc`, `ronref_droop` | 2, 13, 3, 18 s | 2, 17, 3, 14 s | 3, 14, 5, 13 s | 3, 13, 4, 16 s | 2.4 |
| `seq_tb`, `seq_flow` (no corner) | 1 s, 53 s | | | | 0.9 |
| faults: `pi2_shunt_at_pi4` (`steps` at tt after `make layout extracted`), `seq_b4_b2_swapped` (`idle`), `model_l3_at_tap6` (`model`), `seq_pd_on_clock` (`seq_tb`) | 35 s, 267 s, 59 s, 1 s | | | | 6.0 |
| `signoff/core.toml`: DRC, LVS, extraction, `steps` on Magic's own netlist, its fault | 13, 5, 4 s; 108 s | 84 s | 537 s | 132 s | 14.6 |
| `signoff/lines.toml`: DRC, LVS, extraction, `lines_q`, its two faults | 8, 9, 1 s; 1 s | 1 s | 1 s | 1 s | 0.6 |

The rest (set-up, the sequencer's flow in `make`, the layouts, the extractions, pytest) took about 4
CPU-minutes.

The clean-clone `.ci/run` of 29fc579 ran the five configurations at once (`make signoff`), with ronref
drawn and simulated as its extraction and the whole macro signed off: 24.6 minutes of wall time and
146 CPU-minutes. Its runs overlapped beyond the eight cores, so their wall times below are longer than
each run's own CPU time; the rows of `signoff/giastep.toml` took 10 to 25 % longer than in the table
above (`wake` 740 to 775 s, `steps` at ss_cold on Magic's own netlist 649 s).

| configuration | checks and benches (wall time, runs overlapping) |
|---|---|
| `signoff/giastep.toml` | spec 1033 s, faults 303 s (`model_l3_at_tap6` 64 s, `pi2_shunt_at_pi4` 37 s, `seq_b4_b2_swapped` 295 s, `seq_pd_on_clock` 2 s) |
| `signoff/core.toml` | DRC 39 s, LVS 11 s, extraction 8 s, `steps` 192, 221, 649, 277 s (tt, ss_hot, ss_cold, ff_cold), fault 18 s |
| `signoff/lines.toml` | DRC 25 s, LVS 28 s, extraction 1 s, `lines_q` 2 s a corner, faults 32 s |
| `signoff/ronref.toml` | DRC 25 s, LVS 2 s, extraction 2 s, `ronref_dc` 8 to 13 s a corner, fault 13 s |
| `signoff/macro.toml` | DRC 51 s, LVS 49 s, extraction 22 s, LEF 5 s, `func` at tt 316 s, fault 28 s |

The clean-clone `.ci/run` of f214246 added `signoff/crossings.toml` (`sparam` and `steps` at two
corners) and ran the six configurations at once: exit 0, every configuration SIGNOFF PASS but the
crossings' (SIGNOFF OPEN on its two pending rows), 38.0 minutes of wall time and 239 CPU-minutes
(`/usr/bin/time`), over the 30-minute aim and the 150 CPU-minute budget. Every run took longer than in
the run of 29fc579 on the same benches and netlists (`steps` at tt 196 s, `wake` 1139 to 1175 s, the
core's `steps` at ss_cold 1069 s), so most of the rise is this machine under full load; the
crossings' four runs took 51 to 81 s each with the machine otherwise idle (about 4.5 CPU-minutes) and
214 to 306 s in that run. The run of af70f82 was not repeated on this machine, so the two shares are
not measured apart. At 239 CPU-minutes a 30-minute run needs more than the 8 cores it ran on (8.0
cores kept busy for the whole 30 minutes, which this run did not do). The budget is a row of
`signoff/pending` (`ci-budget`).

The clean-clone `.ci/run` of 05d787d (the inductors redrawn with 5 um lead pairs, and `make
wide-spacing` before the sign-off, a few seconds): exit 0, the same verdicts, 40.0 minutes of wall
time and 249 CPU-minutes (`/usr/bin/time`, user and system), still over the budget: a 30-minute
run at that total needs more than 8.3 cores kept busy the whole time, more than the 8 it ran on.

The clean-clone `.ci/run` of 4b3b559 (the lines' rfout leads doubled on TopMetal1, and the crossings'
`steps` at a third corner, about 1 CPU-minute more): exit 0, the same verdicts, 26.5 minutes of wall
time and 155.7 CPU-minutes (`/usr/bin/time`, user and system): inside the 30-minute aim on 8 cores,
6 CPU-minutes over the 150 CPU-minute budget. The clean-clone run of d413f99 (the same drawn shapes,
XOR 0) gave the same verdicts in 24.5 minutes and 149.1 CPU-minutes, so the run sits at the budget;
on 2 cores it would take at least 75 minutes. Why the same benches took 249 CPU-minutes in the run of
05d787d was not measured.

## Crossings

Each block's shortest bench once, outside CI, on the extracted core with the drawn inductors and the
cells as centred for the range (design notes), at the crossings of the specification's ranges that
the four corners leave out. Runs are `signoff sim` on a scratch copy of `signoff/giastep.toml` whose
limits gained six corners, with `--samples 0`: `steps` and `sparam` on the extracted core, ronref and
lines of 4b3b559; the four ronref benches on ronref's extracted cell (ae977e6), which the lines do not
enter and which were not run again. `func` was not run at the crossings. Fast transistors with bcs
passives at 1.08 V, 85 C also run `steps` in CI (`signoff/crossings.toml`, `ff_hot_1v08`).

| bench | crossing | figures | verdict |
|---|---|---|---|
| `steps` (smallest / largest step at 6 GHz; at 12 GHz) | ss, bcs, 1.08 V, 85 C | -0.008 / 0.599 dB; 0.012 / 0.602 dB | missed (`crossing-ss-bcs-hot`) |
| `steps` | ss, bcs, 1.08 V, -40 C | 0.080 / 0.598 dB; 0.093 / 0.606 dB | missed (`crossing-ss-bcs-cold`) |
| `steps` | ff, bcs, 1.08 V, 85 C | 0.037 / 0.606 dB; 0.089 / 0.609 dB | missed (`crossings:spec:step_min`) |
| `steps` | ff, bcs, 1.32 V, 85 C | 0.200 / 0.603 dB; 0.274 / 0.613 dB | met |
| `steps` | ff, wcs, 1.32 V, -40 C | 0.423 / 0.796 dB; 0.438 / 0.940 dB | missed at 12 GHz (`crossing-ff-wcs-cold`) |
| `steps` | ff, wcs, 1.32 V, 85 C | 0.427 / 0.680 dB; 0.440 / 0.840 dB | met |
| `sparam`, RMS amplitude error 0.1-10 GHz | the six, in the order above | 1.23, 0.53, 0.86, 0.39, 1.32, 0.62 dB | missed at ss bcs 85 C and ff wcs -40 C (1.2) |
| `sparam`, reference loss, RMS phase, S11, S22, 0.1-10 GHz | the six | at most 4.56 dB, 9.36 deg, -13.83 dB, -10.96 dB | met |
| `sparam`, 0.1-13 GHz | the six | reference loss at most 5.17 dB, RMS phase 13.51 deg, S11 -12.93 dB, S22 -10.05 dB | met |
| `ronref_loop` (extracted cell) | the six | 62.1, 62.5, 53.3, 51.0, 59.2, 54.3 deg | met (45) |
| `ronref_start` (extracted cell) | the six | 5.81, 5.04, 4.27, 3.73, 4.34, 4.25 us | met (10) |
| `ronref_droop` (extracted cell) | the six | 0.56, 0.58, 0.54, 0.52, 0.53, 0.52 % | met (1) |
| `ronref_dc` (extracted cell) | the six | 3.17, 1.97, 3.40, 3.61, 1.88, 2.91 uA | missed at the three bcs crossings at 85 C (`crossing-ronref-current`, 3 uA) |

The steps miss where the transistors and the resistors take opposite corners. The bridged-T bits follow
the transistors (their series and shunt switches' on-resistance), and the fine bits follow rppd's
absolute value through ronref, so the carry steps open or close there; at the four locked corners the
two move together and the cells are centred on them. No trim of today's cells mends both (design
notes); the mend is a change of architecture. The four crossings stay in `signoff/pending`. Centring
the range on the four corners (reference 166k) raised ronref's current at the bcs crossings over its
3 uA row, and moved the worst RMS amplitude error from the ss bcs crossing (1.50 to 1.22 dB) to the ff
wcs one (1.02 to 1.33 dB), each figure with the drawn inductors before and after that trim.

`steps`' operating point at ss, bcs, -40 C now converges with KLU (gmin stepping; with the four-sink
ronref 19 of 65 states take the transient fallback, with figures within 0.0002 dB). `ronref_loop` and
`ronref_dc` take a DC operating point from a nodeset of the powered state, not the supply-ramp
transient, and print `op_drift_mv`, the largest move of vgh and the loop's nodes over a transient from
that point: at most 0.0008 mV at the four corners and the six crossings. The DC point equals the former
supply-ramp point within 40 nV on vgh and 0.5 nA on the current. The rppd model's vmax warning fires
at 9.9e9 V (r3_cmc's default; the kit's card sets none); a converged operating point of the whole chain
with the extracted core has no node beyond the supply (1.08 V at ss_cold), so the warnings come from
Newton's trial steps.
