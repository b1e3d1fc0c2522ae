* lines: the compensation inductors L1..L5 between the ports and the core's taps, each the kit's
* inductor2 (one octagonal turn of TopMetal2, w its leads' too) on both lines, drawn by
* layout/lines.py, which reads these sizes. The spirals sit round the core, so most leads are long:
* lxp and lxm are each lead's inductance, the hand estimate that layout/lines.py prints for the drawn
* lead (pairs 5 um apart 0.50 pH/um a loop and leads 5 um over their twin on the axis 0.25 pH/um, 3 um
* thick strips with the current on their facing walls; single leads 0.94 pH/um from the em-segment
* record), and d makes the spiral (the inductor2 model, circuits/inductor2.sp) and its leads together
* the value the chain is tuned to. d is one of the sizes make em solves (scripts/inductor_sizes.py: a
* 5 um grid and 53.39 um, the PCell's smallest); tests/test_lines_sizes.py holds spiral and leads to
* the sums below, within 3 %, which every row was taken with (the lumped design had 390, 470, 390, 550
* and 300 pH).
* sized to: l1=390p l2=463p l3=366p l4=546p l5=303p
.subckt lines rfin_p rfin_n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n tap5p tap5n tap6p tap6n tap7p tap7n outp outn rfout_p rfout_n vss
XL1p rfin_p tap1p vss inductor2 w=10u s=2.1u d=100u nr_r=1 lxp=29.3p lxm=135.9p   $ 383 pH = 217 spiral + 165 leads (rfin 117 um, 89 of it on the axis; tap1 242 um up the left lane): tunes the first cell's switch capacitance into the input match
XL1n rfin_n tap1n vss inductor2 w=10u s=2.1u d=100u nr_r=1 lxp=29.3p lxm=135.9p   $ twin of the p line
XL2p tap2p tap3p vss inductor2 w=10u s=2.1u d=105u nr_r=1 lxp=92.2p lxm=136.1p   $ 457 pH = 229 spiral + 228 leads (a 289 um pair down the left lane): absorbs two bt8 cells' capacitance between them
XL2n tap2n tap3n vss inductor2 w=10u s=2.1u d=105u nr_r=1 lxp=92.2p lxm=136.1p   $ twin of the p line
XL3p tap4p tap5p vss inductor2 w=10u s=2.1u d=140u nr_r=1 lxp=33.4p lxm=16.8p   $ 362 pH = 312 spiral + 50 leads (over its taps): between the 16 dB and 8 dB cells
XL3n tap4n tap5n vss inductor2 w=10u s=2.1u d=140u nr_r=1 lxp=33.4p lxm=16.8p   $ twin of the p line
XL4p tap6p tap7p vss inductor2 w=10u s=2.1u d=130u nr_r=1 lxp=150.9p lxm=99.9p   $ 539 pH = 288 spiral + 251 leads (a 319 um pair down the right lane): ahead of the 4 dB cell; 10 % more took the smallest step at 6 GHz 0.02 dB lower at ff_cold
XL4n tap6n tap7n vss inductor2 w=10u s=2.1u d=130u nr_r=1 lxp=150.9p lxm=99.9p   $ twin of the p line
XL5p outp rfout_p vss inductor2 w=10u s=2.1u d=53.39u nr_r=1 lxp=132.1p lxm=47.3p   $ 296 pH = 117 spiral + 179 leads; the output half's capacitance into the output match (200 and 400 pH moved the fine bits -3 and +3 %)
XL5n outn rfout_n vss inductor2 w=10u s=2.1u d=53.39u nr_r=1 lxp=132.1p lxm=47.3p   $ twin of the p line
.ends lines
