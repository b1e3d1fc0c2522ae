# Design notes

Each entry is a failure met while designing, with its cause and its fix. Figures are from the
schematic (estimated wire loads) at the corner named, from hand runs of the benches unless a
`signoff sim` run is named.

## RF cells and chain

**pi2's series resistor would not simulate.** A 14 ohm rppd drawn 4 um wide asked for a negative
length, because the two contact heads alone give 35 ohm um / w (17.5 ohm at 4 um), and ngspice
stopped with "parameter l out of bounds". Low-value rppd resistors are now drawn wide (pi2's series
arm 20 um by 0.81 um, bt8's shunt arms 10 um) so that the body carries most of the value.

**Cells designed from pad formulas fell short of their relative step.** pi4 gave 3.77 dB and pi2
1.85 dB at 6 GHz in the cell bench (`benches/cells.sp`, tt), because the shunt switch's
on-resistance adds to each shunt arm and the reference state has its own loss. The shunt resistors
were reduced by half the switch's on-resistance and the cells re-measured: pi4 4.07 dB, pi2 2.04 dB,
bt8 8.00 dB, sh1 1.01 dB, sh05 0.52 dB.

**bt8's relative phase was 7.8 degrees at 10 GHz.** The off series switch across the bridge passes
the signal through its capacitance in the attenuation state and leads the phase. A cmim across
each shunt resistor makes the shunt arm fall with frequency as well. Sweeping its side from 1 to
18 um moved the phase at 10 GHz from 9.3 to -1.3 degrees; 14 um (about 0.3 pF) gives 1.2 degrees and
a relative step flat within 0.01 dB from 6 to 10 GHz.

**S22 was -10.7 dB at tt.** The output half of the chain (pi4, pi2 and the fine bits) has no
inductor, and the junction capacitance of 150 and 125 um series switches loaded the output. Smaller
pi switches and L4 raised from 390 to 550 pH gave -13.3 dB, but see the next entry.

**The 31 to 32 step reached 1.08 dB at ss_hot.** The pi cells lost 5 to 9 percent of their step at
ss_hot (4 dB bit 3.66 dB, 2 dB bit 1.72 dB) while the bridged-T cells held within 2 percent. Both
switches of a pi cell were to blame: the series switch's on-resistance sets the reference-state
loss, and the small shunt switch (90 ohm of a 426 ohm arm) moved the attenuation-state loss. The
shunt switches were made three times wider, so they are under a tenth of their arm, and the series
switches went back to 150 and 120 um with L4 kept at 550 pH. The widest carry step at ss_hot fell to
0.84 dB and the narrowest at ff_cold rose to 0.17 dB (`steps`, hand runs at each corner), at the
cost of S22, now -10.6 dB at ss_hot.

**The fine bits' switches read 15 percent weak once drawn as ronref units.** A 3 um single-finger
switch gave 1.04 dB, ten 0.3 um fingers of the same total width 0.85 dB, because of the narrow-width
effect. The fine switches are built of the replica's own 0.3 um unit so that they track it, and
their unit counts were set from that measurement: twelve for sh1 and six for sh05.

**The carry steps still spread 0.17 to 0.84 dB over the corners.** Every bit below 8 dB grows at
ff_cold (rppd low, switches strong) and shrinks at ss_hot, while the bridged-T cells hold. The fine
bits follow rppd by design (plus or minus 10 percent), which is a third of the spread; the pi cells'
series switches are the rest. This is kept as it is for now and is the first item for the corner
work.

**The carry steps spread 0.13 to 0.77 dB once the wire-load estimates left the drawn cells.**
`steps` at the four corners (`signoff sim`, schematic) gave each bit's relative step at ss_hot,
ss_cold and ff_cold against tt: fine bits -9.5, -9.2 and +10 percent, 2 dB bit -7.3, -2.7 and +6.0,
4 dB bit -4.8, -1.7 and +3.6, 8 and 16 dB bits -1.7, -0.2 and +0.9. The carry steps (7->8, 15->16,
31->32, 47->48) follow the difference between the bridged-T bits and the sum of the bits below
them. Three causes were separated. The fine bits follow rppd (plus or minus 10 percent in the kit's
resistor corners) by design. The pi cells follow their series switches' on-resistance, which sets
their reference-state loss. The bridged-T cells are matched pads, whose loss does not move to first
order with a common scale of their resistors (a 10 percent scale moves an 8.45 dB pad by 0.02 dB,
and a pad detuned to -20 dB return loss by 0.09 dB). No cell built of rppd can follow the fine
bits' 10 percent, and every bit moving by 10 percent would add 18.3 x 0.1 = 1.8 dB of RMS amplitude
error over the 64 states. The fix therefore takes the spread down where it can and centres it:

- pi series switches 1.6 times wider: the 2 dB bit moved -6.6 instead of -7.6 percent at ss_hot
  and the carry spread narrowed by 0.03 dB, but S22 fell to -8.0 dB at ss_hot. Reverted.
- pi shunt switches twice as wide: no change in the spread. Reverted.
- bt8's shunt switch halved to 60 um: the 8 dB bit moves -2.2 instead of -1.7 percent at ss_hot,
  with less off-capacitance. Kept.
- Every bit trimmed in the chain at tt, where the inductors and neighbours move it from its value
  alone (the fine bits read 0.56 and 1.09 dB in the chain against 0.52 and 1.02 dB alone): the fine
  bits by ronref's reference (182 to 200 kohm), the pi cells by their arms, the bridged-T cells by
  their shunt arms, so that the carry steps sit at 0.48 to 0.53 dB at tt.
- L4 from 550 to 680 pH raised S22 from -10.5 to -11.1 dB at ss_hot, but took step 47->48 to
  0.143 dB at ff_cold in the sign-off run of a clean clone. L4 is back at 550 pH.

The steps now run from 0.20 dB (47->48, ff_cold) to 0.79 dB (15->16, ss_hot) on the schematic
(`signoff sim signoff/giastep.toml steps sparam --schematic`, every row's corners and seeds); over ten
seeds at ss_hot the largest is 0.90 dB, and at ff_cold the smallest 0.165 dB. The
design target of 0.3 to 0.7 dB at every corner is not met at ff_cold and ss_hot; the rows' limits
of 0.15 and 0.85 dB hold with 0.05 and 0.06 dB of room. The remaining spread is the fine bits'
tracking of rppd, which a switch whose on-resistance sets the step cannot avoid without an
off-chip reference.

**Step 31->32 reached 1.00 dB at ss_hot once the core was extracted.** `signoff sim
signoff/core.toml steps` (extracted core, cells as trimmed on the schematic) gave 0.38 to 1.00 dB at
ss_hot and 0.94 dB at ss_cold. Two causes. First, the extracted core lowers every bit at tt, the
smaller ones most: fine bits -6, 2 dB bit -4.4, 4 dB bit -3.2, 8 and 16 dB bits -1.2 percent against
the schematic (the output node carries 45 fF and m4p 37 fF of wiring, `layout-budget`). Second, the
corner spread was still there: from tt to ss_hot the lower bits lost 0.59 dB in all and the 16 dB
bit only 0.33 dB. The fix takes each cell where the spread asks:

- bt8's shunt switch from 60 to 20 um (ng 4), so its on-resistance is about half of the shunt arm,
  with the arm's rppd at the kit's least length (0.5 um, 13.2 um wide) and the bridge at 1.02 um: the
  8 dB step now moves -5.3 percent at ss_hot and +2.4 percent at ff_cold, as the 4 dB bit does. At
  30 um it moved -3.5 percent (`benches/cells.sp`), too little.
- Every cell trimmed on the extracted core at tt, to between 0.5 and 2.2 percent above its nominal step
  (fine bits by their switches' finger width, 0.30 to 0.34 um; the pi cells by their arms), so that the
  RMS error splits between ss_hot and ff_cold.

The extracted core then gave steps of 0.453 to 0.591 dB at tt, 0.440 to 0.629 at ss_hot and 0.350 to
0.597 at ff_cold (`signoff sim signoff/core.toml steps`, one corner a run). On the schematic the same
cells read 0.28 to 0.64 dB at tt: the schematic is no longer the design point. The cost is RMS
amplitude error: all bits now move together by about 5 percent at the extremes, 0.72 dB at ss_hot
and 0.85 dB at ff_cold at 6 GHz (0.64 and 0.36 dB before). With the later changes below (bt8's
cmim at 18 um, every cell 0.5 percent down, rppd lengths on the 10 nm grid) the sign-off run of
0550c96 gave 0.354 to 0.755 dB over the four corners and 0.295 to 0.709 dB over the ten seeds at
ss_hot and ff_cold.

**The layout failed DRC after a trim to lengths off the 10 nm grid** (polyres_drw off the 5 nm grid): an rppd
of l = 0.845, 0.776 or 1.135 um puts its body's ends on a 2.5 nm grid. Every rppd length is now a
multiple of 10 nm (pi2's series arm 0.84, pi4's 0.78 and 1.14 um).

**RMS phase error reached 16.1 degrees at 10 GHz on the extracted core** (15 allowed; 3.5 on the
schematic). The drawn core's 21 fF across each series switch leads the attenuation state's phase:
bt8 read 5.0 degrees a cell at 10 GHz, the 16 dB bit 10.9 (`signoff sim ... sparam --corner tt`,
extracted). bt8's phase-correction cmim went from 14 to 18 um a side (about 0.5 pF): 2.4 degrees a
cell, RMS phase error 10.5 to 11.2 degrees over the corners. The pi cells (5 and 2.5 degrees at
10 GHz) have no correction of their own.

**The extracted core's RMS amplitude error reached 1.25 dB at ff_cold, 0.1 GHz** (1.2 allowed), and
func's code error 1.45 dB at ff_cold against 1.24 at ss_hot. With every bit now moving by about the
same fraction over corners, the whole range moves too (code 63 reads 30.3 dB at ss_hot and 33.0 at
ff_cold), so the two rows trade against each other. A trim of every cell 1.5 percent down overshot
(func at ss_hot would have read about 1.7 dB); 0.5 percent down gave 1.14 dB at ff_cold and 0.70 dB
at ss_hot (`sparam`, extracted).

**idle did not finish in 30 minutes on the extracted core** (4 minutes on the schematic). Magic writes
every finger as its own transistor: 448 of them where the schematic has 67, and every transient of
the whole circuit slowed by that factor. `scripts/merge_fingers.py` (`make extracted`) joins the
fingers that share gate, bulk, length and both channel nets into one device with their summed width,
areas and perimeters and ng set to the count, keeping every capacitor; signoff/giastep.toml names
that netlist as the core's extracted view, and signoff/core.toml still judges Magic's own. idle then
took 11 minutes on a loaded machine, and idle_post reads the gate nets by their flat names.

**S22 misses on the extracted core at every corner**: -8.44 to -8.72 dB at 9 to 10 GHz against -9
(schematic -10.5). The output half carries about 80 fF of wiring on outp and 37 fF on m4p. L4 at 680
and 800 pH moved the worst case to the codes with the 16 dB bit on (`doc/attempts/s22-1.md`,
`s22-2.md`). Open: the output node's wiring, or an inductor at the output.

**steps' operating point failed at ss transistors with bcs passives, -40 C** (a crossing, schematic):
Newton, gmin and source stepping all failed. A supply-ramp operating point (`optran`) for the first
state mended that crossing, but at the ss_cold corner the states after the first then failed their
own operating point and fell back to a transient one, which left every state at 14.64 dB in the
sign-off run. The benches keep the plain operating point; the crossing stays open in the pending
list. On the extracted core the ss_cold corner failed every state's operating point while ronref
had three follower sinks; with five again it runs (`signoff sim signoff/core.toml steps --corner
ss_cold`: 0.379 to 0.938 dB before the cells were trimmed on the extracted core).

**S22 met only with an inductor at the output (L5).** The output half (pi4, pi2 and the fine bits)
sat behind no inductor, so its switch and wiring capacitance set S22 at 9 to 10 GHz. Fix: L5, 300 pH
at Q 10 on each line between the core's output pins and `rfout`, outside the core like L1 to L4,
and the output half redrawn (pi2's output bus is the output pin, with no output run: outp 72 to
49 fF, m4p 83 to 64 fF). With L5 alone S22 read -11.4 dB at ss_hot; 200 and 400 pH moved the fine
bits by -3 and +3 percent and S22 at 6 GHz by +1.4 and -1.6 dB (`steps`, extracted, hand runs at
ss_hot and ff_cold). L1 to L4 were not changed: with L5, S11 and S22 are under -12 dB at every
corner (`doc/attempts/s22-3.md`).

**With L5 the range spread over the corners grew** to code 63 at -0.85 dB (ss_hot) and +1.77 dB
(ff_cold) against its ideal 31.5 dB (`steps` at 6 GHz, extracted, cells unchanged). A least-squares
fit of each bit's weight to the 64 states gave the bits' moves at ss_hot and ff_cold: bt8 -3.1 and
+4.9 percent, pi4 -2.6 and +6.2, pi2 -3.6 and +9.8, the fine bits 0 and +17. The range's spread is
three times the 8 dB bit's spread plus that of the bits below it (3 x 0.64 + 0.85 = 2.7 dB), while
the carry steps (7->8, 15->16, 31->32, 47->48) spread by the difference (0.64 - 0.85 dB). So the
8 dB bit's spread trades the range against the carry steps. bt8's shunt switch sets it through its
share of the shunt arm: at 30 um the 8 dB bit spread 0.34 dB (range 1.8 dB) but step 47->48 fell to
0.02 dB at ff_cold; pi series switches 1.5 times wider narrowed pi2's spread only from 13.4 to 11.9
percent and cost 2 dB of S22 at 6 GHz. Fix: bt8's shunt switch at 22 um with its arm rppd 10.8 um
wide (8 dB bit -4.7 and +2.0 percent), then every cell trimmed at tt, from the fitted weights at
the four corners, so that code 63 and the carry steps sit midway between ss_hot and ff_cold: the
fine bits by 0.30 um fingers (the replica's own unit) and ronref's reference (39.1 um), pi4 and pi2
by their series arms (0.76 and 0.79 um). `func` then read 1.17 dB at ss_hot and 1.17 at ff_cold,
and the steps 0.30 to 0.70 dB over the four corners (`signoff sim ... steps sparam func
--samples 0`, extracted, before the last 0.5 percent on the fine bits).

**The largest step with mismatch moved to ss_cold.** There the fine bits read 9 to 11 percent low
(rppd at wcs) while the bridged-T cells read their tt value, so step 15->16 is widest. ss_cold joins
the corners of both extreme mismatch rows.

## The band to 13 GHz (E4)

**With L5 the bridged-T 8 dB bit rose 1.10 dB over its step at 12 GHz and the RMS phase reached
13.9 degrees at 13 GHz** (`signoff sim signoff/giastep.toml steps` and `sparam`, ss_hot, extracted
core, lumped L1 to L5 with L5 300 pH). Cause: bt8's shunt capacitor (18 um x 18 um, ~0.5 pF) was sized
to cancel the off series switch's lead at 10 GHz and over-cancels above it, so the 8 dB state's loss
falls from 6 to 12 GHz while the reference state's rises. The pi cells' shunt arms have no
phase correction, so the 4 dB and 2 dB states lag the reference above 10 GHz. Tries, each at ss_hot
on the extracted core (step 15->16 at 12 GHz / RMS phase at 13 GHz):

| change | step_max_12g | rms_phase_13g |
|---|---|---|
| none | 1.10 dB | 13.9 deg |
| bt8 shunt cap 12.5 um wide | 0.92 dB | 15.0 deg |
| L2 to L5 moved by 15 % each way, one at a time | 0.89 to 1.21 dB | 12.8 to 15.1 deg |
| pi2 arm caps 3 um (schematic chain) | 0.97 dB (from 1.05) | 3.4 deg (from 4.5) |
| pi2 3 um + pi4 4 um arm caps, bt8 unchanged | 0.80 dB | 9.3 deg |
| L5 460 pH | S22 over 13 GHz -8.6 dB and RMS amplitude 1.21 dB at ff_cold | |

The schematic chain reads 4.5 deg of RMS phase at 13 GHz against 13.9 on the extracted core, so the
core's wiring, not the cells' topology, is most of the phase error. Fix: a cmim across each shunt
arm of pi4 (4 um, ~27 fF) and pi2 (3 um, ~15 fF), top plate on the line, pi4's arms 2 % up and its
series arm 2 % down to hold its step, and bt8's shunt capacitor 11 um wide (~0.30 pF). At ss_hot the
steps at 12 GHz then run 0.420 to 0.690 dB and the RMS phase is 8.25 deg over 0.1-10 GHz and 10.98
deg over 0.1-13 GHz. bt8 at 12 um gave ss_cold's largest 12 GHz step 0.806 dB and at 10 um ss_hot's RMS amplitude error
0.90 dB; at 11 um they are 0.770 and 0.867 dB.

## ronref

**An amplifier offset of 9 mV.** Output mirrors ratioed by width (3 um against 1 um at 8 um length)
shifted their threshold through the narrow-width effect. Every ratioed mirror is now a set of
identical repeated units, which gave 0.3 mV.

**A 0.15 um replica unit read 43 percent low against wider devices.** The unit is 0.3 um, and the
fine switches use 0.3 um fingers.

**Halving a mirror's current with a longer device cut the beta multiplier's drop to 43 mV at
ss_cold,** because the long device's threshold moved. The half-current device keeps the core
geometry and its PMOS is halved instead.

**A start-up circuit compared leakages.** It sensed the mirror current against an off NMOS, so with
the core held off the mirror's own leakage read as running. It was replaced by a fixed pull-up
against a sense NMOS on the core node.

**The start-up pull-up was too slow for a 1 us ramp.** Four long devices in series formed a
distributed RC of tens of microseconds. A single 0.15 by 50 um device replaced them.

**Start-up took 7 to 9 us at ss_cold.** The mirror gate line (about 0.5 pF) slewed on the core's
own current. The start-up now pulls that line down too; the worst case is 5.8 us.

**A plain operating point diverged at ss_cold** and rppd returned NaN. The ronref benches start
from a transient operating point (`optran`), which is the powered-up state.

**The stack reads 10 to 14 percent above a unit at 0 V,** because the upper units lose gate drive
and see body effect with 55 to 90 mV across the stack. The ratio (0.87) is written in the cell
beside the reference value.

**Phase margin was 60 to 65 degrees** with 1.5 pF on vgh. 2 pF and shorter cascodes gave 74 to 79
degrees over the four corners.

**vgh sagged with every fine-bit event.** In `func` at tt the rail fell from 0.869 to 0.787 V over
150 ns of code changes and recovered at about 20 uV/ns, so a state read 0.1 to 0.3 dB differently
depending on its history. Each fine-bit turn-on draws about 15 fC from vgh, and the amplifier's
output could source only about 40 nA. Two changes fixed it. The fine bits got their own driver
(`drvf`), whose only stage on vgh is one small inverter, and ronref's output became a folded
flipped follower whose pull-up answers a charge step in nanoseconds while a slow amplifier sets its
gate, with 12 pF of cmim on vgh (two 6 pF cells, under the kit's 8 pF a cell). With the fine bits
toggled every 10 ns for 300 ns (`benches/ronref_droop.sp`, `signoff sim` at the four corners) vgh
now droops 0.39 to 0.43 percent, against 12 percent before.

**The sign-off run's sparam and steps failed their operating point at ss_cold.** Each of the 64
states was re-parsed (`alterparam` and `reset`), so the self-biased ronref started from zero every
time, and code 50 failed gmin stepping, source stepping and the transient fallback. The benches now
alter the bit sources in place, so each state starts from the last one's operating point, and the
new ronref converges without the transient fallback.

**No microamp loop could follow a fine bit's turn-on.** One double turn-on takes 26 fC in 0.3 ns
(135 uA peak), so the decoupling has to absorb the step: 2 pF dipped 1.5 percent. The rail now has
12 pF, in two 6 pF cmim cells because the kit allows 8 pF a cell.

**A second amplifier driving a pull-up gave only 0.1 mS at vgh** (droop 0.8 to 1.7 percent): its
0.25 uA a side and its input pair's output conductance loaded the pull-up's gate. A flipped
follower senses vgh with the pull-up's own standing current instead (15 to 21 uS).

**The flipped follower's sense node hit a rail at the corners** (0.02 V at ss_cold, vgh at ff hot
1.32 V) with a PMOS level shift, because the node tracked vdd less two source-gate drops. The
sense current is folded through a cascode, and the fold node sits at 0.13 to 0.26 V.

**The folded follower did not start** (vgh 0.03 V): the fold device at 0.13 um length, biased from
the long core device, carried nothing because its threshold is higher. It has its own long, narrow
cascode bias.

**The pull-up mirror ratio was 30 at ff_cold and 16 at ss_cold** at 0.13 um length, through
drain-induced barrier lowering (0.16 V across the pull-up, 0.5 V across its diode). Both are 0.3 um
long.

**Phase margin spread 42 to 66 degrees over mismatch** with a 0.15 by 0.3 um diode (about 30 percent
current sigma). A 340 kohm rppd in the diode's source sets the gate's resistance and the diode grew
to 0.6 by 0.3 um: 57 to 67.5 degrees over 20 seeds at ff_cold. The same resistor swings the gate
further on a large step, so the pull-up sources 26 to 29 uA instead of 10 to 17.

**The slow amplifier's offset reached -0.9 mV** once it drove the follower's gate near 0.4 V,
through the finite gain of its PMOS output mirror. PMOS self-cascodes bring it to -0.2 mV.

**Start-up at ff_cold stopped with "timestep too small"** with the degeneration rppd's body on vss.
Its body is on vdd (drawn over an n-well).

**The loop bench saw only the fast loop.** The slow loop (amplifier to the follower's gate)
closes through the follower's source on vgh, outside the break at `vbreak`, so the return ratio
flattened near 25 dB below 0.3 MHz. A second 0 V break, `vbreakset`, sits between the amplifier's
output and the follower's gate, and `ronref_loop` breaks each loop in turn; `pm_deg` is the lower
margin (the slow loop's, 64 to 69 degrees over the four corners).

**The fast loop's figures were lost in the loop bench.** ngspice keeps vectors in the plot that was
current when they were made, and the slow loop's runs open new plots. They are read back as `ac2.*`.

**A missing slow loop still printed `pm_deg`.** An `if` on an undefined vector failed silently and
left the fast loop's margin. The lower margin is now computed arithmetically, so a missing value
voids it, and a test covers it.

**ronref drew 3.17 to 3.67 uA at the hot crossings** (ff and ss with bcs passives at 85 C). Its
bias is proportional to temperature, and 1.5 uA of it went through five follower sinks. Three sinks
and a 100 um start-up pull-up bring it to 2.4 to 2.96 uA there and 1.3 to 2.1 uA at the four
corners. Halving the amplifier's tail current instead slowed start-up to 7.5 us at ss_cold, and
halving the cascode bias saved only 0.13 uA. The three sinks then stopped the whole circuit's
operating point at ss_cold (func and wake, "timestep too small"), so ronref is back at five sinks
and the hot-crossing current is open in the pending list.

**On the extracted core ronref still drew 3.07 and 3.28 uA at ff with bcs passives, 85 C** (1.08
and 1.32 V; `ronref_dc`, `signoff sim` on the crossings). At 1.32 V the five sinks' follower took
1.19 uA and the always-on start-up pull-up 0.14 uA. Four sinks with a 100 um pull-up gave 2.93 uA,
but the whole circuit's operating point at ss_cold failed again (func and wake: gmin and source
stepping, then "timestep too small"), and so did `ronref_start` at ss with bcs passives, -40 C.
Four sinks with a 75 um pull-up pass both: idd 1.30 to 2.95 uA over the four corners and six
crossings, vgh within 0.01 % of five sinks, pm 61.7 to 70.0 degrees, start-up 3.5 to 5.7 us, droop
0.55 to 0.64 % (0.48 to 0.54 % with five sinks at the crossings), func 0.09 dB and wake 23.3 ns at
ss_cold. The whole circuit's operating point is that fragile: in `steps` at ss with bcs passives,
-40 C, 19 of the 65 states now reach their point only by the transient fallback (none with five
sinks), at the same figures within 0.0002 dB.

**`ronref_loop` and `ronref_dc` took their operating point from a 10 us supply ramp** (`optran`),
so the loop gain and the current were read at a point that might not be settled. Both benches now
solve a dc point from a `.nodeset` of the powered state settled at tt: Newton alone at ff with 85 C,
gmin stepping elsewhere, never the transient fallback, at the four corners and six crossings. The
point equals the ramp's within 40 nV on vgh and 0.5 nA on idd, and a transient from it moves vgh,
set and bias by under 0.8 uV (`op_drift_mv`, printed by both). Newton alone from the same nodeset,
or from another corner's settled values, still failed at several corners (a singular matrix at the
PSP noise nodes); gmin stepping from it converges.

**The steps went out of range at the crossings on the extracted core** (`signoff sim steps` on the
crossings): step 47->48 read -0.027 dB at ss with bcs passives, 1.08 V, 85 C, 0.073 dB at -40 C and
0.015 dB at ff with bcs passives, 1.08 V, 85 C; step 15->16 read 0.921 dB at ff with wcs passives,
1.32 V, -40 C. The cells are trimmed on the extracted core at the four corners, where transistors
and passives move together; where they move apart the series switches' resistance no longer tracks
the rppd arms, and the 8 dB bit reads 7.39 dB (ss, bcs, 85 C) to 8.55 dB (ff, wcs, -40 C) in
`cells`, while the fine bits follow rppd through ronref. Open. No trim mends both cases: the fine
bits follow rppd's absolute value against the fixed port impedance, which a pad set by resistor
ratios does not follow, so the bridged-T bits were made to follow the transistors (K1) to move with
the fine bits at the four corners, and at the crossings the two part. A bridged-T shunt gate on vgh
would scale the whole pad with rppd and hold the 8 dB bit still, which is K1's failure again. The
mend is a change of architecture for a reviewed revision of the plan. Before K1's re-centre (bt8's
shunt switch at 60 um, the schematic) the same crossings gave steps of 0.200 to 0.745 dB.

**rppd printed `V(i1,c) voltage is greater than specified by vmax`** for about 140 core resistors
at tt, ss_hot and the crossings. r3_cmc's vmax defaults to 9.9e9 V and the kit's card sets none. At
the converged operating point of the whole chain the largest node voltage, rppd internal nodes
included, is the supply (1.08 V at ss_cold, ss_hot and two crossings, 1.2 V at tt), so the warning
comes from Newton's first trial steps before gmin stepping, not from the solution.

## Sequencer

**Yosys reported the outputs undriven.** `check -assert` failed with "b[5:0] used but has no
driver" because the mapped kit cells had no port directions. The script reads the Liberty with
`read_liberty -lib` before the RTL.

**The flow's power grid did not fit the core.** At 32% utilisation the core was 43.7 um wide, and
the platform's grid stopped with PDN-0185: its TopMetal1 straps need more width. The sequencer's
flow (`flow/giastep_seq/config.mk`) sets 15% utilisation, a core of about 63 um a side.

**A fresh flow stopped before it began.** Asking ORFS for `6_final.sdc` first in an empty work
folder gave "No rule to make target 5_1_grt.sdc"; its `6_final.cdl` rule names only `6_final.v`,
though `write_cdl` reads the final SDC too. `scripts/seq_flow.sh` asks for `6_final.v` (the whole
flow) first, then for the SDC and the CDL.

**write_cdl lists the ports by name, not as the RTL declares them.** The routed netlist's
`.SUBCKT` line is `b[0]..b[5] clk code[0]..code[5] le pd rst_n VDD VSS`. The `control` block and
`benches/seq_spice.sp` instantiate `giastep_seq` in that order, and `scripts/seq_flow.sh` refuses
a netlist whose port line differs.

## Benches

**ngspice read `p1db_$level.txt` as the variable `level.txt`.** The file name is written
`p1db_{$level}.txt`.

**A failed second run could let `wrdata` write the first run's vectors again.** The wake and p1db
decks clear the plots between runs and announce their files before any run, so a failed run leaves
a missing file and the post script fails.

**A valid window was rejected by a few attoseconds.** Rounding put the window's end past the last
sample; the window check allows 1e-9 of the run's length.

**The DFT read 0.2 percent low on linearly interpolated samples** at 40 points a period, which broke
the tests' tolerances. The tests sample at 80 points a period; in the benches the error cancels in
the ratios that are reported.

**The first func schedule took 7.5 minutes at tt** with two clock cycles a state and 15 ns to settle.
One load a clock edge with 7 ns to settle and a 2 ns window takes 4 minutes, and tt settles within
0.005 dB in 7 ns. A maximum step of 8 ps instead of 5 ps saved only 8 percent of the time points,
because the truncation error sets the step.

**`sp lin 2` gave one frequency.** The cell bench uses five points from 6 to 10 GHz and reads the
first and the last.

**A crossed bit wire could not be caught as a planted fault.** `idle` compared every cell's gate
levels with its code bit and, on a mismatch, exited with no figure at all. With b4 and b2 swapped
between the sequencer and the chain, sign-off ran `idle` and reported an error, not a failing row,
and a crash is no catch. The post now reports the count of wrong gates as `gate_mismatches`, judged
by the project's own row `gate_map` (at most 0), and still gives no current figure when the count is
not zero; the swap gives 128 wrong gates (x8 and x2, two gates each, in the 32 codes where b4 and
b2 differ), which `tests/test_idle_post.py` checks on a synthetic run.

**A larger maximum step alone did not speed up wake.** At the default trtol, a 10 ps maximum step
ran the first 60 ns of `wake` in the same time as 5 ps: the truncation error still held the step
near 4 ps, and a fifth of the time points were rejected. With trtol 20 the step reaches its maximum.
At 7 ps, with shorter schedules, `wake` and `func` take 55 percent of their former time (wake
22.72 ns, code error 0.372 dB at tt, as before). At 8 and 10 ps rejections return, and the
recovering envelope moves by up to 0.1 dB against 5 ps.

**Trapezoidal integration and a higher gear order did not help.** `method=trap` had not finished the
same 60 ns after three minutes, against 104 s with gear; `maxord=3` and `maxord=4` changed no time
point. Matrix loading (the models) takes 89 percent of the run, so a faster solver cannot help much.

**A shorter func schedule first raised pd before 21 was latched.** The output then stayed at the
full range from code 63 through pd, and a pd that waited for a clock edge would have read right.
pd now rises 0.5 ns after the edge that latches 21, with the window before the next edge, and falls
0.8 ns before that edge, so that 21 is out again one clock cycle earlier than before.

**Transients at ss_cold ran four to five times slower than at the other corners.** The cause was the
linear solver: SPARSE 1.3 picks its pivot order at the first operating point, and at ss_cold's that
order filled the matrix four times as much as at tt. Fix: `klu` in the spice options of both
configurations. Every figure of every bench at tt and ss_cold came out the same with KLU as with
SPARSE to the printed digits, except `idle`'s worst current (3.5627 against 3.5636 uA) and a few
figures in their sixth digit (`signoff sim` of every bench at tt and ss_cold, extracted core, each
solver, `--samples 0`). No bench runs `.noise`, which KLU breaks.

**A `steps` run is all operating points.** The 64 `sp` analyses took 38.7 s at tt and the same deck
with `op` in place of `sp` 38.5 s. In every state Newton fails from its start and dynamic gmin
stepping converges; the rppd model's junction branches print about 11000 vmax warnings a run on the
way. More iterations (itl1 300 and 1000), `noopiter`, other gmin and source stepping, a 1 Tohm
shunt on every node and nodesets on ronref's nodes all left the 65 gmin runs in place and the time
within 10 percent. Not cut.

**`idle` took 11 minutes at tt**, with the time step held at 0.1 ns over 2.7 us. Its states are
static and every edge is a breakpoint, so 1 ns at most gives the same gate levels and a worst current
0.002 uA apart in less than half the time. `cells` sweeps three frequencies instead of five for the
same 6 and 10 GHz figures (`sp lin 2` gave scalars that its indexing refused).

## Layout

**The first switch cell measured 0.3 um wide.** Its activ came back as one finger's box, because a
PCell's shapes were read unmerged. The script merges each layer's shapes before it measures them.

**Via1 would not fit on a 0.26 um finger strip** at 0.05 um enclosure on all sides. Narrow wires keep
0.01 um on their sides and 0.05 um at their ends (V1.c, V1.c1), as the rules allow.

**Every bit was shorted to vdd in LVS.** In the driver, the vdd strap's metal3 landing overlapped the
bit input's metal3 column. The vdd strap moved left of the first inverter, clear of the input.

**Two gate-drive nets were shorted to vgh.** In the fine-bit driver the vgh strap lay over the last
stage's drain column. The strap moved past the well's right edge, with the tie rail extended to it.

**The 0.3 um fingers of the fine-bit switches broke M1.d** (metal1 area under 0.09 um2). Their strips'
metal1 reaches 0.36 um, toward each strip's own bus.

**Ports and return heads were drawn at the first cell's place.** Their boxes were in a cell's frame but
drawn with the core's pen; each is now drawn with the pen of the cell half it came from.

**The extracted core was over its capacitance budget.** Across each series switch the interleaved
finger strips (metal1 and metal2, 0.25 um apart) added 54-59 fF between its terminals, and 41 fF between
sp and sn across bt8's shunt switch; one line carried about 1000 fF. Cause: every strip was widened and
doubled in metal2 over the channel, next to the other terminal's. Fix: the fingers keep the kit's 0.16 um
metal1 (0.35 um apart), even strips run on in metal1 past one edge of the activ and odd strips past the
other (over the poly gate bar, now contacted at its end only) to collector bars outside the device, where
via1 to topvia1 arrays take them up. Across bt8's series switch 21.5 fF remain, of which about 17 fF is
the kit's own strips (34 gaps, 5 um, 98 aF/um in Magic's sidewall table), fixed by w and ng; across pi4's
(30 fingers) 20 fF and pi2's (24 fingers) 19 fF; sp-sn fell to 6.3 fF. Still over budget: each tap
14.5-16.5 fF to vss (a collector 6 um wide, stacked metal1 to topmetal1, and its stub), m4p 37 fF and
outp 45 fF to vss (two such collectors each, the 47 um join and the 78 um output run, the fine bits'
stacks); 458 fF a line with each capacitor counted once.
An inset of 1 um for metal3 to topmetal1 over the collectors saved 1 fF a tap and cost 0.1 ohm in
vias; it was dropped.

**The bridge resistor met the series gate resistor** (pSD.b, EXTB.b, EXTB.c, Sal.b, TM1.b) once the
collectors moved 1.6 um closer to the device. Cause: the bridge sat at a fixed offset from the input bus.
Fix: the bridge sits clear of the gate resistor (1.3 um), the second t arm clear of the bridge, and the
output's topmetal1 column starts 1.7 um from the bridge's input pad. A strip run of 0.5 um instead of
1 um broke the same rules and added 0.7 fF across each switch; it stays at 1 um.

**The series-switch terminal cannot reach 0.1 ohm** within the capacitance budget: at the kit's 17 ohm a
contact, the contacts (14 a 5 um finger, 17 strips) give 0.071 ohm and the kit's 0.16 um strips fed from
one end 0.067 ohm, 0.14 ohm before any via; only metal2 over the fingers lowers that, and metal2 there is
the 35-40 fF across the switch that was removed. The drawn terminal is estimated at 0.26 ohm (collector
via1 to via4 at 444 a level, 0.081; topvia1 at 120, 0.018; strip runs 0.021), just over the 0.25 ohm
that the steps were shown to keep in hand at ss_hot (K2). The estimate goes near 1/ng: pi4's 30-finger
switch is 0.29 ohm a terminal and pi2's 24-finger one 0.37 ohm, over that margin. The line is
estimated at 0.42 ohm with the tap stubs, the join and the output run on topmetal1 and topmetal2
together (0.6 ohm on topmetal1 alone).

**The vss ring cut through pi4's series switch** once it grew to 48 fingers (Act.c, Gat.c, Cnt.j and a
short of tap7 to vss in LVS). Cause: the ring's height was the 34-finger switch's length written as a
number. Fix: the ring clears the longest series switch that the script placed.

**Substrate ties are one column at one end of each switch**, not rows along both long sides: the long
sides now carry the two collectors, and a row between the fingers and a collector would short the
metal1 strip runs.

**m4p and m4n were shorted to vss in LVS once pi4 and pi2 shared one bus.** The tie column of pi2's
series switch ran to its bus side, and pi4's 30-finger bus is 3 um longer than pi2's own would be, so
it reached the tie's metal1. Fix: a switch that shares its input bus draws no collector of its own
there, and its tie's metal1 stops 0.4 um short of the bus.

**The redrawn output half is still over its budget.** m4p carries 64 fF (20 fF to vss, 20 fF to tap7p,
18 fF to outp) and outp 49 fF against 15 fF a node. About 38 fF of m4p is the kit PCell's own metal1
finger strips across pi4's and pi2's switches, fixed by w and ng. The terminal estimates stay over
0.1 ohm: the contacts and the kit's 0.16 um strips alone hold 0.14 ohm in bt8 and 0.2 ohm in pi2, and
going lower needs metal2 over the fingers, 35 to 40 fF across each switch.

## ronref layout

**The first ronref layout failed LVS with its devices miscounted** (50 nmos against 48, 13 pmos
against 16, and vdd short of an rppd end and three pmos bodies). Cause: the script read each rppd's
extent from its GatPoly, which in the kit's PCell is only the two contact heads; the body is drawn on
PolyRes (128/0), so the half-turned resistors landed across the pmos row beside them (the cell was
155 um high, 204 um once mended). Fix: the extent is read from GatPoly and PolyRes together.

**The dummy rppd stripes broke Sal.e and Rppd.c** (salicide block to contact, 0.2 um) at both ends of
the reference and the degeneration resistor. Cause: at the resistors' own stripe space of 0.18 um a
dummy's head contacts lay 0.16 um from the resistor's salicide block, which reaches 0.2 um past its
outer stripes. Fix: the dummies stand the other way up, heads down on the tie rail, set 0.2 um clear
of the resistor's block at both ends.

**The replica stack's inner strips broke M1.d.** The kit draws 0.16 by 0.3 um of metal1 on each
contact of a 0.3 um unit (0.048 um2 against 0.09). Each inner strip is widened to 0.7 um across the
column.

**Two ntap rails 0.52 um apart broke NBL.b** (1.5 um between pieces of the ntap PCell's buried
layer). The rails of the pb and pc rows now overlap, n-well and buried layer each in one piece.

**The via stacks at the rails' ends broke M2.d and M3.d** with 0.3 um pads (0.09 um2 against
0.144). They are 0.5 by 0.36 um.

