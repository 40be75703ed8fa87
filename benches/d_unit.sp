VILMO-D array units, on-current, ratio, leakage and gate delay
* ---------------------------------------------------------------------------
* d_unit.sp   coarse and fine unit currents, leakage and gate delay
* ---------------------------------------------------------------------------
.include ../spice/vilmo_d_array.spice

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
* The logic rail has a source of its own, so the driver's current is not
* counted as the units' current.
vsupply      vin          0            dc {vdd}
vlogic       vddl         0            dc {vdd}
vsense_c     vin          vin_c        dc 0
vsense_f     vin          vin_f        dc 0
vsense_l     vin          vin_l        dc 0
vsense_a     vin          vin_a        dc 0

* ---------------------------------------------------------------------------
* Units on, VOUT held
* ---------------------------------------------------------------------------
vhold_c      out_c        0            dc {vdd - 0.4}
vhold_f      out_f        0            dc {vdd - 0.4}
xcoarse      vin_c  0  out_c  d_on  vin  vilmo_d_unit_coarse
xfine        vin_f  0  out_f  d_on  vin  vilmo_d_unit_fine
rtie         vddl         d_on         100

* ---------------------------------------------------------------------------
* Units off, VOUT at VSS
* ---------------------------------------------------------------------------
* One coarse unit and the whole array in the sleep state, with EN low and
* every D at VSS as the clamped logic rail leaves it.
xleak        vin_l  0  0  0  0  vilmo_d_unit_coarse
xarray       vin_a  0  0  0
+            0 0 0 0 0 0 0 0  0 0 0 0 0 0 0 0  0 0 0 0 0 0 0 0  0 0 0 0 0 0 0 0
+            0 0 0 0 0 0 0 0  0 0 0 0 0 0 0 0  0 0 0 0 0 0 0 0  0 0 0 0 0 0 0 0
+            0 0 0 0 0 0 0 0  0 0 0 0 0 0 0
+            vilmo_d_array

* ---------------------------------------------------------------------------
* Gate delay, D from a logic inverter
* ---------------------------------------------------------------------------
* The driver has the sizes of an inv_1 of the standard cells on the logic rail.
* Its input edges are 0.2 ns, D rises at 2 ns and falls at 12 ns.
vdrive       d_in         0            pwl(0 {vdd}  2n {vdd}  2.2n 0  12n 0  12.2n {vdd})
xdrive_n     d_step       d_in         0            0
+            sky130_fd_pr__nfet_01v8   w=0.65 l=0.15
+            ad=0.19 as=0.19 pd=1.88 ps=1.88
xdrive_p     d_step       d_in         vddl         vddl
+            sky130_fd_pr__pfet_01v8   w=1 l=0.15
+            ad=0.29 as=0.29 pd=2.58 ps=2.58
vhold_d      out_d        0            dc {vdd - 0.4}
xdelay       vin    0  out_d  d_step  vin  vilmo_d_unit_coarse

.control
set num_threads=1

* on-currents at three drops
op
let supply = v(vin)
set supply = $&supply
foreach drop 300 400 550
  let level = $supply - $drop / 1000
  alter vhold_c dc = $&level
  alter vhold_f dc = $&level
  op
  let coarse = 1e6 * i(vsense_c)
  let fine   = 1e6 * i(vsense_f)
  let ratio  = coarse / fine
  let array  = 64 * coarse / 1000
  echo "coarse_ua_drop$drop = $&coarse"
  echo "fine_ua_drop$drop = $&fine"
  echo "ratio_drop$drop = $&ratio"
  echo "array_ma_drop$drop = $&array"
end

* leakage and delay, from a transient
save vsense_l#branch vsense_a#branch d_step xdelay.g
tran 10p 25n 0 10p
meas tran unit_leak  avg i(vsense_l) from=20n to=25n
meas tran array_leak avg i(vsense_a) from=20n to=25n
let leak_pa  = 1e12 * unit_leak
let array_na = 1e9 * array_leak
echo "coarse_off_pa = $&leak_pa"
echo "array_off_na = $&array_na"

* gate delay, D at half the rail to the switch gate at half of VIN
let half = $supply / 2
meas tran on_delay  trig v(d_step) val=$&half rise=1 targ v(xdelay.g) val=$&half fall=1
meas tran off_delay trig v(d_step) val=$&half fall=1 targ v(xdelay.g) val=$&half rise=1
let low  = 0.1 * $supply
let high = 0.9 * $supply
meas tran gate_fall trig v(xdelay.g) val=$&high fall=1 targ v(xdelay.g) val=$&low fall=1
meas tran gate_rise trig v(xdelay.g) val=$&low rise=1 targ v(xdelay.g) val=$&high rise=1
let on_ns   = 1e9 * on_delay
let off_ns  = 1e9 * off_delay
let fall_ns = 1e9 * gate_fall
let rise_ns = 1e9 * gate_rise
echo "gate_on_delay_ns = $&on_ns"
echo "gate_off_delay_ns = $&off_ns"
echo "gate_fall_ns = $&fall_ns"
echo "gate_rise_ns = $&rise_ns"
.endc
.end
