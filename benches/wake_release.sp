VILMO wake-up from EN with the load released late in the ramp
* ---------------------------------------------------------------------------
* wake_release.sp   wake-up time with a load release during the ramp
* ---------------------------------------------------------------------------
.include ../spice/vilmo.spice
.include fixture.spice

.param iload=1m
.param release=2.1u
.csparam release=release

xdut      vin        0   en  vref  ibias  vout  vilmo

* EN rises at 2 us
vendrive  enb_drive  0   pwl(0 {vdd}  2u {vdd}  2.001u 0)

* current load falling to 0.1 mA, 100 ns edge, {release} after EN
vload_set load_set   0   pwl(
+  0                {iload}
+  {2u + release}   {iload}  {2.1u + release}  0.1m )

* KLU, ngspice's sparse solver for circuit matrices, takes about two thirds
* of the default solver's time here, with the same figures (design note 59).
.option klu

.control
save vin en vout

* 20 us after the release
let stop = 22u + release
tran 5n $&stop 0 10n

let vin  = v(vin)
let ven  = v(en)
let vout = v(vout)
set wr_singlescale
set wr_vecnames
wrdata wake_release.txt vin ven vout
.endc
.end
