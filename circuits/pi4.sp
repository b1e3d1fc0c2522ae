* switched pi, 4 dB relative step
.subckt pi4 inp inn outp outn b vdd vgh vss
xdrv b gse gsh vdd vdd vss drv

* series switches across the series resistors
xsep inp gsep outp vss sg13_lv_nmos w=150u l=0.13u ng=30     $ 4.7 ohm at tt: wider switches moved the step little and cost S22
xsen inn gsen outn vss sg13_lv_nmos w=150u l=0.13u ng=30     $ twin of the p line
xrgp gse gsep vss rppd w=0.5u l=5.57u b=0                    $ 3 kohm on ~0.4 pF, 1.2 ns
xrgn gse gsen vss rppd w=0.5u l=5.57u b=0                    $ twin of the p line
xrsp inp outp vss rppd w=10u l=0.76u b=0                     $ 24 ohm: z0*(k^2-1)/(2k), trimmed on the extracted core, the step 2% up with the drawn inductors
xrsn inn outn vss rppd w=10u l=0.76u b=0                     $ twin of the p line

* input shunt arm
xpip inp aip vss rppd w=2u l=1.14u b=0                       $ ~163 ohm: the pi's shunt arm less half the switch's ron, with the series arm's trim
xpin inn ain vss rppd w=2u l=1.14u b=0                       $ twin of the p line
xshi aip gsi ain vss sg13_lv_nmos w=24u l=0.13u ng=6         $ ~30 ohm at tt, under a tenth of the arm so its corners barely move the step
xrgi gsh gsi vss rppd w=0.5u l=19.19u b=0                    $ 10 kohm on ~60 fF

* output shunt arm
xpop outp aop vss rppd w=2u l=1.14u b=0                       $ as the input arm
xpon outn aon vss rppd w=2u l=1.14u b=0                       $ as the input arm
xsho aop gso aon vss sg13_lv_nmos w=24u l=0.13u ng=6         $ as the input arm
xrgo gsh gso vss rppd w=0.5u l=19.19u b=0                    $ as the input arm

* phase correction: a cmim across each shunt arm's resistor, top plate on the line
xcip inp aip cap_cmim w=4u l=4u                              $ ~27 fF: the arm falls at 10-13 GHz, cancelling the lead and droop that the off series switch and the core's wiring give the 4 dB state
xcin inn ain cap_cmim w=4u l=4u                              $ twin of the p line
xcop outp aop cap_cmim w=4u l=4u                             $ as the input arm
xcon outn aon cap_cmim w=4u l=4u                             $ as the input arm

* common-mode return
xcmp inp vss vss rppd w=0.5u l=19.19u b=0                    $ 10 kohm a line; seven cells give 1.43 kohm
xcmn inn vss vss rppd w=0.5u l=19.19u b=0                    $ twin of the p line

.ends pi4
