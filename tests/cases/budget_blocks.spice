* ---------------------------------------------------------------------------
* budget_blocks.spice   reduced regulator for the netlist reader
* ---------------------------------------------------------------------------
.subckt small_amp VIN VSS VREF FB PG NBIAS
xm1    DM   FB   TAIL VSS sky130_fd_pr__nfet_01v8 w=20 l=1
xm2    PG   VREF TAIL VSS sky130_fd_pr__nfet_01v8 w=20 l=1
xm3    DM   DM   VIN  VIN sky130_fd_pr__pfet_01v8 w=4 l=2
xm4    PG   DM   VIN  VIN sky130_fd_pr__pfet_01v8 w=4 l=2
xm5    TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2
cwpg   PG   VSS  50f
.ends small_amp

.subckt small_pass VIN VSS PG VOUT
xmp    VOUT PG   VIN  VIN sky130_fd_pr__pfet_01v8 w=10 l=0.25
+      m=250
xcc1   PG   CZ   sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcc2   PG   CZ   sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xmz    CZ   ZG   VOUT VOUT sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=98
xmw    CZ   VIN  VOUT VSS  sky130_fd_pr__nfet_01v8 w=5 l=0.15
xmr2   ZG   ZG   VOUT VOUT sky130_fd_pr__pfet_01v8 w=10 l=0.15
cwout  VOUT VSS  500f
.ends small_pass

.subckt small_divider VOUT FB VSS
xr1    VOUT N1   VSS  sky130_fd_pr__res_high_po w=1 l=122
xr2    N1   FB   VSS  sky130_fd_pr__res_high_po w=1 l=122
xr3    FB   VSS  VSS  sky130_fd_pr__res_high_po w=1 l=122
.ends small_divider

.subckt small_discharge VSS VOUT
xrd    VOUT DIS  VSS  sky130_fd_pr__res_high_po w=1 l=3.45
xmd    DIS  VSS  VSS  VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
.ends small_discharge

.subckt vilmo VIN VSS EN VREF IBIAS VOUT
xea    VIN VSS VREF FB PG IBIAS     small_amp
xpass  VIN VSS PG VOUT              small_pass
xdiv   VOUT FB VSS                  small_divider
xdis   VSS VOUT                     small_discharge
.ends vilmo
