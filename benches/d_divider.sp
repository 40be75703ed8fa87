VILMO-D divider, tap ratios, current and step delay
* ---------------------------------------------------------------------------
* d_divider.sp   tap ratios, string current and tap settling
* ---------------------------------------------------------------------------
.include ../spice/vilmo_d_divider.spice
.include ../spice/vilmo_d_cmp.spice

* ---------------------------------------------------------------------------
* Divider and its comparators
* ---------------------------------------------------------------------------
* The comparators are held in precharge, so they load the taps with their
* input capacitance and nothing else.
xdivider     vout         fbh          fb           fbl          0
+            vilmo_d_divider
xbelow       vin          0            0            vref         fb           below
+            vilmo_d_cmp
xfar_below   vin          0            0            vref         fbh          far_below
+            vilmo_d_cmp
xfar_above   vin          0            0            fbl          vref         far_above
+            vilmo_d_cmp

vsupply      vin          0            dc {vdd}
vreference   reference    0            dc 1.000
rreference   reference    vref         10k

* ---------------------------------------------------------------------------
* Domain, 1.400 V, then a 1% step up with a 1 ns edge
* ---------------------------------------------------------------------------
vdomain      vout         0            pwl(0 1.400  200n 1.400  201n 1.414)

.control
set num_threads=1
save vout fb fbh fbl vdomain#branch
tran 0.1n 600n 0 1n

* ratios and string current at 1.400 V
meas tran vout_dc find v(vout) at=190n
meas tran fb_dc   find v(fb)   at=190n
meas tran fbh_dc  find v(fbh)  at=190n
meas tran fbl_dc  find v(fbl)  at=190n
meas tran string  find i(vdomain) at=190n
let fb_ratio = fb_dc / vout_dc
let fbh_ratio = fbh_dc / vout_dc
let fbl_ratio = fbl_dc / vout_dc
let fb_error = 100 * (fb_ratio * 1.4 - 1)
let fbh_error = 100 * (fbh_ratio * 1.4 / 1.02 - 1)
let fbl_error = 100 * (fbl_ratio * 1.4 / 0.98 - 1)
let current = -1e6 * string
echo "fb_ratio = $&fb_ratio"
echo "fbh_ratio = $&fbh_ratio"
echo "fbl_ratio = $&fbl_ratio"
echo "fb_error_pct = $&fb_error"
echo "fbh_error_pct = $&fbh_error"
echo "fbl_error_pct = $&fbl_error"
echo "current_ua = $&current"

* FB within 2% of its step, counted from the start of the VOUT edge
meas tran fb_end find v(fb) at=595n
let fb_band = fb_end - 0.02 * (fb_end - fb_dc)
meas tran fb_settled when v(fb)=fb_band cross=last
let settle = 1e9 * (fb_settled - 200n)
echo "settle_ns = $&settle"
.endc
.end
