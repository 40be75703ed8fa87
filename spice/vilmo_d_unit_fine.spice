* ---------------------------------------------------------------------------
* vilmo_d_unit_fine.spice   fine array unit, a sixteenth of a coarse unit
* ---------------------------------------------------------------------------
.subckt vilmo_d_unit_fine VIN VSS VOUT D EN

* gate stage, as in the coarse unit
* The switch below has the same gate area as a coarse switch, so the same
* stage gives the same edge.
xmpd   G     D    VIN  VIN  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpe   G     EN   VIN  VIN  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnd   G     D    S    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=2.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
xmne   S     EN   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* switch, four coarse fingers in series
* One coarse finger is a quarter of the coarse unit, and four of them in series
* pass a quarter of its current again. A series stack of the coarse finger was
* chosen over one narrow long device, because it keeps the finger's width and
* short-channel behaviour. A single 0.42 um device of 2.1 um length drifted
* 6% in ratio over the corners, the stack about 4%, most of it body effect
* at ss and -20 C.
xms1   N1    G    VIN  VIN  sky130_fd_pr__pfet_01v8 w=0.8  l=0.25 ad=0.23 as=0.23 pd=2.18 ps=2.18
xms2   N2    G    N1   VIN  sky130_fd_pr__pfet_01v8 w=0.8  l=0.25 ad=0.23 as=0.23 pd=2.18 ps=2.18
xms3   N3    G    N2   VIN  sky130_fd_pr__pfet_01v8 w=0.8  l=0.25 ad=0.23 as=0.23 pd=2.18 ps=2.18
xms4   VOUT  G    N3   VIN  sky130_fd_pr__pfet_01v8 w=0.8  l=0.25 ad=0.23 as=0.23 pd=2.18 ps=2.18

* estimated wire loads
cwg    G     VSS  2f
cwd    D     VSS  3f
cwe    EN    VSS  2f
.ends vilmo_d_unit_fine
