* shunt switch, 1 dB step from its on-resistance
.subckt sh1 inp inn outp outn b vdd vgh vss
xdrv b gsh vdd vgh vss drvf
xsh inp gs inn vss sg13_lv_nmos w=3.6u l=0.13u ng=12  $ twelve units of the ronref replica, ~420 ohm p-n
xrg gsh gs vss rppd w=0.5u l=38.65u b=0                $ 20 kohm on ~10 fF
* through wires
rwp inp outp 0.1
rwn inn outn 0.1
* common-mode return
xcmp inp vss vss rppd w=0.5u l=19.19u b=0                    $ 10 kohm a line; seven cells give 1.43 kohm
xcmn inn vss vss rppd w=0.5u l=19.19u b=0                    $ twin of the p line
* estimated wire loads
xw1 inp vss cparasitic c=10f
xw2 inn vss cparasitic c=10f
.ends sh1
