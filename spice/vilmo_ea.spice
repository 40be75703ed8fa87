* ---------------------------------------------------------------------------
* vilmo_ea.spice   five-transistor error amplifier with boost steering
* ---------------------------------------------------------------------------
.subckt vilmo_ea VIN VSS VREF FB PG VOUT NBIAS NBOOST

* input pair, weak inversion at 1.25 uA a side
* FB is on the diode side, so PG rises with FB.
xm1    DM   FB   TAIL VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2    PG   VREF TAIL VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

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

* fine boost, from about 1% below target, always on
* Weak-inversion pair, so its threshold at 57% of a 2 uA tail is set by gm/I.
* Tail and threshold devices are 4 um long, because their difference sets the
* boost and its spread set the spread of the wake-up time. The 12x output adds
* up to 10 uA, so PG falls quickly after a load step. It is off near balance, so
* it leaves the loop gain alone.
xmfa1  VIN  FB   FTAIL VSS sky130_fd_pr__nfet_01v8 w=10 l=2 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmfa2  FSP  VREF FTAIL VSS sky130_fd_pr__nfet_01v8 w=10 l=2 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmfa5  FTAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmfa3  FSP  FSP  VIN  VIN sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfa4  FBG  FSP  VIN  VIN sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfth  FBG  NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=9.08 l=4 ad=2.63 as=2.63 pd=18.74 ps=18.74
xmfd   FBG  FBG  VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf6   TAIL FBG  VSS  VSS sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* coarse boost, tapering from 10% to 4% below target, always on
* Strong-inversion pair, so the boost tapers over a wide range and most of the
* ramp current is gone before VOUT arrives. Its threshold at 55% of a 4 uA tail
* need not be precise. With the fine boost and the tail, the amplifier sinks
* about 29 uA from PG at 10% below target and 62 uA at 20% below (extracted,
* tt, model bench), for the wake ramp and for deep load steps. Fed from NBIAS rather than NBOOST, because the boost
* mirror's spread made the wake-up at 0.1 mA take 2.8 to 5.3 us over mismatch
* at slow_cold (VILMO Design Notes, section 16).
xmca1  VIN  FB   CTAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmca2  CSP  VREF CTAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmca5  CTAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmca3  CSP  CSP  VIN  VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmca4  CBG  CSP  VIN  VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcth  CBG  NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=17.6 l=4 ad=5.1 as=5.1 pd=35.78 ps=35.78
xmcd   CBG  CBG  VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc6   TAIL CBG  VSS  VSS sky130_fd_pr__nfet_01v8 w=10 l=1 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* overshoot detector, from about 1% above target
* Mirror image of the fine boost, with the FB side mirrored. Its excess over the
* threshold sink sets UBG, which joins TAIL here, so the mirror pulls PG up in
* proportion to the overshoot after a load release. At 2% it caught the
* light-load wake-up too late.
xmua1  USP  FB   UTAIL VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmua2  VIN  VREF UTAIL VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmua5  UTAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmua3  USP  USP  VIN  VIN sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmua4  UBG  USP  VIN  VIN sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmuth  UBG  NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.54 l=2 ad=1.32 as=1.32 pd=9.66 ps=9.66
xmud   UBG  UBG  VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu6   TAIL UBG  VSS  VSS sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* direct PG pull-up, up to about 20 uA
* Does not depend on the mirror, which serves little at 1.70 V and -20 C.
* Twice this pulled PG past its light-load level, and the undershoot that
* followed a release was slower to end.
xmu9   UPD  UBG  VSS  VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmu10  UPD  UPD  VIN  VIN sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmu11  PG   UPD  VIN  VIN sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* overshoot sink from VOUT on the same decision
* About 0.06 mA at 2% above target and 0.38 mA at 5% above (extracted, tt,
* model bench), still rising beyond.
* A sink alone is fought through Cc, but with PG pulled up at the same time the
* pass device stays off while the sink takes the overshoot away. On the
* extracted core the 0.1 mA wake-up at slow_cold took 5.16 us with 12 fingers
* and 4.70 us with 18, because the slower end of the overshoot let the
* pull-up carry PG past its level (VILMO Design Notes, section 24).
xmu7   VOUT UBG  VSS  VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=24 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends vilmo_ea
