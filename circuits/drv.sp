* switch-gate driver: gsh follows b, gse is its complement
.subckt drv b gse gsh vdd vgh vss
* input stage
xn1 bn b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ small load on the kit cell ahead
xp1 bn b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1              $ twice the nmos for a centred threshold
xn2 bb bn vss vss sg13_lv_nmos w=1u l=0.13u ng=1    $ fan-out of 4 into the output stage
xp2 bb bn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1             $ twice the nmos
* output stages
xn3 gse bb vss vss sg13_lv_nmos w=4u l=0.13u ng=2   $ edge well under the 1.5 ns gate rc
xp3 gse bb vgh vgh sg13_lv_pmos w=8u l=0.13u ng=4            $ twice the nmos: even edges into the gate resistors
xn4 gsh bn vss vss sg13_lv_nmos w=4u l=0.13u ng=2            $ as xn3
xp4 gsh bn vgh vgh sg13_lv_pmos w=8u l=0.13u ng=4            $ as xp3
.ends drv
