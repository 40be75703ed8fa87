VILMO open loop from the amplifier input to VOUT
* ---------------------------------------------------------------------------
* openloop.sp   open loop at one load, dominant pole by AC
* ---------------------------------------------------------------------------
.include ../spice/vilmo.spice
.include fixture.spice

.param iload=5m

* blocks connected as in the vilmo top level, with every FB gate on FBIN
xea       vin  0  vref  fbin   pg     vout   nbias  nboost  enib  vilmo_ea
xpass     vin  0  pg    vout   nbias  enb                   vilmo_pass
xdiv      vout fb 0                                         vilmo_divider
xbias     vin  0  ibias en     enib   nbias  nboost         vilmo_bias
xen       vin  0  eni   enb    pg     vout                  vilmo_enable
xlock     vin  0  en    vref   nbias  eni    enib           vilmo_lockout

* loop break
* The inductor closes the loop for the operating point, so the open loop sits
* exactly at the regulated point. Above about 1 nHz the capacitor feeds FBIN
* from vdrive alone, and the leak of FB through the inductor stays below 1e-5
* at the lowest frequency of the sweep.
lbreak    fb         fbin    1e15
cbreak    fbin       drive   1
vdrive    drive      0       dc 0  ac 1

* Without this guess the operating point landed on a second, unregulated
* solution with VOUT near VIN (at tt and 1 mA with VOUT alone guessed, at
* slow_cold and 1 and 5 mA with VOUT and FB). The window for PG is narrow.
* At 0.70 V it did the same at 5 mA (fast_hot on the schematic, slow_cold on
* the extracted core), and 0.60 V was the one guess of 0.55, 0.60 and 0.65 V
* that regulated at every load and corner on both.
.nodeset  v(vout)=1.40  v(fb)=1.00  v(pg)=0.60
* The steering stages start off, as they are at balance.
.nodeset  v(xea.fbg)=0  v(xea.cbg)=0  v(xea.ubg)=0  v(xea.upd)={vdd}  v(xbias.tc)={vdd}  v(xbias.tcb)=0

* Long after the wake-up the timer has latched, as in the loop bench.
rtimer    vin        xbias.tc  1meg

* EN held high
vendrive  enb_drive  0   dc 0
vload_set load_set   0   dc {iload}

.control
set num_threads=1
save vout fb fbin

* operating point, checked against regulation before the sweep
op
let vout_op = v(vout)
if abs(vout_op - 1.40) > 0.07
  echo "error: operating point VOUT = $&vout_op V is not regulated"
  quit 1
end
echo "vout_op = $&vout_op"

* dominant pole at 3 dB below the gain at 0.1 mHz, which lies below it at every load
ac dec 50 0.1m 100meg
let gain = abs(v(vout))
let gain_low = gain[0]
let gain_pole = gain_low / sqrt(2)
meas ac ac_pole_hz when gain=$&gain_pole fall=1
let gain_db = 20 * log10(gain_low)
echo "open_gain_db = $&gain_db"
.endc
.end
