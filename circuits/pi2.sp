* switched pi, 2 dB relative step
.subckt pi2 inp inn outp outn b vdd vgh vss
xdrv b gse gsh vdd vdd vss drv

* series switches across the series resistors
xsep inp gsep outp vss sg13_lv_nmos w=120u l=0.13u ng=24     $ 5.9 ohm at tt: wider switches moved the step little and cost S22
xsen inn gsen outn vss sg13_lv_nmos w=120u l=0.13u ng=24     $ twin of the p line
xrgp gse gsep vss rppd w=0.5u l=5.57u b=0                    $ 3 kohm on ~0.32 pF, 1.0 ns
xrgn gse gsen vss rppd w=0.5u l=5.57u b=0                    $ twin of the p line
xrsp inp outp vss rppd w=20u l=0.78u b=0                     $ 13.0 ohm, trimmed on the extracted core at ss_cold and ff_cold with the drawn inductors, then 2% up with the range
xrsn inn outn vss rppd w=20u l=0.78u b=0                     $ twin of the p line

* input shunt arm
xpip inp aip vss rppd w=2u l=2.18u b=0                       $ ~296 ohm: the pi's shunt arm less half the switch's ron, lowered with the series arm's trim
xpin inn ain vss rppd w=2u l=2.18u b=0                       $ twin of the p line
xshi aip gsi ain vss sg13_lv_nmos w=12u l=0.13u ng=3         $ ~60 ohm at tt, a tenth of the arm
xrgi gsh gsi vss rppd w=0.5u l=19.19u b=0                    $ 10 kohm on ~30 fF

* output shunt arm
xpop outp aop vss rppd w=2u l=2.18u b=0                       $ as the input arm
xpon outn aon vss rppd w=2u l=2.18u b=0                       $ as the input arm
xsho aop gso aon vss sg13_lv_nmos w=12u l=0.13u ng=3         $ as the input arm
xrgo gsh gso vss rppd w=0.5u l=19.19u b=0                    $ as the input arm

* phase correction: a cmim across each shunt arm's resistor, top plate on the line
xcip inp aip cap_cmim w=4u l=4u                              $ ~27 fF, as pi4's: lifts the 2 dB step 0.15 dB at 12 GHz against 3 um, which left it under the 4 dB and 8 dB bits' rise with the drawn inductors
xcin inn ain cap_cmim w=4u l=4u                              $ twin of the p line
xcop outp aop cap_cmim w=4u l=4u                             $ as the input arm
xcon outn aon cap_cmim w=4u l=4u                             $ as the input arm

* common-mode return
xcmp inp vss vss rppd w=0.5u l=19.19u b=0                    $ 10 kohm a line; seven cells give 1.43 kohm
xcmn inn vss vss rppd w=0.5u l=19.19u b=0                    $ twin of the p line

.ends pi2
