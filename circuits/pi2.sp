* switched pi, 2 dB relative step
.subckt pi2 inp inn outp outn b vdd vgh vss wse=125u ngse=26 wsh=4u ngsh=1 rse=14 rpa=307 rgse=3k rgsh=10k rcm=10k
xdrv b gse gsh vdd vdd vss drv
* series arms
xrsp inp outp vss rppd w=10u l={(rse-7)*(10.006e-6)/260}
xrsn inn outn vss rppd w=10u l={(rse-7)*(10.006e-6)/260}
xsep inp gsep outp vss sg13_lv_nmos w={wse} l=0.13u ng={ngse}
xsen inn gsen outn vss sg13_lv_nmos w={wse} l=0.13u ng={ngse}
xrgp gse gsep vss rppd w=0.5u l={(rgse-140)*(0.506e-6)/260}
xrgn gse gsen vss rppd w=0.5u l={(rgse-140)*(0.506e-6)/260}
* input shunt arm
xpip inp aip vss rppd w=1u l={(rpa-70)*(1.006e-6)/260}
xpin inn ain vss rppd w=1u l={(rpa-70)*(1.006e-6)/260}
xshi aip gsi ain vss sg13_lv_nmos w={wsh} l=0.13u ng={ngsh}
xrgi gsh gsi vss rppd w=0.5u l={(rgsh-140)*(0.506e-6)/260}
* output shunt arm
xpop outp aop vss rppd w=1u l={(rpa-70)*(1.006e-6)/260}
xpon outn aon vss rppd w=1u l={(rpa-70)*(1.006e-6)/260}
xsho aop gso aon vss sg13_lv_nmos w={wsh} l=0.13u ng={ngsh}
xrgo gsh gso vss rppd w=0.5u l={(rgsh-140)*(0.506e-6)/260}
* common-mode return
xcmp inp vss vss rppd w=0.5u l={(rcm-140)*(0.506e-6)/260}
xcmn inn vss vss rppd w=0.5u l={(rcm-140)*(0.506e-6)/260}
* wire loads
xw1 inp vss cparasitic c=10f
xw2 inn vss cparasitic c=10f
xw3 outp vss cparasitic c=10f
xw4 outn vss cparasitic c=10f
.ends pi2
