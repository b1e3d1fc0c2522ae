* switched bridged-T, 8 dB relative step
.subckt bt8 inp inn outp outn b vdd vgh vss wse=170u ngse=34 wsh=120u ngsh=24 rbr=82 rarm=50 rsh=29 cpc=14u rgse=3k rgsh=4k rcm=10k
xdrv b gse gsh vdd vdd vss drv
* bridge across the series switch
xbrp inp outp vss rppd w=4u l={(rbr-70e-6/4e-6)*(4.006e-6)/260}
xbrn inn outn vss rppd w=4u l={(rbr-70e-6/4e-6)*(4.006e-6)/260}
xsep inp gsep outp vss sg13_lv_nmos w={wse} l=0.13u ng={ngse}
xsen inn gsen outn vss sg13_lv_nmos w={wse} l=0.13u ng={ngse}
xrgp gse gsep vss rppd w=0.5u l={(rgse-140)*(0.506e-6)/260}
xrgn gse gsen vss rppd w=0.5u l={(rgse-140)*(0.506e-6)/260}
* t arms
xa1p inp mp vss rppd w=4u l={(rarm-70e-6/4e-6)*(4.006e-6)/260}
xa2p mp outp vss rppd w=4u l={(rarm-70e-6/4e-6)*(4.006e-6)/260}
xa1n inn mn vss rppd w=4u l={(rarm-70e-6/4e-6)*(4.006e-6)/260}
xa2n mn outn vss rppd w=4u l={(rarm-70e-6/4e-6)*(4.006e-6)/260}
* shunt arm, switch at the differential midpoint
xshp mp sp vss rppd w=10u l={(rsh-7)*(10.006e-6)/260}
xshn mn sn vss rppd w=10u l={(rsh-7)*(10.006e-6)/260}
xsh sp gshs sn vss sg13_lv_nmos w={wsh} l=0.13u ng={ngsh}
xrgs gsh gshs vss rppd w=0.5u l={(rgsh-140)*(0.506e-6)/260}
* phase correction across the shunt resistors
xcpp mp sp cap_cmim w={cpc} l={cpc}
xcpn mn sn cap_cmim w={cpc} l={cpc}
* common-mode return
xcmp inp vss vss rppd w=0.5u l={(rcm-140)*(0.506e-6)/260}
xcmn inn vss vss rppd w=0.5u l={(rcm-140)*(0.506e-6)/260}
* wire loads
xw1 inp vss cparasitic c=10f
xw2 inn vss cparasitic c=10f
xw3 outp vss cparasitic c=10f
xw4 outn vss cparasitic c=10f
xw5 mp vss cparasitic c=5f
xw6 mn vss cparasitic c=5f
.ends bt8
