# Synthesis of dll_ctrl to sky130_fd_sc_hd cells (yosys -c)

set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set liberty $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out_dir build/logic
file mkdir $out_dir

yosys read_slang rtl/dll_ctrl.sv
yosys synth -top dll_ctrl -flatten

# The flops must all reset asynchronously, and no latch may be inferred
yosys select -assert-none t:\$dlatch* t:\$_DLATCH* t:\$sdff* t:\$_SDFF*

yosys read_liberty -lib $liberty
yosys dfflibmap -liberty $liberty

# Power-gating, probe and delay cells have no place in this logic
yosys abc -liberty $liberty -dont_use *lpflow* -dont_use *probe* -dont_use *clkdly* -dont_use *dlygate*

yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean -purge
yosys check -assert
yosys select -assert-none t:\$*

yosys tee -o $out_dir/dll_ctrl.stat stat -liberty $liberty
yosys write_verilog -noattr $out_dir/dll_ctrl.v
