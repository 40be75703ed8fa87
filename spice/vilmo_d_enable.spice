* ---------------------------------------------------------------------------
* vilmo_d_enable.spice   VILMO-D enable, logic rail, clock gate, reset
* ---------------------------------------------------------------------------
.subckt vilmo_d_enable VIN VSS EN VREF IBIAS CLK VOUT VDDL CLKG RSTN ENI

* ---------------------------------------------------------------------------
* Bias and VIN lockout
* ---------------------------------------------------------------------------

* input switch and diode, 1 uA
* The switch follows the EN pin, because the lockout runs on this bias.
xmsw   IBIAS EN   NBIAS VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb0   NBIAS NBIAS VSS  VSS  sky130_fd_pr__nfet_01v8 w=4    l=2    ad=1.16 as=1.16 pd=8.58 ps=8.58
xmk0   NBIAS OFF  VSS  VSS   sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi1   OFF   EN   VIN  VIN   sky130_fd_pr__pfet_01v8 w=1    l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi2   OFF   EN   VSS  VSS   sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* lockout, ENI is EN and not locked
xlock  VIN VSS EN VREF NBIAS ENI ENIB vilmo_lockout

* ---------------------------------------------------------------------------
* Logic rail
* ---------------------------------------------------------------------------

* header gate driver
* The strong pull-up cuts the header within about 2 ns of ENI falling. The weak
* pull-down lowers the 1 pF header gate over tens of ns, which spreads the
* charge of the rail over that time and bounds the inrush.
xmg1   HG    ENI  VIN  VIN   sky130_fd_pr__pfet_01v8 w=4    l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmg2   HG    ENI  VSS  VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42

* header, 300 um
* Sized for about 20 ohm at ss, so a clock edge's 2 mA moves the rail by tens
* of mV. Its leakage at L = 0.25 um stays near 10 pA/um at ff and 85 C.
xmh    VDDL  HG   VIN  VIN   sky130_fd_pr__pfet_01v8 w=10   l=0.25 ad=2.9  as=2.9  pd=20.58 ps=20.58 m=30

* rail clamp and decoupling, 5.4 pF
* The clamp follows the fast ENIB and overlaps the header's turn-off by a
* nanosecond or two, limited to its own saturation current.
xmcl   VDDL  ENIB VSS  VSS   sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcl    VDDL  VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3

* ---------------------------------------------------------------------------
* Clock gate
* ---------------------------------------------------------------------------

* NAND of CLK and ENI, CLK on the output side
* With ENI low the stack is open below CLK, so the clock moves only these
* two gates while asleep.
xmc1   CKB   CLK  VIN  VIN   sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc2   CKB   ENI  VIN  VIN   sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc3   CKB   CLK  CKS  VSS   sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc4   CKS   ENI  VSS  VSS   sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output inverter for about 300 fF of comparator clocks and tree
xmc5   CLKG  CKB  VIN  VIN   sky130_fd_pr__pfet_01v8 w=8    l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmc6   CLKG  CKB  VSS  VSS   sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------------------
* Controller reset
* ---------------------------------------------------------------------------

* release timer on the logic rail, about 40 ns at tt
* The capacitor charges from VDDL itself, so the timer cannot run ahead of the
* rail. ENIB empties it at once, so every wake-up starts the full delay.
xmt1   RC    ENIB VDDL VDDL  sky130_fd_pr__pfet_01v8 w=0.42 l=4    ad=0.12 as=0.12 pd=1.42 ps=1.42
xmt2   RC    ENIB VSS  VSS   sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xct    RC    VSS  sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* not-ready flag, high until RC passes the inverter
xmq1   NRDY  RC   VDDL VDDL  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmq2   NRDY  RC   VSS  VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* RSTN, NOR of ENIB and NRDY on the logic rail
* ENIB is a VIN-side signal, so reset falls with ENI and does not wait for the
* rail to be clamped.
xmr1   RA    ENIB VDDL VDDL  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr2   RSTN  NRDY RA   VDDL  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr3   RSTN  ENIB VSS  VSS   sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr4   RSTN  NRDY VSS  VSS   sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------------------
* VOUT discharge
* ---------------------------------------------------------------------------

* delayed switch drive
* The weak pull-up into 1 pF delays the switch by a few hundred ns, so the
* unit gate stages have turned the array off before it conducts.
xmd1   DG    ENI  VIN  VIN   sky130_fd_pr__pfet_01v8 w=0.42 l=4    ad=0.12 as=0.12 pd=1.42 ps=1.42
xmd2   DG    ENI  VSS  VSS   sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcd    DG    VSS  sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* switch and 1.5 kOhm, about 1 mA from 1.4 V
xmd    DIS   DG   VSS  VSS   sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrd    VOUT  DIS  VSS sky130_fd_pr__res_high_po w=1 l=3.45

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
cwnb   NBIAS VSS  50f
cweni  ENI   VSS  40f
cwenib ENIB  VSS  30f
cwhg   HG    VSS  30f
cwckb  CKB   VSS  5f
cwclk  CLKG  VSS  20f
cwrc   RC    VSS  5f
cwrst  RSTN  VSS  10f
cwdg   DG    VSS  10f
.ends vilmo_d_enable