**The fast loop's phase margin fell from 68 to 75 degrees to 52 to 57 on the extracted view**
(`ronref_loop`, `signoff run` of a scratch configuration with the loop and start-up rows on the
extracted cell; the slow loop held at 66 to 72). Without Magic's wiring capacitors the extracted
netlist gave 71.6 degrees at tt, and without those of the net gate alone 64.7: gate sits on the 340
kohm degeneration, and it carried 57 fF, 8 fF of it to fold across adjacent channel tracks, which
were in alphabetical order (drive, fold, gate, gatefoot side by side, 7 to 10 fF a pair). Fix: the
gate bias device moved from the bias row to the follower's row and xturn and the sinks
to the amplifier's row, so that gate and fold stay in one channel at the left end of their rows;
drive, fold, gate and gatefoot keep a free track on each side and their spines sit nearest the rows.
gate now carries 15 fF and the fast loop 56.1 to 64.6 degrees (tt 58.1), against 67.9 to 75.2 on the
schematic. The rest is the wiring that gate needs; more would have to come from the circuit.

**`ronref_start` stops with "timestep too small" on the extracted view at one corner or another**
(ff_cold at 1.33 us, xfast.bias; tt in an earlier placement) under the sign-off's `klu pivrel=0.01`.
The same deck passes with KLU at its default pivrel (3.89 us at ff_cold) and with the wiring capacitors
removed (3.32 us), and the schematic passes; at pivrel 0.1, with the SPARSE solver and with 5 ns
steps it settles alike (3.89 to 3.90 us at ff_cold), so the failure is the solver's pivoting, not the
circuit's. Fix: `benches/ronref_start.sp` sets pivrel back to 1e-3 for its own run; on the extracted
cell it settles in 3.89 (ff_cold) to 6.41 us (ss_hot).

