# ----------------------------------------------------------------------
# synth.tcl  sequencer synthesis to sky130_fd_sc_hd
# ----------------------------------------------------------------------
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out     build/seq

read_liberty -lib $liberty
read_verilog -sv rtl/fritone_seq.sv
hierarchy -check -top fritone_seq
synth -top fritone_seq -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
stat -liberty $liberty
check -assert
write_verilog -noattr $out/fritone_seq.v
write_json $out/fritone_seq.json
