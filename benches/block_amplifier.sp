VILMO block bench, error amplifier
* ---------------------------------------------------------------------------
* block_amplifier.sp   amplifier current into a held PG, FB swept and stepped
* ---------------------------------------------------------------------------
* The model bench places the corner's header and cells after the title line.

.param vref_held      = 1.000
.param pg_held        = {vdd - 0.75}
.param vout_held      = 1.40
.param boost_start    = 1u
.param boost_edge     = 100n
.param boost_step     = 0.10
.param c_ea_frequency = 100k

.csparam vref_held      = {vref_held}
.csparam pg_held        = {pg_held}
.csparam pg_low         = {pg_held - 0.20}
.csparam pg_high        = {pg_held + 0.20}
.csparam boost_start    = {boost_start}
.csparam boost_edge     = {boost_edge}
.csparam boost_step     = {boost_step}
.csparam c_ea_frequency = {c_ea_frequency}

* ---------------------------------------------------------------------------
* Supply and bias
* ---------------------------------------------------------------------------
vsupply      vin          0            dc {vdd}
vmeter       isource      ibias        dc 0
bibias       vin          isource      i = 1e-6 * tanh((v(vin) - v(isource)) / 0.05)
xbias        vin          0            ibias  vin  0  nbias  timer  vilmo_bias

* ---------------------------------------------------------------------------
* Window off and on
* ---------------------------------------------------------------------------
* Each copy has a supply of its own, so the window's step of tail current
* shows in the supply currents. PG and VOUT are held.
vsupply_off  vin_off      0            dc {vdd}
vsupply_on   vin_on       0            dc {vdd}
vref         vref         0            dc {vref_held}
vfb          fb           0            dc {vref_held}
+            pwl(0 {vref_held}  {boost_start} {vref_held}
+                {boost_start + boost_edge} {vref_held - boost_step})
xea_off      vin_off  0  vref  fb  pg_off  out_off  nbias  0      0  vilmo_ea
xea_on       vin_on   0  vref  fb  pg_on   out_on   nbias  nbias  0  vilmo_ea
vhold_off    pg_off       0            dc {pg_held}  ac 1
vhold_on     pg_on        0            dc {pg_held}
vout_off     out_off      0            dc {vout_held}
vout_on      out_on       0            dc {vout_held}

* ---------------------------------------------------------------------------
* Overshoot detector
* ---------------------------------------------------------------------------
* A copy of its own, with FB stepping up
vsupply_up   vin_up       0            dc {vdd}
vfb_up       fb_up        0            dc {vref_held}
+            pwl(0 {vref_held}  {boost_start} {vref_held}
+                {boost_start + boost_edge} {vref_held + boost_step})
xea_up       vin_up   0  vref  fb_up  pg_up  out_up  nbias  0      0  vilmo_ea
vhold_up     pg_up        0            dc {pg_held}
vout_up      out_up       0            dc {vout_held}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "vref_held = $&vref_held"
echo "pg_held = $&pg_held"
echo "boost_start = $&boost_start"
echo "boost_edge = $&boost_edge"
echo "boost_step = $&boost_step"
echo "c_ea_frequency = $&c_ea_frequency"

* supply and PG currents at balance
op
let supply_off = -i(vsupply_off)
let supply_on = -i(vsupply_on)
let balance_off = -i(vhold_off)
let balance_on = -i(vhold_on)
echo "supply_off = $&supply_off"
echo "supply_on = $&supply_on"
echo "balance_off = $&balance_off"
echo "balance_on = $&balance_on"

* FB from 200 mV below VREF to 150 mV above
dc vfb 0.80 1.15 1m
let current_off = -i(vhold_off)
let current_on = -i(vhold_on)
let sink_current = -i(vout_off)
wrdata block_amplifier_fb.txt current_off current_on sink_current

* PG swept at balance
dc vhold_off $&pg_low $&pg_high 10m
let current_off = -i(vhold_off)
wrdata block_amplifier_pg.txt current_off

* output capacitance
ac lin 1 $&c_ea_frequency $&c_ea_frequency
let c_ea_current = imag(-i(vhold_off))
echo "c_ea_current = $&c_ea_current"

* boost and detector after the FB steps
save vhold_off#branch vhold_up#branch
tran 1n 4u 0 1n
let current_off = -i(vhold_off)
let current_up = i(vhold_up)
wrdata block_amplifier_boost.txt current_off current_up
.endc
.end
