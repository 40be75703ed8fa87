# ---------------------------------------------------------------------------
# vilmo_d_synth.tcl   controller synthesis to sky130_fd_sc_hd
# ---------------------------------------------------------------------------
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output  build/vilmo_d/vilmo_d_ctrl.gl.v

file mkdir [file dirname $output]

yosys read_slang rtl/vilmo_d_ctrl.sv
yosys synth -top vilmo_d_ctrl -flatten
yosys dfflibmap -dont_use *lpflow* -liberty $liberty
yosys abc -dont_use *lpflow* -liberty $liberty
yosys opt_clean -purge
yosys stat -liberty $liberty
yosys write_verilog -noattr -noexpr $output
