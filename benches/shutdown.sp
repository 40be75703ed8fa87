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
save vout vsense#branch vin xdut.pg xdut.enb
tran 5n 37u 0 20n

* order of PG clamp and discharge after EN falls
* The pass device counts as off once its source-gate voltage is below 0.45 V,
* the discharge switch as on once ENB passes 0.6 V.
let pg_off = v(vin) - 0.45
meas tran pass_off  when v(xdut.pg)=pg_off rise=last from=12u
meas tran switch_on when v(xdut.enb)=0.6 rise=1 from=12u
let clamp_lead = 1e9 * (switch_on - pass_off)
echo "clamp_lead_ns = $&clamp_lead"

* window from 10 to 15 us after VOUT falls below 35 mV
* If VOUT never gets there, the measure fails and the run with it.
meas tran discharged when v(vout)=35m fall=last
let start = discharged + 10u
let stop  = start + 5u
meas tran supply_avg avg i(vsense) from=$&start to=$&stop
meas tran vout_avg   avg v(vout)   from=$&start to=$&stop
let discharge = 1e6 * (discharged - 12u)
echo "discharge_us = $&discharge"
let supply = 1e6 * supply_avg
let vout_off = 1e3 * vout_avg
echo "supply_ua = $&supply"
echo "vout_off_mv = $&vout_off"
.endc
.end
