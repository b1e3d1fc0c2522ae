* lines_leads: the leads of the lines block without its spirals (layout/lines.py writes both), a view
* for Magic's capacitance of the leads, which it cannot take from the block itself; every lead is a
* piece of its port's net, open at the spiral's end
.subckt lines_leads rfin_p rfin_n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n tap5p tap5n tap6p tap6n tap7p tap7n outp outn rfout_p rfout_n vss
.ends lines_leads
