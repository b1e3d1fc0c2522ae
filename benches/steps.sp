giastep steps: the rf chain in all 64 states at 6 GHz (the locked rows) and 12 GHz
.include ../circuits/chain.sp
.include chain_ports.inc
.param vdd=1.2
.control
set wr_singlescale
set wr_vecnames
* each state starts from the last one's operating point: the bits are
* altered in place, never re-parsed, so the self-biased ronref stays up
op
setplot const
let high = op1.vdd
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
  let v5 = b5*high
  let v4 = b4*high
  let v3 = b3*high
  let v2 = b2*high
  let v1 = b1*high
  let v0 = b0*high
  alter vk5 dc = $&v5
  alter vk4 dc = $&v4
  alter vk3 dc = $&v3
  alter vk2 dc = $&v2
  alter vk1 dc = $&v1
  alter vk0 dc = $&v0
  sp lin 3 6e9 12e9
  wrdata sparam_{$&code}.dat s_1_1 s_1_3 s_3_1 s_3_3 s_2_1 s_2_3 s_4_1 s_4_3 s_2_2 s_2_4 s_4_2 s_4_4
  setplot const
  destroy all
  let code = code + 1
end
.endc
