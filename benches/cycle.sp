VILMO whole duty cycle, asleep, awake at 1 and 5 mA, asleep, awake at 0.1 mA
* ---------------------------------------------------------------------------
* cycle.sp   duty cycle with VOUT judged over every settled window
* ---------------------------------------------------------------------------
.include ../spice/vilmo.spice
.include fixture.spice

xdut      vin        0   en  vref  ibias  vout  vilmo

* EN high from 5 to 40 us and from 55 us on
vendrive  enb_drive  0   pwl(
+  0      {vdd}
+  5u     {vdd}  5.001u   0
+  40u    0      40.001u  {vdd}
+  55u    {vdd}  55.001u  0 )

* load, 100 ns edges, off while EN is low
* The step at 59 us falls inside the boost window of the second wake-up.
vload_set load_set   0   pwl(
+  0      1m
+  20u    1m     20.1u  5m
+  30u    5m     30.1u  1m
+  47u    1m     47.1u  0.1m
+  59u    0.1m   59.1u  5m
+  60u    5m     60.1u  0.1m )

* KLU, ngspice's sparse solver for circuit matrices, takes about two thirds
* of the default solver's time here, with the same figures (design note 59).
.option klu

.control
save vout
tran 5n 75u 0 20n

* settled windows
* Awake from 10 us after EN rises or 5 us after a load edge, asleep from
* 10 us after EN falls, each up to the next event.
meas tran asleep_first_max max v(vout) from=1u  to=5u
meas tran asleep_first_min min v(vout) from=1u  to=5u
meas tran awake_1m_max     max v(vout) from=15u to=20u
meas tran awake_1m_min     min v(vout) from=15u to=20u
meas tran awake_5m_max     max v(vout) from=25u to=30u
meas tran awake_5m_min     min v(vout) from=25u to=30u
meas tran awake_back_max   max v(vout) from=35u to=40u
meas tran awake_back_min   min v(vout) from=35u to=40u
meas tran asleep_max       max v(vout) from=50u to=55u
meas tran asleep_min       min v(vout) from=50u to=55u
meas tran awake_light_max  max v(vout) from=65u to=75u
meas tran awake_light_min  min v(vout) from=65u to=75u

* worst error in percent of 1.40 V
let errors = vector(12)
let errors[0]  = asleep_first_max
let errors[1]  = asleep_first_min
let errors[2]  = awake_1m_max    - 1.40
let errors[3]  = awake_1m_min    - 1.40
let errors[4]  = awake_5m_max    - 1.40
let errors[5]  = awake_5m_min    - 1.40
let errors[6]  = awake_back_max  - 1.40
let errors[7]  = awake_back_min  - 1.40
let errors[8]  = asleep_max
let errors[9]  = asleep_min
let errors[10] = awake_light_max - 1.40
let errors[11] = awake_light_min - 1.40
let worst = 100 * vecmax(abs(errors)) / 1.40
echo "worst_error_pct = $&worst"
.endc
.end
