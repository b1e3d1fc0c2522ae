* rf chain: core, compensation inductors and the gate rail
.include core.sp
.include ronref.sp
.subckt chain rfin_p rfin_n rfout_p rfout_n b5 b4 b3 b2 b1 b0 vdd vss
xcore tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n tap5p tap5n tap6p tap6n tap7p tap7n rfout_p rfout_n b5 b4 b3 b2 b1 b0 vdd vgh vss core
xlines rfin_p rfin_n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n tap5p tap5n tap6p tap6n tap7p tap7n lines
xref vdd vgh vss ronref
.ends chain

* the inductors outside the drawn core, between the input and its taps
.subckt lines rfin_p rfin_n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n tap5p tap5n tap6p tap6n tap7p tap7n
.param q=10 fq=10e9 twopi=6.2831853
* l1..l4 outside the core, each l in series with its loss at q = 10
l1p rfin_p l1p_r 390p                   $ 390 pH: tunes the first cell's switch capacitance into the input match
r1p l1p_r tap1p {twopi*fq*390p/q}       $ loss of l1 at q = 10, 10 GHz
l1n rfin_n l1n_r 390p                   $ twin of the p line
r1n l1n_r tap1n {twopi*fq*390p/q}       $ twin of the p line
l2p tap2p l2p_r 470p                    $ 470 pH: absorbs two bt8 cells' capacitance between them
r2p l2p_r tap3p {twopi*fq*470p/q}       $ loss of l2
l2n tap2n l2n_r 470p                    $ twin of the p line
r2n l2n_r tap3n {twopi*fq*470p/q}       $ twin of the p line
l3p tap4p l3p_r 390p                    $ 390 pH: between the 16 dB and 8 dB cells
r3p l3p_r tap5p {twopi*fq*390p/q}       $ loss of l3
l3n tap4n l3n_r 390p                    $ twin of the p line
r3n l3n_r tap5n {twopi*fq*390p/q}       $ twin of the p line
l4p tap6p l4p_r 550p                    $ 550 pH: the output half has no inductor of its own; 680 pH took step 47->48 to 0.143 dB at ff_cold
r4p l4p_r tap7p {twopi*fq*550p/q}       $ loss of l4
l4n tap6n l4n_r 550p                    $ twin of the p line
r4n l4n_r tap7n {twopi*fq*550p/q}       $ twin of the p line
.ends lines
