VILMO-D limit cycle and accuracy at a steady load
* ---------------------------------------------------------------------------
* d_steady.sp   VOUT peak to peak and error over a settled window
* ---------------------------------------------------------------------------
.include ../spice/vilmo_d.spice
.include ../spice/vilmo_d_array.spice
.include d_ctrl_rtl.spice
.include fixture.spice
.include d_clock.spice

.param iload=1m

xdut      vin        0   en  vref  ibias  clk  vout  vilmo_d

* EN rises at 0.5 us, the window is the last 2 us
vendrive  enb_drive  0   pwl(0 {vdd}  0.505u {vdd}  0.506u 0)
vload_set load_set   0   dc {iload}

* KLU runs the whole loop about 1.4 times faster than the default solver.
.option klu

.control
save vout
tran 1n 8u 0 2n

meas tran window_max max v(vout) from=6u to=8u
meas tran window_min min v(vout) from=6u to=8u
let limit_cycle_mv = 1e3 * (window_max - window_min)
echo "limit_cycle_mv = $&limit_cycle_mv"

* largest error of either extreme, with its sign
let high = 100 * (window_max - 1.40) / 1.40
let low  = 100 * (window_min - 1.40) / 1.40
if abs(high) > abs(low)
  let vout_error_pct = high
else
  let vout_error_pct = low
end
echo "vout_error_pct = $&vout_error_pct"
.endc
.end
