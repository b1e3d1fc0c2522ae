* switched bridged-T, 8 dB relative step
.subckt bt8 inp inn outp outn b vdd vgh vss
xdrv b gse gsh vdd vdd vss drv

* series switches and bridge
xsep inp gsep outp vss sg13_lv_nmos w=170u l=0.13u ng=34   $ 4.1 ohm at tt, 5.9 at ss_hot: the reference path's share of the 40 ohm budget
xsen inn gsen outn vss sg13_lv_nmos w=170u l=0.13u ng=34     $ twin of the p line
xrgp gse gsep vss rppd w=0.5u l=5.57u b=0                    $ 3 kohm on ~0.45 pF keeps rg*cg near 1.35 ns
xrgn gse gsen vss rppd w=0.5u l=5.57u b=0                    $ one per switch, never shared by the lines
xbrp inp outp vss rppd w=4u l=1.04u b=0                      $ 87 ohm bridge, z0*(k-1); with the shunt arm, trimmed on the extracted core with the drawn inductors, where 1.01 um left code 63 at 29.8 dB (ss_hot)
xbrn inn outn vss rppd w=4u l=1.04u b=0                      $ twin of the p line

* t arms
xa1p inp mp vss rppd w=4u l=0.50u b=0                        $ 50 ohm, z0
xa2p mp outp vss rppd w=4u l=0.50u b=0                       $ twin of the p line
xa1n inn mn vss rppd w=4u l=0.50u b=0                        $ twin of the p line
xa2n mn outn vss rppd w=4u l=0.50u b=0                       $ twin of the p line

* shunt arm, switch at the differential midpoint
xshp mp sp vss rppd w=11.3u l=0.5u b=0                       $ ~13 ohm: z0/(k-1) less half the switch's ron; l at the kit's 0.5 um least, w trimmed on the extracted core with the bridge
xshn mn sn vss rppd w=11.3u l=0.5u b=0                       $ twin of the p line
xsh sp gshs sn vss sg13_lv_nmos w=22u l=0.13u ng=5           $ ~33 ohm at tt, half the shunt arm: the 8 dB step moves -4.7% at ss_hot and +2.0% at ff_cold, between the lower bits' spread and the range's
xrgs gsh gshs vss rppd w=0.5u l=7.51u b=0                    $ 4 kohm on ~50 fF, 0.2 ns

* phase correction: cmim across each shunt resistor
xcpp mp sp cap_cmim w=11u l=18u                              $ ~0.30 pF cancels the off series switch's lead and the drawn core's 21 fF across it; 18 um wide (0.5 pF) made the 8 dB step rise 0.33 dB from 6 to 12 GHz
xcpn mn sn cap_cmim w=11u l=18u                              $ twin of the p line

* common-mode return, 10 kohm a line in each of the seven cells
xcmp inp vss vss rppd w=0.5u l=19.19u b=0                    $ 10 kohm a line; seven cells give 1.43 kohm
xcmn inn vss vss rppd w=0.5u l=19.19u b=0                    $ twin of the p line

.ends bt8