## Model

**The model missed the transistors by 0.30 dB once the core was extracted.** With the core's layout
key, `model_agree` gave +0.296 dB at tt: RMS amplitude error 0.661 dB from the model against 0.364 dB
from the extracted chain at 6 GHz (-0.40 dB before the cells were trimmed on the extracted core). Cause:
the model simulated each cell as its schematic, so the core's wiring (over 1000 fF, `layout-budget`)
was in no block, and since the trim the schematic is no longer the design point. Fix: every block but
the inductors is the core itself, taken from the corner's netlist (extracted or schematic) and
simulated between four 50 ohm ports on two of its pin pairs, the other pairs in 50 ohm a line, in each
state of its own bits: x16a, x16b and x8 one section each, and pi4, pi2, sh1 and sh05 one tail section
of 16 states, because the node between pi4 and pi2 is no pin. The inductors stay the model's own.
The cascade then reads 0.363 dB against 0.364 dB at tt (-0.001 dB), and the same path on the schematic
core agrees within 0.001 dB.

**ngspice 45 never finished sp analyses of ten or more ports**, a ten-port resistor network among them,
so the core cannot be taken as one 16-port of its eight pin pairs. Fix: one deck of four ports a block,
the core's other pin pairs ended in resistors; the four sections' 22 states take about 30 s a corner.

