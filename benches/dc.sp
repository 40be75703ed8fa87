VILMO output voltage error, settled after a wake-up
* ---------------------------------------------------------------------------
* dc.sp   settled VOUT error against 1.40 V at one load
* ---------------------------------------------------------------------------
.include ../spice/vilmo.spice
.include fixture.spice

.param iload=5m

xdut      vin        0   en  vref  ibias  vout  vilmo

* EN rises at 1 us
vendrive  enb_drive  0   pwl(0 {vdd}  1u {vdd}  1.001u 0)
vload_set load_set   0   dc {iload}

* KLU, ngspice's sparse solver for circuit matrices, takes about two thirds
* of the default solver's time here, with the same figures (design note 59).
.option klu

.control
save vout xdut.xea.dm xdut.xea.tail
tran 10n 24u 0 50n

* VOUT averaged from 20 to 23 us after EN, well past the boost window
meas tran vout_settled avg v(vout) from=21u to=24u
let error = 100 * (vout_settled - 1.40) / 1.40
echo "vout_error_pct = $&error"

* headroom of the diode-side input device, settled and inside the boost window
let vds_input = v(xdut.xea.dm) - v(xdut.xea.tail)
meas tran vds_settled avg vds_input from=21u to=24u
meas tran vds_window  min vds_input from=6u  to=9u
let headroom = 1000 * vds_settled
if vds_window < vds_settled
  let headroom = 1000 * vds_window
end
echo "headroom_mv = $&headroom"
.endc
.end
