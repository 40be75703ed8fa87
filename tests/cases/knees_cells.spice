* ---------------------------------------------------------------------------
* knees_cells.spice   reduced amplifier for the knee roles
* ---------------------------------------------------------------------------
.subckt vilmo_ea VIN VSS VREF FB PG VOUT NBIAS NBOOST ENIB
XM1_0 PG VREF tail VSS sky130_fd_pr__nfet_01v8 w=5 l=1 m=4
XM9_0 dm FB tail VSS sky130_fd_pr__nfet_01v8 w=5 l=1 m=4
XM42_0 VSS NBIAS tail VSS sky130_fd_pr__nfet_01v8 w=10 l=2
XM54_0 VSS fbg tail VSS sky130_fd_pr__nfet_01v8 w=6 l=1
XM55_0 tail fbg VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1
XM11_0 VSS fbg fbg VSS sky130_fd_pr__nfet_01v8 w=1 l=1
XM35_0 VSS NBIAS fbg VSS sky130_fd_pr__nfet_01v8 w=4.54 l=4
XM17_0 VSS cbg tail VSS sky130_fd_pr__nfet_01v8 w=10 l=1 m=2
XM36_0 VIN csp cbg VIN sky130_fd_pr__pfet_01v8 w=2 l=1
XM22_0 VSS ubg tail VSS sky130_fd_pr__nfet_01v8 w=12 l=1
XM12_0 VSS ubg upd VSS sky130_fd_pr__nfet_01v8 w=6 l=1
XM5_0 VOUT ubg VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=16
XM47_0 VSS ubg VOUT VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=8
XM40_0 VIN usp ubg VIN sky130_fd_pr__pfet_01v8 w=4 l=4
Cw0 tail VSS 12f
.ends vilmo_ea
