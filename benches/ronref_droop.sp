ronref droop: the two fine bits toggled every 10 ns in the rf chain, vgh read inside
* b1 turns on every 20 ns from 20 ns and b0 every 40 ns; each turn-on draws its gate charge from vgh
* droop_pct: deepest dip from 20 to 300 ns, against vgh at 19 ns
* recover_pct: worst distance from that level 5 ns after each turn-on of b1
.include ../circuits/chain.sp
.param vdd=1.2

vdd vdd 0 {vdd}
rinp inp 0 50
rinn inn 0 50
routp outp 0 50
routn outn 0 50
vz z 0 0
vb1 k1 0 pulse(0 {vdd} 20n 100p 100p 10n 20n)
vb0 k0 0 pulse(0 {vdd} 20n 100p 100p 20n 40n)
xk1 b1 k1 vdd 0 sg13g2_buf_1
xk0 b0 k0 vdd 0 sg13g2_buf_1
xdut inp inn outp outn z z z z b1 b0 vdd 0 chain

.control
save v(xdut.vgh)
tran 0.1n 300n
meas tran v0 find v(xdut.vgh) at=19n
meas tran vmin min v(xdut.vgh) from=20n to=300n
let droop = 100*(v0 - vmin)/v0

let worst = 0
let k = 1
while k < 15
  let late = 20n*k + 5n
  meas tran vlate find v(xdut.vgh) at=$&late
  let away = 100*abs(v0 - vlate)/v0
  if away > worst
    let worst = away
  end
  let k = k + 1
end
echo "vgh_v = $&v0"
echo "droop_pct = $&droop"
echo "recover_pct = $&worst"
.endc
.end
