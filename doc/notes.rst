.. ---------------------------------------------------------------------------
.. notes.rst   design failures met while building, with cause and fix
.. ---------------------------------------------------------------------------

VILMO Design Notes
==================

Each note below records a failure that a simulation showed while the regulator
was built, its cause and the fix that is now in the netlists. The figures come
from ``signoff sim`` runs of one bench at the corner named, on the schematic
unless a note names the extracted core (notes 11 to 24 belong to the second
stage, in which the core was drawn, notes 32 to 40 to the amplifier change
that followed the review of the drawn regulator, and notes 41 to 50 to the
repair that followed the review of that amplifier).

1 Wake-Up Overshoot With a Switching Boost
------------------------------------------

The first boost was one weak-inversion steering pair with a threshold at 60% of
its tail and a tail gain of 150. At 0.1 mA and tt VOUT overshot to 1.50 V and
took more than 5 us to return. The boost switched off within a few millivolts of
its threshold, while the pass device still carried about 1.5 mA of ramp current
into the 1 nF domain. VOUT then rose until the Miller path had lifted PG by the
source-gate change from 1.6 mA to 0.1 mA, about 0.2 V. The fix splits the boost
into a coarse stage that tapers from 10% to 4% below target and a fine stage of
at most 10 uA from about 2% below target, so little ramp current is left when
VOUT arrives.

2 Wake-Up Stalled Short of the Band
-----------------------------------

A strong-inversion steering pair with its threshold at 55% of the tail ended
the boost 5% below target at tt and 6% at slow_cold. The unboosted loop, with a
time constant of about 1.8 us, then needed 5.8 us (tt) and 6.8 us (slow_cold)
after EN to bring VOUT into the 1% band at 1 mA. The fine weak-inversion stage
of note 1 and a window tail of 2.5 uA, which doubles the crossover while the
boost timer runs, brought the wake-up to 2.9 us (tt) and 3.4 us (slow_cold).

3 Boost Timer Too Short
-----------------------

The timer mirror of W = 0.5 um and L = 2 um into 1 pF ended the boost 3.3 us
(fast_hot) to 4.2 us (slow_cold) after EN, against the 6 us that the wake-up
plan needs. Its current was about three times the ratio of the mirror, from the
narrow-width effect. A device of W = 0.42 um and L = 4 um into 1.4 pF now ends
the window 9.7 us (fast_hot) to 11 us (slow_cold) after EN.

4 Nulling Resistance Not Tracking 1/gm_p
----------------------------------------

With Mz and its replica diode at L = 0.15 um, Rz gm_p rose from 1.5 at 50 uA to
5.1 at 5 mA. Drain-induced barrier lowering in the diode, whose drain sits at
its gate, made Rz fall only half as fast as 1/gm_p. At L = 0.35 um the ratio was
flat within 2.4 times over load and corner, but see note 5. At L = 0.25 um with
160 fingers of Mz, the budget bench gives 1.37 to 2.80 at every load and corner.

5 Inner Plate Left Behind in the Wake Ramp
------------------------------------------

At slow_cold and 1.70 V the inner plate of Cc lagged VOUT by 210 mV during the
ramp with a 5 um wake bypass and Mz at L = 0.35 um. The bypass turns off at
VIN less its threshold with body effect, and Mz turns on only at its own
threshold, and at 1.70 V and -20 C these barely overlap. A 20 um bypass and Mz
at L = 0.25 um bring the gap to 82 mV, which the project row wake_plate holds.

6 Loop Gain Above Unity at 100 MHz
----------------------------------

Plain voltage injection at FB gave a loop gain magnitude rising back to 1.4 at
100 MHz at 50 uA, because the amplifier's input capacitance loads the 57 kOhm source impedance of
the divider. The loop bench now combines a voltage and a current injection at
the same point, which near crossover agrees with voltage injection alone.

7 VOUT Pulled Below VSS by the Bench Load
-----------------------------------------

An ideal current sink of 0.1 mA turned on with EN pulled VOUT to -0.15 V before
the pass device conducted. The bench load now has the compliance of a real
current sink, fading out below about 100 mV.

8 Window Tail of 5 uA
---------------------

A window tail of 5 uA, three times the nominal crossover near balance, shortened
the wake-up at 1 mA to 2.1 us (fast_hot). It also raised the worst error of the
duty cycle at fast_hot to 3.05%, in the settled window after the step inside the
boost window at 0.1 mA, and the undershoot at fast_hot to 335 mV. The window
tail stays at 2.5 uA.

9 Discharge Switch Ahead of the PG Clamp
----------------------------------------

When EN fell, ENB passed 0.6 V after 26 ns at tt, while the clamp needed 145 ns
(tt) to 266 ns (slow_cold) to bring the pass device below 0.45 V of source-gate
voltage, because it must also move the charge of Cc. The discharge switch then
conducted while the pass device still did. The inverter's pull-up is now 4 um
long into 1 pF, which puts ENB 97 ns (fast_hot) to 266 ns (slow_cold) behind the
pass turn-off. The project row clamp_lead holds this order.

10 Coarse Boost Tried Further Out and Narrower
----------------------------------------------

Two changes to the coarse stage made the wake-up slower. A steering pair of
W = 1 um and L = 4 um lost its tail headroom at slow_cold, because its gates
need a large gate-source voltage while FB is still near 0 V, so VOUT was only at
0.59 V 2.5 us after EN. Moving the coarse threshold from 55% to 60% of its tail
left more of the ramp to the fine stage and lengthened the wake-up at 1 mA from
2.9 to 3.4 us (tt) and from 3.4 to 4.0 us (slow_cold). The pair is W = 2 um and
L = 2 um, with its threshold at 55%.

11 Load-Following Tail Squeezed by Its Bound
--------------------------------------------

