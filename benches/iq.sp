VILMO ground current at a 0.1 mA load
* ---------------------------------------------------------------------------
* iq.sp   supply current less load current, after the boost window
* ---------------------------------------------------------------------------
.include ../spice/vilmo.spice
.include fixture.spice

xdut      vin        0   en  vref  ibias  vout  vilmo

* EN rises at 1 us
vendrive  enb_drive  0   pwl(0 {vdd}  1u {vdd}  1.001u 0)
vload_set load_set   0   dc 0.1m

.control
save vout vsense#branch vload_sense#branch
tran 10n 21u 0 50n

* averages from 15 to 20 us after EN
meas tran supply_avg avg i(vsense)      from=16u to=21u
meas tran load_avg   avg i(vload_sense) from=16u to=21u
let ground = 1e6 * (supply_avg - load_avg)
echo "ground_ua = $&ground"
.endc
.end
