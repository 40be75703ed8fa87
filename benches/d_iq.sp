VILMO-D ground current at a 0.1 mA load, gate-level controller
* ---------------------------------------------------------------------------
* d_iq.sp   supply current less load current, settled
* ---------------------------------------------------------------------------
.include ../spice/vilmo_d.spice
.include ../spice/vilmo_d_array.spice
.include ../build/vilmo_d/vilmo_d_ctrl_gl.spice
.include fixture.spice
.include d_clock.spice

xdut      vin        0   en  vref  ibias  clk  vout  vilmo_d

* EN rises at 0.5 us, averages over 100 cycles from 3 us after it
vendrive  enb_drive  0   pwl(0 {vdd}  0.505u {vdd}  0.506u 0)
vload_set load_set   0   dc 0.1m

* Device bypass roughly halves the time of the cells' transistors, whose
* nodes sit still between clock edges.
.option klu bypass=1

.control
save vout vsense#branch vload_sense#branch
tran 1n 5.5u 0 2n

meas tran supply_avg avg i(vsense)      from=3.5u to=5.5u
meas tran load_avg   avg i(vload_sense) from=3.5u to=5.5u
meas tran vout_avg   avg v(vout)        from=3.5u to=5.5u
let ground = 1e6 * (supply_avg - load_avg)
echo "ground_ua = $&ground"

* A controller that never woke would show a low ground current, so the
* window must be regulated.
if abs(vout_avg - 1.40) > 0.07
  echo "error: VOUT = $&vout_avg V in the window is not regulated"
  quit 1
end
.endc
.end