A tail of 1/500 of the pass current, mirrored from the replica and bounded by a
series device from NBIAS of 40 um by 2 um, gave 3.0 uA at 5 mA instead of
10 uA at tt. The mirror output and the bound shared about 50 mV, so both ran
in triode. The 0.1 to 5 mA undershoot grew from 279 to 365 mV (step bench, tt,
schematic), because the wider mirror added to the load on DM and the tail did
not help. A bound with enough headroom needs a bias above NBIAS or a second
replica on the PMOS side. The amplifier now keeps its fixed tail and gets its
large-signal drive from steering stages that are off near balance (the fine
boost, always on, and an overshoot detector). Its bias no longer depends on the
pass current, so the second operating point of finding 16 cannot form, and the
start-up bench shows it.

12 Release Overshoot Held by Cc
-------------------------------

With the overshoot detector feeding only TAIL, VOUT did not settle within 6 us
of the 5 to 0.1 mA release at tt. A sink on VOUT driven by the same detector
then held VOUT near 1.43 V for about 5 us. The mirror pushed 3.7 uA into PG, and
Cc took all of it while VOUT fell at 0.1 V/us, so PG stayed near 1.0 V and the
pass device supplied the sink. The detector now also drives a PMOS pull-up on
PG that does not pass through the mirror, and the sink acts on the same
decision.

13 PG Pulled Past Its Light-Load Level
--------------------------------------

A direct pull-up of about 40 uA lifted PG 0.12 V beyond its 0.1 mA level after
the release, and the undershoot that followed was slow to end, 4.1 us (tt) to
4.2 us (slow_cold) after the edge. Half the pull-up gave 3.0 us at tt. Doubling
the fine boost to 20 uA shortened the slow_cold figure only from 4.23 to 4.08 us
and added ramp current to the light-load wake-up, so it was taken back.

14 Light-Load Wake-Up Overshoot
-------------------------------

With the detector at 2% above target the 0.1 mA wake-up overshot by 4.0%
(tt), 3.3% (slow_cold) and 4.7% (fast_hot), and 30 mismatch samples at fast_hot
reached 5.8%. The ramp arrives at about 1.6 V/us with 1.5 mA in the pass
device, and a weak-inversion detector needs several tens of millivolts beyond
its threshold before UBG rises. A faster detector (twice the tail, shorter
mirror) and a stronger sink did not change the peak. Ending the ramp earlier
with a smaller coarse boost (two units instead of three) cut the overshoot by
0.7% but lengthened the wake-up at 0.1 mA to 4.5 to 4.7 us. The detector now
starts about 1% above target and the fine boost is back at 10 uA: 3.1% (tt),
2.4% (slow_cold) and 3.7% (fast_hot), 4.9% at most over 30 samples at fast_hot.

15 Inner Plate Gap at the Faster Ramp
-------------------------------------

After the amplifier changes the plate gap of the 0.1 mA wake-up at slow_cold
reached 100.6 mV, above the 100 mV of row wake_plate, because the ramp current
through the wake bypass rose. The bypass is now two 20 um fingers: 76 mV.

16 Wake-Up Time Spread by the Boost Mirror
------------------------------------------

Over 30 mismatch samples at slow_cold the 0.1 mA wake-up took 2.8 to 5.3 us.
The slow samples slewed PG and ramped VOUT at about half the rate of the fast
ones, so the coarse boost current spread by about a factor of two. That current
is the difference between the coarse tail on NBOOST and the threshold sink on
NBIAS, two mirrors of separate diodes. Larger mirror devices inside the coarse
stage (a 2 um by 2 um diode) left the spread unchanged, and larger pairs and
mirrors in the fine stage slowed it. The coarse tail now comes from NBIAS, like
its threshold sink, and both are 4 um long. With two output units instead of
three the ramp rate stays as before: 2.7 to 4.5 us at slow_cold, 3.8% nominal
overshoot, and a plate gap of 75 mV once the wake bypass was doubled again.

17 Re-Wake Held Off by the Slow ENB
-----------------------------------

With the timer capacitor reset through the delayed ENB, a sleep of 0.3 us
discharged TC only from 0.93 to 0.63 V, so NBOOST stayed off on the re-wake,
which took 6.07 us at 1 mA and tt (schematic, before the lockout was added). The
reset and the NBOOST kill now follow ENIB, the fast complement of the internal
enable, and ENB keeps its delay only for the discharge switch and the plate
hold.

18 Lockout Comparator Reading a Low Supply as Good
--------------------------------------------------

A five-transistor comparator with VREF on its diode side lost its mirror
headroom below about 1.5 V of VIN. Its tail then pulled the output down until
the tap-side device conducted, and the output read good from about 0.6 V of VIN,
so on a 10 us supply ramp at tt VOUT followed VIN to 1.48 V. The comparator is
now a symmetric OTA whose output swings to VSS, so the larger of its two input
currents always wins, and an inverter skewed towards locked follows it.

19 Lockout Tail Node Floating in Sleep
--------------------------------------

While EN was low the tap floated to VIN and the comparator's tail node rose to
1.42 V behind it. After EN rose the internal enable came 0.45 us late at tt,
and at slow_cold the falling tail node pulled the tap 33 mV below VREF through
the gate capacitance. The tail node is now held at VSS in sleep, with the
mirror supply cut so that nothing flows, and the internal enable follows EN
within about 0.11 us at slow_cold.

20 Lockout Thresholds Set by Mirror Headroom
--------------------------------------------

A strong-inversion comparator mirror of W = 8 um and L = 8 um needed 1.26 V of
source-gate voltage, which left the input device 70 mV of drain-source voltage
at 1.69 V. The rising threshold moved to 1.699 V at tt and the hysteresis
spread from 6.8 to 9.8 mV over the corners. Weak-inversion mirrors of
W = 32 um and L = 6 um give 1.6864 to 1.6876 V at every corner and temperature.
A small capacitor on the comparator output and the skewed inverter keep LOCK
high below about 1.3 V at -20 C, where the bench bias is weak and the output
would otherwise float up with VIN.

