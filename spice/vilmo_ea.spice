* ---------------------------------------------------------------------------
* vilmo_ea.spice   five-transistor error amplifier with boost steering
* ---------------------------------------------------------------------------
.subckt vilmo_ea VIN VSS VREF FB PG VOUT NBIAS NBOOST ENIB

* input pair, weak inversion at 1.25 uA a side
* FB is on the diode side, so PG rises with FB. Four fingers of 10 by 1 um a
* side, as drawn. At 20 by 1 um a sample 2.5 sigma out settled 0.6% above VREF,
* where the overshoot detector already conducts, and its loop at 50 uA rang.
* Fingers 2 um long slowed the detector on FB and raised the light-load wake-up
* overshoot past 5% (VILMO Design Notes, section 38).
xm1    DM   FB   TAIL VSS sky130_fd_pr__nfet_01v8 w=10 l=1 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2    PG   VREF TAIL VSS sky130_fd_pr__nfet_01v8 w=10 l=1 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* mirror load on VIN
* L = 2 um for output resistance and matching. PG reaches VIN less one saturation
* voltage, so the pass device can be turned fully off. W = 20 um keeps the
* source-gate voltage low, so the diode-side input device holds 100 mV of
* drain-source voltage at 1.70 V and -20 C (row headroom).
xm3    DM   DM   VIN  VIN sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm4    PG   DM   VIN  VIN sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* tail, 2.5 uA from the 1 uA diode of the bias block
* Above the 2.07 to 2.29 uA that the error budget allows, because with it the
* loop bench gives about 62 deg of margin at 50 uA (row phase_margin).
xm5    TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* window tail, 2.5 uA more while the boost timer runs
* Doubles the crossover near balance during wake-up only. The output pole at the
* 0.1 mA floor of an awake domain is high enough for it, the one at 50 uA is not.
xm5w   TAIL NBOOST VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* boost steering pair, 2 uA
* One weak-inversion pair drives the fine and the coarse boost through two
* threshold sinks, which replaces a second pair and its 6 uA. Devices are
* written as the fingers that are drawn, because the threshold ratios of
* narrow fingers differ from those of one wide device by several tenths of a
* percent of VOUT. The mirror is 4 um long, so at 1.70 V and -20 C the VREF-side
* device keeps about 170 mV across it and the knees hold over the corners.
xmfa1  VIN  FB   FTAIL VSS sky130_fd_pr__nfet_01v8 w=10 l=4 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmfa2  FSP  VREF FTAIL VSS sky130_fd_pr__nfet_01v8 w=10 l=4 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmfa5  FTAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmfa3  FSP  FSP  VIN  VIN sky130_fd_pr__pfet_01v8 w=8 l=4 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* fine boost, from about 1.3% below the loop's balance
* Its knee stays within 0.38 and 2.36% below balance at 3 sigma over the
* corners (row fine_knee), so little band is left outside 1% where only the
* tail slews Cc. The 6x output adds 7 to 10 uA. A larger one left more ramp
* current at arrival and raised the 0.1 mA wake-up overshoot past 5% over
* mismatch.
* The diodes of both boosts are 2 um wide, because at 1 um the narrow-width
* shift doubled their output at slow_cold against fast_hot (VILMO Design
* Notes, section 37).
xmfa4  FBG  FSP  VIN  VIN sky130_fd_pr__pfet_01v8 w=8 l=4 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmfth  FBG  NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.44 l=4 m=2 ad=1.288 as=1.288 pd=9.46 ps=9.46
xmfd   FBG  FBG  VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmf6   TAIL FBG  VSS  VSS sky130_fd_pr__nfet_01v8 w=6 l=1 m=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* coarse boost, from about 3.5% below balance
* About 20 uA (fast_hot) to 36 uA (slow_cold) at 10% below target and 31 to
* 46 uA deeper, for the wake ramp and deep load steps (schematic sweep of FB).
xmca4  CBG  FSP  VIN  VIN sky130_fd_pr__pfet_01v8 w=8 l=4 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmcth  CBG  NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=5.4 l=4 m=2 ad=1.566 as=1.566 pd=11.38 ps=11.38
xmcd   CBG  CBG  VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc6   TAIL CBG  VSS  VSS sky130_fd_pr__nfet_01v8 w=10 l=1 m=8 ad=2.9 as=2.9 pd=20.58 ps=20.58

