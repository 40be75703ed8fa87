VILMO-D whole duty cycle, asleep, awake at 1 and 5 mA, asleep, awake at 0.1 mA
* ---------------------------------------------------------------------------
* d_cycle.sp   duty cycle with VOUT judged over every settled window
* ---------------------------------------------------------------------------
.include ../spice/vilmo_d.spice
.include ../spice/vilmo_d_array.spice
.include d_ctrl_rtl.spice
.include fixture.spice
.include d_clock.spice

xdut      vin        0   en  vref  ibias  clk  vout  vilmo_d

* EN high from 1 to 12 us and from 20 us on
vendrive  enb_drive  0   pwl(
+  0        {vdd}
+  1.005u   {vdd}  1.006u   0
+  12.005u  0      12.006u  {vdd}
+  20.005u  {vdd}  20.006u  0 )

* load, 100 ns edges, off while EN is low
vload_set load_set   0   pwl(
+  0      1m
+  5u     1m     5.1u   5m
+  9u     5m     9.1u   1m
+  16u    1m     16.1u  0.1m )

* KLU runs the whole loop about 1.4 times faster than the default solver.
.option klu

.control
save vout
tran 1n 25u 0 2n

* settled windows
* Awake from 3 us after EN rises or 2.5 us after a load edge, asleep from
* 7 us after EN falls, each up to the next event.
meas tran asleep_first_max max v(vout) from=0.5u  to=1u
meas tran asleep_first_min min v(vout) from=0.5u  to=1u
meas tran awake_1m_max     max v(vout) from=4u    to=5u
meas tran awake_1m_min     min v(vout) from=4u    to=5u
meas tran awake_5m_max     max v(vout) from=7.5u  to=9u
meas tran awake_5m_min     min v(vout) from=7.5u  to=9u
meas tran awake_back_max   max v(vout) from=11.5u to=12u
meas tran awake_back_min   min v(vout) from=11.5u to=12u
meas tran asleep_max       max v(vout) from=19u   to=20u
meas tran asleep_min       min v(vout) from=19u   to=20u
meas tran awake_light_max  max v(vout) from=23u   to=25u
meas tran awake_light_min  min v(vout) from=23u   to=25u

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