21 Timer Left Undecided in the Loop Bench
-----------------------------------------

The operating point of the loop bench could leave the timer capacitor part way
(TC at 0.59 to 0.69 V in 6 of 30 samples at slow_cold), with NBOOST at 0.64 V,
so the window tail was on during the AC sweep and the phase margin at 50 uA
read as low as 51 deg. The bench now ties TC to VIN through 1 MOhm, as it is
long after a wake-up, and refuses an operating point with NBOOST above 0.1 V.
Over 30 samples the margin at 50 uA is then 56 to 66 deg at the three corners.

22 Larger Overshoot Detector Too Slow
-------------------------------------

Giving the overshoot detector the fine boost's large pair and 4 um long tail
and threshold devices, to keep its knee away from balance under mismatch,
slowed it: the 0.1 mA wake-up at slow_cold took 5.4 us and the settling after
a release at tt rose from 2.0 to 3.5 us. The detector keeps its smaller
devices. With them the phase margin at 50 uA stays at 56 deg or more over 30
samples at each corner (row phase_margin_mismatch).

23 Supply Ramp Tracked Through Cc
---------------------------------

On a 100 us supply ramp at fast_hot VIN keeps rising at 19.5 mV/us for 13 us
after it passes 1.70 V. PG must rise with it, which takes about 0.8 uA into Cc,
and the pair gives that only with an error that the overshoot detector catches
at 1.2% above target, so VOUT returns within 1% only when the ramp stops
(13.06 us against the 5 us of row ramp_time). Three feed-forwards were tried,
each a PMOS diode that charges a MIM capacitor to VSS and a mirror of it into PG
(schematic runs of the ramp bench). A 2 pF capacitor with a gain of 20 left the
figure at 13.0 us. A gain of 30 gave 1.74 us at fast_hot and 1.38 us at tt, but
it slowed the 10 us ramp from 1.97 to 4.63 us at fast_hot, because the
injection grows with the ramp rate and fights the wake-up. It also depended on
the widths of the diode and its mirror (a 1 um diode against 10 um fingers gave
a gain near 7.5 instead of 30, from the narrow-width threshold shift). A 2.6 pF
capacitor with a gain of 24 and equal fingers overshot the need: 18.7 us at
fast_hot on the 100 us ramp and 5.4 us on the 10 us ramp. The injection that
fits one ramp rate misses the other, so none was kept, and the row stands in
signoff/pending with its best figure.

24 Light-Load Wake-Up Slower on the Extracted Core
--------------------------------------------------

The first full run on the extracted core gave 5.16 us for the 0.1 mA wake-up at
slow_cold, against 3.03 us on the schematic. The overshoot was the same (3.8%),
but the detector's pull-up then carried PG 38 mV past its light-load level and
VOUT fell 1.5% below its final value, from where the loop recovered slowly. A
sink of six fingers made it 5.47 us, eighteen 4.70 us and twenty-four 3.35 us
(4.80 us at most over 30 samples), because a faster end of the overshoot stops
the pull-up earlier. The sink has 24 fingers, and the ground current at tt is
unchanged at 34.6 uA.

25 Model Fitted All at Once
---------------------------

The first fit of the amplifier took its thirteen parameters from the two swept
curves (window off and on) in one least-squares run. It met the residual bound
but landed on a tail of 0.1 uA, a mirror voltage of 2.07 V and a gain at balance
38% too high, because a small tail with a narrow linear range and a wide boost
describe the same curve. The tail and the window tail are now taken from the
step in supply current between the two curves (they are the same device), the
linear range from the slopes at balance, and only the boosts are fitted, kept
outside the linear region around balance. At tt the gain at balance is then
within 3% and the large-signal current within 2.3% from 50 to 200 mV of error.

26 Model Waking Ahead of the Transistors
----------------------------------------

With the bias taken as present from the EN edge on, the model's 1 mA wake-up
took 1.73 us at tt against 2.56 us for the transistors, and its VOUT rose about
0.8 us early. In the transistors NBIAS comes up only as the 1 uA input charges
the gates of every tail it feeds, about 0.6 V in 0.8 us, and PG stays at VIN
until then. The model now has an NBIAS node with that load, measured from the
time NBIAS takes to reach 90% with the amplifier attached (1.31 pF at tt), and
the 1 mA wake-up on the model takes 2.51 us at tt and 2.30 us at slow_cold
against 2.56 and 2.37 us for the transistors (model bench, signoff sim).

27 Model Overshoot Short of the Transistors
-------------------------------------------

With the overshoot detector's pull-up and sink drawn as tanh steps that followed
the boosts' lag of 83 ns, the model's overshoot on the 5 to 0.1 mA edge was
142 mV at tt against 190 mV for the transistors. The swept currents of the
detector rise as ramps from about 1.2% above target, not as steps, and a step
of FB upward shows that the detector answers in 289 ns at tt, far slower than
the boosts. Both are now fitted (ramps with a 3 mV corner, and a lag of their
own), and the model's overshoot is 152 mV at tt, 142 mV at slow_cold and 166 mV
at fast_hot against 190, 178 and 204 mV (model bench, signoff sim). The rest is
left in the mirror and the detector's own nodes, which the model does not have.

28 Singular Matrix at the Model's Operating Point
-------------------------------------------------

At fast_hot the model's first Newton step of the operating point met a
singular matrix at PG and ENB, and ngspice recovered by gmin stepping. Which
card hit it changed with the last digits of the parameters, so the model decks
now start the operating point from gmin stepping (.options noopiter), and every
internal node of the model has a leak of 1 nS.

29 Model Record Stopped on a Short Sleep
----------------------------------------

