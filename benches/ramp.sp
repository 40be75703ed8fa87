VILMO supply ramp with EN tied high, 1 mA load
* ---------------------------------------------------------------------------
* ramp.sp   VIN ramp from 0 V with EN tied to VIN
* ---------------------------------------------------------------------------
.include ../spice/vilmo.spice

.param ramp=10u
.csparam ramp=ramp

xdut      vin        0   en  vref  ibias  vout  vilmo

.include ramp_fixture.spice

.control
save supply vout

* 16 us after the ramp, for the wake-up and the hold window
let stop = 17u + ramp
tran 5n $&stop 0 20n

* VIN is timed at the source, because at slow_cold the 0.5 Ohm grid keeps the
* pin just below the 1.70 V from which the ramp is timed.
let vin  = v(supply)
let vout = v(vout)
set wr_singlescale
set wr_vecnames
wrdata ramp.txt vin vout
.endc
.end
