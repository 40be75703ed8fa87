VILMO loop gain by injection at FB
* ---------------------------------------------------------------------------
* loop.sp   loop gain, broken between the divider and FB
* ---------------------------------------------------------------------------
* every block, because the core configuration supplies only the drawn ones
.include ../spice/vilmo_ea.spice
.include ../spice/vilmo_pass.spice
.include ../spice/vilmo_divider.spice
.include ../spice/vilmo_bias.spice
.include ../spice/vilmo_enable.spice
.include ../spice/vilmo_lockout.spice
.include fixture.spice

.param iload=5m

* blocks connected as in the vilmo top level, with vinject in the FB wire
xea       vin  0  vref  fb     pg     vout   nbias  nboost  enib  vilmo_ea
xpass     vin  0  pg    vout   nbias  enb            vilmo_pass
xdiv      vout fb_div   0                            vilmo_divider
xbias     vin  0  ibias en     enib   nbias  nboost  vilmo_bias
xen       vin  0  eni   enb    pg     vout           vilmo_enable
xlock     vin  0  en    vref   nbias  eni    enib    vilmo_lockout
vinject   fb   fb_div   dc 0   ac 1
iinject   0    fb       dc 0   ac 0

* Long after the wake-up the timer has ended the boost window. Left to itself
* the operating point can stop TC part way, which leaves the window tail on, so
* the bench ties TC to VIN.
rtimer    vin  xbias.tc  1meg

* EN held high
vendrive  enb_drive  0   dc 0
vload_set load_set   0   dc {iload}

.control
save vout fb fb_div nboost vinject#branch

* operating point, checked against regulation before the sweep
op
let vout_op = v(vout)
if abs(vout_op - 1.40) > 0.07
  echo "error: operating point VOUT = $&vout_op V is not regulated"
  quit 1
end
let nboost_op = v(nboost)
if nboost_op > 0.1
  echo "error: operating point NBOOST = $&nboost_op V, the boost window is still open"
  quit 1
end

* voltage and current injection, combined after Middlebrook, "Measurement of
* loop gain in feedback systems" (1975). Voltage injection alone reads high
* above a few MHz, where the FB gate capacitance loads the divider.
ac dec 20 1 100meg
let voltage_ratio = -v(fb_div) / v(fb)
set voltage_plot = $curplot

alter vinject acmag=0
alter iinject acmag=1
ac dec 20 1 100meg
let current_ratio = i(vinject) / (1 - i(vinject))
let ratio = {$voltage_plot}.voltage_ratio
let gain  = (ratio * current_ratio - 1) / (ratio + current_ratio + 2)
let tre   = real(gain)
let tim   = imag(gain)
set wr_singlescale
set wr_vecnames
wrdata loop.txt tre tim
.endc
.end
