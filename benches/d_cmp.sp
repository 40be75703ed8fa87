VILMO-D clocked comparator, offset, delay, current and kickback
* ---------------------------------------------------------------------------
* d_cmp.sp   comparator offset, decision delay, supply current, kickback
* ---------------------------------------------------------------------------
.include ../spice/vilmo_d_cmp.spice
.include ../spice/vilmo_d_divider.spice

.param fb_up      = 0
.param fb_down    = 0
.param vout_low   = 1.379
.param vout_high  = 1.421

* ---------------------------------------------------------------------------
* Comparators on their divider taps
* ---------------------------------------------------------------------------
* xbelow is measured. The other two load VREF and the divider as in the top
* cell, and run from a supply of their own.
xbelow       vin          0            clk          vref         fb           below
+            vilmo_d_cmp
xfar_below   vin_rest     0            clk          vref         fbh          far_below
+            vilmo_d_cmp
xfar_above   vin_rest     0            clk          fbl          vref         far_above
+            vilmo_d_cmp
xdivider     vout         fbh          fb           fbl          0
+            vilmo_d_divider

* controller input and its wire
cbelow       below        0            10f
cfar_below   far_below    0            10f
cfar_above   far_above    0            10f

* ---------------------------------------------------------------------------
* Supply
* ---------------------------------------------------------------------------
vsupply      supply       0            dc {vdd}
vsense       supply       vin          dc 0
vrest        supply       vin_rest     dc 0

* ---------------------------------------------------------------------------
* Reference and domain
* ---------------------------------------------------------------------------
* The offset run ramps VOUT, so FB sweeps 1.000 V +- 15 mV at 0.2 mV a
* cycle, up and then down. The delay runs hold VOUT at a level of their own.
vreference   reference    0            dc 1.000
rreference   reference    vref         10k
vdomain      domain       0            pwl(0 1.4  1u 1.4  1.5u {vout_low}  4.5u {vout_high}  7.5u {vout_low})
vtoggle      vout         domain       pulse({fb_up} {fb_down} 21n 0.5n 0.5n 19.5n 40n)

* ---------------------------------------------------------------------------
* Clock, 50 MHz
* ---------------------------------------------------------------------------
* Rising edges of CLK follow the falls of clk_drive at 10 ns + k 20 ns. The
* inverter has a supply of its own, so its charge is not counted as the
* comparator's.
vclk_supply  clk_supply   0            dc {vdd}
vclk_drive   clk_drive    0            pulse({vdd} 0 10n 0.5n 0.5n 9.5n 20n)
rclk         clk_drive    clk_gate     100
xclk_n       clk          clk_gate     0           0
+            sky130_fd_pr__nfet_01v8   w=2 l=0.15 nf=1
+            ad=0.58 as=0.58 pd=4.58 ps=4.58
xclk_p       clk          clk_gate     clk_supply  clk_supply
+            sky130_fd_pr__pfet_01v8   w=4 l=0.15 nf=1
+            ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
save vin clk below vref fb vout xbelow.set xbelow.rst vsense#branch vclk_supply#branch

* ---------------------------------------------------------------------------
* Kickback and offset, reference at 1.000 V
* ---------------------------------------------------------------------------
tran 20p 7.5u 0 100p
meas tran supply_level find v(vin) at=1n
let half = supply_level / 2

* peak deviation from the mean over 19 cycles
meas tran vref_mean avg v(vref) from=0.61u to=0.99u
meas tran vref_max  max v(vref) from=0.61u to=0.99u
meas tran vref_min  min v(vref) from=0.61u to=0.99u
meas tran fb_mean   avg v(fb)   from=0.61u to=0.99u
meas tran fb_max    max v(fb)   from=0.61u to=0.99u
meas tran fb_min    min v(fb)   from=0.61u to=0.99u
let kick_vref = 1000 * max(vref_max - vref_mean, vref_mean - vref_min)
let kick_fb = 1000 * max(fb_max - fb_mean, fb_mean - fb_min)
let kickback = max(kick_vref, kick_fb)
echo "kickback_vref_mv = $&kick_vref"
echo "kickback_fb_mv = $&kick_fb"
echo "kickback_mv = $&kickback"

* input difference and FB just before the edge at 0.97 us, VOUT at 1.400 V
meas tran vref_hold find v(vref) at=0.9695u
meas tran fb_hold   find v(fb)   at=0.9695u
let hold_difference = vref_hold - fb_hold

