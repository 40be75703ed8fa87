VILMO-D load steps between 0.1 and 5 mA
* ---------------------------------------------------------------------------
* d_step.sp   undershoot and overshoot against the settled mean
* ---------------------------------------------------------------------------
.include ../spice/vilmo_d.spice
.include ../spice/vilmo_d_array.spice
.include d_ctrl_rtl.spice
.include fixture.spice
.include d_clock.spice

xdut      vin        0   en  vref  ibias  clk  vout  vilmo_d

* EN rises at 0.5 us, load steps with 100 ns edges at 6 and 10 us
vendrive  enb_drive  0   pwl(0 {vdd}  0.505u {vdd}  0.506u 0)
vload_set load_set   0   pwl(0 0.1m  6u 0.1m  6.1u 5m  10u 5m  10.1u 0.1m)

* KLU runs the whole loop about 1.4 times faster than the default solver.
.option klu

.control
save vout
tran 1n 14u 0 2n

* means over the 2 us before each edge
meas tran light_mean avg v(vout) from=4u to=6u
meas tran heavy_mean avg v(vout) from=8u to=10u
meas tran droop_min  min v(vout) from=6u to=10u
meas tran rise_max   max v(vout) from=10u to=14u
let undershoot_mv = 1e3 * (light_mean - droop_min)
let overshoot_mv  = 1e3 * (rise_max - heavy_mean)
echo "undershoot_mv = $&undershoot_mv"
echo "overshoot_mv = $&overshoot_mv"
.endc
.end
