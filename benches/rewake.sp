VILMO re-wake after a short sleep, resistive load
* ---------------------------------------------------------------------------
* rewake.sp   wake-up time after EN is low for a short sleep
* ---------------------------------------------------------------------------
.include ../spice/vilmo.spice
.include fixture.spice

.param iload=1m
.param sleep=0.3u
.csparam sleep=sleep

xdut      vin        0   en  vref  ibias  vout  vilmo

* EN rises at 2 us and falls at 16 us, once the boost timer has run out
vendrive  enb_drive  0   pwl(
+  0              {vdd}
+  2u             {vdd}  2.001u             0
+  16u            0      16.001u            {vdd}
+  {16u + sleep}  {vdd}  {16.001u + sleep}  0 )

* resistive load, as in the wake bench
vload_set load_set   0   dc 0
rload     vout       0   {1.40/iload}

* KLU, ngspice's sparse solver for circuit matrices, takes about two thirds
* of the default solver's time here, with the same figures (design note 59).
.option klu

.control
save vin en vout

* 20 us after the last EN rise
let stop = 36u + sleep
tran 5n $&stop 0 10n

let vin  = v(vin)
let ven  = v(en)
let vout = v(vout)
set wr_singlescale
set wr_vecnames
wrdata rewake.txt vin ven vout
.endc
.end
