giastep wake: 6 GHz output from the fall of pd back to code 0, pd falling at two clock phases
.include ../circuits/giastep.sp
.include ../build/giastep_seq.sp
.param vdd=1.2

* tone: emf on each line in antiphase; the differential source (2*emf peak behind 100 ohm) makes
* (2*emf)^2/800 W available, pav in dBm
.param ftone=6g
.param pav=-20
.param emf={sqrt(200*1e-3*pwr(10, pav/10))}

* schedule: the clock starts rising at e0 + k*tclk; code 0 is out from e1, pd is high from pdon
* to e3 + lag, and the run goes on for 100 ns past that
.param tclk=10n tr=100p
.param e0=2n e1={e0+tclk} e3={e0+3*tclk}
.param pdon={e1+11n}
.param tstop={e3+101n}
.csparam ftone={ftone}

* pd 50 ps after the clock: past the removal time of the synchroniser (under 0.05 ns in the kit's
* tables), so that edge still holds it and two more are waited
.param lag=50p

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

* control: reset, load 0 at e0, pd from pdon to e3 + lag
vclk clk_source 0 pulse(0 {vdd} {e0} {tr} {tr} {tclk/2-tr} {tclk})
vrst rst_source 0 pwl(0 0 1n 0 {1n+tr} {vdd})
vle le_source 0 pwl(0 {vdd} {e0+2n} {vdd} {e0+2n+tr} 0)
vpd pd_source 0 pwl(0 0 {pdon} 0 {pdon+tr} {vdd} {e3+lag} {vdd} {e3+lag+tr} 0)
vcode code_source 0 0
rclk clk_source clk 100
rrst rst_source rst_n 100
rle le_source le 100
rpd pd_source pd 100
rcode5 code_source code5 100
rcode4 code_source code4 100
rcode3 code_source code3 100
rcode2 code_source code2 100
rcode1 code_source code1 100
rcode0 code_source code0 100

xdut rfin_p rfin_n rfout_p rfout_n clk rst_n le pd code5 code4 code3 code2 code1 code0 vdd 0 giastep

* the tone limits the step: trtol 20 lets the time step reach tmax, 7 ps (24 points a period); the
* settled envelope moves by under 0.01 dB and the wake time by under 0.05 ns against 5 ps
.option trtol=20
.tran 1p {tstop} 0 7p
.save v(loadp) v(loadn) v(pd)

.control
set wr_singlescale
set wr_vecnames
echo "bench tone $&ftone"
echo "bench wave wake_removal.txt"
echo "bench wave wake_recovery.txt"
run
wrdata wake_removal.txt v(loadp) v(loadn) v(pd)
setplot const
destroy all

* pd 100 ps before the clock: inside the recovery time, the first flop may resolve either way
alterparam lag=-100p
reset
run
wrdata wake_recovery.txt v(loadp) v(loadn) v(pd)
.endc
.end
