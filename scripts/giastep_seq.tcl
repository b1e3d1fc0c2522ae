yosys -import
set liberty $::env(STDCELL_LIB)

read_liberty -lib $liberty
read_slang rtl/giastep_seq.sv
synth -top giastep_seq -flatten

dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

# constants from tie cells, one per level
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
check -assert

tee -o build/giastep_seq.stat.txt stat -liberty $liberty
write_verilog -noattr -noexpr build/giastep_seq.v
