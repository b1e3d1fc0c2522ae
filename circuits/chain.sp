* rf chain: core, compensation inductors and the gate rail
.include core.sp
.include ronref.sp
.subckt chain rfin_p rfin_n rfout_p rfout_n b5 b4 b3 b2 b1 b0 vdd vss
xcore tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n tap5p tap5n tap6p tap6n tap7p tap7n outp outn b5 b4 b3 b2 b1 b0 vdd vgh vss core
xlines rfin_p rfin_n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n tap5p tap5n tap6p tap6n tap7p tap7n outp outn rfout_p rfout_n lines
xref vdd vgh vss ronref
.ends chain

* the inductors outside the drawn core, between the ports and its taps
.subckt lines rfin_p rfin_n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n tap5p tap5n tap6p tap6n tap7p tap7n outp outn rfout_p rfout_n
.param q=10 fq=10e9 twopi=6.2831853 l1=390p l2=470p l3=390p l4=550p l5=300p
* l1..l5 outside the core, each l in series with its loss at q = 10
l1p rfin_p l1p_r {l1}                   $ 390 pH: tunes the first cell's switch capacitance into the input match
r1p l1p_r tap1p {twopi*fq*l1/q}         $ loss of l1 at q = 10, 10 GHz
l1n rfin_n l1n_r {l1}                   $ twin of the p line
r1n l1n_r tap1n {twopi*fq*l1/q}         $ twin of the p line
l2p tap2p l2p_r {l2}                    $ 470 pH: absorbs two bt8 cells' capacitance between them
r2p l2p_r tap3p {twopi*fq*l2/q}         $ loss of l2
l2n tap2n l2n_r {l2}                    $ twin of the p line
r2n l2n_r tap3n {twopi*fq*l2/q}         $ twin of the p line
l3p tap4p l3p_r {l3}                    $ 390 pH: between the 16 dB and 8 dB cells
r3p l3p_r tap5p {twopi*fq*l3/q}         $ loss of l3
l3n tap4n l3n_r {l3}                    $ twin of the p line
r3n l3n_r tap5n {twopi*fq*l3/q}         $ twin of the p line
l4p tap6p l4p_r {l4}                    $ 550 pH: ahead of the 4 dB cell; 680 pH took step 47->48 to 0.143 dB at ff_cold
r4p l4p_r tap7p {twopi*fq*l4/q}         $ loss of l4
l4n tap6n l4n_r {l4}                    $ twin of the p line
r4n l4n_r tap7n {twopi*fq*l4/q}         $ twin of the p line
l5p outp l5p_r {l5}                     $ 300 pH: the output half's switch and wiring capacitance into the output match; 200 and 400 pH moved the fine bits -3 and +3 percent
r5p l5p_r rfout_p {twopi*fq*l5/q}       $ loss of l5
l5n outn l5n_r {l5}                     $ twin of the p line
r5n l5n_r rfout_n {twopi*fq*l5/q}       $ twin of the p line
.ends lines
