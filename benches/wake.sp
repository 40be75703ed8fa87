VILMO wake-up from EN, resistive load
* ---------------------------------------------------------------------------
* wake.sp   wake-up time from EN with a resistive load
* ---------------------------------------------------------------------------
.include ../spice/vilmo.spice
.include fixture.spice

.param iload=1m

xdut      vin        0   en  vref  ibias  vout  vilmo

* EN rises at 2 us
vendrive  enb_drive  0   pwl(0 {vdd}  2u {vdd}  2.001u 0)

* resistive load, needs no gating because VOUT is discharged while asleep
vload_set load_set   0   dc 0
rload     vout       0   {1.40/iload}

.control
save vin en vout
tran 5n 22u 0 10n

let vin  = v(vin)
let ven  = v(en)
let vout = v(vout)
set wr_singlescale
set wr_vecnames
wrdata wake.txt vin ven vout
.endc
.end
