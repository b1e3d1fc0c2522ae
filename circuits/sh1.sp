* shunt switch, 1 dB step from its on-resistance
.subckt sh1 p n b vdd vgh vss
xdrv b gsh vdd vgh vss drvf
xsh p gs n vss sg13_lv_nmos w=3.6u l=0.13u ng=12    $ twelve 0.30 um fingers, the ronref replica's own unit, ~420 ohm p-n; the step is trimmed by ronref's reference
xrg gsh gs vss rppd w=0.5u l=38.65u b=0              $ 20 kohm on ~10 fF

* common-mode return
xcmp p vss vss rppd w=0.5u l=19.19u b=0              $ 10 kohm a line; seven cells give 1.43 kohm
xcmn n vss vss rppd w=0.5u l=19.19u b=0              $ twin of the p line
.ends sh1
