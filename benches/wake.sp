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

* KLU, ngspice's sparse solver for circuit matrices, takes about two thirds
* of the default solver's time here, with the same figures (design note 59).
.option klu

.control
save vin en vout xdut.xpass.cz
tran 5n 22u 0 10n

* inner plate of Cc against VOUT, from EN on
* A gap shows that neither Mz nor the wake bypass held the plate during the ramp.
let gap = abs(v(xdut.xpass.cz) - v(vout))
meas tran plate_gap max gap from=2u to=22u
let plate_gap_mv = 1000 * plate_gap
echo "plate_gap_mv = $&plate_gap_mv"

let vin  = v(vin)
let ven  = v(en)
let vout = v(vout)
set wr_singlescale
set wr_vecnames
wrdata wake.txt vin ven vout
.endc
.end
