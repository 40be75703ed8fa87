* ---------------------------------------------------------------------------
* ramp_fixture.spice   testbench with supply, bias and reference ramped
* ---------------------------------------------------------------------------
* The deck sets .param ramp, the rise time of VIN from 1 us on.

* ---------------------------------------------------------------------------
* Supply, ramped from 1 us
* ---------------------------------------------------------------------------
* The sources of fixture.spice are fixed, so the supply, the bias supply and
* the reference are ramped here.
vsupply      supply       0            pwl(0 0  1u 0  {1u + ramp} {vdd})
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
vbias_supply bias_supply  0            pwl(0 0  1u 0  {1u + ramp} {vdd})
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
