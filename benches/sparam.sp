giastep sparam: the rf chain in all 64 states, 0.1 to 10 GHz
.include ../circuits/chain.sp
.include chain_ports.inc
.param vdd=1.2
.control
set wr_singlescale
set wr_vecnames
let code = 0
while code < 64
  let k = code
  let b5 = floor(k/32)
  let k = k - 32*b5
  let b4 = floor(k/16)
  let k = k - 16*b4
  let b3 = floor(k/8)
  let k = k - 8*b3
  let b2 = floor(k/4)
  let k = k - 4*b2
  let b1 = floor(k/2)
  let b0 = k - 2*b1
  alterparam k5 = $&b5
  alterparam k4 = $&b4
  alterparam k3 = $&b3
  alterparam k2 = $&b2
  alterparam k1 = $&b1
  alterparam k0 = $&b0
  reset
  sp lin 100 0.1e9 10e9
  wrdata sparam_{$&code}.dat s_1_1 s_1_3 s_3_1 s_3_3 s_2_1 s_2_3 s_4_1 s_4_3 s_2_2 s_2_4 s_4_2 s_4_4
  setplot const
  destroy all
  let code = code + 1
end
.endc
