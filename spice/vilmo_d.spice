* ---------------------------------------------------------------------------
* vilmo_d.spice   VILMO-D digital LDO, top level
* ---------------------------------------------------------------------------
* The controller vilmo_d_ctrl is defined by the deck: its RTL through d_cosim
* (benches/d_ctrl_rtl.spice) or its synthesised netlist on the cells'
* transistors (build/vilmo_d/vilmo_d_ctrl_gl.spice, make synth).
.subckt vilmo_d VIN VSS EN VREF IBIAS CLK VOUT
xen    VIN VSS EN VREF IBIAS CLK VOUT VDDL CLKG RSTN ENI vilmo_d_enable
xdiv   VOUT FBH FB FBL VSS                             vilmo_d_divider

* reference decoupling, 1.9 pF
* VREF carries three comparator inputs and so three clock kicks, against one
* on each divider tap. This capacitor gives VREF about three times a tap's
* capacitance, so both inputs of every comparator are kicked alike.
xcref  VREF VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* comparators
xcmpb  VIN VSS CLKG VREF FB  BELOW                     vilmo_d_cmp
xcmpfb VIN VSS CLKG VREF FBH FAR_BELOW                 vilmo_d_cmp
xcmpfa VIN VSS CLKG FBL VREF FAR_ABOVE                 vilmo_d_cmp

* controller
xctrl  VDDL VSS CLKG RSTN BELOW FAR_BELOW FAR_ABOVE
+      C63 C62 C61 C60 C59 C58 C57 C56 C55 C54 C53 C52 C51 C50 C49 C48
+      C47 C46 C45 C44 C43 C42 C41 C40 C39 C38 C37 C36 C35 C34 C33 C32
+      C31 C30 C29 C28 C27 C26 C25 C24 C23 C22 C21 C20 C19 C18 C17 C16
+      C15 C14 C13 C12 C11 C10 C9  C8  C7  C6  C5  C4  C3  C2  C1  C0
+      F14 F13 F12 F11 F10 F9  F8  F7  F6  F5  F4  F3  F2  F1  F0
+      vilmo_d_ctrl

* switch array
xarray VIN VSS VOUT ENI
+      C63 C62 C61 C60 C59 C58 C57 C56 C55 C54 C53 C52 C51 C50 C49 C48
+      C47 C46 C45 C44 C43 C42 C41 C40 C39 C38 C37 C36 C35 C34 C33 C32
+      C31 C30 C29 C28 C27 C26 C25 C24 C23 C22 C21 C20 C19 C18 C17 C16
+      C15 C14 C13 C12 C11 C10 C9  C8  C7  C6  C5  C4  C3  C2  C1  C0
+      F14 F13 F12 F11 F10 F9  F8  F7  F6  F5  F4  F3  F2  F1  F0
+      vilmo_d_array

* estimated wire loads
cwb    BELOW     VSS 5f
cwfb   FAR_BELOW VSS 5f
cwfa   FAR_ABOVE VSS 5f
.ends vilmo_d
