* lines: the compensation inductors L1..L5 between the ports and the core's taps, each the kit's
* inductor2 (one octagonal turn of TopMetal2, w and s its leads' too) on both lines, drawn by
* layout/lines.py, which reads these sizes. Each d makes the spiral and its drawn leads together the
* lumped value the chain was designed with (E1), by estimate: the spiral by the current-sheet
* formula with octagon coefficients (with its cell's own 30 um of lead pair), the leads at 0.94 pH/um
* alone, 0.53 pH/um as a spiral's pair and 0.26 pH/um over their twin on the axis (layout/lines.py
* prints the table). The spirals sit round the core, so most leads are long.
* sized to: l1=390p l2=470p l3=390p l4=550p l5=300p
.subckt lines rfin_p rfin_n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n tap5p tap5n tap6p tap6n tap7p tap7n outp outn rfout_p rfout_n vss
XL1p rfin_p tap1p vss inductor2 w=10u s=2.1u d=87.34u nr_r=1    $ 390 pH = 219 spiral + 171 leads (rfin 121 um on the axis, tap1 244 um up the left lane): tunes the first cell's switch capacitance into the input match
XL1n rfin_n tap1n vss inductor2 w=10u s=2.1u d=87.34u nr_r=1    $ twin of the p line
XL2p tap2p tap3p vss inductor2 w=10u s=2.1u d=94.06u nr_r=1     $ 470 pH = 238 spiral + 232 leads (a 275 um pair down the left lane): absorbs two bt8 cells' capacitance between them
XL2n tap2n tap3n vss inductor2 w=10u s=2.1u d=94.06u nr_r=1     $ twin of the p line
XL3p tap4p tap5p vss inductor2 w=10u s=2.1u d=126.70u nr_r=1    $ 390 pH = 332 spiral + 58 leads (over its taps): between the 16 dB and 8 dB cells
XL3n tap4n tap5n vss inductor2 w=10u s=2.1u d=126.70u nr_r=1    $ twin of the p line
XL4p tap6p tap7p vss inductor2 w=10u s=2.1u d=113.28u nr_r=1    $ 550 pH = 293 spiral + 257 leads (a 309 um pair down the right lane): ahead of the 4 dB cell; 680 pH took step 47->48 to 0.143 dB at ff_cold
XL4n tap6n tap7n vss inductor2 w=10u s=2.1u d=113.28u nr_r=1    $ twin of the p line
XL5p outp rfout_p vss inductor2 w=10u s=2.1u d=53.39u nr_r=1    $ 311 pH = 130 spiral + 181 leads: the PCell's smallest d at w=10u, 4 % over the 300 pH that takes the output half's capacitance into the output match (200 and 400 pH moved the fine bits -3 and +3 %)
XL5n outn rfout_n vss inductor2 w=10u s=2.1u d=53.39u nr_r=1    $ twin of the p line
.ends lines
