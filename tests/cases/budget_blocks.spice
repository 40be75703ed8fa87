* ---------------------------------------------------------------------------
* budget_blocks.spice   reduced regulator blocks for the budget readers
* ---------------------------------------------------------------------------
.subckt vilmo_ea VIN VSS VREF FB PG VOUT NBIAS NBOOST
xm1    DM   FB   TAIL VSS sky130_fd_pr__nfet_01v8 w=10 l=1 m=4
xm2    PG   VREF TAIL VSS sky130_fd_pr__nfet_01v8 w=10 l=1 m=4
xm3    DM   DM   VIN  VIN sky130_fd_pr__pfet_01v8 w=20 l=2
xm4    PG   DM   VIN  VIN sky130_fd_pr__pfet_01v8 w=20 l=2
xm5    TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2
xmfa5  FTAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=2
xmu11  PG   UPD  VIN  VIN sky130_fd_pr__pfet_01v8 w=10 l=0.5
xmu7   VOUT UBG  VSS  VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15
+      m=12
.ends vilmo_ea

.subckt vilmo_pass VIN VSS PG VOUT NBIAS ENB
xmp    VOUT PG  VIN  VIN  sky130_fd_pr__pfet_01v8 w=10 l=0.25 m=250
xcc1   PG CZ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcc2   PG CZ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xmz    CZ   ZG  VOUT VOUT sky130_fd_pr__pfet_01v8 w=10 l=0.25 m=160
xmr1   RD   PG  VIN  VIN  sky130_fd_pr__pfet_01v8 w=10 l=0.25
xmnf   ZG   NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10
xmr2   ZG   ZG  VOUT VOUT sky130_fd_pr__pfet_01v8 w=10 l=0.25 m=2
xmw    CZ   VIN VOUT VSS  sky130_fd_pr__nfet_01v8 w=20 l=0.15 m=2
xmh    CZ   ENB VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends vilmo_pass

.subckt vilmo_divider VOUT FB VSS
xr1    VOUT N1  VSS sky130_fd_pr__res_high_po w=1 l=122
xr2    N1   FB  VSS sky130_fd_pr__res_high_po w=1 l=122
xr3    FB   N3  VSS sky130_fd_pr__res_high_po w=1 l=122
xr4    N3   VSS VSS sky130_fd_pr__res_high_po w=1 l=122
cwfb   FB   VSS 20f
.ends vilmo_divider
