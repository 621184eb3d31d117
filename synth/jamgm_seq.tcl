# Yosys synthesis of jamgm_seq onto sg13g2_stdcell (run through synth/seq.mk)

yosys -import

set liberty $::env(SEQ_LIBERTY)
set rtl     $::env(SEQ_RTL)
set out_dir $::env(SEQ_OUT_DIR)

# Read
read_liberty -lib $liberty
read_slang $rtl
hierarchy -check -top jamgm_seq

# Map
synth -top jamgm_seq -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# Check
check -assert -noinit
tee -o $out_dir/jamgm_seq_stat.txt stat -liberty $liberty

# Write
write_verilog -noattr $out_dir/jamgm_seq.v
write_json $out_dir/jamgm_seq.json
