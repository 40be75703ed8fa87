VILMO load steps between 0.1 and 5 mA, inside and after the boost window
* ---------------------------------------------------------------------------
* step.sp   load-step undershoot, overshoot and nulling-device excursion
* ---------------------------------------------------------------------------
.include ../spice/vilmo.spice
.include fixture.spice

xdut      vin        0   en  vref  ibias  vout  vilmo

* EN rises at 1 us from the discharged state
vendrive  enb_drive  0   pwl(0 {vdd}  1u {vdd}  1.001u 0)

* load steps, 100 ns edges, 6 us apart
* Each edge is followed by a window long enough to settle in. The first falls
* inside the boost window and the second at its end.
vload_set load_set   0   pwl(
+  0      0.1m
+  5.5u   0.1m   5.6u   5m
+  11.5u  5m     11.6u  0.1m
+  17.5u  0.1m   17.6u  5m
+  23.5u  5m     23.6u  0.1m
+  29.5u  0.1m   29.6u  5m
+  35.5u  5m     35.6u  0.1m )

.control
save vout load_set xdut.xpass.zg
tran 5n 42u 0 10n

* record for the step figures
* iload is the current that the sink is set to draw. It stays at 0.1 mA
* through the wake-up, so the rising VOUT is not read as a load edge.
let iload = v(load_set)
let vout  = v(vout)
set wr_singlescale
set wr_vecnames
wrdata step.txt vout iload

* nulling device gate-source excursion
let vsg_mz = v(vout) - v(xdut.xpass.zg)
meas tran mz_early_max max vsg_mz from=5.4u to=17u
meas tran mz_early_min min vsg_mz from=5.4u to=17u
meas tran mz_late_max  max vsg_mz from=17u to=42u
meas tran mz_late_min  min vsg_mz from=17u to=42u
let mz_swing = 1e3 * (mz_early_max - mz_early_min)
let mz_late  = 1e3 * (mz_late_max - mz_late_min)
if mz_late > mz_swing
  let mz_swing = mz_late
end
echo "mz_vgs_swing_mv = $&mz_swing"
.endc
.end
