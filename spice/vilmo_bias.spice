* ---------------------------------------------------------------------------
* vilmo_bias.spice   bias mirror, boost mirror and boost timer
* ---------------------------------------------------------------------------
.subckt vilmo_bias VIN VSS IBIAS EN ENIB NBIAS NBOOST

* input switch and diode, 1 uA
* The switch opens while EN is low, so the bench source stops conducting. The
* diode is 4 um by 2 um, the unit of every mirror that follows. Kill devices are
* of minimum size, because each only sinks a diode current of 1 uA.
* The input follows the EN pin, not the internal enable, because the VIN
* lockout runs on this bias and could otherwise never release.
xmsw   IBIAS EN  NBIAS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb0   NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmk0   NBIAS OFF VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi1   OFF   EN  VIN  VIN sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi2   OFF   EN  VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* boost mirror, 1 uA onto NBOOST
* The PMOS pair is 1 um long, which keeps the PB node fast at wake-up.
xmb1   PB    NBIAS PBS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp1   PB    PB   VIN  VIN sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2   NBOOST PB  VIN  VIN sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb2   NBOOST NBOOST VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmk1   NBOOST ENIB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* boost timer
* A narrow copy of the boost mirror, about 75 nA, charges 1.4 pF. The kill device
* takes NBOOST down once TC passes its threshold, about 10 us after the
* internal enable (VILMO Design Notes, section 3). Its L of 0.5 um softens the end of the window. The reset
* follows the fast ENIB rather than the delayed ENB, so that a sleep of 0.1 us
* clears TC, and the timer starts only once the lockout has released.
xmp3   TC    PB   VIN  VIN sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xct1   TC    VSS  sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3
xmk2   TC    ENIB VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmk3   NBOOST TC  VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* mirror cut at the end of the window
* Once TC passes the inverter, the boost mirror stops drawing its 2 uA and a
* weak keeper latches TC at VIN, because nothing charges it any longer. The
* inverter is skewed to trip at 0.57 to 0.59 V, about where the kill device
* ends the window, and its long pull-up holds the crossover current of the slow
* TC edge to 0.05 to 0.5 uA over the corners (DC sweep of TC). The reset device
* overpowers the keeper.
xmt1   TCB   TC   VIN  VIN sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmt2   TCB   TC   VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmkp   TC    TCB  VIN  VIN sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms1   PBS   TCB  PBR  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* mirror cut while locked out
* Below the lockout threshold ENIB holds NBOOST and TC down, and the mirror
* would feed its 2 uA into the kill devices. A switch in series with the
* end-of-window switch, driven by RUN, the complement of ENIB, cuts the branch
* until the lockout releases.
xms2   PBR   RUN  VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr1   RUN   ENIB VIN  VIN sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr2   RUN   ENIB VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads
cwnb   NBIAS  VSS 50f
cwnbo  NBOOST VSS 30f
cwpb   PB     VSS 10f
cwtc   TC     VSS 10f
cwtcb  TCB    VSS 5f
.ends vilmo_bias
