VILMO re-wake after EN falls just behind a load release
* ---------------------------------------------------------------------------
* rewake_release.sp   re-wake time after EN falls behind a release
* ---------------------------------------------------------------------------
.include ../spice/vilmo.spice
.include fixture.spice

.param lag=50n
.param sleep=0.3u
.csparam lag=lag
.csparam sleep=sleep

xdut      vin        0   en  vref  ibias  vout  vilmo

* EN rises at 2 us, falls {lag} after the release edge ends, and rises again
* after the sleep
vendrive  enb_drive  0   pwl(
+  0                      {vdd}
+  2u                     {vdd}  2.001u                   0
+  {16.1u + lag}          0      {16.101u + lag}          {vdd}
+  {16.1u + lag + sleep}  {vdd}  {16.101u + lag + sleep}  0 )

* current load, 5 to 0.1 mA with a 100 ns edge once the boost timer has run out
vload_set load_set   0   pwl(
+  0      5m
+  16u    5m     16.1u  0.1m )

* KLU, ngspice's sparse solver for circuit matrices, takes about two thirds
* of the default solver's time here, with the same figures (design note 59).
.option klu

.control
save vin en vout

* 20 us after the last EN rise
let stop = 36.1u + lag + sleep
tran 5n $&stop 0 10n

let vin  = v(vin)
let ven  = v(en)
let vout = v(vout)
set wr_singlescale
set wr_vecnames
wrdata rewake_release.txt vin ven vout
.endc
.end
