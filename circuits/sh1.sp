* shunt switch, 1 dB step from its on-resistance
.subckt sh1 inp inn outp outn b vdd vgh vss wsh=3u ngsh=1 rgsh=20k rcm=10k
xdrv b gse gsh vdd vgh vss drv
xsh inp gs inn vss sg13_lv_nmos w={wsh} l=0.13u ng={ngsh}
xrg gsh gs vss rppd w=0.5u l={(rgsh-140)*(0.506e-6)/260}
* through wires
rwp inp outp 0.1
rwn inn outn 0.1
xcmp inp vss vss rppd w=0.5u l={(rcm-140)*(0.506e-6)/260}
xcmn inn vss vss rppd w=0.5u l={(rcm-140)*(0.506e-6)/260}
xw1 inp vss cparasitic c=10f
xw2 inn vss cparasitic c=10f
.ends sh1