The first records at slow_cold stopped with a time step too small in the
first deck, where a sleep of 0.12 us was followed by a wake-up at 3.4 mA. The
clamp had pulled PG up during the sleep, and with the pass device off the
model's plate conductance (gm_p/k_rz) was zero, so the inner plate rode
0.7 V above VOUT. As PG came down again, gm_p and the plate conductance rose
together and the plate snapped to VOUT faster than the solver could follow.
In the transistors Mz still conducts on the floor current of its diode, about
15.7 kOhm at slow_cold with the pass device off (pass stage AC bench). The
model now has that floor, and the 1,000 cycles at slow_cold run with no
failure.

30 Planted Fault Stopping the Model Bench
-----------------------------------------

In the first whole run with the bias diode fault (ten times too wide), the
model bench stopped at every corner, because the fit of the amplifier left
0.74 uA at 150 mV above target against its bound of 0.66 uA, so model_wake
gave no figure and the fault counted as not caught. The detector's currents
bend over gradually towards their top, which a ramp with the same 3 mV corner
at both ends could not follow. The top corner of the detector ramps is now a
fifth of the ramp. The faulty amplifier then fits within 0.22 uA, and the
model's wake-up under the fault takes 15.8 us at tt, 13.8 us at slow_cold and
16.1 us at fast_hot, against 2.50, 2.30 and 2.80 us without it (model bench,
signoff sim). The healthy fit also improved, from 0.87 to 0.49 uA RMS at tt.

31 Load Regulation Sweep Falling Back to a Transient Operating Point
--------------------------------------------------------------------

The first DC sweep of the load on the extracted core failed Newton at every
point at slow_cold (-20 and 27 C), and about a quarter of the points fell back
to a transient operating point up to 0.5 mV off. A larger abstol did not cure
it. The floating nets of the extracted pass stage leave the matrix badly
conditioned, so the regulation bench puts 10 GOhm from every node to ground
(.options rshunt), which moves the figure by 0.015 to 0.03 mV. The run of
13dce08 notes no transient fallback on this bench, while it still does on the
psrr, rzgm and loop benches.

32 Knees Moved by the Drawn Fingers
-----------------------------------

The first extraction of the merged boost stage put the fine knee at -0.55% and
the detector knee at +0.36% of VOUT (knees bench, tt), against -1.09% and
+0.96% on the schematic. The schematic held each threshold sink and tail as
one wide device, while the layout draws them as two fingers of half the width,
and at widths of 4 to 8 um the kit's narrow-width terms shift the ratio of two
sinks by a few percent, which is several tenths of a percent of VOUT at the
knee. The schematic now writes these devices as the drawn fingers (w and m=2),
and the knees of schematic and extracted core agree within 0.02% at tt.

33 Boost Pair Out of Headroom at slow_cold
------------------------------------------

With the boost mirror at W = 8 um and L = 8 um and the pair at L = 2 um, the
VREF-side device of the pair had 60 mV of drain-source voltage at slow_cold
(FSP 0.387 V, FTAIL 0.327 V, operating point), so it left weak-inversion
saturation and the fine knee moved from -1.56% (tt) to -2.09%. A mirror of
W/L = 2 (two fingers of 8 by 4 um) and a pair 4 um long raise that voltage to
about 170 mV, and the fine knee then holds within 0.05% over the three corners
(schematic sweep of FB).

34 Light-Load Wake-Up Overshoot With the Fine Knee at -1%
---------------------------------------------------------

Bringing the fine knee in to about -1% and taking the coarse boost from the
same weak-inversion pair left more ramp current when VOUT arrived. With a
coarse output of five fingers (about 55 uA deep) the 0.1 mA wake-up
overshot by 6.1% at slow_cold and 5.2% at tt (schematic), against the 5% of
row wake_overshoot. Three coarse fingers, the coarse knee moved out to about
-3.5%, and a fine output of 6x instead of 12x bring it to 4.1% at slow_cold
on the extracted core, 4.9% at most over 30 samples.

35 Bleed From VIN Left the Sink Alone at fast_hot
-------------------------------------------------

A PMOS bleed from VIN to UPD with its gate on VSS (0.42 by 20 um), meant to end
the pull-up with the overshoot, made the 0.1 mA wake-up at fast_hot take 5.5 us
(schematic). That device is strong at ff and 85 C, so it took most of the
pull-up's drive at small overshoots, and the VOUT sink alone then held VOUT
near the detector's knee, about 1.4% above target, while PG rose through Cc at
less than 1 uA. The bleed is now about 80 nA mirrored from NBIAS, and the
pull-up's input is 24 times the detector diode, bounded by a series device
from NBIAS, so it starts strongly and cannot grow past about 5 uA.

36 Pull-Up Held On by the Slow Detector Node
--------------------------------------------

On the extracted core the 0.1 mA wake-up missed 5 us at slow_cold (5.22 us),
and 30 mismatch samples reached 6.48 us. After the overshoot UBG stayed above
0.5 V for about 0.8 us while VOUT was already back at target, because at
balance only the few tenths of a microampere by which the threshold sink
exceeds the mirror discharge the 0.4 pF of the sink's gate. The pull-up kept
lifting PG, and VOUT settled 1.1% low, just outside the band, from where the
fine boost recovers slowly. Three changes were tried (wake bench, extracted
core, 30 samples at each corner):

- pull-up bound of 10 uA: 6.48 us at most, 30 of 180 samples over 5 us;
- pull-up bound of 5 uA: 5.48 us at most (fast_hot), 5 of 180 samples over;
- detector tail of 3 uA with its threshold scaled: 5.53 us at most
  (slow_cold), 4 samples over, and the detector knee reached 2.74% at 3 sigma.

The bound of 5 uA is kept. A sink driven from a node of its own, with its
knee after the pull-up, made the 0.1 mA wake-up at fast_hot take 6.6 us, so
the sink stays on UBG. A device that clears UBG with the fine boost's diode
current ends the detector once VOUT is 1% low. With the boost diodes of note 37
the 0.1 mA wake-up met 5 us over 30 samples at each corner (4.95 us at most),
but the input pair of note 38 raised the light-load overshoot, and rows
wake_mismatch, wake_overshoot and wake_overshoot_mismatch stand in
signoff/pending with their figures from the run named in the README.