* boosts off while disabled or locked out
* Below the lockout threshold FB sits near VSS with NBIAS alive, and both
* boosts would pull PG against its clamp.
xmfk   FBG  ENIB VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmck   CBG  ENIB VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* overshoot detector, from about 1.4% above balance
* Mirror image of the fine boost, with the FB side mirrored. Its excess over the
* threshold sink sets UBG, which joins TAIL here. The pair stays small,
* because a larger one slowed the detector (VILMO Design Notes, section 22).
* The mirror is two interdigitated fingers of 8 by 4 um a side. It narrows the
* knee's spread, and its slower USP node lets go of PG more gently after a
* re-wake that starts above target (section 45). The tail and threshold are
* 4 um long for the same spread. The threshold sinks 1.125 uA, 12.5% above
* the half tail that the mirror gives at balance. A larger one keeps the VOUT
* sink, which starts where UBG starts, 0.3% clear of balance at 3 sigma, but
* delays the detector and slows the re-wake after a release (section 46).
xmua1  USP  FB   UTAIL VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmua2  VIN  VREF UTAIL VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmua5  UTAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmua3  USP  USP  VIN  VIN sky130_fd_pr__pfet_01v8 w=8 l=4 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmua4  UBG  USP  VIN  VIN sky130_fd_pr__pfet_01v8 w=8 l=4 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmuth  UBG  NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=4 m=2 ad=1.305 as=1.305 pd=9.58 ps=9.58
xmud   UBG  UBG  VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu6   TAIL UBG  VSS  VSS sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* detector held off while the fine boost acts
* At balance only about 0.1 uA discharges the 0.6 pF on UBG, so after an
* overshoot the pull-up stayed on for microseconds while VOUT fell below
* target. The fine boost's diode current, mirrored at half scale (1 by 1 um
* against the 2 by 1 um diode), clears UBG once VOUT is about 1% low, so the
* detector ends as the fine boost starts.
xmuk   UBG  FBG  VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* direct PG pull-up, bounded at about 5 uA
* Does not depend on the mirror, which serves little at 1.70 V and -20 C. The
* 24x input gives it a strong start, so the sink alone cannot hold VOUT a
* little above target at fast_hot, and the series device bounds it, so it does
* not carry PG past its light-load level after a release.
xmu9   UPD  UBG  UPS  VSS sky130_fd_pr__nfet_01v8 w=6 l=1 m=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmu9b  UPS  NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmu10  UPD  UPD  VIN  VIN sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmu11  PG   UPD  VIN  VIN sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* bleed of about 80 nA on UPD
* Ends the pull-up with the overshoot, where its diode alone would hold it on
* for microseconds. It is mirrored from NBIAS, because a fixed PMOS from VIN
* is strong at fast_hot and there left the sink alone to end the overshoot.
xmbn   UPB  NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbp   UPB  UPB  VIN  VIN sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmub   UPD  UPB  VIN  VIN sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* overshoot sink from VOUT on the same decision
* About 1.3 mA at 15% above target (extracted, tt, model bench).
* A sink alone is fought through Cc, but with PG pulled up at the same time the
* pass device stays off while the sink takes the overshoot away. On the
* extracted core the 0.1 mA wake-up at slow_cold took 5.16 us with 12 fingers
* and 4.70 us with 18, because the slower end of the overshoot let the
* pull-up carry PG past its level (VILMO Design Notes, section 24). A sink with
* a knee of its own, after the pull-up, made it 6.6 us at fast_hot (section 36).
xmu7   VOUT UBG  VSS  VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=24 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends vilmo_ea
