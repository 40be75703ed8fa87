VILMO-D enable block through an EN pulse with the clock running
* ---------------------------------------------------------------------------
* d_enable.sp   wake and sleep order of rail, reset, clock and discharge
* ---------------------------------------------------------------------------
.include ../spice/vilmo_d_array.spice

xdut         vin_en  0  en  vref  ibias  clk  vout_pin  vddl  clkg  rstn  eni
+            vilmo_d_enable

* ---------------------------------------------------------------------------
* Supply
* ---------------------------------------------------------------------------
* The block and the array are sensed apart. The EN and clock drivers have a
* supply of their own.
vsupply      vin          0            dc {vdd}
vsense_en    vin          vin_en       dc 0
vsense_ar    vin          vin_ar       dc 0
vdrivers     drive        0            dc {vdd}

* ---------------------------------------------------------------------------
* Reference and bias current
* ---------------------------------------------------------------------------
vreference   reference    0            dc 1.000
rreference   reference    vref         10k
vbias_supply bias_supply  0            dc {vdd}
ibias_ref    bias_gate    0            dc 1u
xbias_diode  bias_gate    bias_gate    bias_supply bias_supply
+            sky130_fd_pr__pfet_01v8   w=2 l=2
+            ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_source ibias        bias_gate    vin         vin
+            sky130_fd_pr__pfet_01v8   w=2 l=2
+            ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------------------
* EN, high from 0.5 us to 3.5 us, 1 ns edges
* ---------------------------------------------------------------------------
venable      enb_drive    0            pwl(0 {vdd}  0.5u {vdd}  0.501u 0  3.5u 0  3.501u {vdd})
renable      enb_drive    enb_gate     100
xenable_n    en           enb_gate     0           0
+            sky130_fd_pr__nfet_01v8   w=1 l=0.15
+            ad=0.29 as=0.29 pd=2.58 ps=2.58
xenable_p    en           enb_gate     drive       drive
+            sky130_fd_pr__pfet_01v8   w=2 l=0.25
+            ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------------------
* Clock, 50 MHz, 0.2 ns edges through 100 Ohm and a kit inverter
* ---------------------------------------------------------------------------
vclock       clkb_drive   0            pulse({vdd} 0 5n 0.2n 0.2n 9.8n 20n)
rclock       clkb_drive   clkb_gate    100
xclock_n     clk          clkb_gate    0           0
+            sky130_fd_pr__nfet_01v8   w=2 l=0.15
+            ad=0.58 as=0.58 pd=4.58 ps=4.58
xclock_p     clk          clkb_gate    drive       drive
+            sky130_fd_pr__pfet_01v8   w=4 l=0.15
+            ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------------------
* Loads of the outputs
* ---------------------------------------------------------------------------
* CLKG carries three comparator clocks of 30 fF and the controller's clock
* tree, RSTN the controller's reset tree. The logic behind the header is a
* stand-in, 1 pF of cell capacitance and 2 mA for about 0.7 ns after each
* rising edge of CLKG, with the compliance of a real load.
cclock_load  clkg         0            290f
creset_load  rstn         0            100f
clogic       vddl         0            1p
vlogic_shape shape        0            pulse(0 1 5.3n 0.3n 0.3n 0.4n 20n)
vsense_logic vddl         logic        dc 0
blogic       logic        0
+            i = 2m * v(shape) * max(tanh(v(logic) / 0.2), 0)
+              * 0.5 * (1 + tanh(20 * (v(en) / {vdd} - 0.5)))

* ---------------------------------------------------------------------------
* Array, domain and load
* ---------------------------------------------------------------------------
* Sixteen coarse units are driven on from the logic rail, so that their gate
* stages have to turn them off when EN falls. A shunt stand-in for the loop
* holds VOUT near 1.40 V while EN is high, beside a 1 mA sink. Both stop with
* EN, and the discharge then starts from 1.40 V.
xarray       vin_ar  0  vout  eni
+            0 0 0 0 0 0 0 0  0 0 0 0 0 0 0 0  0 0 0 0 0 0 0 0  0 0 0 0 0 0 0 0
+            0 0 0 0 0 0 0 0  0 0 0 0 0 0 0 0
+            vddl vddl vddl vddl vddl vddl vddl vddl
+            vddl vddl vddl vddl vddl vddl vddl vddl
+            0 0 0 0 0 0 0 0  0 0 0 0 0 0 0
+            vilmo_d_array
vsense_dis   vout         vout_pin     dc 0
xdomain      0            vout         0           0
+            sky130_fd_pr__nfet_01v8   w=10 l=1.5
+            ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8368
bshunt       vout         0
+            i = max(v(vout) - 1.40, 0) / 2
+              * 0.5 * (1 + tanh(20 * (v(en) / {vdd} - 0.5)))
bload        vout         0
+            i = 1m * 0.5 * (1 + tanh(20 * (v(en) / {vdd} - 0.5)))
+              * tanh(v(vout) / 0.05)

