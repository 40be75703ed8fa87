* three-terminal test netlist in the form Magic writes
.subckt cell VIN VSS PG VOUT
X0 VOUT PG VIN VIN sky130_fd_pr__pfet_01v8 ad=1.8 pd=10.36 as=1.8 ps=10.36 w=10 l=0.25
X1 VIN PG VOUT VIN sky130_fd_pr__pfet_01v8 ad=1.8 pd=10.36 as=1.8 ps=10.36 w=10 l=0.25
X2 VOUT PG VIN VIN sky130_fd_pr__pfet_01v8 ad=1.8 pd=10.36 as=1.8 ps=10.36 w=10 l=0.25
X3 VOUT PG VIN VIN sky130_fd_pr__pfet_01v8 ad=1.8 pd=10.36 as=2.85 ps=20.57 w=10 l=0.25
X4 VOUT VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X5 VIN PG VOUT VIN sky130_fd_pr__pfet_01v8 ad=1.8 pd=10.36 as=1.8 ps=10.36 w=10 l=0.25
C0 PG VSS 1.5f
C1 VOUT VIN 2.0f
.ends
