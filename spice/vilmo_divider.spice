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

* feed-forward capacitor across the upper string, about 0.8 pF
* FB sees about 57 kOhm and the gates of three pairs, so without it FB lagged the
* wake ramp by about 2% of VOUT, the boosts ran on past the target and the
* 0.1 mA wake-up overshot by up to 5.8% over mismatch. At 25 by 25 um the
* boosts end early and a slow_cold sample woke in 5.02 us (wake bench,
* extracted core, 30 samples, VILMO Design Notes, section 44).
xcff   VOUT FB  sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* estimated wire loads
cwfb   FB   VSS 20f
.ends vilmo_divider
