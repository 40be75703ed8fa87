VILMO block bench, bias input and boost window
* ---------------------------------------------------------------------------
* block_bias.sp   NBIAS charge and boost window after EN rises
* ---------------------------------------------------------------------------
* The model bench places the corner's header and cells after the title line.

* ---------------------------------------------------------------------------
* Supply, bias current and enable
* ---------------------------------------------------------------------------
* An ideal 1 uA source rather than the fixture's mirror, so NBIAS charges from
* a known current. Its compliance to VIN stops it while the switch is open.
vsupply      vin          0            dc {vdd}
vmeter       isource      ibias        dc 0
bibias       vin          isource      i = 1e-6 * tanh((v(vin) - v(isource)) / 0.05)

* EN rises and ENIB falls at 1 us, 1 ns edges
venable      en           0            dc {vdd}  pwl(0 0  1u 0  1.001u {vdd})
venable_b    enib         0            dc 0      pwl(0 {vdd}  1u {vdd}  1.001u 0)

xbias        vin          0            ibias  en  enib  nbias  timer  vilmo_bias

* ---------------------------------------------------------------------------
* Amplifier as the load on NBIAS
* ---------------------------------------------------------------------------
* The amplifier's load on NBIAS sets how long NBIAS takes to come up after EN.
* Its inputs sit as at the start of a wake-up.
vref_held    vref         0            dc 1.0
vfb_held     fb           0            dc 0
vpg_held     pg           0            dc {vdd}
vout_held    vout         0            dc 0
xea          vin          0            vref  fb  pg  vout  nbias  timer  enib  vilmo_ea

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let ibias_level = v(ibias)
let ibias_current = i(vmeter)
echo "ibias_level = $&ibias_level"
echo "ibias_current = $&ibias_current"

* ten windows long, so a slow timer is still measured
save en timer nbias
tran 10n 400u 0 50n
let en_level = v(en)
let nboost_level = v(timer)
let nbias_level = v(nbias)
wrdata block_bias_window.txt en_level nboost_level nbias_level
.endc
.end
