VILMO-D re-wake after a sleep, gate-level controller
* ---------------------------------------------------------------------------
* d_rewake_gl.sp   wake-up time after EN is low for 1 or 100 us
* ---------------------------------------------------------------------------
.include ../spice/vilmo_d.spice
.include ../spice/vilmo_d_array.spice
.include ../build/vilmo_d/vilmo_d_ctrl_gl.spice
.include fixture.spice
.include d_clock_held.spice

.param sleep=1u
.csparam sleep=sleep

xdut      vin        0   en  vref  ibias  clk  vout  vilmo_d

* awake from 0.5 us at 1 mA, EN falls at 3.5 us and rises after the sleep
* The host stops the clock from 0.5 us after EN falls to 0.5 us before it
* rises, so both EN edges meet a running clock. A sleep of 1 us keeps it
* running throughout.
.param hold_from=4.015u hold_to={3.015u + sleep}
vendrive  enb_drive  0   pwl(
+  0                 {vdd}
+  0.505u            {vdd}  0.506u             0
+  3.505u            0      3.506u             {vdd}
+  {3.505u + sleep}  {vdd}  {3.506u + sleep}   0 )
vload_set load_set   0   dc 1m

* Device bypass roughly halves the time of the cells' transistors, whose
* nodes sit still between clock edges.
.option klu bypass=1

.control
save vin en vout

* 5.5 us after the last EN rise
let stop = 9u + sleep
tran 1n $&stop 0 5n

let vin  = v(vin)
let ven  = v(en)
let vout = v(vout)
set wr_singlescale
set wr_vecnames
wrdata wake.txt vin ven vout
.endc
.end
