* a cut of the redrawn core's extracted netlist (fingers merged, parasitic areas dropped) for
* tests/test_wiring_inductance.py: every device on m4, out and x8's t-arm midpoint, p and n, the pi arms' cmims among them
.subckt core tap5p tap5n tap6p tap6n tap7p tap7n outp outn vss
X0 m4n x2_gsen outn vss sg13_lv_nmos w=0.00012 l=0.13u ng=24
X5 outp x2_gsep m4p vss sg13_lv_nmos w=0.00012 l=0.13u ng=24
X9 outp x05_gs outn vss sg13_lv_nmos w=1.8e-06 l=0.13u ng=6
X15 tap7n x4_gsen m4n vss sg13_lv_nmos w=0.00015 l=0.13u ng=30
X20 outp x2_aop vss rppd l=2.21u w=2u b=0
X22 x2_aon outn vss rppd l=2.21u w=2u b=0
X39 outn vss vss rppd l=19.19u w=0.5u b=0
X64 m4p x4_aop vss rppd l=1.14u w=2u b=0
X69 m4p x4_gsep tap7p vss sg13_lv_nmos w=0.00015 l=0.13u ng=30
X76 tap7p m4p vss rppd l=0.76u w=10u b=0
X81 m4n tap7n vss rppd l=0.76u w=10u b=0
X100 m4p x2_aip cap_cmim l=4u w=4u
X89 x8_mp x8_sp cap_cmim l=18u w=18u
X141 m4n x4_aon cap_cmim l=4u w=4u
X142 m4n x2_ain cap_cmim l=4u w=4u
X190 outp x2_aop cap_cmim l=4u w=4u
X103 vss m4n vss rppd l=19.19u w=0.5u b=0
X114 x8_mn tap5n vss rppd l=0.5u w=4u b=0
X177 tap6p x8_mp vss rppd l=0.5u w=4u b=0
X182 x2_ain m4n vss rppd l=2.21u w=2u b=0
X239 outn x1_gs outp vss sg13_lv_nmos w=3.6e-06 l=0.13u ng=12
X249 outn m4n vss rppd l=0.79u w=20u b=0
X275 m4p x2_aip vss rppd l=2.21u w=2u b=0
X276 outn x2_aon cap_cmim l=4u w=4u
X323 vss outp vss rppd l=19.19u w=0.5u b=0
X328 x8_mn tap6n vss rppd l=0.5u w=4u b=0
X337 vss outp vss rppd l=19.19u w=0.5u b=0
X392 m4p outp vss rppd l=0.79u w=20u b=0
X427 m4p x4_aop cap_cmim l=4u w=4u
X437 x8_mn x8_sn cap_cmim l=18u w=18u
X462 x4_aon m4n vss rppd l=1.14u w=2u b=0
X485 m4p vss vss rppd l=19.19u w=0.5u b=0
X494 x8_sn x8_mn vss rppd l=0.5u w=10.8u b=0
X496 tap5p x8_mp vss rppd l=0.5u w=4u b=0
X518 outn vss vss rppd l=19.19u w=0.5u b=0
X519 x8_mp x8_sp vss rppd l=0.5u w=10.8u b=0
Cw405 m4p outp 1.81216e-14
Cw770 outp vss 2.41021e-14
Cw965 vss x8_mp 9.92109e-15
.ends core