37 Boost Output Spread by Narrow Diodes
---------------------------------------

With the fine and coarse diodes at W = 1 um, the deep coarse current was
43 uA at slow_cold and 22 uA at fast_hot (schematic sweep of FB), because the
narrow-width threshold shift of the diode against its 10 um output fingers
changes the mirror ratio with corner. The light-load wake-up overshoot at
slow_cold and the ramp rate at fast_hot then pulled the boost size in
opposite directions, and 5 of 180 samples of the 0.1 mA wake-up at fast_hot
took 5.4 to 5.5 us with a ramp of 0.7 V/us. Diodes of 2 um bring the ratio of
the two corners from 2.0 to 1.5. With eight coarse and two fine output fingers
the wake-up at 1 mA takes 3.1 us at most over the corners (extracted core).

38 Loop Ringing Where the Input Pair's Offset Meets the Detector
----------------------------------------------------------------

Over 30 samples the loop at 50 uA had one sample (23) with a phase margin of
-21 deg (slow_cold), -12 deg (tt) and -3 deg (fast_hot), with a DC gain
13 dB above the others. The knees bench, once it took the knees from the FB at
which the held PG current changes sign rather than from VREF, showed why. The
amplifier of that sample settled 0.52 to 0.62% above VREF, while its detector
knee stood about 0.8% above VREF, so the overshoot sink and pull-up conducted
at the loop's own operating point and added their gain to it. Moving the
detector knee out alone left the same sample at -13 deg at tt. An input pair of
four fingers of 10 by 2 um a side, four times the area at the same W/L, gave
58.4 deg at least over the 30 samples at each corner (loop bench, extracted
core), but the larger gate load on FB slowed the detector, and the 0.1 mA
wake-up overshoot over mismatch rose from 4.81% to 6.08% (41 of 180 samples
at slow_cold over 5%). The pair is now four fingers of 10 by 1 um, twice the
former area, which keeps every sample's margin above 45 deg (row
phase_margin_mismatch) and leaves the overshoot at 5.79% (signoff/pending).

39 Open-Loop Operating Point of the Budget Bench
------------------------------------------------

With the new amplifier the open-loop operating point of the budget bench
failed gmin and source stepping at tt and 1 mA, and the transient fallback
settled with VOUT at 1.797 V, so the bench stopped. Added guesses for VOUT, FB
and PG alone moved the failure to 5 mA, then to slow_cold and 50 uA. The
timer now is tied to VIN through 1 MOhm, as in the loop bench, and the steering
nodes and the timer latch get guesses at their resting state, and the
operating point then converges directly at every load and corner.

40 Planted Bias Fault Without a Model Figure
--------------------------------------------

With the new amplifier the planted bias-diode fault (a tenfold diode) was not
caught, because the model bench gave no figure. First the amplifier fit of the
faulty block ran past 2,000, and then 10,000, evaluations with its residual
already settled (worst 0.32 uA of 4.7 uA), because the default tolerance of
1e-8 kept it crawling. With a tolerance of 1e-6 it stops after 27 evaluations
at the same residual. The fitted model then woke too slowly to settle within
the 22 us record of the wake bench, and the measurement refused it. The
model's wake-up now runs for 62 us, and under the fault it takes 22.3 to
24.1 us, which row model_wake catches.

41 Model Card Differing in Its Sixth Digit After the Deck Move
---------------------------------------------------------------

Once the block benches of the model bench became plain decks, the tt card
differed from the one before in one parameter (e_coarse_lo, 0.0481317 against
0.0481318). The decks write some numbers differently (0.85 and 0.8500 in the PG
sweep, {1u + 100n} and 1.1e-06 in the FB step), and ngspice converts them into
values a last bit apart, which moved the Newton solutions within their
tolerance. With the old numbers put back in a copy the records came out
byte-identical. The cards at slow_cold and fast_hot are identical, and no fix
is needed.

42 Block Record Not Written
---------------------------

In ``wrdata block_pass_$level.txt`` ngspice read the variable name as
level.txt, so the pass stage deck wrote no record and the model bench stopped.
The deck writes ``block_pass_{$level}.txt``.

43 Copied Deck Giving Other Figures Outside signoff
---------------------------------------------------

A block deck rerun by hand with plain ngspice gave figures and record digits
that differed from the bench's own run, because signoff's start-up file sets
ngbehavior=hsa and numdgt=10. A deck is rerun by hand with
SPICE_USERINIT_DIR set to the run's spice/ folder.

44 Light-Load Wake-Up Overshoot From the Lag of FB
--------------------------------------------------

With the amplifier of commit 280f63b the 0.1 mA wake-up overshot by 5.01% at
slow_cold and by up to 5.79% over 30 samples, and five samples at fast_hot took
more than 5 us. FB sees about 57 kOhm of divider and the gates of the input,
steering and detector pairs, so on the wake ramp it lagged VOUT by about 2% of
VOUT, the boosts ran on past the target and the detector saw the overshoot
late. A MIM capacitor across the upper string of the divider removes the lag.
At 20 by 20 um (about 0.8 pF) the worst sample overshot by 4.85% and woke in
4.71 us, and the worst re-wake over mismatch took 4.68 us (wake and rewake
benches, extracted core, 30 samples at each corner, commit 920ab11). At 25 by
25 um the boosts ended early and a slow_cold sample took 5.02 us. Phase margin
and gain margin at 50 uA to 5 mA moved by less than 1 deg and 2 dB.

45 Re-Wake After a Release Slowed by the Feed-Forward Capacitor
---------------------------------------------------------------

