VILMO-D wake-up from EN into a current sink
* ---------------------------------------------------------------------------
* d_wake.sp   wake-up time and peak supply current from EN
* ---------------------------------------------------------------------------
.include ../spice/vilmo_d.spice
.include ../spice/vilmo_d_array.spice
.include d_ctrl_rtl.spice
.include fixture.spice
.include d_clock.spice

.param iload=1m

xdut      vin        0   en  vref  ibias  clk  vout  vilmo_d

* EN rises at 1 us, between clock edges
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

let vin  = v(vin)
let ven  = v(en)
let vout = v(vout)
set wr_singlescale
set wr_vecnames
wrdata wake.txt vin ven vout
.endc
.end
