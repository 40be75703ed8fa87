* ---------------------------------------------------------------------------
* fixture.spice   testbench supply, reference, bias, enable, domain and load
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supply
* ---------------------------------------------------------------------------
* vsense carries every current taken from VIN, the IBIAS source included.
vsupply      supply       0            dc {vdd}
vsense       supply       grid         dc 0
rgrid        grid         vin          0.5

* ---------------------------------------------------------------------------
* Reference
* ---------------------------------------------------------------------------
vreference   reference    0            dc 1.000
rreference   reference    vref         10k

* ---------------------------------------------------------------------------
* Bias current
* ---------------------------------------------------------------------------
* The diode branch has a supply of its own, so its 1 uA is not counted as
* supply current. Both devices are long, so the source does not leak at 85 C.
vbias_supply bias_supply  0            dc {vdd}
ibias_ref    bias_gate    0            dc 1u
xbias_diode  bias_gate    bias_gate    bias_supply bias_supply
+            sky130_fd_pr__pfet_01v8   w=2 l=2 nf=1
+            ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_source ibias        bias_gate    vin         vin
+            sky130_fd_pr__pfet_01v8   w=2 l=2 nf=1
+            ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------------------
* Enable driver
* ---------------------------------------------------------------------------
* The deck drives enb_drive, the complement of EN, from 0 to {vdd} with 1 ns edges.
renable      enb_drive    enb_gate     100
xenable_n    en           enb_gate     0           0
+            sky130_fd_pr__nfet_01v8   w=1 l=0.15 nf=1
+            ad=0.29 as=0.29 pd=2.58 ps=2.58
xenable_p    en           enb_gate     vin         vin
+            sky130_fd_pr__pfet_01v8   w=2 l=0.25 nf=1
+            ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------------------
* Domain decoupling
* ---------------------------------------------------------------------------
* 8368 gates of 10 um by 1.5 um give 1.00 nF at 1.40 V (tt, 27 C).
xdomain      0            vout         0           0
+            sky130_fd_pr__nfet_01v8   w=10 l=1.5 nf=1
+            ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8368

* ---------------------------------------------------------------------------
* Load
* ---------------------------------------------------------------------------
* The deck sets the current on load_set, 1 V per ampere. The sink turns off
* with EN and has the compliance of a real sink (about 100 mV), so a wake-up
* does not pull VOUT below VSS.
vload_sense  vout         load         dc 0
bload        load         0
+            i = v(load_set)
+              * 0.5 * (1 + tanh(20 * (v(en) / max(v(vin), 0.1) - 0.5)))
+              * tanh(v(load) / 0.05)