With the capacitor of note 44 the re-wake at 0.1 mA that follows EN falling
20 ns after a 5 to 0.1 mA release took 5.38 us at slow_cold, against 5.18 us
before. The re-wake starts with VOUT about 9% high and PG at VIN, VOUT falls
only at the load's 0.1 V/us, the boosts pull PG down once VOUT is below target,
and the dip and the small overshoot after it are left to the linear loop, whose
time constant is about 2 us. Five changes of the overshoot detector were
tried (rewake_release bench at slow_cold, wake bench at fast_hot and 0.1 mA
over 11 samples, extracted core):

- pair and mirror of twice the area: 5.17 us, but the 0.1 mA wake-up over
  30 samples overshot by 5.002% at fast_hot;
- detector diode of 1 by 4 um, so that the VOUT sink is four times stronger at
  the same UBG current: 4.55 us, but the 0.1 mA wake-up at fast_hot took
  4.89 us and the wake-up with a late 5 mA release 6.83 us, because the sink
  pulled VOUT below the band; at 1 by 2 um the fast_hot wake-up took 5.32 us;
- detector output to the tail of 48 times its diode: 5.38 us and slower
  wake-ups at every corner;
- the pair alone doubled: 5.44 us;
- the mirror alone at 8, 12, 16 and 24 um by 4 um a side: 5.22, 5.19, 5.12
  and 4.97 us, with the 11-sample overshoot at fast_hot at 4.84, 4.72, 4.74
  and 5.10%.

The larger mirror loads USP, so the detector lets go of PG more slowly once
VOUT falls back through its knee, and the dip after the re-wake is smaller. The
mirror is two interdigitated fingers of 8 by 4 um a side, the largest that
keeps the light-load overshoot well inside 5%.

46 VOUT Sink Conducting at Balance
----------------------------------

The knees bench, once it took the sink's knee too, showed that the sink of
24 fingers on UBG draws 0.25 uA from VOUT where UBG starts, about 0.17% of VOUT
inside the detector's own knee. Over 30 samples its inner edge at 3 sigma was
0.12% at slow_cold, and one sample drew 1.1 uA at balance. That sample first
stopped the knees bench, whose knee finder refused a stage that conducts at
balance, and so took the fine, coarse and detector rows of the sample with it.
The finder now walks back across balance to where the current falls below
0.25 uA and reports that knee with the opposite sign. With the mirror of
note 45 the detector knee spreads by 0.22 to 0.23% (1 sigma) against 0.29 to
0.35% before, so the whole stage can move out, and three thresholds were tried
(knees, wake_release and rewake_release benches, extracted core):

- threshold sink of 4.6 um a finger: the sink's inner edge 0.36% at
  slow_cold and the detector's far edge 2.91% at fast_hot, both met, but the
  later detector slowed the re-wake after a release at slow_cold from 5.13 to
  5.26 us and the wake-up with a late 5 mA release at fast_hot from 4.82 to
  5.16 us, both worse than with the amplifier of commit 280f63b;
- 4.55 um: the re-wake after a release took 5.21 us;
- 4.65 um: the detector's far edge reached 3.07% at fast_hot.

The release rows must end no worse than with the amplifier of commit 280f63b,
so the threshold stays at 4.5 um, and sink_knee and detector_knee stand in
signoff/pending with their figures.

47 Lockout Release Late on a Fast Supply Ramp
---------------------------------------------

A first cut of the quieter lockout kept the symmetric comparator with its tail
at 1 uA and used divider units of 104 kOhm. On the 10 us supply ramp at
slow_cold, ramp_time rose from 3.02 to 5.77 us. VIN ends at 1.70 V there, only
13 mV above the rising threshold. The substrate capacitance of the longer
string held the tap 1.4 us behind VIN, and the comparator output then took
1.4 us to slew with about 8 mV of overdrive. The comparator is now a
five-transistor amplifier whose whole 1.5 uA tail is its supply current, and
its output rests near the tail node rather than at VSS. The divider has units
of 78 kOhm and 0.69 um width, with about a third of the substrate capacitance
a unit. ramp_time on the 10 us ramp is then 2.48, 3.17 and 2.31 us at tt,
slow_cold and fast_hot (ramp bench, commit 544db95).

48 Lockout Chatter at Release
-----------------------------

With the hysteresis resistor shorted at the foot of the 78 or 104 kOhm string,
the faster comparator toggled ENI up to 35 times over 4 us at release, and the
lockout bench read the hysteresis as about 0 mV. When ENI rises, the waking
amplifier pulls the tap 2.8 mV below VREF within 30 ns and lifts NBIAS by about
8 mV, while the comparator output still sits at the trip point of the lock
flag, and the resistor step needed about a microsecond to reach the tap through
the string. Halving NBIAS while locked cut the locked current to 10.7 uA, but
the tail then stepped at release and the output oscillated for 4 us. The
hysteresis now acts at the comparator output: while released, ENIB switches a
PMOS copy of about a tenth of the diode current onto OUT. Copies 1.28 and
0.42 um wide gave three times their drawn ratio and 7 mV, from the
narrow-width shift, so the copy is 8 by 16 um. The hysteresis is 8.3 to
11.7 mV over the corners, both temperatures and 180 samples, with no chatter
(lockout bench, commit 544db95).

49 Comparator Offset at a Smaller Symmetric Tail
------------------------------------------------

With the symmetric comparator's tail cut from 3.3 to 1.1 uA, the threshold
sigma over 30 samples rose from 1.80 to 2.03 mV of VIN and left 0.6 mV of
margin on lockout_rise and lockout_fall at tt, because the NMOS mirror moved
towards moderate inversion. The five-transistor comparator has no second
mirror and gives 1.42 mV (lockout bench, commit 544db95).

50 EN Rising Below the Lockout Threshold
----------------------------------------

