* ---------------------------------------------------------------------------
* vilmo_divider.spice   res_high_po feedback divider, 1.00/1.40
* ---------------------------------------------------------------------------
.subckt vilmo_divider VOUT FB VSS

* unit resistors, 2 above FB and 5 below
* 40 kOhm each, 280 kOhm in all, 5 uA at 1.40 V
xr1    VOUT N1  VSS sky130_fd_pr__res_high_po w=1 l=122
xr2    N1   FB   VSS sky130_fd_pr__res_high_po w=1 l=122
xr3    FB   N3  VSS sky130_fd_pr__res_high_po w=1 l=122
xr4    N3   N4  VSS sky130_fd_pr__res_high_po w=1 l=122
xr5    N4   N5  VSS sky130_fd_pr__res_high_po w=1 l=122
xr6    N5   N6  VSS sky130_fd_pr__res_high_po w=1 l=122
xr7    N6   VSS VSS sky130_fd_pr__res_high_po w=1 l=122

* estimated wire loads
cwfb   FB   VSS 20f
.ends vilmo_divider
