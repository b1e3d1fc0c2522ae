giastep sequencer, synthesised kit cells at transistor level

.param vdd=1.2
.param half={vdd/2}

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../build/giastep_seq.sp

xdut b0 b1 b2 b3 b4 b5 clk code0 code1 code2 code3 code4 code5 le pd rst_n vdd vss giastep_seq

* supply
vsupply vdd 0 {vdd}
vground vss 0 0

* clock, 100 MHz, rising at 5 ns + k*10 ns
vclk clk_source 0 pulse(0 {vdd} 4.95n 100p 100p 4.9n 10n)
rclk clk_source clk 1k

* reset released between edges
vrst rst_source 0 pwl(0 0 22n 0 22.1n {vdd})
rrst rst_source rst_n 1k

* load enable around the edges at 45 ns and 115 ns
vle le_source 0 pwl(0 0 40n 0 40.1n {vdd} 50n {vdd} 50.1n 0 110n 0 110.1n {vdd} 120n {vdd} 120.1n 0)
rle le_source le 1k

* power-down from 62 ns, falls 0.2 ns after the edge at 85 ns
vpd pd_source 0 pwl(0 0 62n 0 62.1n {vdd} 85.2n {vdd} 85.3n 0)
rpd pd_source pd 1k

* code 21 from 40 ns, 0c from 50 ns (not loaded), 2a from 110 ns
vcode5 code5_source 0 pwl(0 0 40n 0 40.1n {vdd} 50n {vdd} 50.1n 0 110n 0 110.1n {vdd})
vcode4 code4_source 0 0
vcode3 code3_source 0 pwl(0 0 50n 0 50.1n {vdd})
vcode2 code2_source 0 pwl(0 0 50n 0 50.1n {vdd} 110n {vdd} 110.1n 0)
vcode1 code1_source 0 pwl(0 0 110n 0 110.1n {vdd})
vcode0 code0_source 0 pwl(0 0 40n 0 40.1n {vdd} 50n {vdd} 50.1n 0)
rcode5 code5_source code5 1k
rcode4 code4_source code4 1k
rcode3 code3_source code3 1k
rcode2 code2_source code2 1k
rcode1 code1_source code1 1k
rcode0 code0_source code0 1k

* driver inputs and wiring
xload5 b5 vss cparasitic c=20f
xload4 b4 vss cparasitic c=20f
xload3 b3 vss cparasitic c=20f
xload2 b2 vss cparasitic c=20f
xload1 b1 vss cparasitic c=20f
xload0 b0 vss cparasitic c=20f

.tran 10p 125n
.save v(clk) v(rst_n) v(le) v(pd) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0)

* output word at each check
.meas tran word_reset find par('32*(v(b5)>half)+16*(v(b4)>half)+8*(v(b3)>half)+4*(v(b2)>half)+2*(v(b1)>half)+(v(b0)>half)') at=18n
.meas tran word_released find par('32*(v(b5)>half)+16*(v(b4)>half)+8*(v(b3)>half)+4*(v(b2)>half)+2*(v(b1)>half)+(v(b0)>half)') at=38n
.meas tran word_before_load find par('32*(v(b5)>half)+16*(v(b4)>half)+8*(v(b3)>half)+4*(v(b2)>half)+2*(v(b1)>half)+(v(b0)>half)') at=44.5n
.meas tran word_loaded find par('32*(v(b5)>half)+16*(v(b4)>half)+8*(v(b3)>half)+4*(v(b2)>half)+2*(v(b1)>half)+(v(b0)>half)') at=48n
.meas tran word_not_enabled find par('32*(v(b5)>half)+16*(v(b4)>half)+8*(v(b3)>half)+4*(v(b2)>half)+2*(v(b1)>half)+(v(b0)>half)') at=58n
.meas tran word_pd_1ns find par('32*(v(b5)>half)+16*(v(b4)>half)+8*(v(b3)>half)+4*(v(b2)>half)+2*(v(b1)>half)+(v(b0)>half)') at=63n
.meas tran word_pd_clocked find par('32*(v(b5)>half)+16*(v(b4)>half)+8*(v(b3)>half)+4*(v(b2)>half)+2*(v(b1)>half)+(v(b0)>half)') at=84n
.meas tran word_wake_before_first find par('32*(v(b5)>half)+16*(v(b4)>half)+8*(v(b3)>half)+4*(v(b2)>half)+2*(v(b1)>half)+(v(b0)>half)') at=94.5n
.meas tran word_wake_after_first find par('32*(v(b5)>half)+16*(v(b4)>half)+8*(v(b3)>half)+4*(v(b2)>half)+2*(v(b1)>half)+(v(b0)>half)') at=98n
.meas tran word_wake_before_second find par('32*(v(b5)>half)+16*(v(b4)>half)+8*(v(b3)>half)+4*(v(b2)>half)+2*(v(b1)>half)+(v(b0)>half)') at=104.5n
.meas tran word_wake_after_second find par('32*(v(b5)>half)+16*(v(b4)>half)+8*(v(b3)>half)+4*(v(b2)>half)+2*(v(b1)>half)+(v(b0)>half)') at=108n
.meas tran word_before_reload find par('32*(v(b5)>half)+16*(v(b4)>half)+8*(v(b3)>half)+4*(v(b2)>half)+2*(v(b1)>half)+(v(b0)>half)') at=114.5n
.meas tran word_reloaded find par('32*(v(b5)>half)+16*(v(b4)>half)+8*(v(b3)>half)+4*(v(b2)>half)+2*(v(b1)>half)+(v(b0)>half)') at=118n

* expected: 3f 3f 3f 21 21 3f 3f 3f 3f 3f 21 21 2a
.meas tran seq_errors param='(word_reset!=63)+(word_released!=63)+(word_before_load!=63)+(word_loaded!=33)+(word_not_enabled!=33)+(word_pd_1ns!=63)+(word_pd_clocked!=63)+(word_wake_before_first!=63)+(word_wake_after_first!=63)+(word_wake_before_second!=63)+(word_wake_after_second!=33)+(word_before_reload!=33)+(word_reloaded!=42)'

* clock to output, falling bits of 3f to 21
.meas tran clock_b4 trig v(clk) val=half rise=1 td=44n targ v(b4) val=half fall=1 td=44n
.meas tran clock_b1 trig v(clk) val=half rise=1 td=44n targ v(b1) val=half fall=1 td=44n
.meas tran clk_to_b_ns param='max(clock_b4, clock_b1)*1e9'

* power-down to output, rising bits of 21 to 3f
.meas tran down_b4 trig v(pd) val=half rise=1 td=60n targ v(b4) val=half rise=1 td=60n
.meas tran down_b1 trig v(pd) val=half rise=1 td=60n targ v(b1) val=half rise=1 td=60n
.meas tran pd_to_b_ns param='max(down_b4, down_b1)*1e9'

* wake: pd fall to release, and the second edge to output
.meas tran wake_b4 trig v(pd) val=half fall=1 td=80n targ v(b4) val=half fall=1 td=80n
.meas tran wake_ns param='wake_b4*1e9'
.meas tran wake_edge_b4 trig v(clk) val=half rise=1 td=104n targ v(b4) val=half fall=1 td=104n
.meas tran wake_edge_to_b_ns param='wake_edge_b4*1e9'

.end