## Wiring inductance (E6)

**The first per-um L of the RF line is port to port, not a long pair's.** One Palace run
(`make em-segment`) of 198 um of the pair as the core draws it (6 um TopMetal1 + TopMetal2, 87.28 um
centre to centre, no drawn ground: the return of each line is its twin) gave 0.94 pH/um a line
(0.96 at 1 GHz, 0.94 at 10 GHz) and 1.67 mohm/um (1.12 at 0.1 GHz against 1.13 from the kit's sheet
resistances). Cause: the two ports span the 81 um gap at the ends, so the loop's end closures are
inside the figure; the rectangle-loop formula puts them at about a fifth, a long pair near 0.77 pH/um.
Fix: the trial uses the 0.94 pH/um as a bound from above; two lengths in one run, their difference
taken, would remove the ends. Stubs and buses run across the axis, where p and n are collinear and a
short strip's partial inductance is lower still.

**With 1010 pH of wiring L in the core every sparam and steps row held, and S22 met its limit** (`make
wiring-inductance`, 86 inductors, 0.94 pH/um, nominal at ss_hot and ff_cold). The L in series with the
lines' shunt capacitance compensates it as L5 does (E1): S22 -8.44 -> -9.71 dB at ss_hot and -8.72 ->
-9.88 dB at ff_cold, the reference loss 0.23-0.26 dB lower, RMS phase 11.2 -> 8.1 deg. The cost is at
ff_cold: the smallest step 0.354 -> 0.312 dB and RMS amplitude error 1.14 -> 1.17 dB (limit 1.2),
RMS amplitude at 6 GHz 0.87 -> 0.99 dB. The same netlist with 1e-18 H an um gave the baseline's
figures to the last digit, so the split of nets and capacitors changes nothing by itself. The
ten-seed rows and the other benches were not run with the L.

