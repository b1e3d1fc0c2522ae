* a two-net cut of the extracted core for tests/test_wiring_inductance.py: one bt8-like tap pair
.subckt core tap1p tap1n tap2p tap2n g vss
X4 tap1n g tap2n vss sg13_lv_nmos w=0.00017 l=0.13u ng=34
X23 tap2p g tap1p vss sg13_lv_nmos w=0.00017 l=0.13u ng=34
X180 tap1p tap2p vss rppd l=1.01u w=4u b=0
X503 tap2n tap1n vss rppd l=1.01u w=4u b=0
X59 tap1p mp vss rppd l=0.5u w=4u b=0
X338 mn tap1n vss rppd l=0.5u w=4u b=0
X452 vss tap1p vss rppd l=19.19u w=0.5u b=0
X7 tap1n vss vss rppd l=19.19u w=0.5u b=0
Cw1 tap1p vss 2e-15
Cw2 tap1p tap1n 1e-15
.ends core
