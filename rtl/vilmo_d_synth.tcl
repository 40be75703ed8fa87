# ---------------------------------------------------------------------------
# vilmo_d_synth.tcl   controller synthesis to sky130_fd_sc_hd
# ---------------------------------------------------------------------------
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output  build/vilmo_d/vilmo_d_ctrl.gl.v

file mkdir [file dirname $output]

yosys read_slang rtl/vilmo_d_ctrl.sv
yosys synth -top vilmo_d_ctrl -flatten
yosys dfflibmap -dont_use *lpflow* -liberty $liberty

# Map for area, not delay. The gate-level benches simulate every transistor,
# and this mapping cuts them from 4834 to 4305 while OpenSTA still finds
# 9.7 ns of setup slack on a 20 ns clock with the ss_n40C_1v60 Liberty.
yosys abc -dont_use *lpflow* -liberty $liberty -script "+strash;dc2;dch,-f;amap;topo"
yosys opt_clean -purge
yosys stat -liberty $liberty
yosys write_verilog -noattr -noexpr $output
