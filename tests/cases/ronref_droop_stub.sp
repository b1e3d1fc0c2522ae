* rail in place of the rf chain: vgh sits at 0.9 V, dips by dip (a fraction) at 20 ns and climbs
* back to 0.9 V in a straight line over rec; the kit buffer is a plain resistor
.subckt chain inp inn outp outn b5 b4 b3 b2 b1 b0 vdd vss
vrail vgh vss pwl(0 0.9 20n 0.9 20.2n {0.9*(1-dip)} {20.2n+rec} 0.9)
.ends chain
.subckt sg13g2_buf_1 x a vdd vss
rbuffer x a 1k
.ends sg13g2_buf_1
