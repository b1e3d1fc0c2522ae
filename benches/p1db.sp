giastep p1db: rf chain in the reference state, 6 GHz, available input power stepped to +15 dBm
.include ../circuits/chain.sp
.param vdd=1.2

* tone: emf on each line in antiphase; the differential source (2*emf peak behind 100 ohm) makes
* (2*emf)^2/800 W available, pav in dBm
.param ftone=6g
.param pav=-20
.param emf={sqrt(200*1e-3*pwr(10, pav/10))}
.csparam ftone={ftone}

vdd vdd 0 {vdd}

* rf source and load, each line through its own 50 ohm and 1 nF
vsp srcp 0 sin(0 {emf} {ftone})
vsn srcn 0 sin(0 {-emf} {ftone})
rsp srcp dcp 50
rsn srcn dcn 50
cinp dcp rfin_p 1n
cinn dcn rfin_n 1n
coutp rfout_p loadp 1n
coutn rfout_n loadn 1n
rlp loadp 0 50
rln loadn 0 50

* reference state: every bit 0 through a kit buffer
vbits bits_source 0 0
rbits bits_source bits 100
xbuf5 b5 bits vdd 0 sg13g2_buf_1
xbuf4 b4 bits vdd 0 sg13g2_buf_1
xbuf3 b3 bits vdd 0 sg13g2_buf_1
xbuf2 b2 bits vdd 0 sg13g2_buf_1
xbuf1 b1 bits vdd 0 sg13g2_buf_1
xbuf0 b0 bits vdd 0 sg13g2_buf_1

xdut rfin_p rfin_n rfout_p rfout_n b5 b4 b3 b2 b1 b0 vdd 0 chain

* each step: 1 ns to settle, then 12 cycles measured; about 40 points a period.
* a step is short against the dc blocks (1 nF into about 1.5 kohm of common-mode return), so any
* rectified current shifts the common mode far less than it would in a long tone
* trtol 20 lets the step reach tmax where the default held it lower; p1db moves by under 0.05 dB
.option trtol=20
.tran 1p 3n 0 4p
.save v(srcp) v(srcn) v(loadp) v(loadn)

.control
set wr_singlescale
set wr_vecnames
set levels = ( -20 0 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
echo "bench tone $&ftone"
foreach level $levels
  echo "bench wave p1db_{$level}.txt"
end
foreach level $levels
  alterparam pav = $level
  reset
  run
  wrdata p1db_{$level}.txt v(srcp) v(srcn) v(loadp) v(loadn)
  setplot const
  destroy all
end
.endc
.end
