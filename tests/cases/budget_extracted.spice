* ---------------------------------------------------------------------------
* budget_extracted.spice   reduced core in the form of the merged extraction
* ---------------------------------------------------------------------------
* Written by hand after build/merged: groups XM<n>_<i> with m, lower-case
* inner nets, source and drain swapped on some groups, dummies, explicit
* wiring and a floating net held by Magic's 1e15 Ohm. The divider is the
* schematic's, as signoff joins them.
.subckt vilmo_ea VIN VSS VREF FB PG VOUT NBIAS NBOOST
Cw0 PG VIN 4f
Cw1 PG dm 6f
Cw2 VOUT VSS 20f
Cw3 FB VREF 10f
XM0_0 PG VREF tail VSS sky130_fd_pr__nfet_01v8 ad=0.9 as=0.9 l=1 pd=5.36 ps=5.36 w=5 m=2
XM0_1 PG VREF tail VSS sky130_fd_pr__nfet_01v8 ad=0.9 as=0.9 l=1 pd=5.36 ps=5.36 w=5 m=2
XM1_0 dm FB tail VSS sky130_fd_pr__nfet_01v8 ad=0.9 as=0.9 l=1 pd=5.36 ps=5.36 w=5 m=4
XM2_0 VIN dm dm VIN sky130_fd_pr__pfet_01v8 ad=0.9 as=0.9 l=2 pd=5.36 ps=5.36 w=5 m=4
XM3_0 PG dm VIN VIN sky130_fd_pr__pfet_01v8 ad=0.9 as=0.9 l=2 pd=5.36 ps=5.36 w=5 m=4
XM4_0 VSS NBIAS tail VSS sky130_fd_pr__nfet_01v8 ad=1.8 as=2.85 l=2 pd=10.36 ps=20.57 w=10
XM5_0 VIN upd PG VIN sky130_fd_pr__pfet_01v8 ad=0.36 as=0.36 l=0.5 pd=2.36 ps=2.36 w=2 m=5
XM6_0 VOUT ubg VSS VSS sky130_fd_pr__nfet_01v8 ad=1.8 as=1.8 l=0.15 pd=10.36 ps=10.36 w=10 m=11
XM7_0 VSS ubg VOUT VSS sky130_fd_pr__nfet_01v8 ad=2.85 as=1.8 l=0.15 pd=20.57 ps=10.36 w=10
XM8_0 VIN VIN VIN VIN sky130_fd_pr__pfet_01v8 ad=1.425 as=17.61 l=2 pd=10.57 ps=111.06 w=5
.ends vilmo_ea

.subckt vilmo_pass VIN VSS PG VOUT NBIAS ENB
X152 PG cz sky130_fd_pr__cap_mim_m3_1 l=50 w=50
X186 PG cz sky130_fd_pr__cap_mim_m3_1 l=50 w=50
Cw0 PG VIN 120f
Cw1 PG VOUT 80f
Cw2 PG VSS 50f
Cw3 PG cz 200f
Cw4 PG net_16_145_106_52 30f
Cw5 VOUT VSS 190f
Cw6 VIN VOUT 500f
Cw7 VOUT cz 350f
Cw8 VSS zg 13f
Rfloat0 net_16_145_106_52 0 1e15
XM0_0 VIN PG VOUT VIN sky130_fd_pr__pfet_01v8 ad=1.8 as=1.8 l=0.25 pd=10.36 ps=10.36 w=10 m=120
XM0_1 VIN PG VOUT VIN sky130_fd_pr__pfet_01v8 ad=1.8 as=1.8 l=0.25 pd=10.36 ps=10.36 w=10 m=120
XM1_0 VOUT PG VIN VIN sky130_fd_pr__pfet_01v8 ad=1.8 as=2.85 l=0.25 pd=10.36 ps=20.57 w=10 m=10
XM2_0 VOUT zg cz VOUT sky130_fd_pr__pfet_01v8 ad=1.8 as=1.8 l=0.25 pd=10.36 ps=10.36 w=10 m=80
XM2_1 VOUT zg cz VOUT sky130_fd_pr__pfet_01v8 ad=1.8 as=1.8 l=0.25 pd=10.36 ps=10.36 w=10 m=80
XM3_0 VOUT VIN cz VSS sky130_fd_pr__nfet_01v8 ad=1.8 as=1.8 l=0.15 pd=10.36 ps=10.36 w=10 m=8
XM4_0 VIN PG rd VIN sky130_fd_pr__pfet_01v8 ad=2.85 as=1.8 l=0.25 pd=20.57 ps=10.36 w=10
XM5_0 VSS rd zg VSS sky130_fd_pr__nfet_01v8 ad=0.57 as=0.57 l=1 pd=4.57 ps=4.57 w=2
XM6_0 VSS rd rd VSS sky130_fd_pr__nfet_01v8 ad=0.57 as=0.57 l=1 pd=4.57 ps=4.57 w=2
XM7_0 VSS ENB cz VSS sky130_fd_pr__nfet_01v8 ad=0.285 as=0.285 l=0.15 pd=2.57 ps=2.57 w=1
XM8_0 VOUT zg zg VOUT sky130_fd_pr__pfet_01v8 ad=2.85 as=1.8 l=0.25 pd=20.57 ps=10.36 w=10 m=2
XM9_0 VSS NBIAS zg VSS sky130_fd_pr__nfet_01v8 ad=0.1197 as=0.1197 l=8 pd=1.41 ps=1.41 w=0.42
XM10_0 VOUT VOUT VOUT VOUT sky130_fd_pr__pfet_01v8 ad=1.8 as=0 l=0.25 pd=10.36 ps=0 w=10
.ends vilmo_pass

.subckt vilmo_divider VOUT FB VSS
xr1    VOUT N1  VSS sky130_fd_pr__res_high_po w=1 l=122
xr2    N1   FB  VSS sky130_fd_pr__res_high_po w=1 l=122
xr3    FB   N3  VSS sky130_fd_pr__res_high_po w=1 l=122
xr4    N3   VSS VSS sky130_fd_pr__res_high_po w=1 l=122
.ends vilmo_divider
