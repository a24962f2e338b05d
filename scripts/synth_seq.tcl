# Sequencer synthesis onto sky130_fd_sc_hd

yosys -import
set liberty $::env(LIBERTY)

# Read the kit cells and the RTL
read_liberty -lib $liberty
read_slang -D SYNTHESIS rtl/railsc_seq.sv --top railsc_seq
hierarchy -check -top railsc_seq

# Map onto the kit cells
synth -top railsc_seq -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_*
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

# Report and write
tee -o build/synth/railsc_seq.stat stat -liberty $liberty
write_verilog -noattr build/synth/railsc_seq.v
write_json build/synth/railsc_seq.json