**The segment table stopped on the redrawn core.** `make wiring-inductance` failed at once with
"X9 (sg13_lv_nmos, outp to outn, w=1.8e-06) is in no entry of outp". Cause: the table was written
from the old layout: the 41 um join from the 4 dB to the 2 dB cell, the 75 um output run, and the fine bits'
4.08 and 2.04 um switches. The redraw and the re-trim replaced all three. Fix: m4 and out rewritten
from `layout/core.py` as drawn. m4 is the bus that pi4 and pi2 share, with the two resistors, two
arms and pi2's return on a TopMetal1 column under its foot: 40.4 um a line, was 90.6. out is pi2's
output bus, the pin at its centre, with the fine bits' column under it: 44.8 um, was 175.9. Each
bt8's TopMetal1 lead to its shunt capacitor's top plate was in no entry and is added (9.3 um). The
tests run these entries on a cut of the redrawn core's netlist.

**With 721 pH of wiring L on the redrawn core every row held at ss_hot and ff_cold** (`make
wiring-inductance`: 92 inductors at 0.94 pH/um; sparam, steps and func, nominal). The redraw took
the output run's capacitance off the output node. S22 is now -12.1 to -12.4 dB with or without the
L, so the L no longer buys output match (it did before, -8.44 -> -9.71 dB). RMS phase falls from
9.7 to 6.5 deg (ss_hot) and from 8.6 to 5.0 deg (ff_cold). The cost is at ff_cold, 10 GHz: the RMS
amplitude error rises from 0.84 to 1.06 dB (limit 1.2), almost all of it from the bridged-T bits.
The 16 dB bit's error at 10 GHz goes from 0.71 to 0.92 dB and the 8 dB bit's from 0.32 to 0.39 dB.
Over the sequencer, func's code error rises from 1.16 to 1.30 dB (limit 1.5). With ten seeds and
the L, the steps at 6 GHz run from 0.234 dB (ff_cold) to 0.708 dB (ss_hot), and the RMS amplitude
error at 6 GHz reaches at most 0.84 dB.
A run meant to tell the capacitor-plate leads' share from the rest (sparam at ff_cold, the same
netlist without the midpoint entries) failed its operating point ("timestep too small"). It was
not pursued, so the share is not known.

