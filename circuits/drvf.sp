* fine-bit gate driver: gsh follows b, its output stage alone on vgh
.subckt drvf b gsh vdd vgh vss
xn1 bn b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1    $ small load on the kit cell ahead
xp1 bn b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xn2 gsh bn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ drives ~10 fF through 20 kohm: the smallest stage draws least from vgh
xp2 gsh bn vgh vgh sg13_lv_pmos w=1u l=0.13u ng=1
.ends drvf
