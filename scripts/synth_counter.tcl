yosys -import

set liberty $::env(LIBERTY)
set out $::env(OUT_DIR)

read_slang rtl/rcc_counter.sv --top rcc_counter
synth -top rcc_counter -flatten

# MAPPING
dfflibmap -liberty $liberty
abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe_*
setundef -zero
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
yosys rename -enumerate

tee -o $out/rcc_counter_stat.txt stat -liberty $liberty
write_verilog -noattr $out/rcc_counter_synth.v
write_json $out/rcc_counter_synth.json
