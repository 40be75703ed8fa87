* ---------------------------------------------------------------------------
* vilmo_lockout.spice   VIN lockout and internal enable
* ---------------------------------------------------------------------------
.subckt vilmo_lockout VIN VSS EN VREF NBIAS ENI ENIB

* VIN divider, 11 units above the tap and 16 below, 1.684 V at VREF
* Units of 78 kOhm in one array, so the ratio holds over temperature and corner.
* About 0.85 uA from VIN at 1.80 V while EN is high. The units are 0.69 um wide,
* because the capacitance of the string to the substrate sets how fast the tap
* follows VIN on a supply ramp and settles after EN rises. Their area still keeps
* the ratio mismatch near 0.03% (1 sigma, from the kit's mismatch coefficient).
xrt1   VIN  T1   VSS sky130_fd_pr__res_high_po w=0.69 l=165.2
xrt2   T1   T2   VSS sky130_fd_pr__res_high_po w=0.69 l=165.2
xrt3   T2   T3   VSS sky130_fd_pr__res_high_po w=0.69 l=165.2
xrt4   T3   T4   VSS sky130_fd_pr__res_high_po w=0.69 l=165.2
xrt5   T4   T5   VSS sky130_fd_pr__res_high_po w=0.69 l=165.2
xrt6   T5   T6   VSS sky130_fd_pr__res_high_po w=0.69 l=165.2
xrt7   T6   T7   VSS sky130_fd_pr__res_high_po w=0.69 l=165.2
xrt8   T7   T8   VSS sky130_fd_pr__res_high_po w=0.69 l=165.2
xrt9   T8   T9   VSS sky130_fd_pr__res_high_po w=0.69 l=165.2
xrt10  T9   T10  VSS sky130_fd_pr__res_high_po w=0.69 l=165.2
xrt11  T10  TAP  VSS sky130_fd_pr__res_high_po w=0.69 l=165.2
xrb1   TAP  B1   VSS sky130_fd_pr__res_high_po w=0.69 l=165.2
xrb2   B1   B2   VSS sky130_fd_pr__res_high_po w=0.69 l=165.2
xrb3   B2   B3   VSS sky130_fd_pr__res_high_po w=0.69 l=165.2
xrb4   B3   B4   VSS sky130_fd_pr__res_high_po w=0.69 l=165.2
xrb5   B4   B5   VSS sky130_fd_pr__res_high_po w=0.69 l=165.2
xrb6   B5   B6   VSS sky130_fd_pr__res_high_po w=0.69 l=165.2
xrb7   B6   B7   VSS sky130_fd_pr__res_high_po w=0.69 l=165.2
xrb8   B7   B8   VSS sky130_fd_pr__res_high_po w=0.69 l=165.2
xrb9   B8   B9   VSS sky130_fd_pr__res_high_po w=0.69 l=165.2
xrb10  B9   B10  VSS sky130_fd_pr__res_high_po w=0.69 l=165.2
xrb11  B10  B11  VSS sky130_fd_pr__res_high_po w=0.69 l=165.2
xrb12  B11  B12  VSS sky130_fd_pr__res_high_po w=0.69 l=165.2
xrb13  B12  B13  VSS sky130_fd_pr__res_high_po w=0.69 l=165.2
xrb14  B13  B14  VSS sky130_fd_pr__res_high_po w=0.69 l=165.2
xrb15  B14  B15  VSS sky130_fd_pr__res_high_po w=0.69 l=165.2
xrb16  B15  HYS  VSS sky130_fd_pr__res_high_po w=0.69 l=165.2

* trim
* The trim piece lowers both thresholds by about 3.6 mV, which centres them
* between the amplifier's lowest working supply and 1.70 V once the delay of
* the comparator on a 1 mV/us ramp is counted.
xrf    HYS  DSW  VSS sky130_fd_pr__res_high_po w=0.69 l=12.95

* divider switch, open while EN is low so that nothing flows in shutdown
* Its 0.2 kOhm is under 0.02% of the lower string.
xms    DSW  EN   VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* enable complement
xmo1   OFF  EN   VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo2   OFF  EN   VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* comparator, five-transistor OTA with the tap on the diode side, 1.5 uA tail
* OUT rises once the tap passes VREF. If VIN is too low for the mirror, the
* mirror cannot source and the VREF device holds OUT down, so a low supply still
* reads as locked. The whole tail is the supply current, half of what a
* symmetric OTA draws for the same transconductance. The mirror runs in weak
* inversion for headroom at 1.68 V, ss and -20 C. Large devices keep the offset
* at 1.4 mV of VIN (1 sigma, lockout bench, 30 samples, schematic).
xm1    DM   TAP  CT  VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2    OUT  VREF CT  VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm3    DM   DM   VS  VIN sky130_fd_pr__pfet_01v8 w=32 l=6 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm4    OUT  DM   VS  VIN sky130_fd_pr__pfet_01v8 w=32 l=6 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm5    CT   NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* hysteresis at the comparator output
* Once released, a copy of about a tenth of the diode current is added at OUT,
* so VIN must fall about 10 mV below the rising threshold before the lockout
* returns. It acts at once, which holds the decision through the kick that the
* waking amplifier gives VREF and NBIAS. A hysteresis resistor shorted at the
* foot of the divider reached the tap too slowly through the 78 kOhm units, and
* the comparator chattered at release. The copy is 8 um wide, because one of
* 1.28 um gave about three times its drawn ratio (narrow-width shift).
xm4h   OHS  DM   VS  VIN sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmhs   OUT  ENIB OHS VIN sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
