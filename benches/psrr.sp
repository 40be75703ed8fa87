VILMO supply rejection at a 5 mA load
* ---------------------------------------------------------------------------
* psrr.sp   VIN to VOUT rejection at 1 and 10 kHz
* ---------------------------------------------------------------------------
.include ../spice/vilmo.spice
.include fixture.spice

xdut      vin        0   en  vref  ibias  vout  vilmo

* EN held high
vendrive  enb_drive  0   dc 0
vload_set load_set   0   dc 5m

.control
save vin vout

* operating point, checked against regulation before the sweep
op
let vout_op = v(vout)
if abs(vout_op - 1.40) > 0.07
  echo "error: operating point VOUT = $&vout_op V is not regulated"
  quit 1
end

* The bias diode has the same ripple as VIN, as a bias generator on VIN would.
alter vsupply acmag=1
alter vbias_supply acmag=1
ac dec 10 100 100k
let rejection = db(v(vin) / v(vout))
meas ac psrr_1k_db  find rejection at=1k
meas ac psrr_10k_db find rejection at=10k

* record, rejection in dB against frequency
let rejection_db = rejection
set wr_singlescale
set wr_vecnames
wrdata psrr.txt rejection_db
.endc
.end
