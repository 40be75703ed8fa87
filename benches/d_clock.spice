* ---------------------------------------------------------------------------
* d_clock.spice   50 MHz clock driver on a supply of its own
* ---------------------------------------------------------------------------
* The driver's current is not counted as the regulator's. The source edges
* are 0.2 ns, and the inverter gives the CLK pin a real output impedance.
vclock_supply clock_supply 0            dc {vdd}
vclock        clock_drive  0            pulse(0 {vdd} 0 0.2n 0.2n 9.8n 20n)
rclock        clock_drive  clock_gate   100
xclock_n      clk          clock_gate   0            0
+             sky130_fd_pr__nfet_01v8   w=2 l=0.15 nf=1
+             ad=0.58 as=0.58 pd=4.58 ps=4.58
xclock_p      clk          clock_gate   clock_supply clock_supply
+             sky130_fd_pr__pfet_01v8   w=4 l=0.15 nf=1
+             ad=1.16 as=1.16 pd=8.58 ps=8.58
