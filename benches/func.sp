giastep func: whole macro through the sequencer, 6 GHz tone, codes 0 21 42 63, pd with 21 latched, wake
.include ../circuits/giastep.sp
.include ../build/giastep_seq.sp
.param vdd=1.2

* tone: emf on each line in antiphase; the differential source (2*emf peak behind 100 ohm) makes
* (2*emf)^2/800 W available, pav in dBm
.param ftone=6g
.param pav=-20
.param emf={sqrt(200*1e-3*pwr(10, pav/10))}

* schedule: the clock starts rising at e0 + k*tclk and a code is loaded on every edge; each state
* settles for settle after its change and is measured over span (12 cycles) before the next edge
.param tclk=10n tr=100p settle=7n span=2n
.param e0=2n e1={e0+tclk} e2={e0+2*tclk} e3={e0+3*tclk} e4={e0+4*tclk} e5={e0+5*tclk}
.param e7={e0+7*tclk}
.param pdon={e5+0.5n} pdoff={e5+settle+span+0.2n}
.param tstop={e7+settle+span+0.2n}
.csparam span={span} ftone={ftone}
.csparam wcode0={e1+settle} wcode21={e2+settle} wcode42={e3+settle} wcode63={e4+settle}
.csparam wpd21={e5+settle} wwake21={e7+settle}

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

* control: reset, load 0 at e0 (out at e1), 21 at e2, 42 at e3, 63 at e4, 21 at e5; pd from 0.5 ns
* after e5, so a pd that waited for a clock edge leaves 21 in its window; pd falls 0.8 ns before e6,
* so that 21 is out again at e7
vclk clk_source 0 pulse(0 {vdd} {e0} {tr} {tr} {tclk/2-tr} {tclk})
vrst rst_source 0 pwl(0 0 1n 0 {1n+tr} {vdd})
vle le_source 0 pwl(0 {vdd}
+ {e0+2n} {vdd} {e0+2n+tr} 0
+ {e2-2n} 0 {e2-2n+tr} {vdd} {e2+2n} {vdd} {e2+2n+tr} 0
+ {e3-2n} 0 {e3-2n+tr} {vdd} {e3+2n} {vdd} {e3+2n+tr} 0
+ {e4-2n} 0 {e4-2n+tr} {vdd} {e4+2n} {vdd} {e4+2n+tr} 0
+ {e5-2n} 0 {e5-2n+tr} {vdd} {e5+2n} {vdd} {e5+2n+tr} 0)
vpd pd_source 0 pwl(0 0 {pdon} 0 {pdon+tr} {vdd} {pdoff} {vdd} {pdoff+tr} 0)
* bits 4 2 0 are set in 21 and 63, bits 5 3 1 in 42 and 63
veven even_source 0 pwl(0 0 {e2-3n} 0 {e2-3n+tr} {vdd} {e3-3n} {vdd} {e3-3n+tr} 0 {e4-3n} 0 {e4-3n+tr} {vdd})
vodd odd_source 0 pwl(0 0 {e3-3n} 0 {e3-3n+tr} {vdd} {e5-3n} {vdd} {e5-3n+tr} 0)
rclk clk_source clk 100
rrst rst_source rst_n 100
rle le_source le 100
rpd pd_source pd 100
rcode5 odd_source code5 100
rcode4 even_source code4 100
rcode3 odd_source code3 100
rcode2 even_source code2 100
rcode1 odd_source code1 100
rcode0 even_source code0 100

xdut rfin_p rfin_n rfout_p rfout_n clk rst_n le pd code5 code4 code3 code2 code1 code0 vdd 0 giastep

* the tone limits the step: trtol 20 lets the time step reach tmax, 7 ps (24 points a period); both
* change the attenuations by under 0.01 dB against 5 ps at the default trtol
.option trtol=20
.tran 1p {tstop} 0 7p
.save v(loadp) v(loadn)

.control
set wr_singlescale
set wr_vecnames
echo "bench tone $&ftone"
echo "bench wave func.txt"
run
wrdata func.txt v(loadp) v(loadn)
let stop = wcode0 + span
echo "bench window code0 $&wcode0 $&stop"
let stop = wcode21 + span
echo "bench window code21 $&wcode21 $&stop"
let stop = wcode42 + span
echo "bench window code42 $&wcode42 $&stop"
let stop = wcode63 + span
echo "bench window code63 $&wcode63 $&stop"
let stop = wpd21 + span
echo "bench window pd21 $&wpd21 $&stop"
let stop = wwake21 + span
echo "bench window wake21 $&wwake21 $&stop"
.endc
.end
