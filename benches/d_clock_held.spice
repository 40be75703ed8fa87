* ---------------------------------------------------------------------------
* d_clock_held.spice   50 MHz clock driver, held through a long sleep
* ---------------------------------------------------------------------------
* As d_clock.spice, with the clock held between hold_from and hold_to, which
* the deck sets while the source is low (15 ns into a period). Every clock
* edge costs the gate-level controller's whole matrix some time points, so
* a sleep of 100 us with the clock running takes hours.
vclock_supply clock_supply 0            dc {vdd}
vclock        clock_run    0            pulse(0 {vdd} 0 0.2n 0.2n 9.8n 20n)
bclock        clock_drive  0            v = (time < {hold_from} || time > {hold_to}) ? v(clock_run) : 0
rclock        clock_drive  clock_gate   100
xclock_n      clk          clock_gate   0            0
+             sky130_fd_pr__nfet_01v8   w=2 l=0.15 nf=1
+             ad=0.58 as=0.58 pd=4.58 ps=4.58
xclock_p      clk          clock_gate   clock_supply clock_supply
+             sky130_fd_pr__pfet_01v8   w=4 l=0.15 nf=1
+             ad=1.16 as=1.16 pd=8.58 ps=8.58