* first decision of each ramp direction that turns OUT over
* The input difference is taken 0.5 ns before the rising edge that made the
* decision, after the inputs have settled from the last precharge.
meas tran flip_up   when v(below)=half fall=1 td=1.6u
meas tran flip_down when v(below)=half rise=1 td=4.6u
let edge_up = 10n + 20n * floor((flip_up - 10n) / 20n) - 0.5n
let edge_down = 10n + 20n * floor((flip_down - 10n) / 20n) - 0.5n
meas tran vref_up   find v(vref) at=$&edge_up
meas tran fb_up     find v(fb)   at=$&edge_up
meas tran vref_down find v(vref) at=$&edge_down
meas tran fb_down   find v(fb)   at=$&edge_down
let trip_up = vref_up - fb_up
let trip_down = vref_down - fb_down
let offset = 1000 * (trip_up + trip_down) / 2
let hysteresis = 1000 * (trip_down - trip_up)
echo "offset_mv = $&offset"
echo "hysteresis_mv = $&hysteresis"

* ---------------------------------------------------------------------------
* Decision delay and current, FB held 1 mV and 10 mV from the trip point
* ---------------------------------------------------------------------------
* VOUT is set from the measured trip point and tap ratio, so the overdrive is
* counted from this comparator's own offset. FB follows VOUT only with the
* divider's time constant, so each run holds one side and the delay is taken
* from CLK to the latch input that rises (RST with FB above, SET below). The
* NOR latch and the output buffer follow it.
let trip_fb = vref_hold - offset / 1000
let up_1mv = 1.4 * (trip_fb + 1m) / fb_hold - 1.4
let down_1mv = 1.4 * (trip_fb - 1m) / fb_hold - 1.4
let up_10mv = 1.4 * (trip_fb + 10m) / fb_hold - 1.4
let down_10mv = 1.4 * (trip_fb - 10m) / fb_hold - 1.4
set offset = "$&offset"
set up_1mv = "$&up_1mv"
set down_1mv = "$&down_1mv"
set up_10mv = "$&up_10mv"
set down_10mv = "$&down_10mv"

* FB 1 mV above
alterparam fb_up = $up_1mv
alterparam fb_down = $up_1mv
reset
tran 20p 0.6u 0 100p
meas tran supply_level find v(vin) at=1n
let half = supply_level / 2
meas tran above_1mv trig v(clk) val=half rise=1 td=0.5u targ v(xbelow.rst) val=half rise=1 td=0.5u
meas tran vref_edge find v(vref) at=0.5095u
meas tran fb_edge   find v(fb)   at=0.5095u
let overdrive_above = $offset - 1000 * (vref_edge - fb_edge)

* FB 1 mV below
alterparam fb_up = $down_1mv
alterparam fb_down = $down_1mv
reset
tran 20p 0.6u 0 100p
meas tran supply_level find v(vin) at=1n
let half = supply_level / 2
meas tran below_1mv trig v(clk) val=half rise=1 td=0.5u targ v(xbelow.set) val=half rise=1 td=0.5u
meas tran vref_edge find v(vref) at=0.5095u
meas tran fb_edge   find v(fb)   at=0.5095u
let overdrive_below = 1000 * (vref_edge - fb_edge) - $offset
set below_1mv = "$&below_1mv"
set overdrive_below = "$&overdrive_below"
setplot tran2
let delay_1mv = 1e9 * max(above_1mv, $below_1mv)
let overdrive = min(overdrive_above, $overdrive_below)
echo "delay_1mv_ns = $&delay_1mv"
echo "overdrive_mv = $&overdrive"

* FB 10 mV above
alterparam fb_up = $up_10mv
alterparam fb_down = $up_10mv
reset
tran 20p 0.6u 0 100p
meas tran supply_level find v(vin) at=1n
let half = supply_level / 2
meas tran above_10mv trig v(clk) val=half rise=1 td=0.5u targ v(xbelow.rst) val=half rise=1 td=0.5u
set above_10mv = "$&above_10mv"

* FB 10 mV below, with the supply current over 20 whole cycles
alterparam fb_up = $down_10mv
alterparam fb_down = $down_10mv
reset
tran 20p 0.6u 0 100p
meas tran supply_level find v(vin) at=1n
let half = supply_level / 2
meas tran below_10mv trig v(clk) val=half rise=1 td=0.5u targ v(xbelow.set) val=half rise=1 td=0.5u
let delay_10mv = 1e9 * max(below_10mv, $above_10mv)
echo "delay_10mv_ns = $&delay_10mv"

meas tran supply_avg avg i(vsense)       from=0.2u to=0.6u
meas tran clock_avg  avg i(vclk_supply)  from=0.2u to=0.6u
let current = 1e6 * supply_avg
let clock_current = -1e6 * clock_avg
echo "current_ua = $&current"
echo "clock_driver_ua = $&clock_current"
.endc
.end