While EN is low the lockout divider's switch is open and the tap floats to VIN.
When EN rises the comparator reads a good supply until the tap settles, so a
VIN below the falling threshold gives a brief wake-up before the lockout
returns. With the iq bench's fixture at a lowered supply (tt, schematic
lockout, extracted core) VOUT peaked at 0.4 mV, 1.6 mV and 0.24 V at 1.60,
1.65 and 1.675 V with the lockout of commit 280f63b, and peaks at 10.5 mV,
0.12 V and 1.43 V with the present one, because the larger string settles more
slowly. Between the two thresholds both stay released, as the hysteresis
intends. No row covers this case, and it stands in signoff/pending as
lockout_en_glitch. A fix needs the tap valid at the EN edge without delaying an
ordinary wake-up.

51 VILMO-D Search After the Wake Ramp
-------------------------------------

The wake ramp ends when VOUT first passes the target, with up to 15 coarse
units on. At ff this leaves VOUT about 150 mV high, and a 0.1 mA load takes
1.5 us to bring it back. The search then started at eight coarse units, and
its first upward step with a kick of two strides (sixteen units) lifted VOUT
by 160 mV again, so the loop model's wake-up at ff and 0.1 mA took 3.9 us
against its 3 us. Lowering the wake ceiling to 11 to 13 units did not help
(3.6 to 3.7 us). The search now starts at four coarse units, and the loop
model gives 2.85 us at ff and 0.1 mA and 2.51 us at ss and 1 mA, the two
worst cases (loop model bench, ss, tt and ff unit currents). Two and three
units wake the light load faster but leave 1 mA at ss too slow (3.2 and
3.4 us).

52 VILMO-D Divider Taps and Comparator Kick
-------------------------------------------

The first whole-loop run (d_wake, tt, schematic, RTL controller) swung VOUT by
150 mV with a period near 1.5 us. The comparator inputs load each divider tap
with about 0.27 pF, and on the 4.7 kOhm units of the string a tap settled from
a VOUT step in 218 ns, eleven clock periods against the two samples of delay
the loop model assumes. A capacitor from VOUT to each tap now sets the same
ratio capacitively, and a tap settles in 38 ns (d_divider, tt).

A single 2 pF capacitor on the upper tap was tried first. It made that tap
far stiffer than VREF, which carries three comparator inputs behind 10 kOhm,
and the clock edge kicked VREF up by 47 mV against 6 mV on the tap, so the
far-below comparator fired with VOUT 1.1% above its threshold and the search
jumped sixteen coarse units up (d_wake, tt, 0.1 mA). Each tap now has its own
0.66 pF, and VREF has 1.9 pF to VSS inside the top cell, three times a tap,
so both inputs of every comparator are kicked alike.

53 d_cosim Port Width
---------------------

In ngspice 45, d_cosim with Icarus holds the simulation or leaves the outputs
unset when a Verilog port is wider than 32 bits, and it loads one VVP
simulation only once in a process, so a second d_cosim instance of any VVP
reports "This VVP simulation has already run and can not be reused" and
gets no ports. The controller's wrapper for d_cosim therefore passes the 79
unit drives in three ports of 32, 32 and 15 bits, which d_cosim joins into
the one output vector of a single instance. Verilator through vlnggen was
tried as well, and its shim takes ports of at most 64 bits.

54 VILMO-D Wake-Up Into a Heavy Load
------------------------------------

The wake ramp stops at 15 coarse units to hold the inrush near 10 mA, and it
handed over to the search only once VOUT passed the target. At tt those units
carry about 5.4 mA with VOUT near 0 V, so a 5 mA load held VOUT at 0.07 V for
the whole run and the ramp never ended (d_steady, tt, 5 mA: -95% error, and
-97% at 1.70 V and -20 C). After 24 cycles at the ceiling the ramp now goes on
by one coarse unit every second cycle, so the array carries little more than
the load, and when VOUT arrives the search starts at one coarse unit from the
code reached instead of from 0. The loop model wakes at 5 mA in 2.05 us at ss
with a peak of 7.5 mA, the light loads are unchanged, and d_steady at tt holds
0.19% at most at 5 mA.

55 Gate-Level Simulation Time
-----------------------------

The synthesised controller on the kit's cell transistors dominates the
gate-level benches. Alone, 0.5 us of clocked operation took 376 s with the
default Sparse solver, 149 s with KLU and 109 s with KLU and device bypass
(netlist of commit f829563, 660 cells, 4834 transistors, tt, one thread). Most
of the rest is device evaluation, about 2 to 3 us per BSIM4 instance and
iteration, with 40 to 50 time points and about six Newton iterations a cycle.
Looser tolerances (chgtol 1e-13, trtol 50) left the controller on wrong codes,
so the defaults stay. ABC now maps for area, and every step of the level,
with the kick, goes through one shifter and adder: the controller is 512
cells, against 761 with one adder for each step, and its codes are the same
over 300,000 random cycles with resets. 300 cycles of a draft of the shared
adder alone (469 cells) still took 770 s, so the gate-level benches are kept
to a few microseconds awake.

56 VILMO-D Load Step Late in a Search
-------------------------------------

In the whole duty cycle at fast_hot the 5 mA step came while the controller
was still searching after the 1 mA wake-up, with its stride down to a few
fine units. The search reacts only to the target comparator, so it went on
adding a few fine units a cycle while FAR_BELOW stayed set, and VOUT fell to
30 mV before the code caught up (d_cycle, fast_hot, schematic: 83% error).
The loop model now has the case, a 5 mA step 1.5 and 2.5 us after a 0.1 mA
wake-up: VOUT falls by 1.40 V at ss, 1.21 V at tt and 0.72 V at ff. The case
is counted as a listed miss of the model (listed_misses) and stands in
signoff/pending as vilmo_d_late_step.

