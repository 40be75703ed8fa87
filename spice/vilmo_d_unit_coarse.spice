* ---------------------------------------------------------------------------
* vilmo_d_unit_coarse.spice   coarse array unit with its gate stage
* ---------------------------------------------------------------------------
.subckt vilmo_d_unit_coarse VIN VSS VOUT D EN

* gate stage, NAND of D and EN on VIN
* EN sits at the bottom of the NMOS stack, so a low EN holds the switch off
* whatever D does. The long channels set a switch edge of about 1 ns on the
* 8 fF gate and keep the crossover current of the NAND small. D meets only the
* gates of xmnd and xmpd, never a drain tied to VIN.
xmpd   G     D    VIN  VIN  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpe   G     EN   VIN  VIN  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnd   G     D    S    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=2.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
xmne   S     EN   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* switch, four fingers of 0.8 um
* The fine unit is built from the same finger, so the 16 to 1 ratio tracks
* the narrow-width shift of the finger over the corners.
xmsw   VOUT  G    VIN  VIN  sky130_fd_pr__pfet_01v8 w=0.8  l=0.25 ad=0.23 as=0.23 pd=2.18 ps=2.18 m=4

* estimated wire loads
cwg    G     VSS  2f
cwd    D     VSS  3f
cwe    EN    VSS  2f
.ends vilmo_d_unit_coarse
