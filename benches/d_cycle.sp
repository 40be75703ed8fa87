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

* EN high from 2 to 18 us and from 26 us on
vendrive  enb_drive  0   pwl(
+  0        {vdd}
+  2.005u   {vdd}  2.006u   0
+  18.005u  0      18.006u  {vdd}
+  26.005u  {vdd}  26.006u  0 )

* load, 100 ns edges, off while EN is low
vload_set load_set   0   pwl(
+  0      1m
+  8u     1m     8.1u   5m
+  13u    5m     13.1u  1m
+  22u    1m     22.1u  0.1m )

.control
save vout
tran 1n 32u 0 2n

* settled windows
* Awake from 4 us after EN rises or 3 us after a load edge, asleep from
* 7 us after EN falls, each up to the next event.
meas tran asleep_first_max max v(vout) from=1u  to=2u
meas tran asleep_first_min min v(vout) from=1u  to=2u
meas tran awake_1m_max     max v(vout) from=6u  to=8u
meas tran awake_1m_min     min v(vout) from=6u  to=8u
meas tran awake_5m_max     max v(vout) from=11u to=13u
meas tran awake_5m_min     min v(vout) from=11u to=13u
meas tran awake_back_max   max v(vout) from=16u to=18u
meas tran awake_back_min   min v(vout) from=16u to=18u
meas tran asleep_max       max v(vout) from=25u to=26u
meas tran asleep_min       min v(vout) from=25u to=26u
meas tran awake_light_max  max v(vout) from=30u to=32u
meas tran awake_light_min  min v(vout) from=30u to=32u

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
