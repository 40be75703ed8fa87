VILMO-D wake-up from EN into a steady load, then its limit cycle and accuracy
* ---------------------------------------------------------------------------
* d_steady.sp   wake-up time, peak supply current, VOUT peak to peak and error
* ---------------------------------------------------------------------------
* One run serves the wake-up rows and the steady rows: the wake-up is timed
* against the mean of the last 2 us, and the same 2 us give the limit cycle
* and the error.
.include ../spice/vilmo_d.spice
.include ../spice/vilmo_d_array.spice
.include d_ctrl_rtl.spice
.include fixture.spice
.include d_clock.spice

.param iload=1m

xdut      vin        0   en  vref  ibias  clk  vout  vilmo_d

* EN rises at 1 us, between clock edges; the window is the last 2 us
vendrive  enb_drive  0   pwl(0 {vdd}  1.005u {vdd}  1.006u 0)
vload_set load_set   0   dc {iload}

* KLU runs the whole loop about 1.4 times faster than the default solver.
.option klu

.control
save vin en vout vsense#branch
tran 1n 9u 0 2n

meas tran peak_supply max i(vsense) from=1u to=9u
let peak_supply_ma = 1e3 * peak_supply
echo "peak_supply_ma = $&peak_supply_ma"

meas tran window_max max v(vout) from=7u to=9u
meas tran window_min min v(vout) from=7u to=9u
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

* record for the wake-up time
let vin  = v(vin)
let ven  = v(en)
let vout = v(vout)
set wr_singlescale
set wr_vecnames
wrdata wake.txt vin ven vout
.endc
.end