## Drawn inductors (lines)

**A row of the five spirals over the core could not give L1 and L5.** Drawn as one-turn inductor2
with w = 10 um, each spiral with its 30 um keep-out is 170 to 290 um across against the core's
270 um, so only one of them sits over its taps. With L1 at the row's left end, its lead to tap1 is a
single wire of about 400 um: at 0.94 pH/um (the em-segment record) about 380 pH, nearly all of L1's
390 pH, and the same for L5. Cause: a spiral's two leads leave it side by side, so for L1 and L5,
whose ends are far apart (the block's edge and a tap), one lead is always as long as the distance
from the spiral to the core. Fix: L1 and L5 beside the core, their outer leads to the edges on an
axis track 2.1 um over their n twins (0.26 pH/um a line), L3 over its taps, and L2 and L4 on L1 and
L5 with their leads as close pairs (0.53 pH/um for the loop) down lanes beside the core. The leads
are still 15 % (L3) to 60 % (L5) of each value; each d is chosen so that spiral and leads together
give the lumped value (`make layout` prints the table and fails when a total is more than 5 % off).

**The PCell drew L5 larger than asked.** With d = 44.52 um, LVS (the kit's KLayout deck, which
signoff runs for inductor2) read d = 53.39 um from the layout. Cause: inductor2 raises d to its own
floor, (s + 2w)(1 + sqrt 2) = 53.39 um at w = 10 um, without a word. Fix: `layout/lines.py` refuses a
d under that floor; L5 is drawn at it, 311 pH by estimate, 4 % over its 300 pH (200 and 400 pH moved
the fine bits -3 and +3 %).

**The leads-only copy failed LVS.** Magic cannot extract a spiral, so the block's extracted view
takes Magic's capacitance from a copy of the layout without the spirals. Listed in
`signoff/lines.toml`, that copy failed LVS with "the schematic holds no device": a view of wires has
no device to match. Fix: the copy has its own configuration, `layout/lines_leads.toml`, read only by
`signoff extract` in `make extracted`; `signoff/lines.toml` signs off the block itself.

**The planned wiring fault never reached LVS.** The slip of L2's lead to the n line's tap
(`tests/faults/lines_l2_on_n_tap.patch`) makes that lead 130 um longer, and `layout/lines.py`'s size
check stops the build ("spiral and leads 592 pH against 470.0 pH"), which signoff counts as no
catch for lvs. Any lead to the other line crosses the core, so no such slip keeps its length. Fix:
that fault is listed as the build's own catch (command and says), and LVS has its own fault, the tap
labels drawn without the mirror (`tests/faults/lines_n_labels_unmirrored.patch`), which it refuses
with the ports tapNp and tapNn shorted. That size check summed the current-sheet formula, which puts a
one-turn coil about 14 % high (the inductor2 model section below), so it checked the sizes against a
wrong spiral value; the sum is now the fitted model's, held by `tests/test_lines_sizes.py`, and the
build no longer judges it. The slip then builds, and LVS refuses it (tap2p and tap2n shorted).

**signoff refused the leads' inductance in the extracted view.** Magic extracts no inductance, so the
view first held each lead's R and C only: the spirals alone, 118 to 315 pH, in place of 303 to 546 pH
(the leads are 15 to 60 % of each value). Series L elements added to it were refused ("is no kit
device, resistor or capacitor"). Fix: inductor2 takes lxp and lxm, the series L of the wiring drawn at
each end, 0 for the PCell alone; `layout/lines.py` writes each lead's estimate beside its length and
`scripts/lines_netlist.py` sets them on each instance. `circuits/lines.sp` carries the same values,
held to the drawn ones by `tests/test_lines_sizes.py`.

**With the drawn inductors the fine bits fell 17 % at ss_hot.** `steps` at ss_hot with the lumped L1
to L5 (Q 10) gave the 0.5 and 1 dB bits 0.48 and 0.94 dB at 6 GHz; the drawn block gave 0.40 and 0.78,
and step 7->8 0.75 dB, 0.93 dB at 12 GHz (against 0.85). Without the leads' Magic capacitance (a
copy of the run, outside signoff) they read 0.43 and 0.85: about 40 % of the drop is the leads' 25 to
50 fF a tap, the rest the spirals' own capacitance and their loss. Fix: ronref's reference 203k ->
177k (the fine bits follow it; the other bits do not move) and pi2's arm caps 3 -> 4 um, which lift
the 2 dB bit 0.15 dB at 12 GHz. Then, nominal on the extracted core with the drawn inductors, the
steps run 0.29 to 0.73 dB at 6 GHz and 0.32 to 0.74 dB at 12 GHz over the four corners.

**One state of 64 found no operating point at ff_cold** once the reference was 177k: gmin and source
stepping both failed ("timestep too small") for code 18. Cause: the self-biased ronref starts from
0 V. Fix: `.nodeset v(xdut.vgh)=0.88` in `benches/chain_ports.inc` (and in the model's section
decks), inside the 0.84 to 0.93 V that `ronref_dc` gives over the corners; every state converged.

**L3 could not be drawn at d = 145 um.** The left lane clamps L3's centre right of its taps' middle,
so its lead to tap5 turned onto track 1 over its lead to tap4 (LVS: tap4p and tap5p shorted), and at
145 um it met L4's lead to tap6. Fix: a lead whose pin is over its tap's stub drops straight onto it,
and L3 is drawn at 140 um: 366 pH with its leads against 390 pH lumped; every row was taken with it.

**The model's planted fault was no longer caught.** Once the model read each inductor from the
netlist's lines block, a slip of L3's end in the model (tap6 for tap5) opened its block, which adds
the same loss to every state: model_agree moved 0.03 dB. Fix: the planted slip is in
`circuits/chain.sp`, which the transistor chain reads and the model does not: L3 on tap6 gives
-3.99 dB at tt.

**The leads' estimate put L2 9 to 14 % high.** `make em-leads` (Palace, L2 of the p line at d = 105 um
with its drawn leads, a port across the 7 um between its two tap ends) gave 424, 414, 396 and 391 pH at
1, 2, 5 and 10 GHz against 461 to 455 pH for the model's spiral plus the leads' 232 pH. Cause: the
pair's figure, 0.53 pH/um, is the thin coplanar strips' loop inductance with the current spread
across the strips. TopMetal2 is 3 um thick, above its 2.9 um skin depth at 1 GHz, so the current of two
leads 2.1 um apart crowds onto their facing walls, which hold less flux between them. Fix: the pair's
and the axis leads' figures are the thick strips' (`layout/inductance.py`, thick_strips_loop: the
walls' parallel-plate term added to the thin strips' capacitance, L = mu0 eps0 / C), 0.33 pH/um a
loop, which puts that run within 4 % of Palace from 1 to 10 GHz. The leads fell 25 to 61 pH an
inductor, so L1, L2, L4 and L5 were redrawn at d = 110, 130, 155 and 70 um to keep their sums, L3
stays at 140 um (357 pH against 366), and make em solves the two new sizes. L4, whose run played no
part in the new figure, and L2 at its new size were then run again (E3 in `doc/review.md`).

