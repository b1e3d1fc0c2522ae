* the drawn core: seven cells msb first with their drivers, inductor taps as pins
.subckt core tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n tap5p tap5n tap6p tap6n tap7p tap7n outp outn b5 b4 b3 b2 b1 b0 vdd vgh vss
x16a tap1p tap1n tap2p tap2n b5 vdd vgh vss bt8
x16b tap3p tap3n tap4p tap4n b5 vdd vgh vss bt8
x8 tap5p tap5n tap6p tap6n b4 vdd vgh vss bt8
x4 tap7p tap7n m4p m4n b3 vdd vgh vss pi4
x2 m4p m4n outp outn b2 vdd vgh vss pi2

* fine bits: shunt switches on the output node
x1 outp outn b1 vdd vgh vss sh1
x05 outp outn b0 vdd vgh vss sh05
.ends core
