VILMO lockout thresholds on a slow VIN ramp with EN tied high
* ---------------------------------------------------------------------------
* lockout.sp   VIN lockout thresholds, rising and falling
* ---------------------------------------------------------------------------
.include ../spice/vilmo.spice

xdut      vin        0   en  vref  ibias  vout  vilmo

* ---------------------------------------------------------------------------
* Supply, 1 mV/us across both thresholds
* ---------------------------------------------------------------------------
* The sources of fixture.spice are fixed, so this bench carries its own copy
* of the fixture with the supply, the bias supply and the reference ramped.
* The comparator settles within 0.1 us, so the ramp moves a threshold by less
* than 0.1 mV.
vsupply      supply       0            pwl(0 0  1u 0  6u 1.62  126u 1.74  246u 1.62)
vsense       supply       grid         dc 0
rgrid        grid         vin          0.5

* ---------------------------------------------------------------------------
* Reference
* ---------------------------------------------------------------------------
* The reference follows its supply 0.2 V below until it regulates at 1.000 V,
* from 1.2 V on. The lockout needs VREF above 0.59 times VIN while the
* reference starts, or it sees VIN as good too early.
breference   reference    0            v = min(max(v(supply) - 0.2, 0), 1.000)
rreference   reference    vref         10k

* ---------------------------------------------------------------------------
* Bias current
* ---------------------------------------------------------------------------
vbias_supply bias_supply  0            pwl(0 0  1u 0  6u 1.62  126u 1.74  246u 1.62)
ibias_ref    bias_gate    0            dc 1u
xbias_diode  bias_gate    bias_gate    bias_supply bias_supply
+            sky130_fd_pr__pfet_01v8   w=2 l=2 nf=1
+            ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_source ibias        bias_gate    vin         vin
+            sky130_fd_pr__pfet_01v8   w=2 l=2 nf=1
+            ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------------------
* Enable driver, EN tied to VIN
* ---------------------------------------------------------------------------
renable      0            enb_gate     100
xenable_n    en           enb_gate     0           0
+            sky130_fd_pr__nfet_01v8   w=1 l=0.15 nf=1
+            ad=0.29 as=0.29 pd=2.58 ps=2.58
xenable_p    en           enb_gate     vin         vin
+            sky130_fd_pr__pfet_01v8   w=2 l=0.25 nf=1
+            ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------------------
* Domain decoupling and load
* ---------------------------------------------------------------------------
xdomain      0            vout         0           0
+            sky130_fd_pr__nfet_01v8   w=10 l=1.5 nf=1
+            ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8368
vload_set    load_set     0            dc 1m
vload_sense  vout         load         dc 0
bload        load         0
+            i = v(load_set) * tanh(v(load) / 0.05)

* KLU, ngspice's sparse solver for circuit matrices, takes about two thirds
* of the default solver's time here, with the same figures (design note 59).
.option klu

.control
save vin xdut.eni vsense#branch vload_sense#branch
tran 10n 246u 0 50n

* VIN where the internal enable crosses half of VIN, up and down
meas tran lockout_rise_v find v(vin) when v(xdut.eni)=0.84 rise=1
meas tran lockout_fall_v find v(vin) when v(xdut.eni)=0.84 fall=1
let hysteresis = 1000 * (lockout_rise_v - lockout_fall_v)
echo "lockout_hysteresis_mv = $&hysteresis"

* supply current while locked out, VIN from 1.65 to 1.66 V on the way up
meas tran locked_supply avg i(vsense)      from=36u to=46u
meas tran locked_load   avg i(vload_sense) from=36u to=46u
let locked = 1e6 * (locked_supply - locked_load)
echo "locked_current_ua = $&locked"
.endc
.end
