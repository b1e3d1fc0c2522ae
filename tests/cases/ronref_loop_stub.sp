* two-pole loop with a known return ratio, in place of ronref:
* dc gain loopgm * 5k, poles at 31.83 kHz (vgh) and 1 MHz (sense)
.subckt ronref vdd vgh vss
gamplifier drive vss sense vss {loopgm}
routput drive vss 10k
vbreak drive vgh dc 0
rload vgh vss 10k
cload vgh vss 1n
ebuffer buffered vss vgh vss 1
rsense buffered sense 1k
csense sense vss 159.155p
.ends ronref
