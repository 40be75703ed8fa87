* ---------------------------------------------------------------------------
* vilmo_d_cmp.spice   clocked comparator, StrongARM and SR latch
* ---------------------------------------------------------------------------
.subckt vilmo_d_cmp VIN VSS CLK INP INN OUT

* clocked tail
xmt    TAIL CLK  VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, 4 um2 each
* The area sets the offset near 2.4 mV (1 sigma) from the kit's threshold
* mismatch.
xm1    DIP  INP  TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2    DIN  INN  TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* charge compensation
* Each input pair device pulls a channel charge of about 19 fC from its input
* at every rising edge and returns it in precharge. A device of the same size
* with source and drain on CLK holds a channel only while CLK is low, so the
* charge drawn from FB and VREF stays nearly constant over the cycle, and the
* divider tap has settled again by the next edge.
xmd1   CLK  INP  CLK  VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd2   CLK  INN  CLK  VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input capacitors, about 200 fF each
* They keep the dynamic kick at the instant of decision common to both inputs,
* whose source impedances differ (10 kOhm against the divider tap).
xcinp  INP  VSS  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcinn  INN  VSS  sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* cross-coupled inverters
* OUTN falls when INP is above INN.
xm3    OUTN OUTP DIP  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4    OUTP OUTN DIN  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm5    OUTN OUTP VIN  VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm6    OUTP OUTN VIN  VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge while CLK is low
xmp1   OUTN CLK  VIN  VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp2   OUTP CLK  VIN  VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp3   DIP  CLK  VIN  VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp4   DIN  CLK  VIN  VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* The tail node is precharged too, so the pair turns fully off in every
* precharge and returns its channel charge at once.
xmp5   TAIL CLK  VIN  VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* latch output inverters
* Both see the same load whatever the state of the SR latch, which would
* otherwise load OUTN and OUTP unequally and steer the next decision.
xmi1   SET  OUTN VIN  VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi2   SET  OUTN VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi3   RST  OUTP VIN  VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi4   RST  OUTP VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SR latch, NOR pair
* SET and RST both rest low during precharge, so the latch holds the last
* decision through the whole cycle.
xmq1   QS   RST  VIN  VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmq2   Q    QB   QS   VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmq3   Q    RST  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmq4   Q    QB   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmb1   BS   SET  VIN  VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmb2   QB   Q    BS   VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmb3   QB   SET  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmb4   QB   Q    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output buffer
xmo1   OUT  QB   VIN  VIN sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xmo2   OUT  QB   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* estimated wire loads
cwinp  INP  VSS 5f
cwinn  INN  VSS 5f
cwclk  CLK  VSS 5f
cwdip  DIP  VSS 1f
cwdin  DIN  VSS 1f
cwon   OUTN VSS 2f
cwop   OUTP VSS 2f
cwset  SET  VSS 1f
cwrst  RST  VSS 1f
cwq    Q    VSS 2f
cwqb   QB   VSS 2f
cwout  OUT  VSS 20f
.ends vilmo_d_cmp
