* the deck's own copies: core is dropped where the netlist defines it, top is kept
.subckt top in out
xcore in out core
.ends top
.subckt core a b
r1 a b 1
.ends core
