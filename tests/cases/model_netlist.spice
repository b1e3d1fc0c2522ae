* a corner's netlist with the core as its schematic
.subckt core a b
xa a m bt8
xb m b pi4
.ends core
.subckt BT8 inp outp
r1 inp outp 82
.ends bt8
.subckt pi4 inp outp
r1 inp outp 23
.ends pi4
.subckt ronref vdd vgh vss
r1 vdd vgh 1k
.ends ronref
