VILMO output voltage against load current
* ---------------------------------------------------------------------------
* regulation.sp   VOUT against load, 0.1 to 5 mA
* ---------------------------------------------------------------------------
.include ../spice/vilmo.spice
.include fixture.spice

xdut      vin        0   en  vref  ibias  vout  vilmo

* Without this guess the operating point can land on a second, unregulated
* solution with VOUT near VIN.
.nodeset  v(vout)=1.40  v(xdut.fb)=1.00  v(xdut.pg)=0.70

* The operating point can stop the boost timer part way and leave the window
* tail on, which moves VOUT. Tie TC to VIN, as it is long after a wake-up.
rtimer    vin        xdut.xbias.tc  1meg

* Without a shunt, Newton fails at every point of the sweep at ss (-20 and
* 27 C), and about a quarter of the points fall back to a transient operating
* point up to 0.5 mV off. A 10 GOhm shunt on every node restores convergence
* there and raises the load regulation by 0.015 to 0.03 mV. At ff and -20 C
* the points still need gmin stepping, which takes about a minute.
.options  rshunt=1e10

* EN held high
vendrive  enb_drive  0   dc 0
vload_set load_set   0   dc 0.1m

.control
save vout xdut.nboost vload_sense#branch

* operating point, checked against regulation before the sweep
op
let vout_op = v(vout)
if abs(vout_op - 1.40) > 0.07
  echo "error: operating point VOUT = $&vout_op V is not regulated"
  quit 1
end
let nboost_op = v(xdut.nboost)
if nboost_op > 0.1
  echo "error: operating point NBOOST = $&nboost_op V, the boost window is still open"
  quit 1
end

* load sweep, 1 V per ampere on load_set
dc vload_set 0.1m 5m 0.1m
let load = i(vload_sense)
let vout = v(vout)
let last = length(vout) - 1
let load_light = load[0]
let load_heavy = load[last]
if abs(load_light - 0.1m) > 1u
  echo "error: the sweep starts at $&load_light A, not at 0.1 mA"
  quit 1
end
if abs(load_heavy - 5m) > 10u
  echo "error: the sweep ends at $&load_heavy A, not at 5 mA"
  quit 1
end

* figures
let vout_light_v = vout[0]
let vout_heavy_v = vout[last]
let load_regulation_mv = 1000 * (vout_light_v - vout_heavy_v)
echo "vout_light_v = $&vout_light_v"
echo "vout_heavy_v = $&vout_heavy_v"
echo "load_regulation_mv = $&load_regulation_mv"

* record, load in A against VOUT
setscale load
set wr_singlescale
set wr_vecnames
wrdata regulation.txt vout
.endc
.end
