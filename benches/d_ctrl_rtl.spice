* ---------------------------------------------------------------------------
* d_ctrl_rtl.spice   VILMO-D controller RTL by d_cosim
* ---------------------------------------------------------------------------
* Stands in for the synthesised controller in the function benches. The
* bridges are ideal: the outputs sit at {vdd} while awake and show neither
* the gated rail nor the registers' state after a sleep, so EN edges, ground
* and shutdown current run the gate-level netlist instead. The RTL is built
* by make rtl into build/vilmo_d/vilmo_d_ctrl.vvp. Its wrapper passes the 79
* drives in three ports of at most 32 bits, which d_cosim joins into the one
* output vector below.
.subckt vilmo_d_ctrl VPWR VGND clk rst_n below far_below far_above
+  C63 C62 C61 C60 C59 C58 C57 C56 C55 C54 C53 C52 C51 C50 C49 C48
+  C47 C46 C45 C44 C43 C42 C41 C40 C39 C38 C37 C36 C35 C34 C33 C32
+  C31 C30 C29 C28 C27 C26 C25 C24 C23 C22 C21 C20 C19 C18 C17 C16
+  C15 C14 C13 C12 C11 C10 C9  C8  C7  C6  C5  C4  C3  C2  C1  C0
+  F14 F13 F12 F11 F10 F9  F8  F7  F6  F5  F4  F3  F2  F1  F0

* inputs, read at half the supply
ain    [clk rst_n below far_below far_above]
+      [dclk drst_n dbelow dfar_below dfar_above] ctrl_in
.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2}

* RTL, one input and one output vector
actrl  [dclk drst_n dbelow dfar_below dfar_above]
+      [d63 d62 d61 d60 d59 d58 d57 d56 d55 d54 d53 d52 d51 d50 d49 d48
+       d47 d46 d45 d44 d43 d42 d41 d40 d39 d38 d37 d36 d35 d34 d33 d32
+       d31 d30 d29 d28 d27 d26 d25 d24 d23 d22 d21 d20 d19 d18 d17 d16
+       d15 d14 d13 d12 d11 d10 d9  d8  d7  d6  d5  d4  d3  d2  d1  d0
+       e14 e13 e12 e11 e10 e9  e8  e7  e6  e5  e4  e3  e2  e1  e0] ctrl_rtl
.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/vilmo_d/vilmo_d_ctrl.vvp"]

* outputs, 0.2 ns edges into the unit gate stages
aout   [d63 d62 d61 d60 d59 d58 d57 d56 d55 d54 d53 d52 d51 d50 d49 d48
+       d47 d46 d45 d44 d43 d42 d41 d40 d39 d38 d37 d36 d35 d34 d33 d32
+       d31 d30 d29 d28 d27 d26 d25 d24 d23 d22 d21 d20 d19 d18 d17 d16
+       d15 d14 d13 d12 d11 d10 d9  d8  d7  d6  d5  d4  d3  d2  d1  d0
+       e14 e13 e12 e11 e10 e9  e8  e7  e6  e5  e4  e3  e2  e1  e0]
+      [C63 C62 C61 C60 C59 C58 C57 C56 C55 C54 C53 C52 C51 C50 C49 C48
+       C47 C46 C45 C44 C43 C42 C41 C40 C39 C38 C37 C36 C35 C34 C33 C32
+       C31 C30 C29 C28 C27 C26 C25 C24 C23 C22 C21 C20 C19 C18 C17 C16
+       C15 C14 C13 C12 C11 C10 C9  C8  C7  C6  C5  C4  C3  C2  C1  C0
+       F14 F13 F12 F11 F10 F9  F8  F7  F6  F5  F4  F3  F2  F1  F0] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
.ends vilmo_d_ctrl