**With the redrawn inductors the largest step at ss_cold was 0.751 dB** (step 3->4 at 6 GHz, nominal,
`signoff sim signoff/giastep.toml steps --corner ss_cold`), over the 0.7 dB target and 0.1 dB from the
limit before mismatch, while ff_cold's smallest was 0.318 dB (step 47->48). Cause: at the wcs corners
the fine bits follow rppd down (0.44 and 0.86 dB), and the 2 dB bit (2.01 dB) enters step 3->4 with a
plus sign and the carry 47->48 with a minus sign. Fix: pi2's series resistor 0.79 -> 0.76 um (13 ->
12.7 ohm), the 2 dB bit 0.035 dB lower: 0.718 dB at ss_cold and 0.356 dB at ff_cold. The carry
47->48 at 12 GHz rose to 0.829 dB at ss_cold, inside its 0.85 dB row.

**With the drawn inductors `func` read 1.65 dB at ss_hot, over the 1.5 dB limit.** Code 63 read 29.85 dB
at ss_hot and 32.09 dB at ff_cold at 6 GHz (`make wiring-inductance`'s run without the L, revision
ad60283): the range was 2.24 dB wide, as before, but centred 0.53 dB low. Cause: every bit had come
out about 1.7 % under its value between the two corners (at ss_hot 0.440, 0.861, 1.875, 3.804, 7.574
and 15.200 dB), after the cells were re-centred for 13 GHz and the inductors drawn, and the trims of
that work were held to the steps, which a common scale leaves alone. Fix: every cell about 2 % up
together, so that the steps keep their balance: bt8's bridge 1.01 -> 1.04 um and shunt resistor 10.8
-> 11.3 um wide, pi4's series resistor 0.74 -> 0.76 um and arms 1.16 -> 1.14 um, pi2's 0.76 -> 0.78 um
and 2.21 -> 2.18 um, and the fine bits 5 % up through ronref's reference, 34 -> 32 um (177k -> 166k),
where the fine bits sat lowest against the 2 dB bit at ss_cold. Sized on the extracted netlist with
the devices edited, then drawn: `func` 1.14 dB (ss_hot) and 1.16 dB (ff_cold), steps 0.301 to 0.689 dB
at 6 GHz over the four corners (`signoff sim signoff/giastep.toml sparam steps func`, nominal).
ronref's static current rose to 2.56 uA at ss_hot (`ronref_dc`).

