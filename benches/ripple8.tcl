# Kit-only map of the eight-bit ripple adder

yosys -import

# Map with ORFS's speed script, dont_use list, driver, load and the study's 600 ps period, as a kit build of a block would.
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set folder [file dirname $::env(RIPPLE_NETLIST)]

read_verilog $::env(RIPPLE_RTL)
synth -top ripple8 -flatten

# abc's constraints
set constr [open $folder/abc.constr w]
puts $constr "set_driving_cell sg13g2_buf_4"
puts $constr "set_load 6.0"
close $constr

abc -script $::env(FLOW_HOME)/scripts/abc_speed.script -liberty $liberty -constr $folder/abc.constr -D 600 \
  -dont_use sg13g2_lgcp_1 -dont_use sg13g2_sighold -dont_use sg13g2_slgcp_1 -dont_use sg13g2_dfrbp_2
opt_clean -purge
stat -liberty $liberty
write_verilog -noattr $::env(RIPPLE_NETLIST)
