VILMO-D controller alone, gate level, 300 cycles
* ---------------------------------------------------------------------------
* d_ctrl_gl.sp   synthesised controller clocked with toggling inputs
* ---------------------------------------------------------------------------
.include ../build/vilmo_d/vilmo_d_ctrl_gl.spice
.include d_clock.spice

* inputs
* CLK rises 10 ns into each 20 ns period; the inputs move 10 ns away from it.
vctrl      ctrl_supply  0  dc {vdd}
vreset     rst_n        0  pwl(0 0  40n 0  40.2n {vdd})
vbelow     below        0  pulse({vdd} 0  300n  0.2n 0.2n  39.8n  100n)
vfar_below far_below    0  pulse(0 {vdd}  2000n  0.2n 0.2n  19.8n  10u)
vfar_above far_above    0  pulse(0 {vdd}  4000n  0.2n 0.2n  19.8n  10u)

xctrl      ctrl_supply  0  clk  rst_n  below  far_below  far_above
+  C63 C62 C61 C60 C59 C58 C57 C56 C55 C54
+  C53 C52 C51 C50 C49 C48 C47 C46 C45 C44
+  C43 C42 C41 C40 C39 C38 C37 C36 C35 C34
+  C33 C32 C31 C30 C29 C28 C27 C26 C25 C24
+  C23 C22 C21 C20 C19 C18 C17 C16 C15 C14
+  C13 C12 C11 C10 C9 C8 C7 C6 C5 C4
+  C3 C2 C1 C0
+  F14 F13 F12 F11 F10 F9 F8 F7 F6 F5
+  F4 F3 F2 F1 F0
+  vilmo_d_ctrl

* This deck to 0.5 us at tt on the netlist of commit f829563 took 376 s with
* Sparse 1.3, 149 s with KLU and 109 s with KLU and device bypass.
.option klu bypass=1

.control
save vctrl#branch
save C63 C62 C61 C60 C59 C58 C57 C56 C55 C54 C53 C52 C51 C50 C49 C48
save C47 C46 C45 C44 C43 C42 C41 C40 C39 C38 C37 C36 C35 C34 C33 C32
save C31 C30 C29 C28 C27 C26 C25 C24 C23 C22 C21 C20 C19 C18 C17 C16
save C15 C14 C13 C12 C11 C10 C9 C8 C7 C6 C5 C4 C3 C2 C1 C0
save F14 F13 F12 F11 F10 F9 F8 F7 F6 F5 F4 F3 F2 F1 F0
tran 1n 6u 0 2n

* average over the last 100 cycles
meas tran supply_avg avg i(vctrl) from=4u to=6u
let supply = -1e6 * supply_avg
echo "supply_ua = $&supply"

* final codes
let last   = length(time) - 1
let coarse = 0
let fine   = 0
let index  = 0
while index < 64
  let coarse = coarse + (v(C$&index)[last] gt 0.9)
  let index  = index + 1
end
let index = 0
while index < 15
  let fine  = fine + (v(F$&index)[last] gt 0.9)
  let index = index + 1
end
echo "coarse_code = $&coarse"
echo "fine_code = $&fine"

* rtl/vilmo_d_ctrl.sv in Icarus ends at 22 and 8 with these inputs. A cell
* netlist whose time steps let a register miss an edge ends elsewhere.
if coarse <> 22 | fine <> 8
  echo "error: final codes $&coarse and $&fine differ from the RTL's 22 and 8"
  quit 1
end
.endc
.end