.control
set num_threads=1
save vin en eni vddl rstn clkg vout xdut.dg xarray.xc0.g xarray.xc15.g
+    vsense_en#branch vsense_ar#branch vsense_logic#branch vsense_dis#branch
tran 0.1n 12u 0 0.5n

* levels
meas tran supply find v(vin) at=1n
let half    = 0.5 * supply
let rail_up = 0.95 * supply
meas tran en_rise  when v(en)=$&half rise=1
meas tran en_fall  when v(en)=$&half fall=1

* wake-up order
meas tran rail_ok  when v(vddl)=$&rail_up rise=1
meas tran rst_up   when v(rstn)=$&half rise=1
let rail_ns    = 1e9 * (rail_ok - en_rise)
let release_ns = 1e9 * (rst_up - rail_ok)
echo "wake_rail_ns = $&rail_ns"
echo "reset_release_ns = $&release_ns"

* sleep order
* A unit counts as off once its gate is within 0.45 V of VIN, the discharge
* switch as on once it draws 10 uA.
let gate_off = supply - 0.45
meas tran eni_down   when v(eni)=$&half fall=1
meas tran rst_down   when v(rstn)=$&half fall=1
meas tran array_off  when v(xarray.xc15.g)=$&gate_off rise=last
meas tran switch_on  when i(vsense_dis)=10u rise=1 from=3.5u
meas tran dis_peak   max i(vsense_dis) from=3.5u to=12u
meas tran vout_fall  find v(vout) when i(vsense_dis)=10u rise=1 from=3.5u
let eni_ns    = 1e9 * (eni_down - en_fall)
let reset_ns  = 1e9 * (rst_down - en_fall)
let switch_ns = 1e9 * (switch_on - en_fall)
let lead_ns   = 1e9 * (switch_on - array_off)
let peak_ma   = 1e3 * dis_peak
echo "eni_fall_ns = $&eni_ns"
echo "reset_assert_ns = $&reset_ns"
echo "discharge_on_ns = $&switch_ns"
echo "clamp_lead_ns = $&lead_ns"
echo "discharge_peak_ma = $&peak_ma"

* awake, clocked, over whole cycles
meas tran awake_in    avg i(vsense_en)    from=2.5u to=3.4u
meas tran awake_logic avg i(vsense_logic) from=2.5u to=3.4u
meas tran rail_min    min v(vddl)         from=2.5u to=3.4u
let awake_ua  = 1e6 * (awake_in - awake_logic)
let droop_mv  = 1e3 * (supply - rail_min)
echo "awake_current_ua = $&awake_ua"
echo "rail_droop_mv = $&droop_mv"

* clock edges
let low  = 0.1 * supply
let high = 0.9 * supply
meas tran clk_rise trig v(clkg) val=$&low  rise=130 targ v(clkg) val=$&high rise=130
meas tran clk_fall trig v(clkg) val=$&high fall=130 targ v(clkg) val=$&low  fall=130
let rise_ns = 1e9 * clk_rise
let fall_ns = 1e9 * clk_fall
echo "clkg_rise_ns = $&rise_ns"
echo "clkg_fall_ns = $&fall_ns"

* asleep, from 6.5 us after EN falls
meas tran sleep_block avg i(vsense_en) from=10u to=12u
meas tran sleep_array avg i(vsense_ar) from=10u to=12u
meas tran clkg_asleep max v(clkg)      from=10u to=12u
let block_na = 1e9 * sleep_block
let array_na = 1e9 * sleep_array
let clkg_mv  = 1e3 * clkg_asleep
echo "sleep_block_na = $&block_na"
echo "sleep_array_na = $&array_na"
echo "clkg_asleep_mv = $&clkg_mv"
.endc
.end
