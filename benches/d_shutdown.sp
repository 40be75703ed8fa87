VILMO-D shutdown supply current after a real EN fall, gate-level controller
* ---------------------------------------------------------------------------
* d_shutdown.sp   supply current with EN low and VOUT discharged
* ---------------------------------------------------------------------------
.include ../spice/vilmo_d.spice
.include ../spice/vilmo_d_array.spice
.include ../build/vilmo_d/vilmo_d_ctrl_gl.spice
.include fixture.spice
.include d_clock_held.spice

xdut      vin        0   en  vref  ibias  clk  vout  vilmo_d

* awake from 0.5 us at 5 mA, EN falls at 1.5 us, in the wake ramp with the
* array partly on and the controller's registers set
* The host stops the clock 0.5 us after EN falls, so the window holds
* leakage alone; the clock edges on the CLK pin draw nothing from VIN
* while the clock gate is shut. Each microsecond of the clocked controller
* on its cells' transistors takes about 5 minutes, so the awake part is kept
* to 1 us.
.param hold_from=2.015u hold_to=1

vendrive  enb_drive  0   pwl(0 {vdd}  0.505u {vdd}  0.506u 0  1.505u 0  1.506u {vdd})
vload_set load_set   0   dc 5m

* Device bypass roughly halves the time of the cells' transistors, whose
* nodes sit still between clock edges.
.option klu bypass=1

.control
save vout vsense#branch
tran 1n 20u 0 5n

* window from 5 to 10 us after VOUT falls below 35 mV
* If VOUT never gets there, the measure fails and the run with it.
meas tran discharged when v(vout)=35m fall=last
let start = discharged + 5u
let stop  = start + 5u
meas tran supply_avg avg i(vsense) from=$&start to=$&stop
let discharge = 1e6 * (discharged - 1.505u)
echo "discharge_us = $&discharge"
let supply = 1e6 * supply_avg
echo "supply_ua = $&supply"
.endc
.end
