* a made-up extraction: three fingers of one switch (the middle one turned round), a lone finger
* on another gate, a resistor and two capacitors
.subckt cell a b g h vss
X0 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=2p pd=6u as=1p ps=4u w=5u l=0.13u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.13u pre_layout=0
X3 a h b vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.13u pre_layout=0
X4 a vss vss rppd l=1u w=4u b=0
C0 a vss 1.5e-15
C1 b g 2e-16
.ends cell
