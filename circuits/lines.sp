* lines: the compensation inductors L1..L5 between the ports and the core's taps, each the kit's
* inductor2 (one octagonal turn of TopMetal2, w and s its leads' too) on both lines, drawn by
* layout/lines.py, which reads these sizes. The spirals sit round the core, so most leads are long:
* lxp and lxm are each lead's inductance, the hand estimate that layout/lines.py prints for the drawn
* lead (pairs 0.33 pH/um a loop and leads over their twin on the axis 0.165 pH/um, 3 um thick strips
* with the current on their facing walls; single leads 0.94 pH/um from the em-segment record), and d
* makes the spiral (the inductor2 model, circuits/inductor2.sp) and its leads together the value the
* chain is tuned to. d is on a 5 um grid, the sizes make em solves
* (scripts/inductor_sizes.py); tests/test_lines_sizes.py holds spiral and leads to the sums below,
* which every row was taken with (the lumped design had 390, 470, 390, 550 and 300 pH).
* sized to: l1=390p l2=463p l3=366p l4=546p l5=303p
.subckt lines rfin_p rfin_n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n tap5p tap5n tap6p tap6n tap7p tap7n outp outn rfout_p rfout_n vss
XL1p rfin_p tap1p vss inductor2 w=10u s=2.1u d=110u nr_r=1 lxp=22.2p lxm=125.7p     $ 388 pH = 240 spiral + 148 leads (rfin 134 um, 110 of it on the axis; tap1 244 um up the left lane): tunes the first cell's switch capacitance into the input match
XL1n rfin_n tap1n vss inductor2 w=10u s=2.1u d=110u nr_r=1 lxp=22.2p lxm=125.7p     $ twin of the p line
XL2p tap2p tap3p vss inductor2 w=10u s=2.1u d=130u nr_r=1 lxp=70.0p lxm=110.7p      $ 469 pH = 288 spiral + 181 leads (a 305 um pair down the left lane): absorbs two bt8 cells' capacitance between them
XL2n tap2n tap3n vss inductor2 w=10u s=2.1u d=130u nr_r=1 lxp=70.0p lxm=110.7p      $ twin of the p line
XL3p tap4p tap5p vss inductor2 w=10u s=2.1u d=140u nr_r=1 lxp=31.5p lxm=13.1p       $ 357 pH = 312 spiral + 45 leads (over its taps; d 145 um would put its lead to tap5 on L4's lead to tap6): between the 16 dB and 8 dB cells
XL3n tap4n tap5n vss inductor2 w=10u s=2.1u d=140u nr_r=1 lxp=31.5p lxm=13.1p       $ twin of the p line
XL4p tap6p tap7p vss inductor2 w=10u s=2.1u d=155u nr_r=1 lxp=123.4p lxm=75.6p     $ 548 pH = 349 spiral + 199 leads (a 339 um pair down the right lane): ahead of the 4 dB cell; 680 pH took step 47->48 to 0.143 dB at ff_cold
XL4n tap6n tap7n vss inductor2 w=10u s=2.1u d=155u nr_r=1 lxp=123.4p lxm=75.6p     $ twin of the p line
XL5p outp rfout_p vss inductor2 w=10u s=2.1u d=70u nr_r=1 lxp=121.9p lxm=32.9p   $ 306 pH = 151 spiral + 155 leads; the output half's capacitance into the output match (200 and 400 pH moved the fine bits -3 and +3 %)
XL5n outn rfout_n vss inductor2 w=10u s=2.1u d=70u nr_r=1 lxp=121.9p lxm=32.9p   $ twin of the p line
.ends lines