Three changes were tried on the model, each against all of its cases. A far
tap firing in the direction of travel for 4, 8 or 16 cycles restarted the
search at its first stride: the late steps held 137 to 726 mV at 8 cycles, but
at a light load VOUT stays beyond a tap for many cycles and the restarts rang
at 300 mV. Doubling the stride instead, once the tap had fired for 1 to 6
cycles, rang at every load (limit cycles of 100 to 470 mV). Ending every
search after 16 to 63 cycles in the tracking mode, which answers the far
taps, left 4 to 12 failed checks. A search whose own excursions stay inside
the 2% taps is needed before the taps can steer it.

57 VILMO-D Misses Without a Fix Yet
-----------------------------------

Four rows missed in the run of commit 38f8b92 (schematic, controller on its
cells' transistors where marked) have no fix yet and stand in
signoff/pending. The ground current at tt is 140.95 uA against a budget of
36.5 uA, and the split between the clock gate, the clock tree and the
controller's logic has not been measured. The shutdown current at fast_hot
and 85 C is 0.61 uA, not yet split between the logic header, the array and
the enable block. On the gate netlist the loop swings by 50 to 80 mV where the
RTL loop holds 4 mV, so a re-wake after 1 us of sleep has not settled 5.5 us
after EN rises; the cause is not known. The 10 us supply ramp peaks 4.8% above
the settled VOUT at tt, because the wake ramp arrives with several mA to spare.

58 CI Time With Both Regulators
-------------------------------

The CI run of commit 3aeafa6 did not end within its 120 minutes. On this
machine the same fresh-clone run took about 117 minutes: VILMO's spec check
1693 s and VILMO-D's 4860 s, one after the other. VILMO's 1,960 runs are
short and keep eight cores busy. VILMO-D's are 38 transistor runs of 7 to 48
minutes each, started in the order of the rows that read them, and the rows
that came last (ramp and PSRR, each run near a quarter of an hour) ran on a
few cores at the end while the others idled. The gate-level re-wake alone
takes 48 minutes (signoff run of commit 3aeafa6, eight or nine runs at once).
VILMO-D's rows are now listed longest run first, and every bench has a
time-out. Running VILMO-D's configuration beside the others, so that VILMO's
short runs would fill the cores that VILMO-D leaves idle, was tried in a
fresh-clone run of .ci/run on commit 40ed44c and dropped: it took 6974 s in
all, and sharing the eight cores, VILMO's spec check took 4390 s, more than
twice its 1693 s alone, and VILMO-D's 6914 s. The configurations run one
after the other again. The total is bounded by the work, about 700
CPU-minutes, of which about 500 are VILMO-D's whole loop on transistors. In 3 us of the wake-up deck at tt, run
outside signoff, a 20 ns clock period cost some 115 time points, about 70 of
them within a nanosecond of the two clock edges. There device bypass saved
no time and moved the wake ramp by about 12 mV, where a change of the
largest step alone moved it by under 1 mV, and the Gear method took 30% more
iterations, so neither is used on the RTL-controller benches.

59 CI Time: KLU for VILMO, Gate-Level Runs Outside CI
-----------------------------------------------------

The CI run of commit 3d62acb did not end within its 120 minutes either.
Four copies of the first 3 us of VILMO-D's wake-up deck at tt (with the
xtrtol of the last paragraph) took 101 s each while four of VILMO's re-wake
runs shared the cores, and eight copies at once 156 s each, against 86 s
with one other run beside. Eight of VILMO's re-wake runs at once took 10.4 s
each, four beside the wake-up decks 9.5 s, and one alone 8.6 s (runs outside
signoff, on copies of run folders). VILMO-D's runs thus behave as bound by
memory (a gate-level run held 2.6 GB), and VILMO's small ones as bound by
the cores. Running the configurations side by side, each with a share of
the runs at once, did not pay: in a fresh-clone run of the tree of commit
8a3771a, with
the gate-level configuration at two runs, VILMO's at four and VILMO-D's RTL
configuration at eight, VILMO had done 1,029 of its 1,960 runs and the RTL
configuration 2 of its 36 after 44 minutes, and the run was stopped. make
check runs the configurations one after the other, as before.

VILMO's transistor decks ran on ngspice's default solver. With KLU a
re-wake, a duty cycle, a lockout sweep, a settled accuracy and a release
wake-up at fast_hot or tt took 0.66 to 0.86 of their time, with every
printed figure equal to the last digit (runs outside signoff, on copies of
run folders of signoff/vilmo.toml whose inputs are those of commit 3d62acb).
The seven longest VILMO benches now set KLU; the loop and rz-gm benches,
which rely on the operating point, keep the default solver.

In the fresh-clone run of .ci/run on commit ceabbf7, with the gate-level
benches beside VILMO's runs, the gate-level re-wake took 73 minutes and
ended with VOUT outside its band, the ground current 42 minutes (140.95 uA)
and the shutdown current 45 minutes (0.553 uA), and VILMO's spec check took
2605 s against 1693 s alone without KLU (run of commit 3aeafa6). All three
rows miss, and each run held 2.6 GB.
They now form signoff/gatelevel/vilmo_d_gl.toml, which runs outside CI by
make gatelevel, and their figures stand in signoff/pending; CI runs the
re-wake row on the RTL controller at tt. The shutdown bench lets EN fall
after 1 us awake instead of 2 us: 3.2 us of the former deck took 12.8
minutes alone.

Tried and dropped in that run: ngspice cuts the truncation-error tolerance
trtol from 7 to 1 whenever a netlist holds XSPICE devices, as the d_cosim
instance and its bridges are, and the option xtrtol=7 halved the time points
(3 us of the wake-up at tt: 8,618 against 16,874, 86 s against 126 s, the
two runs at once, VOUT within 0.72 mV). At fast_hot, though, where the search after a late
step runs long (note 56), the loop took other paths: psrr_1k fell to 19.87 dB
and the 1 mA wake-up did not settle within 9 us, so two rows met before
missed, and trtol stays at ngspice's 1. Folding the wake-up deck into
d_steady, so that one run gave both, was dropped with it: a wake-up that does
not settle voids the run, and with it the limit cycle and the error.
