VILMO-D supply ramp with EN tied high, 1 mA load
* ---------------------------------------------------------------------------
* d_ramp.sp   VIN ramp from 0 V with EN tied to VIN
* ---------------------------------------------------------------------------
.include ../spice/vilmo_d.spice
.include ../spice/vilmo_d_array.spice
.include d_ctrl_rtl.spice
.include d_clock.spice

.param ramp=10u
.csparam ramp=ramp

xdut      vin        0   en  vref  ibias  clk  vout  vilmo_d

.include ramp_fixture.spice

* KLU runs the whole loop about 1.4 times faster than the default solver.
.option klu

.control
save supply vout

* 10 us after the ramp, for the wake-up and the settled window
let stop = 11u + ramp
tran 1n $&stop 0 2n

* VIN is timed at the source, because at slow_cold the 0.5 Ohm grid keeps the
* pin just below the 1.70 V from which the ramp is timed.
let vin  = v(supply)
let vout = v(vout)
set wr_singlescale
set wr_vecnames
wrdata ramp.txt vin vout
.endc
.end
