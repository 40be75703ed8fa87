* ---------------------------------------------------------------------------
* vilmo_pass.spice   pass device, Miller capacitor and tracking nulling device
* ---------------------------------------------------------------------------
.subckt vilmo_pass VIN VSS PG VOUT NBIAS ENB

* pass device
* 250 fingers of 10 um carry 5 mA at 1.11 V source-gate voltage at ss and -20 C
* (error budget table, make budget).
* L = 0.25 um keeps the off-state leakage at 85 C near 1 pA/um.
xmp    VOUT PG  VIN  VIN  sky130_fd_pr__pfet_01v8 w=10 l=0.25 m=250 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Miller capacitor, 8 x 5.06 pF
* One unit above the least that the error budget allows, for coupling at fast_hot.
* The top plate sits on PG, because the bottom plate carries the larger substrate capacitance.
xcc1   PG CZ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcc2   PG CZ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcc3   PG CZ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcc4   PG CZ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcc5   PG CZ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcc6   PG CZ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcc7   PG CZ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcc8   PG CZ sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* nulling device, triode, on the VOUT side
* W/L of Mz against its replica diode sets Rz gm_p between 1.2 and 2.6 from 50 uA
* to 5 mA (row rz_gm). 170 fingers, fewer than the 181 that the error budget
* centres on. With 160 the 5 mA figure at slow_cold reached 3.05 over 30
* mismatch samples of the extracted stage.
* L = 0.25 um, because drain-induced barrier lowering of a 0.15 um diode made Rz
* fall only half as fast as 1/gm_p, and a longer one turns on too late in the
* wake ramp at ss and -20 C.
xmz    CZ   ZG  VOUT VOUT sky130_fd_pr__pfet_01v8 w=10 l=0.25 m=170 ad=2.9 as=2.9 pd=20.58 ps=20.58

* replica of one pass finger, 1/250 of the pass current
* The NMOS mirror is 1:1 at L = 1 um, for matching at currents down to 0.2 uA.
xmr1   RD   PG  VIN  VIN  sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmn1   RD   RD  VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2   ZG   RD  VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* floor of about 25 nA, keeps Mz biased with no pass current
xmnf   ZG   NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* gate bias of Mz, referenced to VOUT, 80 times smaller than Mz
* Mz and this diode share an n-well on VOUT, so a step on VOUT moves gate and source together.
xmr2   ZG   ZG  VOUT VOUT sky130_fd_pr__pfet_01v8 w=10 l=0.25 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* wake bypass of Mz
* Ties the inner plate to VOUT while VOUT is too low for Mz to conduct, and turns
* itself off above VIN - Vtn, so Mz takes over without a jump of the plate. Wide,
* because the two barely overlap at 1.70 V and -20 C, where the ramp current of
* the wake-up flows through it (row wake_plate).
xmw    CZ   VIN VOUT VSS  sky130_fd_pr__nfet_01v8 w=20 l=0.15 m=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* plate hold while EN is low, minimum size because it only holds the plate at rest
xmh    CZ   ENB VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends vilmo_pass
