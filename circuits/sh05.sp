* shunt switch, 0.5 dB step from its on-resistance
.subckt sh05 p n b vdd vgh vss
xdrv b gsh vdd vgh vss drvf
xsh p gs n vss sg13_lv_nmos w=1.8u l=0.13u ng=6     $ six 0.30 um fingers, as in sh1, ~840 ohm p-n
xrg gsh gs vss rppd w=0.5u l=38.65u b=0              $ 20 kohm on ~5 fF

* common-mode return
xcmp p vss vss rppd w=0.5u l=19.19u b=0              $ 10 kohm a line; seven cells give 1.43 kohm
xcmn n vss vss rppd w=0.5u l=19.19u b=0              $ twin of the p line
.ends sh05
