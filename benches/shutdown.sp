VILMO shutdown supply current after a real EN fall
* ---------------------------------------------------------------------------
* shutdown.sp   supply current with EN low and VOUT discharged
* ---------------------------------------------------------------------------
.include ../spice/vilmo.spice
.include fixture.spice

xdut      vin        0   en  vref  ibias  vout  vilmo

* awake from 0.5 us, EN falls at 12 us
vendrive  enb_drive  0   pwl(0 {vdd}  0.5u {vdd}  0.501u 0  12u 0  12.001u {vdd})
vload_set load_set   0   dc 5m

.control
save vout vsense#branch
tran 10n 37u 0 50n

* window from 10 to 15 us after VOUT falls below 35 mV
* If VOUT never gets there, the measure fails and the run with it.
meas tran discharged when v(vout)=35m fall=last
let start = discharged + 10u
let stop  = start + 5u
meas tran supply_avg avg i(vsense) from=$&start to=$&stop
meas tran vout_avg   avg v(vout)   from=$&start to=$&stop
let supply = 1e6 * supply_avg
let vout_off = 1e3 * vout_avg
echo "supply_ua = $&supply"
echo "vout_off_mv = $&vout_off"
.endc
.end
