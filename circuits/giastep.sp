* giastep top: sequencer and rf chain
.include chain.sp
.subckt giastep rfin_p rfin_n rfout_p rfout_n clk rst_n le pd code5 code4 code3 code2 code1 code0 vdd vss
xcontrol clk rst_n le pd code5 code4 code3 code2 code1 code0 b5 b4 b3 b2 b1 b0 vdd vss control
xchain rfin_p rfin_n rfout_p rfout_n b5 b4 b3 b2 b1 b0 vdd vss chain
.ends giastep

* the sequencer with its bits in the cells' order
.subckt control clk rst_n le pd code5 code4 code3 code2 code1 code0 b5 b4 b3 b2 b1 b0 vdd vss
xseq b0 b1 b2 b3 b4 b5 clk code0 code1 code2 code3 code4 code5 le pd rst_n vdd vss giastep_seq
.ends control
