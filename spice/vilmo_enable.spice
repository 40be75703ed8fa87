* ---------------------------------------------------------------------------
* vilmo_enable.spice   enable input, PG clamp and output discharge
* ---------------------------------------------------------------------------
.subckt vilmo_enable VIN VSS ENI ENB PG VOUT

* internal enable inverter
* ENI is EN with the VIN lockout. The weak pull-up into 1 pF delays the rise of
* ENB by a few hundred ns, so the discharge switch conducts only after the clamp
* has turned the pass device off. The strong pull-down keeps the wake-up prompt.
xmi1   ENB  ENI  VIN  VIN sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi2   ENB  ENI  VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcd    ENB  VSS  sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* PG clamp, driven by ENI directly
* Pulls PG and the 40 pF of Cc up ahead of the discharge switch (row clamp_lead).
xmcl   PG   ENI  VIN  VIN sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output discharge, 1.5 kOhm
* Limits the peak to 1 mA from the 1 nF domain and takes VOUT below 35 mV well
* within 10 us (row discharge_time).
* The switch is 4 um wide, so that its resistance is small against the resistor.
xmd    DIS  ENB  VSS  VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrd    VOUT DIS  VSS sky130_fd_pr__res_high_po w=1 l=3.45

* estimated wire loads
cweni  ENI  VSS 20f
cwenb  ENB  VSS 30f
.ends vilmo_enable