**After that trim `steps` at ff_cold found no operating point in state 8.** Gmin stepping, source
stepping and the transient fallback all failed, on a netlist that differed from a working one by a few
resistor sizes, and `make wiring-inductance`'s netlist with the core's L found none at ff_cold in any
state. Cause: KLU's pivoting at ngspice's default relative threshold (pivrel 1e-3) on ronref's
self-biased loop: with an ideal source on `vgh` in ronref's place every state converged, and with the
SPARSE solver, or KLU at pivrel 0.01 or 0.5, the first operating point of the L netlist converged by
Newton alone. Even the signed-off netlist at ff_cold had needed source stepping in 34 states of 64.
Fix: `pivrel=0.01` in `signoff/giastep.toml`'s options, and `benches/chain_ports.inc` sets ronref's
nodes to its powered state at tt (the nodeset of `ronref_dc.sp`) besides `vgh`: run by hand, `steps` at
ss_cold and ff_cold and the L netlist at ff_cold then converge in every state with no stepping, and the
figures equal those of the runs that stepped to 0.001 dB in every bit and step. Visiting the states in
Gray-code order, one bit a step, did not help (state 8 failed when reached from state 9) and was not
kept.

**On Magic's own netlist `steps` at ss_cold took 536 s against 108 s at tt.** In the clean-clone
`.ci/run` of 80a88cd, `signoff/core.toml`'s `steps` at ss_cold (the core as Magic extracts it, fingers
unmerged, with the drawn inductors) reached 27 of its 64 operating points only by ngspice's transient
fallback, after gmin and source stepping failed, mostly in odd codes (the 0.5 dB bit on); its figures
were met. The merged core at ss_cold (`signoff/giastep.toml`) converged in 67 s. The first warning of
every state is a singular matrix at ronref's `replica` node; unmerged fingers add the transistors'
internal nodes, at which gmin stepping then fails too. Run by hand on the first ten states with the
configuration's own start-up file: pivrel 1e-3, 0.03, 0.1 and 0.5 gave 3, 5, 3 and 1 fallbacks against
4 at 0.01; itl1 400 gave 4; gminsteps 40 gave 11; a nodeset of the 31 replica-stack nodes gave 5.
None was kept. Since the core's configuration left seven of eight cores idle for seven minutes,
`make signoff` runs every configuration at once and prints each log whole at the end.

**The lead pairs broke TopMetal2's wide-line spacing.** TM2.bR (5 um beside a TopMetal2 line over
5 um wide, along a run over 50 um) failed at 12 places in `lines` and at the same 12 in the macro:
L2's and L4's lead pairs and the outer leads over their twins on the axis, 10 um leads 2.1 um apart.
signoff's drc passed them (`signoff/pending`, drc-wide-spacing). Cause: outside the keep-out the leads
kept the spiral's own gap, its s of 2.1 um. Fix: the pairs and the axis gap are 5 um (`layout/lines.py`,
G and AXIS_GAP; each lead steps 1.45 um out from its pin). The pairs then hold 0.50 pH/um for the
loop, not 0.33, and the leads rose 5 to 62 pH an inductor, so L1, L2, L4 and L5 were redrawn at d =
100, 105, 130 and 53.39 um (L3 stays at 140), each with its leads within 3 % of the value it is sized
to. `make em-leads` on the new layout is in `doc/inductor-em.md`.

**With the 5 um axis gap the smallest step at the bcs crossings fell about 0.02 dB.** At 6 GHz it read
(`signoff sim` of `steps` at the crossings on the extracted views of ceaa08c; for the 2.1 um gap its
decks run again by hand with b1c9da5's lines view) 0.113 dB (ff, 1.08 V, -40 C), 0.013 dB (ff, 1.08 V, 85 C), -0.033 dB (ss transistors, bcs passives,
1.08 V, 85 C) and 0.056 dB (the same at -40 C), against 0.133, 0.034, -0.011 and 0.077 dB with the
2.1 um gap; 0.02 dB lower at the four corners too. Cause: L5's leads along the axis lost half their
capacitance to their twins (Magic: rfout 9.1 -> 4.7 fF, out 5.6 -> 3.0 fF), with which the output half was
tuned; the new spiral sizes gave 0.005 dB of it. Fix: the last 60 um of each rfout lead doubled on
TopMetal1, which reaches 0.82 um off the axis (TM1.b; TopMetal1 has no wide-line rule) and is tied to
the lead by TopVia2 pairs: 10.3 fF across the port and 18.6 fF from each lead to vss (4.7 and 13.5 fF
before); the TopMetal2 leads and their 5 um gap stay. The figures are in `doc/review.md`.

## inductor2 model (E3)

**The first fit put two coefficients on their bounds.** Fitted to one size's Palace one-port with a
fringe factor on the oxide's parallel-plate capacitance and a fitted depth of the silicon under the
track, the fringe factor went to its upper bound (5) and the depth to its lower (1 um), with S11
within 0.02 dB and 0.05 degrees all the same. Cause: the one-port (a port across the two leads, no
ground drawn) sees the two ends' shunt branches only in series, so their capacitance and the
silicon's loss trade against each other, and the silicon's loss is too small in it to be resolved.
Fix: the capacitances from physics (Sakurai and Tamaru's line over a plane, the coplanar strips'
fringe across the leads) with one shared factor, and the silicon branch fixed as the EPI layer under
the track; three coefficients are fitted (`doc/inductor-em.md`).

**Mohan's current-sheet formula puts a one-turn coil about 14 % high.** Against Palace, (L - the
leads' L) / Mohan's L is 0.861, 0.864 and 0.866 for d 100, 120 and 160 um at 1 GHz: the
current-sheet form was fitted to spirals of several turns. The ratio barely moves with d, so one
factor (`ind2_kl`) holds every covered size (it fits lower, about 0.75, since the model carries the
track's internal inductance, about 20 pH, on its own); a circular loop of the same area (87 um radius, the
strip's geometric mean distance 2.9 um) gives 382 pH for d 160 um against Palace's 380 pH.

## Macro (layout/macro.py)

**The sequencer landed on L3.** The first floorplan took the spiral over the core as the one whose
keep-out starts right of the core's left edge and lies nearest the axis in x, which is L5; the
sequencer went 9 um over L5's top, inside L3's keep-out. Cause: a key that ranked by the left edge.
Fix: L3 is the spiral whose centre lies nearest the core's centre in x, on each side of the axis.

**The routed sequencer's pins came out on all four edges.** The flow placed b[0], b[1], b[3], b[5]
and three inputs on metal3 at its east and west edges, where the corridor's wires and the vss arms
pass. Fix: `flow/giastep_seq/io.tcl` puts the inputs on the north edge and the bits on the south
edge (metal2), each group in the order of the macro's pins; the flow still closed, setup slack
5.27 ns, but hold slack fell to 0.09 ns (0.26 ns with the pins where the flow put them). The flow's
hold margin went from 0.1 to 0.3 ns (`flow/giastep_seq/config.mk`): hold slack 0.33 ns, setup slack
5.26 ns, 56 cells.

**The macro's schematic lacked the core's cells.** LVS stopped at "no .subckt bt8": core.sp names
its cells without including them, and signoff reads only the files listed. Fix: `signoff/macro.toml`
and `layout/macro_parts.toml` list the cell files as `signoff/core.toml` does.

**The whole macro did not match with a working copy of ronref's layout.** The kit's deck found four
ntaps of vdd on a well that a ptap's net also reached ("two ports tap one well or the substrate"), and
Magic found vdd, vgh, drive and setgate short of devices; ronref alone showed the same, and every DRC
error of the whole (85) was ronref's own. The macro with ronref taken out, and out of its schematic,
was DRC clean and matched, spirals and all, through the kit's deck. Fix: ronref's own layout, once it
matched alone (its commit a749099, and e52c151 since), made the whole match with no change to the macro.

**The vgh strip sat 0.20 um from the core's metal1 tie column.** M1.e (0.22 um beside metal1 over
0.3 um wide, along a run over 1 um) failed once in the macro, along 63 um of the 0.4 um strip by the
core's left edge; signoff's drc passed it, as with TM2.bR above. Fix: the strip 0.05 um further west,
0.25 um clear (`layout/macro.py`, X_VGH).
