VILMO output voltage error, settled after a wake-up
* ---------------------------------------------------------------------------
* dc.sp   settled VOUT error against 1.40 V at one load
* ---------------------------------------------------------------------------
.include ../spice/vilmo.spice
.include fixture.spice

.param iload=5m

xdut      vin        0   en  vref  ibias  vout  vilmo

* EN rises at 1 us
vendrive  enb_drive  0   pwl(0 {vdd}  1u {vdd}  1.001u 0)
vload_set load_set   0   dc {iload}

.control
save vout
tran 10n 24u 0 50n

* VOUT averaged from 20 to 23 us after EN, well past the boost window
meas tran vout_settled avg v(vout) from=21u to=24u
let error = 100 * (vout_settled - 1.40) / 1.40
echo "vout_error_pct = $&error"
.endc
.end
