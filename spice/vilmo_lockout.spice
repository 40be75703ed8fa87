* ---------------------------------------------------------------------------
* vilmo_lockout.spice   VIN lockout and internal enable
* ---------------------------------------------------------------------------
.subckt vilmo_lockout VIN VSS EN VREF NBIAS ENI ENIB

* VIN divider, 11 units above the tap and 16 below, 1.685 V at VREF
* Units of 26 kOhm in one array, so the ratio holds over temperature and corner.
* About 2.5 uA from VIN while EN is high. Large units, for a ratio mismatch of
* well under 0.1%.
xrt1   VIN  T1   VSS sky130_fd_pr__res_high_po w=2 l=160
xrt2   T1   T2   VSS sky130_fd_pr__res_high_po w=2 l=160
xrt3   T2   T3   VSS sky130_fd_pr__res_high_po w=2 l=160
xrt4   T3   T4   VSS sky130_fd_pr__res_high_po w=2 l=160
xrt5   T4   T5   VSS sky130_fd_pr__res_high_po w=2 l=160
xrt6   T5   T6   VSS sky130_fd_pr__res_high_po w=2 l=160
xrt7   T6   T7   VSS sky130_fd_pr__res_high_po w=2 l=160
xrt8   T7   T8   VSS sky130_fd_pr__res_high_po w=2 l=160
xrt9   T8   T9   VSS sky130_fd_pr__res_high_po w=2 l=160
xrt10  T9   T10  VSS sky130_fd_pr__res_high_po w=2 l=160
xrt11  T10  TAP  VSS sky130_fd_pr__res_high_po w=2 l=160
xrb1   TAP  B1   VSS sky130_fd_pr__res_high_po w=2 l=160
xrb2   B1   B2   VSS sky130_fd_pr__res_high_po w=2 l=160
xrb3   B2   B3   VSS sky130_fd_pr__res_high_po w=2 l=160
xrb4   B3   B4   VSS sky130_fd_pr__res_high_po w=2 l=160
xrb5   B4   B5   VSS sky130_fd_pr__res_high_po w=2 l=160
xrb6   B5   B6   VSS sky130_fd_pr__res_high_po w=2 l=160
xrb7   B6   B7   VSS sky130_fd_pr__res_high_po w=2 l=160
xrb8   B7   B8   VSS sky130_fd_pr__res_high_po w=2 l=160
xrb9   B8   B9   VSS sky130_fd_pr__res_high_po w=2 l=160
xrb10  B9   B10  VSS sky130_fd_pr__res_high_po w=2 l=160
xrb11  B10  B11  VSS sky130_fd_pr__res_high_po w=2 l=160
xrb12  B11  B12  VSS sky130_fd_pr__res_high_po w=2 l=160
xrb13  B12  B13  VSS sky130_fd_pr__res_high_po w=2 l=160
xrb14  B13  B14  VSS sky130_fd_pr__res_high_po w=2 l=160
xrb15  B14  B15  VSS sky130_fd_pr__res_high_po w=2 l=160
xrb16  B15  HYS  VSS sky130_fd_pr__res_high_po w=2 l=160

* trim and hysteresis
* The trim piece lowers both thresholds by about 2 mV, which centres them
* between the amplifier's lowest working supply and 1.70 V once the delay of
* the comparator on a 1 mV/us ramp is counted. The hysteresis piece is
* shorted while locked, so that VIN must fall about 10 mV below the rising
* threshold before the lockout returns.
xrf    HYS  HYT  VSS sky130_fd_pr__res_high_po w=2 l=7
xrh    HYT  DSW  VSS sky130_fd_pr__res_high_po w=2 l=26
xmh    HYT  ENIB DSW VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* divider switch, open while EN is low so that nothing flows in shutdown
* Its 0.2 kOhm is under 0.05% of the lower string.
xms    DSW  EN   VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* enable complement
xmo1   OFF  EN   VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo2   OFF  EN   VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* comparator, symmetric OTA with a 3 uA tail from NBIAS
* OUT swings from VSS to VIN and rises once the tap passes VREF. Whatever the
* supply, the larger of the two input currents wins at OUT, so a VIN too low
* for the mirrors still reads as locked. The mirrors run in weak inversion for
* headroom at 1.68 V, ss and -20 C, and are large for an offset near 1 mV
* (1 sigma, at the tap). The NMOS mirror is long and in strong inversion.
xm1    DM   TAP  CT  VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2    DR   VREF CT  VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm3    DM   DM   VS  VIN sky130_fd_pr__pfet_01v8 w=32 l=6 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm4    OUT  DM   VS  VIN sky130_fd_pr__pfet_01v8 w=32 l=6 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm6    DR   DR   VS  VIN sky130_fd_pr__pfet_01v8 w=32 l=6 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm7    NM   DR   VS  VIN sky130_fd_pr__pfet_01v8 w=32 l=6 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm8    NM   NM   VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm9    OUT  NM   VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5    CT   NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* rest state while EN is low
* The tail node is held at VSS, so that it does not float up behind the tap and
* kick the tap below VREF when EN rises. The mirror supply is cut at the same
* time, or the held tail node would draw current through the input devices.
* Its drop of a few mV is common to all mirror devices. OUT rests low, locked.
xmm    VS   OFF  VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc    CT   OFF  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr    OUT  OFF  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* OUT held down on a fast supply ramp
* Below about 1.3 V of VIN at -20 C the bias is too weak to hold OUT, and the
* drain junctions of the mirror couple it up with VIN. About 80 fF to VSS
* keeps it below a quarter of VIN, so LOCK stays high.
xco    OUT  VSS  sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* lock flag, skewed towards locked
* The pull-up is about 150 times stronger than the pull-down, so LOCK stays
* high while a weak bias below about 1.3 V of VIN leaves OUT floating.
xml1   LOCK OUT  VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xml2   LOCK OUT  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* internal enable, EN and not LOCK
xmn1   ENI  OFF  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2   ENI  LOCK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp1   NS   OFF  VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp2   ENI  LOCK NS  VIN sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn3   ENIB ENI  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp3   ENIB ENI  VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire loads
cwtap  TAP  VSS 20f
cwout  OUT  VSS 10f
cweni  ENI  VSS 30f
cwenib ENIB VSS 30f
.ends vilmo_lockout
